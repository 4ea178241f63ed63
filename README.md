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
 ibias ──► bias ──vbp,vbpc,vbn,vbnc──► preamp, hysteresis
 inp,inn ──► preamp ──ioutp,ioutn──► hysteresis ──hout──► buffer ──► out
            (PMOS folded-cascode Gm)  (diode loads, decision pair,   (2 inverters)
                                       cross-coupled loads, push-pull)
```

| Cell | File | Ports, in order |
|---|---|---|
| ninecornercomp | `cells/ninecornercomp.spice` | vdd vss inp inn ibias out |
| bias | `cells/bias.spice` | vdd vss ibias vbp vbpc vbn vbnc |
| preamp | `cells/preamp.spice` | vdd vss inp inn ioutp ioutn vbp vbpc vbn vbnc |
| hysteresis | `cells/hysteresis.spice` | vdd vss ioutp ioutn vbp vbn hout |
| buffer | `cells/buffer.spice` | vdd vss in out |

The bias block takes the reference into a single NMOS diode and copies it through cascoded feeds
into a replica stack, a gate-reference diode and a triode branch on each side. The preamp is a
PMOS pair on a cascoded 10 uA tail, folded into cascoded 15 uA NMOS sinks. Its output currents
drive PMOS diode loads, whose voltage a PMOS decision pair with NMOS diode and cross-coupled
loads turns into a push-pull swing on `hout`. Two inverters drive `out`.

`out` is low whenever the bias is absent or still settling, and while the supply is below about
1.7 V on a ramp, so a missing reference never reads as a trip. A clamp in the hysteresis cell
holds `hout` low until a sink unit on `vbn` and a supply-valid switch both conduct.

No block is self-biased: every current is a copy of the reference at `ibias`, and no branch
feeds an earlier one, so there is no second operating point to start up from. No block has a
feedback amplifier either; the only loop is the decision stage's cross-coupled pair, which is
meant to be bistable. So the specification's start-up and stability rows do not apply here.

## Results

The datasheet, [`doc/datasheet.md`](doc/datasheet.md), gathers the figures below with the
transfer curve, delay against overdrive, temperature, mismatch and step plots.

Figures from the whole `signoff run` of each configuration in `.ci/run` on a clean clone (run on
2026-12-25 and 26, 8 cores, 31 minutes, all three configurations SIGNOFF PASS). Every row of the
comparator simulates `bias` and `preamp` as extracted from their drawn layouts (Magic, wiring
capacitance), with `hysteresis` and `buffer` from their netlists and estimated wire loads between
the blocks. Corners tt, ss_cold and ff_hot, each at 2.2 and 3.6 V, -40 and 125 C, and 0 and
0.8 V common mode where the row sweeps them; mismatch rows use fixed-seed samples, 30 a point.
signoff's table says "on the schematic" for these rows because `hysteresis` and `buffer` are
netlists; its notes and the run folders' `cells.spice` show `bias` and `preamp` as extracted.

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| delay at 10 mV overdrive, worse edge | at most 50 ns | 48.4 ns | ss_cold, 125 C, 2.2 V, 0 V | extracted core | met |
| worst-to-best delay ratio at 10 mV | at most 2.5 | 1.49 (48.4 / 32.6 ns) | all corners | extracted core | met |
| hysteresis (nominal) | 5 to 20 mV | 8.73 to 15.2 mV | least at ff_hot, -40 C; most at ss_cold, 125 C | extracted core | met |
| untrimmed offset sigma, 30 samples | at most 3 mV | 1.49 mV | ff_hot (1.29 mV at ss_cold) | extracted core | met |
| tail current change, 2.2 to 3.6 V | at most 2 % | 0.46 % | ff_hot, 0 V | extracted core | met |
| input-referred noise, 1 kHz to 10 MHz (.noise estimate) | at most 250 uV | 184 uV | ss_cold, 125 C, 0 V | extracted core | met |
| supply current, typical, 3.3 V, 27 C | at most 120 uA | 51.7 uA | tt | extracted core | met |
| function over power-up and crossings | 0 errors | 0 | every corner, both common-mode ends | extracted core | met |
| model against transistors, delay at 10 mV | within 15 % | 5.6 % | tt (5.0 % at ss_cold, 5.2 % at ff_hot) | model; extracted core | met |
| delay at 5 mV overdrive (stretch) | at most 50 ns | 65.6 ns | ss_cold, 125 C, 2.2 V, 0 V | extracted core | missed, printed only |
| offset sigma at typical (stretch) | at most 1.5 mV | 1.37 mV | tt | extracted core | met on these 30 samples; see below |
| hysteresis of each mismatch sample, tt (own row) | 5 to 20 mV | 9.5 to 13.8 mV | tt | extracted core | met |
| offset sigma at both common-mode and temperature ends (own row, 30 samples a point) | at most 3 mV | 1.46 mV | tt, 125 C, 0 V | extracted core | met |
| hysteresis of each sample at both ends (own row) | 5 to 20 mV | 7.43 to 16.8 mV | least at tt, -40 C, 0 V | extracted core | met |
| mean offset of the mismatch samples (own row) | -1 to 1 mV | 0.33 mV | tt | extracted core | met |
| hysteresis of the model (own row) | 5 to 20 mV | 9.70 to 13.8 mV | least at ss_cold | model | met |

The hysteresis of the nominal circuit is least at ff_hot, -40 C (8.73 mV). It grows with
temperature because the decision pair runs near weak inversion, where it scales with kT/q.

The offset sigma of the 30-sample rows fell from 2.04 mV at tt in the previous CI run to 1.37 mV
in this one, although no cell changed. The likely cause, not run down, is that the bench
reference gained a device, which would move every later device's draw of the fixed-seed
sequence; 30 samples estimate a sigma only to about 13 %. The 300-sample runs of `make mc` put it at 1.58 to 1.82 mV at tt's temperature ends, and the
model at 1.63 mV at tt, so the typical stretch row of 1.5 mV is not counted as met and stays in
`signoff/pending`. The 3 mV limit holds in every run with room to spare.

The drawn cells and their own configurations, from their `signoff run` in the same CI run (the
rows on the extracted cell):

| Cell | Area | Checks | Row on the block alone |
|---|---|---|---|
| `bias` | 6007 um2 | DRC clean, LVS match | copied current 0.98 to 1.23 uA; unit margin 110 to 140 mV |
| `preamp` | 9854 um2 | DRC clean, LVS match | transconductance 48.4 to 67.5 uS |

`make extract` (run on 2026-12-25) records delay and hysteresis on the extracted core beside the
schematic over the same 24 points, with each cell's wiring capacitance, in `doc/extract.txt`.
Extraction adds about 5 ns to the 10 mV delay: 48.4 ns against 43.4 ns on the schematic at
ss_cold, 125 C, 2.2 V, 0 V, and a spread of 1.48 against 1.51. The hysteresis is the same to
within 0.01 mV. The drawn cells carry 402 fF (bias) and 504 fF (preamp) of wiring capacitance,
of which 17 fF sit on each of `ioutp` and `ioutn` and 167 fF on `vbn`. `make margins` records every device's V_DS - V_Dsat at balance and full steer
(`doc/margins.rst`).

`make corners` (schematic, run on 2026-12-25, recorded in `doc/corners.rst`) runs every bench at
tt, ss, ff, sf and fs over the range ends and one inside point, the crossings and the
common-mode guard band. Every one of its 73 points ran and met every binding row: the 10 mV delay
stays within 28.8 to 43.4 ns, the hysteresis within 8.7 to 15.2 mV, and the function bench gives
0 errors everywhere, fs at -40 C and 2.2 V included (the function errors there in the first run
were the bench's own trip points; see `doc/failures.rst`). The guard band finds no cliff 50 mV
outside the common-mode range.

`make model` (run on 2026-12-25, `doc/model.rst`) fits the Python model of
`ninecornercomp/model.py` to block simulations at tt, ss_cold and ff_hot, each at its own supply
and temperature, with the bias and preamp extracted. The preamp with the hysteresis stage as load
gives the diode nodes' transfer (gain 2.4 to 2.7) and step response, the decision stage driven at
its own inputs gives its trip points and regeneration time, and the buffer its delay. Its 10 mV
delay is 5.0 to 5.6 % short of the whole comparator's at the three corners (limit 15 %), its 5 mV
delay 8 to 9 % short and its 50 mV delay within 1.5 %. Its hysteresis is within 0.7 %. Its offset
sigma, the root sum of each device pair's Pelgrom term over the gain in front of it, is 1.57 to
1.72 mV (fold sinks 1.0 mV, decision pair 0.77 mV, diode loads 0.67 mV, decision loads 0.6 mV,
input pair 0.47 mV), and its yield of |offset| below 3 mV is 92 to 94 %. `doc/sizing.rst` sets
the hand sizing beside it.

`make compare` (schematic, `doc/compare.rst`) runs the same signal path with each cascode gate
taken from one plain diode per side, sized at tt, at the 24 CI corner points. On the schematic
and without mismatch, it does as well as the triode-referenced bias: delay and hysteresis differ
by at most 0.1 ns and 0.07 mV at any point, the worse fold sink keeps 107.5 to 148.2 mV against
114.7 to 152.5 mV, and the tail source 105.5 to 141.4 mV against 103.9 to 145.5 mV. The
specification's reason for the technique does not show in this comparison.

## Use

Two commands do all the set-up and the main work on a fresh machine:

    make typ     # the whole comparator at typical with 5, 10 and 50 mV overdrive, figures printed
    make test    # the Python tests, our own layout rules, then signoff run on every configuration

The other targets:

| Target | What it does | Record |
|---|---|---|
| `make layout` | draws the four leaf cells from the kit's PCells with `klayout -zz`, sizes read from `cells/*.spice`, into `build/gds/` | `doc/layout_*.png` |
| `make rules` | measures LU.b and the wide-metal spacings on the drawn cells with `layout/rules.py` | printed |
| `make extract` | the comparator bench on the extracted cells and on the schematic at the three corners and both common-mode ends, each drawn cell's area and wiring capacitance, with the decision path's inner nets | `doc/extract.txt` |
| `make margins` | V_DS - V_Dsat of every device at balance and full steer, schematic | `doc/margins.txt`, `doc/margins_summary.txt`, read in `doc/margins.rst` |
| `make corners` | every bench at tt, ss, ff, sf and fs over the range ends and one inside point, the crossings and the common-mode guard band, schematic (`JOBS=6` by default) | `doc/corners.rst`, `doc/corners.txt` |
| `make mc` | the trip bench over 300 fixed-seed mismatch samples at both common-mode and both temperature ends of each corner | `doc/mc.txt` |
| `make sizing` | the hand sizing of `design/sizing.toml`, with the drawn M7 and M6 beside it | printed, read in `doc/sizing.rst` |
| `make model` | fits the Python model to block simulations at tt, ss_cold and ff_hot (extracted cells) and holds it against the whole comparator | `doc/model.rst`, `doc/model.csv`, `doc/model_delay.csv` |
| `make compare` | the same signal path with its cascode gates from one plain diode per side, against the triode-referenced bias, schematic, at the CI corner points | `doc/compare.rst`, `doc/compare.csv`, `doc/compare.png` |
| `make speed` | the 10 mV delay at the slowest point against the offset sigma at tt, transistors and model, for each sizing of the decision path tried (`design/speed.toml`), schematic | `doc/speed.rst`, `doc/speed.csv`, `doc/speed.png` |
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
| `signoff/ninecornercomp.toml` | models | every row of the specification and the project's own rows, with all four cells extracted from their layouts, at tt, ss_cold and ff_hot; the overload bench; the model bench; the bias-valid clamp fault and the cross-pair fault on the model's hysteresis |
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
