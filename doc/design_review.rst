PALTRA design review
====================

The plan was reviewed by working concrete failing cases through it. The first review came before the
first cut, the second after the first cut had been run at the crossings of the specification's ranges,
the third before revision 2 of the OTRA, and the fifth after revision 2 had landed. The fourth round's
findings, 21 to 26, are not in this file yet. These tables keep each finding
with its failing case, its severity, the fix, and the test or run that now covers it. Figures name
the run that made them (bench, corner, commit), and every row of the sign-off configurations is also
run by ``signoff run`` in CI.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - MDCC headroom at ss_cold. NMOS input devices with their bodies at vss need about 1.59 V of gate
       at vdd = 1.62 V and vcm = 0.81 V, so the reference current collapses.
     - blocking
     - Input and reference devices in isolated p-wells with each body tied to its source, a folded
       stage in place of the stacked PMOS source, weak inversion.
     - Project row otra_headroom (at least 50 mV) on the otra_dc bench at all five corners in
       ``signoff/otra_dc.toml``, which also holds the reference current to 0.9 to 1.1 uA. With revision 2
       the worst margin is 78.0653 mV over the five corners (otra_dc, make test on commit 7665ea6).
   * - 2
     - OTRA input resistance in series with C1 and C2 widens the bandwidth with code (31 kHz at code 15
       in the first budget, by hand calculation).
     - blocking
     - Each integrator's inputs carry equal conductance, and the capacitance left unbalanced between
       them makes a lead through the input resistance that cancels the lags at every code.
     - otra bench prints r_in on the drawn cell: 5.5, 6.2 and 7.0 kOhm at ss_cold, tt and ff_hot
       (otra, extracted, commit 431bd2b). ac rows bw_abs and bw_flat at every corner: the bandwidth
       varies 0.5% over the codes at tt (ac, tt, commit 6ef0cfd).
   * - 3
     - Summer lag narrows the bandwidth with code (12 kHz at code 15 in the first budget, by hand
       calculation).
     - blocking
     - R2, Rin and the bank scaled down four times, the summer takes its own small Cc3 on ``comp``, the
       bank keeps every string on the summing node so the lag is the same at every code, and Ca across
       Ra cancels it.
     - ac bench prints the bandwidth at all 16 codes at every corner; the summer lag measured 33.0 ns
       at codes 8 and 15 at tt (ac, tt, commit 79a961d).
   * - 4
     - Integrator loops lack phase margin once C1 or C2 looks like a short (about 24 degrees).
     - blocking
     - A Miller MIM on each ``comp`` pin, counted in C1 and C2. The summer's Cc3 is 0.3 pF.
     - stb bench at every corner, OTRA 3 at codes 0, 8 and 15, and a second pass with both discharge
       switches held closed. 74.7, 77.9 and 80.9 degrees at ff_hot, 59.4 degrees for OTRA 2 with its
       switch closed (stb, ff_hot, commit e98d4b7).
   * - 5
     - Finite transresistance of 10 MOhm adds 4 kHz of bandwidth and fails bw_abs at ff_hot.
     - serious
     - Cascoded current-differencing mirror, transresistance above 200 MOhm.
     - Project row otra_transresistance (at least 100 MOhm) on the otra bench at every corner, 217 MOhm
       at ff_hot on the drawn cell (otra, ff_hot, extracted, commit 431bd2b).
   * - 6
     - Trim window closes once the OTRA errors are counted (code 15 under 305 kHz at tt).
     - serious
     - The window is set with the OTRAs in place, and the four-segment bank spans 183.5 to 325.6 kHz
       at tt.
     - ac bench at every corner and its 30-sample mismatch rows.
   * - 7
     - Coupled resonator start-up. 150 mV left on C1 at release rings through all three outputs.
     - serious
     - Discharge switches held closed until ``ready``.
     - startup bench at every corner watches ``vbp``, ``vlp`` and ``vsum``. Its second run puts 1.8 pC
       on C1 0.1 us after the release that the first run measured and prints the deviation from 40 us
       on as a stretch row: 15.2 mV at ss_cold (startup, ss_cold, commit e98d4b7).
   * - 8
     - The bench reference keeps flowing in power-down and either enters vdd or parks ``ibias`` at
       the bench's supply.
     - serious
     - In power-down the reference is steered to vss. Only the mirror outputs are cut.
     - sleep bench at every corner prints V(ibias): 2.4 mV at ff_hot, and 1.6 nA of sleep current
       (sleep, ff_hot, commit e98d4b7).
   * - 9
     - Noise budget does not close (resistors alone 70 uVrms in the first values).
     - serious (stretch row)
     - Impedance scaling of finding 3. The OTRA share is still far over its budget.
     - noise bench prints the resistors' and the OTRAs' shares: 669 uVrms in all, 63 uVrms from
       resistors (noise, tt, commit e98d4b7). Unmet and listed in ``signoff/pending``. The model bench
       estimates the same noise from each resistor and each OTRA's input current noise: 666 uVrms
       at tt, with the OTRAs taking 99% (model, tt, commit 45ba697).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - Passives against transistors. At ss, 1.62 V, -40 C with low R and C the trim missed by 3.73%,
       the bandwidth by 32.1% and the carrier by 19.86 dB; at ff, 1.98 V, 85 C with high R and C the
       trim missed by 4.32%. The MOS corners alone moved f0 by 1.6% and the bandwidth by 1.5%.
     - blocking
     - The MOS-corner shift was the resistors' width, which follows the poly critical dimension of the
       transistor corner, not the OTRA: the absolute-value resistors are 1.41 um wide. The two cases
       are corners of ``signoff/crossings.toml``.
     - ``make share`` measures the OTRA's share against ideal OTRAs at ss and ff with typical passives.
       ``signoff/crossings.toml`` holds every row of the filter at ss_lowrc_cold and ff_highrc_hot in
       CI. The bandwidth row there is unmet by 0.10% (30.10% at ff_highrc_hot, ac, commit 6ef0cfd) and
       listed with its four attempts. ``make crossings`` runs the block benches at ss_cold with 1.98 V
       and ff_hot with 1.62 V.
   * - 11
     - A 1.70 trim span cannot cover both crossings (code 0 at 256.9 kHz and code 15 at 244.9 kHz from
       the passives alone).
     - blocking
     - Four-segment bank, 1.775 span at tt with every step at or under 4.14%.
     - ac at all five corners: f0 after trim within 1.91% everywhere, worst step 4.14% (ac, commit
       6ef0cfd), 4.37% with 30 mismatch samples at tt (make test, commit 243d6f6).
   * - 12
     - The bandwidth window has no room for code dependence and OTRA drift.
     - blocking
     - Complete, code-independent cancellation (finding 2), chosen over a lower input resistance
       because the OTRA's own share of f0 moved by under 0.01% between ss and ff and by 0.43% over
       temperature, inside its 1% budget (``make share``, commit d0204a7).
     - ac, bw_flat and bw_abs at five corners. bw_flat is 2.44% at worst (ff_hot); bw_abs is unmet
       at the high-RC hot and low-RC cold ends by up to 0.24% (finding 10).
   * - 13
     - Summer-lag cancellation misses the input-resistance factor, 1.20 at code 0 and 1.71 at code 15,
       so no single Ca fits every code.
     - serious
     - The bank ties every off string to ``vcm``, so the summing node's conductance and the factor are
       the same at every code, and a lead through the input resistance on OTRA 1 cancels the factor's
       own part.
     - ac, bw_flat at five corners; the summer lag measured 33.0 ns at codes 8 and 15 at tt (ac, tt,
       commit 79a961d).
   * - 14
     - The release timer follows C_MIM x vdd, 2.0 to 2.92 us, so the kick at 2.6 us lands before the
       release at high C.
     - serious
     - The ramp charges from vss to a matched detector's gate voltage at the same 1 uA, with no supply
       term, and the kick is timed from the measured release.
     - ``make release`` runs the release bench over 81 combinations of process, MIM, supply and
       temperature: the release comes at least 0.18 us after every OTRA bias settles and at least
       0.20 us before 2.6 us (release, commit a57b36e). Since the OTRA revision the bench reads the
       voltage of the bias lines ib1, ib2 and ib3 on the drawn OTRA, not a device inside it, and counts
       a line as settled within the voltage that a 1% step of the reference moves it by.
       On revision 2 ``make release`` (commit 7665ea6, 81 runs) meets release_by_2u6, with
       0.201324 us to spare at ss_high, 85 C and 1.62 V, but misses release_after_settle in 54 of 81
       combinations: -0.406021 us at ss_low, 27 C and 1.62 V against 0.1 us. The bias lines settle at 1.56 to
       2.54 us, because the OTRA outputs come back from the rails until about 2 us at 1.62 V and their
       slewing moves ib2 and ib3 by up to 2.7 mV through the output sources' gate-drain capacitance
       (release at tt_high, 27 C and 1.62 V with the bias lines and outputs saved, commit 7665ea6). The row
       is listed in ``signoff/pending`` as a regression to mend. The startup bench prints the kick figures at every corner.
   * - 15
     - The OTRA's locked row must see its worst summer load.
     - minor
     - The otra bench's summer takes the product's 0.3 pF Cc3 and 94 kOhm alone on its summing node,
       the code-0 load of the first bank. That is lighter than any load the product's summing node has
       now that every bank string stays on it, so the bench sees the summer's highest loop gain.
     - ``signoff/otra.toml`` runs the otra bench on the extracted cell: otra_pm 77.646, 81.7749 and
       71.8049 degrees at tt, ss_cold and ff_hot for revision 2 (otra, extracted, make test on commit
       7665ea6).

Blocks at the crossings
-----------------------

Each block's shortest bench was run once at the crossings of the specification's ranges on commit
243d6f6. The supply crossings come from ``make crossings`` (ss_cold at 1.98 V, ff_hot at 1.62 V), and
the passive crossings from the ``signoff run`` of ``signoff/crossings.toml`` in ``make test``. The otra
bench loads the cell with ideal resistors and capacitors, so at the passive crossings it equals its run
at ss_cold and ff_hot in ``signoff/otra.toml``. Rows that the specification sets at tt alone were not
judged at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 19 19

   * - Block, bench, figures
     - ss_cold, 1.98 V
     - ff_hot, 1.62 V
     - ss_lowrc_cold
     - ff_highrc_hot
   * - bank and filter, ac: trim error, worst step, worst bandwidth error
     - 1.41%, 4.15%, 23.6%
     - 0.96%, 4.13%, 18.4%
     - 0.71%, 4.12%, 29.8%
     - 1.91%, 4.14%, 30.1% (unmet)
   * - bias and reset switches, startup: release, supply at 3 us, output settle
     - 2.33 us, 0.41%, 1.07 mV
     - 1.79 us, 0.03%, 1.04 mV
     - 1.96 us, 0.04%, 1.07 mV
     - 2.16 us, 0.41%, 1.19 mV
   * - bias, sleep: supply current asleep
     - 0.39 nA
     - 1.4 nA
     - not run
     - not run
   * - OTRA, otra: transresistance, summer phase margin, input resistance
     - 274 MOhm, 74.5 deg, 5.43 kOhm
     - 198 MOhm, 70.5 deg, 7.05 kOhm
     - as ss_cold: 244 MOhm, 74.4 deg
     - as ff_hot: 217 MOhm, 70.4 deg
   * - filter loops, stb: phase margin of OTRA 1, 2 and 3
     - 77.9, 79.1, 84.9 deg
     - 75.2, 78.3, 81.0 deg
     - 74.2, 77.2, 81.4 deg
     - 78.9, 79.9, 84.4 deg
   * - filter, carrier: carrier over the octave tone
     - 25.4 dB
     - 21.9 dB
     - 21.2 dB
     - 25.7 dB

Repairs from the second review
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Fault
     - Fix
     - Test or run
   * - The noise bench printed ``vn_out_uvrms`` in volts.
     - It prints uV.
     - noise, tt: 1452 uVrms at the output (commit e98d4b7).
   * - The bank's isolated wells load the summing node with about 0.2 pF that the netlist left out.
     - The bank's switches now sit at its far end, with their wells at ``vlp`` and ``vcm``; an
       estimated 250 fF stands on each in the top level until the bank is drawn.
     - Every filter bench.
   * - The supply current rang from one time step to the next under the trapezoidal method (41 uA peak
       to peak around the release at ss_lowrc_cold).
     - Every bench that measures a supply current runs with Gear integration.
     - startup, sleep, release and otra.

Third round
-----------

The third review read the plan's revision 2 of the OTRA and its sixth-order leapfrog. This table holds
its three findings on the OTRA. Findings 18 and 20, on the leapfrog's wake and carrier bench and on the
CI time, are not in it yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - Supply rejection had no route to its limit. When the conveyor's input level follows the supply by
       a fraction k, the deliberate capacitor imbalance of the integrators (6.4 pF on OTRA 2, 3.0 pF on
       OTRA 1) turns it into a loop current, and vbp/vdd comes to about 8k at 250 kHz. Reaching -30 dB
       needs k of at most 0.4%, and no bench measured k (by hand calculation in the review). The plan
       also held that the cancellation capacitors could go below about 1 kOhm of input resistance, but
       1 kOhm still leaves about 9 ns of lead.
     - blocking
     - k is budgeted at 0.3% or less at 250 kHz at every corner and printed by the otra bench. The
       supply-to-output transfer at the trimmed code's f0 is a project row of at most -30 dB at every
       corner of every configuration. The cancellation capacitors stay unless the input resistance
       falls to about 15 Ohm.
     - Project row otra_supply_coupling (at most 0.3%) on the otra bench's supply_coupling_pct at every
       corner of ``signoff/paltra.toml``: 0.176783% at tt, 0.253822% at ss_cold and
       0.186739% at ff_hot (otra, make test on commit 7665ea6). Project rows supply_rejection in
       ``signoff/paltra.toml`` and crossing_supply_rejection in ``signoff/crossings.toml`` (at most
       -30 dB) on the supply bench at all five corners: -32.8769 dB at tt, -33.7907 dB at
       ss_cold, -35.1776 dB at ff_hot, -45.5191 dB at ss_lowrc_cold and
       -27.0565 dB at ff_highrc_hot (supply, make test on commit 7665ea6). ``make
       supply-plot`` draws the transfer from 10 kHz to 10 MHz at tt, ss_cold and ff_hot into
       ``doc/paltra_supply.png``.
   * - 17
     - A longer current-differencing mirror adds lag to the p-path gain alpha, which carries OTRA 2's
       loop input and OTRA 1's A path. Lengthening it to cure its flicker noise raises the lag from
       about 1.2 ns to between 4 and 15 ns, and each ns takes 3.9% of bandwidth at the cold low-RC
       corner at code 15 (by hand calculation in the review). The input-resistance lead that would
       cancel it drifts differently over temperature.
     - blocking
     - The mirror's flicker noise is cured at a fixed lag, by a short mirror at 0.2 V or more of
       overdrive or by less mirror current. A class-AB input may not raise the input resistance.
     - Project row otra_ppath_lag (at most 1.5 ns) on the otra bench's ppath_lag_ns at every corner of
       ``signoff/paltra.toml``: 1.29713 ns at tt, 1.38282 ns at ss_cold and
       1.23904 ns at ff_hot on the drawn cell (otra, make test on commit 7665ea6). The
       mirror is two 2/0.5 um fingers over 20 kOhm of res_high_po. The ac bench's bandwidth rows at all
       five corners.
   * - 19
     - In the leapfrog each resonator holds one non-inverting integrator, so its f0 follows its own
       OTRA's alpha, and one shared code cannot trim three alphas apart. The present mirror gives a
       sigma of about 2.3% on alpha, and about 6% of parts would then ripple by more than 1 dB (by
       hand calculation in the review). Resistor and capacitor matching add only about 0.2%.
     - serious
     - Sigma of alpha at most 1.5% per OTRA, from the model bench's OTRA mismatch samples. A higher
       mirror overdrive serves this finding and finding 17 together. The leapfrog's ripple and
       bandwidth rows will run with mismatch samples.
     - Project row otra_alpha_match (at most 1.5%) on the model bench's alpha_sigma_pct at tt in
       ``signoff/paltra.toml``: 0.6283% (model, tt, make test on commit 7665ea6). The
       leapfrog is not built yet.

Fifth round
-----------

The fifth review read revision 2 of the OTRA as landed (commit 1b8e247): its netlist, benches, notes
and records, with small decks of its own on schematic devices. Its figures are hand calculations or
review decks unless a row names a run of this project. A finding marked open has no run that covers
it yet, and its last column names the run that will.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 27
     - The 10 pF in parallel with 100 kOhm on vbp lags OTRA 1 in its integrator by 2.18, 2.49 and
       2.84 ns at ss -40 C 1.62 V, tt and ff 85 C 1.98 V (review deck). The lag follows 1/gm of the
       output stage, so it is largest at the hot, narrow end. The worst bandwidth error at
       ff_highrc_hot went from 30.1% (ac, commit 6ef0cfd) to 33.4144% with the load (ac, make test on
       commit 7665ea6).
     - blocking
     - A nulling resistor in series with the compensation capacitor, made of a triode NMOS biased
       from a replica of the output device, about 7 to 8 kOhm, so that the lead tracks 1/gm of the
       output stage. Rq is then centred again.
     - Rz1, 7.5 kOhm of res_high_po in series with Cc1 in the filter, in place of the triode NMOS,
       because the window's ends follow the RC corner more than 1/gm of the output stage (design notes,
       "Bandwidth at the crossings"); the Rq unit 1.9% longer. Row otra_load_lag, the lag that the load
       leaves on the integrator position after Rz1's lead: -1.4327, -0.4398 and 0.523183 ns at
       ss_cold, tt and ff_hot (otra, commit 60a659f). bw_abs at 28.2132% ss_lowrc_cold, 29.6672%
       ff_highrc_hot, 29.9196% ss_cold at 85 C and 29.874% ff_hot at -40 C (ac, commit d19b599), and at
       tt, ss_cold and ff_hot in ``make test``.
   * - 28
     - The passives spread 1/(Rq C1) by about 1.785 over corners and temperature against the 1.857
       of the window, which leaves about 4% for the passive code slope (2.0% with ideal OTRAs, commit
       260c7b1), the lag's change from the cold to the hot end (about 1.6 to 4.6 ns, the review's
       reading of the code-range ends) and mismatch (-4.15% to +3.49% of the bandwidth at code 8 over
       30 samples, ac, tt, make test on commit 1b8e247).
     - blocking
     - The passive code slope removed, the lag made to track, and the mismatch spread halved by
       finding which excess phase moves it.
     - Partly. The lead now grows with the RC corner, which the rows above meet. The passive code
       slope was not removed and the mismatch spread was not halved; both are listed in
       ``signoff/pending``. ``make share`` runs both RC-temperature ends and prints the ideal
       bandwidth's flatness.
   * - 29
     - The sink bias starts last. ib, pcassink, pcas, xpnbiasc and nbias charge one after another,
       nbias starts near 0.8 us, and the outputs sit near the rails until about 2 us at 1.62 V, so the
       release comes before the conveyor holds its inputs. The trial feed ends at 25% of the current
       and does not latch.
     - serious
     - A gate bias for xpnbiasc that is valid at enable and a feed that latches off near 90% of the
       final current, or diode units switched in during wake.
     - Partly. A latched feed from a copy of the sources starts nbias with ib. xpnbiasc keeps its
       gate on pcas, because on vss it sat in triode and failed the headroom row (design notes, "Sink
       cascode gate at enable"). The release bench now watches nbias and pcas of every OTRA as well as
       ib1 to ib3, and the row is still missed: -0.392 us at ss_low, 27 C and 1.62 V, 55 of 81
       combinations short, with OTRA 2's nbias last in all 81 (``make release``, commit 37af287).
       Listed in ``signoff/pending``.
   * - 30
     - The named cause of the supply crossing's miss is not the cause. The 28.9 fF from ib to out
       injects about 45 nA/V into a node under 1 kOhm, below -60 dB. -45.5191 dB at ss_lowrc_cold
       against -27.0565 dB at ff_highrc_hot (supply, make test on commit 7665ea6) points to two paths
       that cancel at one end and add at the other, the net p/n imbalance of vdd-following
       capacitance into inp/inn, drainp/drainn and mirror/comp, and the band narrowed by the load.
     - serious
     - Separate the two paths by the integrator's equivalent input current per volt of vdd, and
       balance what the extraction shows.
     - Partly. The otra bench prints the integrator's equivalent input current per volt of vdd beside
       the input level (49.1298 nA/V at tt, 62.0217 at ss_cold and 45.9944 at ff_hot, otra, ``make
       test`` on commit b9b1e58). After the bandwidth work the supply row gives -28.0367 dB at
       ff_highrc_hot and -45.8199 dB at ss_lowrc_cold (same run). The two paths are not yet separated
       or balanced, and the row stays listed in ``signoff/pending``.
       ``signoff/records/crossing_supply_rejection_3.txt`` gives the finding, and records 1 and 2
       there are marked as diagnostics.
   * - 31
     - ``option rshunt``, set after a missed operating point in ``benches/code_sweep.spice``, stays
       on for every later op, ac and transient of the deck. It fired at carrier ff_hot (code 6) and ac
       tt sample 24 (code 10) in the CI run of commit 1b8e247.
     - serious
     - Reset the option after the operating point, steer the solve with ``.nodeset`` on the latch and
       bias lines, and print the number of codes that needed help.
     - No shunt at all, since ngspice cannot take the option off again. Every operating point
       starts from nodesets taken from a 2 ms transient from power-on, and a probe marks a point that
       only the transient fallback found. Rows op_help, op_help_mismatch, op_help_crossing,
       op_help_carrier, crossing_op_help and crossing_op_help_carrier hold the count at 0 at every
       corner and over the 30 samples at tt (ac and carrier, commit e4f1418, and ``make test`` on
       commit b9b1e58). No code missed, so the startup bench had no code to run at. The stability
       bench takes the same steering (design notes, "Stability bench on a fallback operating
       point").
   * - 32
     - The noise groups counted the mirror cascodes, the fold devices and the input devices as bias.
       They counted attempt 3's source degeneration as bias too, so its resistor noise was hidden
       there and the sources looked nearly silent.
     - minor
     - ``benches/noise_shares.py`` groups the noise by function. The mirror takes its cascodes and
       degeneration, the sources take theirs, and the sinks, fold devices, input devices, output
       stage, bias lines and filter resistors each have a group. The noise records are restated with
       these groups.
     - ``tests/test_noise_shares.py``. noise, tt, ``--schematic`` on commit 7379792: 385.121 uVrms,
       with the mirror at 262, the sources 230.7, the sinks 111.8, the input devices 86.68, the bias
       lines 36.66, the fold devices 1.37, the output stage 5.122 and the filter resistors 69.45
       uVrms. Records 1 to 3 of ``signoff/records/noise_budget_*.txt`` give the baseline and both
       attempts with these groups.
   * - 33
     - The ib boost's pull-down carries 0.98 to 2.27 uA against 4 uA from xtrip, so the boost ends at
       25 to 57% of the final current, not near it as its comment says. A supply ramp with pd held
       low starts with det high, so the boost fires during the ramp, and no bench covers that.
     - minor
     - The comment says what the boost does. A startup case ramps vdd from 0 in 10 us with pd low.
     - The comment now says that the boost stops at 25 to 57% of the final current. The bench
       ``startup_ramp`` ramps vdd from 0 in 10 us with pd low, then enables: ramp_idd_peak 1.0022 at
       worst (ss_cold) and ramp_out_settle 4.61084 mV at worst (tt) (startup_ramp, commit 62a425f),
       and the rows run in ``make test``.
   * - 34
     - Each crossing corner met the bandwidth row only at its own supply end (31.5756% at
       ss_lowrc_cold, 1.98 V).
     - minor
     - MIM replaces the accumulated PMOS lead capacitors, Rq unit 96.38 um.
     - crossing_bw_abs_high_supply and _low_supply: 28.6132%, 28.6376% (``make test``, fc37893).
   * - 35
     - The documents implied that a trim at 27 C holds over temperature and that vbp takes any heavier
       load.
     - minor
     - The datasheet and README say when to trim and that the figures hold with the one vbp load.
     - No run, documents only.
