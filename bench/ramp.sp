* azflash whole converter: slow rising ramp across the window at 10 MS/s
.include ../spice/azflash.spice
.include converter.inc

* Conversion n latches at 80 ns + (n - 1) 100 ns. Cross-switching makes it decide on
* the mean of vin as ph_o fell and as ph_l rises, so its input is vin 12.5 ns before
* the latch. The first conversion is not valid. From the second on, the input steps
* by half an LSB from 0.568 V, landing on every code centre and every threshold.
.param slope={4m / 100n} tstop=1935n
vi vs 0 pwl(0 {0.568 - 167.5n * slope} {tstop} {0.568 + (tstop - 167.5n) * slope})

.control
save v(vdd) v(vin) v(code2) v(code1) v(code0) v(valid) v(xadc.ph_o) v(xadc.ph_a) v(xadc.ph_b) v(xadc.ph_l)
tran 0.1n 1935n 0 1n
rusage traniter

* end of auto-zero in the fifth conversion
let half = v(vdd)[0] / 2
meas tran o_fall when v(xadc.ph_o)=half fall=5
meas tran a_fall when v(xadc.ph_a)=half fall=5
meas tran b_rise when v(xadc.ph_b)=half rise=5
meas tran l_rise when v(xadc.ph_l)=half rise=5
let ph_o_to_ph_a_ps = (a_fall - o_fall) * 1e12
let ph_a_to_ph_b_ps = (b_rise - a_fall) * 1e12
let ph_b_to_ph_l_ns = (l_rise - b_rise) * 1e9
print ph_o_to_ph_a_ps ph_a_to_ph_b_ps ph_b_to_ph_l_ns

set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vin) v(code2) v(code1) v(code0) v(valid)
.include cpu_time.inc
.endc
.end
