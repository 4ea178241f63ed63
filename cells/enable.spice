* enable: en decoding, the reference pin's switch, bias lines to their off rails, and the driver of the
* bias-valid clamp
.subckt enable vdd vss en ibias iref vbp vbpc vbn vbnc hold

* en inverter
xinv_n enb en vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xinv_p enb en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1

* reference pin switch
* Off, it leaves the pin to the shared reference, whose mirror then saturates and passes no
* current into the macro. On, 4/1 drops under 40 mV at 10 uA (ss, -40 C, 2.2 V), which the
* reference mirror's compliance takes.
xpin ibias en iref vss sg13_hv_nmos w=4u l=1u ng=1

* bias lines to their off rails
* The PMOS lines go up through short switches and the NMOS lines down through a long one, so the
* tail and every PMOS source stop before the fold sinks do, and no fold node is starved while the
* tail still flows.
xoff_iref iref enb vss vss sg13_hv_nmos w=1u l=1u ng=1
xoff_vbp vbp en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xoff_vbpc vbpc en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xoff_vbn vbn enb vss vss sg13_hv_nmos w=1u l=2u ng=1
xoff_vbnc vbnc enb vss vss sg13_hv_nmos w=1u l=1u ng=1

* settled detector
* A quarter sink unit on vbn against half a quarter source unit on vbp. vbp settles in tens of ns
* after en rises and vbn (about 3.6 pF of sink gate) in about a microsecond, so wait stays high
* until the fold sinks carry well over half their current. At 0.9 of a quarter unit the two
* currents met at tt, -40 C and wait never fell. en low presets it high.
xwait_source wait vbp vdd vdd sg13_hv_pmos w=1.25u l=2u ng=1
xwait_sink wait vbn vss vss sg13_hv_nmos w=1.8u l=6u ng=1
xwait_off wait en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xwaitinv_n waitb wait vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xwaitinv_p waitb wait vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1

* hold drivers
* en low and an unsettled bias each pull hold high directly, so the clamp in the hysteresis cell
* takes hout low within a few ns of en falling, whatever the bias lines do.
xhold_off hold en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xhold_wait hold waitb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1

* bias-valid release
* hold is released by a sink unit in series with a switch on supply_ok, against the always-on
* string of the hysteresis cell (at most 0.62 uA, ff, -40 C, 3.6 V, where the sink unit still
* takes 0.92 uA). The switch (1/1) passes the sink unit's current with little drop once
* supply_ok is above V_TN.
xhold_sense hold vbn hold_ok vss sg13_hv_nmos w=7.2u l=6u ng=1
xhold_switch hold_ok supply_ok vss vss sg13_hv_nmos w=1u l=1u ng=1

* supply valid
* vbn settles near 1.2 V of supply, before the diode loads leave the preamp room, and the
* decision stage can then pick either state. supply_ok sits a PMOS diode's V_SG at 1.25 uA
* below vdd, so the switch closes only above V_SG + V_TN: 1.7 V at ss, -40 C (function
* bench, 10 us ramp), with the preamp already in control of the decision stage.
xok_diode supply_ok supply_ok vdd vdd sg13_hv_pmos w=1u l=0.8u ng=1
xok_sink supply_ok vbn vss vss sg13_hv_nmos w=7.2u l=6u ng=1
.ends enable
