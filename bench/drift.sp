* azflash threshold drift from -40 to 125 C
.include rig.inc

.control
let ideal = 0.576 + 8m * vector(7)
let edge = 0
compose temps values -40 25 125
compose vdds values 0 0 0
.include sweep.inc
.include cpu_time.inc
.endc
.end
