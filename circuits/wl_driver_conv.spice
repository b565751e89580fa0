* ============================================================================
* wl_driver_conv.spice   Conventional static word-line latch/driver
* ============================================================================

.subckt wl_driver_conv IN PHI_IN PHI_INB PHI_GATE OUT VDD VSS

* ----------------------------------------------------------------------------
* Input gate and VDD latch, as in boot_driver
* ----------------------------------------------------------------------------
XMGN  IN    PHI_IN  q     VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; as boot_driver
XMGP  IN    PHI_INB q     VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as boot_driver
XMIN  qb    q       VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as boot_driver
XMIP  qb    q       VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as boot_driver
XMKN  q     qb      nkn   VSS  sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as boot_driver
XMKC  nkn   PHI_INB VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as boot_driver
XMKP  q     qb      nkp   VDD  sg13_lv_pmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as boot_driver
XMKD  nkp   PHI_IN  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as boot_driver

* ----------------------------------------------------------------------------
* Output pulse, OUT = not qb and not PHI_GATE
* ----------------------------------------------------------------------------
* PHI_GATE is the squared complement of the output phase. Its PMOS sits at
* VDD, so in an unselected driver the stack node charges once and PHI_GATE
* switches only two small gates.
XMNP1 nx    PHI_GATE VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; 2-high stack, the rising x is on the timed path
XMNP2 x     qb      nx    VDD  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; 2-high stack, the rising x is on the timed path
XMNN1 x     PHI_GATE VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, ends the pulse
XMNN2 x     qb      VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; min, holds an unselected line low
XMBN  xb    x       VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; falling xb is on the timed path
XMBP  xb    x       VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; skewed, the rising xb is not timed
XMON  OUT   xb      VSS   VSS  sg13_lv_nmos w=0.7u  l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; ends the pulse within PHI1
XMOP  OUT   xb      VDD   VDD  sg13_lv_pmos w=1.8u  l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; narrowest that reaches 95% as early as wl_driver at tt

.ends wl_driver_conv
