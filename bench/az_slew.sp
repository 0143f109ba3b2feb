* azflash input step between ph_g falling and ph_o falling: largest step that keeps the decision
.include rig.inc

* Each slice's input steps by its own size, 40 to 450 mV, 1.5 ns after ph_g falls
* (5.5 ns) and 23 ns before ph_o falls, and lands half an LSB above or below its tap.
.param tjump=7n

.control
compose sizes values 40m 80m 120m 160m 240m 340m 450m
let taps = 0.576 + 8m * vector(7)
let rise_ok = vector(7) * 0 + 1
let fall_ok = vector(7) * 0 + 1
let run = 0
while run < 4
  * runs: rise to above, rise to below, fall to above, fall to below
  let side = 1 - 2 * (run % 2)
  let direction = 1 - 2 * floor(run / 2)
  let test = taps + side * 4m
  let far = test - direction * sizes
  let t1 = test[0]
  let t2 = test[1]
  let t3 = test[2]
  let t4 = test[3]
  let t5 = test[4]
  let t6 = test[5]
  let t7 = test[6]
  let f1 = far[0]
  let f2 = far[1]
  let f3 = far[2]
  let f4 = far[3]
  let f5 = far[4]
  let f6 = far[5]
  let f7 = far[6]
  alterparam v1 = $&t1
  alterparam v2 = $&t2
  alterparam v3 = $&t3
  alterparam v4 = $&t4
  alterparam v5 = $&t5
  alterparam v6 = $&t6
  alterparam v7 = $&t7
  alterparam far1 = $&f1
  alterparam far2 = $&f2
  alterparam far3 = $&f3
  alterparam far4 = $&f4
  alterparam far5 = $&f5
  alterparam far6 = $&f6
  alterparam far7 = $&f7
  reset
  save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd)
  tran 0.1n 67.5n 0 1n
  rusage traniter
  let last = length(time) - 1
  let half = v(vdd)[last] / 2
  let q = vector(7)
  let q[0] = v(q1)[last]
  let q[1] = v(q2)[last]
  let q[2] = v(q3)[last]
  let q[3] = v(q4)[last]
  let q[4] = v(q5)[last]
  let q[5] = v(q6)[last]
  let q[6] = v(q7)[last]
  let right = (q gt half) eq (side gt 0)
  print run right
  if direction > 0
    let rise_ok = rise_ok * right
  else
    let fall_ok = fall_ok * right
  end
  destroy $curplot
  let run = run + 1
end

* largest size with every size up to it right
let rise_mv = 0
let fall_mv = 0
let k = 0
let rise_run = 1
let fall_run = 1
while k < 7
  let rise_run = rise_run * rise_ok[k]
  let fall_run = fall_run * fall_ok[k]
  if rise_run > 0
    let rise_mv = sizes[k] * 1000
  end
  if fall_run > 0
    let fall_mv = sizes[k] * 1000
  end
  let k = k + 1
end
print rise_ok fall_ok
print rise_mv fall_mv
.include cpu_time.inc
.endc
.end
