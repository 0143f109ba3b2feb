* azflash: auto-zeroed 3-bit window flash ADC
.include azflash_slice.spice
.include azflash_ladder.spice
.include azflash_bias.spice
.include ../build/ctrl/azflash_ctrl.spice

.subckt azflash vin vrefp vrefn ibias clk rst_n az_en rate code0 code1 code2 valid therm0 therm1 therm2 therm3 therm4 therm5 therm6 vdd vss
xlad vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vss azflash_ladder
xbias ibias vbn vcm vdd vss azflash_bias

x1 vin t1 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp therm0 vdd vss azflash_slice
x2 vin t2 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp therm1 vdd vss azflash_slice
x3 vin t3 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp therm2 vdd vss azflash_slice
x4 vin t4 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp therm3 vdd vss azflash_slice
x5 vin t5 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp therm4 vdd vss azflash_slice
x6 vin t6 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp therm5 vdd vss azflash_slice
x7 vin t7 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp therm6 vdd vss azflash_slice

xctrl clk rst_n az_en rate therm0 therm1 therm2 therm3 therm4 therm5 therm6 ph_b ph_l ph_e ph_g ph_o ph_a byp code0 code1 code2 valid vdd vss azflash_ctrl

* estimated wire loads: lines across the seven slices, about 250 um each
cwvin vin vss 40f
cwvcm vcm vss 40f
cwvbn vbn vss 40f
cwb ph_b vss 40f
cwl ph_l vss 40f
cwe ph_e vss 40f
cwg ph_g vss 40f
cwo ph_o vss 40f
cwa ph_a vss 40f
cwy byp vss 40f
cwt0 therm0 vss 10f
cwt1 therm1 vss 10f
cwt2 therm2 vss 10f
cwt3 therm3 vss 10f
cwt4 therm4 vss 10f
cwt5 therm5 vss 10f
cwt6 therm6 vss 10f
.ends azflash
