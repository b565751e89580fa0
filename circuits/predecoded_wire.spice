* ============================================================================
* predecoded_wire.spice Estimated wire of one predecoded line, 100 um
* ============================================================================

.subckt predecoded_wire NEAR VSS

R1 NEAR n1  25
C1 n1   VSS 10f
R2 n1   n2  25
C2 n2   VSS 10f

.ends predecoded_wire
