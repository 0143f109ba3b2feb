* azflash threshold drift from -40 to 125 C
.include ../spice/azflash_slice.spice
.include ../spice/azflash_ladder.spice
.include ../spice/azflash_bias.spice
.include rig.inc
.include phases_10ms.inc
.param azen=1

.control
let ideal = 0.576 + 8m * vector(7)
let tstop = 101.5n
compose temps values -40 25 125
compose vdds values 0 0 0
.include sweep.inc
.endc
.end
