marginal read of one sense core, each cell after the opposite value
.include $ROOT/spice/sense_core.spice
.include $ROOT/spice/sense_timing.spice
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

* logic drive at 20 MHz with the shipped one-clock rows
* EN is high from the start, so that the operating point holds the settled
* bias; the first row after the seven bias clocks is read by the wakeup
* bench. EQ_HOLD is high until the phase runs from the first row clock at t0.
* Row r is selected from the falling edge of clock r to that of clock r+1,
* is strobed at the rising edge of clock r+1 and loaded at its falling edge.
* duty sets the high phase. Against a start-up of the bias from EN the margin
* moved by 0.2 mV at tt, and the run took a third of the time.
.param duty=0.5
.param tr=0.3n
.param t0=50n
.param th={duty*50n}
VEN EN_S 0 {vdd}
VEQH EQH_S 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0)
VPH PH_S 0 pwl(0 0
+ {t0} 0 {t0+tr} {vdd} {t0+th} {vdd} {t0+th+tr} 0
+ {t0+50n} 0 {t0+50n+tr} {vdd} {t0+50n+th} {vdd} {t0+50n+th+tr} 0
+ {t0+100n} 0 {t0+100n+tr} {vdd} {t0+100n+th} {vdd} {t0+100n+th+tr} 0
+ {t0+150n} 0 {t0+150n+tr} {vdd} {t0+150n+th} {vdd} {t0+150n+th+tr} 0
+ {t0+200n} 0 {t0+200n+tr} {vdd} {t0+200n+th} {vdd} {t0+200n+th+tr} 0
+ {t0+250n} 0 {t0+250n+tr} {vdd} {t0+250n+th} {vdd} {t0+250n+th+tr} 0)
VSA SA_S 0 pwl(0 0 {t0+th} 0 {t0+th+tr} {vdd} {t0+50n+th} {vdd} {t0+50n+th+tr} 0)
VSB SB_S 0 pwl(0 0 {t0+50n+th} 0 {t0+50n+th+tr} {vdd} {t0+100n+th} {vdd} {t0+100n+th+tr} 0)
VSC SC_S 0 pwl(0 0 {t0+100n+th} 0 {t0+100n+th+tr} {vdd} {t0+150n+th} {vdd} {t0+150n+th+tr} 0)
VSD SD_S 0 pwl(0 0 {t0+150n+th} 0 {t0+150n+th+tr} {vdd} {t0+200n+th} {vdd} {t0+200n+th+tr} 0)
VSE SE_S 0 pwl(0 0 {t0+200n+th} 0 {t0+200n+th+tr} {vdd} {t0+250n+th} {vdd} {t0+250n+th+tr} 0)
RSEN EN_S EN_A 200
RSEQH EQH_S EQH_A 200
RSPH PH_S PH_A 200
RSSA SA_S SA_A 200
RSSB SB_S SB_A 200
RSSC SC_S SC_A 200
RSSD SD_S SD_A 200
RSSE SE_S SE_A 200
XBEN EN_A 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2
XBEQH EQH_A 0 0 VDD VDD EQH sky130_fd_sc_hd__buf_2
XBPH PH_A 0 0 VDD VDD PH sky130_fd_sc_hd__buf_2
XBSA SA_A 0 0 VDD VDD SELA sky130_fd_sc_hd__buf_2
XBSB SB_A 0 0 VDD VDD SELB sky130_fd_sc_hd__buf_2
XBSC SC_A 0 0 VDD VDD SELC sky130_fd_sc_hd__buf_2
XBSD SD_A 0 0 VDD VDD SELD sky130_fd_sc_hd__buf_2
XBSE SE_A 0 0 VDD VDD SELE sky130_fd_sc_hd__buf_2

* strobe and equalise, loaded as in the macro by four cores and sixteen drivers
XTIME PH EQH SAE EQL WLEN VDD 0 sense_timing
CwSAE SAE 0 40f
CwEQ EQL 0 40f
CwWL WLEN 0 60f
XLSAE SAE 0 0 VDD VDD SAE1 sense_load
XLEQ EQL 0 0 VDD VDD EQ1 sense_load
.subckt sense_load A VGND VNB VPB VPWR X
* the other three cores' local inverters on SAE or EQ
XN X A VGND VNB sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP X A VPWR VPB sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends sense_load

* read path, every column switching the same way
* rows: 500 kohm, 5 kohm, 500 kohm, blank, then 150 ohm after the blank cell
XWA SELA WLEN WLA VDD 0 wl_driver
XWB SELB WLEN WLB VDD 0 wl_driver
XWC SELC WLEN WLC VDD 0 wl_driver
XWD SELD WLEN WLD VDD 0 wl_driver
XWE SELE WLEN WLE VDD 0 wl_driver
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
XDUT BL0 BL1 BL2 BL3 VCLAMP EN EQL SAE Q0 Q1 Q2 Q3 VDD 0 sense_core

* logic inputs at the end of about 100 um of wire
XL0 Q0 0 0 VDD VDD L0 sky130_fd_sc_hd__buf_2
XL1 Q1 0 0 VDD VDD L1 sky130_fd_sc_hd__buf_2
XL2 Q2 0 0 VDD VDD L2 sky130_fd_sc_hd__buf_2
XL3 Q3 0 0 VDD VDD L3 sky130_fd_sc_hd__buf_2
Cq0 Q0 0 10f
Cq1 Q1 0 10f
Cq2 Q2 0 10f
Cq3 Q3 0 10f
* a 1 ns step ceiling moved the margin by 0.03 mV against 0.5 ns, and ran a
* quarter faster
.tran 0.1n 360n 0 1n

.control
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(sae) v(eql) v(wlen) v(xdut.vp) v(xdut.veq) v(xdut.sn0) v(xdut.sn1) v(xdut.sn2) v(xdut.sn3) v(xdut.ref0) v(xdut.ref1) v(xdut.ref2) v(xdut.ref3) i(vib0) i(vib1) i(vib2) i(vib3) v(wla) v(wlb) v(wlc) v(ph)
run
meas tran vsup find v(vdd) at=40n
let half = vsup/2

* strobes of rows a to c, the second to fourth rises of SAE
meas tran ts_a when v(sae)=$&half rise=2
meas tran ts_b when v(sae)=$&half rise=3
meas tran ts_c when v(sae)=$&half rise=4

* sense node against its reference as each strobe rises, positive on the side of a blank cell
let dv0 = 1000*(v(xdut.sn0)-v(xdut.ref0))
let dv1 = 1000*(v(xdut.sn1)-v(xdut.ref1))
let dv2 = 1000*(v(xdut.sn2)-v(xdut.ref2))
let dv3 = 1000*(v(xdut.sn3)-v(xdut.ref3))
meas tran dv_500k_a0_mv find dv0 at=$&ts_a
meas tran dv_500k_a1_mv find dv1 at=$&ts_a
meas tran dv_500k_a2_mv find dv2 at=$&ts_a
meas tran dv_500k_a3_mv find dv3 at=$&ts_a
meas tran dv_5k_b0_mv find dv0 at=$&ts_b
meas tran dv_5k_b1_mv find dv1 at=$&ts_b
meas tran dv_5k_b2_mv find dv2 at=$&ts_b
meas tran dv_5k_b3_mv find dv3 at=$&ts_b
meas tran dv_500k_c0_mv find dv0 at=$&ts_c
meas tran dv_500k_c1_mv find dv1 at=$&ts_c
meas tran dv_500k_c2_mv find dv2 at=$&ts_c
meas tran dv_500k_c3_mv find dv3 at=$&ts_c
* ngspice's min and max take two values
let margin_a = min(min(dv_500k_a0_mv, dv_500k_a1_mv), min(dv_500k_a2_mv, dv_500k_a3_mv))
let margin_b = -max(max(dv_5k_b0_mv, dv_5k_b1_mv), max(dv_5k_b2_mv, dv_5k_b3_mv))
let margin_c = min(min(dv_500k_c0_mv, dv_500k_c1_mv), min(dv_500k_c2_mv, dv_500k_c3_mv))
let margin_mv = min(min(margin_a, margin_b), margin_c)

* peak column current over the whole read
meas tran ipk0 max i(vib0) from=0 to=360n
meas tran ipk1 max i(vib1) from=0 to=360n
meas tran ipk2 max i(vib2) from=0 to=360n
meas tran ipk3 max i(vib3) from=0 to=360n
let i_column_peak_ua = 1e6*max(max(ipk0, ipk1), max(ipk2, ipk3))

* latch outputs at each load edge, rows b and e programmed
meas tran tl_a when v(ph)=$&half fall=2
meas tran tl_b when v(ph)=$&half fall=3
meas tran tl_c when v(ph)=$&half fall=4
meas tran tl_d when v(ph)=$&half fall=5
meas tran tl_e when v(ph)=$&half fall=6
meas tran qa0 find v(q0) at=$&tl_a
meas tran qa1 find v(q1) at=$&tl_a
meas tran qa2 find v(q2) at=$&tl_a
meas tran qa3 find v(q3) at=$&tl_a
meas tran qb0 find v(q0) at=$&tl_b
meas tran qb1 find v(q1) at=$&tl_b
meas tran qb2 find v(q2) at=$&tl_b
meas tran qb3 find v(q3) at=$&tl_b
meas tran qc0 find v(q0) at=$&tl_c
meas tran qc1 find v(q1) at=$&tl_c
meas tran qc2 find v(q2) at=$&tl_c
meas tran qc3 find v(q3) at=$&tl_c
meas tran qd0 find v(q0) at=$&tl_d
meas tran qd1 find v(q1) at=$&tl_d
meas tran qd2 find v(q2) at=$&tl_d
meas tran qd3 find v(q3) at=$&tl_d
meas tran qe0 find v(q0) at=$&tl_e
meas tran qe1 find v(q1) at=$&tl_e
meas tran qe2 find v(q2) at=$&tl_e
meas tran qe3 find v(q3) at=$&tl_e
let read_errors = (qa0 gt half) + (qa1 gt half) + (qa2 gt half) + (qa3 gt half) + (qb0 lt half) + (qb1 lt half) + (qb2 lt half) + (qb3 lt half) + (qc0 gt half) + (qc1 gt half)
let read_errors = read_errors + (qc2 gt half) + (qc3 gt half) + (qd0 gt half) + (qd1 gt half) + (qd2 gt half) + (qd3 gt half) + (qe0 lt half) + (qe1 lt half) + (qe2 lt half) + (qe3 lt half)
print read_errors
print margin_mv
print i_column_peak_ua
.endc
.end
