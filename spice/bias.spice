* beta multiplier bias and bitline clamp replica
.subckt bias EN VCLAMP VDD VSS

* enable inverter
XM1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives gates only
XM2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos for a balanced edge

* pmos mirror
XM3 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for headroom at ss_cold, long for output resistance
XM4 NG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XM3

* nmos pair
XM5 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near weak inversion, 4 um2 for about 2.5 mV offset
XM6 PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight units of XM5, ratio 8
XM7 PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM8 PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM9 PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM10 PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM11 PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM12 PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
XM13 PG NG NS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit

* the same poly as the reference resistor, so the reference bitline voltage
* is a ratio of two res_high_po values and keeps clear of the resistor corner
XR1 NS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=46 $ about 22 kohm, 3.9 uA and a bitline of 0.2 V at tt

* start-up leg
XM14 SU ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up, under 1 uA, not w=0.42 whose ss bin has a negative pclm
XM15 SU NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of XM5, sinks the whole bias against XM14
XM16 PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls the mirror gate down until NG rises

* clamp replica
XM17 VCLAMP PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XM3, ratio 1
XM18 VCLAMP VCLAMP RBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the column clamps
XR2A RBL RB1 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5 $ as the reference resistor, five segments
XR2B RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XR2C RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XR2D RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XR2E RB4 RA VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XM19 RA VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the access device, gate at VDD so RBL never floats

* power-down levels
XM20 PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only holds levels
XM21 NG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM22 SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XM23 VCLAMP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends bias
