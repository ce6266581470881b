.subckt sense_slice BL SN REF VP VEQ VCLAMP ENB EQ EQB SAEB Q VDD VSS

* current compare
XMS SN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, lvt for headroom at ss_cold
XMC SN VCLAMP BL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp, weak so that its saturation current with a grounded bitline, at most about four reference currents, caps the column when the latch's tail kicks a low SN

* latch reference, loaded as SN
* REF floats at the equalised level while SN integrates, so the latch sees
* the integrated net current alone and both inputs take the same kickback.
XMSR REF VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off copy of the mirror unit's drain
XMCR REF VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off copy of the clamp's drain

* equalise both inputs to VEQ and to each other
* Each switch is an nmos and a pmos, the same on SN and on REF, so both
* inputs take the same charge as EQ falls. The nmos carries a low VP, down
* to about 0.63 V at ss with low resistance; the pmos carries a high one and
* pulls a blank column's SN down from VDD, where VP near 1.2 V at fs_cold
* leaves the nmos, source at VP and body at VSS, almost off.
XMEN SN EQ VEQ VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN REF EQ VEQ VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXN SN EQ REF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ joins the inputs, so they leave EQ at one level whatever VEQ has reached
XMEP SN EQB VEQ VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w as its nmos, minimum l for the least charge; regular Vt, off in power-down with EQB high
XMRP REF EQB VEQ VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMEP, so REF takes the charge that SN takes
XMXP SN EQB REF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMEP, beside XMXN

* balance load, holds the bitline at its trip current during EQ
XML BL EQ RL1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the array access device, at the bitline end so the resistor's capacitance leaves the bitline when EQ falls
XRL1 RL1 RL2 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5 $ five segments as the reference resistor
XRL2 RL2 RL3 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XRL3 RL3 RL4 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XRL4 RL4 RL5 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XRL5 RL5 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=20.5

* power-down levels
XMSD SN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds SN low, so the input pair sits on with its drains at VDD and no path
XMRD REF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBD BL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds BL at VSS, minimum for little bitline load

* strongarm latch, pmos input
* The input pair sees VDD minus VP, the mirror's own gate drive, so it keeps
* its overdrive at ss_cold. The strobe switch is the tail, so the pair's
* drains start from the reset level and the inputs act before the
* cross-coupled pairs; the tail's kickback reaches SN and REF alike, since
* both float on the same load.
XMT T SAEB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail switch, hvt, off in power-down over a grounded T
XM1 D1 SN T VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt as the mirror; 12 um2 for offset, the kit's lvt pmos matches worst
XM2 D2 REF T VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to XM1
XM3 X1 X2 D1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cross-coupled, l=0.5 where the kit's mismatch flattens
XM4 X2 X1 D2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 X1 X2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerates once the outputs pass its threshold
XM6 X2 X1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1 X1 SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset low, minimum so that it adds little load
XMR2 X2 SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 D1 SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 D2 SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set-reset stage, holds the decision through the latch reset
* X1 rises for SN under REF, a programmed cell. Both sides are nor3 gates so
* the two latch outputs see the same load; ENB clears the stage in power-down.
XN1A QH X2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1B QH ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1C QH QL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1A P1A X2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt, off in power-down
XP1B P1B ENB P1A VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1C QH QL P1B VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2A QL X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2B QL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tied off, the place of ENB on the other side
XN2C QL QH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2A P2A X1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2B P2B VSS P2A VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2C QL QH P2B VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output buffer, drives about 100 um to the logic
XMB1N QB QH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1P QB QH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB2N Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2P Q QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, off in power-down

.ends sense_slice

.subckt sense_core BL0 BL1 BL2 BL3 VCLAMP EN EQ SAE Q0 Q1 Q2 Q3 VDD VSS

* reference column
XMP VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror master, one unit as in the slices
XMC VP VCLAMP BLR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the column clamps
XR1 BLR RR1 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5 $ 50 kohm in five segments, the trip resistance
XR2 RR1 RR2 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XR3 RR2 RR3 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XR4 RR3 RR4 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XR5 RR4 RA VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XMA RA EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the array access device

* equalise level
* One master unit with its own column keeps VEQ at VP's level between
* pulses. During EQ nine more units and a resistor load join it, at about
* the same current density, and sink the charge of the four sense nodes.
* The load is a plain resistor, so switching it kicks no clamp gate on VCLAMP.
XMQT VQT ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the unit in power-down, hvt for its leakage
XMQ0 VEQ VEQ VQT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ master unit
XMQC VEQ VCLAMP BLQ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the reference clamp
XRQ1 BLQ RQ1 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5 $ as the reference resistor
XRQ2 RQ1 RQ2 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XRQ3 RQ2 RQ3 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XRQ4 RQ3 RQ4 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XRQ5 RQ4 RQA VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XMQA RQA EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the access device
XMQE VQS EQB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ hvt, off in power-down; a few mV at nine reference currents
XMQ1 VEQ VEQ VQS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ master units
XMQ2 VEQ VEQ VQS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ3 VEQ VEQ VQS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ4 VEQ VEQ VQS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ5 VEQ VEQ VQS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ6 VEQ VEQ VQS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ7 VEQ VEQ VQS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ8 VEQ VEQ VQS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ9 VEQ VEQ VQS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQS VEQ EQ RS1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load switch
XRS1 RS1 RS2 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5 $ about 30 kohm, nine reference currents at VEQ
XRS2 RS2 RS3 VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XRS3 RS3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=20.5

* power-down levels
XMPU VP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the mirror off in power-down
XMQL VEQ ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VEQ low as every SN and REF, so no equalise switch leaks in power-down
XMBD BLR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the reference bitline at VSS
XMQD BLQ ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* local inverters
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEIN EQB EQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the copy switch and the pmos equalise switches
XMEIP EQB EQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSIN SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four tails and sixteen resets
XMSIP SAEB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slices
XS0 BL0 SN0 REF0 VP VEQ VCLAMP ENB EQ EQB SAEB Q0 VDD VSS sense_slice
XS1 BL1 SN1 REF1 VP VEQ VCLAMP ENB EQ EQB SAEB Q1 VDD VSS sense_slice
XS2 BL2 SN2 REF2 VP VEQ VCLAMP ENB EQ EQB SAEB Q2 VDD VSS sense_slice
XS3 BL3 SN3 REF3 VP VEQ VCLAMP ENB EQ EQB SAEB Q3 VDD VSS sense_slice

.ends sense_core
