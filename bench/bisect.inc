* Bisection of the seven thresholds at once: 8 conversions over 16 mV.
* Wants the vectors ideal (V), tstop (s), temp_now (C, or -999 to keep the corner's)
* and vdd_now (V, or 0 to keep the corner's).
let lo = ideal - 8m
let hi = ideal + 8m
let undecided = 0
let step = 0
while step < 8
  let mid = (lo + hi) / 2
  let m1 = mid[0]
  let m2 = mid[1]
  let m3 = mid[2]
  let m4 = mid[3]
  let m5 = mid[4]
  let m6 = mid[5]
  let m7 = mid[6]
  alterparam v1 = $&m1
  alterparam v2 = $&m2
  alterparam v3 = $&m3
  alterparam v4 = $&m4
  alterparam v5 = $&m5
  alterparam v6 = $&m6
  alterparam v7 = $&m7
  if vdd_now > 0
    alterparam vdd = $&vdd_now
  end
  reset
  if temp_now > -300
    option temp = $&temp_now
  end
  save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd)
  tran 0.1n $&tstop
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
  let above = q gt half
  let undecided = undecided + 7 * mean(abs(q - half) lt (0.6 * half))
  let hi = above * mid + (1 - above) * hi
  let lo = above * lo + (1 - above) * mid
  destroy $curplot
  let step = step + 1
end
let found = (lo + hi) / 2
