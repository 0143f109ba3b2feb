Corners and crossings
=====================

The specification's corners are tt (1.2 V, 25 C), ss_cold (ss devices, 1.08 V,
-40 C, wcs passives) and ff_hot (ff devices, 1.32 V, 125 C, bcs passives). They
pair slow devices with low supply, cold and slow passives, and fast devices with
high supply, heat and fast passives. A block whose worst case lies at another mix
of the ranges would pass them unseen, so we also run the shortest bench of each
block at five crossings of the ranges.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - vdd (V)
     - Temperature (C)
     - Passives (res, cap, hbt)
   * - ss_hv_cold
     - ss
     - 1.32
     - -40
     - wcs
   * - ff_lv_hot
     - ff
     - 1.08
     - 125
     - bcs
   * - ss_lv_hot
     - ss
     - 1.08
     - 125
     - wcs
   * - ss_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 125
     - wcs

The crossings are no rows of the specification. They check the choice of the
sign-off corners rather than the design, so they live in a configuration of their
own, which includes the sign-off configuration and adds the five corners, and we
run them by hand outside CI with ``make crossings``. In CI they would more than
double the corners of every corner row, and the threshold bench alone takes about
1.4 CPU-minutes a corner.

The slice is simulated as extracted from its layout (capacitance only), and the
ladder, bias and controller as schematics. The threshold rig adds the wiring of
the drawn core outside the slices as capacitance to ground, taken from the core's
extraction: 25 to 49 fF on each phase line, 90 fF on vcm, 71 fF on vbn, 9 fF on
each tap and 8 fF on each slice input. Every run below was made at commit
2a73c8d, and each figure names its run, which is its folder under build/runs. The
threshold searches ran at reltol 2e-4, as in sign-off. The commands and their CPU
times are listed at the end. signoff labels the rows of these runs "met on the
schematic", but the decks in the run folders include the extracted slice (open
item tool.netlist_label).

Noise and the gain in front of the latch
----------------------------------------

The noise bench prints the gain from vin to the latch input (gain_vv) and the
input-referred noise (input_mv). The specification judges the noise at 125 C, so
the bench ran at 125 C at every corner, the cold ones included. At ss_hv_cold and
ss_bcs the noise figures are therefore those of 125 C, not -40 C, and ss_lv_hot
is the same simulation as ss_cold, with the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd (V)
     - Temperature (C)
     - gain_vv
     - input_mv (mV rms)
     - Run
   * - tt
     - 1.2
     - 125
     - 4.48
     - 0.231
     - noise
   * - ss_cold
     - 1.08
     - 125
     - 4.71
     - 0.232
     - noise
   * - ff_hot
     - 1.32
     - 125
     - 4.21
     - 0.242
     - noise
   * - ss_hv_cold
     - 1.32
     - 125
     - 5.06
     - 0.206
     - noise
   * - ff_lv_hot
     - 1.08
     - 125
     - 3.93
     - 0.262
     - noise
   * - ss_lv_hot
     - 1.08
     - 125
     - 4.71
     - 0.232
     - noise
   * - ss_bcs
     - 1.08
     - 125
     - 3.86
     - 0.274
     - noise
   * - ff_wcs
     - 1.32
     - 125
     - 5.13
     - 0.203
     - noise
   * - tt, schematic slice
     - 1.2
     - 125
     - 5.65
     - 0.299
     - noise_sch
   * - ss_cold, schematic slice
     - 1.08
     - 125
     - 5.83
     - 0.299
     - noise_sch
   * - ff_hot, schematic slice
     - 1.32
     - 125
     - 5.39
     - 0.313
     - noise_sch

All noise figures are well under the specification's 0.6 mV rms. The largest is
0.274 mV rms at ss_bcs.

The gain in front of the latch, the subject of R2 (Design review, First review),
is 4.21 to 4.71 at the sign-off corners on the extracted slice, against 5.39 to
5.83 on the schematic slice. The crossings spread it further, from 3.86 at ss_bcs
to 5.13 at ff_wcs, so the bcs passives with slow devices give a lower gain than
any sign-off corner. The bench's own capacitance figures show where the gain
goes. At tt the latch-side plates of the storage capacitors see 208 fF on the
extracted slice against 171 fF on the schematic, and the StrongARM's inner node
18.1 fF against 5.7 fF. The larger inner node also lowers the bench's kT/C term
of the latch, which is why the noise estimate falls with extraction although the
gain does.

Headroom
--------

The headroom bench prints vcm, the preamp output in auto-zero, the tail current
and the margins of the tail and of the input pair (Vds minus Vdsat). It reads the
two devices by the names they have in the schematic, which the extraction
renumbers, so it runs on the schematic slice only (``--schematic``, open item
headroom.extracted). The bench has no row in the specification, so it runs at
each corner's own temperature and nothing judges it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - vcm (V)
     - Preamp output (V)
     - Tail (uA)
     - Tail margin (mV)
     - Pair margin (mV)
     - Run
   * - tt
     - 25
     - 0.734
     - 0.830
     - 20.7
     - 264
     - 293
     - headroom_sch
   * - ss_cold
     - -40
     - 0.803
     - 0.691
     - 20.0
     - 271
     - 199
     - headroom_sch
   * - ff_hot
     - 125
     - 0.627
     - 0.969
     - 21.4
     - 229
     - 384
     - headroom_sch
   * - ss_hv_cold
     - -40
     - 0.859
     - 0.921
     - 20.5
     - 329
     - 373
     - headroom_sch
   * - ff_lv_hot
     - 125
     - 0.593
     - 0.734
     - 21.1
     - 190
     - 185
     - headroom_sch
   * - ss_lv_hot
     - 125
     - 0.731
     - 0.666
     - 20.7
     - 222
     - 85
     - headroom_sch
   * - ss_bcs
     - -40
     - 0.735
     - 0.770
     - 19.5
     - 216
     - 335
     - headroom_sch
   * - ff_wcs
     - 125
     - 0.716
     - 0.882
     - 21.9
     - 301
     - 222
     - headroom_sch

The tail carries 19.5 to 21.9 uA over the eight corners. The bias block's
replica is now drawn as four fingers of 2.5 um, and vcm is 30 to 35 mV higher
than in the runs of commit 20fda96 at every corner. About as much has moved from
the input pair's margin to the tail's. The pair's margin is 29 to 36 mV smaller
than at 20fda96 and the tail's 25 to 31 mV larger.

The smallest margin is that of the input pair at ss_lv_hot, 85 mV, where the
smallest at the sign-off corners is 199 mV at ss_cold. The crossing ss_lv_hot is
where the pair once went into triode (Design failures, Preamp in triode at 1.08 V
and 125 C). Of the sign-off runs only the noise row reaches it, as it runs
ss_cold at 125 C, and there the gain holds at 4.71. The tail's smallest margin
is 190 mV at ff_lv_hot. The specification sets no limit on either margin.

Thresholds
----------

The threshold bench runs the seven slices, the ladder, the bias and the
controller's own phases at 10 MS/s, here without mismatch. The search starts
with a window of 3 mV either side of each ideal threshold and halves it five
times, so its figures move in steps of 0.19 mV (0.1875 mV). Where a bracket keeps
an end of the window, the search goes on over the next 3 mV beyond it. None of
the searches in this document needed that (widened = 0 in every run). The bench
also prints the gaps from ph_o to ph_a and from ph_a to ph_b at the end of
auto-zero, and the slowest phase edge at a slice.

.. list-table::
   :header-rows: 1

   * - Corner
     - t1 to t7 (mV)
     - error_mv
     - oa_gap_ns
     - ab_gap_ns
     - slowest_edge_ns
     - Run
   * - tt
     - -0.47, -0.47, -0.47, -0.47, -0.66, -0.66, -0.84
     - 0.84
     - 0.72
     - 0.71
     - 0.34
     - thr
   * - ss_cold
     - -0.28, -0.09, -0.09, -0.09, -0.28, -0.28, -0.66
     - 0.66
     - 1.03
     - 1.02
     - 0.44
     - thr
   * - ff_hot
     - -0.66, -0.66, -0.84, -0.84, -0.84, -1.03, -1.03
     - 1.03
     - 0.60
     - 0.58
     - 0.28
     - thr
   * - ss_hv_cold
     - -0.28, -0.28, -0.09, -0.09, -0.28, -0.28, -0.66
     - 0.66
     - 0.66
     - 0.64
     - 0.32
     - thr
   * - ff_lv_hot
     - -0.84, -0.84, -1.03, -1.03, -1.03, -1.22, -1.22
     - 1.22
     - 0.79
     - 0.76
     - 0.33
     - thr
   * - ss_lv_hot
     - -1.03, -0.84, -0.84, -0.84, -0.84, -1.03, -1.22
     - 1.22
     - 1.15
     - 1.12
     - 0.49
     - thr
   * - ss_bcs
     - -0.28, -0.28, -0.28, -0.47, -0.47, -0.47, -0.66
     - 0.66
     - 1.02
     - 1.02
     - 0.44
     - thr
   * - ff_wcs
     - -0.66, -0.66, -0.66, -0.66, -0.66, -0.84, -1.03
     - 1.03
     - 0.60
     - 0.58
     - 0.28
     - thr

No threshold is over the specification's 4 mV, which the threshold row applies
with mismatch at eight seeds. The largest error without mismatch is 1.22 mV, at
ff_lv_hot (t6 and t7) and at ss_lv_hot (t7), one step of the search above the
1.03 mV of ff_hot, the worst sign-off corner. Every threshold of the extracted
slices sits 0.09 to 1.22 mV below its ideal value. The schematic slices at the
same crossings give -0.09 to +0.47 mV (run thr_cross_sch), so the layout moves
the thresholds down by 0.6 to 1.3 mV on average over the seven.

The phases keep their order at every corner. The smallest gaps are at the fast
corners, 0.60 ns from ph_o to ph_a and 0.58 ns from ph_a to ph_b at ff_hot and
ff_wcs. The slowest edge is ph_b rising in every run, and at ss_lv_hot it takes
0.49 ns, slower than the 0.44 ns of ss_cold. On the schematic slices the slowest
edge at the crossings is 0.15 to 0.24 ns (run thr_cross_sch), so the extracted
slices load the phase lines about twice as much.

Mismatch at the hot crossings
-----------------------------

The hot crossings give the largest errors without mismatch, so we also ran the
threshold bench there with mismatch, at the first four of signoff's seeds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed
     - t1 to t7 (mV)
     - error_mv
     - Run
   * - ss_lv_hot
     - 1
     - -1.03, 0.28, -1.03, -0.28, -0.47, -0.47, -0.47
     - 1.03
     - thr_hot_mc
   * - ss_lv_hot
     - 2
     - -1.97, -0.66, 0.09, -2.16, -2.53, -1.59, -1.41
     - 2.53
     - thr_hot_mc
   * - ss_lv_hot
     - 3
     - -1.03, -0.84, -0.28, -1.03, -1.03, -2.34, -1.59
     - 2.34
     - thr_hot_mc
   * - ss_lv_hot
     - 4
     - -1.22, -2.34, 0.28, -1.97, -2.16, -0.47, -2.34
     - 2.34
     - thr_hot_mc
   * - ff_lv_hot
     - 1
     - -0.84, 0.28, -1.41, -0.47, -0.66, -0.28, -0.47
     - 1.41
     - thr_hot_mc
   * - ff_lv_hot
     - 2
     - -1.59, -0.84, 0.28, -2.16, -2.53, -1.41, -1.41
     - 2.53
     - thr_hot_mc
   * - ff_lv_hot
     - 3
     - -0.84, -0.84, -0.47, -1.03, -1.22, -1.78, -1.22
     - 1.78
     - thr_hot_mc
   * - ff_lv_hot
     - 4
     - -1.03, -1.97, -0.09, -1.97, -2.34, -1.03, -1.59
     - 2.34
     - thr_hot_mc

The worst error is 2.53 mV, at seed 2 and t5 at both hot crossings, which leaves
1.47 mV to the 4 mV of the threshold row. At seeds 1 and 2 ss_lv_hot gives 1.03
and 2.53 mV where ss_cold gives 0.66 and 1.22 mV (run thr_sscold_mc, in the table
of the next section). Without mismatch the heat moves each threshold down by 0.56
to 0.75 mV (ss_lv_hot against ss_cold, run thr), and at these two seeds it moves
every threshold down too, by 0.19 to 1.31 mV. At seed 1 the worst threshold of
ss_cold lies above its ideal value (t2, +0.66 mV), so the shift brings it closer,
and the worst error grows by only two steps of the search (0.38 mV). At seed 2
the worst threshold lies below, and the worst error grows by 1.31 mV.

Far-end memory at 10 MS/s
-------------------------

The first review found that at 20 MS/s a threshold could remember the previous
input (Design review, First review, R4). The thresholds_normal bench is the same
test at 10 MS/s. It precedes each decision with a conversion at the far end of
the window, t1 to t4 at 0.632 V and t5 to t7 at 0.568 V, and it is the bench of
the threshold_normal row. We ran it at the slow corner, ss_cold.

The times follow the controller's 10 MS/s slots (azflash datasheet, Timing). The rig
releases the controller into slot 4, slot 0 starts at 30.5 ns, and the first
decision latches at the start of slot 2, 55.5 ns. Auto-zero then runs from slot
3 at 68 ns to the next slot 0 at 130.5 ns, and the second decision latches at
155.5 ns. The inputs therefore move from the far values to the thresholds at
68 ns, as auto-zero starts, and the outputs are read at 167.5 ns, 12 ns after
the second latch and before slot 3, as the threshold bench reads its first
decision at 67.5 ns. The reference below is the threshold bench at the same
corner and seeds, whose inputs sit at the thresholds throughout.

.. list-table::
   :header-rows: 1

   * - Bench
     - Seed
     - t1 to t7 (mV)
     - error_mv
     - oa_gap_ns, ab_gap_ns, slowest_edge_ns
     - Run
   * - far end first
     - none
     - -0.28, -0.09, -0.09, -0.09, -0.28, -0.47, -0.66
     - 0.66
     - 1.03, 1.02, 0.43
     - far_nom
   * - reference
     - none
     - -0.28, -0.09, -0.09, -0.09, -0.28, -0.28, -0.66
     - 0.66
     - 1.03, 1.02, 0.44
     - thr
   * - far end first
     - 1
     - -0.47, 0.66, -0.47, 0.09, -0.09, -0.28, -0.09
     - 0.66
     - 1.03, 1.02, 0.43
     - far_mc
   * - reference
     - 1
     - -0.47, 0.66, -0.28, 0.09, -0.09, -0.28, 0.09
     - 0.66
     - 1.02, 1.02, 0.43
     - thr_sscold_mc
   * - far end first
     - 2
     - -1.03, -0.09, 0.28, -1.22, -1.22, -0.84, -0.47
     - 1.22
     - 1.04, 1.04, 0.44
     - far_mc
   * - reference
     - 2
     - -1.03, -0.09, 0.28, -1.22, -1.22, -0.84, -0.47
     - 1.22
     - 1.04, 1.04, 0.44
     - thr_sscold_mc

The conversion at the far end moves one threshold without mismatch (t6) and two
at seed 1 (t3 and t7), each one step of the search (0.19 mV) lower, and no
threshold by more. At seed 2 every threshold is the same as in the
reference. The worst error is 1.22 mV (seed 2, t4 and t5) with and without the
far-end conversion, against the specification's 4 mV. The three thresholds that
move all move down, so a memory smaller than one step may remain, but at this
resolution we see none at 10 MS/s and the slow corner. We did not run
thresholds_fast at its own 20 MS/s setting here, so this document makes no
comparison with it.

Thresholds of the whole converter
---------------------------------

The threshold rig stands for the converter with its seven slices, ladder and bias,
the controller's phase cells and the wiring estimates. To see how well it does, we
found the converter's own seven thresholds at tt, ss_cold and ff_hot on the
drawn, extracted core (slices, ladder and bias with their busses), with the whole
controller as kit cells and no mismatch. The staircase bench converts at 10 MS/s from 2 mV below an ideal
threshold to 2 mV above in steps of 0.5 mV, one run a threshold, and takes the
threshold as the midpoint between the last input converted below it and the first
converted above, read at the pin v(vin). It thus resolves 0.5 mV, where the rig's
search resolves 0.19 mV. The two benches also differ in what comes before a
decision. The rig reads the first conversion after reset, while the staircase
reads conversions that each follow one 0.5 mV lower. The staircase runs at the
reltol of the other whole-converter benches, 3e-4.

The table gives the converter's thresholds (run staircase) beside the rig's
without mismatch at the same corners (run staircase_rig), both relative to the
ideal threshold. The gap is the converter's threshold less the rig's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold
     - Converter (mV)
     - Rig (mV)
     - Gap (mV)
   * - tt
     - t1
     - -0.365
     - -0.469
     - 0.104
   * - tt
     - t2
     - -0.336
     - -0.469
     - 0.133
   * - tt
     - t3
     - -0.307
     - -0.469
     - 0.162
   * - tt
     - t4
     - -0.279
     - -0.469
     - 0.190
   * - tt
     - t5
     - -0.754
     - -0.656
     - -0.098
   * - tt
     - t6
     - -0.728
     - -0.656
     - -0.072
   * - tt
     - t7
     - -0.704
     - -0.844
     - 0.140
   * - ss_cold
     - t1
     - -0.399
     - -0.281
     - -0.118
   * - ss_cold
     - t2
     - -0.360
     - -0.094
     - -0.266
   * - ss_cold
     - t3
     - -0.322
     - -0.094
     - -0.228
   * - ss_cold
     - t4
     - -0.287
     - -0.094
     - -0.193
   * - ss_cold
     - t5
     - -0.254
     - -0.281
     - 0.027
   * - ss_cold
     - t6
     - -0.226
     - -0.281
     - 0.055
   * - ss_cold
     - t7
     - -0.200
     - -0.656
     - 0.456
   * - ff_hot
     - t1
     - -0.310
     - -0.656
     - 0.346
   * - ff_hot
     - t2
     - -0.791
     - -0.656
     - -0.135
   * - ff_hot
     - t3
     - -0.770
     - -0.844
     - 0.074
   * - ff_hot
     - t4
     - -0.750
     - -0.844
     - 0.094
   * - ff_hot
     - t5
     - -0.730
     - -0.844
     - 0.114
   * - ff_hot
     - t6
     - -0.712
     - -1.031
     - 0.319
   * - ff_hot
     - t7
     - -0.193
     - -1.031
     - 0.838

The converter's thresholds lie 0.19 to 0.79 mV below their ideal values, and the
rig's 0.09 to 1.03 mV. Eighteen of the 21 gaps are within 0.34 mV, half a step of
each bench added together (0.25 and 0.09 mV), and t1 at ff_hot is just over it at
0.35 mV. The largest gap is 0.84 mV, t7 at ff_hot, where the converter's threshold
is 0.19 mV below its ideal value and the rig's 1.03 mV. The next is t7 at ss_cold,
0.46 mV. Both lie in the direction in which the rig gives the larger error. Where
the converter's threshold lies below the rig's, it does so by at most 0.27 mV (t2
at ss_cold).

Runs that failed or were superseded
-----------------------------------

No run failed. Every run printed its figures, and no run's log reports 'Timestep
too small'. The runs of commit 20fda96, which earlier versions of this document
reported, are superseded by these. They were made before the core was drawn and
the bias block's replica was drawn as four fingers, with the ladder's 10 fF tap
estimates in its schematic, without the core's wiring in the rig and with the
threshold searches at reltol 3e-4. The runs of commits 9407515 and 98d165f
before them are superseded as well.

Commands
--------

Each command ran once from the project's root at commit 2a73c8d.
``make crossings`` runs the first nine commands in the order of the table.
``make staircase`` runs the staircase bench at the three corners (run
staircase), then the threshold bench at the same corners (run staircase_rig),
and prints the table of the section Thresholds of the whole converter. The CPU
time is ngspice's own CPU time, which each deck prints at its end, summed over
the runs of a command. It comes to about 37 CPU-minutes for ``make crossings``
and 66 CPU-minutes for ``make staircase``.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - CPU time
   * - noise
     - ``signoff sim corners/crossings.toml noise --corner tt,ss_cold,ff_hot,ss_hv_cold,ff_lv_hot,ss_lv_hot,ss_bcs,ff_wcs -j 3 --out build/runs/noise``
     - 4.4 s
   * - noise_sch
     - ``signoff sim corners/crossings.toml noise --corner tt,ss_cold,ff_hot --schematic -j 3 --out build/runs/noise_sch``
     - 1.6 s
   * - headroom_sch
     - ``signoff sim corners/crossings.toml headroom --corner tt,ss_cold,ff_hot,ss_hv_cold,ff_lv_hot,ss_lv_hot,ss_bcs,ff_wcs --schematic -j 3 --out build/runs/headroom_sch``
     - 3.7 s
   * - thr
     - ``signoff sim corners/crossings.toml thresholds --corner tt,ss_cold,ff_hot,ss_hv_cold,ff_lv_hot,ss_lv_hot,ss_bcs,ff_wcs --samples 0 -j 3 --out build/runs/thr``
     - 10 min 59 s
   * - thr_cross_sch
     - ``signoff sim corners/crossings.toml thresholds --corner ss_hv_cold,ff_lv_hot,ss_lv_hot,ss_bcs,ff_wcs --samples 0 --schematic -j 3 --out build/runs/thr_cross_sch``
     - 5 min 34 s
   * - far_nom
     - ``signoff sim corners/crossings.toml thresholds_normal --corner ss_cold --samples 0 --out build/runs/far_nom``
     - 2 min 51 s
   * - far_mc
     - ``signoff sim corners/crossings.toml thresholds_normal --corner ss_cold --samples 2 -j 2 --out build/runs/far_mc``
     - 5 min 18 s
   * - thr_sscold_mc
     - ``signoff sim corners/crossings.toml thresholds --corner ss_cold --samples 2 -j 2 --out build/runs/thr_sscold_mc``
     - 2 min 38 s
   * - thr_hot_mc
     - ``signoff sim corners/crossings.toml thresholds --corner ss_lv_hot,ff_lv_hot --samples 4 -j 3 --out build/runs/thr_hot_mc``
     - 9 min 45 s
   * - staircase, staircase_rig
     - ``make staircase``
     - 66 min 16 s
