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
1.2 CPU-minutes a corner.

The slice is simulated as extracted from its layout (capacitance only), and the
ladder, bias and controller as schematics. Every run below was made at commit
20fda96, and each figure names its run, which is its folder under build/runs.
At that commit the threshold searches ran at reltol 3e-4. They are back at
2e-4 since, with the same circuit, and the threshold bench without mismatch at
tt, ss_cold and ff_hot then moved one threshold by one step (t5 at tt, run nomm
of the datasheet at ee02918). The commands and their CPU times are listed at
the end. signoff labels the rows
of these runs "met on the schematic", but the decks in the run folders include
the extracted slice (open item tool.netlist_label).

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
     - 4.52
     - 0.229
     - noise
   * - ss_cold
     - 1.08
     - 125
     - 4.76
     - 0.230
     - noise
   * - ff_hot
     - 1.32
     - 125
     - 4.24
     - 0.240
     - noise
   * - ss_hv_cold
     - 1.32
     - 125
     - 5.11
     - 0.204
     - noise
   * - ff_lv_hot
     - 1.08
     - 125
     - 3.96
     - 0.260
     - noise
   * - ss_lv_hot
     - 1.08
     - 125
     - 4.76
     - 0.230
     - noise
   * - ss_bcs
     - 1.08
     - 125
     - 3.89
     - 0.273
     - noise
   * - ff_wcs
     - 1.32
     - 125
     - 5.18
     - 0.201
     - noise
   * - tt, schematic slice
     - 1.2
     - 125
     - 5.69
     - 0.297
     - noise_sch
   * - ss_cold, schematic slice
     - 1.08
     - 125
     - 5.90
     - 0.296
     - noise_sch
   * - ff_hot, schematic slice
     - 1.32
     - 125
     - 5.43
     - 0.312
     - noise_sch

All noise figures are well under the specification's 0.6 mV rms. The largest is
0.273 mV rms at ss_bcs.

The gain in front of the latch, the subject of R2 (Design review, First review),
is 4.24 to 4.76 at the sign-off corners on the extracted slice, against 5.43 to
5.90 on the schematic slice. The crossings spread it further, from 3.89 at ss_bcs
to 5.18 at ff_wcs, so the bcs passives with slow devices give a lower gain than
any sign-off corner. The bench's own capacitance figures show where the gain
goes. At tt the latch-side plates of the storage capacitors see 208 fF on the
extracted slice against 171 fF on the schematic, and the StrongARM's inner node
18.0 fF against 5.7 fF. The larger inner node also lowers the bench's kT/C term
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
     - 0.701
     - 0.834
     - 20.5
     - 236
     - 326
     - headroom_sch
   * - ss_cold
     - -40
     - 0.770
     - 0.696
     - 19.7
     - 243
     - 233
     - headroom_sch
   * - ff_hot
     - 125
     - 0.595
     - 0.973
     - 21.2
     - 203
     - 414
     - headroom_sch
   * - ss_hv_cold
     - -40
     - 0.824
     - 0.926
     - 20.3
     - 298
     - 409
     - headroom_sch
   * - ff_lv_hot
     - 125
     - 0.563
     - 0.737
     - 20.9
     - 165
     - 214
     - headroom_sch
   * - ss_lv_hot
     - 125
     - 0.698
     - 0.670
     - 20.5
     - 194
     - 117
     - headroom_sch
   * - ss_bcs
     - -40
     - 0.701
     - 0.775
     - 19.2
     - 187
     - 369
     - headroom_sch
   * - ff_wcs
     - 125
     - 0.685
     - 0.886
     - 21.7
     - 275
     - 253
     - headroom_sch

The tail carries 19.2 to 21.7 uA over the eight corners. The smallest margin is
that of the input pair at ss_lv_hot, 117 mV, where the smallest at the sign-off
corners is 233 mV at ss_cold. The crossing ss_lv_hot is where the pair once went
into triode (Design failures, Preamp in triode at 1.08 V and 125 C). Of the
sign-off runs only the noise row reaches it, as it runs ss_cold at 125 C, and
there the gain holds at 4.76. The tail's smallest margin is 165 mV at ff_lv_hot.
The specification sets no limit on either margin.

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
     - 0.73
     - 0.71
     - 0.35
     - thr
   * - ss_cold
     - -0.28, -0.09, -0.09, -0.09, -0.09, -0.28, -0.47
     - 0.47
     - 1.05
     - 1.03
     - 0.45
     - thr
   * - ff_hot
     - -0.66, -0.66, -0.84, -0.84, -0.84, -0.84, -0.84
     - 0.84
     - 0.60
     - 0.58
     - 0.28
     - thr
   * - ss_hv_cold
     - -0.28, -0.09, -0.09, -0.09, -0.28, -0.28, -0.47
     - 0.47
     - 0.67
     - 0.66
     - 0.32
     - thr
   * - ff_lv_hot
     - -0.84, -0.84, -0.84, -1.03, -1.03, -1.03, -1.03
     - 1.03
     - 0.80
     - 0.77
     - 0.34
     - thr
   * - ss_lv_hot
     - -0.84, -0.84, -0.66, -0.66, -0.84, -0.84, -1.03
     - 1.03
     - 1.18
     - 1.15
     - 0.50
     - thr
   * - ss_bcs
     - -0.28, -0.28, -0.28, -0.28, -0.47, -0.47, -0.66
     - 0.66
     - 1.04
     - 1.04
     - 0.45
     - thr
   * - ff_wcs
     - -0.66, -0.66, -0.66, -0.66, -0.66, -0.84, -0.84
     - 0.84
     - 0.61
     - 0.58
     - 0.28
     - thr

No threshold is over the specification's 4 mV, which the threshold row applies
with mismatch at eight seeds. The largest error without mismatch is 1.03 mV, at
ff_lv_hot (t4 to t7) and at ss_lv_hot (t7), one step of the search above
the 0.84 mV of tt and ff_hot, the worst sign-off corners. Every threshold of the
extracted slices sits 0.09 to 1.03 mV below its ideal value. The schematic slices
at the same crossings give -0.09 to +0.47 mV (run thr_cross_sch), so the layout
moves the thresholds down by 0.5 to 1.2 mV on average over the seven.

The phases keep their order at every corner. The smallest gaps are at the fast
corners, 0.60 ns from ph_o to ph_a at ff_hot and 0.58 ns from ph_a to ph_b at
ff_hot and ff_wcs. The slowest edge is ph_b rising in every run, and at ss_lv_hot
it takes 0.50 ns, slower than the 0.45 ns of ss_cold. On the schematic slices the
slowest edge at the crossings is 0.15 to 0.25 ns (run thr_cross_sch), so the
extracted slices load the phase lines about twice as much.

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
     - -1.41, -1.22, -1.22, -1.03, -1.22, -1.03, -1.22
     - 1.41
     - thr_hot_mc
   * - ss_lv_hot
     - 2
     - -0.66, 0.09, -1.59, -0.47, -0.09, -0.09, -1.78
     - 1.78
     - thr_hot_mc
   * - ss_lv_hot
     - 3
     - -0.66, -0.47, -1.41, -1.03, -1.03, -0.09, -1.03
     - 1.41
     - thr_hot_mc
   * - ss_lv_hot
     - 4
     - -1.59, -0.47, -1.41, -0.84, 0.09, -2.16, -0.66
     - 2.16
     - thr_hot_mc
   * - ff_lv_hot
     - 1
     - -1.22, -1.22, -1.03, -1.03, -1.41, -1.41, -0.66
     - 1.41
     - thr_hot_mc
   * - ff_lv_hot
     - 2
     - -1.03, -0.09, -1.78, -1.03, -0.66, -0.47, -1.41
     - 1.78
     - thr_hot_mc
   * - ff_lv_hot
     - 3
     - -0.47, -0.66, -1.22, -1.22, -1.22, -0.09, -1.22
     - 1.22
     - thr_hot_mc
   * - ff_lv_hot
     - 4
     - -1.41, -0.84, -1.59, -1.59, -0.09, -1.97, -0.84
     - 1.97
     - thr_hot_mc

The worst error is 2.16 mV at ss_lv_hot and 1.97 mV at ff_lv_hot, both at seed 4
and t6, which leaves 1.84 mV to the 4 mV of the threshold row. At seeds 1 and 2
ss_lv_hot gives 1.41 and 1.78 mV where ss_cold gives 0.66 and 0.84 mV (run
thr_sscold_mc, in the table of the next section). About 0.56 mV of that
difference is the shift that the heat gives without mismatch, 1.03 mV at
ss_lv_hot against 0.47 mV at ss_cold.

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
     - -0.28, -0.09, -0.09, -0.09, -0.28, -0.28, -0.47
     - 0.47
     - 1.05, 1.03, 0.45
     - far_nom
   * - reference
     - none
     - -0.28, -0.09, -0.09, -0.09, -0.09, -0.28, -0.47
     - 0.47
     - 1.05, 1.03, 0.45
     - thr
   * - far end first
     - 1
     - -0.47, -0.66, -0.28, -0.28, -0.47, -0.47, -0.66
     - 0.66
     - 1.04, 1.03, 0.45
     - far_mc
   * - reference
     - 1
     - -0.47, -0.66, -0.28, -0.28, -0.47, -0.28, -0.66
     - 0.66
     - 1.04, 1.03, 0.45
     - thr_sscold_mc
   * - far end first
     - 2
     - 0.09, 0.47, -0.66, 0.09, 0.47, 0.28, -0.84
     - 0.84
     - 1.05, 1.04, 0.45
     - far_mc
   * - reference
     - 2
     - 0.09, 0.47, -0.66, 0.09, 0.47, 0.28, -0.84
     - 0.84
     - 1.05, 1.04, 0.46
     - thr_sscold_mc

The conversion at the far end moves one threshold without mismatch and one at
seed 1 by one step of the search, 0.19 mV, and no threshold by more (t5 and t6,
each one step lower). At seed 2 every threshold is the same as in the reference.
The worst error is 0.84 mV (seed 2, t7) with and without the far-end conversion,
against the specification's 4 mV. At this resolution we see no memory at 10 MS/s
and the slow corner. We did not run thresholds_fast at its own 20 MS/s setting
here, so this document makes no comparison with it.

Runs that failed or were superseded
-----------------------------------

No run failed. The figures of earlier versions of this document came from
commit 9407515, before the slice's tail, latch and input-pair changes, the phase
drivers and the present threshold search, and from commit 98d165f, before the
controller's and2_2 bypass gate and long ph_b delay cell, the searches at reltol
3e-4 and the whole-converter benches at trtol 15. Both are superseded.

Commands
--------

Each command ran once from the project's root, with at most three cores busy at
a time (far_nom ran beside far_mc). ``make crossings`` runs the same commands in
the order of the table. CPU time is the user time of the whole command, about 37
CPU-minutes in all.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - CPU time
   * - noise
     - ``signoff sim corners/crossings.toml noise --corner tt,ss_cold,ff_hot,ss_hv_cold,ff_lv_hot,ss_lv_hot,ss_bcs,ff_wcs -j 3 --out build/runs/noise``
     - 5.4 s
   * - noise_sch
     - ``signoff sim corners/crossings.toml noise --corner tt,ss_cold,ff_hot --schematic -j 3 --out build/runs/noise_sch``
     - 1.9 s
   * - headroom_sch
     - ``signoff sim corners/crossings.toml headroom --corner tt,ss_cold,ff_hot,ss_hv_cold,ff_lv_hot,ss_lv_hot,ss_bcs,ff_wcs --schematic -j 3 --out build/runs/headroom_sch``
     - 3.4 s
   * - thr
     - ``signoff sim corners/crossings.toml thresholds --corner tt,ss_cold,ff_hot,ss_hv_cold,ff_lv_hot,ss_lv_hot,ss_bcs,ff_wcs --samples 0 -j 3 --out build/runs/thr``
     - 9 min 38 s
   * - thr_cross_sch
     - ``signoff sim corners/crossings.toml thresholds --corner ss_hv_cold,ff_lv_hot,ss_lv_hot,ss_bcs,ff_wcs --samples 0 --schematic -j 3 --out build/runs/thr_cross_sch``
     - 5 min 16 s
   * - far_nom
     - ``signoff sim corners/crossings.toml thresholds_normal --corner ss_cold --samples 0 --out build/runs/far_nom``
     - 2 min 31 s
   * - far_mc
     - ``signoff sim corners/crossings.toml thresholds_normal --corner ss_cold --samples 2 -j 2 --out build/runs/far_mc``
     - 5 min 28 s
   * - thr_sscold_mc
     - ``signoff sim corners/crossings.toml thresholds --corner ss_cold --samples 2 -j 2 --out build/runs/thr_sscold_mc``
     - 3 min 3 s
   * - thr_hot_mc
     - ``signoff sim corners/crossings.toml thresholds --corner ss_lv_hot,ff_lv_hot --samples 4 -j 3 --out build/runs/thr_hot_mc``
     - 10 min 39 s
