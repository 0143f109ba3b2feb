* azflash threshold shift from 1.08 to 1.32 V
.include rig.inc

.control
let ideal = 0.576 + 8m * vector(7)
let edge = 0
compose vdds values 1.08 1.2 1.32
let temps = 0 * vdds - 999
.include sweep.inc
.include cpu_time.inc
.endc
.end
