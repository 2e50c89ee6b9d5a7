PALTRA design review
====================

The plan was reviewed before design work by working concrete failing cases through it. A second review
of the plan added the passive-corner crossing. This table keeps each finding with its failing case,
its severity, the fix, and the test or run that now covers it. Figures name the ``signoff sim`` run
(bench, corner, commit) that made them, and every row is also run by ``signoff run`` in CI.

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
     - Project row otra_headroom (at least 50 mV) on the otra bench at every corner, which also
       prints the reference current. At ss_cold 74 mV and 0.93 uA (otra, ss_cold, commit ad1825a).
   * - 2
     - OTRA input resistance in series with C1 and C2 widens the bandwidth with code (31 kHz at code 15
       in the first budget, by hand calculation).
     - blocking
     - A MIM capacitor Cx from the other input of each integrator to vcm cancels the lead.
     - otra bench prints r_in at every corner, 5.8, 6.5 and 7.3 kOhm at ss_cold, tt and ff_hot (otra,
       commit ad1825a). ac bench rows bw_abs and bw_flat at every corner.
   * - 3
     - Summer lag narrows the bandwidth with code (12 kHz at code 15 in the first budget, by hand
       calculation).
     - blocking
     - R2, Rin and the bank scaled down four times, the summer takes its own small Cc3 on ``comp``,
       and Ca across Ra cancels the rest.
     - ac bench prints the bandwidth at all 16 codes at every corner. bw_flat 4.1% at tt (ac, tt,
       commit ad1825a).
   * - 4
     - Integrator loops lack phase margin once C1 or C2 looks like a short (about 24 degrees).
     - blocking
     - A Miller MIM on each ``comp`` pin, counted in C1 and C2. The summer's Cc3 was raised to 0.3 pF
       after it showed 50.6 degrees at ff_hot and code 0 (stb, ff_hot, commit 3baa3fd).
     - stb bench at every corner, OTRA 3 at codes 0, 8 and 15, and a second pass with both discharge
       switches held closed. Worst 68.0 degrees (stb, ff_hot, commit ad1825a).
   * - 5
     - Finite transresistance of 10 MOhm adds 4 kHz of bandwidth and fails bw_abs at ff_hot.
     - serious
     - Cascoded current-differencing mirror, transresistance above 200 MOhm.
     - Project row otra_transresistance (at least 100 MOhm) on the otra bench at every corner
       (213 MOhm at ff_hot, otra, ff_hot, commit ad1825a), and bw_abs at ff_hot.
   * - 6
     - Trim window closes once the OTRA errors are counted (code 15 under 305 kHz at tt).
     - serious
     - The window is set with the OTRAs in place, and the segmented bank spans 188 to 320 kHz at tt.
     - ac bench at every corner and its 30-sample mismatch rows. Worst sample 1.99% after trim and
       a 4.90% step (ac, tt, 30 samples, commit c0196a5).
   * - 7
     - Coupled resonator start-up. 150 mV left on C1 at release rings through all three outputs.
     - serious
     - Discharge switches held closed until ``ready``.
     - startup bench at every corner watches ``vbp``, ``vlp`` and ``vsum``. A second run of the same bench
       puts 1.8 pC on C1 just after release (150 mV on the nominal 12 pF, 129 mV at ss_cold) and prints
       the deviation from 40 us on as a stretch row. At ss_cold it is 14.3 mV, under the 20 mV of
       out_settle (startup, ss_cold, commit a5007e9).
   * - 8
     - The bench reference keeps flowing in power-down and either enters vdd or parks ``ibias`` at
       the bench's supply.
     - serious
     - In power-down the reference is steered to vss. Only the mirror outputs are cut.
     - sleep bench at every corner prints V(ibias). 2.4 mV at ff_hot (sleep, ff_hot, commit
       ad1825a).
   * - 9
     - Noise budget does not close (resistors alone 70 uVrms in the first values).
     - serious (stretch row)
     - Impedance scaling of finding 3. The OTRA share is still far over its budget.
     - noise bench prints the resistors' and the OTRAs' shares. 618 uVrms in all, 45 uVrms from
       resistors (noise, tt, commit ad1825a). Unmet and listed in ``signoff/pending``.
   * - 10
     - Passive corner against the far temperature end. Low R and C at -40 C push code 0 above
       250 kHz, and high R and C at 85 C pull code 15 below it. The plan's bank gave at most 1.59 to 1.
     - serious
     - Passives budgeted at x0.76 to x1.36 of nominal. The segmented bank gives near-equal f0 ratios
       over 188 to 320 kHz at tt (ratio 1.70).
     - Project rows f0_trim_crossing, bw_abs_crossing and bw_flat_crossing run ac at -40 and 85 C at
       both extreme corners. 0.66% after trim at ff_hot and -40 C, 1.37% at ss_cold and 85 C, and a
       bandwidth error of 28.6% and 27.9% (ac, commit ad1825a). The bandwidth error was 31.2% at
       ff_hot and -40 C before Rq was lengthened by 2% (ac, commit c0196a5).
