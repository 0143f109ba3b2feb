* Each threshold minus its ideal value, and the worst, in mV.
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
print error_mv undecided widened
