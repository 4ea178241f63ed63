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

These records were made by ``corners/run.py -j 2`` on 2026-12-25. The runs took 1.89 CPU hours and 58 minutes with 2 parallel signoff runs.
Every signoff line is in ``doc/corners.txt``.

Process, supply, temperature and common mode
--------------------------------------------

Each figure is the worst over every point run, with the point where it occurs.

==========  ===============  ======================  =============  ===========================  ============================
Bench       Figure           Limit                   Worst          Where                        Status
==========  ===============  ======================  =============  ===========================  ============================
function    errors           at most 0               0              tt vdd=2.2 temp=-40 vcm=0.0  met
comparator  delay_10mv_ns    at most 50              43.44 ns       ss vdd=2.2 temp=125 vcm=0.0  met
comparator  delay_10mv_ns    at least 0              28.75 ns       ff vdd=2.2 temp=-40 vcm=0.8  met (stretch)
comparator  delay_5mv_ns     at most 50              60.04 ns       ss vdd=2.2 temp=125 vcm=0.8  missed at 20 of 45 (stretch)
comparator  hysteresis_mv    at least 5, at most 20  8.73 mV        ff vdd=2.2 temp=-40 vcm=0.0  met
tail        tail_change_pct  at most 2               0.4927 %       ff vdd=2.2 temp=-40 vcm=0.0  met
noise       vn_in_uvrms      at most 250             185.2 uV       ss vdd=2.2 temp=125 vcm=0.0  met
supply      idd_ua           at most 120             54.21 uA       ss vdd=3.6 temp=125 vcm=0.8  met
trip        hysteresis_mv    at least 5, at most 20  8.73 mV        ff vdd=2.2 temp=-40 vcm=0.0  met
trip        offset_mv        at least -1, at most 1  -1.177e-08 mV  ff vdd=2.2 temp=125 vcm=0.8  met
==========  ===============  ======================  =============  ===========================  ============================

Points where a row is not met:

==========  ============  ===========================  ======  ======
Bench       Figure        Point                        Status  Value
==========  ============  ===========================  ======  ======
comparator  delay_5mv_ns  tt vdd=2.2 temp=125 vcm=0.0  missed  57.767
comparator  delay_5mv_ns  tt vdd=2.2 temp=125 vcm=0.8  missed  57.528
comparator  delay_5mv_ns  tt vdd=3.6 temp=125 vcm=0.0  missed  57.389
comparator  delay_5mv_ns  tt vdd=3.6 temp=125 vcm=0.8  missed  57.138
comparator  delay_5mv_ns  ss vdd=2.2 temp=125 vcm=0.0  missed  60.016
comparator  delay_5mv_ns  ss vdd=2.2 temp=125 vcm=0.8  missed  60.04
comparator  delay_5mv_ns  ss vdd=3.6 temp=125 vcm=0.0  missed  59.405
comparator  delay_5mv_ns  ss vdd=3.6 temp=125 vcm=0.8  missed  59.361
comparator  delay_5mv_ns  ff vdd=2.2 temp=125 vcm=0.0  missed  55.505
comparator  delay_5mv_ns  ff vdd=2.2 temp=125 vcm=0.8  missed  55.512
comparator  delay_5mv_ns  ff vdd=3.6 temp=125 vcm=0.0  missed  55.136
comparator  delay_5mv_ns  ff vdd=3.6 temp=125 vcm=0.8  missed  55.083
comparator  delay_5mv_ns  sf vdd=2.2 temp=125 vcm=0.0  missed  58.384
comparator  delay_5mv_ns  sf vdd=2.2 temp=125 vcm=0.8  missed  58.435
comparator  delay_5mv_ns  sf vdd=3.6 temp=125 vcm=0.0  missed  57.813
comparator  delay_5mv_ns  sf vdd=3.6 temp=125 vcm=0.8  missed  58.036
comparator  delay_5mv_ns  fs vdd=2.2 temp=125 vcm=0.0  missed  57.283
comparator  delay_5mv_ns  fs vdd=2.2 temp=125 vcm=0.8  missed  57.098
comparator  delay_5mv_ns  fs vdd=3.6 temp=125 vcm=0.0  missed  56.531
comparator  delay_5mv_ns  fs vdd=3.6 temp=125 vcm=0.8  missed  56.773
==========  ============  ===========================  ======  ======

Crossings
---------

Each block's shortest testbench (bias: tail, preamp: noise, hysteresis: trip, buffer: supply)
runs at the crossings that the ranges allow: slow and cold (ss, -40 C, 2.2 V), fast and hot at
low supply (ff, 125 C, 2.2 V), and passives against transistors (ss with the capacitor corner
bcs at -40 C and 2.2 V, ff with wcs at 125 C and 3.6 V), each at both common-mode ends.

======  ===============  ======================  =============  ==================================  ======
Bench   Figure           Limit                   Worst          Where                               Status
======  ===============  ======================  =============  ==================================  ======
tail    tail_change_pct  at most 2               0.4604 %       ff vdd=2.2 temp=125 vcm=0.0         met
noise   vn_in_uvrms      at most 250             178.5 uV       ff vdd=2.2 temp=125 vcm=0.0         met
supply  idd_ua           at most 120             53.32 uA       ff_capwcs vdd=3.6 temp=125 vcm=0.8  met
trip    hysteresis_mv    at least 5, at most 20  9.7 mV         ss vdd=2.2 temp=-40 vcm=0.8         met
trip    offset_mv        at least -1, at most 1  -1.177e-08 mV  ff vdd=2.2 temp=125 vcm=0.8         met
======  ===============  ======================  =============  ==================================  ======

Common-mode guard band
----------------------

The comparator testbench runs 50 mV beyond each common-mode end (vcm = -0.05 and 0.85 V) at
every process corner, 2.2 V, -40 and 125 C. None of these points is a requirement.
The table below the summary lists each point where a figure leaves its limit.

==========  =============  ======================  =======  =============================  ============================
Bench       Figure         Limit                   Worst    Where                          Status
==========  =============  ======================  =======  =============================  ============================
comparator  delay_10mv_ns  at most 50              43.5 ns  ss vdd=2.2 temp=125 vcm=-0.05  met
comparator  delay_10mv_ns  at least 0              28.8 ns  ff vdd=2.2 temp=-40 vcm=0.85   met (stretch)
comparator  delay_5mv_ns   at most 50              60.1 ns  ss vdd=2.2 temp=125 vcm=-0.05  missed at 10 of 20 (stretch)
comparator  hysteresis_mv  at least 5, at most 20  8.73 mV  ff vdd=2.2 temp=-40 vcm=-0.05  met
==========  =============  ======================  =======  =============================  ============================

Points where a row is not met:

==========  ============  =============================  ======  ======
Bench       Figure        Point                          Status  Value
==========  ============  =============================  ======  ======
comparator  delay_5mv_ns  tt vdd=2.2 temp=125 vcm=-0.05  missed  57.982
comparator  delay_5mv_ns  tt vdd=2.2 temp=125 vcm=0.85   missed  57.524
comparator  delay_5mv_ns  ss vdd=2.2 temp=125 vcm=-0.05  missed  60.096
comparator  delay_5mv_ns  ss vdd=2.2 temp=125 vcm=0.85   missed  60.063
comparator  delay_5mv_ns  ff vdd=2.2 temp=125 vcm=-0.05  missed  55.887
comparator  delay_5mv_ns  ff vdd=2.2 temp=125 vcm=0.85   missed  55.518
comparator  delay_5mv_ns  sf vdd=2.2 temp=125 vcm=-0.05  missed  58.677
comparator  delay_5mv_ns  sf vdd=2.2 temp=125 vcm=0.85   missed  58.43
comparator  delay_5mv_ns  fs vdd=2.2 temp=125 vcm=-0.05  missed  56.967
comparator  delay_5mv_ns  fs vdd=2.2 temp=125 vcm=0.85   missed  57.093
==========  ============  =============================  ======  ======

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
balance_hysteresis_crossn       -119.5      tt vdd=2.2 temp=125 vcm=0.0
balance_hysteresis_crossp       -122.6      ff vdd=3.6 temp=125 vcm=0.8
balance_hysteresis_decn         328.1       ss vdd=2.2 temp=125 vcm=0.8
balance_hysteresis_decp         399         tt vdd=2.2 temp=125 vcm=0.8
balance_hysteresis_dioden       50.47       tt vdd=2.2 temp=125 vcm=0.0
balance_hysteresis_diodep       44.33       ff vdd=3.6 temp=125 vcm=0.8
balance_hysteresis_loadn        749.9       ff vdd=2.2 temp=125 vcm=0.0
balance_hysteresis_loadp        749.9       ff vdd=2.2 temp=125 vcm=0.0
balance_hysteresis_mirror       994.3       ss vdd=2.2 temp=-40 vcm=0.8
balance_hysteresis_pdiode       -37.99      sf vdd=3.6 temp=125 vcm=0.0
balance_hysteresis_pulldown     -307.6      ss vdd=2.2 temp=125 vcm=0.8
balance_hysteresis_pullup       -278.1      tt vdd=2.2 temp=125 vcm=0.0
balance_hysteresis_tail         398.4       ff vdd=2.2 temp=-40 vcm=0.0
balance_preamp_casn             272.6       ss vdd=2.2 temp=125 vcm=0.8
balance_preamp_casp             272.6       ss vdd=2.2 temp=125 vcm=0.8
balance_preamp_inn              63.52       ff vdd=3.6 temp=125 vcm=0.0
balance_preamp_inp              63.52       ff vdd=3.6 temp=125 vcm=0.0
balance_preamp_sinkn            135.3       ff vdd=2.2 temp=-40 vcm=0.8
balance_preamp_sinkp            135.3       ff vdd=2.2 temp=-40 vcm=0.8
balance_preamp_tail             103.9       ff vdd=2.2 temp=-40 vcm=0.8
balance_preamp_tailc            200.7       ss vdd=2.2 temp=-40 vcm=0.8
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
steer_down_hysteresis_crossn    830.7       ff vdd=2.2 temp=-40 vcm=0.0
steer_down_hysteresis_crossp    -407.4      ss vdd=3.6 temp=125 vcm=0.8
steer_down_hysteresis_decn      -3.407      ss vdd=2.2 temp=125 vcm=0.8
steer_down_hysteresis_decp      1119        ss vdd=2.2 temp=125 vcm=0.8
steer_down_hysteresis_dioden    572         ff vdd=2.2 temp=125 vcm=0.0
steer_down_hysteresis_diodep    -134.2      ff vdd=2.2 temp=125 vcm=0.8
steer_down_hysteresis_loadn     837.9       ff vdd=2.2 temp=125 vcm=0.0
steer_down_hysteresis_loadp     617.8       ff vdd=2.2 temp=125 vcm=0.8
steer_down_hysteresis_mirror    1691        ss vdd=2.2 temp=-40 vcm=0.0
steer_down_hysteresis_pdiode    -125.6      sf vdd=2.2 temp=125 vcm=0.0
steer_down_hysteresis_pulldown  -407.5      ss vdd=3.6 temp=125 vcm=0.8
steer_down_hysteresis_pullup    2066        tt vdd=2.2 temp=125 vcm=0.0
steer_down_hysteresis_tail      522.1       ff vdd=2.2 temp=-40 vcm=0.0
steer_down_preamp_casn          78.42       ss vdd=2.2 temp=125 vcm=0.8
steer_down_preamp_casp          527.8       ss vdd=2.2 temp=125 vcm=0.0
steer_down_preamp_inn           65.88       ff vdd=3.6 temp=125 vcm=0.0
steer_down_preamp_inp           -70.8       ff vdd=3.6 temp=125 vcm=0.0
steer_down_preamp_sinkn         113.5       ff vdd=2.9 temp=27 vcm=0.4
steer_down_preamp_sinkp         175.5       fs vdd=2.2 temp=-40 vcm=0.8
steer_down_preamp_tail          104.3       ff vdd=2.2 temp=-40 vcm=0.8
steer_down_preamp_tailc         294.2       ss vdd=2.2 temp=-40 vcm=0.8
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
steer_up_hysteresis_crossn      -407.4      ss vdd=3.6 temp=125 vcm=0.8
steer_up_hysteresis_crossp      830.7       ff vdd=2.2 temp=-40 vcm=0.0
steer_up_hysteresis_decn        1119        ss vdd=2.2 temp=125 vcm=0.8
steer_up_hysteresis_decp        -3.407      ss vdd=2.2 temp=125 vcm=0.8
steer_up_hysteresis_dioden      -134.2      ff vdd=2.2 temp=125 vcm=0.8
steer_up_hysteresis_diodep      572         ff vdd=2.2 temp=125 vcm=0.0
steer_up_hysteresis_loadn       617.8       ff vdd=2.2 temp=125 vcm=0.8
steer_up_hysteresis_loadp       837.9       ff vdd=2.2 temp=125 vcm=0.0
steer_up_hysteresis_mirror      712.2       ss vdd=2.2 temp=125 vcm=0.8
steer_up_hysteresis_pdiode      575.5       ff vdd=2.2 temp=125 vcm=0.0
steer_up_hysteresis_pulldown    2066        tt vdd=2.2 temp=125 vcm=0.0
steer_up_hysteresis_pullup      -369.1      ss vdd=3.6 temp=125 vcm=0.8
steer_up_hysteresis_tail        522.1       ff vdd=2.2 temp=-40 vcm=0.0
steer_up_preamp_casn            527.8       ss vdd=2.2 temp=125 vcm=0.0
steer_up_preamp_casp            78.42       ss vdd=2.2 temp=125 vcm=0.8
steer_up_preamp_inn             -70.8       ff vdd=3.6 temp=125 vcm=0.0
steer_up_preamp_inp             65.88       ff vdd=3.6 temp=125 vcm=0.0
steer_up_preamp_sinkn           175.5       fs vdd=2.2 temp=-40 vcm=0.8
steer_up_preamp_sinkp           113.5       ff vdd=2.9 temp=27 vcm=0.4
steer_up_preamp_tail            104.3       ff vdd=2.2 temp=-40 vcm=0.8
steer_up_preamp_tailc           294.2       ss vdd=2.2 temp=-40 vcm=0.8
==============================  ==========  ===========================

Runs that failed
----------------

Every point ran and every row was judged.
