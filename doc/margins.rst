Current-source margins
======================

Every current source of the bias and the preamp is held 0.1 to 0.15 V above V_Dsat by a cascode
whose gate comes from a triode-referenced replica. ``make margins`` checks that this holds in the
states the comparator actually visits. It runs the margins testbench on the schematic at tt,
ss_cold and ff_hot, each at 2.2 and 3.6 V, -40 and 125 C and 0 and 0.8 V common mode, with the
input at balance (0 V) and at full steer both ways (-0.3 and +0.3 V), and prints V_DS - V_Dsat
of every bias, preamp and hysteresis device (V_Dsat is the model's ``vdss``). The raw figures are
in ``doc/margins.txt``, one line a point, and the least and largest of each device in
``doc/margins_summary.txt``. Nothing here is extracted, and the testbench is in no row.

At full steer the whole 10 uA tail flows in one side of the pair. That side's fold sink then
passes 15 uA into its cascode, and the other side's cascode carries only 5 uA. The sink under the
full cascode and the full cascode itself are the devices with the least room.

.. list-table::
   :header-rows: 1

   * - Device
     - V_DS - V_Dsat, mV
     - Least at
   * - preamp tail source
     - 104 to 146
     - ff_hot, -40 C, 2.2 V, 0.8 V
   * - input pair at balance
     - 11 and up
     - ff_hot, 125 C, 3.6 V, 0 V
   * - input pair, on side at full steer
     - -113 and up
     - ff_hot, 125 C, 3.6 V, 0 V
   * - fold sink at balance
     - 135 to 177
     - ff_hot, -40 C, 2.2 V, 0.8 V
   * - fold sink under the full cascode
     - 115 to 152
     - ff_hot, -40 C, 2.2 V, 0.8 V
   * - fold cascode at balance
     - 273 and up
     - ss_cold, 125 C, 2.2 V, 0.8 V
   * - fold cascode under the full current
     - 73 and up
     - ss_cold, 125 C, 2.2 V, 0.8 V
   * - bias NMOS feed sinks
     - 109 to 142
     - ff_hot, -40 C, 2.2 V
   * - bias PMOS feed sources
     - 122 to 153
     - tt and ff_hot, -40 C, 2.2 V
   * - vbp replica source
     - 104 to 137
     - ff_hot, -40 C, 2.2 V
   * - vbn replica sink
     - 120 to 152
     - ff_hot, -40 C, 2.2 V
   * - vbn replica cascode
     - 79 and up
     - ff_hot, 125 C, 3.6 V
   * - decision tail source
     - 374 and up
     - ff_hot, -40 C, 2.2 V, at balance

Both triode devices stay in triode at every point (M6p 104 to 148 mV and the M6n units 198 to
532 mV below V_Dsat), as the technique needs. The diode loads, the decision pair's on side and
the push-pull devices that carry current have hundreds of millivolts; the devices that print a
negative margin at full steer (the pair's off side, the decision stage's off side and the
push-pull device that is off) carry no current there. At balance the input sits inside the
hysteresis band, so the decision stage holds one of its two states and shows one side off too.

The NMOS side now holds the technique's window as the PMOS side does. With M7n as ten series
units, the fold sink under the full cascode spans 115 to 152 mV over the CI corner points, where
the same signal path with each cascode gate taken from a plain diode per side, sized at tt, spans
111 to 159 mV in the design review's run and 107.5 to 148.2 mV in ``make compare`` on today's
cells (``doc/compare.rst``), where delay and hysteresis of the two designs differ by at most
0.1 ns and 0.07 mV. A single long M7n (24 um) had given 85 to 209 mV, because its overdrive rises
faster with temperature than the sinks' V_Dsat; the body effect of the upper series units takes
that slope out (see the design failures).

The least room of all is the fold cascode under the full current, slow, hot, at 2.2 V and the
top of the common-mode range. Its drain is the diode load's gate, one V_SG below the supply, so
that margin is set by the diode load's size, 4.2/3.2 um, and not by the bias.

The input pair has the least room of the signal path since it went from 60/3 to 60/1.5 um for
speed (doc/failures.rst). At 0 V common mode, hot and fast, its V_SG is lowest while the fold
nodes sit where the triode reference puts the sinks, so at balance it is 11 mV above V_Dsat at
ff_hot, 125 C, 3.6 V (64 mV at L = 3 um). It is in saturation at balance at every CI point, but
with little to spare there; at L = 1 um it left saturation. At full steer the side that carries
the whole tail is in triode there, as it was at L = 3 um (-71 mV), because the light side's fold
node rises above the tail node. The comparator's output is decided by then, and the overload
row times the recovery from that state at every CI point.
