* azflash thresholds at 20 MS/s, each decision after a conversion at the far end of the window
.include ../spice/azflash_slice.spice
.include ../spice/azflash_ladder.spice
.include ../spice/azflash_bias.spice
.include rig.inc
.include phases_20ms.inc
.param azen=1
.param tjump=50n
* The controller's gaps at the slow corner, where the row is judged: ph_o to ph_a and
* ph_a to ph_b as the ramp bench measured them in the converter, ph_b falling to ph_a
* rising from the controller alone with 30 fF loads.
.param oa=1.22n ab=1.53n ba=0.44n
.param far1=0.632 far2=0.632 far3=0.632 far4=0.632 far5=0.568 far6=0.568 far7=0.568

.control
let ideal = 0.576 + 8m * vector(7)
let tstop = 101.5n
let temp_now = -999
let vdd_now = 0
.include bisect.inc
.include errors.inc
.endc
.end
