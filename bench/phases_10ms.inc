* Bench phases at 10 MS/s, in the controller's slots of 12.5 ns, from the auto-zero state
* The run starts in slot 3; slot 0 of the compare starts at tcmp.
.param tcmp=62.5n
* gaps between ph_o, ph_a and ph_b as the controller makes them in the converter at typical
.param oa=0.86n ab=1.02n
.param tstop={tcmp+39n}
vpe ph_e 0 pwl(0 {vdd} 12.5n {vdd} {12.5n+tr} 0)
vpg ph_g 0 pwl(0 {vdd} 37.5n {vdd} {37.5n+tr} 0)
vpo ph_o 0 pwl(0 {vdd*azen} {tcmp} {vdd*azen} {tcmp+tr} 0)
vpa ph_a 0 pwl(0 {vdd} {tcmp+oa} {vdd} {tcmp+oa+tr} 0)
vpb ph_b 0 pwl(0 0 {tcmp+oa+ab} 0 {tcmp+oa+ab+tr} {vdd} {tcmp+37.5n} {vdd} {tcmp+37.5n+tr} 0)
vpl ph_l 0 pwl(0 0 {tcmp+25n} 0 {tcmp+25n+tr} {vdd} {tcmp+37.5n} {vdd} {tcmp+37.5n+tr} 0)
vpy byp 0 {vdd*(1-azen)}
