sa_offset: column sense amplifier input offset by binary search
* ============================================================================
* sa_offset.sp   Input offset of the drawn column's sense amplifier
* ============================================================================

.param vd = 0
.param vcm = {vdd - 0.05}

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------

VDD   vdd   0  {vdd}
VDDH  vddh  0  {vddh}
VINP  inp   0  {vcm + vd/2}
VINN  inn   0  {vcm - vd/2}
RINP  inp   bl   1k
RINN  inn   blb  1k
VSAE  sae_s 0  PULSE(0 {vdd} 1n 100p 100p 2.5n 10n)
RSAE  sae_s sae  200

* The write driver idles as in a read (WR low, clamps and isolation nodes
* emptied by WQB, phases low). The precharge is off and every word line low.
VWQB  wqb   0  {vdd}
VP2B  phi2b 0  {vdd}
VPCB  pcb   0  {vdd}

* ----------------------------------------------------------------------------
* Column under test and output load
* ----------------------------------------------------------------------------

* The drawn column takes the place of the sense amplifier alone, so its
* extracted bit lines, precharge and idle write driver load the inputs.
XCOLUMN 0 0 0 wqb 0 0 phi2b pcb sae 0 0 0 0 0 0 0 0
+       0 0 0 0 0 0 0 0 q bl blb vdd vddh 0 column_slice
CQ    q   0   5f
XBN   qbuf q  0 0 sg13_lv_nmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBP   qbuf q  vdd vdd sg13_lv_pmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ic v(q)=0
.option method=gear reltol=1e-4
.save v(q) v(vdd)

* ----------------------------------------------------------------------------
* Bounded binary search
* ----------------------------------------------------------------------------

* Each step's input difference and final Q less VDD/2 are written to
* sa_offset.dat, and konvel.check_sa_offset repeats the bisection from them
* and prints the offset. Q is the column's port, so the decision is read
* the same way from the schematic and from the extracted column.
.control
set num_threads=1
let low  = -0.1
let high = 0.1
let step = 0
echo "step vd split" > sa_offset.dat

* Q goes high when BL is above BLB by more than the offset
while step < 12
  let mid = (low + high)/2
  alterparam vd = $&mid
  reset
  tran 10p 3n
  let half = v(vdd)/2
  let split = v(q) - half
  let decision = split[length(split) - 1]
  echo "$&step $&mid $&decision" >> sa_offset.dat
  if decision > 0
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
.endc

.end
