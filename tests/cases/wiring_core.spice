* Test input of tests/test_core_wiring.py: a flat core extraction, capacitors only.
* Wiring beyond seven slices: ph_b 37, ph_l 25, ph_e 38, ph_g 49, ph_o 32, ph_a 35,
* byp 39, vcm 91.3, vbn 71.1 (0.5 fF between them counts on both); taps t1 9 to
* t7 15; vin 56 on the bus, 8 an input.
.subckt flat_core vin vrefp vrefn ibias ph_b ph_l ph_e ph_g ph_o ph_a byp vdd vss
C0 ph_b vss 107f
C1 ph_l vss 102f
C2 ph_e vss 122f
C3 ph_g vss 140f
C4 ph_o vss 130f
C5 ph_a vss 140f
C6 byp vss 151f
C7 vcm vss 234.3f
C8 vbn vss 196.6f
C9 t1 vss 30f
C10 t2 vss 31f
C11 t3 vss 32f
C12 t4 vss 33f
C13 t5 vss 34f
C14 t6 vss 35f
C15 t7 vss 36f
C16 vin vss 196f
C17 vcm vbn 0.5f
.ends
