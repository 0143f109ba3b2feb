Model
=====

The model of azflash is a few lines of Python (``model/azflash.py``) that turn the
figures of each slice into its threshold, and a bench (``bench/model_bench.py``)
that measures those figures on the transistors. It serves two purposes. It shows
that the threshold error is understood term by term, and it runs records that are
far too long for ngspice, such as the long ramp histogram for DNL and INL.

Threshold of a slice
--------------------

During the compare phase the plate swap puts twice the difference between vin and
the tap onto the preamp gates, and the storage capacitors pass the preamp output
to the latch. At the instant the latch fires, the latch input of slice k is

.. math::

   v_{lat,k} = G_k (v_{in} - v_{tap,k}) + r_k

where :math:`G_k` is the gain from vin to the latch input and :math:`r_k` is what
auto-zero leaves at the latch input when vin equals the tap (charge injection of
the switches, the residue of the preamp offset and kickback). The StrongARM
decides high when :math:`v_{lat,k}` exceeds its own offset :math:`v_{os,k}`, so
the threshold is

.. math::

   v_{T,k} = v_{ideal,k} + e_{ladder,k} + \frac{v_{os,k} - r_k}{G_k}

with :math:`e_{ladder,k}` the error of the tap. Each decision also carries the
input-referred noise :math:`\sigma_n`, which the long ramp draws for every
comparator and conversion.

Where the figures come from
---------------------------

Every figure is taken from transient runs of the threshold bench's own netlist
(ladder, bias, seven extracted slices and the controller as kit cells), at the
same corner and mismatch seed, in one ngspice run. The kit draws mismatch per
device in netlist order, so the model bench includes exactly the netlist of the
threshold bench and adds only ideal probe elements after it.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Measurement
   * - :math:`e_{ladder,k}`
     - tap voltage at the latch instant, minus its ideal value
   * - :math:`G_k`, :math:`r_k`
     - two conversions with every input 2 mV below and above its ideal tap; the
       latch input differential at the latch instant (ph_l at 10 % of vdd) gives
       the gain, and interpolated to vin equal to the tap, the residue. The same
       runs give the coupling ratio alpha, the preamp gain A and the storage ratio
       beta, with :math:`G = 2 \alpha A \beta`.
   * - :math:`v_{os,k}`
     - seven conversions with the inputs at their ideal taps, while a
       differential step through 4 fF onto the latch inputs, after ph_o opens,
       is bisected until the latch flips. The offset is the latch input
       differential between the closest runs on either side. The storage
       capacitors, the preamp and the kickback are in place, so this is the
       offset that the latch shows in a conversion.
   * - :math:`\sigma_n`
     - the noise bench (.noise of the compare state plus kT/C) on one slice at
       the middle tap, at the corner's temperature. It is used for every slice.

The bench then searches the seven transistor thresholds as the threshold bench
does (six bisection steps over 12 mV), with the probe steps at zero, and prints
the model's and the transistors' errors side by side with the worst difference
as ``model.agreement_mv``. The probe capacitors stay on the latch inputs in that
search, so the transistor thresholds here can differ from the threshold bench's
by a small fraction of a millivolt.

Linearity
---------

The long ramp runs from one LSB below the lowest model threshold to one LSB above
the highest in 400,000 uniform steps, and every comparator decision gets its own
Gaussian noise draw from a fixed seed. The codes pass the same majority bubble
correction as the controller. DNL of codes 1 to 6 is each code's share of the
histogram against their mean, so the end points fit exactly, and INL at each
threshold is the running sum of DNL. About 57,000 samples fall in each code.
In the model's tests a ramp of half as many samples over ideal thresholds gives
less than 0.002 LSB of DNL, and one with a threshold moved by 2 mV gives its
0.25 LSB within 0.005 LSB.

Results
-------

The datasheet (Model) gives the agreement and the DNL of the sign-off run. In
that run (the clean-clone CI run of commit 9bc2c98) the gains in front of the
latch at tt were 5.34 to 5.43 (alpha 0.68, A 5.5 to 5.6, beta 0.72). The
transistor thresholds of the model bench agree with the threshold bench's at
seeds 1 to 4 within one bisection step (0.19 mV), which shows that both draw the
same mismatch.
