* Extraction of a slice with its cross-array tracks
.subckt column_slice WR WS WQB PHI1 PHI2 PHI2B PCB SAE BL VDD VDDH VSS
X0 xdriver_iso WS xdriver_ls VSS sg13_hv_nmos w=0.3u l=0.45u
C0 WS VSS 1f
C1 VSS WS 0.5f
C2 WS xdriver_iso 2f
C3 WS VDDH 250a
C4 WQB WS 0.3f
C5 WR VSS 1f
C6 WQB VSS 2f
C7 PHI2B VSS 1f
C8 PCB BL 0.4f
C9 SAE VSS 3f
C10 PHI1 VSS 1f
C11 PHI2 PHI2B 0.6f
C12 VDD VSS 10f
C13 VDDH
+ VSS 1f
C14 xsense_outn SAE 1f
.ends column_slice
