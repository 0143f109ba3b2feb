# Flat extraction of one drawn cell with capacitance only, for the wiring estimates of
# the benches (tools/core_wiring.py). Magic in batch:
#   GDS=... CELL=... OUT=... magic -dnull -noconsole -rcfile <kit magicrc> tools/extract_flat.tcl
# The cell is flattened so that every net carries its whole capacitance under its label,
# the slices' own ports as well as the core's busses; resistance is not extracted.
crashbackups stop
drc off
if {[catch {
    gds read $::env(GDS)
    if {[cellname list exists $::env(CELL)] eq 0} { error "no cell $::env(CELL) in $::env(GDS)" }
    load $::env(CELL)
    flatten flat_$::env(CELL)
    load flat_$::env(CELL)
    select top cell
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $::env(OUT)
} problem]} {
    puts "extract_flat: $problem"
    exit 1
}
quit -noprompt
