* azflash reference ladder: eight rppd segments with dummy ends
.subckt azflash_ladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 vss
* 4 kOhm segments at 2 um width: 2 uA from the references, end taps move 0.15 mV with 100 Ohm sources
xr1 vrefn t1 vss rppd w=2u l=30.5u
xr2 t1 t2 vss rppd w=2u l=30.5u
xr3 t2 t3 vss rppd w=2u l=30.5u
xr4 t3 t4 vss rppd w=2u l=30.5u
xr5 t4 t5 vss rppd w=2u l=30.5u
xr6 t5 t6 vss rppd w=2u l=30.5u
xr7 t6 t7 vss rppd w=2u l=30.5u
xr8 t7 vrefp vss rppd w=2u l=30.5u

* end dummies, on vss
* Shorted onto vrefn and vrefp they hung two more r3_cmc devices on the reference nodes
* for nothing; on vss they only keep the etch of the end segments equal.
* 8 um long as drawn: only the head facing the end segment matters
xrdn vss vss vss rppd w=2u l=8u
xrdp vss vss vss rppd w=2u l=8u
.ends azflash_ladder
