* Threshold rig: ladder, bias and seven slices, each slice with its own input, phases from the controller
.param vdd=1.2 azen=1 rate=0 tcap=1n tstop=67.5n tolerance=2e-4
.param v1=0.576 v2=0.584 v3=0.592 v4=0.600 v5=0.608 v6=0.616 v7=0.624
.param tjump=1 far1={v1} far2={v2} far3={v3} far4={v4} far5={v5} far6={v6} far7={v7}

* KLU, the sparse solver for circuits of this size, 1.2 times faster than the default
* The truncation-error control rejected a quarter of the timepoints at its default trtol of
* 7, so it runs at 15.
.options klu trtol=15

* supplies and references
vdd vdd 0 {vdd}
vrp vrefp_s 0 0.632
rrp vrefp_s vrefp 100
vrn vrefn_s 0 0.568
rrn vrefn_s vrefn 100
ib vdd ibias 10u

xlad vrefp vrefn t1 t2 t3 t4 t5 t6 t7 0 azflash_ladder
xbias ibias vbn vcm vdd 0 azflash_bias

* inputs through 1 kOhm; far values only before tjump
vi1 vs1 0 pwl(0 {far1} {tjump} {far1} {tjump+1n} {v1})
vi2 vs2 0 pwl(0 {far2} {tjump} {far2} {tjump+1n} {v2})
vi3 vs3 0 pwl(0 {far3} {tjump} {far3} {tjump+1n} {v3})
vi4 vs4 0 pwl(0 {far4} {tjump} {far4} {tjump+1n} {v4})
vi5 vs5 0 pwl(0 {far5} {tjump} {far5} {tjump+1n} {v5})
vi6 vs6 0 pwl(0 {far6} {tjump} {far6} {tjump+1n} {v6})
vi7 vs7 0 pwl(0 {far7} {tjump} {far7} {tjump+1n} {v7})
ri1 vs1 vin1 1k
ri2 vs2 vin2 1k
ri3 vs3 vin3 1k
ri4 vs4 vin4 1k
ri5 vs5 vin5 1k
ri6 vs6 vin6 1k
ri7 vs7 vin7 1k

* slices, each q loaded by an inverter, as by the controller's encoder input
x1 vin1 t1 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp q1 vdd 0 azflash_slice
x2 vin2 t2 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp q2 vdd 0 azflash_slice
x3 vin3 t3 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp q3 vdd 0 azflash_slice
x4 vin4 t4 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp q4 vdd 0 azflash_slice
x5 vin5 t5 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp q5 vdd 0 azflash_slice
x6 vin6 t6 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp q6 vdd 0 azflash_slice
x7 vin7 t7 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp q7 vdd 0 azflash_slice
xl1 ql1 q1 vdd 0 sg13g2_inv_1
xl2 ql2 q2 vdd 0 sg13g2_inv_1
xl3 ql3 q3 vdd 0 sg13g2_inv_1
xl4 ql4 q4 vdd 0 sg13g2_inv_1
xl5 ql5 q5 vdd 0 sg13g2_inv_1
xl6 ql6 q6 vdd 0 sg13g2_inv_1
xl7 ql7 q7 vdd 0 sg13g2_inv_1

* controller's timing, released from reset before the first clock edge, a falling one
* azflash_ctrl_timing holds the controller netlist's cells that drive the phases and byp,
* instance for instance; its encoder and code registers read q and cannot act on the
* phases, and they doubled the time of a search.
* The reset state is slot 4 of auto-zero. A short slot 5 (3 to 5.5 ns) lets ph_g fall
* at 5.5 ns, and from there the slots are 12.5 ns: slot 0 starts at 30.5 ns, the usual
* 25 ns after ph_g falls, and the latch fires at 55.5 ns. The transient ends 12 ns later,
* because an end 4.5 ns after the latch caught q still moving at tt and not yet moving
* at ss_cold.
vclk clk_s 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 5.5n 0 5.6n {vdd} 18n {vdd} 18.1n 0 30.5n 0 30.6n {vdd} r=5.6n)
xck clk clk_s vdd 0 sg13g2_buf_4
vrst rst_s 0 pwl(0 0 0.5n 0 0.7n {vdd})
rrst rst_s rst_n 1k
vaz az_s 0 {vdd * azen}
raz az_s az_en 1k
vrate rate_s 0 {vdd * rate}
rrate rate_s rate 1k
xctrl clk rst_n az_en rate ph_b ph_l ph_e ph_g ph_o ph_a byp vdd 0 azflash_ctrl_timing

* Wiring of the drawn core outside its slices, which the build writes from the flat
* extractions of the core and the slice (tools/core_wiring.py): each net's capacitance
* in the core less that of its ports in the seven slices. vin is one bus in the core,
* shared here among the seven inputs.
.include ../build/wiring/core_wiring.inc
cwb ph_b 0 {cw_ph_b}
cwl ph_l 0 {cw_ph_l}
cwe ph_e 0 {cw_ph_e}
cwg ph_g 0 {cw_ph_g}
cwo ph_o 0 {cw_ph_o}
cwa ph_a 0 {cw_ph_a}
cwy byp 0 {cw_byp}
cwvcm vcm 0 {cw_vcm}
cwvbn vbn 0 {cw_vbn}
cw1 t1 0 {cw_t1}
cw2 t2 0 {cw_t2}
cw3 t3 0 {cw_t3}
cw4 t4 0 {cw_t4}
cw5 t5 0 {cw_t5}
cw6 t6 0 {cw_t6}
cw7 t7 0 {cw_t7}
cwi1 vin1 0 {cw_vin}
cwi2 vin2 0 {cw_vin}
cwi3 vin3 0 {cw_vin}
cwi4 vin4 0 {cw_vin}
cwi5 vin5 0 {cw_vin}
cwi6 vin6 0 {cw_vin}
cwi7 vin7 0 {cw_vin}

* end, step cap and reltol of the transients, read by the search
* The searches run at reltol 2e-4, 1.2 times faster than at 1e-4, where 7 of the 112
* thresholds at tt and ss_cold moved by one step (0.19 mV). At 3e-4 they took 15 % fewer
* iterations, but one search of 24 stopped with 'Timestep too small' on vrefp in a CI
* run, and at 1e-3 about one in ten did, whatever the step cap and absolute tolerances.
vstop stop 0 {tstop}
vcap cap 0 {tcap}
vtol tol 0 {tolerance}
