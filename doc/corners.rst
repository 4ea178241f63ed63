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

These records were made by ``corners/run.py -j 5`` on 2026-12-25. The points' wall times add up to 2.82 hours; this summary was written again from that record by ``corners/run.py --summarise``.
Every signoff line is in ``doc/corners.txt``.

Process, supply, temperature and common mode
--------------------------------------------

Each figure is the worst over every point run, with the point where it occurs.

==========  ===============  ======================  =============  ===========================  ============================
Bench       Figure           Limit                   Worst          Where                        Status
==========  ===============  ======================  =============  ===========================  ============================
function    errors           at most 0               27             fs vdd=2.2 temp=-40 vcm=0.0  missed at 7 of 45
comparator  delay_10mv_ns    at most 50              43.45 ns       ss vdd=2.2 temp=125 vcm=0.0  met
comparator  delay_10mv_ns    at least 0              28.75 ns       ff vdd=2.2 temp=-40 vcm=0.8  met (stretch)
comparator  delay_5mv_ns     at most 50              60.07 ns       ss vdd=2.2 temp=125 vcm=0.8  missed at 20 of 45 (stretch)
comparator  hysteresis_mv    at least 5, at most 20  8.73 mV        ff vdd=2.2 temp=-40 vcm=0.0  met
tail        tail_change_pct  at most 2               1.389 %        fs vdd=2.2 temp=-40 vcm=0.8  met
noise       vn_in_uvrms      at most 250             185.2 uV       ss vdd=2.2 temp=125 vcm=0.0  met
supply      idd_ua           at most 120             54.2 uA        ss vdd=3.6 temp=125 vcm=0.8  met
trip        hysteresis_mv    at least 5, at most 20  8.73 mV        ff vdd=2.2 temp=-40 vcm=0.0  met
trip        offset_mv        at least -1, at most 1  -3.932e-07 mV  tt vdd=2.9 temp=27 vcm=0.4   met
==========  ===============  ======================  =============  ===========================  ============================

Points where a row is not met:

==========  ============  ===========================  ============  ======
Bench       Figure        Point                        Status        Value
==========  ============  ===========================  ============  ======
function    errors        tt vdd=2.2 temp=-40 vcm=0.0  not measured
function    errors        tt vdd=2.2 temp=-40 vcm=0.8  not measured
function    errors        ff vdd=2.2 temp=-40 vcm=0.0  not measured
function    errors        ff vdd=2.9 temp=27 vcm=0.4   not measured
function    errors        sf vdd=2.2 temp=-40 vcm=0.0  not measured
function    errors        fs vdd=2.2 temp=-40 vcm=0.0  missed        27
function    errors        fs vdd=2.2 temp=-40 vcm=0.8  missed        27
comparator  delay_5mv_ns  tt vdd=2.2 temp=125 vcm=0.0  missed        57.795
comparator  delay_5mv_ns  tt vdd=2.2 temp=125 vcm=0.8  missed        57.536
comparator  delay_5mv_ns  tt vdd=3.6 temp=125 vcm=0.0  missed        57.398
comparator  delay_5mv_ns  tt vdd=3.6 temp=125 vcm=0.8  missed        57.147
comparator  delay_5mv_ns  ss vdd=2.2 temp=125 vcm=0.0  missed        60.02
comparator  delay_5mv_ns  ss vdd=2.2 temp=125 vcm=0.8  missed        60.073
comparator  delay_5mv_ns  ss vdd=3.6 temp=125 vcm=0.0  missed        59.41
comparator  delay_5mv_ns  ss vdd=3.6 temp=125 vcm=0.8  missed        59.367
comparator  delay_5mv_ns  ff vdd=2.2 temp=125 vcm=0.0  missed        55.521
comparator  delay_5mv_ns  ff vdd=2.2 temp=125 vcm=0.8  missed        55.538
comparator  delay_5mv_ns  ff vdd=3.6 temp=125 vcm=0.0  missed        55.152
comparator  delay_5mv_ns  ff vdd=3.6 temp=125 vcm=0.8  missed        55.099
comparator  delay_5mv_ns  sf vdd=2.2 temp=125 vcm=0.0  missed        58.417
comparator  delay_5mv_ns  sf vdd=2.2 temp=125 vcm=0.8  missed        58.447
comparator  delay_5mv_ns  sf vdd=3.6 temp=125 vcm=0.0  missed        57.825
comparator  delay_5mv_ns  sf vdd=3.6 temp=125 vcm=0.8  missed        58.031
comparator  delay_5mv_ns  fs vdd=2.2 temp=125 vcm=0.0  missed        57.289
comparator  delay_5mv_ns  fs vdd=2.2 temp=125 vcm=0.8  missed        57.088
comparator  delay_5mv_ns  fs vdd=3.6 temp=125 vcm=0.0  missed        56.537
comparator  delay_5mv_ns  fs vdd=3.6 temp=125 vcm=0.8  missed        56.779
==========  ============  ===========================  ============  ======

Crossings
---------

Each block's shortest testbench (bias: tail, preamp: noise, hysteresis: trip, buffer: supply)
runs at the crossings that the ranges allow: slow and cold (ss, -40 C, 2.2 V), fast and hot at
low supply (ff, 125 C, 2.2 V), and passives against transistors (ss with the capacitor corner
bcs at -40 C and 2.2 V, ff with wcs at 125 C and 3.6 V), each at both common-mode ends.

======  ===============  ======================  =============  ==================================  ======
Bench   Figure           Limit                   Worst          Where                               Status
======  ===============  ======================  =============  ==================================  ======
tail    tail_change_pct  at most 2               0.4588 %       ff vdd=2.2 temp=125 vcm=0.0         met
noise   vn_in_uvrms      at most 250             178.5 uV       ff vdd=2.2 temp=125 vcm=0.0         met
supply  idd_ua           at most 120             53.29 uA       ff_capwcs vdd=3.6 temp=125 vcm=0.8  met
trip    hysteresis_mv    at least 5, at most 20  9.7 mV         ss vdd=2.2 temp=-40 vcm=0.8         met
trip    offset_mv        at least -1, at most 1  -4.478e-08 mV  ss vdd=2.2 temp=-40 vcm=0.8         met
======  ===============  ======================  =============  ==================================  ======

Common-mode guard band
----------------------

The comparator testbench runs 50 mV beyond each common-mode end (vcm = -0.05 and 0.85 V) at
every process corner, 2.2 V, -40 and 125 C. None of these points is a requirement.
The table below the summary lists each point where a figure leaves its limit.

==========  =============  ======================  ========  =============================  ============================
Bench       Figure         Limit                   Worst     Where                          Status
==========  =============  ======================  ========  =============================  ============================
comparator  delay_10mv_ns  at most 50              43.48 ns  ss vdd=2.2 temp=125 vcm=-0.05  missed at 1 of 20
comparator  delay_10mv_ns  at least 0              28.74 ns  ff vdd=2.2 temp=-40 vcm=0.85   missed at 1 of 20 (stretch)
comparator  delay_5mv_ns   at most 50              60.07 ns  ss vdd=2.2 temp=125 vcm=-0.05  missed at 11 of 20 (stretch)
comparator  hysteresis_mv  at least 5, at most 20  8.73 mV   ff vdd=2.2 temp=-40 vcm=-0.05  missed at 1 of 20
==========  =============  ======================  ========  =============================  ============================

Points where a row is not met:

==========  =============  =============================  ============  ======
Bench       Figure         Point                          Status        Value
==========  =============  =============================  ============  ======
comparator  delay_10mv_ns  fs vdd=2.2 temp=-40 vcm=0.85   not measured
comparator  delay_10mv_ns  fs vdd=2.2 temp=-40 vcm=0.85   not measured
comparator  delay_5mv_ns   tt vdd=2.2 temp=125 vcm=-0.05  missed        57.989
comparator  delay_5mv_ns   tt vdd=2.2 temp=125 vcm=0.85   missed        57.55
comparator  delay_5mv_ns   ss vdd=2.2 temp=125 vcm=-0.05  missed        60.074
comparator  delay_5mv_ns   ss vdd=2.2 temp=125 vcm=0.85   missed        60.04
comparator  delay_5mv_ns   ff vdd=2.2 temp=125 vcm=-0.05  missed        55.9
comparator  delay_5mv_ns   ff vdd=2.2 temp=125 vcm=0.85   missed        55.534
comparator  delay_5mv_ns   sf vdd=2.2 temp=125 vcm=-0.05  missed        58.688
comparator  delay_5mv_ns   sf vdd=2.2 temp=125 vcm=0.85   missed        58.442
comparator  delay_5mv_ns   fs vdd=2.2 temp=-40 vcm=0.85   not measured
comparator  delay_5mv_ns   fs vdd=2.2 temp=125 vcm=-0.05  missed        56.989
comparator  delay_5mv_ns   fs vdd=2.2 temp=125 vcm=0.85   missed        57.083
comparator  hysteresis_mv  fs vdd=2.2 temp=-40 vcm=0.85   not measured
==========  =============  =============================  ============  ======

Current source margins
----------------------

The margins testbench prints V_DS - V_Dsat in mV for each current source and has no row.
The least value of each over the points above:

==============================  ==========  ===========================
Figure                          Least (mV)  Where
==============================  ==========  ===========================
balance_bias_casc_m7p           417.6       ss vdd=2.2 temp=125 vcm=0.0
balance_bias_casc_vbp           976.7       ss vdd=2.2 temp=-40 vcm=0.0
balance_bias_casc_vbpc          648.6       ss vdd=2.2 temp=125 vcm=0.0
balance_bias_cg_copy            977.1       ss vdd=2.2 temp=125 vcm=0.0
balance_bias_cg_diode           403.7       ff vdd=2.2 temp=125 vcm=0.0
balance_bias_cg_ref             540.6       ff vdd=2.2 temp=125 vcm=0.0
balance_bias_cg_sink            1192        ss vdd=2.2 temp=-40 vcm=0.0
balance_bias_m5n                455.9       ff vdd=2.2 temp=125 vcm=0.0
balance_bias_m5p                460.9       ff vdd=2.2 temp=125 vcm=0.0
balance_bias_m6n_1              -352.4      ss vdd=3.6 temp=125 vcm=0.0
balance_bias_m6n_2              -531.8      ss vdd=3.6 temp=125 vcm=0.0
balance_bias_m6p                -147.6      ss vdd=2.2 temp=125 vcm=0.0
balance_bias_m7n_1              587.7       ff vdd=2.2 temp=125 vcm=0.0
balance_bias_m7n_10             -625.6      ss vdd=3.6 temp=125 vcm=0.0
balance_bias_m7p                717.5       ff vdd=2.2 temp=125 vcm=0.0
balance_bias_mn0                390.4       ff vdd=2.2 temp=125 vcm=0.0
balance_bias_pcasc_m7n          246.3       ss vdd=2.2 temp=125 vcm=0.0
balance_bias_pcasc_vbn          1060        ss vdd=2.2 temp=125 vcm=0.0
balance_bias_pcasc_vbnc         648.5       ss vdd=2.2 temp=125 vcm=0.0
balance_bias_rep_ncasc          78.89       ff vdd=3.6 temp=125 vcm=0.0
balance_bias_rep_pcasc          114         ff vdd=3.6 temp=125 vcm=0.0
balance_bias_rep_sink           114.8       ff vdd=2.9 temp=27 vcm=0.4
balance_bias_rep_source         104.3       ff vdd=2.2 temp=-40 vcm=0.0
balance_bias_sink_m7p           108.7       ff vdd=2.2 temp=-40 vcm=0.0
balance_bias_sink_vbp           111.6       ff vdd=2.2 temp=-40 vcm=0.0
balance_bias_sink_vbpc          110.1       ff vdd=2.2 temp=-40 vcm=0.0
balance_bias_source_m7n         121.3       sf vdd=2.2 temp=-40 vcm=0.0
balance_bias_source_vbn         123         sf vdd=2.2 temp=-40 vcm=0.0
balance_bias_source_vbnc        122         sf vdd=2.2 temp=-40 vcm=0.0
balance_hysteresis_crossn       -120.5      ff vdd=2.2 temp=125 vcm=0.0
balance_hysteresis_crossp       -122.1      tt vdd=3.6 temp=125 vcm=0.0
balance_hysteresis_decn         384.1       sf vdd=2.2 temp=125 vcm=0.8
balance_hysteresis_decp         469.1       ss vdd=2.2 temp=125 vcm=0.8
balance_hysteresis_dioden       45.63       ff vdd=2.2 temp=125 vcm=0.0
balance_hysteresis_diodep       48.59       tt vdd=3.6 temp=125 vcm=0.0
balance_hysteresis_loadn        749.8       ff vdd=2.2 temp=125 vcm=0.0
balance_hysteresis_loadp        749.8       ff vdd=2.2 temp=125 vcm=0.0
balance_hysteresis_mirror       1066        tt vdd=2.2 temp=-40 vcm=0.0
balance_hysteresis_pdiode       -43.72      sf vdd=2.2 temp=125 vcm=0.8
balance_hysteresis_pulldown     -306.6      sf vdd=3.6 temp=125 vcm=0.8
balance_hysteresis_pullup       -275.9      ff vdd=2.2 temp=125 vcm=0.0
balance_hysteresis_tail         397.4       ff vdd=2.2 temp=-40 vcm=0.0
balance_preamp_casn             272.7       ss vdd=2.2 temp=125 vcm=0.8
balance_preamp_casp             272.7       ss vdd=2.2 temp=125 vcm=0.8
balance_preamp_inn              63.57       ff vdd=3.6 temp=125 vcm=0.0
balance_preamp_inp              63.57       ff vdd=3.6 temp=125 vcm=0.0
balance_preamp_sinkn            135.3       ff vdd=2.2 temp=-40 vcm=0.8
balance_preamp_sinkp            135.3       ff vdd=2.2 temp=-40 vcm=0.8
balance_preamp_tail             103.9       ff vdd=2.2 temp=-40 vcm=0.8
balance_preamp_tailc            200.7       ss vdd=2.2 temp=-40 vcm=0.8
steer_down_bias_casc_m7p        417.6       ss vdd=2.2 temp=125 vcm=0.0
steer_down_bias_casc_vbp        976.7       ss vdd=2.2 temp=-40 vcm=0.0
steer_down_bias_casc_vbpc       648.6       ss vdd=2.2 temp=125 vcm=0.0
steer_down_bias_cg_copy         977.1       ss vdd=2.2 temp=125 vcm=0.0
steer_down_bias_cg_diode        403.7       ff vdd=2.2 temp=125 vcm=0.0
steer_down_bias_cg_ref          540.6       ff vdd=2.2 temp=125 vcm=0.0
steer_down_bias_cg_sink         1192        ss vdd=2.2 temp=-40 vcm=0.0
steer_down_bias_m5n             455.9       ff vdd=2.2 temp=125 vcm=0.0
steer_down_bias_m5p             460.9       ff vdd=2.2 temp=125 vcm=0.0
steer_down_bias_m6n_1           -352.4      ss vdd=3.6 temp=125 vcm=0.0
steer_down_bias_m6n_2           -531.8      ss vdd=3.6 temp=125 vcm=0.0
steer_down_bias_m6p             -147.6      ss vdd=2.2 temp=125 vcm=0.0
steer_down_bias_m7n_1           587.7       ff vdd=2.2 temp=125 vcm=0.0
steer_down_bias_m7n_10          -625.6      ss vdd=3.6 temp=125 vcm=0.0
steer_down_bias_m7p             717.5       ff vdd=2.2 temp=125 vcm=0.0
steer_down_bias_mn0             390.4       ff vdd=2.2 temp=125 vcm=0.0
steer_down_bias_pcasc_m7n       246.3       ss vdd=2.2 temp=125 vcm=0.0
steer_down_bias_pcasc_vbn       1060        ss vdd=2.2 temp=125 vcm=0.0
steer_down_bias_pcasc_vbnc      648.5       ss vdd=2.2 temp=125 vcm=0.0
steer_down_bias_rep_ncasc       78.89       ff vdd=3.6 temp=125 vcm=0.0
steer_down_bias_rep_pcasc       114         ff vdd=3.6 temp=125 vcm=0.0
steer_down_bias_rep_sink        114.8       ff vdd=2.9 temp=27 vcm=0.4
steer_down_bias_rep_source      104.3       ff vdd=2.2 temp=-40 vcm=0.0
steer_down_bias_sink_m7p        108.7       ff vdd=2.2 temp=-40 vcm=0.0
steer_down_bias_sink_vbp        111.6       ff vdd=2.2 temp=-40 vcm=0.0
steer_down_bias_sink_vbpc       110.1       ff vdd=2.2 temp=-40 vcm=0.0
steer_down_bias_source_m7n      121.3       sf vdd=2.2 temp=-40 vcm=0.0
steer_down_bias_source_vbn      123         sf vdd=2.2 temp=-40 vcm=0.0
steer_down_bias_source_vbnc     122         sf vdd=2.2 temp=-40 vcm=0.0
steer_down_hysteresis_crossn    830.7       ff vdd=2.2 temp=-40 vcm=0.0
steer_down_hysteresis_crossp    -407.4      ss vdd=3.6 temp=125 vcm=0.8
steer_down_hysteresis_decn      -3.32       ss vdd=2.2 temp=125 vcm=0.8
steer_down_hysteresis_decp      1119        ss vdd=2.2 temp=125 vcm=0.8
steer_down_hysteresis_dioden    572         ff vdd=2.2 temp=125 vcm=0.0
steer_down_hysteresis_diodep    -134.2      ff vdd=2.2 temp=125 vcm=0.8
steer_down_hysteresis_loadn     837.8       ff vdd=2.2 temp=125 vcm=0.0
steer_down_hysteresis_loadp     617.7       ff vdd=2.2 temp=125 vcm=0.8
steer_down_hysteresis_mirror    1935        ss vdd=2.2 temp=-40 vcm=0.8
steer_down_hysteresis_pdiode    -130.3      sf vdd=2.2 temp=125 vcm=0.0
steer_down_hysteresis_pulldown  -407.5      ss vdd=3.6 temp=125 vcm=0.8
steer_down_hysteresis_pullup    2066        ff vdd=2.2 temp=125 vcm=0.0
steer_down_hysteresis_tail      522.1       ff vdd=2.2 temp=-40 vcm=0.0
steer_down_preamp_casn          78.51       ss vdd=2.2 temp=125 vcm=0.8
steer_down_preamp_casp          527.8       ss vdd=2.2 temp=125 vcm=0.0
steer_down_preamp_inn           65.89       ff vdd=3.6 temp=125 vcm=0.0
steer_down_preamp_inp           -70.76      ff vdd=3.6 temp=125 vcm=0.0
steer_down_preamp_sinkn         113.5       ff vdd=2.9 temp=27 vcm=0.4
steer_down_preamp_sinkp         176.2       ff vdd=2.2 temp=-40 vcm=0.8
steer_down_preamp_tail          104.3       ff vdd=2.2 temp=-40 vcm=0.8
steer_down_preamp_tailc         294.2       ss vdd=2.2 temp=-40 vcm=0.8
steer_up_bias_casc_m7p          417.6       ss vdd=2.2 temp=125 vcm=0.0
steer_up_bias_casc_vbp          976.7       ss vdd=2.2 temp=-40 vcm=0.0
steer_up_bias_casc_vbpc         648.6       ss vdd=2.2 temp=125 vcm=0.0
steer_up_bias_cg_copy           977.1       ss vdd=2.2 temp=125 vcm=0.0
steer_up_bias_cg_diode          403.7       ff vdd=2.2 temp=125 vcm=0.0
steer_up_bias_cg_ref            540.6       ff vdd=2.2 temp=125 vcm=0.0
steer_up_bias_cg_sink           1192        ss vdd=2.2 temp=-40 vcm=0.0
steer_up_bias_m5n               455.9       ff vdd=2.2 temp=125 vcm=0.0
steer_up_bias_m5p               460.9       ff vdd=2.2 temp=125 vcm=0.0
steer_up_bias_m6n_1             -352.4      ss vdd=3.6 temp=125 vcm=0.0
steer_up_bias_m6n_2             -531.8      ss vdd=3.6 temp=125 vcm=0.0
steer_up_bias_m6p               -147.6      ss vdd=2.2 temp=125 vcm=0.0
steer_up_bias_m7n_1             587.7       ff vdd=2.2 temp=125 vcm=0.0
steer_up_bias_m7n_10            -625.6      ss vdd=3.6 temp=125 vcm=0.0
steer_up_bias_m7p               717.5       ff vdd=2.2 temp=125 vcm=0.0
steer_up_bias_mn0               390.4       ff vdd=2.2 temp=125 vcm=0.0
steer_up_bias_pcasc_m7n         246.3       ss vdd=2.2 temp=125 vcm=0.0
steer_up_bias_pcasc_vbn         1060        ss vdd=2.2 temp=125 vcm=0.0
steer_up_bias_pcasc_vbnc        648.5       ss vdd=2.2 temp=125 vcm=0.0
steer_up_bias_rep_ncasc         78.89       ff vdd=3.6 temp=125 vcm=0.0
steer_up_bias_rep_pcasc         114         ff vdd=3.6 temp=125 vcm=0.0
steer_up_bias_rep_sink          114.8       ff vdd=2.9 temp=27 vcm=0.4
steer_up_bias_rep_source        104.3       ff vdd=2.2 temp=-40 vcm=0.0
steer_up_bias_sink_m7p          108.7       ff vdd=2.2 temp=-40 vcm=0.0
steer_up_bias_sink_vbp          111.6       ff vdd=2.2 temp=-40 vcm=0.0
steer_up_bias_sink_vbpc         110.1       ff vdd=2.2 temp=-40 vcm=0.0
steer_up_bias_source_m7n        121.3       sf vdd=2.2 temp=-40 vcm=0.0
steer_up_bias_source_vbn        123         sf vdd=2.2 temp=-40 vcm=0.0
steer_up_bias_source_vbnc       122         sf vdd=2.2 temp=-40 vcm=0.0
steer_up_hysteresis_crossn      -407.4      ss vdd=3.6 temp=125 vcm=0.8
steer_up_hysteresis_crossp      830.7       ff vdd=2.2 temp=-40 vcm=0.0
steer_up_hysteresis_decn        1119        ss vdd=2.2 temp=125 vcm=0.8
steer_up_hysteresis_decp        -3.32       ss vdd=2.2 temp=125 vcm=0.8
steer_up_hysteresis_dioden      -134.2      ff vdd=2.2 temp=125 vcm=0.8
steer_up_hysteresis_diodep      572         ff vdd=2.2 temp=125 vcm=0.0
steer_up_hysteresis_loadn       617.7       ff vdd=2.2 temp=125 vcm=0.8
steer_up_hysteresis_loadp       837.8       ff vdd=2.2 temp=125 vcm=0.0
steer_up_hysteresis_mirror      712.2       ss vdd=2.2 temp=125 vcm=0.8
steer_up_hysteresis_pdiode      575.5       ff vdd=2.2 temp=125 vcm=0.0
steer_up_hysteresis_pulldown    2066        tt vdd=2.2 temp=125 vcm=0.0
steer_up_hysteresis_pullup      -369        ss vdd=3.6 temp=125 vcm=0.8
steer_up_hysteresis_tail        522.1       ff vdd=2.2 temp=-40 vcm=0.0
steer_up_preamp_casn            527.8       ss vdd=2.2 temp=125 vcm=0.0
steer_up_preamp_casp            78.51       ss vdd=2.2 temp=125 vcm=0.8
steer_up_preamp_inn             -70.76      ff vdd=3.6 temp=125 vcm=0.0
steer_up_preamp_inp             65.89       ff vdd=3.6 temp=125 vcm=0.0
steer_up_preamp_sinkn           176.2       ff vdd=2.2 temp=-40 vcm=0.8
steer_up_preamp_sinkp           113.5       ff vdd=2.9 temp=27 vcm=0.4
steer_up_preamp_tail            104.3       ff vdd=2.2 temp=-40 vcm=0.8
steer_up_preamp_tailc           294.2       ss vdd=2.2 temp=-40 vcm=0.8
==============================  ==========  ===========================

Runs that failed
----------------

======  ============================  =====================================================================================================================================
Group   Point                         Problem
======  ============================  =====================================================================================================================================
matrix  tt vdd=2.2 temp=-40 vcm=0.0   a row was not judged; signoff sim exited with 1 and no row was missed
matrix  tt vdd=2.2 temp=-40 vcm=0.8   a row was not judged; signoff sim exited with 1 and no row was missed
matrix  ff vdd=2.2 temp=-40 vcm=0.0   a row was not judged; signoff sim exited with 1 and no row was missed
matrix  ff vdd=2.9 temp=27 vcm=0.4    a row was not judged; signoff sim exited with 1 and no row was missed
matrix  sf vdd=2.2 temp=-40 vcm=0.0   a row was not judged; signoff sim exited with 1 and no row was missed
guard   fs vdd=2.2 temp=-40 vcm=0.85  a row was not judged; signoff sim exited with 1 and no row was missed
matrix  fs vdd=2.2 temp=-40 vcm=0.0   margins: build/corners/matrix/fs_vdd2.2_temp-40_vcm0.0/spec/margins/fs_temp_-40.0_vcm_0.0_vdd_2.2/run.log: balance_preamp_tail is NAN
matrix  fs vdd=2.2 temp=-40 vcm=0.8   margins: build/corners/matrix/fs_vdd2.2_temp-40_vcm0.8/spec/margins/fs_temp_-40.0_vcm_0.8_vdd_2.2/run.log: balance_preamp_tail is NAN
======  ============================  =====================================================================================================================================
