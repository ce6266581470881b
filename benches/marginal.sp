marginal read of one sense core, each cell after the opposite value
.include $ROOT/spice/sense_core.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/wl_driver.spice

* five read cells over eleven unselected programmed cells, the worst leakage
.model afcell antifuse
.subckt column BL WLA WLB WLC WLD WLE VSS ra=1g rb=1g rc=1g rd=1g re=1g
NA BL CA afcell r={ra} c=0.5f
XMA CA WLA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
NB BL CB afcell r={rb} c=0.5f
XMB CB WLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
NC BL CC afcell r={rc} c=0.5f
XMC CC WLC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
ND BL CD afcell r={rd} c=0.5f
XMD CD WLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
NE BL CE afcell r={re} c=0.5f
XME CE WLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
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
Cw BL VSS 15f
.ends column

* supply
VS VSUP 0 {vdd}
RS VSUP VDD 1
CS VDD 0 100p

* logic drive at 20 MHz: EN at 100 ns, twelve clocks of bias wait, then five rows of two clocks
* Each row starts at a rising edge with EQ for the high phase, the wordline
* follows from the falling edge for one clock and SAE from the second rising edge.
.param tr=0.3n
.param t0=700n
VEN EN_S 0 pwl(0 0 100n 0 {100n+tr} {vdd})
VEQ EQ_S 0 pwl(0 0
+ {t0} 0 {t0+tr} {vdd} {t0+25n} {vdd} {t0+25n+tr} 0
+ {t0+100n} 0 {t0+100n+tr} {vdd} {t0+125n} {vdd} {t0+125n+tr} 0
+ {t0+200n} 0 {t0+200n+tr} {vdd} {t0+225n} {vdd} {t0+225n+tr} 0
+ {t0+300n} 0 {t0+300n+tr} {vdd} {t0+325n} {vdd} {t0+325n+tr} 0
+ {t0+400n} 0 {t0+400n+tr} {vdd} {t0+425n} {vdd} {t0+425n+tr} 0)
VWLA WLA_S 0 pwl(0 0 {t0+25n} 0 {t0+25n+tr} {vdd} {t0+75n} {vdd} {t0+75n+tr} 0)
VWLB WLB_S 0 pwl(0 0 {t0+125n} 0 {t0+125n+tr} {vdd} {t0+175n} {vdd} {t0+175n+tr} 0)
VWLC WLC_S 0 pwl(0 0 {t0+225n} 0 {t0+225n+tr} {vdd} {t0+275n} {vdd} {t0+275n+tr} 0)
VWLD WLD_S 0 pwl(0 0 {t0+325n} 0 {t0+325n+tr} {vdd} {t0+375n} {vdd} {t0+375n+tr} 0)
VWLE WLE_S 0 pwl(0 0 {t0+425n} 0 {t0+425n+tr} {vdd} {t0+475n} {vdd} {t0+475n+tr} 0)
VSAE SAE_S 0 pwl(0 0
+ {t0+50n} 0 {t0+50n+tr} {vdd} {t0+100n} {vdd} {t0+100n+tr} 0
+ {t0+150n} 0 {t0+150n+tr} {vdd} {t0+200n} {vdd} {t0+200n+tr} 0
+ {t0+250n} 0 {t0+250n+tr} {vdd} {t0+300n} {vdd} {t0+300n+tr} 0
+ {t0+350n} 0 {t0+350n+tr} {vdd} {t0+400n} {vdd} {t0+400n+tr} 0
+ {t0+450n} 0 {t0+450n+tr} {vdd} {t0+500n} {vdd} {t0+500n+tr} 0)
RSEN EN_S EN_A 200
RSEQ EQ_S EQ_A 200
RSWA WLA_S WLA_A 200
RSWB WLB_S WLB_A 200
RSWC WLC_S WLC_A 200
RSWD WLD_S WLD_A 200
RSWE WLE_S WLE_A 200
RSSA SAE_S SAE_A 200
XBEN EN_A 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2
XBEQ EQ_A 0 0 VDD VDD EQ sky130_fd_sc_hd__buf_2
XBWA WLA_A 0 0 VDD VDD SELA sky130_fd_sc_hd__buf_2
XBWB WLB_A 0 0 VDD VDD SELB sky130_fd_sc_hd__buf_2
XBWC WLC_A 0 0 VDD VDD SELC sky130_fd_sc_hd__buf_2
XBWD WLD_A 0 0 VDD VDD SELD sky130_fd_sc_hd__buf_2
XBWE WLE_A 0 0 VDD VDD SELE sky130_fd_sc_hd__buf_2
XBSA SAE_A 0 0 VDD VDD SAE sky130_fd_sc_hd__buf_2

* read path, every column switching the same way
* rows: 500 kohm, 5 kohm, 500 kohm, blank, then 150 ohm after the blank cell
XWA SELA WLA VDD 0 wl_driver
XWB SELB WLB VDD 0 wl_driver
XWC SELC WLC VDD 0 wl_driver
XWD SELD WLD VDD 0 wl_driver
XWE SELE WLE VDD 0 wl_driver
* the other twelve access gates of each row and its wire, so the wordline edge is as in the array
CWA WLA 0 25f
CWB WLB 0 25f
CWC WLC 0 25f
CWD WLD 0 25f
CWE WLE 0 25f
XC0 CL0 WLA WLB WLC WLD WLE 0 column ra=500k rb=5k rc=500k rd=1g re=150
XC1 CL1 WLA WLB WLC WLD WLE 0 column ra=500k rb=5k rc=500k rd=1g re=150
XC2 CL2 WLA WLB WLC WLD WLE 0 column ra=500k rb=5k rc=500k rd=1g re=150
XC3 CL3 WLA WLB WLC WLD WLE 0 column ra=500k rb=5k rc=500k rd=1g re=150
VIB0 BL0 CL0 0
VIB1 BL1 CL1 0
VIB2 BL2 CL2 0
VIB3 BL3 CL3 0
XBIAS EN VCLAMP VDD 0 bias
CwCL VCLAMP 0 40f
XDUT BL0 BL1 BL2 BL3 VCLAMP EN EQ SAE Q0 Q1 Q2 Q3 VDD 0 sense_core

* logic inputs at the end of about 100 um of wire
XL0 Q0 0 0 VDD VDD L0 sky130_fd_sc_hd__buf_2
XL1 Q1 0 0 VDD VDD L1 sky130_fd_sc_hd__buf_2
XL2 Q2 0 0 VDD VDD L2 sky130_fd_sc_hd__buf_2
XL3 Q3 0 0 VDD VDD L3 sky130_fd_sc_hd__buf_2
Cq0 Q0 0 10f
Cq1 Q1 0 10f
Cq2 Q2 0 10f
Cq3 Q3 0 10f
.tran 0.1n 1.21u 0 0.5n

.control
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(xdut.vp) v(xdut.sn0) v(xdut.sn1) v(xdut.sn2) v(xdut.sn3) i(vib0) i(vib1) i(vib2) i(vib3)
run
meas tran vsup find v(vdd) at=699n

* sense node against the mirror gate as each strobe rises, positive on the side of a blank cell
let dv0 = 1000*(v(xdut.sn0)-v(xdut.vp))
let dv1 = 1000*(v(xdut.sn1)-v(xdut.vp))
let dv2 = 1000*(v(xdut.sn2)-v(xdut.vp))
let dv3 = 1000*(v(xdut.sn3)-v(xdut.vp))
meas tran dv_500k_a0_mv find dv0 at=750n
meas tran dv_500k_a1_mv find dv1 at=750n
meas tran dv_500k_a2_mv find dv2 at=750n
meas tran dv_500k_a3_mv find dv3 at=750n
meas tran dv_5k_b0_mv find dv0 at=850n
meas tran dv_5k_b1_mv find dv1 at=850n
meas tran dv_5k_b2_mv find dv2 at=850n
meas tran dv_5k_b3_mv find dv3 at=850n
meas tran dv_500k_c0_mv find dv0 at=950n
meas tran dv_500k_c1_mv find dv1 at=950n
meas tran dv_500k_c2_mv find dv2 at=950n
meas tran dv_500k_c3_mv find dv3 at=950n
* ngspice's min and max take two values
let margin_a = min(min(dv_500k_a0_mv, dv_500k_a1_mv), min(dv_500k_a2_mv, dv_500k_a3_mv))
let margin_b = -max(max(dv_5k_b0_mv, dv_5k_b1_mv), max(dv_5k_b2_mv, dv_5k_b3_mv))
let margin_c = min(min(dv_500k_c0_mv, dv_500k_c1_mv), min(dv_500k_c2_mv, dv_500k_c3_mv))
let margin_mv = min(min(margin_a, margin_b), margin_c)

* peak column current over the whole read
meas tran ipk0 max i(vib0) from=600n to=1.2u
meas tran ipk1 max i(vib1) from=600n to=1.2u
meas tran ipk2 max i(vib2) from=600n to=1.2u
meas tran ipk3 max i(vib3) from=600n to=1.2u
let i_column_peak_ua = 1e6*max(max(ipk0, ipk1), max(ipk2, ipk3))

* latch outputs just before each load edge, rows b and e programmed
meas tran qa0 find v(q0) at=799.5n
meas tran qa1 find v(q1) at=799.5n
meas tran qa2 find v(q2) at=799.5n
meas tran qa3 find v(q3) at=799.5n
meas tran qb0 find v(q0) at=899.5n
meas tran qb1 find v(q1) at=899.5n
meas tran qb2 find v(q2) at=899.5n
meas tran qb3 find v(q3) at=899.5n
meas tran qc0 find v(q0) at=999.5n
meas tran qc1 find v(q1) at=999.5n
meas tran qc2 find v(q2) at=999.5n
meas tran qc3 find v(q3) at=999.5n
meas tran qd0 find v(q0) at=1099.5n
meas tran qd1 find v(q1) at=1099.5n
meas tran qd2 find v(q2) at=1099.5n
meas tran qd3 find v(q3) at=1099.5n
meas tran qe0 find v(q0) at=1199.5n
meas tran qe1 find v(q1) at=1199.5n
meas tran qe2 find v(q2) at=1199.5n
meas tran qe3 find v(q3) at=1199.5n
let half = vsup/2
let read_errors = (qa0 gt half) + (qa1 gt half) + (qa2 gt half) + (qa3 gt half) + (qb0 lt half) + (qb1 lt half) + (qb2 lt half) + (qb3 lt half) + (qc0 gt half) + (qc1 gt half)
let read_errors = read_errors + (qc2 gt half) + (qc3 gt half) + (qd0 gt half) + (qd1 gt half) + (qd2 gt half) + (qd3 gt half) + (qe0 lt half) + (qe1 lt half) + (qe2 lt half) + (qe3 lt half)
print read_errors
print margin_mv
print i_column_peak_ua
.endc
.end
