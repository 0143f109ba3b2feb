* azflash input kickback: disturbance at vin and charge drawn from the source, held input, 10 MS/s
.include ../spice/azflash.spice
.include converter.inc
.param level=0.6 rsource=1k cfilter=0
.csparam rsource={rsource}

* held source, with an optional filter capacitor at the pin
vi vs 0 {level}
cf vin 0 {cfilter}

.control
* ri of converter.inc is fixed at 1k, so set it from rsource
alter ri = $&rsource

save v(vs) v(vin) i(vi) v(code2) v(code1) v(code0) v(valid) v(xadc.ph_o) v(xadc.ph_l)
tran 0.1n 535n 0 1n
rusage traniter
set wr_singlescale
set wr_vecnames
wrdata kick.dat v(vs) v(vin) i(vi) v(code2) v(code1) v(code0) v(valid) v(xadc.ph_o) v(xadc.ph_l)
.include cpu_time.inc
.endc
.end
