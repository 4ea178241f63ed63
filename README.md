# ninecornercomp

ninecornercomp is a continuous-time comparator macro with hysteresis for the zero-crossing and
overcurrent detectors of a buck converter. It is built in IHP SG13G2 with sg13_hv devices only,
runs from one supply of 2.2 to 3.6 V over -40 to 125 C, accepts an input common mode of 0 to
0.8 V, and takes a 10 uA reference current into its `ibias` pin. `out` goes high when `inp`
exceeds `inn` by the upper trip point and low again below the lower one.

Every current source of the preamp is cascoded, and each cascode gate comes from a
triode-referenced high-swing bias branch (High-Swing Bias 4 in EECS 240 Analog Integrated
Circuits, Lecture 7: Current Sources, after Laber et al.). A gate-reference diode with a large
overdrive drives a triode device that carries a copy of the source current and drops
V_DS6 = V_ov7 (1 - sqrt(1 - m)), with m = (W/L)7 / (W/L)6. A diode-connected replica of the
cascode sits on that device, so each signal-path cascode holds its current source 0.1 to 0.15 V
above V_Dsat whatever body effect, process and temperature do. This keeps the delay and the
hysteresis steady slow, cold and on 2.2 V.

## Block diagram

```
 en ──► enable ──iref──► bias ──vbp,vbpc,vbn,vbnc──► trim, preamp, hysteresis
 ibias ─┘      └──hold──────────────────────────────► hysteresis (output clamp)
 trim0..trim5, trimsign ──► trim ──trimp,trimn──► preamp (trim pair)
 inp,inn ──► preamp ──ioutp,ioutn──► hysteresis ──hout──► buffer ──► out
            (PMOS folded-cascode Gm)  (diode loads, decision pair,   (2 inverters)
                                       cross-coupled loads, push-pull)
```

| Cell | File | Ports, in order |
|---|---|---|
| ninecornercomp | `cells/ninecornercomp.spice` | vdd vss inp inn ibias out en trim0 trim1 trim2 trim3 trim4 trim5 trimsign |
| enable | `cells/enable.spice` | vdd vss en ibias iref vbp vbpc vbn vbnc hold |
| bias | `cells/bias.spice` | vdd vss ibias vbp vbpc vbn vbnc |
| trim | `cells/trim.spice` | vdd vss vbp vbpc vbn vbnc trim0 trim1 trim2 trim3 trim4 trim5 trimsign trimp trimn |
| preamp | `cells/preamp.spice` | vdd vss inp inn ioutp ioutn vbp vbpc vbn vbnc trimp trimn |
| hysteresis | `cells/hysteresis.spice` | vdd vss ioutp ioutn vbp hold hout |
| buffer | `cells/buffer.spice` | vdd vss in out |

The bias block takes the reference into a single NMOS diode and copies it through cascoded feeds
into a replica stack, a gate-reference diode and a triode branch on each side. The preamp is a
PMOS pair on a cascoded 10 uA tail, folded into cascoded 15 uA NMOS sinks. Its output currents
drive PMOS diode loads, whose voltage a PMOS decision pair with NMOS diode and cross-coupled
loads turns into a push-pull swing on `hout`. Two inverters drive `out`.

`out` is low whenever the bias is absent or still settling, and, on a slow supply ramp, until the
supply passes one PMOS V_SG plus one NMOS V_TN (highest slow and cold), so a missing reference
never reads as a trip. A clamp in the hysteresis cell holds `hout` low while `hold` is high. The
enable cell releases `hold` only once a sink unit on `vbn` and a supply-valid switch both conduct
and a settled detector sees the fold sinks carry well over half their current.

### Controls

`en` and the trim bits are static CMOS levels referred to `vdd` and `vss`, decoded by transistors
inside the cells. Their default state (`en` high, every trim bit low) is the comparator that every
row of the specification judges.

| Pin | Function |
|---|---|
| `en` | High: the comparator runs. Low: an NMOS switch opens `ibias` from the bias cell, every bias line goes to its off rail (PMOS lines to `vdd` through short switches, NMOS lines to `vss` through long ones, so the tail stops before the fold sinks), and `hold` goes high at once, which takes `out` low within a few ns. The shared reference stays connected, and its mirror saturates and passes no current into the pin. |
| `trim0` to `trim5`, `trimsign` | A signed offset added at the input, sign and magnitude: the trip points move by about 0.19 mV a code, up for a positive code (`trimsign` low) and down for a negative one, 63 codes each way. |

The trim acts as a voltage. A 63-unit rppd ladder, fed by a copy of the bias unit, sets the gates
of a PMOS trim pair (10/3 um on a 2.5 uA tail) whose drains join the input pair's on the fold
nodes, so the step is a ladder voltage times the trim pair's gm over the input pair's. Both gms
follow temperature alike, and the ladder current's growth with temperature makes the step grow
1.14 times from -40 to 125 C, as the offset itself does. The step follows the reference current,
since the ladder current is a copy of it. A part is trimmed once, at 27 C and 3.3 V, from one
offset measurement and the step measured on the same part, and the same code sets a deliberate
offset, so that a zero-crossing detector can trip early by its own delay.

No block is self-biased: every current is a copy of the reference at `ibias`, and no branch
feeds an earlier one, so there is no second operating point to start up from. No block has a
feedback amplifier either; the only loop is the decision stage's cross-coupled pair, which is
meant to be bistable. So the specification's start-up and stability rows do not apply here.

## Results

The datasheet, [`doc/datasheet.md`](doc/datasheet.md), gathers the figures of the revision before
`en` and the trim with the transfer curve, delay against overdrive, temperature, mismatch and step
plots; it is not yet regenerated from this revision (listed in `signoff/pending`), and the figures
below are the current ones.

Figures from the whole `signoff run` of each configuration in `.ci/run` on a clean clone with an
empty HOME (two runs on 2026-12-26, 8 cores; the second took 74.7 minutes and 30,868 s of CPU, far over the 9,000 s limit, and ended SIGNOFF PASS for bias, buffer, enable and hysteresis and SIGNOFF FAIL for ninecornercomp on a planted fault's run that stopped on a too small timestep, now listed in `signoff/pending`; preamp and trim ended SIGNOFF PASS in their own `signoff run` the same day, outside CI). Every row of the comparator simulates all six cells as extracted from their
drawn layouts (Magic, wiring capacitance), with estimated wire loads between the blocks, in the
default state (`en` high, trim code zero) unless the row is on a control. Corners tt, ss_cold and
ff_hot, each at 2.2 and 3.6 V, -40 and 125 C, and 0 and 0.8 V common mode where the row sweeps
them; mismatch rows use fixed-seed samples, 30 a point (16 for the delay row under mismatch, 20
for the residual after trim, 5 for the triangle check).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| delay at 10 mV overdrive, worse edge | at most 50 ns | 35.8 ns | ss_cold, 125 C, 3.6 V, 0 V | met |
| worst-to-best delay ratio at 10 mV | at most 2.5 | 1.40 (35.8 / 25.5 ns) | all corners | met |
| hysteresis (nominal) | 5 to 20 mV | 8.09 to 14.3 mV | least at ff_hot, -40 C; most at ss_cold, 125 C | met |
| untrimmed offset sigma, 30 samples | at most 3 mV | 1.70 mV | ff_hot | met |
| tail current change, 2.2 to 3.6 V | at most 2 % | 0.46 % | ff_hot, 0 V | met |
| input-referred noise, 1 kHz to 10 MHz (.noise estimate) | at most 250 uV | 157 uV | ss_cold, 125 C, 0 V | met |
| supply current, typical, 3.3 V, 27 C | at most 120 uA | 57.3 uA | tt | met |
| function over power-up, crossings, no reference and en low | 0 errors | 0 | every corner, both common-mode ends | met |
| model against transistors, delay at 10 mV | within 15 % | 1.8 % | tt (1.2 to 1.8 % at the three corners) | met |
| delay at 5 mV overdrive (stretch) | at most 50 ns | 45.5 ns | ss_cold, 125 C, 3.6 V, 0 V | met |
| offset sigma at typical (stretch) | at most 1.5 mV | 1.59 mV | tt | missed, printed only |
| delay at 10 mV from a settled 0.5 V overload (own row) | at most 50 ns | 40.2 ns | ss_cold, 125 C, 3.6 V, 0.8 V | met |
| delay at 10 mV of each of 16 mismatch samples, slowest point (own row) | at most 50 ns | 33.2 to 37.1 ns | ss_cold, 125 C, 2.2 V, 0 V | met |
| hysteresis of each mismatch sample, tt (own row) | 5 to 20 mV | 7.42 to 12.6 mV | tt | met |
| offset sigma at both common-mode and temperature ends (own row, 30 samples a point) | at most 3 mV | 1.72 mV | tt, 125 C, 0 V | met |
| hysteresis of each sample at both ends (own row) | 5 to 20 mV | 5.64 to 15.8 mV | least at tt, -40 C, 0 V | met |
| mean offset of the mismatch samples (own row) | -1 to 1 mV | -0.02 mV | tt | met |
| hysteresis of the model (own row) | 5 to 20 mV | 8.97 to 12.9 mV | least at ss_cold | met |
| current with `en` low, from `vdd` and into `ibias` (own row) | at most 1000 nA | 10.9 nA | ff_hot | met |
| `en` falling to `out` low (own row) | at most 100 ns | 9.13 ns | ss_cold | met |
| `en` rising to a valid `out` (own row) | at most 5 us | 3.47 us | tt (4.40 us at ff, -40 C, 3.6 V, outside the row) | met |
| wrong edges of `out` across `en` steps (own rows) | 0 | 0 | every corner, ss at 125 C, ff at -40 C | met |
| trim range, code 0 to +63 and to -63 (own rows) | at least 9.88 mV | 12.0 mV | ff_hot | met |
| largest trim step (own row) | at most 0.344 mV | 0.242 mV | ss_cold | met |
| least trim step, the code against trip point monotonic (own row) | at least 0 mV | 0.174 mV | ff_hot | met |
| trim step at 125 C over -40 C (own row) | 1.044 to 1.236 | 1.139 to 1.147 | tt, ss_cold, ff_hot | met |
| wrong edges of `out` across code steps (own row) | 0 | 2 | tt (0 at ss_cold and ff_hot) | missed, listed in `signoff/pending` |
| offset sigma after one trim at 27 C, 3.3 V, at the temperature and supply ends, 20 samples (own rows) | at most 0.5 mV | 0.091 to 0.119 mV | tt | met |
| triangle offset less the static trip sweep's, 5 samples (own row) | -0.05 to 0.05 mV | -0.030 to 0.012 mV | tt | met |

The enable and the trim are the revision's own work. `en` takes `out` below a tenth of the supply
5.8 to 9.1 ns after it leaves its high level at the CI corners (10.3 ns at ss, 125 C, 2.2 V), and
wakes the macro to a valid output in 3.1 to 3.5 us; the slowest wake is 4.40 us at ff, -40 C,
3.6 V, the point of the cold edge row, which has the least room under 5 us. With `en` low the
macro draws 4.2 to 10.9 nA from `vdd` and `ibias` together. The trim moves the trip points 12.0 to
12.8 mV each way over the CI corners in steps of 0.17 to 0.24 mV, and its step grows 1.14 to 1.15
times from -40 to 125 C, as the offset does. After one trim at 27 C and 3.3 V the offset left at
the temperature and supply ends has a sigma of 0.09 to 0.12 mV over 20 samples, against 1.59 mV untrimmed. One row is missed: a
code step from 32 back to 31 at tt, with the input inside the band, pulses `out` for 16 ns, the
charge of the six bypass switches' gates reaching the ladder as every bit changes at once
(`signoff/pending`). Changing the code with the input outside the band avoids it, and a code that
is set once at power-up never meets it.

The supply current is 57.3 uA at typical, inside the project's 60 uA. The trim pair and ladder
draw 3 uA of it, the enable cell's detectors about 0.2 uA. The untrimmed offset sigma of CI at
tt is 1.59 mV; the trim pair's own mismatch adds about 0.19 mV in quadrature, from its gate area.

The drawn cells and their own configurations, from their `signoff run` in the same CI run (the
rows on the extracted cell, areas from `make extract`):

| Cell | Area | Checks | Row on the block alone |
|---|---|---|---|
| `enable` | 1869 um2 | DRC clean, LVS match | every bias line and `iref` within 0.002 mV of its off rail with `en` low |
| `bias` | 6007 um2 | DRC clean, LVS match | copied current 0.98 to 1.24 uA; unit margin 110 to 140 mV |
| `trim` | 6165 um2 | DRC clean, LVS match | ladder unit 1.11 to 1.26 mV at the trim pair's gates; the sign fault caught |
| `preamp` | 11825 um2 | DRC clean, LVS match | transconductance 60.2 to 86.5 uS |
| `hysteresis` | 1217 um2 | DRC clean, LVS match | decision stage's band at the diode nodes 34.8 to 42.4 mV |
| `buffer` | 168 um2 | DRC clean, LVS match | delay from `hout` into the load 1.01 to 1.58 ns |

`make extract` (run on 2026-12-26, `doc/extract.txt`) records the comparator bench with all six
cells extracted at the 24 CI points: 10 mV delay 25.5 to 35.8 ns, 5 mV delay 32.0 to 45.5 ns and
hysteresis 8.09 to 14.3 mV, and each drawn cell's area and wiring capacitance. Its schematic half
ran while a temperature hook of the trip sweeps was being tried and lost 12 of its 24 runs to it
(the hook was removed); the other 12 give 10 mV delays about 3 ns under the extracted ones. The
trim cell carries 780 fF of wiring, most of it on the code lines (about 50 fF each), and the trim
pair adds 7 fF to each of `trimp` and `trimn`; with the trim pair on the fold nodes the slowest
10 mV delay went from 34.8 to 35.8 ns and the slowest delay after overload from 39.2 to 40.2 ns.

The records below were made on the cells before `en` and the trim, with every trim-free figure of
the signal path the same then as the default state is now to within the figures above.

`make mc` (schematic, 300 fixed-seed samples at each of twelve points, run on 2026-12-26,
`doc/mc.txt` and every sample in `doc/mc_samples.csv`) gives an offset sigma of 1.47 to 1.72 mV
and sample hysteresis of 5.28 to 18.40 mV. That holds the 5 to 20 mV window, but not the
project's own target of 1 mV inside it at ff_hot and tt, -40 C (5.28 and 5.70 mV). One sample of
the 3600 (ff_hot, -40 C, 0.8 V, sample 189) found no operating point just past a trip point, with
the first fine steps of 0.04 mV; the trip sweeps now step 0.09 and 0.11 mV (`doc/failures.rst`).

`doc/model.rst` gives the Python model of `ninecornercomp/model.py` fitted to block simulations at
tt, ss_cold and ff_hot on the schematic of this revision's cells (the commands it names), with
its noise from an equation: the thermal noise of the input pair, the fold sinks, the diode loads
and the trim pair, each referred to the input through its gm over the input pair's, and flicker
noise from each pair's gate area with one coefficient fitted at tt. That equation gives 112.7 uV
against the noise bench's 114.6 uV at tt (-1.7 %), and -1.1 and -2.3 % at ss_cold and ff_hot.
The model also learns the trim: its step (0.195 mV at tt) and range from the trim cell on the
preamp, and the residual after a 27 C trim from the offset's drift in the make mc record. In CI
the model bench runs on the extracted cells, and its 10 mV delay is 1.2 to 1.8 % from the whole
comparator's. `make model` itself was not run on the extracted cells this revision.
`doc/sizing.rst` sets the hand sizing beside it.

`make speed` (schematic, `doc/speed.rst`, run on 2026-12-26) runs the overload, trip and model
benches for each sizing tried on the way, from the first cut to the chosen one. On the schematic
the 10 mV delay at the slowest point went from 42.2 to 30.5 ns and from 48.9 to 33.9 ns after
overload, and the 30-sample offset sigma at tt from 1.46 to 1.48 mV. The overload runs of four
sizings were run again through the driver after the overload measurement's settle allowance was
widened from 2 to 10 ns, which those sizings' larger input pairs needed.

`make mc` and `make speed` ran with the trip sweeps' first fine steps of 0.04 and 0.05 mV, before
they went to 0.09 and 0.11 mV (the cells were the same); their trip points are resolved to half a
step either way, which moves no delay or row here. The CI time of each run is given under "CI
time" below.

`make margins` (schematic, run on 2026-12-26) records every device's V_DS - V_Dsat at balance and
full steer (`doc/margins.rst`).

`make compare` (schematic, run on 2026-12-26 at the new sizes, `doc/compare.rst`) still finds the
plain-diode cascode bias as good as the triode-referenced bias on the schematic without mismatch:
delay and hysteresis within 0.07 ns and 0.2 mV at every CI point, every current source more than
100 mV above V_Dsat in both, so the specification's reason for the technique does not show there.

`make corners` (schematic, run on 2026-12-26 at the new sizes with the overload bench among its
benches, `doc/corners.rst`) meets every row at tt, ss, ff, sf and fs over the range ends and a
point inside them, at the crossings of passives against transistors and in the common-mode guard
band: 10 mV delay 21.4 to 30.6 ns, 33.9 ns at most after overload, 5 mV delay at most 40.4 ns,
hysteresis at least 8.97 mV, supply current at most 58.8 uA. Its first run counted an output edge
at t = 0 in the function bench at 8 points, a fault of the measurement (`doc/failures.rst`); the
record is the run after the fix.

## CI time

`.ci/run` runs `make test` under `/usr/bin/time -v`, which writes `build/ci_time.txt`, and ends by
printing one table with `python3 -m ninecornercomp.citime` (`make citime` prints it again from the
same `build/`). The table gives the wall time of `make test` and its user, system and total CPU
seconds against a limit of 9,000 s. Below them stand signoff's own seconds for each check that ran
in each configuration, and each bench's number of runs and summed simulation time, with the spec
check's runs apart from the faults check's. A run's simulation time is the last
`Total elapsed time` (or `Total CPU time`) line of each ngspice log in its run folder, which a deck
prints with `rusage totalcputime`. With this ngspice it is the run's wall time, so it grows when
more runs than cores share the machine.

The second clean-clone run of the enable and trim revision (2026-12-26, 8 cores) took 74.7
minutes of wall time and 30,868 s of CPU (user 30,744.5 s, system 123.5 s), over the limit and
listed as `ci_time` in `signoff/pending`. Signoff's spec check of the macro's configuration took
3,430 s of it and its faults check 961 s. Its table was not printed, since that run stopped before
the preamp and trim configurations.

The limit holds CPU time rather than wall time because the wall time follows the machine's cores,
and a machine with 2 cores must still finish inside CI's hard limit of 120 minutes. The table's
command exits with 1 when the CPU total is over the limit and with 2 when a report, its checks
section or a time line is missing or cannot be read, and CI then fails. The CI-time figures quoted
in this README are copied from the table at the end of the named run's `.ci/run` output. They
describe that run on that machine, not the design.

## Use

Two commands do all the set-up and the main work on a fresh machine:

    make typ     # the whole comparator at typical with 5, 10 and 50 mV overdrive, figures printed
    make test    # the Python tests, our own layout rules, then signoff run on every configuration

The other targets:

| Target | What it does | Record |
|---|---|---|
| `make layout` | draws the six leaf cells from the kit's PCells with `klayout -zz`, sizes read from `cells/*.spice`, into `build/gds/` | `doc/layout_*.png` |
| `make rules` | measures LU.b and the wide-metal spacings on the drawn cells with `layout/rules.py` | printed |
| `make extract` | the comparator bench on the extracted cells and on the schematic at the three corners and both common-mode ends, each drawn cell's area and wiring capacitance, with the decision path's inner nets | `doc/extract.txt` |
| `make margins` | V_DS - V_Dsat of every device at balance and full steer, schematic | `doc/margins.txt`, `doc/margins_summary.txt`, read in `doc/margins.rst` |
| `make corners` | every bench at tt, ss, ff, sf and fs over the range ends and one inside point, the crossings and the common-mode guard band, schematic (`JOBS=6` by default) | `doc/corners.rst`, `doc/corners.txt` |
| `make mc` | the trip bench over 300 fixed-seed mismatch samples at both common-mode and both temperature ends of each corner | `doc/mc.txt` |
| `make residual` | the residual bench over 300 fixed-seed mismatch samples at tt: each sample trimmed once at 27 C and 3.3 V, then measured at both temperature and supply ends, schematic | `doc/residual.txt`, `doc/residual.csv`, `doc/datasheet_residual.png` |
| `make sizing` | the hand sizing of `design/sizing.toml`, with the drawn M7 and M6 beside it | printed, read in `doc/sizing.rst` |
| `make model` | fits the Python model to block simulations at tt, ss_cold and ff_hot (extracted cells) and holds it against the whole comparator | `doc/model.rst`, `doc/model.csv`, `doc/model_delay.csv` |
| `make compare` | the same signal path with its cascode gates from one plain diode per side, against the triode-referenced bias, schematic, at the CI corner points | `doc/compare.rst`, `doc/compare.csv`, `doc/compare.png` |
| `make speed` | the 10 mV delay at the slowest point against the offset sigma at tt, transistors and model, for each sizing of the decision path tried (`design/speed.toml`), schematic | `doc/speed.rst`, `doc/speed.csv`, `doc/speed.png` |
| `make citime` | CI's wall and CPU time, signoff's time for each check and each bench's summed simulation time, from the last `.ci/run` | printed |
| `make datasheet` | the datasheet and its plots from the last signoff run, two short comparator runs and the records above (runs the whole signoff first if there is no signoff run) | `doc/datasheet.md`, `doc/datasheet_*.png` |

`make typ` and `make test` make a venv in `build/` with NumPy, pytest and Matplotlib from PyPI on
first use.

The project needs ngspice 45, KLayout with its Python module, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 with NumPy, pytest and Matplotlib, and `signoff`, the sign-off command installed on
this machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which holds every row not
met yet and every part not built yet. `.ci/run` installs what CI uses and runs `make test`.

## Sign-off configurations

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/ninecornercomp.toml` | models | every row of the specification and the project's own rows, with all six cells extracted from their layouts, at tt, ss_cold and ff_hot; the overload, enable, trim, residual and triangle-check benches; the model bench; the two clamp faults (drawn in the enable and hysteresis cells) and the cross-pair fault on the model's hysteresis |
| `signoff/enable.toml` | analog | the drawn enable cell: DRC, LVS, every bias line at its off rail with `en` low |
| `signoff/trim.toml` | analog | the drawn trim cell: DRC, LVS, the ladder's unit at the trim pair's gates; the sign bit decoded the wrong way round |
| `signoff/bias.toml` | analog | the drawn bias cell: DRC, LVS, the bias lines' copied current and the margin they leave a source and a sink unit; the saturated-triode fault |
| `signoff/preamp.toml` | analog | the drawn preamp cell: DRC, LVS, its transconductance; the cross-wired pair fault |
| `signoff/hysteresis.toml` | analog | the drawn hysteresis cell: DRC, LVS, the decision stage's band at the diode nodes; a cross-coupled unit drawn as a diode |
| `signoff/buffer.toml` | analog | the drawn buffer: DRC, LVS, its delay from `hout` into the specified load |
| `corners/ninecornercomp.toml` | models | the same rows at tt, ss, ff, sf, fs and the crossings, for `make corners` only, outside CI |
| `compare/ninecornercomp_diode.toml` | models | the comparison design with plain diode cascode bias, for `make compare` only, outside CI |

## Files

| Folder | Contents |
|---|---|
| `cells/` | hand-written SPICE subcircuits, one block a file |
| `benches/` | ngspice testbenches, one a file, and their fixtures |
| `layout/` | the klayout.db drawing script and our own rule script |
| `corners/` | drivers of `make corners`, `make mc` and `make speed`, and the extra corners' configuration |
| `compare/` | the plain-diode comparison bias cell, its margins bench and configuration, kept outside the IP's cells |
| `ninecornercomp/` | Python sizing code, the model and its bench, the benches' measurement scripts, the margins, model and comparison summaries, the datasheet generator, device-range and wiring checks |
| `design/` | sizing targets |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, their hand-made inputs and the planted faults |
| `doc/` | the datasheet, design review findings, design failures, recorded runs, the model and the comparison, and layout pictures |
