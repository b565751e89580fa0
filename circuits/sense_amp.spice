* ============================================================================
* sense_amp.spice   StrongARM sense amplifier with SR output latch
* ============================================================================

.subckt sense_amp BL BLB SAE Q VDD VSS

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail and input pair. Each matched pair has one finger in each of two rows,
* so every finger has diffusion of its own, and DP and DN also carry the
* diffusion of the row-end dummies, which sit on them. The junctions below
* are those drawn.
XMT   TAIL SAE  VSS  VSS sg13_lv_nmos w=0.80u l=0.26u ng=2 as=0.27p ad=0.15p ps=2.96u pd=1.56u ; current for a 1 ns SAE-to-Q at ss, two fingers about the centre line
XMIN1 DP   BL   TAIL VSS sg13_lv_nmos w=4.00u l=0.26u ng=2 as=0.76p ad=2.88p ps=4.76u pd=18.88u ; area sets offset, one finger in each row of the quad
XMIN2 DN   BLB  TAIL VSS sg13_lv_nmos w=4.00u l=0.26u ng=2 as=0.76p ad=2.88p ps=4.76u pd=18.88u ; area sets offset, one finger in each row of the quad

* cross-coupled pair
XMN1  OUTN OUTP DP   VSS sg13_lv_nmos w=4.00u l=0.50u ng=2 as=2.88p ad=1.36p ps=18.88u pd=9.36u ; large area, its offset reaches the input amplified
XMN2  OUTP OUTN DN   VSS sg13_lv_nmos w=4.00u l=0.50u ng=2 as=2.88p ad=1.36p ps=18.88u pd=9.36u ; large area, its offset reaches the input amplified
XMP1  OUTN OUTP VDD  VDD sg13_lv_pmos w=4.00u l=0.30u ng=2 as=2.88p ad=1.36p ps=18.88u pd=9.36u ; area for offset, one finger in each row of the quad
XMP2  OUTP OUTN VDD  VDD sg13_lv_pmos w=4.00u l=0.30u ng=2 as=2.88p ad=1.36p ps=18.88u pd=9.36u ; area for offset, one finger in each row of the quad

* reset to VDD while SAE is low
XMR1  OUTN SAE  VDD  VDD sg13_lv_pmos w=0.50u l=0.13u as=0.095p ad=0.17p ps=0.88u pd=1.68u ; resets outputs within SAE low
XMR2  OUTP SAE  VDD  VDD sg13_lv_pmos w=0.50u l=0.13u as=0.095p ad=0.17p ps=0.88u pd=1.68u ; resets outputs within SAE low
XMR3  DP   SAE  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears memory of the last decision
XMR4  DN   SAE  VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears memory of the last decision

* ----------------------------------------------------------------------------
* SR output latch
* ----------------------------------------------------------------------------

* output buffers
XMBP1 SET  OUTN VDD  VDD sg13_lv_pmos w=1.50u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; fast rise on the deciding edge
XMBN1 SET  OUTN VSS  VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; min for reset edge, light latch load
XMBP2 RST  OUTP VDD  VDD sg13_lv_pmos w=1.50u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; fast rise on the deciding edge
XMBN2 RST  OUTP VSS  VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; min for reset edge, light latch load

* cross-coupled NOR pair, SET high when BL > BLB
XMSP1 SQ   RST  VDD  VDD sg13_lv_pmos w=2.00u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair sets the rise of Q
XMSP2 Q    QB   SQ   VDD sg13_lv_pmos w=2.00u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair sets the rise of Q
XMSN1 Q    RST  VSS  VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives 5 fF plus a buffer
XMSN2 Q    QB   VSS  VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives 5 fF plus a buffer
XMRP1 SQB  SET  VDD  VDD sg13_lv_pmos w=2.00u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair sets the rise of Q
XMRP2 QB   Q    SQB  VDD sg13_lv_pmos w=2.00u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair sets the rise of Q
XMRN1 QB   SET  VSS  VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls QB low to set Q
XMRN2 QB   Q    VSS  VSS sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds QB low

.ends sense_amp
