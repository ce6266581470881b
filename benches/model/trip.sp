sense node against its reference at the strobe, for a trial cell after a blank and after a programmed cell, and with its three neighbours blank or programmed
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

* one sense core with its four columns, rows a (before) and b (read), and the
* logic inputs on its outputs
.subckt read_case WLA WLB VCLAMP EN EQ SAE Q0 Q1 Q2 Q3 VDD VSS
+ ra0=1g rb0=1g ra1=1g rb1=1g ra2=1g rb2=1g ra3=1g rb3=1g
XC0 BL0 WLA WLB VSS column ra={ra0} rb={rb0}
XC1 BL1 WLA WLB VSS column ra={ra1} rb={rb1}
XC2 BL2 WLA WLB VSS column ra={ra2} rb={rb2}
XC3 BL3 WLA WLB VSS column ra={ra3} rb={rb3}
XCORE BL0 BL1 BL2 BL3 VCLAMP EN EQ SAE Q0 Q1 Q2 Q3 VDD VSS sense_core
XL0 Q0 VSS VSS VDD VDD L0 sky130_fd_sc_hd__buf_2
XL1 Q1 VSS VSS VDD VDD L1 sky130_fd_sc_hd__buf_2
XL2 Q2 VSS VSS VDD VDD L2 sky130_fd_sc_hd__buf_2
XL3 Q3 VSS VSS VDD VDD L3 sky130_fd_sc_hd__buf_2
Cq0 Q0 VSS 10f
Cq1 Q1 VSS 10f
Cq2 Q2 VSS 10f
Cq3 Q3 VSS 10f
.ends read_case

VS VSUP 0 {vdd}
RS VSUP VDD 1
CS VDD 0 100p

* EN high from the start, so that the operating point holds the settled bias
* with EQ held, then the shipped one-clock rows at 20 MHz: row a is selected
* from the first falling edge and strobed at the second rising edge, row b
* likewise one clock later and loaded at the third falling edge
.param tr=0.3n
.param t0=20n
VEN EN_S 0 {vdd}
VEQH EQH_S 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0)
VPH PH_S 0 pwl(0 0
+ {t0} 0 {t0+tr} {vdd} {t0+25n} {vdd} {t0+25n+tr} 0
+ {t0+50n} 0 {t0+50n+tr} {vdd} {t0+75n} {vdd} {t0+75n+tr} 0
+ {t0+100n} 0 {t0+100n+tr} {vdd} {t0+125n} {vdd} {t0+125n+tr} 0)
VWLA WLA_S 0 pwl(0 0 {t0+25n} 0 {t0+25n+tr} {vdd} {t0+75n} {vdd} {t0+75n+tr} 0)
VWLB WLB_S 0 pwl(0 0 {t0+75n} 0 {t0+75n+tr} {vdd} {t0+125n} {vdd} {t0+125n+tr} 0)
RSEN EN_S EN_A 200
RSEQH EQH_S EQH_A 200
RSPH PH_S PH_A 200
RSWA WLA_S WLA_A 200
RSWB WLB_S WLB_A 200
XBEN EN_A 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2
XBEQH EQH_A 0 0 VDD VDD EQH sky130_fd_sc_hd__buf_2
XBPH PH_A 0 0 VDD VDD PH sky130_fd_sc_hd__buf_2
XBWA WLA_A 0 0 VDD VDD SELA sky130_fd_sc_hd__buf_2
XBWB WLB_A 0 0 VDD VDD SELB sky130_fd_sc_hd__buf_2
XTIME PH EQH SAE EQL WLEN VDD 0 sense_timing
XWA SELA WLEN WLA VDD 0 wl_driver
XWB SELB WLEN WLB VDD 0 wl_driver
* the strobe, equalise and enable wires of the four cores
CwSAE SAE 0 40f
CwEQ EQL 0 40f
CwWL WLEN 0 60f
XBIAS EN VCLAMP VDD 0 bias
CwCL VCLAMP 0 40f

* Four cores on one clamp gate, as in the macro. Column 0 of each core reads
* the trial cell of row b; columns 1 to 3 of row a are blank. In a
* checkerboard row its neighbours read programmed, blank and programmed cells.
* after a blank cell
XB WLA WLB VCLAMP EN EQL SAE QB0 QB1 QB2 QB3 VDD 0 read_case rb0=@R_BLANK@ rb1=150 rb3=150
* after a programmed cell
XP WLA WLB VCLAMP EN EQL SAE QP0 QP1 QP2 QP3 VDD 0 read_case ra0=150 rb0=@R_PROGRAMMED@ rb1=150 rb3=150
* after a blank cell, its neighbours blank
XNB WLA WLB VCLAMP EN EQL SAE QNB0 QNB1 QNB2 QNB3 VDD 0 read_case rb0=@R_NEIGHBOURS_BLANK@
* after a blank cell, its neighbours programmed
XNP WLA WLB VCLAMP EN EQL SAE QNP0 QNP1 QNP2 QNP3 VDD 0 read_case rb0=@R_NEIGHBOURS_PROGRAMMED@ rb1=150 rb2=150 rb3=150

* At the default relative tolerance the four cases read 1.1 mV to 1.3 mV
* higher than at 1e-4, about 0.2 % of the trip, in 40 % of the time (tt)
.option klu
.tran 0.1n 145n 0 0.5n

.control
save v(vdd) v(sae) v(qb0) v(qp0) v(qnb0) v(qnp0) v(xb.xcore.vp) v(xb.xcore.sn0) v(xb.xcore.ref0) v(xp.xcore.sn0) v(xp.xcore.ref0)
+ v(xnb.xcore.sn0) v(xnb.xcore.ref0) v(xnp.xcore.sn0) v(xnp.xcore.ref0)
run

* a bias that did not start leaves VP at VDD
meas tran supply find v(vdd) at=144.5n
meas tran vp find v(xb.xcore.vp) at=15n
if vp gt 0.95*supply
  echo "Error: VP at $&vp V, the bias did not start"
end
let half = supply/2

* the strobe of row b, the third rise of SAE
meas tran t_strobe when v(sae)=half rise=3
let dvb = 1000*(v(xb.xcore.sn0)-v(xb.xcore.ref0))
let dvp = 1000*(v(xp.xcore.sn0)-v(xp.xcore.ref0))
let dvnb = 1000*(v(xnb.xcore.sn0)-v(xnb.xcore.ref0))
let dvnp = 1000*(v(xnp.xcore.sn0)-v(xnp.xcore.ref0))
meas tran dv_blank_mv find dvb at=$&t_strobe
meas tran dv_programmed_mv find dvp at=$&t_strobe
meas tran dv_neighbours_blank_mv find dvnb at=$&t_strobe
meas tran dv_neighbours_programmed_mv find dvnp at=$&t_strobe

* latch outputs just before the load edge, high for a cell under the trip
meas tran latch_b find v(qb0) at=144.5n
meas tran latch_p find v(qp0) at=144.5n
meas tran latch_nb find v(qnb0) at=144.5n
meas tran latch_np find v(qnp0) at=144.5n
let level_blank = latch_b/supply
let level_programmed = latch_p/supply
let level_neighbours_blank = latch_nb/supply
let level_neighbours_programmed = latch_np/supply
echo "dv_blank_mv = $&dv_blank_mv"
echo "dv_programmed_mv = $&dv_programmed_mv"
echo "dv_neighbours_blank_mv = $&dv_neighbours_blank_mv"
echo "dv_neighbours_programmed_mv = $&dv_neighbours_programmed_mv"
echo "level_blank = $&level_blank"
echo "level_programmed = $&level_programmed"
echo "level_neighbours_blank = $&level_neighbours_blank"
echo "level_neighbours_programmed = $&level_neighbours_programmed"
.endc
.end
