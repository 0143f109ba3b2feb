# azflash

azflash is the auto-zeroed 3-bit window flash ADC of a digital buck controller, on
IHP SG13G2 sg13_lv devices. It compares the divided buck output `vin` with the seven
taps of an rppd ladder between `vrefn` (0.568 V) and `vrefp` (0.632 V), so its
thresholds sit from 0.576 to 0.624 V in 8 mV steps, and converts at 10 MS/s from a
40 MHz clock. Each comparator slice cancels its own offset by output offset storage
once per conversion, so the thresholds land within 4 mV without trim. A
SystemVerilog controller makes the phases and turns the thermometer code into a
3-bit code.

```
 vrefp ──┐                            ┌── slice 1 ── therm0 ─┐
         ├── ladder (8 x rppd) ── t1..t7 ──> ...              ├──> controller ──> code[2:0], valid
 vrefn ──┘                            └── slice 7 ── therm6 ─┘         ^
 vin ───────────────────────────────────> slices   phases <── controller <── clk, rst_n, az_en, rate
 ibias ──> bias (tail mirror, vcm replica) ──> vbn, vcm ──> slices
```

A slice couples `vin` and its tap through two 150 fF MIM capacitors into a
resistor-loaded NMOS pair. The plates are cross-switched, so the pair sees twice the
difference between `vin` and the tap. During auto-zero the gates are shorted to
`vcm` and the latch side of two 150 fF storage capacitors is held at `vcm`, so the
storage capacitors keep the amplified offset of the pair. In the compare phase only
the change of the preamp output reaches the StrongARM latch, and an SR latch holds
the decision.

## Results

Figures at the typical corner (tt, 1.2 V, 25 C) come from the schematic netlists,
with no layout extracted yet. Each names the run that made it.

RESULTS_TABLE

## Use

Set up once, then build and run the sign-off:

```
make all
signoff run signoff/azflash.toml
```

Run the tests:

```
make test
```

The project needs `signoff`, the sign-off command installed on the design machines,
besides ngspice, Yosys, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Items still
open stand in `signoff/pending`, each with its reason, and `.ci/run` prints that
list.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one domain for analog and logic |
| vin | in | divided buck output, window 0.568 to 0.632 V, tolerates 0 V to vdd; source at most 1 kOhm |
| vrefp, vrefn | in | ladder ends, 0.632 and 0.568 V, from a source of at most 100 Ohm |
| ibias | in | 10 uA reference current into the pin |
| clk | in | 40 MHz, 50 % duty |
| rst_n | in | asynchronous reset, active low; must stay low for at least 2 us after vdd, the references and ibias are valid, while vcm charges |
| az_en | in | 1: auto-zero every conversion; 0: bypass, for the raw threshold error |
| rate | in | 0: 10 MS/s; 1: 20 MS/s |
| code[2:0] | out | number of thresholds below vin, bubble-corrected, registered |
| valid | out | one clock cycle high per new code; low until one whole auto-zero has run after reset |
| therm[6:0] | out | SR latch outputs of the slices, for test |

## Timing

The controller works in half-cycle slots of 12.5 ns and uses both clock edges.
Slot 0 starts at a rising edge. At the end of auto-zero ph_o falls first, then
ph_a, then ph_b rises, each by a gate delay. The code is registered on the rising
edge that starts slot 4 (slot 2 at 20 MS/s).

| Phase | High means | 10 MS/s slots | 20 MS/s slots |
|---|---|---|---|
| ph_b | plates at compare position | 0 to 2 | 0 to 1 |
| ph_l | StrongARM evaluates | 2 | 1 |
| ph_e | preamp outputs equalised | 3 | 2 |
| ph_g | gates shorted to vcm | 3 to 5 | 2 |
| ph_o | storage plates held at vcm | 3 to 7 | 2 to 3 |
| ph_a | plates at auto-zero position | 4 to 7 | 2 to 3 |

## Files

| Folder | Contents |
|---|---|
| spice/ | the blocks as SPICE subcircuits: slice, ladder, bias and the top level |
| rtl/ | the controller and its testbench |
| flow/ | synthesis onto sg13g2_stdcell |
| tools/ | the script that writes the synthesised controller as SPICE of kit cells |
| bench/ | ngspice testbenches and their measurement scripts |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| doc/ | design review and design failures |
| tests/ | pytest cases; inputs written here are in tests/cases |
