* azflash bias: tail reference and vcm replica
.subckt azflash_bias ibias vbn vcm vdd vss
* tail reference
xmd1 ibias ibias vss vss sg13_lv_nmos w=4u l=2u       $ 10 uA diode in two of the tails' 4 um fingers; each tail has four, so twice it
xmd2 ibias ibias vss vss sg13_lv_nmos w=4u l=2u       $ second finger of the diode
xmm1 pd vbn vss vss sg13_lv_nmos w=4u l=2u            $ 10 uA into the PMOS mirror, fingers as the diode's
xmm2 pd vbn vss vss sg13_lv_nmos w=4u l=2u            $ second finger
xrf1 ibias f1 vss rppd w=0.5u l=19u                   $ 20 kOhm in two segments with the tail gates filters kickback off the reference
xrf2 f1 vbn vss rppd w=0.5u l=19u                     $ second segment
xmpd pd pd vdd vdd sg13_lv_pmos w=4u l=1u            $ PMOS diode, 1 um for mirror accuracy at 10 uA
xmpr vcm pd vdd vdd sg13_lv_pmos w=4u l=1u            $ 10 uA into the replica

* replica of one preamp half
xmr1 vcm vcm vr vss sg13_lv_nmos w=2.5u l=0.5u       $ four fingers as one input device's, same W/L and current
xmr2 vcm vcm vr vss sg13_lv_nmos w=2.5u l=0.5u       $ second finger
xmr3 vcm vcm vr vss sg13_lv_nmos w=2.5u l=0.5u       $ third finger
xmr4 vcm vcm vr vss sg13_lv_nmos w=2.5u l=0.5u       $ fourth finger
xrr1 vr r1 vss rppd w=0.5u l=17u                      $ 36 kOhm in four segments as the loads': 0.38 V for the tail, vcm 0.73 V at typical
xrr2 r1 r2 vss rppd w=0.5u l=17u                      $ second segment
xrr3 r2 r3 vss rppd w=0.5u l=17u                      $ third segment
xrr4 r3 vss vss rppd w=0.5u l=17u                     $ fourth segment

* vcm decoupling
xcd1 vcm vss cap_cmim w=25u l=27u                     $ about 1 pF each
xcd2 vcm vss cap_cmim w=25u l=27u
.ends azflash_bias
