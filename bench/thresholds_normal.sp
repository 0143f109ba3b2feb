* azflash thresholds of the second conversion at 10 MS/s, after one at the far end of the window
.include rig.inc

* The first conversion (slot 0 at 30.5 ns) decides on the far values and latches at
* 55.5 ns. The inputs move to the thresholds as its auto-zero starts at 68 ns, so that
* auto-zero sees them settled, and the second conversion latches at 155.5 ns with the
* equaliser and the first decision behind it, as every conversion after the first does.
.param tjump=68n tstop=167.5n
.param far1=0.632 far2=0.632 far3=0.632 far4=0.632 far5=0.568 far6=0.568 far7=0.568

.control
let ideal = 0.576 + 8m * vector(7)
let centre = ideal
let span = 3m
let steps = 5
let temp_now = -999
let vdd_now = 0
let edge = 2
.include bisect.inc
.include errors.inc
.include cpu_time.inc
.endc
.end
