* Test input of tests/test_core_wiring.py: a flat slice extraction, capacitors only.
* Port totals: vin 20, tap 21, vcm 20.5, vbn 18, each phase and byp 10 to 16 fF.
.subckt flat_slice vin tap vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp q vdd vss
C0 vin vss 18f
C1 vin tap 2f
C2 tap vss 19f
C3 vcm vss 20.5f
C4 vbn vss 18f
C5 ph_b vss 10f
C6 ph_l vss 11f
C7 ph_e vss 12f
C8 ph_g vss 13f
C9 ph_o vss 14f
C10 ph_a vss 15f
C11 byp vss 16f
.ends
