* Threshold rig: ladder, bias and seven slices, each slice with its own input
.param vdd=1.2 tr=0.2n
.param v1=0.576 v2=0.584 v3=0.592 v4=0.600 v5=0.608 v6=0.616 v7=0.624
.param tjump=1 far1={v1} far2={v2} far3={v3} far4={v4} far5={v5} far6={v6} far7={v7}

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

* slices, each loaded by a controller input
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

* phase lines to the seven slices
cwb ph_b 0 20f
cwl ph_l 0 20f
cwe ph_e 0 20f
cwg ph_g 0 20f
cwo ph_o 0 20f
cwa ph_a 0 20f
