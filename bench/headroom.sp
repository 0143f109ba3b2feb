* azflash slice operating point: vcm and the headroom of the tail and the input pair
.include ../spice/azflash_slice.spice
.include ../spice/azflash_ladder.spice
.include ../spice/azflash_bias.spice
.param vdd=1.2

vdd vdd 0 {vdd}
vrp vrefp_s 0 0.632
rrp vrefp_s vrefp 100
vrn vrefn_s 0 0.568
rrn vrefn_s vrefn 100
ib vdd ibias 10u
xlad vrefp vrefn t1 t2 t3 t4 t5 t6 t7 0 azflash_ladder
xbias ibias vbn vcm vdd 0 azflash_bias
vi vs 0 0.6
ri vs vin 1k

* auto-zero state: gates and latch inputs at vcm
vpb ph_b 0 0
vpl ph_l 0 0
vpe ph_e 0 0
vpg ph_g 0 {vdd}
vpo ph_o 0 {vdd}
vpa ph_a 0 {vdd}
vpy byp 0 0
x1 vin t4 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp q vdd 0 azflash_slice
xl ql q vdd 0 sg13g2_inv_1

.control
op
let vcm_v = v(vcm)
let preamp_out_v = v(x1.dp)
* the tail's four fingers
let tail_ua = (@n.x1.xmt1.nsg13_lv_nmos[ids] + @n.x1.xmt2.nsg13_lv_nmos[ids] + @n.x1.xmt3.nsg13_lv_nmos[ids] + @n.x1.xmt4.nsg13_lv_nmos[ids]) * 1e6
let tail_margin_mv = (v(x1.src) - @n.x1.xmt1.nsg13_lv_nmos[vdss]) * 1000
let pair_margin_mv = (v(x1.dp) - v(x1.src) - @n.x1.xm2.nsg13_lv_nmos[vdss]) * 1000
print vcm_v preamp_out_v tail_ua tail_margin_mv pair_margin_mv
.include cpu_time.inc
.endc
.end
