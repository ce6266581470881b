latch input offset of one sense slice, by bisection of a differential step
.include $ROOT/spice/sense_core.spice
.include $ROOT/spice/bias.spice

* supply
VS VSUP 0 {vdd}
RS VSUP VDD 1
CS VDD 0 100p

* enabled read path with blank cells on every bitline
.model afcell antifuse
N0 BL0 C0 afcell r=1g c=0.5f
N1 BL1 C1 afcell r=1g c=0.5f
N2 BL2 C2 afcell r=1g c=0.5f
N3 BL3 C3 afcell r=1g c=0.5f
XA0 C0 VDD 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA1 C1 VDD 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA2 C2 VDD 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA3 C3 VDD 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
CB0 BL0 0 15f
CB1 BL1 0 15f
CB2 BL2 0 15f
CB3 BL3 0 15f
XBIAS VDD VCLAMP VDD 0 bias
CwCL VCLAMP 0 40f

* strobe through a kit buffer
VSAE SAE_S 0 pwl(0 0 2n 0 2.3n {vdd})
RSSA SAE_S SAE_A 200
XBSA SAE_A 0 0 VDD VDD SAE sky130_fd_sc_hd__buf_2
XDUT BL0 BL1 BL2 BL3 VCLAMP VDD 0 SAE Q0 Q1 Q2 Q3 VDD 0 sense_core
* logic inputs at the end of about 100 um of wire
XL0 Q0 0 0 VDD VDD L0 sky130_fd_sc_hd__buf_2
XL1 Q1 0 0 VDD VDD L1 sky130_fd_sc_hd__buf_2
XL2 Q2 0 0 VDD VDD L2 sky130_fd_sc_hd__buf_2
XL3 Q3 0 0 VDD VDD L3 sky130_fd_sc_hd__buf_2
Cq0 Q0 0 10f
Cq1 Q1 0 10f
Cq2 Q2 0 10f
Cq3 Q3 0 10f

* slice 0 sense node held at the mirror gate plus the step
ESTEP xdut.sn0 0 xdut.vp STEP 1
VSTEP 0 STEP dc 0

.control
save v(q0) v(vdd) v(xdut.vp)
* The search window is three times the latch's decision time for a 20 mV
* step, and at least 12 ns, so that a slow but correct decision near the
* offset is not taken for a low output. At ss, 1.62 V and -40 C the latch
* takes about 20 ns.
let window = 12e-9
let sample_at = 11.5e-9
alter vstep dc = -0.02
tran 0.05n 40n 0 0.05n
meas tran probe_supply find v(vdd) at=1.9n
let probe_half = probe_supply/2
meas tran t_decide when v(q0)=$&probe_half rise=1 from=2n
if 3*(t_decide - 2e-9) gt 10e-9
  let window = 2e-9 + 3*(t_decide - 2e-9)
  let sample_at = window - 0.5e-9
end
destroy all

let low = -0.06
let high = 0.06
let count = 0
let level_above = 0
let level_below = 0
let level_supply = 0
while count lt 14
  let middle = (low + high)/2
  alter vstep dc = $&middle
  tran 0.02n $&window 0 0.02n
  meas tran q find v(q0) at=$&sample_at
  meas tran supply find v(vdd) at=$&sample_at
  if q gt supply/2
    let low = middle
  else
    let high = middle
  end
  destroy all
  let count = count + 1
end

* Q must be cleanly low 5 mV above the result and high 5 mV below it, and
* the search must end inside its range, or the figure is left out and the run fails.
let offset = (low + high)/2
let above = offset + 0.005
alter vstep dc = $&above
tran 0.02n $&window 0 0.02n
meas tran q_above find v(q0) at=$&sample_at
meas tran supply find v(vdd) at=$&sample_at
let level_above = q_above
let level_supply = supply
destroy all
let below = offset - 0.005
alter vstep dc = $&below
tran 0.02n $&window 0 0.02n
meas tran q_below find v(q0) at=$&sample_at
let level_below = q_below
destroy all
let offset_mv = 1000*offset
if (level_above lt 0.1*level_supply) and (level_below gt 0.9*level_supply) and (abs(offset_mv) lt 55)
  print offset_mv
else
  echo "no offset: the latch gave $&level_above V and $&level_below V 5 mV either side of $&offset_mv mV"
end
.endc
.end
