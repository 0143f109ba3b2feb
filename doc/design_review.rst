Design review
=============

The plan of azflash was reviewed before design work, and a second review of the
plan and the specification followed. Each case below failed the plan as first
written. The table gives the fix and the run or test that now covers the case.
Severity is the one given at the review.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ph_a fell before ph_o, so the plate switch charge and the plate kT/C were
       stored on Cs and then removed by ph_b: about 0.6 mV sigma at the fast
       corner and a supply-dependent part near 1.4 mV where the tap and vin
       sources differ.
     - serious
     - Phases end auto-zero in the order ph_g, ph_o, ph_a, ph_b. The controller
       builds the order from gate delays in kit cells.
     - ``ph_o_to_ph_a_ps`` and ``ph_a_to_ph_b_ps``, printed by the ramp bench on
       transistors at every corner (722 and 711 ps at tt, 1036 and 1027 ps at
       ss_cold, 597 and 576 ps at ff_hot on the extracted core in the
       clean-clone CI run of 9bc2c98, with the buffered phase stage of E3); the
       threshold and supply benches drive vin through 1 kOhm and the taps from
       the ladder (2 to 8 kOhm).
   * - R2
     - The gain in front of the latch was taken as 6 with beta 0.8; a 4 um2
       StrongARM pair and a 100 fF Cs gave 4.7 to 5.3 at the fast corner, and the
       drift budget left out the fall of the gain with temperature.
     - serious
     - Pair at L 0.5 um, Cs 150 fF, loads near 40 kOhm.
     - Threshold row at the fast corner and drift row (both run over corners and
       mismatch by ``signoff run``); the gain is printed by the noise bench.
   * - R3
     - 100 Ohm in each reference source against an 8 kOhm ladder moved the end
       taps by 0.6 mV.
     - serious
     - Segments of 4 kOhm (2 uA), end error 0.15 mV.
     - The threshold benches drive vrefp and vrefn through 100 Ohm. Without
       mismatch the thresholds at typical run from +0.16 mV at t1 to -0.16 mV at
       t7 (``signoff sim thresholds --corner tt --samples 0``).
   * - R4
     - At 20 MS/s the preamp could not recover from a large overdrive within one
       slot, so a threshold remembered the previous input.
     - serious at 20 MS/s
     - Equaliser across the preamp outputs at the start of auto-zero, ph_o at
       least 25 ns at 20 MS/s.
     - The thresholds_fast bench precedes each decision with a conversion at the
       far end of the window. At 10 MS/s and ss_cold the thresholds_normal bench
       does the same, and no threshold moves by more than one search step
       (0.19 mV) from the threshold bench's, with a worst of 1.22 mV with and
       without the far-end conversion, without mismatch and at seeds 1 and 2
       (runs far_nom and far_mc against thr and thr_sscold_mc at commit
       2a73c8d, Corners and crossings, Far-end memory at 10 MS/s). The row
       threshold_normal runs the same bench at every corner.
   * - R5
     - A mode change during a conversion, or the first conversion after reset,
       gave a decision without auto-zero with valid high.
     - minor
     - Modes are sampled at the start of auto-zero, reset holds the auto-zero
       state, and valid stays low until one whole auto-zero has run.
     - The RTL testbench toggles az_en and rate in the compare slot and checks
       the first code after reset; the ramp bench prints ``first_valid_ns`` on
       transistors.
   * - R6
     - The controller as kit cells at 18 flip-flops made the ramp too slow for CI.
     - serious
     - Ten flip-flops, no thermometer register, a ramp of 19 conversions at half-LSB steps,
       and a bisection of 8 conversions.
     - ``make ctrl-count`` prints the MOSFET count; ``.ci/run`` prints each
       step's wall time and the longest bench run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With ph_o and ph_e swapped where the controller meets the slices, Cs stores
       nothing and auto-zero cancels no offset, yet the threshold rows pass (their
       bench drives its own phases) and the ramp passes (it had no mismatch).
     - serious
     - The ramp counts a wrong code at any of the eight code centres as a missing
       code, and a bench of the eight code centres runs with fixed-seed mismatch.
     - Row ``centres_mismatch`` of the project's configuration: the whole
       converter converts the eight code centres at three fixed seeds. With
       az_en low the same bench missed 3 to 4 codes at each seed
       (``signoff sim centres --corner tt --samples 3 --at azen=0``), so the
       row fails when auto-zero does not work.
   * - S2
     - After power-up, vcm charges 6 pF from 10 uA for about 0.4 us while the
       controller already flags codes valid.
     - serious
     - rst_n must stay low for at least 2 us after vdd, the references and ibias
       are valid (azflash datasheet, Ports).
     - Row ``startup`` of the project's configuration: a transistor run from 0 V
       that checks the first valid code.
   * - S3
     - The 20 MS/s slots were undefined, so the thresholds_fast bench could use
       phases that the controller cannot make.
     - minor
     - The controller's 20 MS/s slot table is in the datasheet (Timing), and the
       thresholds_fast bench uses those slots and the controller's gaps between
       ph_o, ph_a and ph_b.
     - The RTL testbench checks the 20 MS/s slot table; thresholds_fast follows
       it. No transistor run uses the controller with rate high yet.

Review of the first converter
-----------------------------

The first converter was reviewed once it converted at every corner on
schematics. Figures below are on the extracted slice unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The threshold benches drove the seven phase lines from ideal sources
       with 0.2 ns edges and the typical corner's gaps at every corner.
     - serious
     - Every threshold bench (thresholds, thresholds_fast, drift, supply and
       the slice bench) now runs the controller's kit-cell netlist, released
       from reset: the cells of it that drive the phases and byp
       (``azflash_ctrl_timing``, see the note below the table), and prints the ph_o to ph_a and ph_a to ph_b gaps and the
       slowest phase edge at a slice. thresholds_fast runs the controller
       with rate high, so S3 is closed. A step cap of 1 ns gave the same
       seven thresholds as 0.1 ns at tt. The searches run at reltol 3e-4
       (see the note below the table and E6).
     - Threshold, drift, supply, threshold_20ms and threshold_normal rows,
       and the slice row, all on the controller's phases. With the buffered
       phase stage (E3), the core's wiring estimates and without mismatch the
       gaps at a slice are 0.72 and 0.71 ns at tt, 1.03 and 1.02 ns at ss_cold
       and 0.60 and 0.58 ns at ff_hot, and the slowest edge (ph_b rising)
       0.34, 0.44 and 0.28 ns (``signoff sim signoff/azflash.toml thresholds
       --corner tt,ss_cold,ff_hot --samples 0`` at commit 2a73c8d, run
       staircase_rig).
   * - D2
     - The replica gave the gates 0.53 V (tt), 0.61 V (ss_cold) and 0.42 V
       (ff_hot) during auto-zero, below the input, which left the tail 0.22 V.
     - serious
     - vcm is 0.734 V at tt and tracks Vth at the other corners (0.803 V at
       ss_cold, 0.627 V at ff_hot, run headroom_sch of the corners document at
       commit 2a73c8d).
     - The headroom bench prints the tail's and the pair's Vds minus Vdsat:
       264, 271 and 229 mV for the tail and 293, 199 and 384 mV for the pair at
       tt, ss_cold and ff_hot (run headroom_sch of the corners document at
       commit 2a73c8d, with --schematic, since the bench probes devices by
       their schematic names). The crossings are in the corners document.
   * - D3
     - With az_en low the converter showed a gate step of -4.3 to -4.8 mV
       when ph_g opened that the threshold rig did not.
     - moderate
     - The step came from the bench, not the circuit. The centres bench
       stepped vin exactly as ph_g fell, and with the bypass on the slice
       decides on the mean of vin at ph_g falling and at the latch, so half of
       the input step showed up as an offset on the gates. Nothing in the
       circuit was changed.
     - The raw bench (no row) searches the thresholds with az_en low at the
       threshold row's seeds on the controller's phases, in the second
       conversion after reset. The threshold bench with ``--at azen=0`` does
       not serve, since it decides in the conversion that reset releases,
       which is always auto-zeroed: without mismatch at tt it gave -0.66 to
       -1.03 mV, the auto-zeroed thresholds. The raw worst error is 4.59,
       4.97 and 4.78 mV at tt, ss_cold and ff_hot (``make raw``'s command at
       commit 2a73c8d, three runs at a time, run raw), and the datasheet gives
       it for every threshold.
   * - D4
     - A step from 1.2 V to 0.597 V as ph_g fell gave code 7 in place of 3 at
       tt and ff_hot. The input plate still follows vin until ph_o falls, so a
       step larger than the preamp's linear range saturates it while Cs is
       charged.
     - moderate
     - Characterised with the az_slew bench, which steps each slice's input
       1.5 ns after ph_g falls, slice k by the k-th size: the largest size up
       to which every slice keeps its code is
       120 mV rising and 40 mV falling at tt, 80 and 40 mV at ss_cold, 160 and
       80 mV at ff_hot (``signoff sim signoff/azflash.toml az_slew --corner
       tt,ss_cold,ff_hot``). No cheap change of circuit or timing was found.
       After the slice's tail and latch changes the same bench keeps 120 and
       80 mV at tt, 80 and 80 mV at ss_cold and 160 and 80 mV at ff_hot (at
       commit a0ded6a). With the buffered phase stage (E3) it keeps 120 and
       80 mV at tt, 160 and 40 mV at ss_cold and 160 and 80 mV at ff_hot (at
       commit ee02918), so the datasheet states 40 mV as the input slew
       condition. With the core's wiring estimates in the rig it keeps 120 and
       80 mV at tt, 120 and 40 mV at ss_cold and 160 and 80 mV at ff_hot
       (same command at commit 2a73c8d, run az_slew), and the condition
       stays at 40 mV.
     - Row ``settled_input`` (step bench): conversions at 0 V and at vdd, then
       at the centres of codes 3 and 4 with a settled input, give no wrong
       code.
   * - D5
     - ``.ci/run`` only checked for its tools.
     - minor
     - It installs what is missing from Debian and PyPI, fails with a message
       naming what no registry serves (signoff and the kit), and prints the
       sign-off's CPU time.
     - Every CI run, with an empty HOME.
   * - D6
     - A staircase of 78 conversions at ff_hot stopped at 4.1 us with
       'Timestep too small' on vrefp.
     - moderate
     - The ladder's end dummies were shorted onto vrefp and vrefn, which hung
       two more r3_cmc devices on the reference nodes. They are tied to vss
       now.
     - The long_run bench, the same staircase of 78 conversions over 8 us on
       the extracted slices without mismatch, ran to its end with no missing
       code, no step down and no ngspice error at tt and ff_hot and ss_cold
       (``signoff sim signoff/azflash.toml long_run --corner tt``, and the same
       at the other corners). It has no row, since one run takes 46 to 53
       CPU-minutes.
   * - D7
     - The datasheet read D4's 40 mV step as a 1.6 V/us slew; a 40 mV ramp
       ending as ph_o falls gives a valid code one off.
     - moderate
     - The condition names an early step.
     - Datasheet, Input slew condition (run slew_ramp).

The controller's 698 MOSFETs made each threshold search 1.7 times as costly as
with ideal phases. We tried reltol 1e-3 for the searches. At typical it made a
search 1.8 times faster, the differential voltage at the latch inputs just
before the decision moved by 13 uV (3 uV referred to the input), and a
nine-step search at seed 2 moved single thresholds by up to 0.16 mV. But about
one search in ten then stopped with 'Timestep too small' (on vrefp, ibias or
ph_e), with a 1 ns or a 0.5 ns step cap and with abstol 100 pA and vntol 10 uV,
so the searches are back at 1e-4 and the sign-off runs over its CPU budget,
which the pending list records. The slice bench alone runs at 1e-3, where all
24 of its runs completed.

Later changes brought the cost down. The
threshold rig and the slice bench now run ``azflash_ctrl_timing``, which
``tools/ctrl_to_spice.py`` writes beside the controller: the 44 cells of the
same synthesised netlist that drive the phases and byp, back to the clock,
reset and control inputs (388 of its 712 MOSFETs then, 412 of 736 with the
buffers of E3). The encoder and the code
registers read q and cannot act on the phases; each q keeps an inverter load.
The controller's clock and state bits lose the inputs of those cells, which
moved the gaps at tt by 6 and 23 ps (1.092 to 1.086 ns and 1.695 to 1.718 ns
at seed 1). Every transient bench also uses ngspice's KLU solver, which ran one
search step of the rig 1.2 times faster. One step at tt took 42.4 s before and
22.3 s after both. All 56 thresholds at tt (8 seeds) were the same as in the
clean-clone CI run of ea8db38 (``signoff sim signoff/azflash.toml thresholds
--corner tt``). The whole-converter benches (ramp, step, centres, power and
startup) judge codes rather than thresholds, and they now run at reltol 3e-4.
The step bench at ss_cold then took 210 s in place of 314 s and gave the same
eight codes, with every valid edge within 10 ps (``signoff sim
signoff/azflash.toml step --corner ss_cold``, both ways). Last, the searches
moved from reltol 1e-4 to 2e-4, which made them 1.2 times faster. 7 of the 112
thresholds at tt and ss_cold moved by one step of the search (0.19 mV), and
the worst at each corner stayed as it was (``signoff sim signoff/azflash.toml
thresholds --corner tt`` and ``--corner ss_cold`` against the clean-clone CI run
of 5455fe0).

For R2 of the first review, the gain in front of the latch printed by the noise
bench at 125 C is 4.48 at tt, 4.71 at ss_cold and 4.21 at ff_hot on the
extracted slice with the core's wiring estimates (clean-clone CI run of
9bc2c98). Without those estimates it was 4.52, 4.76 and 4.24 (clean-clone CI
runs of a0ded6a and of ee02918 alike), and on the schematic 5.69, 5.90 and 5.43
(``signoff sim signoff/azflash.toml noise --corner tt,ss_cold,ff_hot
--schematic`` at a0ded6a). The extracted gates and latch inputs carry about 21
and 40 fF of wiring, which lowers both capacitive dividers. The noise row holds
with 0.24 mV rms at most on the extracted slice.

Review of the drawn converter
-----------------------------

The converter with its slice drawn and extracted into all seven places, the
model, the controller's flow and the datasheet were reviewed once both
configurations ended SIGNOFF PASS on a clean clone (commit c19f1a5).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Every threshold row read the one conversion that reset releases, which
       the controller never flags valid. Reset holds ph_e low and no decision
       precedes it, so the equaliser and the memory of an earlier decision
       never acted where the rows look.
     - serious
     - The project's row threshold_normal (at most 4 mV) reads the second
       conversion at 10 MS/s, after one at the far end of the window (t1 to t4
       at 0.632 V, t5 to t7 at 0.568 V), on the threshold rig at tt, ss_cold
       and ff_hot. signoff takes two seeds at least for a row with mismatch,
       so it runs seeds 1 and 2.
     - Row threshold_normal: 1.78, 1.22 and 2.16 mV at tt, ss_cold and ff_hot
       in the clean-clone CI run of 9bc2c98. Beside the threshold row's runs of
       the same seeds in the same run (one rig netlist, so the same draws),
       every threshold at tt is the same, and two at ss_cold and one at ff_hot
       differ by one search step, 0.19 mV (``tools/threshold_plot.py
       build/signoff/azflash --bench thresholds_normal --beside
       thresholds``, which ``make datasheet`` runs). Without mismatch every
       threshold of the two benches agrees within one step at the three
       corners (runs normal_nom and thr_levers2 at commit dd37e5c).
   * - E2
     - The crossings and the 10 MS/s far-end run were made on a slice that
       has since changed three times, and the corners document showed the old
       tail current.
     - serious
     - ``make crossings`` reruns every figure of the corners document, which
       names its runs. It was rerun at commit 20fda96 and again at 2a73c8d,
       after the core was drawn.
     - In Corners and crossings, without mismatch the worst threshold over
       the five crossings is 1.22 mV (ff_lv_hot and ss_lv_hot, run thr at
       commit 2a73c8d). With four seeds at the hot crossings it is 2.53 mV at
       both (seed 2, run thr_hot_mc at the same commit). The far-end run is
       in R4.
   * - E3
     - The kept phase stage drove the seven slices from single-strength gates:
       ph_o's edge was 3.93 ns and ph_g's 2.72 ns at the slow corner, over
       Liberty's 2.51 ns.
     - moderate
     - Every phase but byp leaves its decode through a buffer (buf_4, and
       buf_2 for ph_e), and the delay cells that order the end of auto-zero
       read the buffered lines. byp comes from an and2_2 and ph_b's delay is
       the long cell, which keeps byp ahead of ph_o as the bypass turns on.
       The SDC loads come from the phase_load bench.
     - Row phase_drive (slew and capacitance violations of the routed
       controller at both corners): 0. The slowest edge at a slice is now
       0.34, 0.44 and 0.28 ns at tt, ss_cold and ff_hot (D1). On the drawn
       core, reset asserted in every slot gives no glitch at tt and ss_cold.
       At ff_hot the bench counts one, on ph_g as it rises to its reset level
       after the reset in slot 1, where it sags by 3 mV to 0.1 mV under the
       bench's mark of 90 % of vdd before going on to vdd. The sag comes as
       ph_b falls, through the 39 fF between the two lines in the core's
       extraction, 26 fF of which lie inside the seven slices. byp leads the
       delayed ph_b by 0.53, 0.77 and 0.47 ns (``signoff sim
       signoff/azflash.toml reset_assert --corner tt,ss_cold,ff_hot`` at
       commit 2a73c8d, run reset3).
   * - E4
     - The LU.b count took any contacted p+ as a substrate tie, so a floating
       tie passed.
     - moderate
     - A p+ tie counts only where its contact, metals and vias reach the top
       cell's vss label, found with KLayout's LayoutToNetlist without the
       substrate. A missing vss label is an error.
     - Known-answer cases in ``tests/test_layout_rules.py`` (a strapped tie,
       the same strap cut, a tie on vdd, a path through vias, a missing
       label). The planted fault floating_ring (the first p+ ring's tap and
       strap left out), which passes DRC and LVS, gives 33 LU.b violations
       and fails row latchup_ties.
   * - E5
     - The slice bench loaded its phase lines with 40 fF of wire only.
     - minor
     - Each line also carries six slices' charge per volt (phase_load bench,
       largest of the three corners), and the bench prints its gaps and edges.
     - Slice row. In the clean-clone CI run of 9bc2c98 the slice bench's gaps
       and slowest edge over its eight seeds are 0.71 to 0.74, 0.72 to 0.74
       and 0.33 ns at tt, 1.07 to 1.09, 1.07 to 1.10 and 0.47 to 0.48 ns at
       ss_cold, and 0.58 to 0.61, 0.57 to 0.59 and 0.25 ns at ff_hot, against
       0.71 to 0.73, 0.69 to 0.72 and 0.33 to 0.35 ns, 1.00 to 1.05, 0.99 to
       1.04 and 0.43 to 0.44 ns, and 0.59 to 0.61, 0.57 to 0.59 and 0.27 to
       0.28 ns on the threshold rig in the same run.
   * - E6
     - The sign-off took 285 core-minutes in a clean-clone run, past what a
       2-core CI machine can do in 120 minutes.
     - serious for the project
     - Every transient prints ngspice's iteration count and every deck its
       CPU time, and ``.ci/run`` sums both by bench. The levers and what they
       gave are listed below the table.
     - ``.ci/run``. In the clean-clone CI run of 9bc2c98 the sign-off took
       1,675,061 transient iterations and 185.9 CPU-minutes, 151,368
       iterations of them for the row threshold_normal and 96,519 for the
       core's configuration. The rows that c19f1a5 had took 1,427,174
       iterations, 72.4 % of its 1,970,789, so the targets of 60 % and
       180 CPU-minutes are missed (pending cpu.budget).
   * - E7
     - The datasheet gave no input kickback.
     - minor
     - The kickback bench (no row, ``make kickback``) gives the kick and the
       charge per conversion at 0 V, in the window and at vdd, with 1 kOhm
       alone and with 5 pF at the pin.
     - azflash datasheet, Input kickback: with 1 kOhm the kick reaches 285 mV
       at a rail and 41 mV in the window; 5 pF at the pin brings it to 44 mV
       and 2.5 mV, with every code right 2 mV from a threshold (``make
       kickback`` at commit 2a73c8d, on the drawn core).
   * - E8
     - The README sent the reader to the datasheet for its results, and
       figures in this table (R1) and in the corners document were stale.
     - minor
     - The README opens with its row tables, written by ``make datasheet``
       from the same values as the datasheet's. R1, D1, D2 and R4 and the
       corners document were rerun.
     - README, Results.

For E6 we counted the work of the sign-off as ngspice's transient iterations,
which the machine's load leaves alone, and tried these levers. Each was kept
only where no threshold moved by more than one search step (0.19 mV) at tt,
ss_cold and ff_hot without mismatch and the whole-converter benches gave the
same codes.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Lever
     - Count and effect
     - Kept
   * - trtol 15 in the threshold rig, with the search below
     - 50,394 to 33,026 iterations for the three searches without mismatch
       (runs thr_stage2 and thr_levers2); one threshold at tt moved by one step
     - yes
   * - the search starts 3 mV either side in five steps, and widens onwards
       where a bracket keeps its end; later sweep conditions 1.5 mV either side
       in four steps
     - five transients a search in place of six; no search of the CI runs had
       to widen; the supply bench took 78 transients in place of 90
     - yes
   * - the transient ends 4.5 ns after the latch in place of 12 ns
     - at ss_cold every threshold read -5.72 mV, since q had not yet switched
       (run thr_levers); 8 ns after the latch gave the same thresholds and
       0.5 % fewer iterations (run thr_tstop635)
     - no
   * - reltol 3e-4 for the searches
     - 15 % fewer iterations and the same worst threshold at each corner over
       24 seeds (run thr_rel3_mc), but one search stopped with 'Timestep too
       small' in the CI run of cbc5d57
     - no
   * - trtol 15 in the whole-converter benches
     - step bench at three corners: 92,639 to 70,721 iterations, the same eight
       codes, valid edges within 41 ps (runs step_plain and step_trtol)
     - yes
   * - the slice bench's search as the rig's
     - 26,606 to 22,215 iterations at three corners without mismatch, the same
       thresholds (runs slice_loaded2 and slice_narrow)
     - yes
   * - trtol 15 in the slice bench
     - one step at ss_cold stopped with 'Timestep too small' once the phase
       lines carried the six other slices
     - no
   * - the model bench's transistor search only at tt, where model_agreement
       reads it
     - already so since the model landed (``--search-corners tt``)
     - yes

The reference for E6 is the sign-off of c19f1a5 with nothing changed but the
iteration counts of its transients (commit 1495319), run once on this machine:
1,970,789 transient iterations (1,784,851 in the converter's configuration,
185,938 in the slice's) and 249.3 CPU-minutes, the latter on a machine that
was busy with other runs. By bench, the clean-clone CI run of 9bc2c98 took
these iterations against it: thresholds 270,301 (408,321), drift 117,108
(177,506), supply 174,549 (269,222), thresholds_fast 156,144 (247,128), model
206,548 (269,375), ramp 138,861 (175,316), step 70,917 (88,623), centres
69,469 (89,648), startup 24,699 (30,666), power 26,613 (29,046) and the slice
171,965 (185,938). The slice bench gained little, since its phase lines now
carry six more slices (E5).

The drawn core added the core's configuration, whose core bench runs once at tt
and once more under its coupling fault. In the CI run of b2712a3 the two runs
took 48,211 and 48,308 iterations, 96,519 in all. That run also voided the
power row, whose bench stopped with 'Timestep too small' on vrefp once it
simulated the extracted core (Design failures, Timestep too small in the power
bench). The power bench now runs at reltol 2e-4 and took 26,613 iterations in
the CI run of 9bc2c98, against 22,813 in that of ee02918, before the core was
drawn. The ramp, step, centres and startup benches on the extracted core took
within 0.3 % of their iterations at ee02918. In all, the sign-off of 9bc2c98
took 1,675,061 iterations and 185.9 CPU-minutes, of which the core's
configuration took the same 96,519 iterations and 13.2 CPU-minutes. Its two
runs of about 6 minutes each run alone, so its spec and fault steps took 380
and 384 s of the 2196 s of ``.ci/run``.

Review of the drawn-core plan
-----------------------------

The plan for the drawn core (Architecture, The drawn core) was reviewed against
signoff's rules for drawn blocks and the benches before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The core's schematic would include the ladder's 10 fF tap estimates,
       and signoff's LVS refuses ideal elements.
     - serious
     - The slice, ladder, bias and core schematics hold devices only. The
       threshold rig, the slice bench and the noise bench carry their own
       estimates of the core's wiring: each net's capacitance in the core's
       extraction less that of its ports in the seven extracted slices,
       which the build writes from flat extractions of both
       (``tools/core_wiring.py``). For the core of 9bc2c98 that is 25 to 49
       fF on the phase lines, 90 fF on vcm, 71 fF on vbn, 9 fF a tap and 8 fF
       a slice's share of the vin bus.
     - LVS of azflash_core in ``signoff run signoff/core.toml``.
   * - C2
     - With the core listed only in its own configuration, every
       whole-converter row of the converter's configuration would still
       simulate the core's schematic with estimated busses.
     - serious
     - ``signoff/azflash.toml`` lists azflash_core with its layout as well
       as the slice. The whole-converter benches simulate the core's flat
       extraction, which holds its slices, and the threshold rig keeps seven
       extracted slices with the ladder and bias schematics.
     - The cells of each run: ``azflash_core, extracted by Magic`` in the
       centres runs (run centres_core at commit 9698c62) and the extracted
       slice in the threshold runs (run thr_core_nom2), and the same in the
       CI run's folders.
   * - C3
     - The eight code centres sit 4 mV from each threshold, so a 3 mV shift
       from a coupled bus passes them.
     - serious
     - The core bench also converts 2 mV either side of each threshold, and
       the project's row core_flips counts those decided on the wrong side. A
       planted fault runs a branch of ph_b under the bottom plate of one
       slice's coupling capacitor on the p side only (0.84 fF onto gp against
       0.07 fF as drawn). LVS passes it, and it moves t4 by 1.2 to 3.2 mV.
     - Fault coupled_phase: the centres all right and one flip (0.598 V read
       as code 4) at tt (run coupled3 at commit 2a73c8d, and the same in the
       clean-clone CI run of 9bc2c98); fault wrong_tap fails LVS.
   * - C4
     - The core row's cost was not stated, against a sign-off already over
       its two-core budget.
     - moderate
     - One run of the core bench at tt, 23 conversions of 100 ns, of which
       the first, before any valid code, is not judged.
     - The core bench took 48,211 transient iterations and 6.1 CPU-minutes in
       the clean-clone CI run of 9bc2c98, and the core's configuration with
       its coupling fault 96,519 iterations and 13.2 CPU-minutes; see
       cpu.budget in the open items for the whole.
   * - C5
     - A LEF that no configuration names is never checked, and the core's
       LU.b and spacing counts would gate nothing.
     - moderate
     - The core's configuration names its LEF, and its rules bench reads the
       core's GDS with rows of its own.
     - Rows core_latchup_ties and core_wide_spacing, and the lef check, in
       ``signoff run signoff/core.toml``.

The converter's own thresholds on the extracted core, each from a 0.5 mV
staircase at 10 MS/s, lie within 0.84 mV of the threshold rig's without
mismatch at tt, ss_cold and ff_hot. The largest gap is t7 at ff_hot, where the
converter gives -0.19 mV and the rig -1.03 mV (``make staircase`` at commit
2a73c8d, runs staircase and staircase_rig; Corners and crossings, Thresholds of
the whole converter).

We spread the phase busses to a 1.6 um pitch after the first extraction. At
0.8 um, in the slice's order, the busses added 27 fF between ph_a and ph_b to
the 31 fF inside the seven slices, and those two switch 0.7 ns apart at the end
of auto-zero. ph_a and ph_b are no longer neighbours, and the busses add 4 fF
between them.
