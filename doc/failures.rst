Design failures and their fixes
===============================

Each entry is a failure met while building the first cut, with its cause and the fix.

Trip-point measurement lost its value between sweeps
----------------------------------------------------
The comparator deck measured the upper trip point after the upward DC sweep and used it after the
downward one. ngspice keeps a ``meas`` result in the plot of its own analysis, so ``$&step_upper``
was gone once the second sweep had run, ``alterparam`` failed, and every comparator run was voided.
The fix stores each trip point in a shell variable (``set upper = "$&upper"``) right after its
measurement, and the threshold vector is made again in each plot.

Function bench measured a vector that DC sweeps do not make
-----------------------------------------------------------
``meas ... find v(inp,inn)`` fails in a DC plot, since ngspice makes no vector of that name there.
The fix forms ``vid = v(inp) - v(inn)`` in each plot before measuring.

Trip points taken from the wrong branch of a DC sweep
-----------------------------------------------------
In the whole run of the first cut, the comparator bench at ff_hot, -40 C and 3.6 V printed a
hysteresis of -0.35 mV and delays of 97 ns (10 mV) and 506 ns (5 mV). The circuit was sound: a
point of the 0.05 mV DC sweep took more than the 50 Newton steps that ngspice allows a DC sweep
point (``itl2``), so ngspice solved it again from scratch by gmin stepping and its transient
fallback, which settled on the other stable state inside the hysteresis band. The trip point was
then read at -5.1 mV on the way up, and the steps, placed from that trip point, carried almost no
overdrive. Run by hand on the same deck, ``itl2=500`` gives 4.725 and -4.725 mV with no restart.
The fix sets ``itl2=500`` in the trip, comparator and function benches.

Offset sigma over the 3 mV limit
--------------------------------
The first cut measured an untrimmed offset sigma of 3.14 mV at tt and 3.27 mV at ff_hot (30
mismatch samples each, whole signoff run on the schematic). The hand estimate had said 2.0 mV
because it took the input pair's gm from square law (102 uS, where the operating point gave
75 uS at W/L 40, near weak inversion) and left out the decision stage's NMOS loads. With the
operating point's gm and the kit's Pelgrom figures (A_VT 7 and 4.5 mV um), the terms were: fold
sinks 1.7 mV (their gm, 131 uS at 0.14 V overdrive, exceeds the pair's), decision loads 1.2 mV,
input pair 1.0 mV, diode loads 0.7 mV, decision pair 0.5 mV.

The fix, the first attempt: the input pair went to W/L 80 (120/1.5, 89 uS), the fold sink unit to
7.2/6 (same W/L and overdrive, four times the area, and the vbn replica with it), and the decision
loads and the push-pull mirrors to L = 1.8 um. The sizing code now takes each gm from
I / gm = n U_T + V_ov / 2 and counts the decision loads; it estimates 1.34 mV. The whole signoff
run then gave 1.51 mV at tt and 1.63 mV at ff_hot, with the 10 mV delay up from 29 to 34 ns at
worst.

The stretch row for the typical corner, 1.5 mV, was still missed at 1.51 mV. The second attempt
doubled the area of the preamp's PMOS diode loads (3.6/3.6 for 2.6/2.6): 1.45 mV at tt from the
trip bench's 30 samples, for 36.4 ns instead of 33.9 ns of 10 mV delay and 47.3 ns instead of
44.5 ns of 5 mV delay at ss_cold, 125 C, 2.2 V, 0 V common mode (comparator bench, schematic).

One mismatch sample in 30 with the preamp switched off
------------------------------------------------------
After the offset fix, the whole signoff run voided the trip rows: in sample 3 at tt, ``out`` never
crossed vdd/2 in either sweep. The operating point of that sample had ``vbnc`` at 3.07 V and the
fold nodes at 1.9 V, so the input pair had no V_SD and carried nothing. The cause was in the bias:
the triode device M6n stays in triode only while I6 / I7 < 1 / m, and I6 and I7 come from two PMOS
feeds of 5/1 whose currents mismatch by about 3 % sigma with M6n and M7n. With m = 0.925 the room
was 8 %; in sample 3 the vbnc feed gave 1.276 uA and the m7n feed 1.152 uA (11 %), M6n saturated,
and vbnc rose until its feed ran out of V_SD. The same sample number had failed at ff_hot in the
first run, with m = 0.906.

A first fix, feeds of 26/4 for a quarter of the mismatch, passed the 30 samples but moved the
feed current's temperature behaviour away from the tail's and widened the NMOS margin spread to
80 to 181 mV. The fix kept is the one the lecture's own example takes (High-Swing Bias 4 in
EECS 240 Analog Integrated Circuits, Lecture 7: Current Sources, with m = 0.5): m = 0.75, which
leaves 33 % of room, with M7n at W/L 1/24 for a larger overdrive so that V_DS6 stays where it was.
The PMOS side keeps m = 0.875, 14 % of room against about 3 % sigma. ``make mc`` records the
300-sample runs in ``doc/mc.txt``.

Trip points read early by a DC sweep
------------------------------------
The first ``make mc`` run (300 samples at ss_cold) gave 5 samples with hysteresis under 5 mV
(3.45 to 4.85 mV), against 8.2 mV typical and a sigma of 0.9 mV. Sample 131 swept upward on the
bench's 0.05 mV grid tripped at 1.45 mV; on grids of 0.02, 0.1, 0.25 and 0.5 mV it tripped at 5.58
to 6.0 mV, with the decision node still at 0.12 V at the early trip where it reaches 0.48 V just
before the others. A Newton step had landed on the other branch of the bistable circuit with no
convergence failure to show for it; ``itl2`` does not help. Two samples of that run had also been
solved again from scratch (gmin and transient fallback) and landed on the other branch.

A sweep can leave a branch early but never late, since the branch ends at the trip point. The
trip, comparator and function benches now sweep three times each way, on grids of 0.045, 0.05 and
0.055 mV, and take the latest crossing of each direction; the measurement prints a note when the
sweeps disagree by more than 0.2 mV. In the next 30-sample trip run at ss_cold, 2 samples had one
sweep of three leave early (-0.40 against 3.72 mV, and 0.42 against 3.33 mV), and the other two
agreed. The trip bench takes 42 s instead of 17 s for 30 samples on 7 cores. The grids were later
coarsened to 0.09, 0.1 and 0.11 mV over +/-20 mV, a third of the points, to keep CI inside its
time; that moves a trip point by at most half a step.

Input pair short of V_SD at 0 V common mode when hot
----------------------------------------------------
At 125 C and 0 V common mode the pair's V_SD at balance fell to 98 to 176 mV against a V_Dsat of
147 mV over the five process corners (operating points on the schematic). The NMOS fold sinks'
V_DS, which the triode reference sets, rose to 0.35 to 0.38 V hot and took the room. The cause
was M7n's overdrive, which rises faster with temperature than the sinks' V_Dsat, so V_DS6 rose
with it; the sinks' margin then spanned 85 to 209 mV over the corners.

Two single long devices (M7n and M6n at 20/15 and at 24/18 um) only moved the window. The fix
kept is M7n as ten series units of 1/2.5 um: the upper units sit on the drop of those below, and
their body effect, which grows with temperature, offsets the rise of the overdrive. M6n is two
units of 1/9 um, so every device is inside the model's length range. With the pair at L = 3 um,
which raises its V_SG and the tail with it, ``make margins`` gives the sink under the full fold
current 115 to 152 mV above V_Dsat over the CI corner points, and the pair at least 64 mV at
balance (ff, 125 C, 0 V, 3.6 V).

Fold cascode in triode at full steer
------------------------------------
With the margins bench at full steer (-0.3 V), the cascode carrying the whole fold current at
ss, 125 C and 2.2 V was 58 mV into triode. Its drain is the diode load's gate, which sits V_SG
below the supply, and the V_SG of the 3.6/3.6 um loads at that current left too little. The loads went to
4.2/3.2 um (W/L 1.3) for a lower V_SG, which leaves that cascode at least 78 mV above V_Dsat.

Output undefined without bias
-----------------------------
With no current into ``ibias`` the push-pull driver floats, and ``out`` settled high at ss_cold
and low at the other corners. The bias-valid clamp holds ``hout`` low through an NMOS whose gate,
``hold``, a weak always-on PMOS string pulls high until a sink unit on ``vbn`` pulls it down. It
took three more fixes to hold ``out`` low through every power-up of the function bench:

- The first clamp passed the 10 us supply ramp but not the 100 ns one. Below about 1.2 V the
  string is too weak to charge ``hold``, and leakage of the pull-up lifted ``hout`` to half the
  supply. The gate of a 5/5 um NMOS then coupled ``hold`` to the supply.
- With the push-pull at two fingers a mirror, ss_cold at 0.8 V common mode gave a high pulse at
  5.6 us of the 10 us ramp (1.23 V). ``vbn`` is within 50 mV of its final value from about
  1.2 V of supply, before the diode loads leave the preamp any room, so the clamp let go while
  the decision stage still picked its state at random. A switch in series with the sense
  device now closes only when ``supply_ok``, a PMOS diode's V_SG below the supply, exceeds V_TN:
  1.7 V at ss, -40 C.
- At tt and ff_hot, 0.8 V common mode, ``out`` then went high at 2.1 to 3.0 us (0.8 to 1 V of
  supply). ``hold`` reached only half the supply: the string is in weak inversion there, and the
  NMOS gate couples only once ``hold`` lags the supply by V_TN. A 54 fF MIM capacitor from the
  supply to ``hold`` (6 by 6 um, against about 15 fF on the node) makes it follow from 0 V.

- The whole run then found the comparator dead at ff, -40 C, 3.6 V: ``out`` stayed low over
  the whole trip sweep. The eight-unit string carried 0.92 uA there, as much as the sink unit,
  so ``hold`` sat at 1.6 V and the clamp never let go. At one finger the clamp had lost to the
  push-pull, which hid this. Two sink units released it but let go too early on the ramps at tt
  and ff_hot (0.8 V common mode, and the 100 ns ramp at ff_hot). The string went to twelve units
  (0.62 uA at most), and ``hold`` now also presets the decision stage low (``decp`` pulled
  down), so a release before the preamp has room leaves ``out`` low inside the hysteresis band.

The function bench checks ``out`` from t = 0 with a normal, a late and an absent reference and
the fast ramp, at every corner and both common-mode ends.

Margins bench without an operating point
----------------------------------------
At ff, -40 C and 3.6 V the operating point of the margins bench did not converge at
``reltol=1e-4`` once the pair was held at full steer. The bench runs at ``reltol=1e-3``, about
1 mV on a margin, with ``itl1=500``. It is in no row.

Extracted delay over the limit, slow and hot
--------------------------------------------
The first whole run on the extracted bias and preamp missed the 50 ns row: 50.25 ns for the
falling edge at ss_cold, 125 C, 3.6 V and 0 V (48.65 ns at tt, same point). In single
transients of that point, swapping one extracted cell at a time for its schematic showed the
preamp's extraction costs 4.8 ns and the bias's none. Of that, removing the fold
nodes' wiring capacitance gains 2.8 ns and the diode nodes' (``ioutp``, ``ioutn``) 3.1 ns, which
overlap. Spreading the preamp's tracks from a 1.0 to a 1.6 um pitch gained nothing.

The slow part of the delay is the decision stage: at ss, 125 C the preamp's gain is 2.4, so a
10 mV overdrive moves the decision pair by about 24 mV and its nodes slew at about 0.03 V/ns.
The push-pull driver then took 10 ns to move ``hout`` half the supply with one finger a mirror.
Two fingers a mirror (about 6 uA settled) take 2.5 ns off, so the decision stage's extra load
costs 1.2 ns and ``hout`` gains 3.7 ns: 47.7 ns at ss_cold, 46.2 ns at tt and 44.9 ns at ff_hot,
each at 125 C, 3.6 V and 0 V (comparator bench, extracted bias and preamp). Smaller diode loads
would gain 1.2 ns per step of area, at the cost of offset, and are not taken.

A transient-op fallback solved a sweep point at another input
--------------------------------------------------------------
A whole run printed 59.7 mV of hysteresis at ss_cold and at ff_hot, -40 C, 2.2 V, 0.8 V. One
point of one downward sweep failed every DC fallback, and ngspice solved it by a transient
operating point, which takes each source at its value at t = 0. The swept source also carried
the step pattern, which starts 100 mV below the band, so that point was solved at -105 mV and
its low output read as a crossing at -54.9 mV. The sweeps now move a DC-only source, in series
with the pattern's source, which starts from 0 at t = 0; the measurement leaves out any point
whose input is more than 1 mV from its sweep value, with a note.

Sweep points that failed every fallback
---------------------------------------
With the sweeps on a DC-only source, three of 120 trip samples at tt, -40 C, 0.8 V and the
function bench at ss_cold, 0.8 V still stopped on one point beside the trip point ("timestep too
small" in the transient fallback, at ``inp`` or the bench reference's node). The function
bench's fallback can't succeed at all there, since its supplies ramp from 0 V at t = 0. ngspice
solved those points with 1000 Newton steps instead of 500 (``itl1`` and ``itl2``), and also with
``gmin=1e-10`` or ``rshunt=1e12``, on the failing deck; the benches take the first. The bench
reference also gained 100 fF on its ideal source's node, whose two PMOS diodes leave it about
0.2 V at ss, -40 C, 2.2 V, after a fast supply ramp stopped there on a too small timestep. The
trip points in the decks come from the count of sweep points on the starting side instead of
``meas``, so a sweep that does stop early still gives an early value that the latest-crossing
rule passes over, and the measurement leaves out a sweep that stops before any crossing.

Offset sigma up after the input pair repair
-------------------------------------------
The whole CI run after the repairs of the first cut gave an untrimmed offset sigma of 2.04 mV at
tt and 2.22 mV at ff_hot (30 samples each, extracted bias and preamp), against 1.45 and 1.56 mV
for the first cut. The 3 mV limit holds; the typical stretch row of 1.5 mV does not. The input
pair went from 120/1.5 to 60/3 um for its V_SD at 0 V common mode, 125 C (same area, W/L 20
instead of 80), which lowers its gm, and every offset term after the pair is divided by it. No
per-device breakdown of the new figure has been run; the stretch row stays printed as missed and
is listed in ``signoff/pending``.

Function errors at fs, -40 C, 2.2 V were the bench's trip points
------------------------------------------------------------------
``make corners`` (schematic) found the function bench at fs, -40 C, 2.2 V with 27 errors at both
common-mode ends: after power-up ``out`` rose once and then stayed low through the later high
steps. The comparator bench at the same points trips at +/-4.75 mV with 29 ns of delay, so the
circuit was not at fault. The first point of each of the function bench's trip sweeps found no
operating point by gmin or source stepping and fell back to a transient operating point, which
takes the sources' values at t = 0, and there the supply ramp put ``vdd`` at 0 V. The count of
points above vdd/2 then read against a threshold of 0 V, every sweep gave a trip point at its
end (-20 mV), and the 10 and 5 mV steps of the pattern never crossed the real trip point. The
supplies of the function bench now start at the full supply during the trip sweeps and at 0 V
only for the power-up transients (``sup_start``).

Gmin stepping failed there because of the bias-valid clamp's weakly driven nodes (``hold``,
``hold_ok``, ``supply_ok``): a 1 TOhm resistor on any one of them let it converge, and so did
``rshunt=1e12``. The fixture now sets ``rshunt=1e12`` (2 pA at most) for every bench. The margins
bench at fs, -40 C and the comparator bench at 0.85 V common mode (guard band) stopped for the
same reason and now run. The bench reference was a further cause of trouble at that point: its
two PMOS diodes in series needed 2.13 V and left the ideal source 70 mV, and a transient
operating point stopped at its node. It became a wide-swing cascode (the cascode gates from
their own 1/4 diode at a quarter of the current), which needs one V_SG and about 0.4 V.

Timesteps too small in the fast supply ramp
-------------------------------------------
The function bench's 100 ns supply ramp stopped on a too small timestep at ``inp`` just after
the ramp at tt, ff and sf, -40 C, 2.2 V and ff, 27 C, 2.9 V. The step is now held to 5 ns in that
case (ngspice's default maximum is the 10 ns print step), which solved every one of them. After
the reference became a cascode, ff, -40 C, 3.6 V, 0.8 V stopped at the reference's ``mid`` node;
1 pF on its two inner nodes (100 fF was not enough, a 2 ns step also worked) mended it. The
noise bench at fs, -40 C, 2.2 V, 0.8 V, which had no ``rshunt`` yet, found no operating point
there. ``make corners`` was run again after these changes (``corners/run.py -j 2``): every one of
its 73 points ran and every row was judged, and the function bench gives 0 errors at all of them.

A model delay 366 % off from a step response that had not settled
-----------------------------------------------------------------
The first model took the diode nodes' time constant from the -3 dB point of their AC gain and
fitted the decision stage's regeneration time as a logarithm of its drive. At tt it gave 36.7 ns
against 38.6 ns, but a better fit of the regeneration time (a power law, which matches the block
simulations within 0.05 ns where the logarithm was 3.6 ns off at the 10 mV drive) would have
brought it to about 33 ns, because the diode nodes settle more slowly than one pole of 5.1 ns
says. The step response of the preamp with the hysteresis stage as load was fitted instead, but
its first deck held the input at -150 mV for only 19 ns: the node had not settled, the fit gave a
time constant of 109 ns, and the model's 10 mV delay came out at 180 ns. With the input held for
200 ns as in the comparator bench, the fit gives a lag of 3.3 ns and 5.1 ns at tt, and the model's
10 mV delay is within 5 to 6 % of the transistors at the three corners.

Diode-load gm read at the end of the sweep
------------------------------------------
The model bench took the diode loads' conductance from the three points of the preamp's DC sweep
whose diode-node voltage was nearest to zero, meant as the points nearest to balance. The node
sits near 2 V, so those were the points at one end of the sweep, with the pair fully steered:
28.8 uS at tt where the load has 22.6 uS at balance. Only the diode loads' offset term used it
(0.85 mV at tt, about a quarter too high). The points are now the ones nearest to a zero input,
with a test on a square-law load whose conductance differs between balance and the sweep's end.

A coarse and fine trip sweep that was slower than the fine one
--------------------------------------------------------------
The first coarse and fine trip sweeps ran a coarse sweep and two fine sweeps each way, six DC
sweeps of 41 to 114 points against the six of about 450 before, and took 50 s against 39.5 s at
tt on the extracted core. Each DC sweep starts from a solve from scratch, which here takes about
5400 Newton iterations and 4.3 s of dynamic gmin stepping whatever the options (nodesets on the
bias lines, other gmin factors or source stepping did no better), and with ``itl2=1000`` the
point past each trip point could spend a thousand iterations before its own fallback. The points
themselves cost about a millisecond each. The fix puts all legs of one kind into one sweep along
a piecewise-linear path: one coarse sweep up and down, then one fine sweep up, down, up and down,
so a run solves from scratch twice. A trip-bench run takes 11 s on the extracted core at tt.

Trip points lost at the jump with itl2 = 100
--------------------------------------------
With ``itl2=100`` the trip bench took 5.5 s instead of 8 s on the schematic, but one mismatch
sample in 30 at tt (sample 26) and one at ff, -40 C, 3.6 V, 0.8 V (sample 16) failed every
fallback at the point past a trip point, so the fine sweep stopped and the run was void. The
trip, comparator, function and overload benches keep ``itl2=1000``, with which both samples run.

Delay after an overload set by the input pair's tail node
---------------------------------------------------------
The 10 mV delay after 3 us of 0.5 V overload was 50.2 ns against 43.6 ns from 100 mV outside the
band (ss, 125 C, 2.2 V, 0 V common mode, schematic). At full steer with the inputs at -0.25 and
+0.25 V, the pair's tail node sat 0.1 V below its level at balance, the conducting pair device
was in triode (V_SD 74 mV) and the fold node of the light side had risen by 0.1 V. On release
the tail node, which carries the wells of two 60/3 um devices, recovered over 30 ns, and while
it did, both diode loads carried more than their share and the diode nodes' common mode sagged
by 80 mV. The input pair went to L = 1.5 um (W/L 40), which halves that area and raises Gm, and
the overload penalty fell to 3.5 ns.

Input pair at the edge of saturation at L = 1 um
------------------------------------------------
With the input pair at 60/1 um the 10 mV delay was 31.8 ns and 34.6 ns after overload at the
slowest point, but the margins bench put the pair 12 mV below V_Dsat at balance at ff, 125 C,
2.2 V and 0 V common mode (72 mV above it at L = 3 um), the case that DR17 found. At L = 1.5 um
it sits 20 mV above V_Dsat there, for 1.4 ns more delay (2.1 ns after overload, alpha 3/2 in both).

Hysteresis balanced against the decision stage's speed
------------------------------------------------------
Shorter decision loads (L 1.8 to 1.2 um) took 8 ns off the 10 mV delay, and with the faster pair
the gain to the diode nodes rose, so the hysteresis fell to 6.4 to 10.9 mV over the CI points
(alpha 4/3). Alpha 3/2 gave 8.7 to 17.4 mV at L = 1.5 um, too close to 20 mV for the mismatch
spread, and alpha 7/5 7.9 to 13.9 mV, too close to 5 mV. The decision pair's width sets the band
between them: 13.2 um (from 20 um) gives 9.0 to 15.6 mV, the base design's 8.7 to 15.2 mV, and
takes gate area off the diode nodes as well.

Drawn decision nodes three times slower than their estimate
-----------------------------------------------------------
The first drawing of the hysteresis cell placed each device as a row of single-finger units, joined
by M2 tracks the length of each row and M1 trunks at the cell's edge. Extracted, it put 29 and
31 fF of wiring on the decision nodes ``decp`` and ``decn`` (2 fF in the netlist's estimate),
16 fF on each diode node, 11 fF on ``hout`` and 32 fF on the decision tail. With all four cells
extracted the 10 mV delay at ss, 125 C, 2.2 V, 0 V was 54.7 ns and 59.5 ns after overload,
against 37.7 and 41.9 ns with the hysteresis cell from its netlist. The decision nodes cost the
most: each fF on them adds about 0.8 ns there. The decision tail went to 15 uA, which takes 3 to
4 ns off with 10 fF on each decision node, and the cell was drawn again around a compact
decision core.

A trip point past which no operating point was found
----------------------------------------------------
With fine steps of 0.04 and 0.05 mV, one mismatch sample in the clean-clone CI run (tt, -40 C,
0.8 V, sample 13, all four cells extracted) and one in the 3600 of ``make mc`` (ff_hot, -40 C,
0.8 V, sample 189, schematic) found no operating point at the point just past a trip point:
Newton, gmin stepping, source stepping and the transient operating point all failed, and
signoff voids a run on any ngspice error, so the offset rows lost their value. The point before
the jump sits so near the fold that its Jacobian is close to singular. The fine steps went back
to the 0.09 and 0.11 mV of the first trip sweeps, and all 30 samples at that point then ran. A
sweep that retried on a moved grid found the trip point too, but the run was void all the same.

A fault build lost to a temporary file of the kit
-------------------------------------------------
The CI run after the trip-sweep fix failed in its faults check: the build of
``cross_pair_as_diode`` stopped with ``FileNotFoundError: /tmp/via_stack_code_pre.py``. The kit's
PCell library writes a preprocessed copy of its via-stack module to the temporary folder when it
loads and deletes it when done, under one fixed name, and signoff builds the faults side by side,
two of which draw the hysteresis cell, so one drawing deleted the file that the other was about to
read. ``layout/draw.sh`` now runs each drawing with a temporary folder of its own; three drawings at
once ran clean.

Trip points lost at the jump with itl2 = 200
--------------------------------------------
For CI time the trip sweeps ran with ``itl2=200``, which took a trip run at ss, 125 C, 2.2 V from
18 to 12 s (Newton spends up to ``itl2`` steps on a jump it cannot follow before the fallback) and
gave the same trip points as 1000 steps for 59 of 60 mismatch samples at tt and ff, -40 C, 3.6 V,
0.8 V. The clean-clone CI run on it passed, but in its faults check one function run at tt, 0.8 V
(the same circuit, extracted with other net names) found no operating point past a trip point:
Newton needed more than 200 steps there, and every fallback failed. 500 steps passed that run in
15.2 s against 21.6 s with 1000; 500 had already lost runs once (see "Sweep points that failed
every fallback"), so the benches went back to 1000 steps. With the sweeps' nodesets
(``benches/make_sweep_aid.py``) 200 steps passed that function run, and 120 trip samples at tt,
-40 C, 0.8 V and the six function points of CI, but one of the 126 runs reached its operating
point only by the transient fallback, after Newton, gmin and source stepping had failed; the
benches keep 1000 steps, and CI took 24.1 to 27.4 minutes with them (three runs) against 19.3 with 200.

An output edge counted at the first instant of power-up
-------------------------------------------------------
``make corners`` at the speed revision's sizes counted one error in the function bench's case
without a reference at 8 of its 45 points (ff and sf at -40 C, tt and fs at 2.9 V, 27 C; never
in CI): one output edge where none is expected. The edge was at t = 0, where the operating point
left ``out`` at 5.8e-21 V above a supply of 0 V, and the next point was below half the supply:
the edge count had no floor, where the low window check has one of 0.1 V. Edges are now counted
through half the supply with the same floor, with tests of an output a hair above a zero supply
and of pulses on both sides of half the supply. ``make corners`` ran again with it.

Nodesets on the top-level nets alone
------------------------------------
The trip sweeps' operating-point aid first held only the 13 top-level nets of the comparator and
the bench reference. It spared mismatch sample 12 at ss, 125 C, 2.2 V its second solve by gmin
stepping, but not the nominal circuit at the same point, whose fine sweep still took 7810 Newton
iterations. With every net of the four cells (60) it took 1835, and without the bias cell's own
nets (36, since the plain-diode bias of ``make compare`` lacks them) 2631; the aid holds those 36
and the eight bias nets that both biases share. In CI the aid still falls back to gmin stepping
in about one trip run in five (47 of 210), at no cost over no aid. Changing ``itl2`` from the
control section with ``option`` had no effect on a sweep; ``.options itl2={param}`` does take a
parameter, which ``alterparam`` can change.

Settled detector that never let the clamp go when cold
------------------------------------------------------
The first settled detector of the enable cell put 0.9 of a quarter source unit on vbp (2.25/2 um)
against a quarter sink unit on vbn (1.8/6 um), so that the clamp would let go once the fold sinks
carried 90 % of their current. The two units do not copy their bias units equally at every
temperature, and at tt, -40 C (trim bench, schematic) their currents met: wait sat at 1.68 V, hold
stayed high and out never rose, even 30 mV past the upper trip point. The source is now half a
quarter unit (1.25/2 um), which leaves the sink about 1.8 times the source's current cold, and the
clamp lets go once the sinks carry well over half their current.

Trim step that drifted with its ladder current
----------------------------------------------
The first trim ladder took 0.31 uA from a 2.5/2 um copy of the 5/1 um bias unit. It drew 0.26 uA
at tt, and its current grew 10 % from -40 to 125 C, so the step grew 1.20 times over that range
(trim bench, schematic, tt, ss_cold and ff_hot), against 1.12 to 1.16 for the offset. An exact
quarter unit (1.25/1 um) made the step grow only 1.05 to 1.07 times, since the reference is flat
and only the rppd units (+170 ppm/K) and the two pairs' gm ratio were left to move it. A copy at
L = 1.5 um (1.88/1.5 um) puts the step's growth at 1.14, on the offset's own, and the ladder units
went from 10 to 8 um to keep the range near 12 mV.

Runs that stopped on a too small timestep
-----------------------------------------
The trim bench's triangle at code zero, tt, stopped on a too small timestep as out began to rise,
in two runs out of two; ngspice named the reference's node ga, which did not move. A 10 ns largest
step, the trapezoidal method or chgtol = 1e-16 each ran it. ``make residual`` then lost 2 samples
of its first 85 with chgtol = 1e-16 and a 20 ns largest step (-40 C, 3.6 V, as out fell). With
ideal resistors in place of the rppd ladder four failing runs went through, and with the rppd
units' thermal node tied to ground three of them did, so the kit resistor's model is the likely
source; ngspice names the first node of its list once Newton fails everywhere. Each setting that
ran the known failures was then tried on 20 or 30 mismatch samples of the residual bench
(schematic, tt), and lost runs there: the trapezoidal method 6 of 34, gmin at 1e-14 S 15 of 30,
gmin at 1e-10 S and vntol at 100 uV about a third, the defaults with a 20 ns step 4 of 20,
chgtol = 1e-16 with a 20 ns step 1 of 20, and chgtol = 1e-16 with a 10 ns step none of 20. The
trim, residual, enable and triangle-check benches run with that last setting. A static trip sweep
at each temperature end was tried as well, but ``option temp`` does not take a variable inside a
script that a deck sources, and the trip sweeps reset the circuit before each sweep.

Clamp faults that the output alone no longer showed
---------------------------------------------------
With the clamp's release moved into the enable cell, the two planted clamp faults (sense device on
vbp, coupling capacitor a ninth of its size) left out low in every case of the function bench at
every CI corner (faults check of the macro's configuration, drawn cells extracted): the settled
detector holds hold high while the bias settles, and without a reference the floating push-pull
happened to settle low. Out was low, but not held low. The function bench now also checks hold,
the clamp's gate, which is a net of the top level: above half the supply through the first 3 us of
the supply ramp and while the reference is absent or en is low. At tt the sound macro keeps hold
at 0.69 to 0.75 of the supply there, the small capacitor at 0.35 to 0.48 and the sense on vbp
lets hold fall to 0 V once the supply passes about 1.2 V, so both faults count errors.
