* ============================================================================
* konvel_initial.sp  Initial state of the macro's latches and cells
* ============================================================================

* ngspice holds these nodes while it finds the DC point and then lets them go,
* so every latch starts from a defined state without uic.

* Driver latches start unselected and the cells at 0, so the DC point is defined.
* Nodes inside the critical column are named differently in its schematic and
* its extraction, so they are left to the DC point here. The pattern sets its
* cells in each part's stimulus.
.ic v(xmacro.xword0.xdriver.q)=0 v(xmacro.xword0.xdriver.qb)={vdd}
.ic v(xmacro.xword1.xdriver.q)=0 v(xmacro.xword1.xdriver.qb)={vdd}
.ic v(xmacro.xword4.xdriver.q)=0 v(xmacro.xword4.xdriver.qb)={vdd}
.ic v(xmacro.xword15.xdriver.q)=0 v(xmacro.xword15.xdriver.qb)={vdd}
.ic v(xmacro.xword16.xdriver.q)=0 v(xmacro.xword16.xdriver.qb)={vdd}
.ic v(xmacro.xword21.xdriver.q)=0 v(xmacro.xword21.xdriver.qb)={vdd}
.ic v(xmacro.xword22.xdriver.q)=0 v(xmacro.xword22.xdriver.qb)={vdd}
.ic v(xmacro.xword25.xdriver.q)=0 v(xmacro.xword25.xdriver.qb)={vdd}
.ic v(xmacro.xword37.xdriver.q)=0 v(xmacro.xword37.xdriver.qb)={vdd}
.ic v(xmacro.xword42.xdriver.q)=0 v(xmacro.xword42.xdriver.qb)={vdd}
.ic v(xmacro.xword43.xdriver.q)=0 v(xmacro.xword43.xdriver.qb)={vdd}
.ic v(xmacro.xword46.xdriver.q)=0 v(xmacro.xword46.xdriver.qb)={vdd}
.ic v(xmacro.xword51.xdriver.q)=0 v(xmacro.xword51.xdriver.qb)={vdd}
.ic v(xmacro.xword58.xdriver.q)=0 v(xmacro.xword58.xdriver.qb)={vdd}
.ic v(xmacro.xword60.xdriver.q)=0 v(xmacro.xword60.xdriver.qb)={vdd}
.ic v(xmacro.xword63.xdriver.q)=0 v(xmacro.xword63.xdriver.qb)={vdd}
.ic v(xmacro.xword_load.xdriver.q)=0 v(xmacro.xword_load.xdriver.qb)={vdd}
.ic v(xmacro.xaddress_a0.xdriver.q)=0 v(xmacro.xaddress_a0.xdriver.qb)={vdd}
.ic v(xmacro.xaddress_a1.xdriver.q)=0 v(xmacro.xaddress_a1.xdriver.qb)={vdd}
.ic v(xmacro.xaddress_a2.xdriver.q)=0 v(xmacro.xaddress_a2.xdriver.qb)={vdd}
.ic v(xmacro.xaddress_a3.xdriver.q)=0 v(xmacro.xaddress_a3.xdriver.qb)={vdd}
.ic v(xmacro.xaddress_b0.xdriver.q)=0 v(xmacro.xaddress_b0.xdriver.qb)={vdd}
.ic v(xmacro.xaddress_b1.xdriver.q)=0 v(xmacro.xaddress_b1.xdriver.qb)={vdd}
.ic v(xmacro.xaddress_b2.xdriver.q)=0 v(xmacro.xaddress_b2.xdriver.qb)={vdd}
.ic v(xmacro.xaddress_b3.xdriver.q)=0 v(xmacro.xaddress_b3.xdriver.qb)={vdd}
.ic v(xmacro.xaddress_c0.xdriver.q)=0 v(xmacro.xaddress_c0.xdriver.qb)={vdd}
.ic v(xmacro.xaddress_c1.xdriver.q)=0 v(xmacro.xaddress_c1.xdriver.qb)={vdd}
.ic v(xmacro.xaddress_c2.xdriver.q)=0 v(xmacro.xaddress_c2.xdriver.qb)={vdd}
.ic v(xmacro.xaddress_c3.xdriver.q)=0 v(xmacro.xaddress_c3.xdriver.qb)={vdd}
.ic v(xmacro.xdriver_other.dq)=0 v(xmacro.xdriver_other.dqb)={vdd}
.ic v(xmacro.q_other)=0 v(xmacro.xsense_other.QB)={vdd}
.ic v(xmacro.xcells_other_0.Q)=0 v(xmacro.xcells_other_0.QB)={vdd}
.ic v(xmacro.xcells_other_1.Q)={vdd} v(xmacro.xcells_other_1.QB)=0

* Control latches start with no operation pending
.ic v(xmacro.xcontrol.cs_hold)=0 v(xmacro.xcontrol.we_hold)=0
.ic v(xmacro.xcontrol.read_hold2)=0 v(xmacro.xcontrol.read_bar3)={vdd}
.ic v(xmacro.xcontrol.flag)=0 v(xmacro.xcontrol.flag_bar)={vdd}
.ic v(xmacro.xcontrol.ws_hold)=0 v(xmacro.xcontrol.ws_low)={vdd} v(xmacro.xcontrol.ws_bar)={vdd}

* Row decoders precharged
.ic v(xmacro.xdecoder0.dyn)={vdd} v(xmacro.sel0)=0
.ic v(xmacro.xdecoder1.dyn)={vdd} v(xmacro.sel1)=0
.ic v(xmacro.xdecoder4.dyn)={vdd} v(xmacro.sel4)=0
.ic v(xmacro.xdecoder15.dyn)={vdd} v(xmacro.sel15)=0
.ic v(xmacro.xdecoder16.dyn)={vdd} v(xmacro.sel16)=0
.ic v(xmacro.xdecoder21.dyn)={vdd} v(xmacro.sel21)=0
.ic v(xmacro.xdecoder22.dyn)={vdd} v(xmacro.sel22)=0
.ic v(xmacro.xdecoder25.dyn)={vdd} v(xmacro.sel25)=0
.ic v(xmacro.xdecoder37.dyn)={vdd} v(xmacro.sel37)=0
.ic v(xmacro.xdecoder42.dyn)={vdd} v(xmacro.sel42)=0
.ic v(xmacro.xdecoder43.dyn)={vdd} v(xmacro.sel43)=0
.ic v(xmacro.xdecoder46.dyn)={vdd} v(xmacro.sel46)=0
.ic v(xmacro.xdecoder51.dyn)={vdd} v(xmacro.sel51)=0
.ic v(xmacro.xdecoder58.dyn)={vdd} v(xmacro.sel58)=0
.ic v(xmacro.xdecoder60.dyn)={vdd} v(xmacro.sel60)=0
.ic v(xmacro.xdecoder63.dyn)={vdd} v(xmacro.sel63)=0

* Sense-amplifier output latch
.ic v(q)=0
