* ============================================================================
* addr_driver.spice   Bootstrapped predecoded address-line latch/driver
* ============================================================================

.subckt addr_driver IN PHI_IN PHI_INB PHI_OUT OUT VDD VDDH VSS
* 35 fF line, least ramp loss plus iso charge
xdriver IN PHI_IN PHI_INB PHI_OUT OUT VDD VDDH VSS boot_driver m3_width=1.5u
.ends addr_driver
