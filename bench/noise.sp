* azflash comparator noise, input-referred: .noise of the compare state plus kT/C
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
* tap wiring, from the core's extraction as in the threshold rig
.include ../build/wiring/core_wiring.inc
cwt t4 0 {cw_t4}
xbias ibias vbn vcm vdd 0 azflash_bias
vi vs 0 dc 0.6 ac 1
ri vs vin 1k

* compare state: plates at vin and tap, latch in reset
vpb ph_b 0 {vdd}
vpl ph_l 0 0
vpe ph_e 0 0
vpg ph_g 0 0
vpo ph_o 0 0
vpa ph_a 0 0
vpy byp 0 0
x1 vin t4 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp q vdd 0 azflash_slice
xl ql q vdd 0 sg13g2_inv_1

* The floating gates and latch inputs get their bias through noiseless 100 MOhm,
* which puts the high-pass corner near 10 kHz, far below the band integrated;
* with more, junction leakage of the off switches lifts the gates at 125 C.
rbgp x1.gp vcm 100meg noisy=0
rbgn x1.gn vcm 100meg noisy=0
rblp x1.lp vcm 100meg noisy=0
rbln x1.ln vcm 100meg noisy=0

* probes for node capacitances
ipl 0 x1.lp dc 0 ac 0
ipx 0 x1.xa dc 0 ac 0

.control
let boltzmann_temp = 1.380649e-23 * ($temp + 273.15)
let gain = 0
let c_store = 0
let c_inner = 0

* gain from vin to the latch input; OOS doubles it
ac lin 1 1meg 1meg
let gain = 2 * abs(v(x1.lp) - v(x1.ln))
destroy $curplot

* storage side and StrongARM inner node capacitances
alter vi ac = 0
alter ipl ac = 1
ac lin 1 1meg 1meg
let c_store = imag(1 / v(x1.lp)) / (2 * pi * 1meg)
destroy $curplot
alter ipl ac = 0
alter ipx ac = 1
ac lin 1 100g 100g
let c_inner = imag(1 / v(x1.xa)) / (2 * pi * 100g)
destroy $curplot
alter ipx ac = 0
alter vi ac = 1

* preamp, switches and sources: sampled once on Cs and once more in the compare
noise v(x1.lp, x1.ln) vi dec 20 1meg 100g
setplot noise2
.include noise_sum.inc
.include cpu_time.inc
.endc
.end
