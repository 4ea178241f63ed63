Design review findings
======================

The design review of the plan worked concrete cases by hand; nothing was simulated for it. The
table keeps each fault it could show, what changed, and the bench or run that now covers it. DR1
to DR10 came from the first plan, DR11 to DR15 from the revised one, and DR16 from a second
reading of the revised plan. DR17 to DR21 came from a review of the first cut, which ran the
schematic at full steer, under mismatch at both common-mode ends and through power-up; the
figures in their fixes are from the runs named there. DR22 to DR26 came from a review of the plan
for speed margin and modes, and DR27 to DR30 from a review of the drawn core, the model and the
datasheet, which ran overload steps, mismatch on the delay and the CI time. DR31 to DR35 came from
a review of the speed revision, and DR36 to DR40 from a review of the mode plan at its edges. DR24,
DR35 and DR37 concern the fast range and the hysteresis select, which are not built yet.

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
     - Step windows of three times the 50 ns limit (150 ns; 500 ns before the benches were
       shortened for CI time), a 5 mV edge missing from its window a note and the 5 mV figures
       in the bench's may_fail, the step starting 100 mV outside the band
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
   * - DR17
     - At 125 C and 0 V common mode the input pair's V_SD at balance was 98 to 176 mV against a
       V_Dsat of 147 mV over the five process corners, because V_DS of the NMOS fold sinks, set by
       the triode reference, rose to 0.35 to 0.38 V hot. Under mismatch one trip sample in 30
       at ff, 125 C, 2.2 V and 0 V showed 17.8 mV of hysteresis, against 12.0 mV at 0.8 V
     - serious
     - M7n became ten series units of 1/2.5 um, whose upper units' body effect offsets the rise of
       its overdrive with temperature, so V_DS6 follows the sinks' V_Dsat. The sink under the full
       fold current now sits 115 to 152 mV above V_Dsat over the CI corner points, inside the 111
       to 159 mV that a plain diode per side gives. The pair went to L = 3 um, which raises its
       V_SG and the tail with it
     - make margins (pair and sinks at balance and full steer); project rows offset_sigma_ends and
       hysteresis_samples_ends (30 samples at 0 and 0.8 V, -40 and 125 C, every corner); make mc
   * - DR18
     - The margins bench held the input at -50 mV, where the pair splits 7.35 / 2.28 uA at ff,
       -40 C, so it reported a state that is not full steer. At -0.3 V the loaded fold cascode at
       ss, 125 C, 2.2 V was 58 mV into triode and the pair's on side 105 mV
     - serious (measurement)
     - The bench probes balance and +/-0.3 V, with the pair and every hysteresis device added. The
       diode loads went from 3.6/3.6 to 4.2/3.2 um, whose lower V_SG at the full 15 uA leaves the
       loaded cascode 78 mV above V_Dsat at its worst point (ss, 125 C, 2.2 V, 0.8 V)
     - make margins, recorded in doc/margins.txt and doc/margins_summary.txt
   * - DR19
     - With no current into ``ibias`` the operating point had ``out`` high at ss_cold and low at tt
       and ff_hot, and a 100 ns supply ramp at ss, -40 C, 2.2 V gave a 1.27 us high glitch while
       ``vbn`` charged; a buck converter reads that as a false trip
     - serious
     - A bias-valid clamp in the hysteresis cell pulls ``hout`` low until a sink unit on ``vbn``,
       in series with a switch that closes only once the supply leaves the preamp room, overcomes
       a weak always-on PMOS string and a MIM capacitor to the supply, so ``out`` is low whenever
       the bias is absent or settling
     - function bench from t = 0 through the ramp, with a late and an absent reference (rows
       function_typical and function_all); planted fault clamp_sense_on_vbp
   * - DR20
     - M7n (L = 24 um) and M6n (L = 18 um) were outside the 0.45 to 10 um over which the kit's
       sg13_hv models are valid, so V_DS6, its temperature slope and its mismatch were
       extrapolated
     - moderate
     - Long devices are series units of 10 um or less (M7n ten of 2.5 um, M6n two of 9 um)
     - a unit test holds every sg13_hv device of the cells and the fixture inside the kit's
       length and finger-width range (make unit)
   * - DR21
     - The bench wiring (supply, reference, drive, load) was repeated in four decks and the
       three-sweep trip block in three, so a change to one could miss the others
     - minor
     - One harness subcircuit in the fixture for the comparator, trip, noise and supply benches,
       and one trip-sweep script for the comparator, trip and function benches. The function and
       margins benches wire their own supply, since they ramp it or probe inside the macro
     - the benches named in the fix
   * - DR22
     - Referred to the input the diode nodes move at Gm / C, so raising the gain into the decision
       stage slows them as much as it speeds the decision: gain 5 at ff_hot took the model's 10 mV
       delay from 42.6 to 51.4 ns
     - serious
     - Speed from Gm / C at the same gain and current. The input pair went to 60/1.5 um (W/L 40,
       from 60/3), the decision pair stayed at 20/0.5 um on a tail raised to 15 uA, and the
       decision loads went to L = 1.2 um with alpha 7/5 (from L = 1.8 um, 4/3). A 13.2/0.5 um
       decision pair was tried and dropped (doc/speed.rst). The 10 mV delay at ss, 125 C, 2.2 V, 0 V
       fell from 43.6 to 32.5 ns on the schematic and from 48.4 to 37.7 ns with bias and preamp
       extracted; doc/speed.rst keeps each sizing tried
     - delay_10mv and delay_spread_10mv rows; doc/speed.rst
   * - DR23
     - A positive-feedback load or a bleed that raises the gain to 5 turns the light diode off at
       full steer, and recovering it costs about 24 ns
     - serious
     - No positive-feedback load or bleed was added; the gain stays near 2.5 and the light diode
       keeps 5 uA at full steer
     - project row overload_delay_10mv, a step from full steer at every CI point
   * - DR24
     - At twice the current the fold cascode has no room at 2.2 V (ss, 125 C, 0.8 V)
     - serious
     - Open: the fast range is not built yet
     - listed in signoff/pending
   * - DR25
     - A trim current copied from the reference gives a step I / Gm that moves by -13 to +21 %
       over process and temperature, unlike the offset it cancels
     - serious
     - The trim acts as a voltage. A PMOS trim pair (10/3 um, 2.5 uA tail) on the fold nodes takes
       its gates from a 63-unit rppd ladder, so the step is a ladder voltage times the trim pair's
       gm over the input pair's, and both gms follow temperature alike
     - trim bench, rows trim_range_up, trim_range_down, trim_step, trim_monotonic and
       trim_step_drift at every CI corner
   * - DR26
     - A fine trip sweep that starts inside the hysteresis band can start on either branch and
       return the window's start, which nothing flags
     - serious
     - Every leg of the trip sweeps starts at its own end of the +/-20 mV range and reaches its
       3 mV fine window by 1 mV steps along one branch; a crossing outside the window moves the
       window and sweeps again, and the measurement refuses a crossing between points more than
       0.15 mV apart
     - known-answer tests on a bistable test deck (tests/test_trip_sweeps.py: a 12 mV band around
       a 3 mV window, trip points on the coarse grid, no crossing, a trip point near the range's
       end) and the measurement's tests
   * - DR27
     - The 10 mV delay after 3 us of 0.5 V overload was 58.4 ns at ss, 125 C, 2.2 V, 0 V (49.3 ns
       from 100 mV outside the band), 8 to 9 ns over the normal step at every CI corner
     - serious
     - The cause was the input pair's tail node, which carries the pair's wells and sat 0.1 V low at
       full steer (doc/failures.rst). With the pair at L = 1.5 um the delay after overload is
       41.9 ns there, 4.2 ns over the normal step (bias and preamp extracted)
     - overload bench (from the settled overload, which gave the delay of a 3 us hold to
       0.02 ns), project row overload_delay_10mv at every CI point
   * - DR28
     - Over 16 mismatch samples at ss, 125 C, 2.2 V, 0 V the 10 mV delay was 46.9 to 50.1 ns, two
       samples over 50 ns, and the delay rows are judged without mismatch
     - serious
     - The faster decision path of DR22
     - project row delay_10mv_samples (16 samples at that point, overload bench)
   * - DR29
     - The least hysteresis of 3600 ``make mc`` samples was 5.08 mV (ff, -40 C, 0.8 V), 0.08 mV
       from the limit
     - moderate
     - Target of 1 mV inside the window at every ``make mc`` point. The new sizes keep the nominal
       band where it was (9.0 to 15.5 mV); ``make mc`` at them gives 5.28 to 18.40 mV, so the
       target is missed at ff_hot and tt, -40 C. The spread about the nominal band (about 3.7 mV
       below, 2.9 mV above) and the band's growth with kT/q (1.73 times) leave no centring that
       holds 6 and 19 mV; it needs about 7 % less spread from the decision stage's mismatch or a
       flatter band
     - make mc (doc/mc.txt); open in signoff/pending with that analysis
   * - DR30
     - CI took 33 minutes, most of it about 450 trip-bench runs of six 450-point DC sweeps
     - moderate
     - One coarse sweep and one fine sweep of four legs (DR26): a trip-bench run takes 11 s instead
       of 39.5 s on the extracted core at tt. Then shorter transients (the comparator's steps in
       one run of 150 ns phases, the function pattern in 1 us levels, the model's decision steps
       in 150 ns) and nodesets that start each trip sweep from the last solution of the one
       before: CI from 29 to 24.1 to 27.4 minutes (three runs), against the aim of 15, since a trip run still spends
       up to 1000 Newton steps at each jump (200 steps lost a run)
     - CI time of a clean clone, recorded in the README; open in signoff/pending
   * - DR31
     - The fault clamp_sense_on_vbp patched the hysteresis netlist, but the drawing tied the sense
       gate to vbn by hand, so the slip was never drawn and the macro's configuration ended
       SIGNOFF OPEN
     - serious
     - The clamp's release moved into the enable cell, which the layout script draws from its
       netlist, so a patch of cells/enable.spice changes the drawing too; the fault now builds the
       enable cell. The trim cell is drawn the same way, so its sign fault reaches the drawing
     - faults clamp_sense_on_vbp (function_all) and hold_capacitor_small in the macro's
       configuration, trim_sign_swapped (ladder_unit) in the trim configuration
   * - DR32
     - The model's noise was the integral of the noise bench's own .noise spectrum, so the model's
       error on noise compared a figure with itself
     - moderate
     - The model's noise comes from an equation: the thermal noise of the input pair, the fold
       sinks, the diode loads and the trim pair, each referred to the input through its gm over
       the pair's, and the flicker noise of each pair from its gate area with one coefficient
       fitted at tt (doc/model.rst)
     - model bench, which prints the equation's error against the noise bench at each corner
   * - DR33
     - DR22's fix named a 13.2 um decision pair, which the cell no longer had
     - minor
     - DR22's fix names the 20/0.5 um decision pair that the cell has, and the 13.2 um trial as a
       trial
     - this table
   * - DR34
     - CI's time was quoted as one machine's wall time
     - minor
     - CI runs its test command under /usr/bin/time and prints user plus system CPU time against
       9,000 s, signoff's own time for each check and each bench's simulation time summed over its
       runs (python3 -m ninecornercomp.citime)
     - the CI time table at the end of .ci/run, copied into the README with its run
   * - DR36
     - en edges with the input inside the band give a false edge if vbn is cut before the tail,
       or if the clamp lets go when one sink unit outdraws the always-on string
     - serious
     - en drives the clamp directly (hold pulled high by a PMOS on en), the PMOS lines go to vdd
       through short switches and vbn to vss through a long one, so the tail stops first, and a
       settled detector (a quarter sink unit on vbn against half a quarter source unit on vbp)
       holds the clamp until the sinks carry well over half their current. At 0.9 of a quarter
       source unit the two currents met at tt, -40 C and the clamp never let go
       (doc/failures.rst)
     - enable bench, rows enable_edges at every CI corner, enable_edges_slow_hot (ss, 125 C,
       2.2 V) and enable_edges_fast_cold (ff, -40 C, 3.6 V), enable_out_low; function bench case
       enable
   * - DR38
     - An off-current row on vdd alone passes while the reference still sinks 10 uA into ibias
     - serious
     - An NMOS switch on en opens the pin from the bias cell, and iref and every bias line are
       driven to their off rails; the shared reference's mirror then saturates and passes no
       current into the pin
     - enable bench, row enable_off_current (current from vdd plus current into ibias); enable
       configuration's row lines_off
   * - DR39
     - A ladder fed from a copy of the flat reference drifts with its resistor and eats the
       residual budget
     - moderate
     - rppd units (+170 ppm/K) fed by a copy of the bias unit at L = 1.5 um, whose current grows
       about 9 % from -40 to 125 C; with the two pairs' gm ratio the step grows 1.14 times over
       that range, as the offset does (1.12 to 1.16)
     - rows trim_step_drift (1.044 to 1.236) and residual_cold_low, residual_cold_high,
       residual_hot_low, residual_hot_high (sigma at most 0.5 mV over 20 samples)
   * - DR40
     - A range of 4 sigma is spent on a 4 sigma part's own offset, leaving no deliberate offset
     - moderate
     - The range covers 4 sigma of the worst make mc point (1.72 mV) plus 3 mV, 9.88 mV each way;
       the ladder gives about 12 mV. The trim pair's gates sit on a replica of the fold node, so
       it keeps the input pair's room at 0 V common mode when hot
     - rows trim_range_up and trim_range_down at every CI corner
