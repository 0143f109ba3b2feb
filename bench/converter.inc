* Whole converter with its sources: supplies, references, clock and controls
.param vdd=1.2 azen=1
* KLU solver, as in the threshold rig
* These benches judge codes, not thresholds, so they run at reltol 3e-4, 1.5 times
* faster than at 1e-4. The step bench at ss_cold gave the same eight codes at both, with
* every valid edge within 10 ps. trtol 15 took 24 % fewer iterations in the step bench at
* the three corners, with the same eight codes and every valid edge within 41 ps.
.options klu reltol=3e-4 trtol=15

vdd vdd 0 {vdd}
vrp vrefp_s 0 0.632
rrp vrefp_s vrefp 100
vrn vrefn_s 0 0.568
rrn vrefn_s vrefn 100
ib vdd ibias 10u

* clock from a kit buffer on a supply of its own, so its power is not the converter's
vck vdd_clk 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 5n 0.1n 0.1n 12.4n 25n)
xck clk clk_s vdd_clk 0 sg13g2_buf_4

* reset released while clk is high: slot 0 of the first conversion starts at 55 ns
vrst rst_s 0 pwl(0 0 10n 0 10.2n {vdd})
rrst rst_s rst_n 1k
vaz az_s 0 {vdd * azen}
raz az_s az_en 1k
vrate rate_s 0 0
rrate rate_s rate 1k
ri vs vin 1k

xadc vin vrefp vrefn ibias clk rst_n az_en rate code0 code1 code2 valid th0 th1 th2 th3 th4 th5 th6 vdd 0 azflash

* outputs load the buck controller's logic
xlc0 lc0 code0 vdd_clk 0 sg13g2_inv_1
xlc1 lc1 code1 vdd_clk 0 sg13g2_inv_1
xlc2 lc2 code2 vdd_clk 0 sg13g2_inv_1
xlv lv valid vdd_clk 0 sg13g2_inv_1
