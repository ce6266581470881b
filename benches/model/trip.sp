cell resistance at the trip of one sense core, after a blank and after a programmed cell
.include @HEADER@
.include @CELLS@

* a read cell and its row before over eleven unselected programmed cells, the worst leakage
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
Cw BL VSS 15f
.ends column

VS VSUP 0 {vdd}
RS VSUP VDD 1
CS VDD 0 100p

* EN high from the start, so the operating point holds a settled bias as after
* the twelve clocks of bias wait, then two rows of two clocks at 20 MHz
.param tr=0.3n
.param t0=50n
VEN EN_S 0 {vdd}
VEQ EQ_S 0 pwl(0 0
+ {t0} 0 {t0+tr} {vdd} {t0+25n} {vdd} {t0+25n+tr} 0
+ {t0+100n} 0 {t0+100n+tr} {vdd} {t0+125n} {vdd} {t0+125n+tr} 0)
VWLA WLA_S 0 pwl(0 0 {t0+25n} 0 {t0+25n+tr} {vdd} {t0+75n} {vdd} {t0+75n+tr} 0)
VWLB WLB_S 0 pwl(0 0 {t0+125n} 0 {t0+125n+tr} {vdd} {t0+175n} {vdd} {t0+175n+tr} 0)
VSAE SAE_S 0 pwl(0 0
+ {t0+50n} 0 {t0+50n+tr} {vdd} {t0+100n} {vdd} {t0+100n+tr} 0
+ {t0+150n} 0 {t0+150n+tr} {vdd} {t0+200n} {vdd} {t0+200n+tr} 0)
RSEN EN_S EN_A 200
RSEQ EQ_S EQ_A 200
RSWA WLA_S WLA_A 200
RSWB WLB_S WLB_A 200
RSSA SAE_S SAE_A 200
XBEN EN_A 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2
XBEQ EQ_A 0 0 VDD VDD EQ sky130_fd_sc_hd__buf_2
XBWA WLA_A 0 0 VDD VDD SELA sky130_fd_sc_hd__buf_2
XBWB WLB_A 0 0 VDD VDD SELB sky130_fd_sc_hd__buf_2
XBSA SAE_A 0 0 VDD VDD SAE sky130_fd_sc_hd__buf_2
XWA SELA WLA VDD 0 wl_driver
XWB SELB WLB VDD 0 wl_driver
CWA WLA 0 25f
CWB WLB 0 25f

* columns 0 and 2 read after a blank cell, 1 and 3 after a programmed cell
XC0 BL0 WLA WLB 0 column ra=1g rb=@R_BLANK_LOW@
XC1 BL1 WLA WLB 0 column ra=150 rb=@R_PROGRAMMED_LOW@
XC2 BL2 WLA WLB 0 column ra=1g rb=@R_BLANK_HIGH@
XC3 BL3 WLA WLB 0 column ra=150 rb=@R_PROGRAMMED_HIGH@
XBIAS EN VCLAMP VDD 0 bias
CwCL VCLAMP 0 40f
XDUT BL0 BL1 BL2 BL3 VCLAMP EN EQ SAE Q0 Q1 Q2 Q3 VDD 0 sense_core
XL0 Q0 0 0 VDD VDD L0 sky130_fd_sc_hd__buf_2
XL1 Q1 0 0 VDD VDD L1 sky130_fd_sc_hd__buf_2
XL2 Q2 0 0 VDD VDD L2 sky130_fd_sc_hd__buf_2
XL3 Q3 0 0 VDD VDD L3 sky130_fd_sc_hd__buf_2
Cq0 Q0 0 10f
Cq1 Q1 0 10f
Cq2 Q2 0 10f
Cq3 Q3 0 10f

.option reltol=1e-4
.tran 0.1n 0.25u 0 0.5n

.control
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(xdut.vp)
run

* a bias that did not start leaves VP at VDD
meas tran supply find v(vdd) at=249.5n
meas tran vp find v(xdut.vp) at=40n
if vp gt 0.95*supply
  echo "Error: VP at $&vp V, the bias did not start"
end

* latch outputs just before the load edge, high for a cell under the trip
meas tran latch0 find v(q0) at=249.5n
meas tran latch1 find v(q1) at=249.5n
meas tran latch2 find v(q2) at=249.5n
meas tran latch3 find v(q3) at=249.5n
let level_blank_low = latch0/supply
let level_programmed_low = latch1/supply
let level_blank_high = latch2/supply
let level_programmed_high = latch3/supply
echo "level_blank_low = $&level_blank_low"
echo "level_programmed_low = $&level_programmed_low"
echo "level_blank_high = $&level_blank_high"
echo "level_programmed_high = $&level_programmed_high"
.endc
.end
