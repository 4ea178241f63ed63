Design review findings
======================

The design review of the plan worked concrete cases by hand; nothing was simulated for it. The
table keeps each fault it could show, what changed, and the bench or run that now covers it. DR1
to DR10 came from the first plan, DR11 to DR15 from the revised one, and DR16 from a second
reading of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Hysteresis made in the folded cascode's latch load forces alpha near 1.1, so 10 mV past the
       trip only about 1 uA pulls a 60 fF node over 0.6 V, about 50 ns at tt
     - serious
     - Gm stage into low-swing diode loads (gain near 4), then a PMOS decision pair with diode and
       cross-coupled loads at alpha near 1.5 and a push-pull output
     - comparator bench, delay_10mv and delay_5mv rows
   * - DR2
     - With alpha near 1.05, DIBL and load mismatch take the hysteresis of a 3 sigma part below 5 mV
     - serious
     - The decision stage's ratio errors are divided by the preamp gain
     - trip bench, project row hysteresis_samples (30 samples at tt)
   * - DR3
     - A triode device gated from the source line itself drops at most that line's 0.1 V overdrive,
       leaving every source at or below V_Dsat
     - serious
     - Gate-reference diode (V_ov7 0.45 to 0.75 V), triode device and cascode replica for each
       polarity, and a replica stack for each source line
     - margins bench (recorded in margins.txt), tail bench
   * - DR4
     - An uncascoded NMOS feed into the PMOS branches sees V_DS move by 1.4 V over the supply range,
       which spends the 2 % tail budget in DIBL
     - serious
     - Every feed that copies a current is cascoded; no branch feeds an earlier one
     - tail bench, tail_supply row
   * - DR5
     - A 0.25 V sink overdrive puts the sinks' V_DS near 0.46 V at 125 C, and at ff, 125 C and
       0 V common mode the pair leaves saturation
     - serious
     - Sinks at 0.13 to 0.15 V overdrive with W L near 100 um2
     - comparator and function benches at ff_hot with vcm = 0, margins run
   * - DR6
     - A 5 mV step outlasting a short window fails its measurement and voids the binding rows of
       the same run
     - serious
     - Step windows of 500 ns, the 5 mV figures in the bench's may_fail, the step starting 100 mV
       outside the band
     - comparator bench
   * - DR7
     - A fast trip ramp adds its lag to each trip point and inflates the hysteresis
     - minor
     - Trip points from DC sweeps in each direction
     - trip and comparator benches
   * - DR8
     - The noise budget left out the sinks and loads, which bring the thermal part to 120 to
       150 uVrms at 125 C
     - minor
     - Budget restated with the sinks' gm ratio as the lever
     - noise bench at both temperature and common-mode ends
   * - DR9
     - The buffer, push-pull stage and bench load see 3.6 V, above the kit's 3.3 V V_GS rating, with
       devices shorter than the rated length
     - minor
     - Full-rail devices and the bench load at L of at least 0.6 um (NMOS) and 0.5 um (PMOS); the
       datasheet states the 3.6 V condition
     - netlists of hysteresis, buffer and the bench load
   * - DR10
     - The offset budget summed to 1.57 mV, above the 1.5 mV typical stretch row
     - minor
     - Budget restated; the stretch row is printed and may stay unmet
     - trip bench, offset_sigma_typical row
   * - DR11
     - An NMOS decision pair below PMOS diode loads at 0.5 V overdrive leaves its tail about 0 V at
       ss, -40 C and 2.2 V
     - serious
     - PMOS decision pair on a PMOS tail from vbp, whose V_SD is V_SG(diode) - V_SG(pair)
     - comparator and function benches at ss_cold, 2.2 V, 0.8 V common mode
   * - DR12
     - Two stacked reference diodes put ibias near 2.15 V slow and cold, which a PMOS mirror on
       2.2 V cannot reach
     - serious
     - A single NMOS pin diode and a feed-forward branch for the NMOS feeds' cascode gate; the
       bench reference is a cascoded PMOS mirror with real compliance
     - every bench at ss_cold and 2.2 V; the supply bench prints ibias_pin_v
   * - DR13
     - Device probes in the tail bench fail on an extracted netlist and void the tail_supply row
     - serious
     - The tail bench reads pin currents only; margins come from a separate schematic-only bench
     - tail bench; margins run
   * - DR14
     - About 100 fF of decision-pair gate on each diode node gives the preamp stage 10 to 13 ns,
       not 2 ns
     - minor
     - Delay budget restated at 30 ns before extraction
     - comparator bench
   * - DR15
     - The sinks' gm is 1.3 to 1.7 times the pair's, so they add 1.3 to 1.7 mV of offset
     - minor
     - Offset budget restated at 1.9 to 2.2 mV; the first cut then measured 3.1 mV, and the sinks
       went to four times the area (unit 7.2/6) and the pair to W/L 80 (see design failures)
     - trip bench, offset_sigma rows, make mc
   * - DR16
     - Printing the offset as a magnitude makes the sigma over samples about 0.60 of the true
       sigma, so a 4.5 mV part would pass the 3 mV row
     - serious
     - The offset is printed signed; only figures judged run by run are magnitudes
     - measurement tests with offsets of both signs; trip and comparator benches
