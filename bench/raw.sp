* azflash raw thresholds with auto-zero off, 10 MS/s
.include rig.inc

* The controller leaves reset with the bypass off, so the first conversion is
* auto-zeroed whatever az_en says. az_en low is sampled as the next auto-zero starts
* (68 ns), and the second conversion, latched at 155.5 ns, is the raw one.
.param azen=0 tstop=167.5n

.control
* bypass on for the second conversion
let tstop = @vstop[dc]
let tmax = @vcap[dc]
let tolerance = @vtol[dc]
option reltol = $&tolerance
save v(vdd) v(byp) v(ph_o)
tran 0.1n $&tstop 0 $&tmax
rusage traniter
meas tran byp_at_latch find v(byp) at=150n
meas tran ph_o_top max v(ph_o) from=60n to=155n
let bypass_v = byp_at_latch
let ph_o_peak_v = ph_o_top
print bypass_v ph_o_peak_v
destroy $curplot

* Without auto-zero a threshold can sit tens of mV off, so the window is 8 times
* as wide as the threshold bench's and three more steps keep its 0.19 mV resolution.
let ideal = 0.576 + 8m * vector(7)
let centre = ideal
let span = 48m
let steps = 9
let temp_now = -999
let vdd_now = 0
let edge = 0
.include bisect.inc
.include errors.inc

* thresholds within a step of the window's ends lie outside it
let last_step_mv = 2000 * span / 2^steps
let pinned = 7 * mean(abs(error) gt (1000 * span - 1.5 * last_step_mv))
print pinned
.include cpu_time.inc
.endc
.end
