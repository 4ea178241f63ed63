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

`out` is low whenever the bias is absent or still settling, and while the supply is below about
1.7 V on a ramp, so a missing reference never reads as a trip. A clamp in the hysteresis cell
holds `hout` low while `hold` is high. The enable cell releases `hold` only once a sink unit on
`vbn` and a supply-valid switch both conduct and a settled detector sees the fold sinks carry well
over half their current.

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

The datasheet, [`doc/datasheet.md`](doc/datasheet.md), gathers the figures below with the
transfer curve, delay against overdrive, temperature, mismatch and step plots.

Figures from the whole `signoff run` of each configuration in `.ci/run` on a clean clone with an
empty HOME (run three times on 2026-12-26, 8 cores, 24.1, 26.6 and 27.4 minutes in all with the same
figures, 396 unit tests passed, SIGNOFF PASS for bias, preamp, hysteresis and buffer and SIGNOFF
OPEN for ninecornercomp). Every row of the
comparator simulates all four cells as extracted from their drawn layouts (Magic, wiring
capacitance), with estimated wire loads between the blocks. Corners tt, ss_cold and ff_hot, each
at 2.2 and 3.6 V, -40 and 125 C, and 0 and 0.8 V common mode where the row sweeps them; mismatch
rows use fixed-seed samples, 30 a point (16 for the delay row under mismatch).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| delay at 10 mV overdrive, worse edge | at most 50 ns | 34.8 ns | ss_cold, 125 C, 3.6 V, 0 V | met |
| worst-to-best delay ratio at 10 mV | at most 2.5 | 1.45 (34.8 / 24.0 ns) | all corners | met |
| hysteresis (nominal) | 5 to 20 mV | 8.97 to 15.5 mV | least at ff_hot, -40 C; most at ss_cold, 125 C | met |
| untrimmed offset sigma, 30 samples | at most 3 mV | 2.08 mV | ff_hot (1.92 mV at ss_cold) | met |
| tail current change, 2.2 to 3.6 V | at most 2 % | 0.47 % | ff_hot, 0 V | met |
| input-referred noise, 1 kHz to 10 MHz (.noise estimate) | at most 250 uV | 153 uV | ss_cold, 125 C, 0 V | met |
| supply current, typical, 3.3 V, 27 C | at most 120 uA | 56.2 uA | tt | met |
| function over power-up and crossings | 0 errors | 0 | every corner, both common-mode ends | met |
| model against transistors, delay at 10 mV | within 15 % | 2.5 % | tt (1.8 to 2.5 % at the three corners) | met |
| delay at 5 mV overdrive (stretch) | at most 50 ns | 44.5 ns | ss_cold, 125 C, 3.6 V, 0 V | met |
| offset sigma at typical (stretch) | at most 1.5 mV | 1.97 mV | tt | missed, printed only |
| delay at 10 mV from a settled 0.5 V overload (own row) | at most 50 ns | 39.2 ns | ss_cold, 125 C, 3.6 V, 0.8 V | met |
| delay at 10 mV of each of 16 mismatch samples, slowest point (own row) | at most 50 ns | 32.9 to 36.1 ns | ss_cold, 125 C, 2.2 V, 0 V | met |
| hysteresis of each mismatch sample, tt (own row) | 5 to 20 mV | 8.52 to 13.8 mV | tt | met |
| offset sigma at both common-mode and temperature ends (own row, 30 samples a point) | at most 3 mV | 2.11 mV | tt, 125 C, 0 V | met |
| hysteresis of each sample at both ends (own row) | 5 to 20 mV | 6.33 to 17.1 mV | least at tt, -40 C, 0 V | met |
| mean offset of the mismatch samples (own row) | -1 to 1 mV | -0.10 mV | tt | met |
| hysteresis of the model (own row) | 5 to 20 mV | 9.85 to 14.0 mV | least at ss_cold | met |

The project's own targets for this revision were a 10 mV delay of at most 45 ns at every CI point,
from 100 mV outside the band and from an overload, both met with 34.8 and 39.2 ns, and a supply
current of at most 60 uA at typical, met with 56.2 uA. The 30-sample offset sigma of CI (1.97 mV at
tt) lies above the 300 samples of `make mc` (1.48 to 1.70 mV at tt), within what 30 samples can
tell. Of the three planted faults of the comparator's configuration, two are caught; the third
cannot be planted in the drawn hysteresis cell and is listed as a miss in `signoff/pending`, which
is why that configuration ends SIGNOFF OPEN.

The decision path was resized for speed in this revision (`doc/speed.rst` keeps every sizing
tried, and `doc/failures.rst` the steps on the way). The input pair went from 60/3 to 60/1.5 um,
nearer weak inversion, which raises its transconductance from 58.7 to 74.3 uS at tt and halves
the area on its tail node, whose recovery after an overload set the extra delay there. The
decision loads went from L = 1.8 to 1.2 um with alpha 7/5, and the decision tail from 10 to
15 uA, which carries the drawn decision nodes' 8.5 fF of wiring. The 10 mV delay at the slowest
point fell from 48.4 to 34.8 ns, and from 58.4 to 38.6 ns after overload, with all four cells
extracted where only bias and preamp were before. The supply current rose from 51.7 to 56.2 uA.

The hysteresis of the nominal circuit is least at ff_hot, -40 C (8.95 mV). It grows with
temperature because the decision pair runs near weak inversion, where it scales with kT/q.

The input pair has the least room of the signal path: at ff_hot, 125 C, 3.6 V and 0 V common
mode it is 11 mV above V_Dsat at balance (64 mV at L = 3 um), which `make margins` records in
`doc/margins.rst`. At L = 1 um it left saturation there.

The drawn cells and their own configurations, from their `signoff run` in the same CI run (the
rows on the extracted cell):

| Cell | Area | Checks | Row on the block alone |
|---|---|---|---|
| `bias` | 6007 um2 | DRC clean, LVS match | copied current 0.98 to 1.24 uA; unit margin 110 to 140 mV |
| `preamp` | 9854 um2 | DRC clean, LVS match | transconductance 60.3 to 86.6 uS |
| `hysteresis` | 1471 um2 | DRC clean, LVS match | decision stage's band at the diode nodes 34.8 to 42.4 mV |
| `buffer` | 168 um2 | DRC clean, LVS match | delay from `hout` into the load 1.01 to 1.58 ns |

`make extract` (run on 2026-12-26, `doc/extract.txt`) records delay and hysteresis with all four
cells extracted beside the schematic over the 24 CI points, with each cell's wiring capacitance.
Extraction adds about 4 ns to the 10 mV delay: 34.8 ns against 30.6 ns on the schematic at
ss_cold, 125 C, 3.6 V, 0 V, and a spread of 1.45 against 1.43. The hysteresis is the same to
within 0.01 mV. The hysteresis cell is drawn about a compact decision core, which puts 8.5 and
8.6 fF of wiring on the decision nodes, 5.8 and 5.6 fF on the diode nodes and 0.9 fF on `hout`;
its first drawing, in long rows, put 29 to 31 fF on the decision nodes and took the 10 mV delay
to 54.7 ns (`doc/failures.rst`). The preamp's fold cascodes are two-finger units on a shared drain,
which brought the preamp's wiring on each diode node from 17 to 9.5 fF.

`make mc` (schematic, 300 fixed-seed samples at each of twelve points, run on 2026-12-26,
`doc/mc.txt` and every sample in `doc/mc_samples.csv`) gives an offset sigma of 1.47 to 1.72 mV
and sample hysteresis of 5.28 to 18.40 mV. That holds the 5 to 20 mV window, but not the
project's own target of 1 mV inside it at ff_hot and tt, -40 C (5.28 and 5.70 mV). One sample of
the 3600 (ff_hot, -40 C, 0.8 V, sample 189) found no operating point just past a trip point, with
the first fine steps of 0.04 mV; the trip sweeps now step 0.09 and 0.11 mV (`doc/failures.rst`).

`make model` (run on 2026-12-26, `doc/model.rst`) fits the Python model of
`ninecornercomp/model.py` to block simulations at tt, ss_cold and ff_hot, each at its own supply
and temperature, with all four cells extracted. Its 10 mV delay is 1.6 to 2.6 % short of the
whole comparator's at the three corners (limit 15 %), its 5 mV delay 3 to 4 % short and its
50 mV delay within 1.3 %. Its hysteresis is within 1.2 %. Its offset sigma, the root sum of each
device pair's Pelgrom term over the gain in front of it, is 1.43 to 1.56 mV (fold sinks 0.80 mV,
input pair 0.67 mV, decision loads 0.67 mV, decision pair 0.61 mV, diode loads 0.53 mV at tt).
The decision stage's gm is probed on its schematic, since the drawn cell's devices are numbered
afresh. `doc/sizing.rst` sets the hand sizing beside it.

`make speed` (schematic, `doc/speed.rst`, run on 2026-12-26) runs the overload, trip and model
benches for each sizing tried on the way, from the first cut to the chosen one. On the schematic
the 10 mV delay at the slowest point went from 42.2 to 30.5 ns and from 48.9 to 33.9 ns after
overload, and the 30-sample offset sigma at tt from 1.46 to 1.48 mV. The overload runs of four
sizings were run again through the driver after the overload measurement's settle allowance was
widened from 2 to 10 ns, which those sizings' larger input pairs needed.

Note that `make extract`, `make mc`, `make model` and `make speed` (but for its four repeated
overload runs) ran with the trip sweeps' first fine steps of 0.04 and 0.05 mV, before they went
to 0.09 and 0.11 mV (the cells were the same); their trip points are resolved to half a step
either way, which moves no delay or row here. They also ran on the benches before the CI-time
changes below, which moved no delay by more than 0.05 ns and no trip point by more than a fine
step where both were run.

CI time. The clean-clone CI run took 29 minutes before this revision's bench changes and 24.1,
26.6 and 27.4 minutes in three runs after them, against the project's aim of 15 (listed in
`signoff/pending`). The comparator bench runs its 5, 10 and 50 mV steps in one transient of
150 ns phases from an operating point outside the band, where it ran three transients of 1.4 us
(about a quarter of the time; delays within 0.03 ns in one `signoff sim` run of each bench at
ss_cold, 125 C, 2.2 V, 0 V, all four cells extracted); the overload bench's normal steps take the
same phases and its overload steps 10 ns of hold from their operating point (the same run: normal
delays within 0.04 ns, overload delays unchanged); the function
pattern's levels hold 1 us instead of 3 us; the model bench's decision steps hold 150 ns
instead of 500 ns. Each trip sweep after the first now starts from the last solution of the one
before, through nodesets on 44 nets (`benches/make_sweep_aid.py`), which spares most runs a
second solve by gmin stepping. The rest of a trip run is mostly Newton's attempts at each jump
past a trip point: with 200 steps instead of 1000 (`itl2`) CI took 19.3 minutes, but a function
run of its faults check found no operating point past a trip point, and with the nodesets as
well one run in 126 (120 trip samples at tt, -40 C, 0.8 V and the six function points of CI) got
through only by ngspice's last fallback, so the benches keep 1000 steps (`doc/failures.rst`).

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
