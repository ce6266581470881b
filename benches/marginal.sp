marginal read of one sense core, two rows of 5 kohm and 500 kohm cells
.include $ROOT/spice/sense_core.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/wl_driver.spice

* column of two read cells over fourteen unselected programmed cells, the worst leakage
.model afcell antifuse
.subckt column BL WLA WLB VSS ra=1g rb=1g
NA BL CA afcell r={ra} c=0.5f
XMA CA WLA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
NB BL CB afcell r={rb} c=0.5f
XMB CB WLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
N1 BL C1 afcell r=150 c=0.5f
XM1 C1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
N2 BL C2 afcell r=150 c=0.5f
XM2 C2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
N3 BL C3 afcell r=150 c=0.5f
XM3 C3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
N4 BL C4 afcell r=150 c=0.5f
XM4 C4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
N5 BL C5 afcell r=150 c=0.5f
XM5 C5 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
N6 BL C6 afcell r=150 c=0.5f
XM6 C6 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
N7 BL C7 afcell r=150 c=0.5f
XM7 C7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
N8 BL C8 afcell r=150 c=0.5f
XM8 C8 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
N9 BL C9 afcell r=150 c=0.5f
XM9 C9 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
N10 BL C10 afcell r=150 c=0.5f
XM10 C10 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
N11 BL C11 afcell r=150 c=0.5f
XM11 C11 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
N12 BL C12 afcell r=150 c=0.5f
XM12 C12 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
N13 BL C13 afcell r=150 c=0.5f
XM13 C13 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
N14 BL C14 afcell r=150 c=0.5f
XM14 C14 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cw BL VSS 15f
.ends column

* supply
VS VSUP 0 {vdd}
RS VSUP VDD 1
CS VDD 0 100p

* logic drive, 20 MHz timing: EN at 100 ns, twelve clocks of bias wait, then two rows of two clocks
.param tr=0.3n
VEN EN_S 0 pwl(0 0 100n 0 {100n+tr} {vdd})
VWLA WLA_S 0 pwl(0 0 700n 0 {700n+tr} {vdd} 800n {vdd} {800n+tr} 0)
VWLB WLB_S 0 pwl(0 0 800n 0 {800n+tr} {vdd} 900n {vdd} {900n+tr} 0)
VSAE SAE_S 0 pwl(0 0 750n 0 {750n+tr} {vdd} 800n {vdd} {800n+tr} 0 850n 0 {850n+tr} {vdd} 900n {vdd} {900n+tr} 0)
RSEN EN_S EN_A 200
RSWA WLA_S WLA_A 200
RSWB WLB_S WLB_A 200
RSSA SAE_S SAE_A 200
XBEN EN_A 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2
XBWA WLA_A 0 0 VDD VDD SELA sky130_fd_sc_hd__buf_2
XBWB WLB_A 0 0 VDD VDD SELB sky130_fd_sc_hd__buf_2
XBSA SAE_A 0 0 VDD VDD SAE sky130_fd_sc_hd__buf_2

* read path
XWA SELA WLA VDD 0 wl_driver
XWB SELB WLB VDD 0 wl_driver
XC0 BL0 WLA WLB 0 column ra=5k rb=500k
XC1 BL1 WLA WLB 0 column ra=500k rb=5k
XC2 BL2 WLA WLB 0 column ra=5k rb=500k
XC3 BL3 WLA WLB 0 column ra=500k rb=5k
XBIAS EN VCLAMP VDD 0 bias
CwCL VCLAMP 0 40f
XDUT BL0 BL1 BL2 BL3 VCLAMP EN SAE Q0 Q1 Q2 Q3 VDD 0 sense_core

* logic inputs
XL0 Q0 0 0 VDD VDD L0 sky130_fd_sc_hd__buf_2
XL1 Q1 0 0 VDD VDD L1 sky130_fd_sc_hd__buf_2
XL2 Q2 0 0 VDD VDD L2 sky130_fd_sc_hd__buf_2
XL3 Q3 0 0 VDD VDD L3 sky130_fd_sc_hd__buf_2
.tran 0.1n 920n

.control
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(xdut.vp) v(xdut.xs0.sn) v(xdut.xs1.sn) v(xdut.xs2.sn) v(xdut.xs3.sn)
run
meas tran vsup find v(vdd) at=799n

* sense node against the mirror gate when each strobe rises
let sn0 = 1000*(v(xdut.xs0.sn)-v(xdut.vp))
let sn1 = 1000*(v(xdut.xs1.sn)-v(xdut.vp))
let sn2 = 1000*(v(xdut.xs2.sn)-v(xdut.vp))
let sn3 = 1000*(v(xdut.xs3.sn)-v(xdut.vp))
meas tran dv_5k_0_mv find sn0 at=750n
meas tran dv_500k_1_mv find sn1 at=750n
meas tran dv_5k_2_mv find sn2 at=750n
meas tran dv_500k_3_mv find sn3 at=750n
meas tran dv_500k_0_mv find sn0 at=850n
meas tran dv_5k_1_mv find sn1 at=850n
meas tran dv_500k_2_mv find sn2 at=850n
meas tran dv_5k_3_mv find sn3 at=850n

* latch outputs just before each load edge
meas tran qa0 find v(q0) at=799.5n
meas tran qa1 find v(q1) at=799.5n
meas tran qa2 find v(q2) at=799.5n
meas tran qa3 find v(q3) at=799.5n
meas tran qb0 find v(q0) at=899.5n
meas tran qb1 find v(q1) at=899.5n
meas tran qb2 find v(q2) at=899.5n
meas tran qb3 find v(q3) at=899.5n
let half = vsup/2
let read_errors = (qa0 lt half) + (qa1 gt half) + (qa2 lt half) + (qa3 gt half) + (qb0 gt half) + (qb1 lt half) + (qb2 gt half) + (qb3 lt half)
print read_errors
.endc
.end
