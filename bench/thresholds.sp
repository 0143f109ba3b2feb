* azflash thresholds after auto-zero, 10 MS/s
.include rig.inc

.control
let ideal = 0.576 + 8m * vector(7)
let centre = ideal
let span = 3m
let steps = 5
let temp_now = -999
let vdd_now = 0
let edge = 1
.include bisect.inc
.include errors.inc
.include cpu_time.inc
.endc
.end
