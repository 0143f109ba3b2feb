* azflash slice: charge per volt that each phase line draws from its driver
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
xslice vin t4 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp q vdd 0 azflash_slice
xload qload q vdd 0 sg13g2_inv_1

* Each line is driven by a kit buffer through a 0 V source that measures its current.
* The lines rise one at a time, 20 ns apart, while the others stay low.
vsb sb 0 pwl(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0)
vsl sl 0 pwl(0 0 30n 0 30.2n {vdd} 40n {vdd} 40.2n 0)
vse se 0 pwl(0 0 50n 0 50.2n {vdd} 60n {vdd} 60.2n 0)
vsg sg 0 pwl(0 0 70n 0 70.2n {vdd} 80n {vdd} 80.2n 0)
vso so 0 pwl(0 0 90n 0 90.2n {vdd} 100n {vdd} 100.2n 0)
vsa sa 0 pwl(0 0 110n 0 110.2n {vdd} 120n {vdd} 120.2n 0)
vsy sy 0 pwl(0 0 130n 0 130.2n {vdd} 140n {vdd} 140.2n 0)
xdb db sb vdd 0 sg13g2_buf_4
xdl dl sl vdd 0 sg13g2_buf_4
xde de se vdd 0 sg13g2_buf_4
xdg dg sg vdd 0 sg13g2_buf_4
xdo do so vdd 0 sg13g2_buf_4
xda da sa vdd 0 sg13g2_buf_4
xdy dy sy vdd 0 sg13g2_buf_4
vmb db ph_b 0
vml dl ph_l 0
vme de ph_e 0
vmg dg ph_g 0
vmo do ph_o 0
vma da ph_a 0
vmy dy byp 0

.control
save v(vdd) i(vmb) i(vml) i(vme) i(vmg) i(vmo) i(vma) i(vmy)
tran 0.05n 150n 0 0.1n
rusage traniter
meas tran qb integ i(vmb) from=9n to=19n
meas tran ql integ i(vml) from=29n to=39n
meas tran qe integ i(vme) from=49n to=59n
meas tran qg integ i(vmg) from=69n to=79n
meas tran qo integ i(vmo) from=89n to=99n
meas tran qa integ i(vma) from=109n to=119n
meas tran qy integ i(vmy) from=129n to=139n
let scale = 1e15 / v(vdd)[length(time) - 1]
let b_ff = qb * scale
let l_ff = ql * scale
let e_ff = qe * scale
let g_ff = qg * scale
let o_ff = qo * scale
let a_ff = qa * scale
let y_ff = qy * scale
print b_ff l_ff e_ff g_ff o_ff a_ff y_ff
.include cpu_time.inc
.endc
.end
