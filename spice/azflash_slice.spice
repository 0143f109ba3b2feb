* azflash comparator slice: cross-switched coupling, OOS preamp, StrongARM, SR latch
.subckt azflash_slice vin tap vcm vbn ph_b ph_l ph_e ph_g ph_o ph_a byp q vdd vss

* switch drive
xib_p  ph_bn ph_b vdd vdd sg13_lv_pmos w=1u l=0.13u   $ near-minimum: each drives only two or three TG gates
xib_n  ph_bn ph_b vss vss sg13_lv_nmos w=0.5u l=0.13u  $ 2:1 for equal edges
xia_p  ph_an ph_a vdd vdd sg13_lv_pmos w=1u l=0.13u
xia_n  ph_an ph_a vss vss sg13_lv_nmos w=0.5u l=0.13u
xig_p  ph_gn ph_g vdd vdd sg13_lv_pmos w=1u l=0.13u
xig_n  ph_gn ph_g vss vss sg13_lv_nmos w=0.5u l=0.13u
xio_p  ph_on ph_o vdd vdd sg13_lv_pmos w=1u l=0.13u
xio_n  ph_on ph_o vss vss sg13_lv_nmos w=0.5u l=0.13u
xie_p  ph_en ph_e vdd vdd sg13_lv_pmos w=1u l=0.13u
xie_n  ph_en ph_e vss vss sg13_lv_nmos w=0.5u l=0.13u
xiy_p  bypn byp vdd vdd sg13_lv_pmos w=1u l=0.13u
xiy_n  bypn byp vss vss sg13_lv_nmos w=0.5u l=0.13u

* plate switches
* L 0.5 um gives a lower Vth than minimum length, so the TG still passes 0.6 V at 1.08 V, -40 C, ss (16 kOhm worst)
xsap_n plp ph_a tap vss sg13_lv_nmos w=1u l=0.5u      $ + plate to tap in auto-zero
xsap_p plp ph_an tap vdd sg13_lv_pmos w=2u l=0.5u     $ twice the NMOS: the PMOS alone passes 0.6 V at ss, -40 C
xsbp_n plp ph_b vin vss sg13_lv_nmos w=1u l=0.5u      $ + plate to vin in compare
xsbp_p plp ph_bn vin vdd sg13_lv_pmos w=2u l=0.5u
xsan_n pln ph_a vin vss sg13_lv_nmos w=1u l=0.5u      $ - plate to vin in auto-zero
xsan_p pln ph_an vin vdd sg13_lv_pmos w=2u l=0.5u
xsbn_n pln ph_b tap vss sg13_lv_nmos w=1u l=0.5u      $ - plate to tap in compare
xsbn_p pln ph_bn tap vdd sg13_lv_pmos w=2u l=0.5u

* coupling caps
xccp plp gp cap_cmim w=10u l=10u                      $ 150 fF, gate kT/C well under 0.15 mV at 125 C
xccn pln gn cap_cmim w=10u l=10u

* gate reset to vcm
xsgp_n gp ph_g vcm vss sg13_lv_nmos w=1u l=0.5u       $ gates settle in 3 ns; small for low injection
xsgp_p gp ph_gn vcm vdd sg13_lv_pmos w=2u l=0.5u     $ as the plate switches
xsgn_n gn ph_g vcm vss sg13_lv_nmos w=1u l=0.5u
xsgn_p gn ph_gn vcm vdd sg13_lv_pmos w=2u l=0.5u
xsgx_n gp ph_g gn vss sg13_lv_nmos w=1u l=0.5u        $ shorts the gates to each other too
xsgx_p gp ph_gn gn vdd sg13_lv_pmos w=2u l=0.5u

* preamp
xm1 dn gp src vss sg13_lv_nmos w=10u l=0.5u           $ gm/Id near 21 at 10 uA, Cgg 17 fF keeps alpha near 0.88
xm2 dp gn src vss sg13_lv_nmos w=10u l=0.5u           $ matched to xm1
xmt1 src vbn vss vss sg13_lv_nmos w=4u l=2u          $ tail in four 4 um fingers, as drawn: twice the bias diode's two, 20 uA
xmt2 src vbn vss vss sg13_lv_nmos w=4u l=2u          $ (a single 16 um device gives 26 uA: narrow fingers carry less per um)
xmt3 src vbn vss vss sg13_lv_nmos w=4u l=2u
xmt4 src vbn vss vss sg13_lv_nmos w=4u l=2u
xrlp vdd dn vss rppd w=0.5u l=70u                     $ 36 kOhm: A near 6, pair 100 mV out of triode at ss_cold with vcm 0.7 V
xrln vdd dp vss rppd w=0.5u l=70u                     $ matched to xrlp

* output caps
* Without them lp and ln see Cs in series with a few fF, so the StrongARM kickback
* (0.2 V common mode) turned into a differential error larger than the signal.
xcop dp vss cap_cmim w=9u l=9u                         $ 120 fF: output pole near 7 ns at typical, by hand from the loads and Cs
xcon dn vss cap_cmim w=9u l=9u                         $ matched to xcop

* equaliser
xsep_n dp ph_e dn vss sg13_lv_nmos w=1u l=0.13u       $ clears the last overdrive before auto-zero; minimum L, its injection decays through the loads
xsep_p dp ph_en dn vdd sg13_lv_pmos w=2u l=0.13u     $ twice the NMOS

* storage caps and latch-side reset
xcsp dp lp cap_cmim w=10u l=10u                        $ 150 fF for beta near 0.77 against the latch input
xcsn dn ln cap_cmim w=10u l=10u                        $ matched to xcsp
xsop_n lp ph_o vcm vss sg13_lv_nmos w=1u l=0.5u       $ small: its injection lands on the latch input uncancelled
xsop_p lp ph_on vcm vdd sg13_lv_pmos w=2u l=0.5u     $ twice the NMOS
xson_n ln ph_o vcm vss sg13_lv_nmos w=1u l=0.5u
xson_p ln ph_on vcm vdd sg13_lv_pmos w=2u l=0.5u
xsox_n lp ph_o ln vss sg13_lv_nmos w=1u l=0.5u        $ shorts the latch inputs to each other too
xsox_p lp ph_on ln vdd sg13_lv_pmos w=2u l=0.5u

* bypass for az_en low
xsyp_n dp byp lp vss sg13_lv_nmos w=0.5u l=0.13u      $ small: its off capacitance loads the latch input
xsyp_p dp bypn lp vdd sg13_lv_pmos w=1u l=0.13u      $ twice the NMOS
xsyn_n dn byp ln vss sg13_lv_nmos w=0.5u l=0.13u
xsyn_p dn bypn ln vdd sg13_lv_pmos w=1u l=0.13u

* StrongARM
xlt  lt ph_l vss vss sg13_lv_nmos w=2u l=0.13u       $ strong tail, so the decision is short against the 12.5 ns slot
xli1 xa lp lt vss sg13_lv_nmos w=4u l=2u              $ 8 um2 pair, since its offset over the preamp gain sets the DNL spread
xli2 xb ln lt vss sg13_lv_nmos w=4u l=2u
xln1 ra rb xa vss sg13_lv_nmos w=2u l=0.5u           $ cross-coupled pairs at 1 um2 each, for matching
xln2 rb ra xb vss sg13_lv_nmos w=2u l=0.5u
xlp1 ra rb vdd vdd sg13_lv_pmos w=2u l=0.5u          $ as the NMOS pair
xlp2 rb ra vdd vdd sg13_lv_pmos w=2u l=0.5u
xlr1 ra ph_l vdd vdd sg13_lv_pmos w=0.5u l=0.13u      $ precharge outputs and inner nodes
xlr2 rb ph_l vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xlr3 xa ph_l vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xlr4 xb ph_l vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* latch output inverters
* Fixed loads on ra and rb: an SR latch on them directly gave a state-dependent load and a 10 mV hysteresis.
xsa_p sa ra vdd vdd sg13_lv_pmos w=1u l=0.13u        $ minimum inverter, equal on both sides
xsa_n sa ra vss vss sg13_lv_nmos w=0.5u l=0.13u
xsb_p sb rb vdd vdd sg13_lv_pmos w=1u l=0.13u
xsb_n sb rb vss vss sg13_lv_nmos w=0.5u l=0.13u

* NOR SR latch: sa rises when lp is above ln, which sets qq
xsr1p sr1 sb vdd vdd sg13_lv_pmos w=1u l=0.13u       $ series PMOS at twice the NMOS width
xsr2p qq qn sr1 vdd sg13_lv_pmos w=1u l=0.13u
xsr1n qq sb vss vss sg13_lv_nmos w=0.5u l=0.13u      $ minimum: the latch only holds the decision
xsr2n qq qn vss vss sg13_lv_nmos w=0.5u l=0.13u
xsr3p sr2 sa vdd vdd sg13_lv_pmos w=1u l=0.13u
xsr4p qn qq sr2 vdd sg13_lv_pmos w=1u l=0.13u
xsr3n qn sa vss vss sg13_lv_nmos w=0.5u l=0.13u
xsr4n qn qq vss vss sg13_lv_nmos w=0.5u l=0.13u

* output buffer, with a matching load on the other side
xoq_p  q qn vdd vdd sg13_lv_pmos w=2u l=0.13u        $ drives the line to the controller, about 15 fF
xoq_n  q qn vss vss sg13_lv_nmos w=1u l=0.13u
xor_p  qd qq vdd vdd sg13_lv_pmos w=2u l=0.13u        $ equal load on qq
xor_n  qd qq vss vss sg13_lv_nmos w=1u l=0.13u

.ends azflash_slice
