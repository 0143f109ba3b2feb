* Bench phases at 20 MS/s, in the controller's slots of 12.5 ns, from the auto-zero state
* Two conversions: the first at the far end of the window, the second the decision.
.param tcmp=25n tnext=50n
* gaps between ph_o, ph_a and ph_b as the ramp bench measured them in the converter at
* typical; ph_b falling to ph_a rising from the controller alone with 30 fF loads
.param oa=0.86n ab=1.02n ba=0.3n
.param tstop={tnext+tcmp+39n}
vpe ph_e 0 pwl(0 {vdd} 12.5n {vdd} {12.5n+tr} 0 {tnext} 0 {tnext+tr} {vdd} {tnext+12.5n} {vdd} {tnext+12.5n+tr} 0)
vpg ph_g 0 pwl(0 {vdd} 12.5n {vdd} {12.5n+tr} 0 {tnext} 0 {tnext+tr} {vdd} {tnext+12.5n} {vdd} {tnext+12.5n+tr} 0)
vpo ph_o 0 pwl(0 {vdd*azen} {tcmp} {vdd*azen} {tcmp+tr} 0 {tnext} 0 {tnext+tr} {vdd*azen} {tnext+tcmp} {vdd*azen} {tnext+tcmp+tr} 0)
vpa ph_a 0 pwl(0 {vdd} {tcmp+oa} {vdd} {tcmp+oa+tr} 0 {tnext+ba} 0 {tnext+ba+tr} {vdd} {tnext+tcmp+oa} {vdd} {tnext+tcmp+oa+tr} 0)
vpb ph_b 0 pwl(0 0 {tcmp+oa+ab} 0 {tcmp+oa+ab+tr} {vdd} {tnext} {vdd} {tnext+tr} 0 {tnext+tcmp+oa+ab} 0 {tnext+tcmp+oa+ab+tr} {vdd} {2*tnext} {vdd} {2*tnext+tr} 0)
vpl ph_l 0 pwl(0 0 {tcmp+12.5n} 0 {tcmp+12.5n+tr} {vdd} {tnext} {vdd} {tnext+tr} 0 {tnext+tcmp+12.5n} 0 {tnext+tcmp+12.5n+tr} {vdd} {2*tnext} {vdd} {2*tnext+tr} 0)
vpy byp 0 {vdd*(1-azen)}
