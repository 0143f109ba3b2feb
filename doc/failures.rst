Design failures
===============

Each entry is a failure met while designing azflash, with its cause and the fix
that went in.

Switch terminals in the wrong order
  The first operating point of the slice had both preamp outputs at 0.16 V and the
  pair in triode. The transmission gates had been written as drain, source, gate,
  while the kit's MOSFETs take drain, gate, source, bulk, so every switch shorted a
  phase line to a signal node. The switch lines were rewritten in the kit's order.

Hysteresis from the SR latch load
  With a NAND SR latch straight on the StrongARM outputs, a slice with -8 mV at the
  latch input still set its output high. The NAND input whose stack was conducting
  loaded one StrongARM output more than the other, so the latch favoured its last
  decision by about 10 mV. Two equal inverters now buffer the StrongARM outputs,
  and a NOR SR latch sits behind them.

Kickback on the floating latch inputs
  After that fix, thresholds in the seven-slice bench still sat up to 1.6 mV off,
  and a slice with -1.5 mV at the latch input decided high. The latch inputs see
  Cs in series with only a few fF at the preamp outputs, so the 0.2 V common-mode
  kickback of the StrongARM came back differentially, larger than the signal and
  of the opposite sign. A 120 fF MIM now loads each preamp output, and the
  StrongARM pair went from 4u/1u to 2u/2u (same area, half the overlap). The
  threshold error without mismatch fell to 0.2 mV at typical.

Preamp in triode at 1.08 V and 125 C
  The noise bench showed a gain of 0.7 from vin to the latch input at the slow
  corner and 125 C. The replica's 30 kOhm put 0.33 V across the tail, and the
  50 kOhm loads dropped 0.65 V, which left the input pair 40 mV of drain-source
  voltage. The replica resistor is now 20 kOhm, the loads 40 kOhm, and the tail
  16u/2u (mirrored 2:1 from an 8u/2u diode), so the pair keeps its gain near 7.

Bias resistors of the noise bench too large
  The noise bench biases the floating gates and latch inputs through noiseless
  resistors. At 1 TOhm the junction leakage of the off switches lifted the gates by
  0.4 V at 125 C and the gain collapsed. They are 100 MOhm now, which moves a node
  by a few mV and puts the high-pass corner near 10 kHz, far below the 1 MHz
  lower end of the noise integral.

No operating point for the whole converter at the slow corner
  At ss, 1.08 V and -40 C the operating point of the whole converter failed in
  gmin and source stepping, and the transient fallback ended in NaN, so the ramp
  gave no figure there. With ``noopiter`` in the sign-off options, which skips the
  plain Newton iteration that ngspice tries first, dynamic gmin stepping
  converged, and the ramp met its rows at ss_cold and ff_hot. Why the first
  iteration spoils the stepping was not looked into.

Comparisons in the ngspice control language
  The first bisection moved every threshold by the same wrong amount. In a
  .control block, "a > b" redirects output to a file named b, so the comparison
  never ran. The benches use the operators gt and lt.

Latch offset from the first slice layout
  The first drawn slice passed DRC and LVS, yet every threshold of the
  extracted rig sat more than 6 mV low, at the end of the search window. The
  StrongARM's routing was not symmetric. xb carried 13.7 fF against 10.4 fF on
  xa, and ra coupled 3.4 fF into xa where rb coupled 0.8 fF into xb. Adding the
  missing capacitance by hand to the extracted netlist brought the thresholds
  back to within 0.9 mV, which located the fault. The latch and its PMOS row
  are now drawn as mirror images about the centre, with the input pair
  interleaved ABAB, so that xa and xb differ by 0.4 fF and ra and rb by 0.8 fF.
  Without mismatch the thresholds of the seven-slice rig now sit -0.66 to
  -1.03 mV from their ideal values at typical. The cross switches of the latch inputs and the gates are not
  mirrored, so ln runs 9.1 um in the switch channels where lp runs 6.4 um, which
  is the next place to look.

Slow ph_l edge after the mirrored latch
  The mirrored latch first ran ph_l on full-width tracks to columns at both
  ends of the slice, 33 fF a slice, and the controller's edge at the slices
  slowed from 1.5 to 4.4 ns. ph_l now drops on one column in the centre, and
  carries 13 fF a slice.

Long run stopped at a looser tolerance
  With reltol 1e-3 for every run, the staircase of the whole converter at
  ss_cold stopped at 1.19 us with 'Timestep too small' in the clock buffer.
  The converter runs went back to reltol 1e-4. The whole-converter benches
  later moved to 3e-4 to save time, where they judge codes only (Design review,
  the note below the third table).

Threshold searches stopped at a looser tolerance
  At reltol 1e-3, 3 of 24 threshold searches stopped with 'Timestep too small',
  on vrefp as the latch fired or on ibias at a clock edge, and the bisection
  went on with the outputs of the broken transient (the sign-off voids such a
  run). abstol 100 pA with vntol 10 uV, and a 0.5 ns step cap, each ran the
  failing cases through but stopped others, on vrefp and on ph_e. The searches
  are back at reltol 1e-4. Where the reference nodes lose convergence was not
  found. The r3_cmc resistors of the ladder warn that V(i1,c) exceeds vmax at
  ff, which makes them the first suspect.

Stock power grid on a narrow core
  At 40 % utilization the controller's core was 52 um wide, and the stock grid
  stopped with PDN-0185, since its TopMetal1 straps start 13.6 um in and take
  40 um. The flow runs at 30 % now.

Kept cells without supplies
  Cells of the phase stage marked do-not-touch are skipped by the flow's later
  global connections (ODB-0383), so they would have had no VDD or VSS.
  `keep.tcl` connects the supplies first and marks the cells after.

Resizer stopped at the kept stage
  half drives nine loads, one over Liberty's fanout limit, and the resizer
  stopped with RSZ-3006 when the buffer it wanted to add would have driven a
  pin of the stage. Each net into the stage now keeps its driver for the
  stage's pins alone, and its other loads sit behind a buffer that the flow may
  split. Timing-driven placement hit the same stop and is off.

Clock tree at the kept latch
  Clock tree synthesis stopped with ODB-0370, because it could not reconnect the
  gate of the do-not-touch bypass latch. The latch is left unmarked, and it
  keeps its cell all the same, since no other cell shares its footprint.

Unannotated nets after the stage's buffers
  insert_buffer crashes without names of its own. The first names gave a buffer
  and its output net the same name, and OpenSTA then could not resolve that
  net's nodes in the SPEF, so a driver was timed without parasitics. Buffers
  and nets now have different names, and the figures fail on any driver
  without parasitics, except outputs left open.

Timer's own loop cuts
  The first SDC cut the non-overlap loop at its three delay cells. OpenSTA looks
  for loops on the whole netlist, arcs disabled by the SDC included, and cut the
  routed netlist at a_gate A to Y as well, which left ph_a without a timed path and the STA check
  failed on an unconstrained endpoint. Its cuts follow the netlist's order and
  differ between the synthesised and the routed netlists. The SDC now names its
  cuts on the routed netlist, and the figures fail when it cuts anywhere else.
  The reset gates added to the phase stage moved the cuts to a_gate B, a_hold
  A1 and o_gate C, and the old SDC left ph_a untimed again. With the new cuts
  the ordered chain from ph_o through both delay cells to ph_b was timed as one
  path (-5.9 ns at the slow corner), so the SDC cuts the two ordered waits as
  well, and the paths from rst_n to the phases are false paths.

Phase glitches when reset is asserted
  Asserting rst_n clears upper, middle, half, fast and the bypass register and
  latch together, and their own clear delays set the order in which the phase
  decode sees them. A ternary check of the netlist over every reachable state
  found that ph_l, ph_e, ph_g and byp could pulse on the way. In slot 2 at
  20 MS/s, for one, ph_g dropped when fast or half cleared before middle was set.
  The testbench without gate delays saw ph_e change twice after a reset in
  slot 1. On transistors ph_g dipped by 77 mV at tt, 89 mV at ss_cold and 74 mV
  at ff_hot there, below the 10 % of vdd that the reset_assert bench counts as a
  glitch. The last gates of these four phases now take rst_n, or its inverse
  from one inverter, as an input of their own, so they reach their reset levels
  one gate after rst_n falls and before any register clears. ph_b, ph_a and ph_o
  already moved one way only. The dip of ph_g fell to 25, 26 and 24 mV. ph_l's
  gate is a double-strength three-input NOR, so that its rising edge did not
  slow (1.9 ns from 10 to 90 % at the slices at tt, against 2.5 ns before).

Tail current of the drawn slice
  The power bench drew 201 uA from vdd at tt, less than the seven tails alone
  should take at the 25.9 uA that the headroom bench gives on the schematic
  slice. The operating point of the power bench's deck showed 16.7 uA in each
  drawn tail at the same vbn (0.316 V) and source voltage (0.375 V). A lone
  device at that bias carries 25.9 uA as one 16 um finger but 4.17 uA a finger
  as four 4 um fingers, the way the slice draws it, so the kit's model gives
  1.04 uA per um of width at 4 um, 1.28 at 8 um (the bias diode, 10 uA) and
  1.62 at 16 um. The mirror ratio therefore depends on how the width is split,
  2.6 on the schematic and 1.67 as drawn, instead of 2. The bias diode and its
  mirror are now written as two 4 um fingers each, the unit that the tail is
  drawn in, and the schematic's tail as the four drawn fingers, so the ratio is
  2 in both views, as the architecture plans it. The headroom bench gives 20.5,
  19.7 and 21.2 uA a tail at tt, ss_cold and ff_hot on the schematic, with the
  tail 236, 243 and 203 mV above its saturation voltage (``signoff sim
  signoff/azflash.toml headroom --corner tt,ss_cold,ff_hot --schematic``). On
  the extracted slices the gain in front of the latch at 125 C rose from 4.43,
  4.64 and 4.17 to 4.68, 4.91 and 4.41 (``signoff sim signoff/azflash.toml
  noise --corner tt,ss_cold,ff_hot``), the worst threshold at tt fell from 3.47
  to 2.34 mV (``signoff sim signoff/azflash.toml thresholds --corner tt``), and
  the worst at 20 MS/s at ss_cold from 4.41 to 3.66 mV (``signoff sim
  signoff/azflash.toml thresholds_fast --corner ss_cold``). Power at tt rose
  from 242.2 to 272.3 uW (``signoff sim signoff/azflash.toml power --corner
  tt``).

Threshold spread from the latch's cross-coupled pairs
  The DNL stretch row was missed by a factor of two (0.53 LSB at ss_cold seed 2
  in the CI run of ea8db38), and restoring the tail current did not change that
  (0.55 LSB at tt seed 1, ``signoff sim signoff/azflash.toml model --corner
  tt``). The model bench showed why: the latch offsets spread over about 17 mV
  at the latch input, against a gain of 5.6 in front of it, while the residues
  varied by tenths of a mV. The StrongARM's cross-coupled pairs were
  1 x 0.26 um, and their mismatch reached the input through the small gain of
  the input pair during integration. On the schematic slice, pairs of
  2 x 0.5 um cut the rms difference of adjacent thresholds at tt over eight seeds
  by a third. They are drawn that way now, which made the slice 0.48 um wider
  and 1 um taller. On the extracted slices the worst threshold at tt fell from
  2.34 to 1.97 mV (``signoff sim signoff/azflash.toml thresholds --corner tt``),
  the model's DNL to 0.185 LSB at tt and 0.207 LSB at ss_cold, and the worst
  threshold at 20 MS/s and ss_cold from 3.66 to 2.16 mV (``signoff sim
  signoff/azflash.toml thresholds_fast --corner ss_cold``). At ff_hot, where
  the gain is lowest (4.2), the DNL was still 0.26 LSB at seed 2 (``signoff sim
  signoff/azflash.toml model --corner ff_hot --samples 2``).

DNL over the stretch limit at ff_hot
  With the cross-coupled pairs at w=2u l=0.5u the model's long ramp met the
  0.25 LSB stretch row at tt and ss_cold but gave 0.264 LSB at ff_hot (seed 2).
  The latch offset reaches the input divided by the gain in front of the latch,
  and that gain is lowest at ff_hot (4.1, against 5.4 at tt and 6.4 at
  ss_cold). The StrongARM input pair is now w=4u l=2u, drawn as four 2 um
  fingers between 2 um dummies in the same columns, so the slice keeps its size
  and the latch inputs stay balanced (xa 14.4 fF, xb 14.8 fF). The worst DNL of
  two seeds fell to 0.201 LSB at ff_hot, 0.177 at tt and 0.151 at ss_cold
  (``signoff sim signoff/azflash.toml model --corner ff_hot --samples 2``, and
  the same at tt and ss_cold). The worst threshold of the extracted slice
  bench fell at every corner (1.59 to 1.41 mV at ff_hot), while the 20 MS/s
  row at ss_cold rose from 2.16 to 2.53 mV with every latch decided.

Phase edges outside the library's range
  The flow's STA at the slow corner gave ph_o a 3.93 ns edge and ph_g a 2.72 ns
  edge, over the 2.51 ns limit of the Liberty tables, because the kept decode
  gates (a nor3_1 and a nand3_1) drove the seven slices themselves. Each
  phase but byp now leaves its decode through a buffer (buf_4, buf_2 for ph_e),
  and the delayed copies that order the end of auto-zero are taken after the
  buffers. The routed controller has no slew or capacitance violation at
  either corner, and the slowest phase edge at the slices fell to 0.35, 0.44
  and 0.28 ns at tt, ss_cold and ff_hot.

Floating substrate tie passed the LU.b count
  The project's LU.b count took any contacted p+ as a tie. A planted layout
  with the first p+ ring's tap and strap left out passed DRC, LVS and the
  count, since the substrate is one net and the latch's ring still tied it. A
  tie now counts only where its contact and metals reach the vss label, and the
  planted layout (the floating_ring fault) gives 33 violations.

Transients ended too soon after the latch
  To save work we ended the rig's transients 4.5 ns after the latch fires in
  place of 12 ns. At ss_cold the SR latch had not yet switched at that time
  when the overdrive was small, so every step read the old state and all seven
  thresholds ended at the bottom of the window (-5.72 mV); at tt one latch was
  still moving. An end 8 ns after the latch gave the same thresholds but only
  0.5 % fewer iterations, because the time after the decision costs little, so
  the rig keeps its 12 ns.

Timestep too small with loaded phase lines
  Once the slice bench's phase lines carried the six other slices, trtol 15
  (which the rig uses) stopped one search step at ss_cold with 'Timestep too
  small' on the ladder tap. The slice bench keeps ngspice's default trtol.

Timestep too small at reltol 3e-4
  At reltol 3e-4 the threshold searches took 15 % fewer transient iterations
  than at 2e-4, with the same worst threshold at each corner over all 24 seeds
  of a trial run. In the clean-clone CI run of cbc5d57, though, the search at
  ff_hot seed 3 stopped 4.5 ns into a transient with 'Timestep too small' on
  vrefp, which voided the threshold row. The searches are back at 2e-4, where
  no search has stopped in the CI runs so far.


Metal4 area at the core's vbn drops
  The first drawn core failed the kit's M4.d (Metal4 area at least 0.144 um2) at
  seven places. vbn leaves each slice at the end of its tail-gate track through
  a via stack to Metal5, and the stack's Metal4 was only the 0.29 um square of
  its vias. A 0.4 um Metal4 pad now sits under each.

Timestep too small in the power bench
  Once the converter benches simulated the core extracted whole, the power bench
  at tt stopped 15 ns into its run with 'Timestep too small' on vrefp, which
  voided the power row in a CI run. vrefp carries about 1 fF behind the bench's
  100 Ohm, a node far faster than any other, and the converter benches run at
  reltol 3e-4. The power bench now runs at 2e-4. At 1e-4, and with the default
  trtol, it gave the same power within 0.1 uW.

The short_loads fault cut the core's busses from its slices
  Once the build wrote the core's wiring from its extraction, the first CI run
  with it (clone of commit 4085410) failed the planted fault short_loads at its
  build. The fault's quarter-length loads had made the slice's load row 13 um
  lower, and every row above it with them, so in the faulted core no bus
  reached a slice, and the generator refused the negative wiring it found. The
  patch now keeps the rows above the loads in place, and the faulted slice and
  core pass DRC and LVS. The fault wrong_tap, which shorts t3 to t4, would have
  stopped the same step with no net t3 before LVS could name it, so the wiring
  is its own make target, which CI and the faults that simulate build, and no
  longer part of all. The same run voided model_agreement, since the model
  bench copies the noise bench into its run folder, where the new relative
  include was not found; the model bench makes those includes absolute now.
