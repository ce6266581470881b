bias start-up from zero and on a supply ramp
.include $ROOT/spice/bias.spice

.include $ROOT/spice/sense_core.spice

* A column as a sense core sees it, a programmed cell whose access gate
* follows EN in place of its wordline
.model afcell antifuse
.subckt column BL EN VSS
N1 BL CELL afcell r=150
XM1 CELL EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cw1 BL VSS 15f
.ends column

* four sense cores with their columns and the VCLAMP route of about 400 um, 40 fF
* The first core has a supply of its own, so its current can be taken alone.
.subckt macro_load VCLAMP EN TOP VDD VSS
XSC0 BL0 BL1 BL2 BL3 VCLAMP EN VSS VSS Q0 Q1 Q2 Q3 TOP VSS sense_core
XSC1 BL4 BL5 BL6 BL7 VCLAMP EN VSS VSS Q4 Q5 Q6 Q7 VDD VSS sense_core
XSC2 BL8 BL9 BL10 BL11 VCLAMP EN VSS VSS Q8 Q9 Q10 Q11 VDD VSS sense_core
XSC3 BL12 BL13 BL14 BL15 VCLAMP EN VSS VSS Q12 Q13 Q14 Q15 VDD VSS sense_core
XC0 BL0 EN VSS column
XC1 BL1 EN VSS column
XC2 BL2 EN VSS column
XC3 BL3 EN VSS column
XC4 BL4 EN VSS column
XC5 BL5 EN VSS column
XC6 BL6 EN VSS column
XC7 BL7 EN VSS column
XC8 BL8 EN VSS column
XC9 BL9 EN VSS column
XC10 BL10 EN VSS column
XC11 BL11 EN VSS column
XC12 BL12 EN VSS column
XC13 BL13 EN VSS column
XC14 BL14 EN VSS column
XC15 BL15 EN VSS column
Cw1 VCLAMP VSS 40f
.ends macro_load

* The zero-volt sources VI and VR measure the bias supply and the supply of
* one sense core, its reference column and four slices.

* case a: supply up, EN rises at 1 us and falls at 2.5 us
VDDA VSUPA 0 {vdd}
RSA VSUPA VDDA 1
VIA VDDA BIASA 0
VRA VDDA TOPA 0
VENA ENSRCA 0 pulse(0 {vdd} 1u 1n 1n 1.5u 20u)
RENA ENSRCA ENINA 1k
XBA ENINA 0 0 VDDA VDDA EN_A sky130_fd_sc_hd__buf_2
XDA EN_A VCLAMPA BIASA 0 bias
XLA VCLAMPA EN_A TOPA VDDA 0 macro_load

* case b: supply ramps from 0.2 us to 1.2 us with EN tied high
VDDB VSUPB 0 pwl(0 0 0.2u 0 1.2u {vdd})
RSB VSUPB VDDB 1
VIB VDDB BIASB 0
VRB VDDB TOPB 0
RENB VDDB ENINB 1k
XBB ENINB 0 0 VDDB VDDB EN_B sky130_fd_sc_hd__buf_2
XDB EN_B VCLAMPB BIASB 0 bias
XLB VCLAMPB EN_B TOPB VDDB 0 macro_load

* the default reltol lets the slow tail of the reference current lag by
* more than the 1 % band until the next breakpoint
.option reltol=1e-4

.save v(VDDA) v(EN_A) v(XLA.XSC0.VP) v(XLA.XSC0.BLR) v(XDA.RBL) i(VIA) i(VRA) v(VDDB) i(VRB)

.control
* every node starts at 0 V, so the beta multiplier must start on its own
tran 0.5n 3.5u 0 0.5n uic

* final values with EN high, the core carrying six times the reference current,
* once in its reference column, once in each slice and once in the always-on
* unit of the equalise level; EQ is low, so its other nine units are off
meas tran i_fin_a avg i(VRA) from=2u to=2.5u
meas tran i_fin_b avg i(VRB) from=2u to=2.5u
meas tran v_fin_a avg v(XLA.XSC0.BLR) from=2u to=2.5u
meas tran v_vp_a avg v(XLA.XSC0.VP) from=2u to=2.5u
meas tran v_rep_a avg v(XDA.RBL) from=2u to=2.5u
meas tran i_on avg i(VIA) from=2u to=2.5u
meas tran i_off avg i(VIA) from=3u to=3.5u

* A bias that never starts leaves a final current near zero, whose 1 % band
* is crossed by noise. Stop the run instead.
if i_fin_a lt 1u
  echo "Error: case a reference current $&i_fin_a A, the bias did not start"
end
if i_fin_b lt 1u
  echo "Error: case b reference current $&i_fin_b A, the bias did not start"
end

* start of each case
meas tran v_top avg v(VDDA) from=2u to=2.5u
let v_half = v_top/2
meas tran t_en when v(EN_A)=v_half rise=1
let v_near = 0.99*v_top
meas tran t_up when v(VDDB)=v_near rise=1

* last entry into the 1 % band before EN falls
let band_a = abs(i(VRA) - i_fin_a) - 0.01*i_fin_a
let band_b = abs(i(VRB) - i_fin_b) - 0.01*i_fin_b
meas tran t_in_a when band_a=0 cross=last from=0.6u to=2.5u
meas tran t_in_b when band_b=0 cross=last from=0 to=2.5u

let t_settle_a_us = (t_in_a - t_en)*1e6
let t_settle_b_us = (t_in_b - t_up)*1e6
let t_settle_us = max(t_settle_a_us, t_settle_b_us)
let i_ref_ua = i_fin_a*1e6/6
let v_bl_mv = v_fin_a*1e3
let v_ds_clamp_mv = (v_vp_a - v_fin_a)*1e3
let v_rep_mv = v_rep_a*1e3
let i_bias_ua = i_on*1e6
let i_off_na = i_off*1e9
echo "t_settle_a_us = $&t_settle_a_us"
echo "t_settle_b_us = $&t_settle_b_us"
echo "t_settle_us = $&t_settle_us"
echo "i_ref_ua = $&i_ref_ua"
echo "v_bl_mv = $&v_bl_mv"
echo "v_ds_clamp_mv = $&v_ds_clamp_mv"
echo "v_rep_mv = $&v_rep_mv"
echo "i_bias_ua = $&i_bias_ua"
echo "i_off_na = $&i_off_na"
.endc
.end
