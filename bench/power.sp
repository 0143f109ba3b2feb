* azflash power at 10 MS/s: supply and references, from a transient after reset
.include ../spice/azflash.spice
.include converter.inc
vi vs 0 0.603

.control
save v(vdd) i(vdd) v(vrefp_s) i(vrp) v(vrefn_s) i(vrn)
tran 0.1n 960n 0 1n

* eight conversions from the second one on
let supply_p = -v(vdd) * i(vdd)
let reference_p = -v(vrefp_s) * i(vrp) - v(vrefn_s) * i(vrn)
meas tran supply_w avg supply_p from=155n to=955n
meas tran reference_w avg reference_p from=155n to=955n
let supply_uw = supply_w * 1e6
let reference_uw = reference_w * 1e6
let total_uw = supply_uw + reference_uw
print supply_uw reference_uw total_uw
.endc
.end
