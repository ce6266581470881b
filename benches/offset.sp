latch input offset of one sense slice, read through the bitline
.include $ROOT/spice/sense_core.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/wl_driver.spice

* supply
VS VSUP 0 {vdd}
RS VSUP VDD 1
CS VDD 0 100p

* slice 0 reads a resistor near its trip through an access device, the
* others read blank cells
.model afcell antifuse
RCELL BL0 C0 47k
N1 BL1 C1 afcell r=1g c=0.5f
N2 BL2 C2 afcell r=1g c=0.5f
N3 BL3 C3 afcell r=1g c=0.5f
XA0 C0 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA1 C1 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA2 C2 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA3 C3 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
CB0 BL0 0 15f
CB1 BL1 0 15f
CB2 BL2 0 15f
CB3 BL3 0 15f
CWL WL 0 25f
XBIAS VDD VCLAMP VDD 0 bias
CwCL VCLAMP 0 40f

* one row from a settled bias and an equalised slice
* EQ is high at the operating point and falls at 10 ns as the row is
* selected, and the strobe rises after the low phase, at 35 ns.
.param tr=0.3n
VEQ EQ_S 0 pwl(0 {vdd} 10n {vdd} {10n+tr} 0)
VSEL SEL_S 0 pwl(0 0 10n 0 {10n+tr} {vdd})
VSAE SAE_S 0 pwl(0 0 35n 0 {35n+tr} {vdd})
RSEQ EQ_S EQ_A 200
RSSEL SEL_S SEL_A 200
RSSAE SAE_S SAE_A 200
XBEQ EQ_A 0 0 VDD VDD EQL sky130_fd_sc_hd__buf_4
XBSEL SEL_A 0 0 VDD VDD SEL sky130_fd_sc_hd__buf_2
XBSAE SAE_A 0 0 VDD VDD SAE sky130_fd_sc_hd__buf_4
CwEQ EQL 0 40f
CwSAE SAE 0 40f
XW SEL VDD WL VDD 0 wl_driver
XDUT BL0 BL1 BL2 BL3 VCLAMP VDD EQL SAE Q0 Q1 Q2 Q3 VDD 0 sense_core

* logic inputs at the end of about 100 um of wire
XL0 Q0 0 0 VDD VDD L0 sky130_fd_sc_hd__buf_2
XL1 Q1 0 0 VDD VDD L1 sky130_fd_sc_hd__buf_2
XL2 Q2 0 0 VDD VDD L2 sky130_fd_sc_hd__buf_2
XL3 Q3 0 0 VDD VDD L3 sky130_fd_sc_hd__buf_2
Cq0 Q0 0 10f
Cq1 Q1 0 10f
Cq2 Q2 0 10f
Cq3 Q3 0 10f

.control
save v(vdd) v(sae) v(xdut.sn0) v(xdut.ref0) v(xdut.xs0.x1) v(xdut.xs0.x2)

* Each read gives SN0 minus REF0 as the strobe rises (dv), the latch's
* decision 10 ns later (split, positive for a programmed cell) and the time
* from the strobe until its outputs are half a supply apart.
let r_now = 40e3
let dv = 0
let split = 0
let t_apart = 0
let reads = 0

* the input at the strobe near the trip, for the slope, once over a wide
* pair and once over a narrow pair about the first estimate
let r_pair = vector(2)
let dv_pair = vector(2)
let r_pair[0] = 40e3
let r_pair[1] = 56e3
let r_zero = 48e3
let pass = 0
while pass lt 2
  if pass eq 1
    let r_pair[0] = 0.97*r_zero
    let r_pair[1] = 1.03*r_zero
  end
  let k = 0
  while k lt 2
    let r_now = r_pair[k]
    alter rcell = $&r_now
    tran 0.05n 46n 0 0.05n
    meas tran supply find v(vdd) at=34n
    let half = supply/2
    meas tran t_strobe when v(sae)=$&half rise=1
    meas tran sn find v(xdut.sn0) at=$&t_strobe
    meas tran ref find v(xdut.ref0) at=$&t_strobe
    let dv_pair[k] = sn - ref
    destroy all
    let k = k + 1
  end
  let slope = (dv_pair[1] - dv_pair[0])/(r_pair[1] - r_pair[0])
  let r_zero = r_pair[0] - dv_pair[0]/slope
  let pass = pass + 1
end

* bisection over 120 mV of input about the trip, a blank side reads 0
let low = r_zero - 0.06/slope
let high = r_zero + 0.06/slope
let moved_low = 0
let moved_high = 0
let count = 0
while count lt 10
  let middle = (low + high)/2
  alter rcell = $&middle
  tran 0.05n 46n 0 0.05n
  meas tran decision find v(xdut.xs0.x1) at=45n
  meas tran other find v(xdut.xs0.x2) at=45n
  if decision gt other
    let low = middle
    let moved_low = 1
  else
    let high = middle
    let moved_high = 1
  end
  destroy all
  let count = count + 1
end

* the input at the strobe on both sides of the trip, and the decision time
* for 20 mV either side of it
let r_side = vector(4)
let dv_side = vector(4)
let t_side = vector(4)
let q_side = vector(4)
let r_side[0] = low
let r_side[1] = high
let k = 0
while k lt 4
  if k eq 2
    let r_side[2] = (low + high)/2 - 0.02/slope
    let r_side[3] = (low + high)/2 + 0.02/slope
  end
  let r_now = r_side[k]
  alter rcell = $&r_now
  tran 0.05n 46n 0 0.05n
  meas tran supply find v(vdd) at=34n
  let half = supply/2
  let nhalf = -half
  meas tran t_strobe when v(sae)=$&half rise=1
  meas tran sn find v(xdut.sn0) at=$&t_strobe
  meas tran ref find v(xdut.ref0) at=$&t_strobe
  let dv_side[k] = sn - ref
  let apart = v(xdut.xs0.x1) - v(xdut.xs0.x2)
  meas tran decision find apart at=45n
  let q_side[k] = decision/supply
  if k eq 2
    meas tran t_apart when apart=$&half rise=1 from=$&t_strobe
    let t_side[k] = t_apart - t_strobe
  end
  if k eq 3
    meas tran t_apart when apart=$&nhalf fall=1 from=$&t_strobe
    let t_side[k] = t_apart - t_strobe
  end
  destroy all
  let k = k + 1
end
let offset_mv = 1000*(dv_side[0] + dv_side[1])/2
let t_decide_ns = 1e9*max(t_side[2], t_side[3])

* both ends of the search must have moved, and the reads 20 mV either side
* must land cleanly on their own sides, or no figure is printed
if (moved_low eq 1) and (moved_high eq 1) and (q_side[2] gt 0.5) and (q_side[3] lt -0.5) and (slope gt 0)
  print offset_mv
  print t_decide_ns
else
  echo "no offset: the search did not close, or 20 mV either side gave $&q_side of the supply"
end
.endc
.end
