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
   to vbp is 6.65317 to 6.72075 dB over the codes (ac, tt). vbp drives the next stage, and every figure holds
   with 10 pF in parallel with 100 kOhm to vcm on it, and with that load only. A heavier load narrows the
   band and fails the 30% bandwidth row at ff_highrc_hot, and a lighter one widens it. vlp carries
   2 pF. With 200 mVpp at vbp every OTRA output stays between 0.596587 and 1.22099 V and the THD is
   -52.1557 dB or better at every corner (thd), so 200 mVpp at vbp is the signal level that this
   datasheet covers.

Power-down and wake-up
   Drive pd high to put PALTRA to sleep. The bias block cuts every OTRA branch, and switches hold the
   two integrating capacitors discharged. The supply current is then 0.00158944 uA at ff_hot
   (sleep). Drive pd low to enable the filter. An internal release timer raises ``ready`` 1.77053 to 2.3972 us
   after enable over process, MIM, supply and temperature (``make release``, commit fc37893), which
   opens the discharge switches so the resonator starts from rest. In 55 of those 81 combinations the
   sink bias line of the low-pass OTRA is still settling when ``ready`` rises (see Unmet rows); the
   output rows below hold with it. ``ready`` is not a pin.

   Allow 3 us after pd falls before you count on the bias and 40 us before you count on the output.
   At 3 us the supply current is within 0.44017% of its final value at every corner,
   from 40 us on every OTRA output stays within 2.39757 mV of its final value, and at 40 us
   the carrier is within 5.80535% of its final amplitude at tt (startup and carrier).
   Every start-up figure was run with the code already set, so set the code before you enable the
   filter.

   While the bias comes up, the supply current peaks at most 1.26509 times its awake value
   at tt, ss_cold and ff_hot and 1.25992 times at the crossing corners
   (startup, 20 ns averages). Each OTRA pulls its bias line down with a start-up boost until a
   replica of its sources carries 25 to 57% of its final current, and a second latch feeds its sink
   bias line until a replica sink carries a tenth of a source unit. If the supply ramps up over 10 us
   with pd held low and the filter is then enabled, the peak is at most 1.00208 times the awake current
   and the outputs settle within 4.25337 mV from 40 us on (startup_ramp).

Trim
   Drive code0 to code3 with static CMOS levels, 0 or vdd. The testbench drives them through 1 kOhm.
   f0 rises with every code step, by at most 4.14161% a step (4.21206% in the worst of 30
   mismatch samples), and spans 183.394 to 325.647 kHz at tt. The bandwidth moves by at most
   6.1382% from its code-8 value over the codes at tt, ss_cold and ff_hot, so you trim f0 alone.

   To pick the code, measure f0 at each of the 16 codes and keep the code whose f0 lies nearest to
   250 kHz. The code holds f0 within 3% only near the supply and temperature at which you pick it. f0 at
   a fixed code falls as the temperature rises, and a code picked at 1.8 V and 27 C fails the 3% window
   at the temperature ends, so pick the code at the temperature of use. The benches take f0 as the
   geometric mean of the two -3 dB edges of vbp/vin. Because the largest step is about 4.1%, the
   nearest code lands within about 2.1% of 250 kHz wherever 250 kHz lies inside the span. The trimmed code is 8 at tt, 13 at ss_cold, 2 at ff_hot, 0 at ss_lowrc_cold and 15 at
   ff_highrc_hot (ac), so the crossings use the whole range of the bank.

Supply to output
   The transfer from vdd to vbp was run at the trimmed code and at that code's f0 (supply). Only vdd
   carries the ac signal. vcm, the ibias source and the code levels stay at their DC values, vin is
   held at vcm through 1 kOhm, and vbp carries its 10 pF and 100 kOhm load.

   .. list-table::
      :header-rows: 1

      * - Corner
        - vdd to vbp
      * - tt
        - -33.5378 dB
      * - ss_cold
        - -34.2299 dB
      * - ff_hot
        - -35.7114 dB
      * - ss_lowrc_cold
        - -46.6458 dB
      * - ff_highrc_hot
        - -28.2969 dB

   The plot below gives the transfer from 10 kHz to 10 MHz at tt, ss_cold and ff_hot (supply, make
   test on commit fc37893; ``make supply-plot`` redraws it). Keep the ripple on vdd near 250 kHz well below the carrier at
   vin. A vcm that follows vdd, or code levels taken from a rippling supply, change this transfer and
   were not run.

   .. image:: paltra_supply.png

Plots
-----

The first four plots and the supply plot above were drawn by ``doc/plots.py`` and
``doc/supply_plot.py`` from the run folders of ``make test`` on commit fc37893 (revision 2 of the
OTRA, extracted). ``make datasheet`` runs the same benches and redraws them.

f0 and bandwidth at every code and corner, with the trimmed code circled (ac, make test on commit fc37893).
The dashed lines are 250 kHz and 25 kHz, and the dotted lines are 25 kHz +/-30%.

.. image:: paltra_f0_bw.png

The band-pass response vbp/vin at codes 0, 8 and 15 at tt, on transistors (solid) and in the model
(dashed) (model, tt, make test on commit fc37893).

.. image:: paltra_response.png

f0 at every code on transistors and in the model, and the model's error (model, make test on commit fc37893).

.. image:: paltra_model_f0.png

Start-up from power-down at tt with code 8 and no signal: the supply current, both outputs and the
internal ``ready`` (startup, tt, make test on commit fc37893). The dotted lines mark 3 us and 40 us.

.. image:: paltra_startup.png

The drawn OTRA, 77.59 by 62.52 um, with its common-centroid input stage in isolated p-wells at the
bottom and the output source at the top (``make pictures``).

.. image:: paltra_otra_layout.png

Performance
-----------

The rows below are the specification's rows and the rows that the project adds, each with its worst
figure over the corners that it runs at and where that figure falls. ``paltra`` rows run at tt,
ss_cold and ff_hot unless the limit names a corner, ``crossings`` rows at ss_lowrc_cold and
ff_highrc_hot, ``otra`` on the drawn cell alone and ``otra_dc`` on the OTRA schematic at all five
corners. The temperature-end rows also run ss_cold and ff_hot at -40 and 85 C, and the ac rows of
``crossings`` also run ss_lowrc_cold at 1.98 V and ff_highrc_hot at 1.62 V. Every figure is the
``signoff run`` of ``make test`` on commit fc37893, with the extracted OTRA in all three positions
and the other blocks as schematics. The status reads "on the schematic" because the filter's top
level is a netlist; the OTRA inside it is the extracted cell in every row but ``otra_dc``.

.. list-table:: ``paltra``
   :header-rows: 1
   :widths: 44 12 10 6 14 14

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - f0 after trim to the best code, error from 250 kHz
     - at most 3
     - 1.9128
     - %
     - ss_cold
     - met on the schematic
   * - f0 after trim, with mismatch
     - at most 3
     - 1.1915
     - %
     - tt sample 11
     - met on the schematic
   * - f0 rises with every code step (1 = yes)
     - at least 1
     - 1
     -
     - tt
     - met on the schematic
   * - f0 rises with every code step, with mismatch
     - at least 1
     - 1
     -
     - tt sample 1
     - met on the schematic
   * - largest f0 step between adjacent codes
     - at most 5
     - 4.1416
     - %
     - tt
     - met on the schematic
   * - largest f0 step between adjacent codes, with mismatch
     - at most 5
     - 4.2121
     - %
     - tt sample 18
     - met on the schematic
   * - f0 at code 0, typical
     - at most 205
     - 183.39
     - kHz
     - tt
     - met on the schematic
   * - f0 at code 15, typical
     - at least 305
     - 325.65
     - kHz
     - tt
     - met on the schematic
   * - worst -3 dB bandwidth over codes, error from 25 kHz
     - at most 30
     - 22.986
     - %
     - ss_cold
     - met on the schematic
   * - worst -3 dB bandwidth over codes, deviation from the code-8 value
     - at most 10
     - 6.1382
     - %
     - ff_hot
     - met on the schematic
   * - supply current 3 us after enable, error from its final value
     - at most 5
     - 0.44017
     - %
     - ss_cold
     - met on the schematic
   * - worst OTRA output deviation from its 100 us value, from 40 us on
     - at most 20
     - 2.338
     - mV
     - ff_hot
     - met on the schematic
   * - supply current awake, bench sources excluded
     - at most 300
     - 243.57
     - uA
     - tt
     - met on the schematic
   * - supply current in power-down, bench sources excluded
     - at most 1
     - 0.0015894
     - uA
     - ff_hot
     - met on the schematic
   * - phase margin of OTRA 1 (band-pass) in its filter position
     - at least 55
     - 89.272
     - deg
     - ff_hot
     - met on the schematic
   * - phase margin of OTRA 2 (low-pass) in its filter position
     - at least 55
     - 80.765
     - deg
     - tt
     - met on the schematic
   * - phase margin of OTRA 3 (summer), worst code
     - at least 55
     - 80.308
     - deg
     - ff_hot
     - met on the schematic
   * - THD of the band-pass output, 200 mVpp at f0
     - at most -40
     - -52.156
     - dB
     - ff_hot
     - met on the schematic
   * - lowest OTRA output voltage in the THD run
     - at least 0.45
     - 0.59709
     - V
     - ss_cold
     - met on the schematic
   * - highest OTRA output voltage in the THD run
     - at most 1.35
     - 1.221
     - V
     - ff_hot
     - met on the schematic
   * - lowest OTRA output voltage in the THD run, with mismatch
     - at least 0.45
     - 0.66586
     - V
     - tt sample 4
     - met on the schematic
   * - highest OTRA output voltage in the THD run, with mismatch
     - at most 1.35
     - 1.1557
     - V
     - tt sample 5
     - met on the schematic
   * - carrier over a tone one octave above it, at the band-pass output, enabled at t = 0
     - at least 20
     - 22.003
     - dB
     - ff_hot
     - met on the schematic
   * - carrier amplitude at 40 us after enable, error from its final value
     - at most 10
     - 5.8053
     - %
     - tt
     - met on the schematic
   * - model against transistors on f0, worst code
     - at most 3
     - 0.74098
     - %
     - ff_hot
     - met on the schematic
   * - model, share of 200 mismatch draws trimmable to within 3%
     - at least 99
     - 100
     - %
     - tt
     - met on the schematic (stretch)
   * - output noise 150 to 400 kHz over centre gain
     - at most 60
     - 386.11
     - uV
     - tt
     - missed on the schematic (stretch)
   * - f0 after trim, passive corner against either temperature end
     - at most 3
     - 1.9128
     - %
     - ss_cold temp=-40
     - met on the schematic
   * - worst bandwidth error from 25 kHz, passive corner against either temperature end
     - at most 30
     - 27.713
     - %
     - ss_cold temp=85
     - met on the schematic
   * - worst bandwidth deviation from code 8, passive corner against either temperature end
     - at most 10
     - 6.1382
     - %
     - ff_hot temp=85
     - met on the schematic
   * - codes of the ac sweep whose operating point needed ngspice's transient fallback or missed its check
     - at most 0
     - 0
     -
     - tt
     - met on the schematic
   * - codes of the ac sweep whose operating point needed help, with mismatch
     - at most 0
     - 0
     -
     - tt sample 1
     - met on the schematic
   * - codes of the ac sweep whose operating point needed help, passive corner against either temperature end
     - at most 0
     - 0
     -
     - ss_cold temp=-40
     - met on the schematic
   * - operating points of the carrier bench's sweep and transient that needed help
     - at most 0
     - 0
     -
     - tt
     - met on the schematic
   * - DC transresistance of the OTRA in its worse position
     - at least 100
     - 293.66
     - MOhm
     - ss_cold
     - met
   * - supply current of one OTRA
     - at most 80
     - 79.374
     - uA
     - ff_hot
     - met
   * - input level against supply at 250 kHz, integrator position, worse input
     - at most 0.3
     - 0.26125
     - %
     - ss_cold
     - met
   * - lag of the p-path gain alpha at 250 kHz, integrator position
     - at most 1.5
     - 1.3952
     - ns
     - ss_cold
     - met
   * - lag that the next stage's 10 pF and 100 kOhm leave on the integrator position at 250 kHz, after the lead of Rz1
     - at most 1
     - 0.52313
     - ns
     - ff_hot
     - met
   * - sigma of the p-path gain over 30 OTRA mismatch samples, worst position, in percent of the mean
     - at most 1.5
     - 0.7384
     - %
     - tt
     - met on the schematic
   * - transfer from vdd to vbp at the trimmed code's f0
     - at most -30
     - -33.538
     - dB
     - tt
     - met on the schematic
   * - peak supply current after enable over the awake current, from 20 ns averages
     - at most 2
     - 1.2651
     -
     - ff_hot
     - met on the schematic
   * - peak supply current over a 10 us supply ramp with pd low, over the awake current, from 20 ns averages
     - at most 2
     - 1.0021
     -
     - ss_cold
     - met on the schematic
   * - worst OTRA output deviation from its 100 us value, from 40 us on, after a 10 us supply ramp with pd low
     - at most 20
     - 4.2534
     - mV
     - tt
     - met on the schematic
   * - worst OTRA output deviation from 40 us on, with 150 mV put on C1 just after release
     - at most 20
     - 15.727
     - mV
     - ss_cold
     - met on the schematic (stretch)
   * - output noise 150 to 400 kHz over centre gain, revision budget
     - at most 200
     - 386.11
     - uV
     - tt
     - missed on the schematic

.. list-table:: ``crossings``
   :header-rows: 1
   :widths: 44 12 10 6 14 14

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - f0 after trim to the best code, error from 250 kHz
     - at most 3
     - 1.9031
     - %
     - ff_highrc_hot
     - met on the schematic
   * - f0 rises with every code step (1 = yes)
     - at least 1
     - 1
     -
     - ss_lowrc_cold
     - met on the schematic
   * - largest f0 step between adjacent codes
     - at most 5
     - 4.1449
     - %
     - ff_highrc_hot
     - met on the schematic
   * - worst -3 dB bandwidth over codes, error from 25 kHz
     - at most 30
     - 28.401
     - %
     - ff_highrc_hot
     - met on the schematic
   * - worst -3 dB bandwidth over codes, deviation from the code-8 value
     - at most 10
     - 4.5197
     - %
     - ss_lowrc_cold
     - met on the schematic
   * - f0 after trim to the best code, error from 250 kHz, ss_lowrc_cold at 1.98 V
     - at most 3
     - 0.78992
     - %
     - ss_lowrc_cold vdd=1.98
     - met on the schematic
   * - f0 rises with every code step (1 = yes), ss_lowrc_cold at 1.98 V
     - at least 1
     - 1
     -
     - ss_lowrc_cold vdd=1.98
     - met on the schematic
   * - largest f0 step between adjacent codes, ss_lowrc_cold at 1.98 V
     - at most 5
     - 4.1404
     - %
     - ss_lowrc_cold vdd=1.98
     - met on the schematic
   * - worst -3 dB bandwidth over codes, error from 25 kHz, ss_lowrc_cold at 1.98 V
     - at most 30
     - 28.613
     - %
     - ss_lowrc_cold vdd=1.98
     - met on the schematic
   * - worst -3 dB bandwidth over codes, deviation from the code-8 value, ss_lowrc_cold at 1.98 V
     - at most 10
     - 2.5399
     - %
     - ss_lowrc_cold vdd=1.98
     - met on the schematic
   * - codes of the ac sweep whose operating point needed help, ss_lowrc_cold at 1.98 V
     - at most 0
     - 0
     -
     - ss_lowrc_cold vdd=1.98
     - met on the schematic
   * - f0 after trim to the best code, error from 250 kHz, ff_highrc_hot at 1.62 V
     - at most 3
     - 2.0729
     - %
     - ff_highrc_hot vdd=1.62
     - met on the schematic
   * - f0 rises with every code step (1 = yes), ff_highrc_hot at 1.62 V
     - at least 1
     - 1
     -
     - ff_highrc_hot vdd=1.62
     - met on the schematic
   * - largest f0 step between adjacent codes, ff_highrc_hot at 1.62 V
     - at most 5
     - 4.1401
     - %
     - ff_highrc_hot vdd=1.62
     - met on the schematic
   * - worst -3 dB bandwidth over codes, error from 25 kHz, ff_highrc_hot at 1.62 V
     - at most 30
     - 28.638
     - %
     - ff_highrc_hot vdd=1.62
     - met on the schematic
   * - worst -3 dB bandwidth over codes, deviation from the code-8 value, ff_highrc_hot at 1.62 V
     - at most 10
     - 1.4772
     - %
     - ff_highrc_hot vdd=1.62
     - met on the schematic
   * - codes of the ac sweep whose operating point needed help, ff_highrc_hot at 1.62 V
     - at most 0
     - 0
     -
     - ff_highrc_hot vdd=1.62
     - met on the schematic
   * - codes of the ac sweep whose operating point needed ngspice's transient fallback or missed its check
     - at most 0
     - 0
     -
     - ss_lowrc_cold
     - met on the schematic
   * - operating points of the carrier bench's sweep and transient that needed help
     - at most 0
     - 0
     -
     - ss_lowrc_cold
     - met on the schematic
   * - peak supply current after enable over the awake current, from 20 ns averages
     - at most 2
     - 1.2599
     -
     - ss_lowrc_cold
     - met on the schematic
   * - supply current 3 us after enable, error from its final value
     - at most 5
     - 0.42022
     - %
     - ff_highrc_hot
     - met on the schematic
   * - worst OTRA output deviation from its 100 us value, from 40 us on
     - at most 20
     - 2.3976
     - mV
     - ff_highrc_hot
     - met on the schematic
   * - phase margin of OTRA 1 in its filter position
     - at least 55
     - 89.846
     - deg
     - ss_lowrc_cold
     - met on the schematic
   * - phase margin of OTRA 2 in its filter position
     - at least 55
     - 79.493
     - deg
     - ss_lowrc_cold
     - met on the schematic
   * - phase margin of OTRA 3, worst code
     - at least 55
     - 79.64
     - deg
     - ss_lowrc_cold
     - met on the schematic
   * - THD of the band-pass output, 200 mVpp at f0
     - at most -40
     - -53.211
     - dB
     - ss_lowrc_cold
     - met on the schematic
   * - lowest OTRA output voltage in the THD run
     - at least 0.45
     - 0.59659
     - V
     - ss_lowrc_cold
     - met on the schematic
   * - highest OTRA output voltage in the THD run
     - at most 1.35
     - 1.2199
     - V
     - ff_highrc_hot
     - met on the schematic
   * - carrier over a tone one octave above it, at the band-pass output, enabled at t = 0
     - at least 20
     - 21.358
     - dB
     - ss_lowrc_cold
     - met on the schematic
   * - transfer from vdd to vbp at the trimmed code's f0
     - at most -30
     - -28.297
     - dB
     - ff_highrc_hot
     - missed on the schematic

.. list-table:: ``otra``
   :header-rows: 1
   :widths: 44 12 10 6 14 14

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - phase margin of the drawn OTRA in the summer position, extracted
     - at least 55
     - 71.57
     - deg
     - ff_hot
     - met

.. list-table:: ``otra_dc``
   :header-rows: 1
   :widths: 44 12 10 6 14 14

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - worst vds - vdsat over the OTRA's signal-path devices, both positions
     - at least 50
     - 78.065
     - mV
     - ff_hot
     - met on the schematic
   * - current of the vcm reference device, which sets the conveyor's common gate
     - at least 0.9, at most 1.1
     - 1.0397
     - uA
     - ff_hot
     - met on the schematic

Unmet rows
----------

The transfer from vdd to vbp misses its -30 dB row at ff_highrc_hot (-28.2969 dB). The other four
corners meet it. The design review traces the miss to two paths that cancel at one end of the
corners and add at the other: an imbalance of vdd-following capacitance between the two inputs of
each OTRA and the band narrowed by the load on vbp. The otra bench prints the integrator's equivalent
input current per volt of vdd so that the two can be separated, and the miss stays open in
``signoff/pending``.

The input-referred noise over 150 to 400 kHz is 386.107 uVrms at tt against the project's 200 uVrms
and the specification's 60 uVrms stretch row. The current-differencing mirror, the class-A input
sources and the sinks of the conveyor give most of it, and the noise bench prints each group's share.

The release timer raises ``ready`` before the low-pass OTRA's sink bias line has settled in 55 of the
81 combinations of ``make release``, by up to 0.39333 us at ss_low, 27 C and 1.62 V against the row's
0.1 us margin (``make release``, commit fc37893). The start-up and output rows above hold with that
release.

The bandwidth meets its 30% row at every corner, at both temperature ends and at both supply ends
of the crossings. Its narrowest end is ff_highrc_hot at 1.62 V (28.6376%) and its widest ss_lowrc_cold
at 1.98 V (28.6132%) (ac, ``make test`` on commit fc37893). Three aims of that work
are not met and are listed in ``signoff/pending``: a flat bandwidth over the codes with ideal OTRAs,
the OTRAs' own lag balanced between the cold and hot ends, and the mismatch spread of the bandwidth
halved.

Model
-----

The Python model of the filter (``model/paltra_model.py``) takes its parameters from block
simulations at the same corner: the unit resistors and capacitors, the trim bank at every code and the
extracted OTRA in its three positions. The model bench compares it with the transistors at all 16
codes (model, ``make test`` on commit fc37893):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - model against transistors on f0, worst code
     - 0.507955%
     - 0.439891%
     - 0.740975%
   * - draws of 200 that trim within 3% of 250 kHz
     - 100%
     - 100%
     - 100%
   * - input noise over 150 to 400 kHz at code 8, estimate
     - 438.245 uVrms
     - 421.076 uVrms
     - 437.32 uVrms

The draws move each resistor string by the kit's Pelgrom coefficients (0.91% a unit for the 0.69 um
unit, 0.19 to 0.45% for the 1.41 um units) and each MIM unit likewise, and take the bank and the
OTRAs from 30 fixed-seed mismatch samples of their own block benches. The OTRA samples give a sigma
of 0.7384% on the p-path gain alpha at tt. The model's noise estimate counts the
resistors' thermal noise and each OTRA's input current noise. It stands beside the noise bench's
``.noise`` figure of 386.107 uVrms at tt, which also counts the bias block, the switches and the
fixture.

Mismatch sweep on transistors
   ``make mismatch`` ran the ac bench at tt with 200 fixed-seed mismatch samples on commit 08601a9,
   with revision 1 of the OTRA. Of its 200 samples none failed, every one rose with every code, and
   every one trimmed within 3% of 250 kHz: the worst trimmed f0 error was 2.02% (sample 68, code 8)
   and the worst step 4.42% (sample 153). It has not been run on revision 2.
