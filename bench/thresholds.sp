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
let error = (found - ideal) * 1000
let t1_mv = error[0]
let t2_mv = error[1]
let t3_mv = error[2]
let t4_mv = error[3]
let t5_mv = error[4]
let t6_mv = error[5]
let t7_mv = error[6]
let error_mv = vecmax(abs(error))
print t1_mv t2_mv t3_mv t4_mv t5_mv t6_mv t7_mv
print error_mv undecided
.endc
.end
