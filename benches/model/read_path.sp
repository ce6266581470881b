read path parameters of the model at one corner
.include @HEADER@
.include @CELLS@

VS VSUP 0 {vdd}
RS VSUP VDD 1
CS VDD 0 100p

* EN high from the start, so that the operating point holds the settled bias
* with EQ held, then one row of the shipped timing at 20 MHz: the wordline is
* selected from the first falling edge of the phase and strobed at the next
* rising edge
.param tr=0.3n
.param t0=20n
VEN EN_S 0 {vdd}
VEQH EQH_S 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0)
VPH PH_S 0 pwl(0 0
+ {t0} 0 {t0+tr} {vdd} {t0+25n} {vdd} {t0+25n+tr} 0
+ {t0+50n} 0 {t0+50n+tr} {vdd} {t0+75n} {vdd} {t0+75n+tr} 0)
VWL WL_S 0 pwl(0 0 {t0+25n} 0 {t0+25n+tr} {vdd} {t0+75n} {vdd} {t0+75n+tr} 0)
RSEN EN_S EN_A 200
RSEQH EQH_S EQH_A 200
RSPH PH_S PH_A 200
RSWL WL_S WL_A 200
XBEN EN_A 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2
XBEQH EQH_A 0 0 VDD VDD EQH sky130_fd_sc_hd__buf_2
XBPH PH_A 0 0 VDD VDD PH sky130_fd_sc_hd__buf_2
XBWL WL_A 0 0 VDD VDD SEL sky130_fd_sc_hd__buf_2
XTIME PH EQH SAE EQIN WLEN VDD 0 sense_timing
XWL SEL WLEN WL VDD 0 wl_driver
* the array's other access gates on the wordline, and the strobe, equalise and
* enable wires of four cores
CWL WL 0 25f
CwSAE SAE 0 40f
CwEQ EQIN 0 40f
CwWL WLEN 0 60f

XBIAS EN VCLAMP VDD 0 bias
CwCL VCLAMP 0 40f

* static core: blank columns, EQ and SAE held low by a kit buffer, slice 0 held at SN = VP
.model afcell antifuse
NS0 BS0 CS0 afcell r=1g c=0.5f
NS1 BS1 CS1 afcell r=1g c=0.5f
NS2 BS2 CS2 afcell r=1g c=0.5f
NS3 BS3 CS3 afcell r=1g c=0.5f
XAS0 CS0 VDD 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAS1 CS1 VDD 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAS2 CS2 VDD 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAS3 CS3 VDD 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
CBS0 BS0 0 15f
CBS1 BS1 0 15f
CBS2 BS2 0 15f
CBS3 BS3 0 15f
XBLOW 0 0 0 VDD VDD LOW sky130_fd_sc_hd__buf_2
XSTATIC BS0 BS1 BS2 BS3 VCLAMP EN LOW LOW QS0 QS1 QS2 QS3 VDD 0 sense_core
XLS0 QS0 0 0 VDD VDD LS0 sky130_fd_sc_hd__buf_2
XLS1 QS1 0 0 VDD VDD LS1 sky130_fd_sc_hd__buf_2
XLS2 QS2 0 0 VDD VDD LS2 sky130_fd_sc_hd__buf_2
XLS3 QS3 0 0 VDD VDD LS3 sky130_fd_sc_hd__buf_2
CqS0 QS0 0 10f
CqS1 QS1 0 10f
CqS2 QS2 0 10f
CqS3 QS3 0 10f
ESN SNF 0 xstatic.vp 0 1
VSN SNF xstatic.sn0 0

* a copy of the mirror master, one unit drawn as two fingers of w=1, at the
* core's VP gives the reference current
EREP GATE 0 xstatic.vp 0 1
VREP GATE DRAIN 0
XREP1 DRAIN DRAIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.54 pd=1.54 ps=3.08
XREP2 DRAIN DRAIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.27 as=0.54 pd=1.54 ps=3.08

* access device as in the array, its wordline at VDD, carrying the reference current
BACC 0 ACC i=-i(VREP)
XACC ACC VDD 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* dynamic core: slice 0 blank, slice 1 with a 1 kohm programmed cell on the
* wordline, slice 2 with a 50 kohm cell near the trip, through an ammeter
ND0 BD0 CD0 afcell r=1g c=0.5f
ND1 BD1 CD1 afcell r=1k c=0.5f
ND2 BX2 CD2 afcell r=50k c=0.5f
VIB2 BD2 BX2 0
ND3 BD3 CD3 afcell r=1g c=0.5f
XAD0 CD0 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAD1 CD1 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAD2 CD2 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAD3 CD3 WL 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
CBD0 BD0 0 15f
CBD1 BD1 0 15f
CBD2 BD2 0 15f
CBD3 BD3 0 15f
XDYNAMIC BD0 BD1 BD2 BD3 VCLAMP EN EQIN SAE QD0 QD1 QD2 QD3 VDD 0 sense_core
XL0 QD0 0 0 VDD VDD L0 sky130_fd_sc_hd__buf_2
XL1 QD1 0 0 VDD VDD L1 sky130_fd_sc_hd__buf_2
XL2 QD2 0 0 VDD VDD L2 sky130_fd_sc_hd__buf_2
XL3 QD3 0 0 VDD VDD L3 sky130_fd_sc_hd__buf_2
Cq0 QD0 0 10f
Cq1 QD1 0 10f
Cq2 QD2 0 10f
Cq3 QD3 0 10f

* currents to 0.1 %, which the default tolerance misses by several per cent
.option reltol=1e-5 klu
.tran 0.1n 100n 0 0.5n

.control
save v(vdd) v(xstatic.vp) v(xstatic.blr) v(acc) i(vsn) i(vrep) v(xdynamic.sn0) v(eqin) v(wl) v(sae) v(wlen) v(qd1) v(ph) v(bd2) i(vib2)
run

* static values at the equalise level, before the row
meas tran supply find v(vdd) at=15n
meas tran vp find v(xstatic.vp) at=15n
meas tran v_bl find v(xstatic.blr) at=15n
meas tran i_ref find i(vrep) at=15n
meas tran i_unit find i(vsn) at=15n
meas tran v_acc find v(acc) at=15n
let half = supply/2

* end of equalise at the core, where the sense node starts to integrate
meas tran t_eq_end when v(eqin)=half fall=1 from=40n

* sense node rising on the mirror current alone, 2 ns to 7 ns after the equalise
let t_early = t_eq_end + 2n
let t_late = t_eq_end + 7n
meas tran sn_early find v(xdynamic.sn0) at=$&t_early
meas tran sn_late find v(xdynamic.sn0) at=$&t_late

* strobe, the enable falling after it, and the latch decision of the programmed slice
meas tran t_sae when v(sae)=half rise=1 from=60n
meas tran t_wlen_off when v(wlen)=half fall=1 from=60n
meas tran t_q when v(qd1)=half rise=1 from=60n

* the cell near the trip: its bitline at the strobe, and the integration time
* that the wordline's rise costs it, the charge it did not take against its
* current at the strobe
meas tran v_bl_read find v(bd2) at=$&t_sae
meas tran i_cell_end find i(vib2) at=$&t_sae
meas tran q_cell integ i(vib2) from=$&t_eq_end to=$&t_sae

let v_bl_mv = 1e3*v_bl_read
let v_bl_ref_mv = 1e3*v_bl
let vp_v = vp
let i_ref_ua = -1e6*i_ref
let mirror_ratio = i_unit/i_ref
let r_access_ohm = -v_acc/i_ref
let c_sn_ff = -1e15*i_unit*5e-9/(sn_late - sn_early)
let t_latch_ns = 1e9*(t_q - t_sae)
let t_wordline_ns = 1e9*(t_sae - t_eq_end - q_cell/i_cell_end)
let t_strobe_ns = 1e9*(t_wlen_off - t_sae)
* the low phase is 25 ns; the sense node integrates from the end of EQ to the strobe
let t_gap_ns = 25 - 1e9*(t_sae - t_eq_end)
echo "v_bl_mv = $&v_bl_mv"
echo "v_bl_ref_mv = $&v_bl_ref_mv"
echo "vp_v = $&vp_v"
echo "i_ref_ua = $&i_ref_ua"
echo "mirror_ratio = $&mirror_ratio"
echo "r_access_ohm = $&r_access_ohm"
echo "c_sn_ff = $&c_sn_ff"
echo "t_latch_ns = $&t_latch_ns"
echo "t_wordline_ns = $&t_wordline_ns"
echo "t_strobe_ns = $&t_strobe_ns"
echo "t_gap_ns = $&t_gap_ns"
.endc
.end
