* azflash analog core: seven slices, reference ladder and bias
.include azflash_slice.spice
.include azflash_ladder.spice
.include azflash_bias.spice

.subckt azflash_core vin vrefp vrefn ibias ph_b ph_l ph_e ph_g ph_o ph_a byp therm0 therm1 therm2 therm3 therm4 therm5 therm6 vdd vss
xlad vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vss azflash_ladder
xbias ibias vbn vcm vdd vss azflash_bias

x1 vin t1 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp therm0 vdd vss azflash_slice
x2 vin t2 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp therm1 vdd vss azflash_slice
x3 vin t3 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp therm2 vdd vss azflash_slice
x4 vin t4 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp therm3 vdd vss azflash_slice
x5 vin t5 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp therm4 vdd vss azflash_slice
x6 vin t6 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp therm5 vdd vss azflash_slice
x7 vin t7 vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp therm6 vdd vss azflash_slice
.ends azflash_core
