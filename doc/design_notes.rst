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

Input-resistance cancellation
   The conveyor's input resistance in series with C1 or C2 would add a lead that widens the bandwidth
   with code. A matched MIM capacitor Cx (6.45 pF) from the other input of each integrator to ``vcm``
   cancels it.

Power-down clamps
   Every branch of the OTRA is cut in power-down. The bias block steers the 1 uA reference to vss and
   cuts its mirror outputs, small clamps hold each gate at the rail that turns its device off, and the
   common gate is pulled to ``vcm`` so that no body diode of the isolated wells conducts.

Impedance levels
   R2, Rin and the bank are four times lower than the first budget so that the summer's residual lag
   stays small. The integrating capacitors are 12 pF each (10 pF of MIM plus the 2 pF Miller
   capacitor). The final values are Rin 94 kOhm, R2 49.8 kOhm, Ra 140 kOhm, Rq 525 kOhm,
   Rb 70 kOhm and Rc 61.1 kOhm (all res_high_po at 0.69 um, nominal at tt).

Segmented trim bank
   A binary bank with f0 squared linear in code cannot give the 1.68 to 1 range that the passive
   corners need with no step above 5%. The bank is segmented: code bits 0 to 2 switch branches of 12,
   6 and 3 units, and code 3 adds a fixed string pair and turns on a second set of branches (16, 8 and
   4 units) that makes each upper step larger. f0 then climbs in near-equal ratios from 188 to 320 kHz
   at tt (ratio 1.70, largest step 4.6%, ac, tt, commit ad1825a).

Bank switches
   Each branch switch is an NMOS in its own isolated p-well. The well is tied to the summing node while
   the switch is on, so the device has no body effect at ``vcm``, and clamped to vss while it is off,
   so the drain junction of an open switch does not couple its idle string into the summing node. A
   PMOS half-size device keeps the switch closed if the node rises at start-up.

Release timer
   The bias block's ``ready`` comes from a MIM ramp discharged by the exact 1 uA reference and a
   comparator at two thirds of vdd. The discharge switches stay closed until ``ready`` so that the
   coupled resonator starts from rest.

Design failures
---------------

Each entry gives what failed, its cause and its fix. The figures come from ``signoff sim`` runs of the
named bench and corner on the commit that is named.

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
   A timer threshold fixed to the supply let the whole MIM spread move ``ready``. The ramp now falls
   vdd/3 at the exact reference current, so the delay follows C times vdd, and the MIM spread and the
   supply cancel at the sign-off corners. Away from those pairings, the delay scales with vdd alone.

Switch too resistive
   A minimum-width discharge switch left charge on C1 at release. The reset switch is now a 10 um
   transmission gate, about 10.5 kOhm at ss_cold by hand calculation.

Bank feedthrough
   An open bank switch with its body at vss coupled the idle string into the summing node through its
   drain junction and moved f0 at the low codes. Body switching (well tied to the node when on,
   clamped when off) removed it.

Noise over its stretch row
   The input-referred noise is 618 uVrms at tt against the 60 uVrms stretch row (noise, tt, commit
   ad1825a). The resistors contribute 45 uVrms of it. The rest is the OTRA: the class-A sinks, the input sources and the
   current-differencing mirror inject current noise straight into the virtual-ground nodes, where the
   feedback resistors turn it into voltage. Lower noise needs a conveyor whose bias devices are
   degenerated or far longer, which is not yet designed. The row is printed as unmet and listed.
