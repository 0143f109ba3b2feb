* Bisection of the seven thresholds at once, one conversion a step.
* Wants the vectors centre (V, where each search starts), span (V, half the window),
* steps, temp_now (C, or -999 to keep the corner's), vdd_now (V, or 0 to keep the
* corner's) and edge (which conversion's phase edges to time, 0 for none), and the
* sources vstop, vcap and vtol holding the end, step cap and reltol of the transient.
* A bracket that never leaves an end of its window is searched again over the next
* span beyond that end, in one step fewer, so the resolution stays 2 span / 2^steps, and
* so on while that end lies more than half a span inside 6 mV from the centre. A
* threshold outside the first window is thus found, not clipped. The other slices
* keep their result while the widened ones are searched.
let lo = centre - span
let hi = centre + span
let window_low = lo
let window_high = hi
let active = unitvec(7)
let downward = unitvec(7)
let upward = unitvec(7)
let widened = 0
let undecided = 0
let oa_gap_ns = 0
let ab_gap_ns = 0
let slowest_edge_ns = 0
let pass = 0
let passes = 8
let steps_now = steps
while pass < passes
  let step = 0
  while step < steps_now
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
    let tstop = @vstop[dc]
    let tmax = @vcap[dc]
    let tolerance = @vtol[dc]
    option reltol = $&tolerance
    if edge > 0
      save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd) v(ph_o) v(ph_a) v(ph_b) v(ph_g) v(ph_l)
    else
      save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd)
    end
    tran 0.1n $&tstop 0 $&tmax
    * reset clears ngspice's counts, so each transient prints its own work
    rusage traniter
    let last = length(time) - 1
    let half = v(vdd)[last] / 2

    * gaps and edges at the end of auto-zero, from the first step
    if step + pass = 0
      if edge > 0
        let v10 = 0.2 * half
        let v90 = 1.8 * half
        meas tran oa_gap trig v(ph_o) val=$&half fall=$&edge targ v(ph_a) val=$&half fall=$&edge
        meas tran ab_gap trig v(ph_a) val=$&half fall=$&edge targ v(ph_b) val=$&half rise=$&edge
        meas tran g_edge trig v(ph_g) val=$&v90 fall=$&edge targ v(ph_g) val=$&v10 fall=$&edge
        meas tran o_edge trig v(ph_o) val=$&v90 fall=$&edge targ v(ph_o) val=$&v10 fall=$&edge
        meas tran a_edge trig v(ph_a) val=$&v90 fall=$&edge targ v(ph_a) val=$&v10 fall=$&edge
        meas tran b_edge trig v(ph_b) val=$&v10 rise=$&edge targ v(ph_b) val=$&v90 rise=$&edge
        meas tran l_edge trig v(ph_l) val=$&v10 rise=$&edge targ v(ph_l) val=$&v90 rise=$&edge
        let oa_gap_ns = oa_gap * 1e9
        let ab_gap_ns = ab_gap * 1e9
        let edges = vector(5)
        let edges[0] = g_edge
        let edges[1] = o_edge
        let edges[2] = a_edge
        let edges[3] = b_edge
        let edges[4] = l_edge
        let slowest_edge_ns = vecmax(edges) * 1e9
      end
    end

    let q = vector(7)
    let q[0] = v(q1)[last]
    let q[1] = v(q2)[last]
    let q[2] = v(q3)[last]
    let q[3] = v(q4)[last]
    let q[4] = v(q5)[last]
    let q[5] = v(q6)[last]
    let q[6] = v(q7)[last]
    let above = q gt half
    let undecided = undecided + 7 * mean(active * (abs(q - half) lt (0.6 * half)))
    let hi = active * (above * mid + (1 - above) * hi) + (1 - active) * hi
    let lo = active * (above * lo + (1 - above) * mid) + (1 - active) * lo
    destroy $curplot
    let step = step + 1
  end

  * widen where a bracket kept an end of its window, and only onwards: a widened window
  * starts at the last bin of the one before, so its near end is a result
  let pass = pass + 1
  let width = hi - lo
  let low_end = active * downward * (lo eq window_low) * (window_low gt (centre - 6m + span / 2))
  let high_end = active * upward * (hi eq window_high) * (window_high lt (centre + 6m - span / 2))
  let active = low_end + high_end
  let downward = downward * (1 - high_end)
  let upward = upward * (1 - low_end)
  let widened = widened + 7 * mean(active)
  let window_low = low_end * (window_low + width - span) + high_end * (window_high - width) + (1 - active) * window_low
  let window_high = window_low + active * span + (1 - active) * (window_high - window_low)
  let lo = active * window_low + (1 - active) * lo
  let hi = active * window_high + (1 - active) * hi
  let steps_now = steps - 1
  if vecmax(active) = 0
    let pass = passes
  end
end
let found = (lo + hi) / 2
if edge > 0
  print oa_gap_ns ab_gap_ns slowest_edge_ns
end
