* azflash whole converter: 80 conversions over 8 us on a slow ramp across the window, 10 MS/s
.include ../spice/azflash.spice
.include converter.inc

* Conversion n latches at 80 ns + (n - 1) 100 ns and the first is not valid, as in the
* ramp bench. vin rises by 1 mV a conversion from 0.562 V.
.param slope={1m / 100n} tstop=8000n
vi vs 0 pwl(0 {0.562 - 167.5n * slope} {tstop} {0.562 + (tstop - 167.5n) * slope})

.control
save v(vdd) v(vin) v(code2) v(code1) v(code0) v(valid)
tran 0.1n 8000n 0 1n
rusage traniter
let end_us = time[length(time) - 1] * 1e6
print end_us
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vin) v(code2) v(code1) v(code0) v(valid)
.include cpu_time.inc
.endc
.end
