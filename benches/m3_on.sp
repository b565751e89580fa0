Konvel M3 on-resistance along the ramp and linear-region figures of sg13_hv_nmos
* ============================================================================
* m3_on.sp   M3 of bl_driver at the bootstrap level
* ============================================================================

* M3 as drawn in bl_driver, W/L = 2.5/0.45, bulk at VSS. The source sits at
* the line level and the drain 10 mV above it, so Id / 10 mV is the channel
* conductance. V_init and alpha are the tt figures of the first cut.
.param vinit=1.52 alpha=0.82

* along the ramp: line at the phase, gate at V_init + alpha Vph
Vph  ph   0 0
Vda  da   ph 0.01
Ega  ga   0 VOL='{vinit} + {alpha} * v(ph)'
XMA  da   ga  ph 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* at the end of the ramp: line at VDD, gate swept
Vline line 0 {vdd}
Vdb   db   line 0.01
Vg    gb   0 2.5
XMB   db   gb  line 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=5.68u pd=5.68u

Vref vref 0 {vdd}

.control
set num_threads=1
save v(vref) v(da) v(ph) v(db) v(line) i(vda) i(vdb)
set wr_singlescale
set wr_vecnames

* on-resistance along the ramp
dc Vph 0 1.4 0.01
let vds_ramp = v(da) - v(ph)
let i_ramp = i(vda)
wrdata m3_on_ramp.dat vref vds_ramp i_ramp

* conductance against gate voltage at the top of the ramp
dc Vg 1.6 3.0 0.01
let vds_gate = v(db) - v(line)
let i_gate = i(vdb)
wrdata m3_on_gate.dat vref vds_gate i_gate
.endc

.end
