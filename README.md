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
| hysteresis | `cells/hysteresis.spice` | vdd vss ioutp ioutn vbp hout |
| buffer | `cells/buffer.spice` | vdd vss in out |

The bias block takes the reference into a single NMOS diode and copies it through cascoded feeds
into a replica stack, a gate-reference diode and a triode branch on each side. The preamp is a
PMOS pair on a cascoded 10 uA tail, folded into cascoded 12.5 uA NMOS sinks. Its output currents
drive PMOS diode loads (gain near 4), whose voltage a PMOS decision pair with NMOS diode and
cross-coupled loads turns into a push-pull swing on `hout`. Two inverters drive `out`.

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up and the main work on a fresh machine:

    make typ     # the whole comparator at typical with 5, 10 and 50 mV overdrive, figures printed
    make test    # the Python tests, then signoff run on every configuration in signoff/

`make margins` runs the margins bench on the schematic at each corner and writes
`doc/margins.txt`, and `make sizing` prints the hand sizing of `design/sizing.toml`.

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with NumPy and
pytest, and `signoff`, the sign-off command installed on this machine. `signoff run` ends with
one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
listed in `signoff/pending`, which holds every row not met yet and every part not built yet.
`.ci/run` installs what CI uses and runs `make test`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | hand-written SPICE subcircuits, one block a file |
| `benches/` | ngspice testbenches, one a file, and their fixtures |
| `ninecornercomp/` | Python sizing code and the benches' measurement scripts |
| `design/` | sizing targets |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests and their hand-made inputs |
| `doc/` | design review findings, design failures, recorded margins |
