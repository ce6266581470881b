.subckt gibor_analog EN PHASE EQ_HOLD WL_SEL0 WL_SEL1 WL_SEL2 WL_SEL3 WL_SEL4 WL_SEL5 WL_SEL6 WL_SEL7 WL_SEL8 WL_SEL9 WL_SEL10 WL_SEL11 WL_SEL12 WL_SEL13 WL_SEL14 WL_SEL15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 POR_N VDD VDD_POR VSS

* power-on reset, on its own supply pin so that its share of the power-down current can be measured
XPOR VDD_POR VSS POR_N por

* bias and clamp level
XBIAS EN VCLAMP VDD VSS bias

* strobe, equalise and wordline enable
XTIME PHASE EQ_HOLD SAE EQ WLEN VDD VSS sense_timing

* wordline drivers
XWL0 WL_SEL0 WLEN WL0 VDD VSS wl_driver
XWL1 WL_SEL1 WLEN WL1 VDD VSS wl_driver
XWL2 WL_SEL2 WLEN WL2 VDD VSS wl_driver
XWL3 WL_SEL3 WLEN WL3 VDD VSS wl_driver
XWL4 WL_SEL4 WLEN WL4 VDD VSS wl_driver
XWL5 WL_SEL5 WLEN WL5 VDD VSS wl_driver
XWL6 WL_SEL6 WLEN WL6 VDD VSS wl_driver
XWL7 WL_SEL7 WLEN WL7 VDD VSS wl_driver
XWL8 WL_SEL8 WLEN WL8 VDD VSS wl_driver
XWL9 WL_SEL9 WLEN WL9 VDD VSS wl_driver
XWL10 WL_SEL10 WLEN WL10 VDD VSS wl_driver
XWL11 WL_SEL11 WLEN WL11 VDD VSS wl_driver
XWL12 WL_SEL12 WLEN WL12 VDD VSS wl_driver
XWL13 WL_SEL13 WLEN WL13 VDD VSS wl_driver
XWL14 WL_SEL14 WLEN WL14 VDD VSS wl_driver
XWL15 WL_SEL15 WLEN WL15 VDD VSS wl_driver

* array
XARRAY WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 VSS af_array

* sense cores, four columns each
XSC0 BL0 BL1 BL2 BL3 VCLAMP EN EQ SAE Q0 Q1 Q2 Q3 VDD VSS sense_core
XSC1 BL4 BL5 BL6 BL7 VCLAMP EN EQ SAE Q4 Q5 Q6 Q7 VDD VSS sense_core
XSC2 BL8 BL9 BL10 BL11 VCLAMP EN EQ SAE Q8 Q9 Q10 Q11 VDD VSS sense_core
XSC3 BL12 BL13 BL14 BL15 VCLAMP EN EQ SAE Q12 Q13 Q14 Q15 VDD VSS sense_core

* wires along the row of sense cores, about 400 um each
Cw1 VCLAMP VSS 40f
Cw2 EN VSS 40f
Cw3 SAE VSS 40f
Cw4 EQ VSS 40f
Cw5 WLEN VSS 60f $ along the sixteen drivers

* latch outputs to the logic, about 100 um each
Cq0 Q0 VSS 10f
Cq1 Q1 VSS 10f
Cq2 Q2 VSS 10f
Cq3 Q3 VSS 10f
Cq4 Q4 VSS 10f
Cq5 Q5 VSS 10f
Cq6 Q6 VSS 10f
Cq7 Q7 VSS 10f
Cq8 Q8 VSS 10f
Cq9 Q9 VSS 10f
Cq10 Q10 VSS 10f
Cq11 Q11 VSS 10f
Cq12 Q12 VSS 10f
Cq13 Q13 VSS 10f
Cq14 Q14 VSS 10f
Cq15 Q15 VSS 10f
.ends gibor_analog
