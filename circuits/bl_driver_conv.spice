* ============================================================================
* bl_driver_conv.spice   Conventional static bit-line write driver
* ============================================================================

.subckt bl_driver_conv D WR WQB PHI1B PHI2 PHI2B BL BLB VDD VSS

* ----------------------------------------------------------------------------
* Data input gate and VDD latch, as in bl_driver
* ----------------------------------------------------------------------------
XMWRN wrb   WR      VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as bl_driver
XMWRP wrb   WR      VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bl_driver
XMDEN D     WR      dg    VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bl_driver
XMDEP D     wrb     dg    VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bl_driver
XMDGN dg    PHI2    dq    VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bl_driver
XMDGP dg    PHI2B   dq    VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as bl_driver
XMDIN dqb   dq      VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as bl_driver
XMDIP dqb   dq      VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bl_driver
XMDKN dq    dqb     dkn   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as bl_driver
XMDKC dkn   PHI2B   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as bl_driver
XMDKP dq    dqb     dkp   VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as bl_driver
XMDKD dkp   PHI2    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as bl_driver

* ----------------------------------------------------------------------------
* Write window, en = not WQB and not PHI1B
* ----------------------------------------------------------------------------
* The PHI1B PMOS sits at the output, so outside writes its source node
* stays put and PHI1B switches only two small gates a column.
XMEP1 nen     WQB     VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2-high stack, en rise is the timed edge
XMEP2 en      PHI1B   nen     VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2-high stack, en rise is the timed edge
XMEN1 en      WQB     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, ends the window
XMEN2 en      PHI1B   VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, ends the window
XMEBN enb     en      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, clocks only the untimed side
XMEBP enb     en      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 2x NMOS for rise = fall

* ----------------------------------------------------------------------------
* Output latch, open in the write window
* ----------------------------------------------------------------------------
* Each pull-up gate is a latch node that the window sets from the data, so
* an unchanged write switches only the window's clock gates and no output
* gate. Outside a write both nodes are held high and the lines float.
XMAP1 nap     dq      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 2-high stack, the rising gate is not timed
XMAP2 gbl     enb     nap     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 2-high stack, the rising gate is not timed
XMAN2 gbl     en      nan     VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 2-high stack, gbl fall is the timed edge
XMAN1 nan     dq      VSS     VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 2-high stack, gbl fall is the timed edge
XMBP1 nbp     dqb     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 2-high stack, the rising gate is not timed
XMBP2 gblb    enb     nbp     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 2-high stack, the rising gate is not timed
XMBN2 gblb    en      nbn     VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 2-high stack, gblb fall is the timed edge
XMBN1 nbn     dqb     VSS     VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 2-high stack, gblb fall is the timed edge

* weak cross-coupled keepers, footed by oe so that no current flows while
* both nodes are held high
XMKA  gbl     gblb    VDD     VDD  sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, loses to the window
XMKB  gbl     gblb    kfoot   VSS  sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, loses to the window
XMKC  gblb    gbl     VDD     VDD  sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, loses to the window
XMKD  gblb    gbl     kfoot   VSS  sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, loses to the window
XMKF  kfoot   oe      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, keeper foot
XMRA  gbl     oe      VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, holds the pull-up off outside writes
XMRB  gblb    oe      VDD     VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, holds the pull-up off outside writes

* ----------------------------------------------------------------------------
* Output enable, set in the window of a write and cleared by WQB
* ----------------------------------------------------------------------------
* oe = not (WQB or oeb), oeb = not (en or oe). In back-to-back writes oe
* stays set, so only the en gate of this latch switches.
XMSP1 nsa     WQB     VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 2-high stack
XMSP2 oe      oeb     nsa     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 2-high stack
XMSN1 oe      WQB     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, clears oe
XMSN2 oe      oeb     VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min
XMSP3 nsb     oe      VDD     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 2-high stack, en at the output
XMSP4 oeb     en      nsb     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 2-high stack, en at the output
XMSN3 oeb     en      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, sets oe
XMSN4 oeb     oe      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min

* ----------------------------------------------------------------------------
* Output devices on VDD
* ----------------------------------------------------------------------------
XMOUA BL      gbl     VDD     VDD  sg13_lv_pmos w=1.8u  l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; narrowest that reaches 95% as early as bl_driver at tt
XMODA BL      gbl     nda     VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; 2-high stack, the falling line is not timed
XMOEA nda     oe      VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; 2-high stack, floats the line outside writes
XMOUB BLB     gblb    VDD     VDD  sg13_lv_pmos w=1.8u  l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; narrowest that reaches 95% as early as bl_driver at tt
XMODB BLB     gblb    ndb     VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; 2-high stack, the falling line is not timed
XMOEB ndb     oe      VSS     VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; 2-high stack, floats the line outside writes

.ends bl_driver_conv
