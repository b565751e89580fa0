* ============================================================================
* wordline_load.spice  Estimated Metal1 word line with 63 cells' gates
* ============================================================================

.subckt wordline_load NEAR FAR VSS

* 0.2 fF/um and about 0.6 ohm/um over 160 um, four sections
R1 NEAR  n1  25
C1 n1    VSS 8f
R2 n1    n2  25
C2 n2    VSS 8f
R3 n2    n3  25
C3 n3    VSS 8f
R4 n3    FAR 25
C4 FAR   VSS 8f

* access gates of the other 63 cells, lumped at the middle
XMG VSS n2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u m=126 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; two access gates per cell

.ends wordline_load
