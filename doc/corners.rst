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
run them once by hand outside CI. In CI they would more than double the corners
of every corner row, and the threshold bench alone takes about two CPU-minutes a
corner.

The slice is simulated as extracted from its layout (capacitance only), and the
ladder, bias and controller as schematics. The figures below come from commit
9407515, and each names its run. The commands and
their CPU times are listed at the end. At that commit the threshold searches
ran at reltol 1e-3. They are back at 1e-4 now, and the same search without
mismatch at tt, ss_cold and ff_hot gave the same seven thresholds within one
bisection step of 0.19 mV (``signoff sim signoff/azflash.toml thresholds
--corner tt,ss_cold,ff_hot --samples 0``).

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
     - 4.43
     - 0.247
     - r2_3
   * - ss_cold
     - 1.08
     - 125
     - 4.64
     - 0.247
     - r2_3
   * - ff_hot
     - 1.32
     - 125
     - 4.17
     - 0.259
     - r2_3
   * - ss_hv_cold
     - 1.32
     - 125
     - 4.99
     - 0.221
     - cross_short_3
   * - ff_lv_hot
     - 1.08
     - 125
     - 3.89
     - 0.281
     - cross_short_3
   * - ss_lv_hot
     - 1.08
     - 125
     - 4.64
     - 0.247
     - cross_short_3
   * - ss_bcs
     - 1.08
     - 125
     - 3.77
     - 0.295
     - cross_short_3
   * - ff_wcs
     - 1.32
     - 125
     - 5.12
     - 0.215
     - cross_short_3
   * - tt, schematic slice
     - 1.2
     - 125
     - 6.26
     - 0.343
     - r2_sch_3
   * - ss_cold, schematic slice
     - 1.08
     - 125
     - 6.25
     - 0.350
     - r2_sch_3
   * - ff_hot, schematic slice
     - 1.32
     - 125
     - 6.02
     - 0.358
     - r2_sch_3

All noise figures are well under the specification's 0.6 mV rms. The largest is
0.295 mV rms at ss_bcs.

The gain in front of the latch, the subject of R2 (Design review, First review),
is 4.17 to 4.64 at the sign-off corners on the extracted slice, against 6.02 to
6.26 on the schematic slice. The crossings spread it further, from 3.77 at ss_bcs to 5.12 at ff_wcs, so the bcs passives
with slow devices give a lower gain than any sign-off corner. The bench's own
capacitance figures show where the gain goes. At tt the latch-side plates of the
storage capacitors see 201 fF on the extracted slice against 164 fF on the
schematic, and the StrongARM's inner node 14.9 fF against 3.2 fF. The larger
inner node also lowers the bench's kT/C term of the latch, which is why the noise
estimate falls with extraction although the gain does.

Headroom
--------

The headroom bench prints vcm, the preamp output in auto-zero, the tail current
and the margins of the tail and of the input pair (Vds minus Vdsat). It reads the
two devices by name, and the extracted slice renames its devices, so on the
extracted slice ngspice stopped at every corner with "no such device or model
name n.x1.xmt.nsg13_lv_nmos" (runs r2_3 and cross_short_3). We ran it on the
schematic slice with ``--schematic``. The bench has no row in the specification,
so it runs at each corner's own temperature and nothing judges it.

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
     - 0.703
     - 0.737
     - 25.9
     - 215
     - 237
     - r2_headroom_3
   * - ss_cold
     - -40
     - 0.772
     - 0.564
     - 26.5
     - 220
     - 109
     - r2_headroom_3
   * - ff_hot
     - 125
     - 0.597
     - 0.907
     - 25.2
     - 183
     - 356
     - r2_headroom_3
   * - ss_hv_cold
     - -40
     - 0.827
     - 0.792
     - 27.2
     - 276
     - 282
     - cross_headroom_3
   * - ff_lv_hot
     - 125
     - 0.565
     - 0.672
     - 24.9
     - 145
     - 157
     - cross_headroom_3
   * - ss_lv_hot
     - 125
     - 0.700
     - 0.585
     - 24.7
     - 171
     - 41
     - cross_headroom_3
   * - ss_bcs
     - -40
     - 0.703
     - 0.668
     - 25.9
     - 165
     - 271
     - cross_headroom_3
   * - ff_wcs
     - 125
     - 0.687
     - 0.805
     - 25.7
     - 254
     - 180
     - cross_headroom_3

The smallest margin is that of the input pair at ss_lv_hot, 41 mV, where the
smallest at the sign-off corners is 109 mV at ss_cold. The crossing ss_lv_hot
is where the pair once went into triode (Design failures, Preamp in triode at
1.08 V and 125 C). Of the sign-off runs only the noise row reaches it, as it runs
ss_cold at 125 C, and there the gain holds at 4.64. The tail's smallest
margin is 145 mV at ff_lv_hot. The specification sets no limit on either
margin.

Thresholds
----------

The threshold bench runs the seven slices, the ladder, the bias and the
controller's own phases at 10 MS/s, here without mismatch. The search halves a
window of 6 mV either side of each ideal threshold six times, so its figures
move in steps of 0.19 mV. It also prints the gaps from ph_o to ph_a and from ph_a
to ph_b at the end of auto-zero, and the slowest phase edge at a slice.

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
     - -0.84, -0.84, -0.66, -0.84, -0.84, -1.03, -1.03
     - 1.03
     - 1.07
     - 1.71
     - 2.67
     - thr_signoff
   * - ss_cold
     - -0.47, -0.28, -0.28, -0.28, -0.28, -0.47, -0.84
     - 0.84
     - 1.64
     - 2.49
     - 3.81
     - thr_sscold
   * - ff_hot
     - -0.84, -1.03, -1.03, -1.03, -1.03, -1.22, -1.22
     - 1.22
     - 0.94
     - 1.26
     - 2.06
     - thr_signoff
   * - ss_hv_cold
     - -0.47, -0.47, -0.28, -0.28, -0.47, -0.66, -0.84
     - 0.84
     - 1.02
     - 1.61
     - 2.53
     - cross_thr_3
   * - ff_lv_hot
     - -1.03, -1.03, -1.22, -1.22, -1.22, -1.41, -1.41
     - 1.41
     - 1.14
     - 1.71
     - 2.58
     - cross_thr_3
   * - ss_lv_hot
     - -1.22, -1.03, -1.03, -1.03, -1.03, -1.22, -1.41
     - 1.41
     - 1.75
     - 2.61
     - 4.05
     - cross_thr_3
   * - ss_bcs
     - -0.66, -0.66, -0.66, -0.66, -0.66, -0.84, -0.84
     - 0.84
     - 1.63
     - 2.53
     - 3.81
     - cross_thr_3
   * - ff_wcs
     - -0.84, -0.84, -0.66, -0.84, -0.84, -1.03, -1.22
     - 1.22
     - 0.89
     - 1.26
     - 2.07
     - cross_thr_3

No threshold is over the specification's 4 mV, which the threshold row applies
with mismatch at eight seeds. The largest error without mismatch is 1.41 mV, at
ff_lv_hot (t6 and t7) and at ss_lv_hot (t7), one step of the search above the
1.22 mV of ff_hot, the worst sign-off corner. Every threshold of the extracted
slices sits 0.28 to 1.41 mV below its ideal value. The schematic slices at the
same crossings give -0.28 to +0.47 mV (run cross_thr_sch_3), so the layout moves
the thresholds down by 0.7 to 1.5 mV on average over the seven.

The phases keep their order at every corner. The smallest gaps are at the fast
corners, 0.89 ns from ph_o to ph_a at ff_wcs and 1.26 ns from ph_a to ph_b at
ff_hot and ff_wcs. The slowest edge, 4.05 ns at ss_lv_hot, is slower than the
3.81 ns of ss_cold. On the schematic slices the slowest edge at the crossings is
1.05 to 1.83 ns, so the extracted slices load the phase lines about twice as
much.

Far-end memory at 10 MS/s
-------------------------

The first review found that at 20 MS/s a threshold could remember the previous
input (Design review, First review, R4). The thresholds_fast bench precedes each
decision with a conversion at the far end of the window, t1 to t4 at 0.632 V and
t5 to t7 at 0.568 V. We ran it at 10 MS/s at the slow corner, ss_cold, with the
controller's rate low.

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
     - -0.47, -0.28, -0.28, -0.28, -0.28, -0.47, -0.66
     - 0.66
     - 1.66, 2.57, 3.80
     - r4_nom_2
   * - reference
     - none
     - -0.47, -0.28, -0.28, -0.28, -0.28, -0.47, -0.84
     - 0.84
     - 1.64, 2.49, 3.81
     - thr_sscold
   * - far end first
     - 1
     - 0.47, -0.09, 0.09, 0.84, -1.22, -0.28, 0.09
     - 1.22
     - 1.62, 2.62, 3.75
     - r4_mc_2
   * - reference
     - 1
     - 0.47, -0.09, 0.09, 1.03, -1.03, -0.28, 0.09
     - 1.03
     - 1.60, 2.60, 3.75
     - thr_sscold_mc
   * - far end first
     - 2
     - -1.41, -0.84, 0.47, 1.03, 1.03, -2.91, -1.22
     - 2.91
     - 1.62, 2.50, 3.71
     - r4_mc_2
   * - reference
     - 2
     - -1.59, -1.03, 0.47, 1.22, 1.03, -2.91, -1.22
     - 2.91
     - 1.57, 2.52, 3.72
     - thr_sscold_mc

The conversion at the far end moves no threshold by more than one step of the
search, 0.19 mV, at any of the three draws, and the worst error stays under the
specification's 4 mV at 2.91 mV (seed 2, t6). At this resolution we see no
memory at 10 MS/s and the slow corner. We did not run thresholds_fast at its own
20 MS/s setting here, so this document makes no comparison with it.

Runs that failed or were superseded
-----------------------------------

The headroom bench failed on the extracted slice at every corner, as described
above, and its figures here are from the schematic slice.

Our first runs were made at commit 4717279, on the first drawn slice, before its
layout was redrawn with the StrongARM and SR latch mirrored about the centre. On
that slice the threshold search at every crossing (run cross_thr) and the far-end
test at ss_cold without mismatch (run r4_nom) ended at the bottom of their
window, -5.91 mV on all seven thresholds, as every slice decided high at every
step. Its gains in front of the latch (runs cross_short and r2) were within
0.5 % of those above, and its noise figures 8 to 9 % higher. These runs are
superseded and appear in no table.

Commands
--------

Each command ran once from the project's root with at most three cores. CPU
time is the user time of the whole command.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - CPU time
   * - r2_3
     - ``signoff sim signoff/azflash.toml noise headroom --corner tt,ss_cold,ff_hot -j 3``
     - 3.5 s
   * - cross_short_3
     - ``signoff sim corners/crossings.toml noise headroom --corner ss_hv_cold,ff_lv_hot,ss_lv_hot,ss_bcs,ff_wcs -j 3``
     - 5.0 s
   * - r2_sch_3
     - ``signoff sim signoff/azflash.toml noise --corner tt,ss_cold,ff_hot --schematic -j 3``
     - 1.9 s
   * - r2_headroom_3
     - ``signoff sim signoff/azflash.toml headroom --corner tt,ss_cold,ff_hot --schematic -j 3``
     - 1.7 s
   * - cross_headroom_3
     - ``signoff sim corners/crossings.toml headroom --corner ss_hv_cold,ff_lv_hot,ss_lv_hot,ss_bcs,ff_wcs --schematic -j 3``
     - 2.2 s
   * - thr_signoff
     - ``signoff sim signoff/azflash.toml thresholds --corner tt,ff_hot --samples 0 -j 2``
     - 3 min 27 s
   * - thr_sscold
     - ``signoff sim signoff/azflash.toml thresholds --corner ss_cold --samples 0``
     - 2 min 30 s
   * - cross_thr_3
     - ``signoff sim corners/crossings.toml thresholds --corner ss_hv_cold,ff_lv_hot,ss_lv_hot,ss_bcs,ff_wcs --samples 0 -j 3``
     - 8 min 54 s
   * - cross_thr_sch_3
     - ``signoff sim corners/crossings.toml thresholds --corner ss_hv_cold,ff_lv_hot,ss_lv_hot,ss_bcs,ff_wcs --samples 0 --schematic -j 3``
     - 7 min 16 s
   * - r4_nom_2
     - ``signoff sim signoff/azflash.toml thresholds_fast --corner ss_cold --samples 0 --at rate=0 --at tjump=68n --at tstop=167.5n``
     - 4 min 20 s
   * - r4_mc_2
     - ``signoff sim signoff/azflash.toml thresholds_fast --corner ss_cold --samples 2 --at rate=0 --at tjump=68n --at tstop=167.5n -j 2``
     - 8 min 44 s
   * - thr_sscold_mc
     - ``signoff sim signoff/azflash.toml thresholds --corner ss_cold --samples 2 -j 2``
     - 4 min 55 s
