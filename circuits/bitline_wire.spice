* ============================================================================
* bitline_wire.spice   Bit-line pair wire of one column
* ============================================================================

.subckt bitline_wire BL BLB VSS

* Wiring of the extracted 64-cell column (slice plus three times its 16
* cells, tt), with the coupling between the lines lumped to VSS. It stands
* only for the other 63 columns, whose devices are schematics.
RBL1 BL     bl_1   16
CBL1 bl_1   VSS    11.3f
RBL2 bl_1   bl_2   16
CBL2 bl_2   VSS    11.3f
RBL3 bl_2   bl_3   16
CBL3 bl_3   VSS    11.3f
RBL4 bl_3   bl_4   16
CBL4 bl_4   VSS    11.3f
RBLB1 BLB    blb_1  16
CBLB1 blb_1  VSS    10.85f
RBLB2 blb_1  blb_2  16
CBLB2 blb_2  VSS    10.85f
RBLB3 blb_2  blb_3  16
CBLB3 blb_3  VSS    10.85f
RBLB4 blb_3  blb_4  16
CBLB4 blb_4  VSS    10.85f

.ends bitline_wire
