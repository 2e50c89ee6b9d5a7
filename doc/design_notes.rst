PALTRA design notes
===================

PALTRA is an OTRA shadow filter in its low-pass-controlled band-pass form. OTRA 1 integrates into the
band-pass output ``vbp``, OTRA 2 into the low-pass output ``vlp``, and OTRA 3 sums the input with
``vlp`` scaled by the trim bank R1. Because the bank sets A, f0 and Q move together with sqrt(1 + A)
and the bandwidth stays where Rq and C1 put it. These notes record where the circuit differs from the
published one, and every design failure met on the way with its cause and its fix.

Published sources
-----------------

The OTRA cell follows K. N. Salama and A. M. Soliman, "CMOS operational transresistance amplifier for
analog signal processing" (Microelectronics Journal, 1999), as described in A. Harsh, "Implementation
of Various Filters Using OTRA" (Chapter 2). The filter is the LP-controlled band-pass shadow filter of
the same work (Chapters 5.3 and 5.4). The compensation by a capacitor in the feedback admittance
follows V. Bhatt, P. Benjwal and M. Joshi, "OTRA Based Second Order Universal Filter and its
optimization like Butterworth, Chebyshev and Bessel" (Section III).

Changes from the published circuit
----------------------------------

Single supply
   The published cell runs from +/-1.5 V with its inputs at ground. PALTRA runs from one 1.62 to
   1.98 V supply, so every input sits at the pin ``vcm`` (vdd/2 from the testbench) and every device
   was resized for about 0.8 V of headroom on each side.

Folded input stage
   An NMOS conveyor with its sources at 0.81 V and a PMOS current source above it leaves no room at
   ss_cold. The input devices drive PMOS fold devices instead, and an NMOS current-differencing mirror
   takes the difference. The input devices run in weak inversion for the lowest input resistance
   (6.5 kOhm at tt, otra, commit ad1825a), and a class-A sink on each input gives 6 uA of signal room.

vcm reference and isolated wells
   The common gate of the conveyor is set by a diode-connected reference device whose source is
   ``vcm``, so both inputs follow ``vcm`` and not a fixed voltage. The input devices and the reference
   device sit in their own isolated p-wells with each body tied to its source, which removes about
   0.18 V of body effect at vcm.

Compensation pin
   The high-impedance node is brought out to ``comp``, so the one cell takes a different MIM capacitor
   in each position. In the integrators the Miller capacitor (2 pF) is counted as part of C1 and C2.
   In the summer it is 0.3 pF, and its lag in the A path is cancelled by the MIM capacitor Ca across Ra.

Lead resistor on C1
   OTRA 1's Miller capacitor Cc1 reaches ``comp1`` through Rz1, 7.5 kOhm of 1.41 um res_high_po, so
   the part of C1 that it carries has a zero near 10 MHz. Its lead at 250 kHz cancels the lag that the
   next stage's 10 pF || 100 kOhm load and the OTRA add at the narrow end of the bandwidth window,
   where high R and C meet 85 C. Because Rz1 and Cc1 are both passives, the lead grows with the same
   corner that narrows the band, and it is smallest at the wide end, where low R and C meet -40 C and
   the band needs the lag. The cell keeps ``comp`` as its only compensation pin, and OTRA 2 and the
   summer keep their capacitors on it. The otra bench measures what the load leaves after that lead:
   the integrator position with Rz1 and 10 pF || 100 kOhm on its output against the same position
   with Cc alone and the fixture's light load. It gives -1.4327 ns at ss_cold, -0.43982 ns at tt and
   0.523133 ns at ff_hot (otra, ``make test`` on commit b9b1e58), a net lead where it is negative, and
   its spread over the three corners is 1.96 ns. The fifth review's deck gave the load alone as 2.18,
   2.49 and 2.84 ns of lag at ss -40 C 1.62 V, tt and ff 85 C 1.98 V, before Rz1.

Input-resistance cancellation
   The conveyor's input resistance (5.5 to 7.0 kOhm over the corners, otra on the drawn cell, commit
   431bd2b) sits in series with every integrator input. Rather than lowering it with a local loop, which
   would have to stay stable with 12 pF on the integrator inputs and 0.3 pF on the summing node in one
   drawn cell, PALTRA cancels it completely and independently of the code. Each integrator's two inputs
   carry the same conductance (Rx1 from p1 to ``vcm`` and Rx2 from n2 to ``vcm``), so the input
   resistance scales both inputs alike and drops out of the loop. The capacitance left unbalanced
   between the two inputs then makes a lead through the input resistance that follows it over process
   and temperature. On OTRA 1 the p input carries about 3.0 pF less than the n input, which cancels the
   part of the summer lag that the input resistance adds (18 ns at tt). On OTRA 2 the p input carries
   about 6.4 pF less, which cancels the lag of the input resistance against each Miller capacitor and the
   OTRAs' own lag in the loop. 2.8 pF of that lead is MIM on the n inputs, 0.2 pF units (9.85 by
   9.85 um), 3 on n1 and 11 on n2. The bank ties every string's far end to ``vcm`` when it is off, so the
   summing node carries the same conductance at every code and one Ca (136 fF across Ra) cancels the summer lag at
   every code. A 16 fF MIM across Rc cancels the body lag of Rb and Rc.

Power-down clamps
   Every branch of the OTRA is cut in power-down. The bias block steers the 1 uA reference to vss and
   cuts its mirror outputs, small clamps hold each gate at the rail that turns its device off, and the
   common gate is pulled to ``vcm`` so that no body diode of the isolated wells conducts.

Resistor widths
   The kit's res_high_po body width follows the poly critical dimension, which the transistor corner
   files set (5.5 nm wider at ss, 5.5 nm narrower at ff). A 0.69 um resistor is 1.6% low at ss and 1.6%
   high at ff whatever its own resistor corner, 1.41 um halves that and 2.85 um quarters it (one
   resistor at typical passives and 27 C, on commit 2db84e7). The resistors whose absolute value sets
   f0b and the bandwidth (Rb, Rc, Ra, Rq and the balance resistors Rx1 and Rx2) are 1.41 um wide. Rin,
   R2 and the bank share one 0.69 um unit, so R2 G1(code) and R2/Rin are unit counts and the width
   shift cancels in them. Rq at 2.85 um was tried and dropped, because its body RC tilts the bandwidth
   down with code (see the design failures).

Impedance levels
   The integrating capacitors are 12.3 pF each (eight 1.27 pF MIM units plus the 2 pF Miller
   capacitor). Rin is 100.1 kOhm (16 units) and R2 50.1 kOhm (8 units) of the bank's 6.26 kOhm unit. Ra
   is 126.9 kOhm (24 units), Rq 566 kOhm (25 units), Rb and Rc 70.3 kOhm (13 units each) of 1.41 um
   res_high_po, all nominal at tt. The centre gain is 2.17 to 2.19 over the codes (ac, tt, commit
   6ef0cfd). Resistor bodies take 0.0088 mm2 and MIM 0.020 mm2.

Four-segment trim bank
   With f0 squared linear in code, a binary bank cannot span the 1.75 to 1 that the crossings need with
   no step above 4.2%. Code 3 and code 2 select one of four segments, each with its own fixed offset
   and its own pair of weights for code 0 and code 1, so f0 climbs in near-equal ratios. Inside a
   segment the code 1 weight is (s + 1) times the code 0 weight rather than twice it, which brings the
   worst ideal step from 4.12% to 4.04%. There are 11 switched branches and 295 units of 6.26 kOhm.
   f0 runs from 183.5 to 325.6 kHz at tt (ratio 1.775) with a largest step of 4.14% (ac, tt, commit
   6ef0cfd), 4.37% in the worst of 30 mismatch samples (make test, commit 243d6f6).

Bank switches
   Every string stays on the summing node. A branch that is on ties its far end to ``vlp`` through an
   NMOS whose well sits at ``vlp``, and a branch that is off ties it to ``vcm`` through an equal NMOS
   whose well sits at ``vcm``. The switches then sit where the swing is small, the summing node's
   conductance and OTRA 3's loop are the same at every code, and the well of an open switch couples
   nothing into the summing node. Each switch NMOS is 320 um times its share of the branch (0.5% of
   the branch at ss_cold), so every branch keeps its ratio. A PMOS of half the width keeps an on switch
   closed if ``vlp`` rises toward vdd at start-up. The wells' capacitance to the deep n-well stands as
   an estimated 250 fF on ``vlp`` and on ``vcm`` in the top level until the bank is drawn.

Release timer
   The bias block's ``ready`` comes from a 1.64 pF MIM ramp that a PMOS copy of the exact 1 uA reference
   charges up from vss. A matched NMOS detector (0.42/8 um) against a second 1 uA copy trips when the ramp
   reaches the gate voltage that the detector needs for 1 uA, about 0.94 to 1.05 V. The delay follows C
   times that voltage, with no supply term, and the long detector holds its gate voltage within 1% over
   temperature. The discharge switches stay closed until ``ready`` so that the coupled resonator starts
   from rest.

Revision 2 of the OTRA
----------------------

The second revision keeps the Salama-Soliman structure, a current-conveyor input followed by a
common-source gain stage, and the folded input of revision 1. It changes the devices whose noise or
supply sensitivity reaches the virtual grounds, and the start-up boost. The figures below are the
``signoff run`` of ``make test`` on commit 7665ea6, with the extracted OTRA, unless another run is
named.

Degenerated short mirror
   Revision 1 had an undegenerated mirror of four 3.5/1 um fingers at 0.15 V of overdrive, whose
   flicker noise was 56% of the noise power. Revision 2 uses two 2/0.5 um fingers on each side over a
   20 kOhm res_high_po (0.14 V at 7 uA), so the resistors set the mirror ratio and the devices' flicker
   is divided by the degeneration. The devices stay short and the resistors stay small because every
   p-input signal passes through the mirror pole, and the drawn mirror node carries about 21 fF of
   wiring (see the design failures). The p path lags 1.29713, 1.38282 and 1.23904 ns at tt, ss_cold and
   ff_hot (otra).

Low-voltage cascodes
   The cascode bias ``ncas`` sits on a diode over a triode device of 0.52/16 um, which leaves room for
   the degeneration and for the mirror devices' drains. Its width splits the room between the sink
   cascode at ff_hot, where ``comp`` sits lowest, and the mirror devices at ss_cold. The bottom devices
   are 2 um wide so that their saturation voltage stays low. The worst margin over vdsat is
   78.0653 mV over the five corners (otra_dc, schematic).

Long sinks
   The input sinks went from 6/3 um to 0.5/16 um, about 0.48 V of overdrive at 1 uA a unit. Their gm
   and their noise current fall with it. They were 17% of the noise power in revision 1.

Fold cascode referenced to vcm
   In revision 1 a triode device from vdd set ``pstack``, so the input devices' drains followed vdd and
   their drain-induced barrier lowering moved the inputs with the supply. ``pstack`` now sits one
   input-device gate-source voltage above ``vcm`` (two source units into a diode-connected input unit
   whose source is ``vcm``), so the fold devices hold ``drainp`` and ``drainn`` at a fixed height above
   the inputs. The conveyor's input level moves 0.176783%, 0.253822% and 0.186739% of vdd at
   250 kHz at tt, ss_cold and ff_hot on the drawn cell (otra).

Balanced summer
   OTRA 3's p input sees Rp3 (6.8 kOhm res_high_po, the summing node's resistance to ``vcm``), so its
   bias noise and supply coupling are common mode.

Replica-latched start-up boost
   Revision 1 ended the boost when the sink bias woke. The sink bias follows the ib line through a
   second mirror, so the boost pulled the 12 pF ib line below its final level and the weak-inversion
   output source drew many times its awake current. The boost is now ended by the line itself. Four
   source units (``xtrip``) on ``ib`` pull ``trip`` up against a weak pull-down, and once they win, the
   inverter takes ``det`` low, which ends the boost and turns the pull-down off. The pull-down carries
   0.98 to 2.27 uA against the 4 uA of ``xtrip`` at final bias, so the boost ends when the line carries
   25 to 57% of its final current (the fifth review's reading), and the sources bring it the rest of
   the way. The latch draws no current awake, and ``xstrip`` rearms it in power-down. The peak supply current after enable is at
   most 1.2643 times the awake current at tt, ss_cold and ff_hot and 1.26007 at the
   crossing corners (startup, ``make test`` on commit b9b1e58), with the sink-bias latch.

Current
   The sources were cut from 14.5 to 14 uA and the fold from 7.5 to 7 uA, so that the added cascode
   bias fits. One OTRA draws 79.0909, 78.0519 and 79.3739 uA at tt, ss_cold and ff_hot (otra,
   ``make test`` on commit b9b1e58).

Noise
   The input noise at tt is 371.361 uVrms against the project's 200 uVrms (noise, tt, ``make test``
   on commit b9b1e58, extracted OTRA), from 669 uVrms in revision 1. On the schematic OTRA the bench
   groups the OTRAs' noise by function, at the input. The mirror with its cascodes and degeneration
   gives 262 uVrms, the sources 230.7, the sinks 111.8, the input devices 86.68, the bias lines 36.66,
   the output stage 5.122 and the fold devices 1.37, and the filter resistors 69.45, of 385.121 uVrms
   in all (noise, tt, ``--schematic``, commit 7379792, the circuit of commit 1b8e247). Record 1 of
   ``signoff/records/noise_budget_*.txt`` is the baseline of revision 2 as first committed
   (349.249 uVrms, commit efc6566, schematic OTRA). Records 2 and 3 hold two attempts on it, each with
   a patch that remakes it. Degenerating the mirror across 0.3 V brings the mirror group from 206.6 to
   141.3 uVrms and the total to 311.963 uVrms, but the mirror stack runs out of room at ss_cold and
   the p path lags 2.89392 ns. Degenerating the sources across 0.3 V brings the sources with their
   degeneration from 230.2 to 98.13 uVrms and the total to 276.649 uVrms, but starves them at
   ss_cold. The mirror (209 uVrms in that run) and the sinks (104.1 uVrms) then still keep the cell
   above 200 uVrms. The mirror's degeneration was later cut from 28 to 20 kOhm for the drawn cell's
   lag, which raised its share to 262 uVrms. The fifth design review estimates by hand, without a
   run, that a class-A cell of this kind bottoms out near 220 uVrms at 1.5 ns of p-path lag, and that
   a class-AB conveyor at 2 to 3 uA a side reaches 200 uVrms, because it needs none of the 14 uA of
   class-A room whose shot noise the sources carry. If you need the 200 uVrms row, that class-AB
   conveyor is the structure to build. The row stays listed in ``signoff/pending``.

Drawn OTRA
----------

``layout/paltra_otra.py`` draws the OTRA with klayout.db into ``build/gds/paltra_otra.gds`` (``make
layout``). Revision 2 with the sink-bias latch is 77.59 by 62.52 um (4851 um2, printed by ``make
layout``, commit b9b1e58), so three cells take 0.0146 mm2 against the 0.015 mm2 budget. Before the
latch it was 77.67 by 62.52 um (4856 um2, commit 7665ea6).
Revision 1 was 9336 um2, a third of it routing channels and a met3 spine beside the rows. In
revision 2 the met2 tracks of each band run over its own devices and the met3 columns sit over the
cell at the matching axis. The gate line ``ib`` has no track or column of its own. A met1 bar runs
over its poly along each PMOS row and met2 runs down both edges of the cell, so it crosses no signal
net, because it moves with vdd and would carry supply ripple into any net that it passes. From the bottom the cell holds the input wells, the two mirror resistors, the NMOS band with a
block of long devices, the PMOS band, the input sources and the output source.

Every matched group is centred on one vertical axis:

- The 7 + 7 input followers sit in nine isolated p-wells in the order N PP NN PP ref NN PP NN P. Every
  unit, ``xnref`` and ``xnpstack`` among them, is one finger with its source on the left, so no unit
  is flipped. The reference well shifts the centroids, so the end wells sit 3.70 um further out and
  both centroids land 0.085 um off the axis, at the same point. The wells share one deep n-well, split
  by n-well strips, with an n-well ring at vdd, and each well has a p-tap to its own source net.
- ``inp`` and ``inn`` run on mirrored met2 tracks in the order pd, pstack, vss, inp, vss, inn, vss,
  so a vss shield lies between the two inputs and between ``inp`` and ``pd``.
- Every device of 16 um length (the 14 sinks, their bias diode ``xnnbias``, the start-up pull-down
  and ``xnncasbot``) is a column of diffusion under one shared horizontal gate. The sinks are in the
  order pnpnpnn D pnpnppn about their diode, so both centroids fall on it.
- The mirror pair and its cascodes are in ABBA order, the fold pair in A BB A, and the degeneration
  resistors ``xrmirror`` and ``xrsink`` are two alike straight strips side by side.
- The bias diode ``xpbias`` sits on the axis between the mirrored halves of the input sources, and the
  reference pair between the two halves of the output source.
- Each group has dummies tied to its rail at its ends.

The schematic describes the devices as they are drawn, finger by finger, so a schematic run and an
extracted run select the same model bins. The extraction carries the isolated wells' capacitance to
the deep n-well at vdd, so no estimated load stands in for it at the top level.

OTRA share
----------

``make share`` runs the ac bench twice at each of five conditions with typical passives, once with the
OTRA schematic and once with an ideal OTRA (``benches/share/ideal_otra.spice``), and prints the ratio
of the two. The shift is the largest change of that ratio over the 16 codes from its value at tt
(``make share``, commit 243d6f6):

.. list-table::
   :header-rows: 1

   * - Condition
     - f0 share, codes 0 / 8 / 15
     - f0 shift
     - Bandwidth shift
   * - tt, 1.8 V, 27 C
     - 0.978 / 0.976 / 0.972
     - reference
     - reference
   * - ss, 1.8 V, 27 C
     - 0.979 / 0.976 / 0.972
     - +0.02%
     - -0.23%
   * - ff, 1.8 V, 27 C
     - 0.978 / 0.976 / 0.972
     - -0.02%
     - +0.24%
   * - tt, 1.8 V, -40 C
     - 0.980 / 0.977 / 0.973
     - +0.17%
     - +1.74%
   * - tt, 1.8 V, 85 C
     - 0.977 / 0.974 / 0.970
     - -0.18%
     - -2.00%

The OTRA's share of f0 is inside its 1% budget over process and temperature. Its share of the
bandwidth is inside 0.24% over process but moves by up to 2.0% with temperature, almost all of it at
code 15, which is the code slope that keeps the crossings 0.1 to 0.24% over the bandwidth row. On the
first cut the same run gave 0.43% for f0 and 0.82% for the bandwidth (``make share``, commit d0204a7),
where the bandwidth was not flat over the codes at any temperature.

``make share`` also runs tt with low R and C at -40 C and with high R and C at 85 C, the two
RC-temperature ends, and prints how far the ideal OTRA's bandwidth departs from its mean over the
codes. With Rz1 in the filter the OTRAs' bandwidth share at codes 0, 8 and 15 is 0.9980, 0.9979 and
0.9845 at the cold end and 0.9882, 0.9790 and 0.9555 at the hot end, and the ideal bandwidth departs
from its mean by up to 4.080% and 4.145% (``make share``, commit 60a659f). The ideal OTRA sees Rz1's
lead too, which rises with code to cancel the transistor OTRAs' lag, so that slope is no longer the
passives' alone.

Model of errors and noise
-------------------------

``model/paltra_model.py`` writes the filter as nodal equations on its eight signal nodes (n3, vsum,
p1, n1, vbp, p2, n2, vlp) at each frequency, with vcm as ground:

- each resistor string is a uniform RC line of its units to its body, so its body lag is in the
  equations (y11 = theta coth(theta) / R, y12 = -theta / sinh(theta) / R, theta^2 = s R C_body);
- the bank is its admittance into the summing node from ``vlp`` and its own admittance at that node,
  at each code;
- each OTRA is out = Z(s) (alpha(s) Ip - In), with Z(s) = Rm0 / ((1 + s/w1)(1 + s/w2)), a p-path gain
  alpha with its lag, and a two-by-two admittance matrix of its pins. The summer's p pin sits at vcm
  and still carries current, because the n pin's signal moves the conveyor's common gate.

With ideal OTRAs and no body capacitance the equations give the published result,
w0^2 = Gc (Gb + Ga G1 / G2) / (C1' C2'), a bandwidth of Gq / C1' and a centre gain of
(Rq / Ra)(R2 / Rin), where C1' and C2' include the Miller capacitors. ``tests/test_paltra_model.py``
holds the equations to that.

The command bench ``model`` (``benches/model.py``) takes every parameter from block simulations at its
corner, through the corner's header and the listed cells:

- ``benches/model/passives.sp``: each resistor unit at 1 Hz and its body capacitance, a second length
  of each width to split head from body, and each MIM unit at 250 kHz;
- ``benches/model/bank.sp``: the bank's two admittances at 250 kHz at all 16 codes;
- ``benches/model/otra.sp``: the extracted OTRA in its three positions with the product's compensation
  MIM and loads near the filter's (``otra_positions.spice``), Rm0 at 0.01 Hz, then Z, alpha and the
  pin matrix at 250 kHz from one injection into each pin, and the input current noise at the n pin
  from 150 to 400 kHz;
- ``benches/model/filter.sp``: the filter's response at all 16 codes on transistors, the figure that
  the model is held to. f0 and the bandwidth of both come from one Python measurement
  (``model/measure.py``), the geometric mean of the -3 dB edges as in the ac bench.

Mismatch
   Each resistor string moves by sigma_unit / sqrt(units). A unit's sigma combines its body,
   2.06e-2 / sqrt(w l), and its head, 6.3e-2 / sqrt(w) on the head's share of the unit; a MIM unit's is
   4.7e-3 / sqrt(w l). The command reads these Pelgrom coefficients from the kit's
   ``models_global.spice`` (sw_mm_sky130_fd_pr__res_high_po, sw_mm_sky130_fd_pr__res_generic_po_head,
   sw_mm_cmim). That gives 0.91% for the 0.69 um unit, 0.44 to 0.45% for the 1.41 um units of Ra,
   Rb, Rc and the balance strings, and 0.19% for the Rq unit (model, tt, commit 45ba697). The bank and
   the OTRAs take their mismatch from 30 fixed-seed samples of their own block decks with the kit's
   mismatch models switched on (seeds 1 to 30), and each draw picks one sample for the bank and one
   for each OTRA position. The OTRA's input offset from those samples is 1.35 to 1.89 mV (one sigma)
   over the positions and corners. An offset does not move f0 in the linear model, but the p-path
   gain, its lag and the pin admittances of the same samples do. The Miller capacitors and the wire
   estimates are taken at their nominal values. The 200 draws use a fixed seed (7).

Noise
   The estimate adds the thermal noise of every string (4kT/R), of the bank (4kT Re Y) and each OTRA's
   input current noise at its n pin, each through its own transfer to ``vbp``, integrates from 150 to
   400 kHz at code 8 and divides by the centre gain. It is an estimate: it leaves out the bias
   block, the switches and the test fixture, which the noise bench's ``.noise`` includes.

.. list-table:: Model against transistors (model bench, commit 45ba697)
   :header-rows: 1

   * - Corner
     - f0 error, worst code
     - trim yield, 200 draws
     - worst trimmed error
     - noise estimate
   * - tt
     - 0.70%
     - 100%
     - 2.06%
     - 666 uVrms (``.noise``: 669 uVrms)
   * - ss_cold
     - 0.52%
     - 100%
     - 2.02%
     - 699 uVrms
   * - ff_hot
     - 0.99%
     - 100%
     - 2.08%
     - 628 uVrms

The ``.noise`` figure is the noise bench's at tt (``make test``, commit 243d6f6); the noise bench runs
at tt only.

The transistors agree with the draws. The ac bench with 200 fixed-seed samples at tt (the command of
``make mismatch``, started on commit 08601a9, circuits unchanged since) trimmed every sample within
3%, with a worst trimmed error of 2.02% (sample 68) and a worst step of 4.42% (sample 153).

Schematic against extracted
---------------------------

The filter at tt with the OTRA schematic in all three positions (``signoff sim --schematic``, ac and stb,
commit 243d6f6) and with the extracted OTRA (``make test``, commit 243d6f6):

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - f0 at code 0 / 8 / 15
     - 183.51 / 249.64 / 325.74 kHz
     - 183.47 / 249.56 / 325.62 kHz
   * - bandwidth over the codes
     - 23.51 to 23.75 kHz (worst error 5.97%)
     - 23.40 to 23.52 kHz (worst error 6.42%)
   * - phase margin, OTRA 1 / 2 / 3
     - 78.6 / 79.9 / 86.8 degrees
     - 76.5 / 78.4 / 83.2 degrees

Design failures
---------------

Each entry gives what failed, its cause and its fix. The figures come from the named run: a
``signoff sim`` of the named bench and corner, or a make target, on the commit that is named.

Bias loop that never started
   The first OTRA sat at zero current after enable at tt. The fold cascode bias took its sink from
   ``nbias``, and ``nbias`` took its current through the fold cascode, so the two waited on each other.
   The cascode sink now has its own diode fed from ``ib`` (commit 3baa3fd).

Slow bias line
   The supply current missed its 3 us value because the ``ib`` line carries about 12 pF of PMOS gate
   and 2 uA slews it from vdd in about 6 us (both by hand calculation). A start-up boost now pulls
   ``ib`` down with about 30 uA
   until the sink bias wakes, and turns itself off in power-down (commit 3baa3fd).

Bench reference capacitance
   With 1 pF on ``ibias`` in the testbench, ``ready`` rose after 3 us (startup, tt, on
   the working tree before commit 3baa3fd). The architecture budgets at most
   0.5 pF on that node, so the fixture now models 0.2 pF (commit 3baa3fd).

Over-cancelled input lead
   Cx sized by hand from the small-signal input resistance (8.46 pF) over-cancelled the lead and narrowed the
   bandwidth with code, because the input resistance falls as the input devices carry signal. Cx was
   reduced to 6.45 pF, set from the ac bench at tt.

Base f0 low
   The 6.5 kOhm input resistance in series with Rc and Rb lowered the base f0 below its plan value. Rc was
   shortened to 61.1 kOhm and Rq rebuilt from 22 units so that f0 at code 0 lands at 188 kHz and the
   bandwidth near 24 kHz at tt (ac, tt, commit ad1825a).

Summer phase margin at ff_hot
   With Cc3 at 0.2 pF, OTRA 3 had 50.6 degrees of phase margin at code 0 and ff_hot (stb, commit
   3baa3fd), under the 55 degree row. Code 0 is the worst case because the open bank leaves all the
   summing-node current in the loop. Cc3 was raised to 0.3 pF, which gave 68.0 degrees (stb, ff_hot,
   commit c0196a5). The larger Cc3 lags the A path more, so Ca was raised from 0.07 to 0.12 pF to keep
   the bandwidth flat (ac, tt: bw_flat 4.0%, commit c0196a5).

Bandwidth at the passive crossing
   With low R and C at -40 C the worst bandwidth error reached 31.2% (ac, ff_hot at -40 C, commit
   c0196a5), over the 30% row, while high R and C at 85 C stayed at 26.4%. The bandwidth sat 1% above
   the middle of the two crossings. Rq was lengthened by 2%, which gave 28.6% and 27.9% (ac, commit
   ad1825a).

Bias mirror triode at ss_cold
   The simple mirror outputs fell into triode at ss_cold, where the OTRA's bias diode leaves them little
   room. The mirror now has a self-biased cascode whose gates sit about 0.14 V above the mirror
   gates (by hand calculation).

Release too early
   A timer threshold fixed to the supply let the whole MIM spread move ``ready``. The ramp was changed to
   fall vdd/3 at the exact reference current, so the delay followed C times vdd, and the MIM spread and the
   supply cancelled at the first three sign-off corners (commit 3baa3fd). Away from those pairings the
   delay scaled with vdd, which the next entries correct.

Switch too resistive
   A minimum-width discharge switch left charge on C1 at release. The reset switch is now a 10 um
   transmission gate, about 10.5 kOhm at ss_cold by hand calculation.

Bank feedthrough
   An open bank switch with its body at vss coupled the idle string into the summing node through its
   drain junction and moved f0 at the low codes. Body switching (well tied to the node when on,
   clamped when off) removed it.

f0 and bandwidth followed the MOS corner
   With typical passives at 27 C, ss moved f0 by +1.6% and the bandwidth by +1.5%, ff by -1.6% and
   -1.5% (ac, commit 061f657), and at ss with low R and C at -40 C the trim missed by 3.73%. With the
   three OTRAs swapped for ideal ones the same shift stayed, and the OTRAs' own share moved by under
   0.01% between ss and ff and by +0.42% and -0.43% at -40 and 85 C (``make share``, commit d0204a7).
   The cause was the resistor width, which follows the poly critical dimension of the transistor
   corner. The absolute-value resistors are now 1.41 um wide (see Resistor widths).

Bandwidth fell with code
   Cx sized from theory alone gave a bandwidth falling from 20.7 to 12.3 kHz over the codes (ac, tt,
   first cut of the four-segment bank). The summer lag through the input resistance measured 18 ns,
   not the 14.5 ns estimated, Ra's body RC at 1.41 um adds 1.9 ns, and the OTRAs' own loop lag (about
   13 ns) had not been counted. The p1 capacitance is now set from the measured summer lag, p2 carries
   less MIM, Ca was raised, and a MIM across Rc cancels the body lag of Rb and Rc. The bandwidth is then
   23.3 to 23.4 kHz over the codes at tt.

Bandwidth slope followed the MIM corner
   The lead that cancelled about 16 ns of OTRA lag came from MIM, which moves 11% with the capacitor
   corner, so the bandwidth fell 1.4 to 7.1% over the codes at ff_hot and rose 0.75 to 3.6% at ss_cold
   (ac). 2.8 pF of that lead moved into PMOS accumulation capacitors, which hold within 2%. Their
   capacitance on n1 and n2 also enlarged the lag of the input resistance against the Miller
   capacitors and narrowed the bandwidth by 9.45% at code 15 (ac, tt), so Cx2 was lowered by 0.57 pF.
   With Rz1 in the filter that lead is MIM again (see Bandwidth at the other supply end).

Base f0 over the span
   f0 at code 0 first landed at 186.2 kHz, over the 184.5 kHz that the trim span needs (ac, tt),
   because Rb and Rc had been scaled by the whole f0 error instead of its square root. Rescaled, it
   lands at 183.5 kHz.

Wide Rq tilted the bandwidth
   Rq at 2.85 um would quarter its width shift, but its body RC, about 2 radians at 440 kHz, made the
   bandwidth fall 1.3% over the codes at tt and 2.1% at ff_highrc_hot (ac, on the working tree of
   commit 92eab93), which cost more than the width shift saved. Rq stays at 1.41 um.

Bandwidth at the crossings
   The bandwidth misses its 30% row by up to 0.24% where high R and C meet 85 C and where low R and
   C meet -40 C: 30.10% at ff_highrc_hot, 30.24% at ss_cold and 85 C and 30.13% at ff_hot and -40 C,
   with 29.78% at ss_lowrc_cold (ac, commit 6ef0cfd, with the bandwidth centred between the two ends).
   With ideal OTRAs the passives alone span a bandwidth ratio of 1.835 between these ends, of the 1.857
   that 17.5 to 32.5 kHz allows. The rest goes to a code slope that follows temperature: the bandwidth
   falls with code at 85 C (3.2% at ff_hot) and rises at -40 C (1.6% at ff_hot and -40 C). A shorter
   current-differencing mirror shifts the slope but leaves its temperature spread at 3.6% (ac, ff_hot,
   schematic, on the working tree of commit 6ef0cfd), so the mirror pole is not its cause. After four
   recorded attempts the two crossing corners moved into ``signoff/crossings.toml``, where
   crossing_bw_abs is listed as unmet with its records, and the passive-temperature row
   bw_abs_crossing is listed in ``signoff/pending``.

   With revision 2 of the OTRA and 10 pF in parallel with 100 kOhm on vbp the misses grew: 33.4144% at
   ff_highrc_hot, where the bandwidth is 16.6464 kHz at code 15, against 27.4832% at ss_lowrc_cold
   (31.8708 kHz at code 0), and 34.1156% at ss_cold and 85 C (ac, make test on commit 7665ea6). With
   that load the bandwidth had never met the row at the crossings. The load sits inside OTRA 1's
   integrator and adds its lag at the narrow end.

   An ideal resistor in series with Cc1 (``signoff/records/bw_lead_sweep.patch`` on commit 1b8e247, ac
   with 0, 5 and 10 kOhm) showed that the narrow end needs the lead and the wide end does not. 10 kOhm
   lifts the narrowest code from 16.6467 to 17.969 kHz at ff_highrc_hot and from 16.4714 to 18.0812 kHz
   at ss_cold and 85 C, but also the widest from 31.8711 to 33.5973 kHz at ss_lowrc_cold and from
   31.8616 to 34.5748 kHz at ff_hot and -40 C. The window's ends are set by the RC corner and
   temperature far more than by the MOS corner, so the lead must grow with them. On a fit that is
   linear in the resistor, taken on those runs, a res_high_po lead, which moves by about 1.42 from the
   low-RC cold end to the high-RC hot end, just fits the window's ratio of 1.857 between the widest
   and the narrowest code. A
   lead that follows 1/gm of the output stage moves about 1.3 over temperature and hardly with the RC
   corner, and just misses it, so the triode NMOS biased from a replica of the output device that the
   fifth review proposed was not built. The lead is Rz1, 7.5 kOhm of res_high_po, and the Rq unit is
   1.9% longer (97.01 um) to centre the band. The rows then hold with little room: 29.6672% at
   ff_highrc_hot, 28.2132% at ss_lowrc_cold, 29.9196% at ss_cold and 85 C and 29.874% at ff_hot and
   -40 C (ac, commit d19b599). The narrowest code is code 15 at ss_cold and 85 C (17.5201 kHz), the
   widest code 14 at ff_hot and -40 C (32.4685 kHz). The first cut, with the Rq unit 2% longer and
   the cell before the sink-bias latch, gave 29.776%, 28.0476%, 29.9408% and 29.9112% (ac, commit
   60a659f). Each change to the cell since has moved the band by a fraction of a percent, and the Rq
   unit was set again after each.

Bandwidth at the other supply end
   The crossing corners pair low R and C with 1.62 V and high R and C with 1.98 V. At the other supply
   end of each the bandwidth row missed: 31.5756% at ss_lowrc_cold and 1.98 V and 30.7632% at
   ff_highrc_hot and 1.62 V (ac, commit 770b225). The band widened with the supply, most at the high
   codes. With the ideal OTRA of the share bench in all three positions it moved by under 0.1% (a copy
   of the ac deck at ss_lowrc_cold, commit f5de9b3), so the supply term lay in the OTRA positions. Two
   parts of it were found. The accumulated PMOS capacitors that made the input-resistance lead on n1
   and n2 gain 2.1 to 3.0% as vcm moves from 0.81 to 0.99 V (a C-V sweep of one unit at ss with low R
   and C and -40 C and at ff with high R and C and 85 C), so the lead grew with the supply. At ss and
   -40 C the input sources also sit 0.167 V below vdd at 1.62 V, close to triode (operating point of
   the OTRA schematic in the integrator position), which adds lag at the low supply only.

   MIM now makes that lead, 0.2 pF units with 3 on n1 and 11 on n2. It does not move with the supply, and
   it follows the capacitor corner as C1 does, so the band falls with code at low C and rises with code
   at high C. The widest and the narrowest code of the window are then code 0 at both ends, where the
   OTRAs' lag counts least. The Rq unit is 0.65% shorter (96.38 um) to centre the band. The bandwidth
   row then holds at both supply ends of both crossings: 28.6132% at ss_lowrc_cold and 1.98 V, 27.2708%
   at 1.62 V, 28.6376% at ff_highrc_hot and 1.62 V and 28.4008% at 1.98 V (ac, ``make test`` on commit
   fc37893). The MIM has no DC path, and two codes at ff_highrc_hot and 1.62 V first reached their
   operating point only by the transient fallback (ac, on the working tree of commit 770b225 with the MIM
   lead), so the power-on steering now also sets the OTRA inputs. The same ``make test`` gives 386.107
   uVrms of input noise at tt and -28.2969 dB from vdd to vbp at ff_highrc_hot, two listed misses that
   were 371.361 uVrms and -28.0367 dB on commit b9b1e58. ``make release`` on commit fc37893 puts the
   release -0.39333 us after the bias settles at worst, with 55 of 81 combinations outside, against
   -0.392 us on commit 37af287.

   A trial that lowered ``pcas`` (``xppcas`` 0.5 by 2 um) gave the sources 0.27 V at ss, -40 C and 1.62 V
   and narrowed the supply term at ss_lowrc_cold, where code 15 went from 32.2311 kHz at 1.62 V to
   32.834 kHz at 1.98 V against 31.2857 and 32.8489 kHz before. On its own it also widened the band at
   1.62 V and left 31.5392% at ss_lowrc_cold and 1.98 V and 30.5804% at ff_highrc_hot and
   1.62 V (ac, on the working tree of commit f5de9b3 with the trial), and it was not kept.

Release spread wider than its window
   The C times vdd ramp released between 1.98 and 2.94 us over process, MIM, supply and temperature (a grid
   of startup decks at ss and ff, commit 2db84e7), past 2.6 us with high MIM. At ff_highrc_hot the kick of
   the startup bench's second run landed before the release, so the bench printed no figures there
   (startup, ff_highrc_hot, commit 2db84e7). The cause was the supply term and the whole MIM spread, a
   ratio of 1.46 in all. The ramp now charges from vss to a matched detector's gate voltage at the same
   1 uA, and the kick starts 0.1 us after the release that the first run measures. Over 81 combinations of
   process, MIM, supply and temperature the release comes at least 0.18 us after every OTRA bias is within
   1% of final and at least 0.20 us before 2.6 us (``make release``, commit a57b36e).

Release before the revised bias settles
   On revision 2 the release still comes by 2.6 us (0.201324 us to spare at ss_high, 85 C and 1.62 V) but
   before the bias lines settle in 54 of 81 combinations: -0.406021 us at ss_low, 27 C and 1.62 V against
   the 0.1 us row (``make release``, commit 7665ea6). The boost latches off by 0.9 us, but the OTRA outputs
   come back from the rails until about 2 us at 1.62 V: the summer's output falls to 0.03 V at 1.2 us and
   is back at vcm by 2.0 us, vlp slews from 1.4 to 0.8 V between 1.5 and 1.9 us. That slewing moves ib2 and
   ib3 by up to 2.7 mV through the gate-drain capacitance of the 24 output-source fingers, and each 2 uA
   bias line takes about 0.3 us to come back within its 0.65 mV band (release at tt_high, 27 C and 1.62 V
   with the lines and outputs saved, commit 7665ea6). The outputs still settle within 2.49423 mV from
   40 us at every corner (startup), so the filter wakes within its rows; the miss is margin on the
   release. The same run with OTRA 2's inner nodes saved shows why the outputs come back so late: the
   sinks' gate line ``nbias`` starts to rise only once ``pcas`` falls, near 0.8 us, and then charges the
   gates of fourteen 0.5 by 16 um sinks and their diode from the 1 uA of ``xpnbias``: 0.442 V at
   1.0 us, 1.065 V at 1.6 us and 1.127 V at 2.0 us against 1.129 V final. Until then the conveyor
   cannot hold ``n2`` at vcm, and ``n2`` and vlp sit near 1.39 V. The mend is in the cell: a start-up
   boost for ``nbias`` that stops at its final level, as the ``ib`` boost does, so that the conveyor
   holds its inputs from the start and the outputs never reach the rails. The row is listed in
   ``signoff/pending``.

   A first trial of that mend ran only on the schematic OTRA, in a scratch copy of the release deck on
   the sources of commit 7665ea6, and is not in the cell. A replica sink (0.5 by 16 um, gate ``nbias``)
   works against a 2 by 2 um PMOS on ``ib``; a minimum inverter turns that node into the feed's enable,
   and a 0.42 by 4 um PMOS from vdd, behind a PMOS held off by pd, feeds ``nbias`` until the replica
   wins. The last bias line then settles at 1.6296 us instead of 2.03783 us at tt_high, 1.72884 instead
   of 2.05238 us at ss_low, 1.76538 instead of 2.21527 us at ss_high and 1.51449 instead of 1.80326 us
   at ff_low, all at 27 C and 1.62 V, which puts every one of these releases 0.236648 us or more after
   the settling. The drawn cell settles 0.28 us later than the schematic in the same deck (2.32264
   against 2.03783 us at tt_high), so the feed alone may still leave ss_low short once drawn. Its
   start-up peak, its sleep current, its other corners and its area were not run.

   The cell now starts the sink bias with ``ib``. A replica sink latched on the pattern of the ``ib``
   boost feeds ``nbias`` from a copy of the sources until the replica carries more than a tenth of a
   source unit, and then opens the feed and its own reference, so it draws nothing awake. The release
   bench now watches ``nbias`` and ``pcas`` of every OTRA as well as ``ib1`` to ``ib3``. It reads
   ``pcas`` from vcm and holds it to the band of its OTRA's ``ib`` line, because ``pcas`` sets no
   current and its drop from vcm moves by a fraction of a millivolt for 1% of bias current. The row
   is still missed: -0.392 us at ss_low, 27 C and 1.62 V, with 55 of 81 combinations outside, and
   ``release_by_2u6`` holds with 0.201895 us at ss_high, 85 C and 1.62 V (``make release``, commit
   37af287). OTRA 2's ``nbias`` is the last line to settle in all 81. With ``xpnbiasc``'s gate on vss,
   so that it conducted from enable, the same bench gave -0.291844 us and 42 of 81 (``make release``,
   commit fa100ac), but that broke the headroom row (see below). In a copy of the release deck with the
   latch nodes saved, the latch turns tens of ns after the replica wins while the feed still charges
   the line, later on the drawn cell than on the schematic, so ``nbias`` lands away from its final
   level by an amount that moves with process and temperature and then settles at the rate of its
   diode. ``ib2`` settles as late as 1.93274 us (ss_high, 85 C, 1.62 V, commit fa100ac), because the
   OTRA outputs still swing to the rails at wake, so the row also needs the outputs held near vcm
   while the bias comes up.

Sink cascode gate at enable
   With its gate on vss, ``xpnbiasc`` conducted from enable but sat in triode, and the headroom row
   failed: -81.7079 mV at ff_hot against 50 mV, 3 of 5 corners outside (``make test`` on commit
   856caa3). A trial with its gate on the sink diode ``pcassink``, which ``ib`` sets at enable, pushed
   ``xpnbias`` into triode at ss_cold instead, and was not kept. The gate is back on ``pcas``, where the row holds with 78.0653 mV at ff_hot (otra_dc, commit
   37af287), and the latched feed alone starts ``nbias``.

Supply current ringing
   The trapezoidal method alternated the supply current by about 41 uA peak to peak from one time step to
   the next around the release (startup, ss_lowrc_cold, commit 2db84e7). Every bench that measures a
   supply current (startup, sleep, release, otra) now runs with Gear integration, which does not ring.

Drawn fingers drew more current
   The first drawn cell split the output source into 24 fingers of 16 um and each input source into
   12 fingers of 11 um, where the schematic had single devices of 384 and 132 um. The fingers select
   another model bin and carry more current per um than the single wide devices, so the OTRA drew
   84.0 uA at tt against its 80 uA budget (otra_dc and otra, tt, commit cd17df9). The schematic now
   describes the fingers, and the fingers are 15.2 and 10.2 um wide, which brings the output source to
   43.2 uA and each input source to 14.6 uA. The extracted cell draws 79.8 uA (otra, tt, commit
   431bd2b).

OTRA bench void on the extracted cell
   The otra bench read vds and vdsat of named devices, and the extracted netlist renumbers its
   devices, so ngspice stopped on the first probe and the run gave no figures (otra, tt, extracted,
   commit b94f890). The headroom and reference-current figures moved to the otra_dc bench, which runs
   on the schematic in its own configuration (``signoff/otra_dc.toml``). The extraction adds only
   capacitance, and the schematic carries the drawn fingers, so its operating point is the drawn
   cell's. The otra bench now reads nets only and runs on the extracted cell.

Noise over its stretch row
   The input-referred noise was 618 uVrms at tt against the 60 uVrms stretch row on the first cut
   (noise, tt, commit ad1825a) and is 669 uVrms now (noise, tt, make test on commit 243d6f6). The
   resistors contribute 63 uVrms of it, more than before because the balance resistors Rx1 and Rx2
   add their own. The rest is the OTRA: the class-A sinks, the input sources and the
   current-differencing mirror inject current noise straight into the virtual-ground nodes, where the
   feedback resistors turn it into voltage. Lower noise needs a conveyor whose bias devices are
   degenerated or far longer, which is not yet designed. The row is printed as unmet and listed.

Summer pin current left out of the model
   The first model gave f0 0.1% low at code 0 and 1.2% high at code 15, and a bandwidth falling 5%
   over the codes where the transistors hold it flat (model, tt, working tree of commit 08601a9). The
   model took the summer's p pin, which sits at vcm, to carry no current. With sense sources on OTRA 3
   in the filter at code 15, the p pin carried 17% of the n pin's current, and the summer's
   transresistance measured through both pins matched the block's. Each OTRA now has an admittance
   matrix of its two pins from one injection into each, and the worst f0 error is 0.70% at tt.

Low-pass position without DC feedback
   The model's low-pass OTRA position had only C2 around it, so a mismatch sample with its input
   offset current ran the output to a rail, its transresistance at 250 kHz came out at a few hundred
   Ohm and the pole fit stopped the bench (model, tt, seed 3). A 10 MOhm feedback resistor still let
   seed 4 saturate. A 556 kOhm resistor, as Rq gives OTRA 1, now holds the output.

Mismatch seed in the deck
   An ``.option seed`` line after the corner's header left every mismatch sample of the OTRA deck
   equal, because the header's own seed wins. The command now writes a copy of the header with the
   mismatch switch on and each sample's seed.

Mirror collapse on a short cascode bias
   The first triode device under the mirror cascode bias was too short, so ``nstack`` sat too low,
   the mirror devices ran with almost no drain voltage and the p path lost its gain. A 0.42/16 um
   device puts ``nstack`` about 0.45 V above vss. A length of 23 um was tried first and has no bin in
   the kit's combined models for a 0.42 um NMOS.

Bad model bin at l = 20 um
   An NMOS of 0.42/20 um in the new start-up pull-down made every operating point at ss_cold fail
   with NaN node voltages (startup, ss_cold, schematic). The ss parameters of that bin give a negative
   channel-length-modulation coefficient, which the sign-off's start-up file lets through. Three
   0.42/16 um devices in series take its place, and revision 2 uses no NMOS of that bin.

Floating node in power-down
   With the new cascode bias, the sleeping OTRA in the otra bench had ``nstack`` held by nothing, and
   the operating point at ss_cold was singular. The clamp ``xsnstack`` now holds it at vss in
   power-down.

Sink cascode in triode at ff_hot
   At ff_hot ``comp`` settles at the output NMOS gate voltage, about 0.58 V, and the sink cascode was
   left with less drain voltage than it needed, so the transresistance fell below the row.
   Wider bottom devices with a lower saturation voltage and a lower ``ncas`` gave 221.933 MOhm at
   ff_hot (otra, ff_hot, schematic OTRA, commit efc6566). That cell still left the sink cascode 27.8966
   mV over its saturation voltage at ff_hot against the 50 mV headroom row (otra_dc, commit efc6566),
   so ``xnncasbot`` was widened from 0.42 to 0.52 um once the smaller degeneration freed room at
   ss_cold.

Start-up peak from the boost
   The revision-1 boost, ended by the sink bias, still drew more than twice the awake current with
   the revision-2 conveyor at tt, because the sink bias lags the ib line. The replica latch described
   above ends the boost on the ib line itself.

P-path lag on the drawn cell
   With 28 kOhm under the mirror the schematic's p path lagged 1.01179, 1.15234 and 0.909266 ns at tt,
   ss_cold and ff_hot (otra, schematic OTRA, commit efc6566), but the first drawn cell lagged past
   1.5 ns at all three corners. The extraction puts 21.4 fF of wiring on the mirror node, which
   joins the fold drains in the PMOS band to the mirror gates in the NMOS band. The lag scales with the degeneration, so the
   resistors were cut to 20 kOhm. The headroom that this frees went to the sink cascode at ff_hot,
   through a wider ``xnncasbot``.

Operating point lost at some codes
   At ff_hot the ac bench's operating point failed at codes 3 and 8. Every stepping method failed,
   ngspice went on with a warning only, and the ac ran on a state with vcm half discharged, which gave
   a 7.69% step and a bandwidth 18.47% off its code-8 value (ac, ff_hot, schematic OTRA, commit
   efc6566). Revision 1 fails the same way at other codes once the gmin steps change, so the circuit's
   Newton solve is only just found there. The sweep then solved again with a 10 GOhm and a 1 GOhm
   shunt on every node, but ngspice keeps ``option rshunt`` for every later analysis of the deck and
   cannot take it off again, so one missed code left the shunt on for the rest (carrier at ff_hot,
   code 6, and ac at tt, sample 24, make test on commit 1b8e247). The sweep now uses no shunt. A 2 ms
   transient from power-on at code 0 settles vcm and the band, and every operating point starts from
   nodesets taken from it on the start-up latches, the bias lines and the OTRA nodes. A probe of 1 V
   through 1 MOhm into 1 F marks a point that only ngspice's transient fallback found, and such a code
   is solved again by a 2 ms transient from power-on and counted. The benches print the count as
   ``op_help_codes``, and rows hold it at 0.

Stability bench on a fallback operating point
   With the discharge switches open, the stability bench took each operating point as ngspice found
   it, and at ss_lowrc_cold the loop gain of OTRA 3 at code 8 had no unity crossing above 1 MHz, so the
   bench printed no figures (``make test`` on commit 02cfd7d). A copy of the bench that printed each
   operating point showed vcm at 0.41 to 0.46 V instead of 0.81 V in every run with the switches
   open, so those points came from the transient fallback, and the earlier phase margins there were
   taken on them too. The power-on steering of the code sweep now sits in its own file,
   ``benches/op_steer.spice``, which the stability bench includes as well. With it every operating
   point of the bench holds vcm at vdd/2, and OTRA 1, 2 and 3 keep 89.8508, 79.605 and 79.636 degrees
   at ss_lowrc_cold (stb, ``make test`` on commit b9b1e58).

Steering file out of the model's reach
   The first cut of ``benches/op_steer.spice`` was included from inside the code sweep. signoff
   inlines a bench's includes, but the model bench runs its own decks through ngspice, which looked
   for ``benches/op_steer.spice`` beside the run folder and stopped, so model_f0 and otra_alpha_match
   gave no value (``make test`` on commit 7d75968). Each deck now includes the steering file itself,
   the model's through ``$ROOT``. The same run flagged otra_load_lag, whose net lead at ss_cold prints
   as a negative lag (-1.4327 ns); the otra bench now lists the figure in ``as_printed``.

Supply ripple through the drawn ib line
   The first drawn revision-2 cell met the supply row on the schematic at ff_highrc_hot (-32.2644 dB,
   supply, schematic OTRA, commit 51da73f) but gave -25.7591 dB drawn (make test, commit 51da73f). The
   gate line ``ib`` moves with vdd, and its met2 track and met3 column ran beside ``out``, ``gate``,
   ``drainp`` and ``drainn``. Without the extracted ``ib`` capacitance the same deck gave -31.09 dB.
   The line was taken off every signal track and column (commit 7665ea6), which brought its coupling
   to the eight signal nets from 62.07 to 49.75 fF and the transfer to -27.0565 dB. What is left is the
   drain straps of the ``ib``-gated fingers next to their own gates, 28.9 fF of it on ``out``, which a
   route cannot move. The row stays listed in ``signoff/pending`` with three records.
