* azflash thresholds after auto-zero, 10 MS/s
.include ../spice/azflash_slice.spice
.include ../spice/azflash_ladder.spice
.include ../spice/azflash_bias.spice
.include rig.inc
.include phases_10ms.inc
.param azen=1

.control
let ideal = 0.576 + 8m * vector(7)
let tstop = 101.5n
let temp_now = -999
let vdd_now = 0
.include bisect.inc
.include errors.inc
.endc
.end
