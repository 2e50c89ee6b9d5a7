PALTRA datasheet
================

PALTRA is a tunable band-pass filter IP for the 250 kHz carrier channel of a duty-cycled capacitive
sensor. It is an OTRA shadow filter in its low-pass-controlled band-pass form, built on SKY130 from
nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. Two OTRA integrators set a 25 kHz bandwidth, and a
third OTRA feeds the low-pass output back through a 4-bit trim bank. The code moves f0 and Q together,
so you trim f0 to 250 kHz while the bandwidth stays where it is. The bias is ready 3 us after you
enable the filter, the carrier is selected within 40 us, and in power-down the IP draws leakage only.

Every figure in this datasheet names the run that made it. The filter figures come from ngspice on
the transistor netlist, with the extracted OTRA in all three positions and the bias block, trim bank
and discharge switches as schematics with estimated wire and well loads. The model figures come from
the Python model of the filter.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground
   * - vcm
     - input
     - mid-rail reference for every OTRA input, vdd/2
   * - ibias
     - input
     - 1 uA reference current, steered to vss in power-down
   * - pd
     - input
     - 1 puts the IP to sleep
   * - code0 to code3
     - input
     - static CMOS trim code, code3 is the most significant bit
   * - vin
     - input
     - filter input, biased at vcm
   * - vbp
     - output
     - band-pass output, the product output
   * - vlp
     - output
     - low-pass output, brought out for test

Operating conditions
--------------------

The figures hold over the corners below. Each corner sets the transistor process, the supply, the
temperature and the corner of res_high_po and cap_mim_m3_1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - vdd
     - Temperature
     - R and C
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 85 C
     - low
   * - ss_lowrc_cold
     - slow
     - 1.62 V
     - -40 C
     - low
   * - ff_highrc_hot
     - fast
     - 1.98 V
     - 85 C
     - high

The rows marked "temperature ends" also run ss_cold at 85 C and ff_hot at -40 C, where the temperature
coefficient of the passives adds to their corner.

Using PALTRA
------------

Supply and references
   Drive vcm at vdd/2 from a low-impedance source. The testbench feeds it through 1 kOhm with 100 nF
   to ground. Feed ibias with a 1 uA current from vdd. The testbench uses an ideal 1 uA source with
   50 MOhm in parallel and 0.2 pF on the pin, and the start-up figures hold for that load. In
   power-down the IP steers the reference current to vss, so the pin stays inside the rails.

Signal
   Bias vin at vcm. The testbench drives it through 1 kOhm. At the centre frequency the gain from vin
   to vbp is 2.17 to 2.19 over the codes (ac, tt, make test on commit 243d6f6). Both outputs rest at
   vcm and were loaded with 2 pF each. With 200 mVpp at vbp every OTRA output stays between 0.596 and
   1.216 V and the THD is -54.7 dB or better at every corner (thd, make test on commit 243d6f6), so
   200 mVpp at vbp is the signal level that this datasheet covers.

Power-down and wake-up
   Drive pd high to put PALTRA to sleep. The bias block cuts every OTRA branch, and switches hold the
   two integrating capacitors discharged. The supply current is then 1.6 nA at ff_hot (sleep, make
   test on commit 243d6f6). Drive pd low to enable the filter. An internal release timer raises
   ``ready`` 1.78 to 2.37 us after enable over the three locked corners (startup, commit ecbc8a5),
   which opens the discharge switches so the resonator starts from rest. ``ready`` is not a pin.

   Allow 3 us after pd falls before you count on the bias and 40 us before you count on the output.
   At 3 us the supply current is within 0.41% of its final value at every corner, from 40 us on every
   OTRA output stays within 1.38 mV of its final value, and at 40 us the carrier is within 5.9% of its
   final amplitude at tt (startup and carrier, make test on commit 243d6f6). Every start-up figure was
   run with the code already set, so set the code before you enable the filter.

   While the bias comes up, the supply current peaks at 2.3 mA about 0.38 us after pd falls, and
   both outputs swing to about 1.65 V before they return to vcm. The first microsecond draws 0.53 nC
   from vdd (startup, tt, ``make datasheet`` on commit 4e06b52). Size the supply's decoupling for that
   peak, and ignore the outputs until 40 us.

Trim
   Drive code0 to code3 with static CMOS levels, 0 or vdd. The testbench drives them through 1 kOhm.
   f0 rises with every code step, by at most 4.14% a step (4.37% in the worst of 30 mismatch samples),
   and spans 183.5 to 325.6 kHz at tt. The bandwidth moves by at most 2.44% from its code-8 value over
   the codes, so you trim f0 alone.

   To pick the code, measure f0 at each of the 16 codes and keep the code whose f0 lies nearest to
   250 kHz. The benches take f0 as the geometric mean of the two -3 dB edges of vbp/vin. Because the
   largest step is 4.14%, the nearest code lands within about 2.1% of 250 kHz wherever 250 kHz lies
   inside the span. The trimmed code is 8 at tt, 13 at ss_cold, 2 at ff_hot, 0 at ss_lowrc_cold and 15 at
   ff_highrc_hot (ac, commit ecbc8a5), so the crossings use the whole range of the bank.

Supply to output
   The transfer from vdd to vbp was run at the trimmed code and at that code's f0 (supply, commit
   ecbc8a5). Only vdd carries the ac signal. vcm, the ibias source and the code levels stay at their DC
   values, vin is held at vcm through 1 kOhm, and both outputs carry 2 pF. The rejection in the table
   is the peak gain from vin at the same code (ac, commit ecbc8a5) less the supply transfer.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Trimmed code
        - f0
        - vdd to vbp
        - Rejection against vin
      * - tt
        - 8
        - 249.6 kHz
        - -8.3 dB
        - 15.0 dB
      * - ss_cold
        - 13
        - 246.0 kHz
        - -3.6 dB
        - 10.3 dB
      * - ff_hot
        - 2
        - 252.6 kHz
        - -10.3 dB
        - 17.1 dB

   Keep the ripple on vdd near 250 kHz well below the carrier at vin. A vcm that follows vdd, or code
   levels taken from a rippling supply, change this transfer and were not run.

Plots
-----

The plots come from the runs of ``make datasheet`` on commit 4e06b52, drawn by ``doc/plots.py`` once
it read the model bench's log from ``command.log``.

f0 and bandwidth at every code and corner, with the trimmed code circled (ac, ``make datasheet``).
The dashed lines are 250 kHz and 25 kHz, and the dotted lines are 25 kHz +/-30%.

.. image:: paltra_f0_bw.png

The band-pass response vbp/vin at codes 0, 8 and 15 at tt, on transistors (solid) and in the model
(dashed) (model, tt, ``make datasheet``).

.. image:: paltra_response.png

f0 at every code on transistors and in the model, and the model's error (model, ``make datasheet``).

.. image:: paltra_model_f0.png

Start-up from power-down at tt with code 8 and no signal: the supply current, both outputs and the
internal ``ready`` (startup, tt, ``make datasheet``). The dotted lines mark 3 us and 40 us.

.. image:: paltra_startup.png

The drawn OTRA, 95.8 by 97.5 um, with its common-centroid input stage in isolated p-wells (``make
pictures``).

.. image:: paltra_otra_layout.png

Performance
-----------

The rows below are the specification's rows and the rows that the project adds. The specification's
rows and the OTRA rows hold at tt, ss_cold and ff_hot unless a corner is named in the limit, the
crossing rows at ss_lowrc_cold and ff_highrc_hot, and the temperature-end rows at ss_cold and ff_hot,
each at -40 and 85 C. The figure is the worst over those corners.
"Extracted" means the extracted OTRA in all three positions with the other blocks as schematics.
"make test, 243d6f6" is the ``signoff run`` of ``make test`` on commit 243d6f6, and the circuits are
unchanged since. "sim BENCH, ecbc8a5" is ``signoff sim`` of that bench on commit ecbc8a5, and "sim
model, 4e06b52" the model bench in ``make datasheet`` on commit 4e06b52.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 12 16

   * - Row
     - Limit
     - Figure
     - Corner
     - Netlist
     - Run
   * - f0 after trim, error from 250 kHz
     - <= 3%
     - 1.60%
     - ss_cold
     - extracted
     - make test, 243d6f6
   * - f0 after trim, 30 mismatch samples
     - <= 3%
     - 1.77%
     - tt
     - extracted
     - make test, 243d6f6
   * - f0 rises with every code
     - yes
     - yes
     - all
     - extracted
     - make test, 243d6f6
   * - f0 rises with every code, 30 mismatch samples
     - yes
     - all 30
     - tt
     - extracted
     - make test, 243d6f6
   * - largest f0 step
     - <= 5%
     - 4.14%
     - tt, ff_hot
     - extracted
     - make test, 243d6f6
   * - largest f0 step, 30 mismatch samples
     - <= 5%
     - 4.37%
     - tt
     - extracted
     - make test, 243d6f6
   * - f0 at code 0
     - <= 205 kHz at tt
     - 183.5 kHz
     - tt
     - extracted
     - make test, 243d6f6
   * - f0 at code 15
     - >= 305 kHz at tt
     - 325.6 kHz
     - tt
     - extracted
     - make test, 243d6f6
   * - bandwidth, worst error from 25 kHz
     - <= 30%
     - 23.8%
     - ss_cold
     - extracted
     - make test, 243d6f6
   * - bandwidth, worst deviation from code 8
     - <= 10%
     - 2.44%
     - ff_hot
     - extracted
     - make test, 243d6f6
   * - supply current at 3 us, error from final
     - <= 5%
     - 0.40%
     - tt, ss_cold
     - extracted
     - make test, 243d6f6
   * - OTRA outputs from 40 us, worst deviation from 100 us
     - <= 20 mV
     - 1.38 mV
     - ss_cold
     - extracted
     - make test, 243d6f6
   * - supply current awake
     - <= 300 uA at tt
     - 245.7 uA
     - tt
     - extracted
     - make test, 243d6f6
   * - supply current asleep
     - <= 1 uA at ff_hot
     - 1.6 nA
     - ff_hot
     - extracted
     - make test, 243d6f6
   * - phase margin, OTRA 1
     - >= 55 deg
     - 74.7 deg
     - ff_hot
     - extracted
     - make test, 243d6f6
   * - phase margin, OTRA 2
     - >= 55 deg
     - 77.9 deg
     - ff_hot
     - extracted
     - make test, 243d6f6
   * - phase margin, OTRA 3, worst code
     - >= 55 deg
     - 80.9 deg
     - ff_hot
     - extracted
     - make test, 243d6f6
   * - THD, 200 mVpp at vbp at f0, code 15
     - <= -40 dB
     - -55.4 dB
     - ff_hot
     - extracted
     - make test, 243d6f6
   * - lowest OTRA output in the THD run
     - >= 0.45 V
     - 0.596 V
     - ss_cold
     - extracted
     - make test, 243d6f6
   * - highest OTRA output in the THD run
     - <= 1.35 V
     - 1.216 V
     - ff_hot
     - extracted
     - make test, 243d6f6
   * - lowest OTRA output, 10 mismatch samples
     - >= 0.45 V
     - 0.661 V
     - tt
     - extracted
     - make test, 243d6f6
   * - highest OTRA output, 10 mismatch samples
     - <= 1.35 V
     - 1.195 V
     - tt
     - extracted
     - make test, 243d6f6
   * - carrier over a tone one octave above, enabled at t = 0
     - >= 20 dB
     - 21.8 dB
     - ff_hot
     - extracted
     - make test, 243d6f6
   * - carrier at 40 us, error from final
     - <= 10% at tt
     - 5.9%
     - tt
     - extracted
     - make test, 243d6f6
   * - model against transistors on f0, worst code
     - <= 3%
     - 0.99%
     - ff_hot
     - model and extracted
     - sim model, 4e06b52
   * - model, share of 200 mismatch draws trimmable to 3% (stretch)
     - >= 99%
     - 100%
     - all three
     - model
     - sim model, 4e06b52
   * - output noise, 150 to 400 kHz, over the centre gain (stretch)
     - <= 60 uVrms at tt
     - 669 uVrms, unmet
     - tt
     - extracted
     - make test, 243d6f6
   * - f0 after trim, temperature ends
     - <= 3%
     - 1.60%
     - ss_cold
     - extracted
     - sim ac, ecbc8a5
   * - bandwidth, worst error from 25 kHz, temperature ends
     - <= 30%
     - 30.24%, unmet
     - ss_cold at 85 C
     - extracted
     - sim ac, ecbc8a5
   * - bandwidth, worst deviation from code 8, temperature ends
     - <= 10%
     - 2.44%
     - ff_hot
     - extracted
     - sim ac, ecbc8a5
   * - OTRA transresistance, worse position
     - >= 100 MOhm
     - 217.4 MOhm
     - ff_hot
     - extracted
     - sim otra, ecbc8a5
   * - OTRA supply current
     - <= 80 uA at tt
     - 79.8 uA
     - tt
     - extracted
     - sim otra, ecbc8a5
   * - OTRA outputs from 40 us with 150 mV put on C1 (stretch)
     - <= 20 mV
     - 15.2 mV
     - ss_cold
     - extracted
     - sim startup, ecbc8a5
   * - crossing: f0 after trim
     - <= 3%
     - 1.91%
     - ff_highrc_hot
     - extracted
     - make test, 243d6f6
   * - crossing: f0 rises with every code
     - yes
     - yes
     - both
     - extracted
     - make test, 243d6f6
   * - crossing: largest f0 step
     - <= 5%
     - 4.14%
     - ff_highrc_hot
     - extracted
     - make test, 243d6f6
   * - crossing: bandwidth, worst error from 25 kHz
     - <= 30%
     - 30.1%, unmet
     - ff_highrc_hot
     - extracted
     - make test, 243d6f6
   * - crossing: bandwidth, worst deviation from code 8
     - <= 10%
     - 0.77%
     - ff_highrc_hot
     - extracted
     - make test, 243d6f6
   * - crossing: supply current at 3 us, error from final
     - <= 5%
     - 0.41%
     - ff_highrc_hot
     - extracted
     - make test, 243d6f6
   * - crossing: OTRA outputs from 40 us
     - <= 20 mV
     - 1.19 mV
     - ff_highrc_hot
     - extracted
     - make test, 243d6f6
   * - crossing: phase margin, OTRA 1
     - >= 55 deg
     - 74.2 deg
     - ss_lowrc_cold
     - extracted
     - make test, 243d6f6
   * - crossing: phase margin, OTRA 2
     - >= 55 deg
     - 77.2 deg
     - ss_lowrc_cold
     - extracted
     - make test, 243d6f6
   * - crossing: phase margin, OTRA 3
     - >= 55 deg
     - 81.4 deg
     - ss_lowrc_cold
     - extracted
     - make test, 243d6f6
   * - crossing: THD
     - <= -40 dB
     - -54.7 dB
     - ss_lowrc_cold
     - extracted
     - make test, 243d6f6
   * - crossing: lowest OTRA output
     - >= 0.45 V
     - 0.596 V
     - ss_lowrc_cold
     - extracted
     - make test, 243d6f6
   * - crossing: highest OTRA output
     - <= 1.35 V
     - 1.215 V
     - ff_highrc_hot
     - extracted
     - make test, 243d6f6
   * - crossing: carrier over the tone an octave above
     - >= 20 dB
     - 21.2 dB
     - ss_lowrc_cold
     - extracted
     - make test, 243d6f6

Unmet rows
----------

The bandwidth misses its 30% row where high R and C meet 85 C and where low R and C meet -40 C: 30.1%
at ff_highrc_hot (make test, 243d6f6), 30.24% at ss_cold at 85 C and 30.13% at ff_hot at -40 C (sim
ac, ecbc8a5). The bandwidth there lies between 17.44 and 32.53 kHz against 17.5 to 32.5 kHz. The
passives alone span a bandwidth ratio of 1.835 between these ends, of the 1.857 that the row allows,
and the design notes give the analysis. Both rows stay open in ``signoff/pending``.

The input-referred noise over 150 to 400 kHz is 669 uVrms at tt against the 60 uVrms stretch row
(noise, tt, make test on commit 243d6f6). It is a .noise estimate. The OTRA's bias sinks and mirrors
give most of it and the resistors 63 uVrms.

Model
-----

The Python model of the filter (``model/paltra_model.py``) takes its parameters from block
simulations at the same corner: the unit resistors and capacitors, the trim bank at every code and the
extracted OTRA in its three positions. The model bench compares it with the transistors at all 16
codes (model, ``make datasheet`` on commit 4e06b52):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - model against transistors on f0, worst code
     - 0.70%
     - 0.52%
     - 0.99%
   * - draws of 200 that trim within 3% of 250 kHz
     - 100%
     - 100%
     - 100%
   * - worst trimmed f0 error over the draws
     - 2.06%
     - 2.02%
     - 2.08%
   * - input noise over 150 to 400 kHz at code 8, estimate
     - 666 uVrms
     - 699 uVrms
     - 628 uVrms

The draws move each resistor string by the kit's Pelgrom coefficients (0.91% a unit for the 0.69 um
unit, 0.19 to 0.45% for the 1.41 um units) and each MIM unit likewise, and take the bank and the
OTRAs from 30 fixed-seed mismatch samples of their own block benches. The model's noise estimate
counts the resistors' thermal noise and each OTRA's input current noise. It stands beside the noise
bench's ``.noise`` figure of 669 uVrms at tt (noise, make test on commit 243d6f6), which also counts
the bias block, the switches and the fixture.

Mismatch sweep on transistors
   ``make mismatch`` runs the ac bench at tt with 200 fixed-seed mismatch samples on the extracted
   OTRA. Of its 200 samples none failed, every one rose with every code, and every
   one trimmed within 3% of 250 kHz: the worst trimmed f0 error is 2.02% (sample 68, code 8) and the
   worst step 4.42% (sample 153). The run is the command of ``make mismatch``, started on commit
   08601a9 before the target was written; the circuits and the ac bench are unchanged since. The
   model's draws give the same picture: 100% within 3% and a worst trimmed error of 2.06% at tt.
