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

The azflash datasheet lists every row with its limit and its worst figure at
each corner, from the sign-off of `.ci/run` on a clean clone of commit a0ded6a.
Every transistor row there runs on the drawn and extracted slice (capacitance
only, from Magic through `signoff`) in all seven places, with the ladder, the
bias and the controller's kit cells as schematics and the controller's own
phases. Every row is met there, the stretch rows threshold_20ms and dnl too.
Items still open stand in `signoff/pending` with their reason.

In that run the whole of `.ci/run` took 1723 s (29 minutes) on 8 cores, its
sign-off 210.6 CPU-minutes (197.3 for the converter, 13.3 for the slice), and its
longest bench run was the ramp at tt with 440 s. A later run with the same
netlists and benches (commit b972b98) gave the same figures but took 2043 s and
249.5 CPU-minutes, so the budgets of 30 minutes and about 200 CPU-minutes are not
met with margin, which the pending list records. Both configurations end SIGNOFF
PASS, and the three planted faults of the converter and the layout fault of the
slice are caught.

Other figures:

| Figure | Value | Source and run |
|---|---|---|
| reset asserted 10 ns into every slot at both rates, with and without the bypass (21 resets): phase glitches beyond 10 % of vdd, and the largest move of a phase that stays put | none; 61 mV (tt), 57 mV (ss_cold), 63 mV (ff_hot), all on ph_a as byp falls | extracted, `signoff sim signoff/azflash.toml reset_assert --corner tt,ss_cold,ff_hot` at commit ed80bb6, before the tail and latch changes of the slice, which left the switches that load the phase lines as they were |
| byp rise ahead of the delayed ph_b's fall as the bypass turns on (7 turn-ons), and the peak of ph_o meanwhile | 0.55 ns and 38 mV (tt), 0.96 ns and 31 mV (ss_cold), 0.47 ns and 49 mV (ff_hot) | same run |
| thresholds without mismatch, t1 to t7 | -0.28 to -0.66 mV (tt), -0.47 to +0.09 mV (ss_cold), -0.47 to -0.84 mV (ff_hot) | extracted, `signoff sim signoff/azflash.toml thresholds --corner tt,ss_cold,ff_hot --samples 0` at commit a0ded6a |
| vcm when reset is released 2 us after power-up | 0.700 V | extracted, startup run of the clean-clone CI run of commit a0ded6a |
| controller | 79 cells, 10 flip-flops, 1 latch, 712 MOSFETs; of these, the 44 cells that drive the phases (5 flip-flops, 1 latch, 388 MOSFETs) run in the threshold benches | `make ctrl-count` |

### The drawn slice

![layout of one slice](doc/slice_layout.png)

The slice is 34.22 x 80.78 um (2764 um2), drawn by `layout/azflash_slice.tcl`
from the kit's device generators, with 552 fF of extracted wiring capacitance
(`signoff run signoff/slice.toml`). From the bottom, the rows hold the load
resistors interleaved with dummies, the input pair in common centroid with its
split tail, the NMOS and PMOS switches mirrored about the centre, and the
StrongARM and SR latch, also mirrored, in a p+ ring of their own. The MIM
capacitors sit above the loads and the pair, the p side left and the n side
right. DRC (the kit's KLayout deck), LVS and the project's own LU.b and
wide-line spacing counts are clean.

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

The tests run the controller's self-checking testbench and its reset test in
Icarus Verilog, on the RTL and on the synthesised netlist, look for glitches of the
netlist's phases on every clock edge and on reset, and check the measurement code
of the benches against known answers: the SPICE writer of the controller, the
logic bench, the code counting of the ramp, the reset glitch count, the ngspice
includes that search the thresholds and sum the noise, the reading of the
controller's route report and STA logs, and the model's thresholds, bubble
correction and linearity.

The project needs `signoff`, the sign-off command installed on the design machines,
besides ngspice, Yosys, Icarus Verilog, Magic, Netgen, KLayout (with its Python
module), the IHP SG13G2 kit under `$PDK_ROOT` and OpenROAD-flow-scripts under
`$FLOW_HOME` (with openroad and sta on the path). `.ci/run` installs what Debian
and PyPI serve and stops with a message naming what they do not.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Items still
open stand in `signoff/pending`, each with its reason, and `.ci/run` prints that
list.

## Ports and timing

The azflash datasheet gives the ports, the phases and their slots, the sampling
instant, the input slew condition, every row with its figure at each corner,
the raw threshold error, the area and the power split.

## Controller layout

The controller is placed and routed by the kit's stock OpenROAD-flow-scripts
(`$FLOW_HOME`, platform ihp-sg13g2), from the very netlist that `flow/synth.tcl`
writes for the converter benches. One script runs the flow and its timing:

```
bash flow/route.sh
signoff sim signoff/azflash.toml flow --corner tt    # the same, as the sign-off bench
```

Everything it writes goes under `build/flow` (the flow's results, logs and
reports, and the two STA logs), and nothing under `$FLOW_HOME`. After the flow,
OpenSTA reads the routed netlist with the flow's SPEF twice, once with the slow
Liberty (1.08 V, 125 C) and once with the fast one (1.32 V, -40 C), both with a
5 % derate. The worst setup and hold slack of the two runs are the figures of the
rows setup_slack and hold_slack, and the pins over Liberty's slew or
capacitance limit at either corner are the figure of the row phase_drive. The
row route takes the detailed router's violations from its DRC report, which
must agree with the count in its log.
`tools/flow_figures.py` reads all of these and stops with an error on a missing
or garbled report, on a driver without parasitics, on a loop that the timer cut
by itself, and on any change to the phase stage. The figures below come from
the clean-clone CI run of commit a0ded6a.

| Figure | Limit | Slow | Fast |
|---|---|---|---|
| detailed-route violations | 0 | 0 | |
| worst setup slack | 0 ns | 3.06 ns (ph_o, through its decode) | 5.71 ns |
| worst hold slack | 0 ns | 0.30 ns (valid) | 0.12 ns (valid) |

The flow took 53 s wall and 57 s of CPU time on two cores (`NUM_CORES=2`), and
the two STA runs about a second more.

The settings in `flow/orfs/config.mk` that depart from the platform's are these:

| Setting | Value | Reason |
|---|---|---|
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow and fast, from `$PDK_ROOT` | the flow repairs both corners, with the Liberty files that the STA reads |
| CORE_UTILIZATION | 30 % | the stock grid's TopMetal1 straps need a core at least 54 um wide |
| MAKE_TRACKS, FASTROUTE_TCL | 0.48 by 0.42 um on Metal1 to Metal5, layer adjustment 0.3 | the platform's tracks miss the cells' grid |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/orfs/post_cts.tcl` | timing is repaired after the clock tree, with the SDC read again so that the port budgets follow the tree |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| FILL_CELLS | fill_1 and fill_2 | no decap cells |
| PRE_FLOORPLAN_TCL | `flow/orfs/keep.tcl` | keeps the phase stage |
| BUFFER_PORTS_ARGS | -inputs | the phases reach their ports unbuffered |
| GPL_TIMING_DRIVEN | 0 | timing-driven placement stops where it would buffer a net into the kept stage |

### The phase stage in the flow

The 27 kit cells of `azflash_ctrl_phases` keep their sizes, and the nets they
drive get no buffers, so the routed stage is the one that the benches simulate.
Every phase but byp leaves its decode through a buffer sized for the seven
slices (buf_4, and buf_2 for ph_e), and the delay cells that order the end of
auto-zero read the buffered lines.
`keep.tcl` marks the cells and their nets do-not-touch before the floorplan. The
bypass latch is left unmarked, because the clock tree must reach its gate, and no
other cell shares its footprint anyway. OpenROAD's resizer stops with an error
when a buffer it adds would drive one of the stage's pins, so each net into the
stage (upper, middle, half, fast, bypass_sampled, rst_n) keeps its driver for the
stage alone, and its other loads move behind a buffer that the flow may size and
split. `flow_figures.py` then compares the stage's cells and the loads of its
nets in the synthesised and the routed netlists.

### Constraints

`flow/orfs/constraint.sdc` sets the 25 ns clock, the 5 % derate and these budgets,
counted from the registers' mean clock arrival (`at_mean_arrival` of signoff's
`sdc.tcl`), so that they follow the clock tree once it is built:

| Ports | Budget | Reason |
|---|---|---|
| az_en, rate, rst_n, therm[6:0] | input delay 5.0 ns at most, 0.2 ns at least | driven by registers elsewhere in the chip and by the slices' latches; rst_n is taken as released by the chip's reset synchroniser, so recovery and removal are checked |
| code[2:0], valid | output delay 5.0 ns at most, 0 ns at least, rising edge | read by the buck controller's registers |
| ph_b, ph_l, ph_e, ph_g, ph_o, ph_a, byp | the same, against both edges | a phase must settle within the first 7.5 ns of its 12.5 ns slot |

The phases carry loads of 0.15 to 0.2 pF each: seven times the charge per volt
that one extracted slice draws on that line (the phase_load bench of the slice's
configuration, largest of the three corners) plus 40 fF of wire. code and valid
carry 10 fF, and every input is driven by a buf_4.

The only exceptions are in the phase stage. Its non-overlap loop (ph_o, ph_a,
ph_b and back through the delay cells) and the hold of ph_a are ordered by gate
delays, which the transistor benches check (see the spacing of the phase edges
under Results). OpenSTA cuts every loop itself, at an arc that follows the
netlist's order, and it ignores `set_disable_timing` while it looks for loops. On
the routed netlist it cuts `phases.a_gate` B to Y, `phases.a_hold` A1 to Y and
`phases.o_gate` C to Y, so the SDC names these three arcs, and the figures stop
with an error when the timer cuts anywhere else. The SDC also cuts the waits of
ph_a for the delayed ph_o and of ph_b for the delayed ph_a, which are the order
itself. Each phase is then timed from the registers through its decode alone,
and the order at the end of auto-zero is left to the benches. rst_n forces
ph_l, ph_e, ph_g and byp directly, so the paths from rst_n to the phases are false
paths, while its release is timed at the registers by recovery and removal.
The bypass latch and switch need no exception. The latch closes on the falling
edge that launches a new bypass sample, and its hold check (0.15 ns at the fast
corner) is what keeps that sample out until auto-zero starts. The switch's select
is timed, although it never moves byp, because both its inputs are equal whenever
middle changes.

## Files

| Folder | Contents |
|---|---|
| spice/ | the blocks as SPICE subcircuits: slice, ladder, bias and the top level |
| rtl/ | the controller and its testbench |
| flow/ | synthesis onto sg13g2_stdcell, and the controller's place and route (`route.sh`, `sta.tcl`, and the flow's configuration and SDC in `orfs/`) |
| model/ | the Python model of the converter; the Model document gives its equations and where its figures come from |
| tools/ | the SPICE writer of the synthesised controller, the figures of its flow run, the GDS fix-up, the layout rules and the layout plot |
| bench/ | ngspice testbenches and their measurement scripts |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| layout/ | the Magic script that draws the slice, and its make rules |
| corners/ | the configuration of the crossings, run once outside CI |
| doc/ | design review, design failures, corners, the model and the slice's layout plot |
| tests/ | pytest cases; inputs written here are in tests/cases |
