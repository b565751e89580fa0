* ============================================================================
* bitline_wire.spice   Estimated Metal2 bit-line pair, 192 um
* ============================================================================

.subckt bitline_wire BL BLB VSS

* 0.2 fF/um and about 0.5 ohm/um, four sections from the driver end
RBL1 BL     bl_1   25
CBL1 bl_1   VSS    9.6f
RBL2 bl_1   bl_2   25
CBL2 bl_2   VSS    9.6f
RBL3 bl_2   bl_3   25
CBL3 bl_3   VSS    9.6f
RBL4 bl_3   bl_4   25
CBL4 bl_4   VSS    9.6f
RBLB1 BLB    blb_1  25
CBLB1 blb_1  VSS    9.6f
RBLB2 blb_1  blb_2  25
CBLB2 blb_2  VSS    9.6f
RBLB3 blb_2  blb_3  25
CBLB3 blb_3  VSS    9.6f
RBLB4 blb_3  blb_4  25
CBLB4 blb_4  VSS    9.6f

.ends bitline_wire
