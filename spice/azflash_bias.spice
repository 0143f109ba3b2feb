* azflash bias: tail reference and vcm replica
.subckt azflash_bias ibias vbn vcm vdd vss
* tail reference
xmd1 ibias ibias vss vss sg13_lv_nmos w=4u l=2u       $ 10 uA diode in two of the tails' 4 um fingers; each tail has four, so twice it
xmd2 ibias ibias vss vss sg13_lv_nmos w=4u l=2u       $ second finger of the diode
xmm1 pd vbn vss vss sg13_lv_nmos w=4u l=2u            $ 10 uA into the PMOS mirror, fingers as the diode's
xmm2 pd vbn vss vss sg13_lv_nmos w=4u l=2u            $ second finger
xrf  ibias vbn vss rppd w=0.5u l=38u                  $ 20 kOhm with the tail gates filters kickback off the reference
xmpd pd pd vdd vdd sg13_lv_pmos w=4u l=1u            $ PMOS diode, 1 um for mirror accuracy at 10 uA
xmpr vcm pd vdd vdd sg13_lv_pmos w=4u l=1u            $ 10 uA into the replica

* replica of one preamp half
xmr  vcm vcm vr vss sg13_lv_nmos w=10u l=0.5u        $ same W/L and current as one input device
xrr  vr vss vss rppd w=0.5u l=68u                     $ 35 kOhm: vcm 0.7 V at typical, 0.35 V for the tail

* vcm decoupling
xcd1 vcm vss cap_cmim w=25u l=27u                     $ about 1 pF each
xcd2 vcm vss cap_cmim w=25u l=27u
.ends azflash_bias
