* azflash controller: reset asserted in the middle of every slot at both rates, whole converter
.include ../spice/azflash.spice
.param vdd=1.2
* KLU solver, as in the threshold rig
.options klu

vdd vdd 0 {vdd}
vrp vrefp_s 0 0.632
rrp vrefp_s vrefp 100
vrn vrefn_s 0 0.568
rrn vrefn_s vrefn 100
ib vdd ibias 10u
vi vs 0 0.6
ri vs vin 1k

vck vdd_clk 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 5n 0.1n 0.1n 12.4n 25n)
xck clk clk_s vdd_clk 0 sg13g2_buf_4

* Each case releases reset at R while clk is high, so slot 0 starts at R + 45 ns, and
* asserts it again 10 ns into slot k of that conversion, at R + 55 ns + k 12.5 ns. At
* ss_cold ph_o takes about 8 ns to rise through a slot, so the phases have settled by
* then. Reset stays low over one or two clock edges, 20 or 32.5 ns, long enough for ph_o
* to rise at ss_cold, and the next case starts at its release.
* Cases in order: 10 MS/s with auto-zero, slots 0 to 7; 10 MS/s bypassed, slots 3 to 7
* (the bypass turns on at slot 3); 20 MS/s with auto-zero, slots 0 to 3; 20 MS/s
* bypassed, slots 0 to 3 (the bypass turns on at slot 2). The modes change during reset.
vrst rst_s 0 pwl(0n 0 10n 0 10.2n {vdd} 65n {vdd} 65.2n 0 85n 0 85.2n {vdd} 152.5n {vdd}
+ 152.7n 0 185n 0 185.2n {vdd} 265n {vdd} 265.2n 0 285n 0 285.2n {vdd} 377.5n {vdd} 377.7n 0
+ 410n 0 410.2n {vdd} 515n {vdd} 515.2n 0 535n 0 535.2n {vdd} 652.5n {vdd} 652.7n 0 685n 0
+ 685.2n {vdd} 815n {vdd} 815.2n 0 835n 0 835.2n {vdd} 977.5n {vdd} 977.7n 0 1010n 0
+ 1010.2n {vdd} 1102.5n {vdd} 1102.7n 0 1135n 0 1135.2n {vdd} 1240n {vdd} 1240.2n 0 1260n 0
+ 1260.2n {vdd} 1377.5n {vdd} 1377.7n 0 1410n 0 1410.2n {vdd} 1540n {vdd} 1540.2n 0 1560n 0
+ 1560.2n {vdd} 1702.5n {vdd} 1702.7n 0 1735n 0 1735.2n {vdd} 1790n {vdd} 1790.2n 0 1810n 0
+ 1810.2n {vdd} 1877.5n {vdd} 1877.7n 0 1910n 0 1910.2n {vdd} 1990n {vdd} 1990.2n 0 2010n 0
+ 2010.2n {vdd} 2102.5n {vdd} 2102.7n 0 2135n 0 2135.2n {vdd} 2190n {vdd} 2190.2n 0 2210n 0
+ 2210.2n {vdd} 2277.5n {vdd} 2277.7n 0 2310n 0 2310.2n {vdd} 2390n {vdd} 2390.2n 0 2410n 0
+ 2410.2n {vdd} 2502.5n {vdd} 2502.7n 0 2535n 0 2535.2n {vdd})
rrst rst_s rst_n 1k
vaz az_s 0 pwl(0 {vdd} 990n {vdd} 990.2n 0 1715n 0 1715.2n {vdd} 2115n {vdd} 2115.2n 0)
raz az_s az_en 1k
vrate rate_s 0 pwl(0 0 1715n 0 1715.2n {vdd})
rrate rate_s rate 1k

xadc vin vrefp vrefn ibias clk rst_n az_en rate code0 code1 code2 valid th0 th1 th2 th3 th4 th5 th6 vdd 0 azflash
xlc0 lc0 code0 vdd_clk 0 sg13g2_inv_1
xlc1 lc1 code1 vdd_clk 0 sg13g2_inv_1
xlc2 lc2 code2 vdd_clk 0 sg13g2_inv_1
xlv lv valid vdd_clk 0 sg13g2_inv_1

.control
save v(rst_n) v(clk) v(xadc.ph_b) v(xadc.ph_l) v(xadc.ph_e) v(xadc.ph_g) v(xadc.ph_o) v(xadc.ph_a) v(xadc.byp) v(xadc.xctrl.phases_ph_b_delayed)
tran 0.1n 2560n 0 0.5n
rusage traniter
set wr_singlescale
set wr_vecnames
wrdata reset.dat v(rst_n) v(clk) v(xadc.ph_b) v(xadc.ph_l) v(xadc.ph_e) v(xadc.ph_g) v(xadc.ph_o) v(xadc.ph_a) v(xadc.byp) v(xadc.xctrl.phases_ph_b_delayed)
.include cpu_time.inc
.endc
.end
