bias start-up from zero and on a supply ramp
.include $ROOT/spice/bias.spice

.model afcell antifuse

* One sense core as VCLAMP sees it, sized as in the sense core. Each latch
* input pair is reduced to its gate load, and each slice reads a programmed
* cell whose access gate follows EN in place of its wordline.
.subckt ref_load VCLAMP EN TOP VDD VSS
XM1 VP VP TOP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 VP VCLAMP RBL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 RBL RA VSS sky130_fd_pr__res_high_po w=0.69 l=105
XM3 RA EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS1 VCLAMP VP EN ENB VDD VSS slice
XS2 VCLAMP VP EN ENB VDD VSS slice
XS3 VCLAMP VP EN ENB VDD VSS slice
XS4 VCLAMP VP EN ENB VDD VSS slice

* power-down levels
XM4 VP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM5 RBL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM6 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM7 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reference bitline 50 fF, mirror gate line 20 fF
Cw1 RBL VSS 50f
Cw2 VP VSS 20f
.ends ref_load

.subckt slice VCLAMP VP EN ENB VDD VSS
XM1 SN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 SN VCLAMP BL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
N1 BL CELL afcell r=150
XM3 CELL EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* latch inputs
XM4 VSS SN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 VSS VP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down levels
XM6 SN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM7 BL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bitline of sixteen cells 60 fF, sense node 3 fF
Cw1 BL VSS 60f
Cw2 SN VSS 3f
.ends slice

* four sense cores and the VCLAMP route of about 400 um, 40 fF
.subckt macro_load VCLAMP EN TOP VDD VSS
X1 VCLAMP EN TOP VDD VSS ref_load
X2 VCLAMP EN VDD VDD VSS ref_load
X3 VCLAMP EN VDD VDD VSS ref_load
X4 VCLAMP EN VDD VDD VSS ref_load
Cw1 VCLAMP VSS 40f
.ends macro_load

* The zero-volt sources VI and VR measure the bias supply and the supply of
* one reference column.

* case a: supply up, EN rises at 1 us and falls at 5 us
VDDA VDDA 0 {vdd}
VIA VDDA BIASA 0
VRA VDDA TOPA 0
VENA ENSRCA 0 pulse(0 {vdd} 1u 1n 1n 4u 20u)
RENA ENSRCA ENINA 1k
XBA ENINA 0 0 VDDA VDDA EN_A sky130_fd_sc_hd__buf_2
XDA EN_A VCLAMPA BIASA 0 bias
XLA VCLAMPA EN_A TOPA VDDA 0 macro_load

* case b: supply ramps from 0.2 us to 1.2 us with EN tied high
VDDB VDDB 0 pwl(0 0 0.2u 0 1.2u {vdd})
VIB VDDB BIASB 0
VRB VDDB TOPB 0
RENB VDDB ENINB 1k
XBB ENINB 0 0 VDDB VDDB EN_B sky130_fd_sc_hd__buf_2
XDB EN_B VCLAMPB BIASB 0 bias
XLB VCLAMPB EN_B TOPB VDDB 0 macro_load

.save v(VDDA) v(EN_A) v(XLA.X1.VP) v(XLA.X1.RBL) v(XDA.RBL) i(VIA) i(VRA) v(VDDB) i(VRB)

.control
* every node starts at 0 V, so the beta multiplier must start on its own
tran 0.5n 8u uic

* final values with EN high
meas tran i_fin_a avg i(VRA) from=4.5u to=5u
meas tran i_fin_b avg i(VRB) from=4.5u to=5u
meas tran v_fin_a avg v(XLA.X1.RBL) from=4.5u to=5u
meas tran v_vp_a avg v(XLA.X1.VP) from=4.5u to=5u
meas tran v_rep_a avg v(XDA.RBL) from=4.5u to=5u
meas tran i_on avg i(VIA) from=4.5u to=5u
meas tran i_off avg i(VIA) from=7u to=8u

* A bias that never starts leaves a final current near zero, whose 1 % band
* is crossed by noise. Stop the run instead.
if i_fin_a < 1u
  echo "Error: case a reference current $&i_fin_a A, the bias did not start"
end
if i_fin_b < 1u
  echo "Error: case b reference current $&i_fin_b A, the bias did not start"
end

* start of each case
meas tran v_top avg v(VDDA) from=4.5u to=5u
let v_half = v_top/2
meas tran t_en when v(EN_A)=v_half rise=1
let v_near = 0.99*v_top
meas tran t_up when v(VDDB)=v_near rise=1

* last entry into the 1 % band before EN falls
let band_a = abs(i(VRA) - i_fin_a) - 0.01*i_fin_a
let band_b = abs(i(VRB) - i_fin_b) - 0.01*i_fin_b
meas tran t_in_a when band_a=0 cross=last from=0.5u to=5u
meas tran t_in_b when band_b=0 cross=last from=0 to=5u

let t_settle_a_us = (t_in_a - t_en)*1e6
let t_settle_b_us = (t_in_b - t_up)*1e6
let t_settle_us = max(t_settle_a_us, t_settle_b_us)
let i_ref_ua = i_fin_a*1e6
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
