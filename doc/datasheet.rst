azflash datasheet
=================

azflash is a 3-bit window flash ADC for the digital buck controller, on IHP
SG13G2 sg13_lv devices. It compares the divided buck output ``vin`` with seven
thresholds from 0.576 to 0.624 V in 8 mV steps, the taps of an rppd ladder
between ``vrefn`` (0.568 V) and ``vrefp`` (0.632 V), and converts at 10 MS/s
from a 40 MHz clock (20 MS/s with ``rate`` high). ``code`` is the number of
thresholds below ``vin``, so an input under 0.576 V gives 0 and one above
0.624 V gives 7. Each comparator slice cancels its own offset by output offset
storage in every conversion, which puts every threshold within 4 mV of its
ideal value without trim. With ``az_en`` low the slices skip the cancellation,
which we only use to measure the raw threshold error.

Every figure names the netlist it comes from (the extracted slice, a schematic
or the model) and the run that made it, listed under Runs at the end.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, one domain for analog and logic
   * - vin
     - in
     - divided buck output, window 0.568 to 0.632 V, tolerates 0 V to vdd;
       source at most 1 kOhm; see the input slew condition below
   * - vrefp, vrefn
     - in
     - ladder ends, 0.632 and 0.568 V, from a source of at most 100 Ohm
   * - ibias
     - in
     - 10 uA reference current into the pin
   * - clk
     - in
     - 40 MHz, 50 % duty
   * - rst_n
     - in
     - asynchronous reset, active low; must stay low for at least 2 us after
       vdd, the references and ibias are valid, while vcm charges
   * - az_en
     - in
     - 1: auto-zero every conversion; 0: bypass, for the raw threshold error
   * - rate
     - in
     - 0: 10 MS/s; 1: 20 MS/s
   * - code[2:0]
     - out
     - number of thresholds below vin, bubble-corrected, registered
   * - valid
     - out
     - one clock cycle high per new code; low until one whole auto-zero has
       run after reset
   * - therm[6:0]
     - out
     - SR latch outputs of the slices, for test

Timing
------

The controller works in half-cycle slots of 12.5 ns and uses both clock edges.
Slot 0 starts at a rising edge. At the end of auto-zero ph_o falls first, then
ph_a, then ph_b rises, each by a gate delay. The code is registered on the
rising edge that starts slot 4 (slot 2 at 20 MS/s), and valid rises with it.

.. list-table::
   :header-rows: 1

   * - Phase
     - High means
     - 10 MS/s slots
     - 20 MS/s slots
   * - ph_b
     - plates at compare position
     - 0 to 2
     - 0 to 1
   * - ph_l
     - StrongARM evaluates
     - 2
     - 1
   * - ph_e
     - preamp outputs equalised
     - 3
     - 2
   * - ph_g
     - gates shorted to vcm
     - 3 to 5
     - 2
   * - ph_o
     - storage plates held at vcm
     - 3 to 7
     - 2 to 3
   * - ph_a
     - plates at auto-zero position
     - 4 to 7
     - 2 to 3

A Gray counter of three bits {upper, middle, half} names the slots, so that one
bit changes at each edge. upper and middle change on rising edges, half on
falling edges.

.. list-table::
   :header-rows: 1

   * - Slot
     - 10 MS/s state
     - 20 MS/s state
   * - 0
     - 000
     - 000
   * - 1
     - 001
     - 001
   * - 2
     - 011
     - 101
   * - 3
     - 010
     - 100
   * - 4
     - 110
     -
   * - 5
     - 111
     -
   * - 6
     - 101
     -
   * - 7
     - 100
     -

Before the count, each thermometer level is replaced by the majority of itself
and its two neighbours, with a 1 below therm[0] and a 0 above therm[6]. The code
is the number of the highest level left at 1. An ideal thermometer of k ones
gives k, a hole below the crossing is filled (0000101 gives 2), and a lone 1 just
above the crossing counts as one more level (0010111 gives 4).

Reset holds the auto-zero state of slot 4. Asserting rst_n clears several state
bits at once, in an order set by the delays of the flip-flops. The decode gates
of ph_l, ph_e, ph_g and byp therefore take their reset levels from rst_n
directly, one gate delay after it falls and before any register clears, while
ph_b, ph_a and ph_o only move towards their reset levels. A reset asserted
anywhere in a conversion changes each phase at most once.

az_en is sampled at the start of
auto-zero at 10 MS/s, and at the falling edge into slot 1 at 20 MS/s, where a
latch holds it until auto-zero starts. rate is sampled at the rising edge that
ends auto-zero, since the two rates' auto-zero phases end on edges of different
parity, so a new rate takes effect from the compare phase that follows a whole
auto-zero. Neither mode can change a decision in progress. Note that the
conversion that reset releases is always auto-zeroed, whatever az_en says. It
is never flagged valid, so every valid code follows az_en.

Sampling instant
~~~~~~~~~~~~~~~~

A slice uses vin twice in each conversion. Its input plate follows vin until
ph_o falls at the end of auto-zero, and the latch decides on the change of vin
from then until ph_l rises. Because the plates are cross-switched, the decision
is on the mean of vin at those two instants. For an input that moves slowly
against a conversion, the effective sampling instant is therefore halfway
between ph_o falling and ph_l rising. With az_en low the gates are released
when ph_g falls instead, and the mean is taken between ph_g falling and the
latch.

.. list-table::
   :header-rows: 1

   * - Mode
     - Decision on the mean of vin at
     - Effective instant before the latch
     - Effective instant before valid rises
   * - 10 MS/s
     - ph_o falling (slot 0) and ph_l rising (slot 2)
     - 12.5 ns
     - 37.5 ns
   * - 20 MS/s
     - ph_o falling (slot 0) and ph_l rising (slot 1)
     - 6.25 ns
     - 18.75 ns
   * - 10 MS/s, az_en low
     - ph_g falling (slot 6) and ph_l rising (slot 2 of the next conversion)
     - 25 ns
     - 50 ns

The ramp bench reads each code against vin 37.5 ns before valid rises. The
20 MS/s row follows from the slot table and has not been checked on a ramp.

Input slew condition
~~~~~~~~~~~~~~~~~~~~

Since the input plate follows vin through auto-zero, a large change of vin
between ph_g falling and ph_o falling (the last 25 ns of auto-zero at 10 MS/s)
drives the preamp out of its linear range while the storage capacitors are
charged, and that conversion's code is lost. The code is kept right when vin
steps by at most 40 mV (5 LSB) early in that interval and then holds. An input
that is still moving when ph_o falls is not covered, since the preamp output and
the storage capacitors have not caught up with it: a ramp of 40 mV over the
whole interval (1.6 V/us) gives a valid code one off at tt, ss_cold and
ff_hot, also with the recommended 5 pF at the pin (tt) (run slew_ramp). The
next conversion whose auto-zero sees a settled input is right again, which the
``settled_input`` row checks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest rise kept
     - Largest fall kept
   * - tt
     - 120 mV
     - 80 mV
   * - ss_cold
     - 120 mV
     - 40 mV
   * - ff_hot
     - 160 mV
     - 80 mV

The steps tried were 40, 80, 120, 160, 240, 340 and 450 mV, each on one slice
(slice k the k-th size), 1.5 ns after ph_g falls, landing half an LSB above or
below that slice's tap, on the threshold rig's extracted slices with the core's
wiring estimates (run az_slew at commit 2a73c8d).

Input kickback
--------------

The slices draw no static current from ``vin``, but every conversion moves
charge through the pin. The plates of each slice swap between ``vin`` and its
tap as ph_a and ph_b move, and ``vin`` is also kicked as the gates are released
(ph_g falling) and even as the latch fires (ph_l rising). The source has to
supply this charge, so ``vin`` is kicked away from the source at nearly every
phase edge and recovers with the time constant of the source resistance and
the capacitance at the pin. The kick is largest with ``vin`` at a rail, where
every plate swings by 0.5 to 0.7 V.

The kickback bench (``bench/kickback.sp``) runs the whole converter on the
drawn core, extracted whole with its slices, ladder, bias and busses, from a
held source ``vs`` behind a source resistance, with an optional filter
capacitor from ``vin`` to vss at the pin. It measures conversions 3 and 4 after
reset (255 to 455 ns into the run, with reset released at 10 ns), where the two
conversions' charges agree within 0.5 fC, and reports these figures:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Definition
   * - kick
     - largest \|v(vin) - v(vs)\|, the disturbance at the pin
   * - charge
     - integral of the source current over one conversion, positive from
       the source into ``vin``, mean of the two conversions
   * - average current
     - charge times the conversion rate (10 MS/s)
   * - residual
     - largest \|v(vin) - v(vs)\| 1 ns before ph_o falls and 1 ns before ph_l
       rises, the two instants at which the slices take ``vin``

With 1 kOhm alone and with a 5 pF filter capacitor added:

.. list-table::
   :header-rows: 1

   * - Corner
     - vin
     - Kick, 1 kOhm
     - Kick, 1 kOhm and 5 pF
     - Charge per conversion
     - Average current
   * - tt
     - 0 V
     - 235.7 mV
     - 36.4 mV
     - -0.524 pC
     - -5.24 uA
   * - tt
     - 0.600 V
     - 26.5 mV
     - 2.5 mV
     - 0.001 pC
     - 0.01 uA
   * - tt
     - 1.2 V
     - 217.6 mV
     - 36.6 mV
     - 0.556 pC
     - 5.56 uA
   * - ss_cold
     - 0 V
     - 212.9 mV
     - 36.5 mV
     - -0.550 pC
     - -5.50 uA
   * - ss_cold
     - 0.600 V
     - 18.2 mV
     - 2.4 mV
     - 0.001 pC
     - 0.01 uA
   * - ss_cold
     - 1.08 V
     - 162.4 mV
     - 30.0 mV
     - 0.457 pC
     - 4.57 uA
   * - ff_hot
     - 0 V
     - 241.8 mV
     - 36.3 mV
     - -0.543 pC
     - -5.43 uA
   * - ff_hot
     - 0.600 V
     - 41.0 mV
     - 2.1 mV
     - 0.000 pC
     - 0.00 uA
   * - ff_hot
     - 1.32 V
     - 284.8 mV
     - 43.9 mV
     - 0.656 pC
     - 6.56 uA

The charge and current are those of the 1 kOhm runs. The capacitor does not
change them much (the 5 pF runs agree within 0.013 pC, or 2.5 %). A negative charge means
that the converter pushes charge back into the source. At 0 V, for example,
``vin`` is pulled up towards the taps. The average current flows through the
source resistance, so ``vin`` settles 4.6 to 6.6 mV away from the source
towards the window at the rails with 1 kOhm. Inside the window the slices
above and below ``vin`` nearly cancel. At 0.600 V, the middle tap, the charge
is at most 3 fC and ``vin`` sits within 0.03 mV of the source. At 0.578 and
0.622 V, 2 mV inside the outer thresholds, the charge is -0.015 and up to
0.020 pC, and ``vin`` sits at most 0.20 mV from the source (5 pF runs of the
code check below).

We recommend the 1 kOhm source with 5 pF at the pin. The capacitor takes the
kick charge, so the kick falls to 2.5 mV or less in the window (a third of an
LSB) and to 43.9 mV or less at the rails. That is 5 to 7 times less than with
1 kOhm alone at the rails and 8 to 20 times less in the window. Its time
constant with the source is about 5 ns, short against the 25 ns or more
between the edges that kick ``vin`` and the instants that sample it. In the
window the residual is at most 0.04 mV with the capacitor. At the rails it
reaches 2.1 mV. That does not matter there, but it is why we stop at 5 pF,
since the recovery slows in proportion to the capacitor. With 2 pF at tt, the
kick is 5.0 mV at 0.600 V and 74.0 mV at 0 V.

With the recommended source, every valid code was right 2 mV from a threshold
at every corner, four conversions each:

.. list-table::
   :header-rows: 1

   * - vin
     - Threshold
     - Expected code
     - tt
     - ss_cold
     - ff_hot
     - Largest kick
   * - 0.578 V
     - 0.576 V
     - 1
     - 1 1 1 1
     - 1 1 1 1
     - 1 1 1 1
     - 2.5 mV
   * - 0.598 V
     - 0.600 V
     - 3
     - 3 3 3 3
     - 3 3 3 3
     - 3 3 3 3
     - 2.5 mV
   * - 0.602 V
     - 0.600 V
     - 4
     - 4 4 4 4
     - 4 4 4 4
     - 4 4 4 4
     - 2.5 mV
   * - 0.622 V
     - 0.624 V
     - 6
     - 6 6 6 6
     - 6 6 6 6
     - 6 6 6 6
     - 2.4 mV

With 1 kOhm alone and with the capacitor, every valid code was 0 at 0 V and 7
at vdd. At 0.600 V, which lies on the fourth threshold, the codes are not
judged (every one was 4).

The figures come from ``make kickback`` at commit 2a73c8d, on the drawn core,
which runs

::

   signoff sim signoff/azflash.toml kickback --corner tt,ss_cold,ff_hot \
       --at level=0,0.6,vdd --at cfilter=0,5p -j 2 --out build/runs/kickback
   signoff sim signoff/azflash.toml kickback --corner tt,ss_cold,ff_hot \
       --at level=0.578,0.598,0.602,0.622 --at cfilter=5p -j 2 \
       --out build/runs/kickback_codes

The 2 pF figures come from ``signoff sim signoff/azflash.toml kickback
--corner tt --at level=0,0.6 --at cfilter=2p -j 2 --out build/runs/kick_2p``
at commit 2a73c8d.

Performance
-----------

The table holds every row of the specification, the project's own rows and
the rows of the slice and of the core alone. Each figure is the worst over the
row's seeds at that corner. A dash means that the row does not run at that
corner. The threshold, drift, supply and noise rows run the drawn and extracted
slice (capacitance only) in all seven places, with the ladder, the bias and the
controller's kit cells as schematics and the core's wiring as estimates taken
from its extraction. The ramp, power, centres, step and start-up rows run the
whole converter on the drawn core, extracted whole with its slices, ladder,
bias and busses, and the controller's kit cells.

The converter's rows (``signoff/azflash.toml``):

.. include:: datasheet_rows.rst

The slice alone, one extracted slice at the middle tap on the controller's
phases, with the project's own counts of the kit's LU.b and wide-line spacing
rules on its layout (``signoff/slice.toml``):

.. include:: slice_rows.rst

The analog core, drawn and extracted whole, in the converter with the
controller's kit cells: the eight code centres and 2 mV either side of each
threshold, with the project's own counts of the kit's LU.b and wide-line
spacing rules on its layout (``signoff/core.toml``):

.. include:: core_rows.rst

The tables are written by ``make datasheet`` from the sign-off values of the
clean-clone CI run named under Runs. The rows threshold_20ms and dnl are stretch
rows, which gate nothing. threshold_20ms is met, and dnl is missed at ff_hot
(see Model below). The transistor rows run on the extracted slices or core even
where signoff labels them "met on the schematic", since only the ladder, the
bias and the controller are schematics there.

Threshold error
~~~~~~~~~~~~~~~

.. image:: threshold_error.png
   :alt: threshold minus ideal of each slice at each corner, eight seeds

The plot shows each threshold minus its ideal value at the threshold row's
eight seeds and three corners. The worst of each corner (in the table above)
comes from seeds 2 and 6 alike at tt, from seeds 3, 4 and 6 alike at ss_cold,
and from seed 2 (t5) at ff_hot. Most thresholds sit slightly low: without
mismatch they are 0.47 to 0.84 mV below their ideal values at tt, 0.09 to
0.66 mV below at ss_cold and 0.66 to 1.03 mV below at ff_hot (run
staircase_rig). At 20 MS/s and ss_cold (the stretch row threshold_20ms) the
worst comes from seed 5.

Over the 56 thresholds of each corner the errors have these means and standard
deviations, and the 4 mV limit lies this many standard deviations from the
mean, on the side nearer to it:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Standard deviation
     - Limit from the mean
   * - tt
     - -0.64 mV
     - 0.59 mV
     - 5.7 standard deviations
   * - ss_cold
     - -0.32 mV
     - 0.60 mV
     - 6.2 standard deviations
   * - ff_hot
     - -0.83 mV
     - 0.62 mV
     - 5.1 standard deviations

The threshold bench's runs of the CI run give these figures
(``tools/threshold_plot.py`` with ``--limit 4``, which ``make datasheet``
runs). The gaps at the end of auto-zero in the converter, and the gain in
front of the latch:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ph_o falling to ph_a falling, in the converter
     - 0.72 ns
     - 1.04 ns
     - 0.60 ns
   * - ph_a falling to ph_b rising
     - 0.71 ns
     - 1.03 ns
     - 0.58 ns
   * - gain from vin to the latch input, 2 alpha A beta (model bench, slice 1, seed 1)
     - 5.40
     - 6.60
     - 4.10

The gaps come from the ramp runs, the gain from the model bench's runs.

Normal conversions
~~~~~~~~~~~~~~~~~~

The threshold row reads the conversion that reset releases, which is never
flagged valid and has no equaliser phase or earlier decision before it. The
row threshold_normal reads the second conversion at 10 MS/s instead, after a
first one at the far end of the window (t1 to t4 at 0.632 V, t5 to t7 at
0.568 V), at seeds 1 and 2. Its worst is 1.78, 1.22 and 2.16 mV at tt, ss_cold
and ff_hot, the same as the threshold row's at these seeds. Beside the
threshold row's runs at the same seeds, every threshold at tt is the same, two
at ss_cold (t3 and t7 at seed 1) lie one search step, 0.19 mV, lower, and one
at ff_hot (t2 at seed 2) lies one step higher.

Model
~~~~~

The Python model builds each threshold from the slice's figures: the tap's
error, the gain from vin to the latch input, the residue that auto-zero leaves
there, and the latch offset, each measured on the threshold bench's own netlist
at the same seed (the Model document gives the equations and the measurements).
Its worst disagreement with the transistor thresholds of the same bench
(model_agreement in the table above) is at tt seed 4. Its long ramp of 400,000
conversions with the measured noise gives the DNL and INL below at the worst
run.

.. image:: model_linearity.png
   :alt: DNL of codes 1 to 6 and INL at the seven thresholds, model, worst run

The plot shows the worst of the model's eight runs, ff_hot seed 2, with a DNL
of 0.26 LSB and an INL of 0.22 LSB. Its DNL misses the stretch row's limit of
0.25 LSB. The row takes seeds 1 and 2 at each corner, and its worst comes from seed 2 at
every corner. The latch offsets, up to 12 mV at the latch input or about 2 mV
at vin after the gain, set most of it. At ff_hot the gain is lowest (4.1),
which makes it the worst corner.

Raw threshold error
~~~~~~~~~~~~~~~~~~~

With az_en low the controller turns the bypass on, the storage capacitors are
shorted across, and the preamp's own offset reaches the latch together with the
latch offset and the switches' injection. The raw bench searches the seven
thresholds in that mode on the controller's phases, at the threshold row's
seeds (1 to 8) and corners, with a window eight times as wide and the same
0.19 mV resolution.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst raw error
     - Mean of the 56 errors
     - Spread (one sigma)
   * - tt
     - 4.59 mV (t4, seed 7)
     - -1.23 mV
     - 1.88 mV
   * - ss_cold
     - 4.97 mV (t4, seed 7)
     - -1.20 mV
     - 1.92 mV
   * - ff_hot
     - 4.78 mV (t3, seed 7)
     - -1.77 mV
     - 1.98 mV

.. image:: raw_threshold_error.png
   :alt: raw threshold minus ideal of each slice at each corner, eight seeds

These figures come from the run raw (see Runs) at commit 2a73c8d, on the
threshold rig's extracted slices with the core's wiring estimates. The worst
of the three corners is at ss_cold, and each corner's worst comes from seed 7.
``tools/threshold_plot.py build/signoff/raw --bench raw --corners
tt,ss_cold,ff_hot`` prints the means and spreads. The same command with
``--png doc/raw_threshold_error.png`` draws the plot.

Transfer
~~~~~~~~

The whole converter converted a ramp that rises by half an LSB a conversion,
landing within 0.2 mV of every code centre and every threshold, at tt without
mismatch (ramp row, CI run). Every code appears, in order, and every threshold lies
between the last input that gave the lower code and the first that gave the
higher one. Each of the seven sits just below that first input, as the
thresholds of the threshold bench without mismatch (0.47 to 0.84 mV below their
ideal values at tt, run staircase_rig) predict.

.. image:: transfer.png
   :alt: code against vin at the decision, with the ideal transfer


Power
-----

The converter takes 281.8 uW at tt, 1.2 V and 10 MS/s (power row, CI run), well
within the specification's 500 uW. Nearly all of it is drawn from vdd
(234.7 uA). The references only feed the ladder, with 2.01 uA out of vrefp and
2.04 uA into vrefn. The clock buffer of the bench and the logic that reads the
outputs are on a supply of their own and are not counted.

The slices, the bias and the controller share vdd inside the converter, so the
bench splits the supply in time. In the last 4 ns of slots 5 to 7 nothing
switches, and the supply there is the static draw of the tails and the bias.
The falling clock edges into slots 1, 5 and 7 move no phase, so their energy
above the static draw is the controller's alone. We take its other five edges
in a conversion as costing the same, which makes the logic figure an estimate.
What is left is the switching of the slices: the StrongARM and SR latches, the
switch drivers, and the controller driving the phase lines.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Part
     - Power (uW)
     - Basis
   * - tails and bias
     - 211.2
     - the static draw between edges; seven tails of 20.5 uA and the bias
       branches make up nearly all of it
   * - logic
     - 18.1
     - estimate, eight edges a conversion at the energy of the three that move
       no phase
   * - latches, switch drivers and phase lines
     - 52.5
     - supply less the static draw and the logic
   * - ladder
     - 0.1
     - vrefp and vrefn
   * - total
     - 281.8
     - the ``power`` row

The split comes from the same run of the power bench. The tail current is that
of the headroom bench at tt on the schematic slice (run headroom_sch of the
corners document).

Each tail carries about 20 uA from four 4 um fingers, twice the bias diode's two
fingers of the same width. Narrow fingers carry less current per um than a
wide device in the kit's model, so the diode and the tail use the same finger
(Design failures, Tail current of the drawn slice).


Area
----

The analog core is drawn whole: the seven slices at a 35 um pitch, the ladder
under them, the bias block at the right end and the busses along the row
(``layout/azflash_core.tcl``, LVS against ``spice/azflash_core.spice`` in
``signoff run signoff/core.toml``). The controller is placed and routed on its
own and sits above the core, facing its phase and thermometer pins.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Block
     - Area (um2)
     - Basis
   * - analog core
     - 28,768
     - 304.36 x 94.52 um, drawn; it holds the seven slices (34.22 x 80.78 um
       each), the ladder (303.72 x 8.15 um with its ring) and the bias block
       (44.00 x 80.00 um, its two 25 x 27 um MIM capacitors stacked over the
       devices)
   * - controller
     - 3,900
     - the core of the controller as the stock flow places and routes it
       (85 cells, 1,364 um2 of cells at 35 % utilisation, ``bash
       flow/route.sh`` at commit 20fda96); the flow's own block adds a
       17.5 um ring for its power grid, which the converter's grid replaces
   * - converter
     - about 32,700 (0.033 mm2)
     - the two blocks side by side, without a channel between them

.. image:: core_layout.png
   :alt: layout of the analog core
   :width: 640

.. image:: slice_layout.png
   :alt: layout of one slice
   :width: 240


Runs
----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Run
     - What it is
   * - CI
     - ``.ci/run`` on a clean clone of commit 9bc2c98 with an empty HOME, which runs ``signoff
       run`` on the three configurations. The performance tables,
       the threshold, transfer and linearity plots and the figures of the
       power, model, phase, normal-conversion and flow sections come from its
       run folders (``make datasheet``).
   * - raw
     - ``signoff sim signoff/azflash.toml raw --corner tt,ss_cold,ff_hot
       --samples 8 -j 3 --out build/signoff/raw`` at commit 2a73c8d, the
       command of ``make raw`` with three runs at a time.
   * - az_slew
     - ``signoff sim signoff/azflash.toml az_slew --corner tt,ss_cold,ff_hot
       -j 3 --out build/runs/az_slew`` at commit 2a73c8d.
   * - slew_ramp
     - The run reported in the issue 'Datasheet: the input slew condition
       holds for a step early in the interval, not for a 1.6 V/us ramp'
       (What fails), not a bench of the project: the whole converter on the
       drawn core's extraction with the synthesised controller, no mismatch,
       vin from 1 kOhm ramping 40 mV between the clock edges that make ph_g
       and ph_o fall, from the centre of code 1 to that of code 6 and back.
   * - staircase_rig
     - ``signoff sim signoff/azflash.toml thresholds --corner tt,ss_cold,ff_hot
       --samples 0 -j 3 --out build/runs/staircase_rig`` at commit 2a73c8d,
       part of ``make staircase``, the thresholds without mismatch on the
       threshold rig with the core's wiring estimates.
   * - kickback
     - ``make kickback`` at commit 2a73c8d (runs kickback and kickback_codes),
       and the 2 pF run kick_2p at the same commit, on the drawn core.
