* azflash power-up: supplies, references and ibias from 0 V, reset held for 2 us
.include ../spice/azflash.spice
.param vdd=1.2 trst=2u
* KLU solver, as in the threshold rig
* reltol 3e-4 and trtol 15 as in the other whole-converter benches, which judge codes
.options klu reltol=3e-4 trtol=15

* every source ramps up in 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})
vrp vrefp_s 0 pwl(0 0 100n 0.632)
rrp vrefp_s vrefp 100
vrn vrefn_s 0 pwl(0 0 100n 0.568)
rrn vrefn_s vrefn 100
ib vdd ibias pwl(0 0 100n 10u)
vck vdd_clk 0 pwl(0 0 100n {vdd})
vclk clk_s 0 pulse(0 {vdd} 5n 0.1n 0.1n 12.4n 25n)
xck clk clk_s vdd_clk 0 sg13g2_buf_4
vrst rst_s 0 pwl(0 0 {trst + 10n} 0 {trst + 10.2n} {vdd})
rrst rst_s rst_n 1k
vaz az_s 0 pwl(0 0 100n {vdd})
raz az_s az_en 1k
vrate rate_s 0 0
rrate rate_s rate 1k
vi vs 0 pwl(0 0 100n 0.603)
ri vs vin 1k

xadc vin vrefp vrefn ibias clk rst_n az_en rate code0 code1 code2 valid th0 th1 th2 th3 th4 th5 th6 vdd 0 azflash
xlc0 lc0 code0 vdd_clk 0 sg13g2_inv_1
xlc1 lc1 code1 vdd_clk 0 sg13g2_inv_1
xlc2 lc2 code2 vdd_clk 0 sg13g2_inv_1
xlv lv valid vdd_clk 0 sg13g2_inv_1

.control
save v(vdd) v(valid) v(code0) v(code1) v(code2) v(xadc.xcore.vcm)
tran 0.1n 2240n 0 1n
rusage traniter

* the first valid code, read as valid falls; vin = 0.603 V is code 4
let half = v(vdd)[length(time) - 1] / 2
meas tran valid_rise when v(valid)=half rise=1
meas tran vcm_at_release find v(xadc.xcore.vcm) at=2u
meas tran bit0 find v(code0) when v(valid)=half fall=1
meas tran bit1 find v(code1) when v(valid)=half fall=1
meas tran bit2 find v(code2) when v(valid)=half fall=1
let first_code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half)
let first_code_error = abs(first_code - 4)
let first_valid_ns = valid_rise * 1e9
print vcm_at_release first_valid_ns first_code first_code_error
.include cpu_time.inc
.endc
.end
