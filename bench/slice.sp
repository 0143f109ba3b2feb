* azflash slice threshold after auto-zero, one slice at the middle tap, phases from the controller
.include ../spice/azflash_ladder.spice
.include ../spice/azflash_bias.spice
.include ../build/ctrl/azflash_ctrl.spice
.param vdd=1.2 vtest=0.600
* KLU solver, as in the threshold rig
* trtol 15, which the rig uses, stopped one search at ss_cold with 'Timestep too small' on
* the ladder tap once the phase lines carried the six other slices, so the slice keeps 7.
.options klu

* supplies and references
vdd vdd 0 {vdd}
vrp vrefp_s 0 0.632
rrp vrefp_s vrefp 100
vrn vrefn_s 0 0.568
rrn vrefn_s vrefn 100
ib vdd ibias 10u

xlad vrefp vrefn t1 t2 t3 t4 t5 t6 t7 0 azflash_ladder
xbias ibias vbn vcm vdd 0 azflash_bias

* input through 1 kOhm
vi vs 0 {vtest}
ri vs vin 1k

xslice vin t4 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp q vdd 0 azflash_slice
xload qload q vdd 0 sg13g2_inv_1

* controller's timing cells, clocked and released as in the threshold rig
vclk clk_s 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.5n 0 5.6n {vdd} 18n {vdd} 18.1n 0 30.5n 0 30.6n {vdd} r=5.6n)
xck clk clk_s vdd 0 sg13g2_buf_4
vrst rst_s 0 pwl(0 0 0.5n 0 0.7n {vdd})
rrst rst_s rst_n 1k
vaz az_en 0 {vdd}
vrate rate 0 0
xctrl clk rst_n az_en rate ph_b ph_l ph_e ph_g ph_o ph_a byp vdd 0 azflash_ctrl_timing

* Phase lines carry the six other slices, taken as the largest charge per volt of one
* extracted slice over the three corners (phase_load bench) times six, to 5 fF, and the
* core's wiring outside its slices, which the build writes from the core's extraction
* as for the threshold rig (tools/core_wiring.py)
.include ../build/wiring/core_wiring.inc
.param six_ph_b=140f six_ph_l=125f six_ph_e=95f six_ph_g=125f six_ph_o=120f six_ph_a=125f
.param six_byp=100f
cwb ph_b 0 {six_ph_b + cw_ph_b}
cwl ph_l 0 {six_ph_l + cw_ph_l}
cwe ph_e 0 {six_ph_e + cw_ph_e}
cwg ph_g 0 {six_ph_g + cw_ph_g}
cwo ph_o 0 {six_ph_o + cw_ph_o}
cwa ph_a 0 {six_ph_a + cw_ph_a}
cwy byp 0 {six_byp + cw_byp}
cwt t4 0 {cw_t4}
cwvcm vcm 0 {cw_vcm}
cwvbn vbn 0 {cw_vbn}
cwi vin 0 {cw_vin}

.control
* Bisection over 6 mV around the tap in five steps, 0.19 mV at the end, as in the rig.
* Where the bracket keeps an end of that window, four more steps search the next 3 mV.
let ideal = 0.600
let lo = ideal - 3m
let hi = ideal + 3m
let undecided = 0
let oa_gap_ns = 0
let ab_gap_ns = 0
let slowest_edge_ns = 0
let steps = 5
let step = 0
while step < steps
  let mid = (lo + hi) / 2
  alterparam vtest = $&mid
  reset
  save v(q) v(vdd) v(ph_o) v(ph_a) v(ph_b) v(ph_g) v(ph_l)
  tran 0.1n 67.5n 0 1n
  rusage traniter
  let last = length(time) - 1
  let half = v(vdd)[last] / 2

  * gaps and edges at the end of auto-zero, as the threshold rig prints them
  if step = 0
    let v10 = 0.2 * half
    let v90 = 1.8 * half
    meas tran oa_gap trig v(ph_o) val=$&half fall=1 targ v(ph_a) val=$&half fall=1
    meas tran ab_gap trig v(ph_a) val=$&half fall=1 targ v(ph_b) val=$&half rise=1
    meas tran g_edge trig v(ph_g) val=$&v90 fall=1 targ v(ph_g) val=$&v10 fall=1
    meas tran o_edge trig v(ph_o) val=$&v90 fall=1 targ v(ph_o) val=$&v10 fall=1
    meas tran a_edge trig v(ph_a) val=$&v90 fall=1 targ v(ph_a) val=$&v10 fall=1
    meas tran b_edge trig v(ph_b) val=$&v10 rise=1 targ v(ph_b) val=$&v90 rise=1
    meas tran l_edge trig v(ph_l) val=$&v10 rise=1 targ v(ph_l) val=$&v90 rise=1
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
  let level = v(q)[last]
  if abs(level - half) lt (0.6 * half)
    let undecided = undecided + 1
  end
  if level gt half
    let hi = mid
  else
    let lo = mid
  end
  destroy $curplot
  let step = step + 1

  * widen once, beyond the end that the bracket kept
  if step = 5
    let width = hi - lo
    if lo = ideal - 3m
      let hi = lo + width
      let lo = hi - 3m
      let steps = 9
    end
    if hi = ideal + 3m
      let lo = hi - width
      let hi = lo + 3m
      let steps = 9
    end
  end
end
let threshold_mv = ((lo + hi) / 2 - ideal) * 1000
let error_mv = abs(threshold_mv)
print oa_gap_ns ab_gap_ns slowest_edge_ns
print threshold_mv error_mv undecided
.include cpu_time.inc
.endc
.end
