Current-source margins
======================

``make margins`` runs the margins bench on the schematic at tt, ss_cold and ff_hot, each at 2.2
and 3.6 V, -40 and 125 C and 0 and 0.8 V common mode, with the input held at -50 mV, and writes
V_DS - V_Dsat of every bias and preamp current source and cascode to ``doc/margins.txt`` (V_Dsat
is the model's ``vdss``). The ranges below are read from that file, as written with the cells of
this commit. They are schematic figures; nothing here is extracted.

At -50 mV the input pair steers the whole tail to ``foldp``, so the ``foldn`` cascode carries the
full 12.5 uA of its sink and the ``foldp`` cascode only 2.5 uA. The sink under the full cascode
(``sink_n``) has the least margin, and the vbn replica is sized for that current density.

.. list-table::
   :header-rows: 1

   * - Source
     - V_DS - V_Dsat, mV
     - Least at
   * - preamp tail source
     - 104 to 146
     - ff_hot, -40 C, 2.2 V, 0.8 V
   * - fold sink under the full cascode (``sink_n``)
     - 94 to 186
     - ff_hot, -40 C, 2.2 V
   * - fold sink under the light cascode (``sink_p``)
     - 119 to 209
     - ff_hot, -40 C, 2.2 V
   * - bias NMOS feed sinks
     - 109 to 142
     - ff_hot, -40 C, 2.2 V
   * - bias PMOS feed sources
     - 105 to 146
     - ff_hot, -40 C, 2.2 V
   * - vbp replica source
     - 104 to 137
     - ff_hot, -40 C, 2.2 V
   * - vbn replica sink
     - 85 to 160
     - ff_hot, -40 C, 2.2 V
   * - fold cascode under the full current
     - 90 and up
     - ss_cold, 125 C, 2.2 V, 0.8 V
   * - vbn replica cascode
     - 71 and up
     - ff_hot, 125 C, 3.6 V

The PMOS side holds the technique's 0.1 to 0.15 V at every point. The NMOS side does not: at
2.2 V and 0 V common mode the full-steer sink's margin rises 70 to 75 mV from -40 to 125 C, more
than the 50 mV window, and 3.6 V adds about 10 mV more. V_DS6 of the triode device follows the
overdrive of its gate-reference diode M7n, which rises faster with temperature than the sink's
V_Dsat, so the spread grows with V_DS6 itself. Margins runs at 2.2 V and 0 V with M7n and M6n at
L = 20 and 15 um gave 77 to 135 mV (ff_hot) and 83 to 145 mV (ss_cold); at 24 and 18 um, the
cells' sizes, 94 to 164 and 101 to 176 mV. The design puts the cold end near 0.1 V, where a sink
that left saturation would cost gain and delay, and lets the hot end run to 0.19 to 0.21 V, which
costs only headroom: at 2.2 V and 125 C the fold cascode still has 90 mV. The NMOS spread is open
and listed in ``signoff/pending``.
