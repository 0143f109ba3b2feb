* azflash threshold shift from 1.08 to 1.32 V
.include ../spice/azflash_slice.spice
.include ../spice/azflash_ladder.spice
.include ../spice/azflash_bias.spice
.include rig.inc
.include phases_10ms.inc
.param azen=1

.control
let ideal = 0.576 + 8m * vector(7)
let tstop = 101.5n
compose vdds values 1.08 1.2 1.32
let temps = 0 * vdds - 999
.include sweep.inc
.endc
.end
