Cascode bias comparison
=======================

The comparator's cascode gate lines, vbpc for the PMOS cascodes and vbnc for the NMOS fold
cascodes, come from a triode-referenced bias. A gate-reference diode M7 drives a triode device M6
that carries a copy of the source current, and a diode-connected cascode replica M5 on M6 makes
the gate line, so each current source should stay 0.1 to 0.15 V above its V_Dsat over process,
temperature and supply. This page compares that bias with the simplest alternative, one plain
diode-connected device per side, on the same signal path.

The two designs
---------------

Both designs use the same preamp, hysteresis stage and buffer, the same vbp and vbn lines with
their replicas, and the same cascoded feeds. Only the source of vbpc and vbnc differs.

.. list-table::
   :header-rows: 1

   * - Design
     - vbpc from
     - vbnc from
     - Bias cell
   * - triode
     - M5p on triode M6p, gate from M7p
     - M5n on triode M6n, gate from ten series units of M7n
     - ``cells/bias.spice``
   * - diode
     - PMOS diode 0.8/1.54 um to vdd
     - NMOS diode 1/7.65 um to vss
     - ``compare/bias_diode.spice``

The two diodes were sized at tt, 3.3 V, 27 C, 0.4 V common mode so that both gate lines sit where
the triode bias puts them there (vbpc 1.026 V below vdd, vbnc at 1.014 V). The preamp tail source
and the fold sinks then start from the same margin in both designs (122.9 against 123.1 mV and
124.0 against 124.0 mV at the present sizes). The diode design has no M5, M6 or M7 devices and two feed branches
fewer.

How the figures were made
-------------------------

``make compare`` runs the comparator testbench and the margins testbench with ``signoff sim`` on
the schematic, for both designs, at the CI corner points (tt, ss_cold and ff_hot, each at 2.2 and
3.6 V, -40 and 125 C, 0 and 0.8 V common mode) and at tt's own point, two jobs at a time. The
triode design is the sign-off configuration run with ``--schematic``. The diode design has its
own configuration, ``compare/ninecornercomp_diode.toml``, and its own margins testbench, which
probes the diodes in place of M5, M6 and M7. ``python3 -m ninecornercomp.compare`` then writes
``doc/compare.csv`` (one figure a row) and ``doc/compare.png``. Nothing here is extracted, and no
mismatch is applied.

tt's own point is given with ``--at vdd=3.3 --at temp=27 --at vcm=0.4``, because ``--corner tt``
alone runs the comparator testbench at the delay row's own points in the sign-off
configuration. Every one of the 100 runs finished, and none is recorded as failed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``delay_10mv_ns``
     - propagation delay at 10 mV overdrive, worse edge
   * - ``hysteresis_mv``
     - upper minus lower trip point
   * - ``tail_source_margin_mv``
     - V_DS - V_Dsat of the preamp tail source, worse of balance and full steer
   * - ``fold_sink_margin_mv``
     - V_DS - V_Dsat of the worse fold sink, worse of balance and full steer
   * - ``fold_cascode_margin_mv``
     - V_DS - V_Dsat of the worse fold cascode, worse of balance and full steer

Results
-------

Run on 2026-12-26 at the sizes of the speed revision (input pair 60/1.5 um, decision loads at
L = 1.2 um, 15 uA decision tail), with the benches of that day (one transient of 150 ns phases,
trip sweeps with the operating-point aid). The range is over the 24 CI corner points. The full
table is in ``doc/compare.csv``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Triode at tt
     - Diode at tt
     - Triode over the points
     - Diode over the points
     - Least at (triode, diode)
   * - delay, ns
     - 25.1
     - 25.1
     - 21.4 to 30.6
     - 21.4 to 30.6
     - ff_hot, 2.2 V, -40 C, 0.8 V (both)
   * - hysteresis, mV
     - 11.6
     - 11.6
     - 9.0 to 15.5
     - 9.0 to 15.5
     - ff_hot, 2.2 V, -40 C, 0 V (both)
   * - tail source margin, mV
     - 122.9
     - 123.1
     - 104.1 to 145.7
     - 105.8 to 141.6
     - ff_hot, 2.2 V, -40 C, 0.8 V (triode) and ss_cold, 2.2 V, -40 C, 0.8 V (diode)
   * - fold sink margin, mV
     - 124.0
     - 124.0
     - 114.6 to 151.9
     - 107.5 to 147.6
     - ff_hot, 2.2 V, -40 C, 0 V (both)
   * - fold cascode margin, mV
     - 1416.5
     - 1416.6
     - 73.3 to 1899.0
     - 77.2 to 1906.4
     - ss_cold, 2.2 V, 125 C, 0.8 V (both)

.. image:: compare.png

What it shows
-------------

On the schematic and at these points the diode design is as good as the triode-referenced one,
as it was at the first cut's sizes. Delay and hysteresis of the two differ by at most 0.07 ns and
0.2 mV (two fine steps of the trip sweeps) at any point, far less than their own spread over the
points. The tail source and the fold sinks of both designs stay more than 100 mV above V_Dsat at
every point.

The tail source spreads over 42 mV with the triode bias and 36 mV with the diode, and its least
margin is 1.6 mV higher with the diode. The fold sinks are the other way round: the triode bias
holds them 7 mV higher at their worst point and spreads them 37 mV against 40 mV. At ss_cold,
-40 C, 2.2 V the diode design gives the fold sinks 117.4 mV, where the triode bias gives 129.6 mV,
and at ff_hot, 3.6 V, -40 C, 0 V the diode gives the tail source 121.8 mV against 111.7 mV. The
fold cascode margin is set by the diode loads, not by the bias, and the two designs differ there
by at most 12.2 mV.

Both gate lines are referenced to their own rail, so the supply hardly moves either of them. For
example, the tail source at ss_cold, -40 C, 0 V gains 4.7 mV (triode) and 4.6 mV (diode) from
2.2 to 3.6 V.

So this run does not reproduce the specification's statement that a cascode biased from a
simple diode leaves saturation slow, cold and on a low supply, with a wide swing of delay and
hysteresis. At ss_cold, -40 C, 2.2 V the diode-biased tail source keeps 105.8 mV and the delay
differs from the triode design's by 0.07 ns at most. The run does not cover mismatch, the sf and
fs corners, the extracted layout, a reference current away from its nominal or a quarter-size
cascode device, which the specification names as the other alternative.
