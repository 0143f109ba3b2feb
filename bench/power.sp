* azflash power at 10 MS/s: supply and references, from a transient after reset
.include ../spice/azflash.spice
.include converter.inc
* At the converter benches' reltol of 3e-4 this run stopped 15 ns in with 'Timestep
* too small' on vrefp once the core was extracted whole. At 2e-4 it runs, and 1e-4
* and trtol 7 gave the same power within 0.1 uW.
.options reltol=2e-4
vi vs 0 0.603

.control
save v(vdd) i(vdd) v(vrefp_s) i(vrp) v(vrefn_s) i(vrn)
tran 0.1n 960n 0 1n
rusage traniter

* eight conversions from the second one on
let supply_p = -v(vdd) * i(vdd)
let reference_p = -v(vrefp_s) * i(vrp) - v(vrefn_s) * i(vrn)
meas tran supply_w avg supply_p from=155n to=955n
meas tran reference_w avg reference_p from=155n to=955n
let supply_uw = supply_w * 1e6
let reference_uw = reference_w * 1e6
let total_uw = supply_uw + reference_uw
print supply_uw reference_uw total_uw

* source currents, sourced into the converter
meas tran vdd_a avg i(vdd) from=155n to=955n
meas tran vrefp_a avg i(vrp) from=155n to=955n
meas tran vrefn_a avg i(vrn) from=155n to=955n
let vdd_ua = -vdd_a * 1e6
let vrefp_ua = -vrefp_a * 1e6
let vrefn_ua = -vrefn_a * 1e6
print vdd_ua vrefp_ua vrefn_ua

* supply split, same eight conversions
let first = 155n
let conversions = 8
let period = 100n
.include power_split.inc
let switching_uw = supply_uw - quiet_uw
let slices_switching_uw = switching_uw - logic_uw
print quiet_uw switching_uw logic_uw slices_switching_uw
.include cpu_time.inc
.endc
.end
