.subckt sense_slice BL SN VP VEQ VCLAMP ENB EQ EQB SAE Q VDD VSS

* current compare
XMS SN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, lvt for headroom at ss_cold
XMC SN VCLAMP BL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clamp, 0.5 um2 so its gate charge adds little to the column current when a wordline rises

* equalise to the copy of VP, with the bitline held at its read level
XMEN SN EQ VEQ VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, since at ss_cold SN sits near 0.7 V where a regular pair hardly conducts
XMEP SN EQB VEQ VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt at its minimum length, twice the nfet's width for the weaker hole mobility
XML BL EQ RL1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the array access device, at the bitline end so the resistor's capacitance leaves the bitline when EQ falls
XRL1 RL1 RL2 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5 $ balance load, five segments as the reference resistor
XRL2 RL2 RL3 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XRL3 RL3 RL4 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XRL4 RL4 RL5 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XRL5 RL5 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=20.5

* power-down levels
XMSD SN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds SN low, so it rises at enable and never drives E1 under VSS
XMBD BL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds BL at VSS, minimum for little bitline load

* strongarm latch with the clock switches above the input pair, whose sources stay at VSS
XM1 E1 SN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt, VP is near 0.66 V at ss_cold; 6 um2, its gate is most of SN's charge
XM2 E2 VP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XM1
XMS1 D1 SAE E1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode while integrating, long to match and wide for offset
XMS2 D2 SAE E2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XMS1
XM3 X1 X2 D1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um2 for offset, kit mismatch is steep at short l
XM4 X2 X1 D2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XM3
XM5 X1 X2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as large, it regenerates last
XM6 X2 X1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XM5
XMR1 X1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum so that it adds little load
XMR2 X2 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 D1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 D2 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer, Q high for a programmed cell and low in reset
XMB1N B1 X2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1P B1 X2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt, off in power-down, 700 times less leakage
XMD1N DUMMY X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ balances the load on X1
XMD1P DUMMY X1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt, off in power-down, 700 times less leakage
XMB2N B2 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fan-out of about 4 between stages
XMB2P B2 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB3N Q B2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 100 um to the logic
XMB3P Q B2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hvt, off in power-down, 700 times less leakage

.ends sense_slice

.subckt sense_core BL0 BL1 BL2 BL3 VCLAMP EN EQ SAE Q0 Q1 Q2 Q3 VDD VSS

* reference column
XMP VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror master, one unit as in the slices
XMC VP VCLAMP BLR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches the column clamps
XR1 BLR RR1 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5 $ 50 kohm in five segments, the trip resistance
XR2 RR1 RR2 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XR3 RR2 RR3 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XR4 RR3 RR4 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XR5 RR4 RA VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XMA RA EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the array access device

* copy of VP, ten reference columns in parallel
* Its level only needs the current density of the master, so two resistor
* segments in parallel stand for ten 50 kohm resistors. Ten copies sink the
* charge of four sense nodes at VDD within the equalise pulse at ss_cold.
XMQE VQS ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cuts the copy in power-down, a few mV at ten reference currents
XMQP VEQ VEQ VQS VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten master units
XMQC VEQ VCLAMP BLQ VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ten clamps
XRQ1 BLQ RQ VSS sky130_fd_pr__res_high_po w=0.69 l=20.5 $ a tenth of the reference
XRQ2 BLQ RQ VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XMQA RQ EN VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.16 ps=17.16 $ ten access devices

* power-down levels
XMPU VP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the mirror off in power-down
XMQL VEQ ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VEQ low as every SN, so no equalise switch leaks in power-down
XMBD BLR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the reference bitline at VSS
XMQD BLQ ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local enable inverter
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEIN EQB EQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local equalise inverter
XMEIP EQB EQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slices
XS0 BL0 SN0 VP VEQ VCLAMP ENB EQ EQB SAE Q0 VDD VSS sense_slice
XS1 BL1 SN1 VP VEQ VCLAMP ENB EQ EQB SAE Q1 VDD VSS sense_slice
XS2 BL2 SN2 VP VEQ VCLAMP ENB EQ EQB SAE Q2 VDD VSS sense_slice
XS3 BL3 SN3 VP VEQ VCLAMP ENB EQ EQB SAE Q3 VDD VSS sense_slice

.ends sense_core
