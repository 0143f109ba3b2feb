* azflash: auto-zeroed 3-bit window flash ADC
.include azflash_core.spice
.include ../build/ctrl/azflash_ctrl.spice

.subckt azflash vin vrefp vrefn ibias clk rst_n az_en rate code0 code1 code2 valid therm0 therm1 therm2 therm3 therm4 therm5 therm6 vdd vss
xcore vin vrefp vrefn ibias ph_b ph_l ph_e ph_g ph_o ph_a byp therm0 therm1 therm2 therm3 therm4 therm5 therm6 vdd vss azflash_core
xctrl clk rst_n az_en rate therm0 therm1 therm2 therm3 therm4 therm5 therm6 ph_b ph_l ph_e ph_g ph_o ph_a byp code0 code1 code2 valid vdd vss azflash_ctrl
.ends azflash
