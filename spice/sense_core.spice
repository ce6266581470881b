.subckt sense_slice BL VP VCLAMP EN ENB SAE Q VDD VSS

* current compare
XMS SN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, lvt for headroom at ss_cold, 4 um2 keeps VP fast
XMC SN VCLAMP BL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp, same as the reference clamp

* power-down levels
XMSD SN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds SN low, so it rises at enable and never drives E1 under VSS
XMBD BL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds BL at VSS, minimum for little bitline load

* strongarm latch with the clock switches above the input pair, whose sources stay at VSS
XM1 E1 SN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt, VP is near 0.66 V at ss_cold; 12 um2, narrow so it stays saturated while integrating
XM2 E2 VP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XM1
XMS1 D1 SAE E1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode while integrating, long to match
XMS2 D2 SAE E2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMS1
XM3 X1 X2 D1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2, kit mismatch is steep at short l
XM4 X2 X1 D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XM3
XM5 X1 X2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as large, it regenerates last
XM6 X2 X1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XM5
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

Cw1 SN VSS 3f $ clamp to latch, about 15 um
Cw2 Q VSS 10f $ about 100 um to the logic
.ends sense_slice

.subckt sense_core BL0 BL1 BL2 BL3 VCLAMP EN SAE Q0 Q1 Q2 Q3 VDD VSS

* reference column
XMP VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror master, one unit as in the slices
XMC VP VCLAMP BLR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the column clamps
XR BLR RA VSS sky130_fd_pr__res_high_po w=0.69 l=105 $ 50 kohm, the trip resistance
XMA RA EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the array access device

* power-down levels
XMPU VP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the mirror off in power-down
XMBD BLR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the reference bitline at VSS
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local enable inverter, drives nine minimum gates
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slices
XS0 BL0 VP VCLAMP EN ENB SAE Q0 VDD VSS sense_slice
XS1 BL1 VP VCLAMP EN ENB SAE Q1 VDD VSS sense_slice
XS2 BL2 VP VCLAMP EN ENB SAE Q2 VDD VSS sense_slice
XS3 BL3 VP VCLAMP EN ENB SAE Q3 VDD VSS sense_slice

Cw1 VP VSS 20f $ mirror gate line across four slices, about 80 um
Cw2 BLR VSS 15f $ reference bitline, as long as a column
.ends sense_core
