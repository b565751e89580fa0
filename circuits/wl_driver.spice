* ============================================================================
* wl_driver.spice   Bootstrapped word-line latch/driver
* ============================================================================

.subckt wl_driver IN PHI_IN PHI_INB PHI_OUT OUT VDD VDDH VSS
* word line leads the bit line as PHI1 falls
xdriver IN PHI_IN PHI_INB PHI_OUT OUT VDD VDDH VSS boot_driver m3_width=2.5u
.ends wl_driver
