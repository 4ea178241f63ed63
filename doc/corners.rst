Corners beyond CI
=================

CI judges the macro at the three corners of the locked limits. Here we run every testbench on
the schematic at the five process corners tt, ss, ff, sf and fs, each at the ends of the ranges
(2.2 and 3.6 V, -40 and 125 C, an input common mode of 0 and 0.8 V) and at one point inside them
(2.9 V, 27 C, 0.4 V). Passives follow the transistors
at ss (wcs) and ff (bcs) and are typical at sf and fs. The rows and limits are the
specification's, restated in ``corners/ninecornercomp.toml``, and signoff judges them at each
point on its own. Nothing here gates CI. The supply current limit is stated at typical, 3.3 V
and 27 C only, so a miss elsewhere is information. The tail testbench sweeps its own supply
from 2.2 to 3.6 V, so its figures do not depend on the point's supply.

These records were made by ``corners/run.py -j 6`` on 2026-12-26. The runs took 1.27 CPU hours and 13 minutes with 6 parallel signoff runs.
Every signoff line is in ``doc/corners.txt``.

Process, supply, temperature and common mode
--------------------------------------------

Each figure is the worst over every point run, with the point where it occurs.

==========  ======================  ======================  ============  ===========================  =============
Bench       Figure                  Limit                   Worst         Where                        Status
==========  ======================  ======================  ============  ===========================  =============
function    errors                  at most 0               0             tt vdd=2.2 temp=-40 vcm=0.0  met
comparator  delay_10mv_ns           at most 50              30.57 ns      ss vdd=3.6 temp=125 vcm=0.0  met
comparator  delay_10mv_ns           at least 0              21.39 ns      ff vdd=2.2 temp=-40 vcm=0.8  met (stretch)
overload    overload_delay_10mv_ns  at most 50              33.94 ns      ss vdd=2.2 temp=125 vcm=0.0  met
comparator  delay_5mv_ns            at most 50              40.44 ns      ss vdd=2.2 temp=125 vcm=0.0  met (stretch)
comparator  hysteresis_mv           at least 5, at most 20  8.97 mV       ff vdd=2.2 temp=-40 vcm=0.0  met
tail        tail_change_pct         at most 2               0.494 %       ff vdd=2.2 temp=-40 vcm=0.0  met
noise       vn_in_uvrms             at most 250             153.7 uV      ss vdd=2.2 temp=125 vcm=0.0  met
supply      idd_ua                  at most 120             58.83 uA      ss vdd=3.6 temp=125 vcm=0.8  met
trip        hysteresis_mv           at least 5, at most 20  8.97 mV       ff vdd=2.2 temp=-40 vcm=0.0  met
trip        offset_mv               at least -1, at most 1  -8.83e-07 mV  ff vdd=3.6 temp=-40 vcm=0.8  met
==========  ======================  ======================  ============  ===========================  =============

Crossings
---------

Each block's shortest testbench (bias: tail, preamp: noise, hysteresis: trip, buffer: supply)
runs at the crossings that the ranges allow: slow and cold (ss, -40 C, 2.2 V), fast and hot at
low supply (ff, 125 C, 2.2 V), and passives against transistors (ss with the capacitor corner
bcs at -40 C and 2.2 V, ff with wcs at 125 C and 3.6 V), each at both common-mode ends.

======  ===============  ======================  =============  ==================================  ======
Bench   Figure           Limit                   Worst          Where                               Status
======  ===============  ======================  =============  ==================================  ======
tail    tail_change_pct  at most 2               0.4631 %       ff vdd=2.2 temp=125 vcm=0.0         met
noise   vn_in_uvrms      at most 250             150 uV         ff_capwcs vdd=3.6 temp=125 vcm=0.0  met
supply  idd_ua           at most 120             57.99 uA       ff_capwcs vdd=3.6 temp=125 vcm=0.8  met
trip    hysteresis_mv    at least 5, at most 20  9.87 mV        ss vdd=2.2 temp=-40 vcm=0.0         met
trip    offset_mv        at least -1, at most 1  -1.155e-08 mV  ff vdd=2.2 temp=125 vcm=0.0         met
======  ===============  ======================  =============  ==================================  ======

Common-mode guard band
----------------------

The comparator testbench runs 50 mV beyond each common-mode end (vcm = -0.05 and 0.85 V) at
every process corner, 2.2 V, -40 and 125 C. None of these points is a requirement.
The table below the summary lists each point where a figure leaves its limit.

==========  =============  ======================  ========  =============================  =============
Bench       Figure         Limit                   Worst     Where                          Status
==========  =============  ======================  ========  =============================  =============
comparator  delay_10mv_ns  at most 50              30.49 ns  ss vdd=2.2 temp=125 vcm=-0.05  met
comparator  delay_10mv_ns  at least 0              21.39 ns  ff vdd=2.2 temp=-40 vcm=0.85   met (stretch)
comparator  delay_5mv_ns   at most 50              40.28 ns  ss vdd=2.2 temp=125 vcm=-0.05  met (stretch)
comparator  hysteresis_mv  at least 5, at most 20  8.97 mV   ff vdd=2.2 temp=-40 vcm=-0.05  met
==========  =============  ======================  ========  =============================  =============

Current source margins
----------------------

The margins testbench prints V_DS - V_Dsat in mV for each current source and has no row.
The least value of each over the points above:

==============================  ==========  ===========================
Figure                          Least (mV)  Where
==============================  ==========  ===========================
balance_bias_casc_m7p           417.6       ss vdd=2.2 temp=125 vcm=0.0
balance_bias_casc_vbp           976.7       ss vdd=2.2 temp=-40 vcm=0.0
balance_bias_casc_vbpc          648.5       ss vdd=2.2 temp=125 vcm=0.0
balance_bias_cg_copy            977.1       ss vdd=2.2 temp=125 vcm=0.0
balance_bias_cg_diode           403.7       ff vdd=2.2 temp=125 vcm=0.0
balance_bias_cg_ref             540.6       ff vdd=2.2 temp=125 vcm=0.0
balance_bias_cg_sink            1192        ss vdd=2.2 temp=-40 vcm=0.0
balance_bias_m5n                455.9       ff vdd=2.2 temp=125 vcm=0.0
balance_bias_m5p                461         ff vdd=2.2 temp=125 vcm=0.0
balance_bias_m6n_1              -352.4      ss vdd=3.6 temp=125 vcm=0.0
balance_bias_m6n_2              -531.8      ss vdd=3.6 temp=125 vcm=0.0
balance_bias_m6p                -147.6      ss vdd=2.2 temp=125 vcm=0.0
balance_bias_m7n_1              587.7       ff vdd=2.2 temp=125 vcm=0.0
balance_bias_m7n_10             -625.6      ss vdd=3.6 temp=125 vcm=0.0
balance_bias_m7p                717.6       ff vdd=2.2 temp=125 vcm=0.0
balance_bias_mn0                390.5       ff vdd=2.2 temp=125 vcm=0.0
balance_bias_pcasc_m7n          246.3       ss vdd=2.2 temp=125 vcm=0.0
balance_bias_pcasc_vbn          1060        ss vdd=2.2 temp=125 vcm=0.0
balance_bias_pcasc_vbnc         648.5       ss vdd=2.2 temp=125 vcm=0.0
balance_bias_rep_ncasc          78.85       ff vdd=3.6 temp=125 vcm=0.0
balance_bias_rep_pcasc          114         ff vdd=3.6 temp=125 vcm=0.0
balance_bias_rep_sink           114.8       ff vdd=2.9 temp=27 vcm=0.4
balance_bias_rep_source         104.3       ff vdd=2.2 temp=-40 vcm=0.0
balance_bias_sink_m7p           108.7       ff vdd=2.2 temp=-40 vcm=0.0
balance_bias_sink_vbp           111.6       ff vdd=2.2 temp=-40 vcm=0.0
balance_bias_sink_vbpc          110.1       ff vdd=2.2 temp=-40 vcm=0.0
balance_bias_source_m7n         121.3       sf vdd=2.2 temp=-40 vcm=0.0
balance_bias_source_vbn         123         sf vdd=2.2 temp=-40 vcm=0.0
balance_bias_source_vbnc        122         sf vdd=2.2 temp=-40 vcm=0.0
balance_hysteresis_crossn       -114.7      ff vdd=3.6 temp=125 vcm=0.0
balance_hysteresis_crossp       -114.1      fs vdd=3.6 temp=125 vcm=0.0
balance_hysteresis_decn         423.1       sf vdd=2.2 temp=125 vcm=0.8
balance_hysteresis_decp         501.3       ss vdd=2.2 temp=125 vcm=0.8
balance_hysteresis_dioden       33.04       ff vdd=3.6 temp=125 vcm=0.0
balance_hysteresis_diodep       34.27       ff vdd=2.2 temp=125 vcm=0.0
balance_hysteresis_loadn        749.9       ff vdd=2.2 temp=125 vcm=0.0
balance_hysteresis_loadp        749.9       ff vdd=2.2 temp=125 vcm=0.0
balance_hysteresis_mirror       1019        ss vdd=2.2 temp=-40 vcm=0.8
balance_hysteresis_pdiode       -71.31      sf vdd=2.2 temp=125 vcm=0.8
balance_hysteresis_pulldown     -287.7      ss vdd=3.6 temp=125 vcm=0.0
balance_hysteresis_pullup       -277        ff vdd=3.6 temp=125 vcm=0.0
balance_hysteresis_tail         374.2       ff vdd=2.2 temp=-40 vcm=0.0
balance_preamp_casn             272.6       ss vdd=2.2 temp=125 vcm=0.8
balance_preamp_casp             272.6       ss vdd=2.2 temp=125 vcm=0.8
balance_preamp_inn              11.25       ff vdd=3.6 temp=125 vcm=0.0
balance_preamp_inp              11.25       ff vdd=3.6 temp=125 vcm=0.0
balance_preamp_sinkn            135.3       ff vdd=2.2 temp=-40 vcm=0.8
balance_preamp_sinkp            135.3       ff vdd=2.2 temp=-40 vcm=0.8
balance_preamp_tail             104.1       ff vdd=2.2 temp=-40 vcm=0.8
balance_preamp_tailc            253.1       ss vdd=2.2 temp=-40 vcm=0.8
steer_down_bias_casc_m7p        417.6       ss vdd=2.2 temp=125 vcm=0.0
steer_down_bias_casc_vbp        976.7       ss vdd=2.2 temp=-40 vcm=0.0
steer_down_bias_casc_vbpc       648.5       ss vdd=2.2 temp=125 vcm=0.0
steer_down_bias_cg_copy         977.1       ss vdd=2.2 temp=125 vcm=0.0
steer_down_bias_cg_diode        403.7       ff vdd=2.2 temp=125 vcm=0.0
steer_down_bias_cg_ref          540.6       ff vdd=2.2 temp=125 vcm=0.0
steer_down_bias_cg_sink         1192        ss vdd=2.2 temp=-40 vcm=0.0
steer_down_bias_m5n             455.9       ff vdd=2.2 temp=125 vcm=0.0
steer_down_bias_m5p             461         ff vdd=2.2 temp=125 vcm=0.0
steer_down_bias_m6n_1           -352.4      ss vdd=3.6 temp=125 vcm=0.0
steer_down_bias_m6n_2           -531.8      ss vdd=3.6 temp=125 vcm=0.0
steer_down_bias_m6p             -147.6      ss vdd=2.2 temp=125 vcm=0.0
steer_down_bias_m7n_1           587.7       ff vdd=2.2 temp=125 vcm=0.0
steer_down_bias_m7n_10          -625.6      ss vdd=3.6 temp=125 vcm=0.0
steer_down_bias_m7p             717.6       ff vdd=2.2 temp=125 vcm=0.0
steer_down_bias_mn0             390.5       ff vdd=2.2 temp=125 vcm=0.0
steer_down_bias_pcasc_m7n       246.3       ss vdd=2.2 temp=125 vcm=0.0
steer_down_bias_pcasc_vbn       1060        ss vdd=2.2 temp=125 vcm=0.0
steer_down_bias_pcasc_vbnc      648.5       ss vdd=2.2 temp=125 vcm=0.0
steer_down_bias_rep_ncasc       78.85       ff vdd=3.6 temp=125 vcm=0.0
steer_down_bias_rep_pcasc       114         ff vdd=3.6 temp=125 vcm=0.0
steer_down_bias_rep_sink        114.8       ff vdd=2.9 temp=27 vcm=0.4
steer_down_bias_rep_source      104.3       ff vdd=2.2 temp=-40 vcm=0.0
steer_down_bias_sink_m7p        108.7       ff vdd=2.2 temp=-40 vcm=0.0
steer_down_bias_sink_vbp        111.6       ff vdd=2.2 temp=-40 vcm=0.0
steer_down_bias_sink_vbpc       110.1       ff vdd=2.2 temp=-40 vcm=0.0
steer_down_bias_source_m7n      121.3       sf vdd=2.2 temp=-40 vcm=0.0
steer_down_bias_source_vbn      123         sf vdd=2.2 temp=-40 vcm=0.0
steer_down_bias_source_vbnc     122         sf vdd=2.2 temp=-40 vcm=0.0
steer_down_hysteresis_crossn    806.3       ff vdd=2.2 temp=125 vcm=0.0
steer_down_hysteresis_crossp    -377        ss vdd=3.6 temp=125 vcm=0.8
steer_down_hysteresis_decn      45.53       ss vdd=2.2 temp=125 vcm=0.8
steer_down_hysteresis_decp      1154        ss vdd=2.2 temp=125 vcm=0.8
steer_down_hysteresis_dioden    571.5       ff vdd=2.2 temp=125 vcm=0.0
steer_down_hysteresis_diodep    -134.2      ff vdd=3.6 temp=125 vcm=0.8
steer_down_hysteresis_loadn     839.2       ff vdd=2.2 temp=125 vcm=0.0
steer_down_hysteresis_loadp     613.3       ff vdd=2.2 temp=125 vcm=0.8
steer_down_hysteresis_mirror    1691        ss vdd=2.2 temp=-40 vcm=0.0
steer_down_hysteresis_pdiode    -126.8      sf vdd=2.2 temp=125 vcm=0.0
steer_down_hysteresis_pulldown  -377.1      ss vdd=3.6 temp=125 vcm=0.8
steer_down_hysteresis_pullup    2066        tt vdd=2.2 temp=125 vcm=0.0
steer_down_hysteresis_tail      492.6       ff vdd=2.2 temp=-40 vcm=0.0
steer_down_preamp_casn          73.28       ss vdd=2.2 temp=125 vcm=0.8
steer_down_preamp_casp          536.6       ss vdd=2.2 temp=125 vcm=0.0
steer_down_preamp_inn           4.258       ff vdd=3.6 temp=125 vcm=0.0
steer_down_preamp_inp           -113.1      ff vdd=3.6 temp=125 vcm=0.0
steer_down_preamp_sinkn         113.4       ff vdd=2.9 temp=27 vcm=0.4
steer_down_preamp_sinkp         175.5       fs vdd=2.2 temp=-40 vcm=0.8
steer_down_preamp_tail          104.5       ff vdd=2.2 temp=-40 vcm=0.8
steer_down_preamp_tailc         359.7       ss vdd=2.2 temp=-40 vcm=0.8
steer_up_bias_casc_m7p          417.6       ss vdd=2.2 temp=125 vcm=0.0
steer_up_bias_casc_vbp          976.7       ss vdd=2.2 temp=-40 vcm=0.0
steer_up_bias_casc_vbpc         648.5       ss vdd=2.2 temp=125 vcm=0.0
steer_up_bias_cg_copy           977.1       ss vdd=2.2 temp=125 vcm=0.0
steer_up_bias_cg_diode          403.7       ff vdd=2.2 temp=125 vcm=0.0
steer_up_bias_cg_ref            540.6       ff vdd=2.2 temp=125 vcm=0.0
steer_up_bias_cg_sink           1192        ss vdd=2.2 temp=-40 vcm=0.0
steer_up_bias_m5n               455.9       ff vdd=2.2 temp=125 vcm=0.0
steer_up_bias_m5p               461         ff vdd=2.2 temp=125 vcm=0.0
steer_up_bias_m6n_1             -352.4      ss vdd=3.6 temp=125 vcm=0.0
steer_up_bias_m6n_2             -531.8      ss vdd=3.6 temp=125 vcm=0.0
steer_up_bias_m6p               -147.6      ss vdd=2.2 temp=125 vcm=0.0
steer_up_bias_m7n_1             587.7       ff vdd=2.2 temp=125 vcm=0.0
steer_up_bias_m7n_10            -625.6      ss vdd=3.6 temp=125 vcm=0.0
steer_up_bias_m7p               717.6       ff vdd=2.2 temp=125 vcm=0.0
steer_up_bias_mn0               390.5       ff vdd=2.2 temp=125 vcm=0.0
steer_up_bias_pcasc_m7n         246.3       ss vdd=2.2 temp=125 vcm=0.0
steer_up_bias_pcasc_vbn         1060        ss vdd=2.2 temp=125 vcm=0.0
steer_up_bias_pcasc_vbnc        648.5       ss vdd=2.2 temp=125 vcm=0.0
steer_up_bias_rep_ncasc         78.85       ff vdd=3.6 temp=125 vcm=0.0
steer_up_bias_rep_pcasc         114         ff vdd=3.6 temp=125 vcm=0.0
steer_up_bias_rep_sink          114.8       ff vdd=2.9 temp=27 vcm=0.4
steer_up_bias_rep_source        104.3       ff vdd=2.2 temp=-40 vcm=0.0
steer_up_bias_sink_m7p          108.7       ff vdd=2.2 temp=-40 vcm=0.0
steer_up_bias_sink_vbp          111.6       ff vdd=2.2 temp=-40 vcm=0.0
steer_up_bias_sink_vbpc         110.1       ff vdd=2.2 temp=-40 vcm=0.0
steer_up_bias_source_m7n        121.3       sf vdd=2.2 temp=-40 vcm=0.0
steer_up_bias_source_vbn        123         sf vdd=2.2 temp=-40 vcm=0.0
steer_up_bias_source_vbnc       122         sf vdd=2.2 temp=-40 vcm=0.0
steer_up_hysteresis_crossn      -377        ss vdd=3.6 temp=125 vcm=0.8
steer_up_hysteresis_crossp      806.3       ff vdd=2.2 temp=125 vcm=0.0
steer_up_hysteresis_decn        1154        ss vdd=2.2 temp=125 vcm=0.8
steer_up_hysteresis_decp        45.53       ss vdd=2.2 temp=125 vcm=0.8
steer_up_hysteresis_dioden      -134.2      ff vdd=3.6 temp=125 vcm=0.8
steer_up_hysteresis_diodep      571.5       ff vdd=2.2 temp=125 vcm=0.0
steer_up_hysteresis_loadn       613.3       ff vdd=2.2 temp=125 vcm=0.8
steer_up_hysteresis_loadp       839.2       ff vdd=2.2 temp=125 vcm=0.0
steer_up_hysteresis_mirror      767.8       ss vdd=2.2 temp=125 vcm=0.8
steer_up_hysteresis_pdiode      564.7       ff vdd=2.2 temp=125 vcm=0.0
steer_up_hysteresis_pulldown    2066        tt vdd=2.2 temp=125 vcm=0.0
steer_up_hysteresis_pullup      -359        ss vdd=3.6 temp=125 vcm=0.8
steer_up_hysteresis_tail        492.6       ff vdd=2.2 temp=-40 vcm=0.0
steer_up_preamp_casn            536.6       ss vdd=2.2 temp=125 vcm=0.0
steer_up_preamp_casp            73.28       ss vdd=2.2 temp=125 vcm=0.8
steer_up_preamp_inn             -113.1      ff vdd=3.6 temp=125 vcm=0.0
steer_up_preamp_inp             4.258       ff vdd=3.6 temp=125 vcm=0.0
steer_up_preamp_sinkn           175.5       fs vdd=2.2 temp=-40 vcm=0.8
steer_up_preamp_sinkp           113.4       ff vdd=2.9 temp=27 vcm=0.4
steer_up_preamp_tail            104.5       ff vdd=2.2 temp=-40 vcm=0.8
steer_up_preamp_tailc           359.7       ss vdd=2.2 temp=-40 vcm=0.8
==============================  ==========  ===========================

Runs that failed
----------------

Every point ran and every row was judged.
