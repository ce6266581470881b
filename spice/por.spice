* power-on reset
.subckt por VDD VSS POR_N

* reference branch
XRA1 VDD A1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100 $ 1400 um in all, about 8 Mohm
XRA2 A1 A2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRA3 A2 A3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRA4 A3 A4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRA5 A4 A5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRA6 A5 A6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRA7 A6 A7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRA8 A7 A8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRA9 A8 A9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRA10 A9 A10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRA11 A10 A11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRA12 A11 A12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRA13 A12 A13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRA14 A13 VA VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XQA VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one unit, the vbe side

* ptat branch
* VB passes VA once this branch carries VT ln 8 over XRD, so the trip is a VBE
* plus a PTAT term that only ratios of like resistors set.
XRH VDD B0 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50 $ top of the ptat branch, hysteresis tap
XRB1 B0 B1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRB2 B1 B2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRB3 B2 B3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRB4 B3 B4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRB5 B4 B5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRB6 B5 B6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRB7 B6 B7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRB8 B7 B8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRB9 B8 B9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRB10 B9 B10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRB11 B10 B11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRB12 B11 B12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRB13 B12 B13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRB14 B13 VB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRD VB E VSS sky130_fd_pr__res_xhigh_po w=0.35 l=105 $ sets the ptat term, vt ln 8 across it at the trip
XQB1 VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units for the ln 8 ratio
XQB2 VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3 VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4 VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB5 VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB6 VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB7 VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB8 VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40

* hysteresis
XMH B0 DIS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ shorts XRH while VDD is good, about 50 mV of hysteresis

* comparator
* OUT is on the VA side, so it sits low while the pair is starved at low VDD.
XMN1 OUT VA TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2, offset small beside the 45 mV hysteresis
XMN2 D2 VB TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMN1
XMP1 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, low current
XMP2 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMP1
XRT1 TAIL T1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100 $ tail of about 1.7 Mohm
XRT2 T1 T2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
XRT3 T2 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100

* ramp guard
* On a fast ramp VA and VB lag and the pair carries almost nothing, so OUT
* would follow VDD through its capacitance. The current of XCK is mirrored
* onto OUT while VDD rises, and is negligible on a slow ramp.
XCK VDD K sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, couples the ramp rate
XMK1 K K VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror input, long for low leakage
XMK2 OUT K VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice XMK1

* low supply flag
XMN3 DIS OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives four small gates
XMP3 DIS OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos

* low supply latch
* A flag is set by DIS and cleared only once the detector is good and the
* trigger sees the RC node empty. PMOS devices pass picoamps at ss, 0.7 V and
* -40 C, so the flag is raised while VDD falls through the comparator's range
* and the capacitor is emptied once VDD is back, when XMD has full drive.
XML1 LOW LOWB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pair, set and reset overpower it
XML2 LOW LOWB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XML3 LOWB LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XML4 LOWB LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLS LOWB DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ set, wins over XML4 at any VDD
XMLR1 LOW OUT R1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ reset, detector good
XMLR2 R1 SO VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ and the rc node empty

* rc delay
* XMC cuts the resistor while the capacitor is emptied, so the reset state
* draws no current through it and XMD never fights it. The resistor is one
* segment because split in two after XMC the operating point at full VDD
* put RC at hundreds of volts at fs_cold.
XMC C0 LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small beside the resistor
XRC C0 RC VSS sky130_fd_pr__res_xhigh_po w=0.35 l=240 $ 1.77 Mohm at tt
XCRC RC VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.81 pF at tt, POR_N rises 1.9 us after the latch clears
XMD RC LOW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the capacitor in a few ns at 1.2 V

* schmitt trigger
XMS1 SP RC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, limits the crossing current
XMS2 SO RC SP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS3 SP SO VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback for the upper threshold
XMS4 SN RC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, limits the crossing current
XMS5 SO RC SN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS6 SN SO VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback for the lower threshold

* release gate
* DIS is kept beside the latch, whose weak pull-up leaves LOW near 0.2 V
* while VDD rises through 0.6 V at sf_hot.
XMG1 G SO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor of the trigger, the latch and the low flag
XMG2 G LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG3 G DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG4 GP SO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series stack, twice the width
XMG5 GQ LOW GP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG6 G DIS GQ VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output buffer
XMO1 GB G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum first stage
XMO2 GB G VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMO3 POR_N GB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMO4 POR_N GB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives a kit buffer and 20 fF

* wire loads
Cw1 VA VSS 2f
Cw2 VB VSS 2f
Cw3 E VSS 2f
Cw4 D2 VSS 1f
Cw5 OUT VSS 1f
Cw6 TAIL VSS 1f
Cw7 K VSS 1f
Cw8 DIS VSS 2f
Cw9 RC VSS 2f
Cw10 SO VSS 1f
Cw11 G VSS 1f
Cw12 GB VSS 1f
Cw13 SP VSS 0.5f
Cw14 SN VSS 0.5f
Cw15 GP VSS 0.5f
Cw16 GQ VSS 0.5f
Cw17 LOW VSS 1f
Cw18 LOWB VSS 1f
Cw19 R1 VSS 0.5f
Cw20 C0 VSS 0.5f
.ends por
