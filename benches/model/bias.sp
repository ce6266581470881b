bias settling from zero at one corner
.include @HEADER@
.include @CELLS@

* a programmed column on every slice, its access gate following EN
.model afcell antifuse
.subckt column BL EN VSS
N1 BL CELL afcell r=150
XM1 CELL EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cw1 BL VSS 15f
.ends column

* four sense cores on the VCLAMP route of about 400 um, the first on its own supply,
* each latch output at the end of about 100 um of wire to the logic, EQ and SAE held low
VS VSUP 0 {vdd}
RS VSUP VDD 1
VR VDD TOP 0
VEN EN_S 0 pwl(0 0 0.1u 0 0.101u {vdd})
REN EN_S EN_A 1k
XBEN EN_A 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2
XBIAS EN VCLAMP VDD 0 bias
Cw VCLAMP 0 40f
XBLOW 0 0 0 VDD VDD LOW sky130_fd_sc_hd__buf_2
XSC0 BL0 BL1 BL2 BL3 VCLAMP EN LOW LOW Q0 Q1 Q2 Q3 TOP 0 sense_core
XSC1 BL4 BL5 BL6 BL7 VCLAMP EN LOW LOW Q4 Q5 Q6 Q7 VDD 0 sense_core
XSC2 BL8 BL9 BL10 BL11 VCLAMP EN LOW LOW Q8 Q9 Q10 Q11 VDD 0 sense_core
XSC3 BL12 BL13 BL14 BL15 VCLAMP EN LOW LOW Q12 Q13 Q14 Q15 VDD 0 sense_core
XL0 Q0 0 0 VDD VDD L0 sky130_fd_sc_hd__buf_2
XL1 Q1 0 0 VDD VDD L1 sky130_fd_sc_hd__buf_2
XL2 Q2 0 0 VDD VDD L2 sky130_fd_sc_hd__buf_2
XL3 Q3 0 0 VDD VDD L3 sky130_fd_sc_hd__buf_2
XL4 Q4 0 0 VDD VDD L4 sky130_fd_sc_hd__buf_2
XL5 Q5 0 0 VDD VDD L5 sky130_fd_sc_hd__buf_2
XL6 Q6 0 0 VDD VDD L6 sky130_fd_sc_hd__buf_2
XL7 Q7 0 0 VDD VDD L7 sky130_fd_sc_hd__buf_2
XL8 Q8 0 0 VDD VDD L8 sky130_fd_sc_hd__buf_2
XL9 Q9 0 0 VDD VDD L9 sky130_fd_sc_hd__buf_2
XL10 Q10 0 0 VDD VDD L10 sky130_fd_sc_hd__buf_2
XL11 Q11 0 0 VDD VDD L11 sky130_fd_sc_hd__buf_2
XL12 Q12 0 0 VDD VDD L12 sky130_fd_sc_hd__buf_2
XL13 Q13 0 0 VDD VDD L13 sky130_fd_sc_hd__buf_2
XL14 Q14 0 0 VDD VDD L14 sky130_fd_sc_hd__buf_2
XL15 Q15 0 0 VDD VDD L15 sky130_fd_sc_hd__buf_2
Cq0 Q0 0 10f
Cq1 Q1 0 10f
Cq2 Q2 0 10f
Cq3 Q3 0 10f
Cq4 Q4 0 10f
Cq5 Q5 0 10f
Cq6 Q6 0 10f
Cq7 Q7 0 10f
Cq8 Q8 0 10f
Cq9 Q9 0 10f
Cq10 Q10 0 10f
Cq11 Q11 0 10f
Cq12 Q12 0 10f
Cq13 Q13 0 10f
Cq14 Q14 0 10f
Cq15 Q15 0 10f
XC0 BL0 EN 0 column
XC1 BL1 EN 0 column
XC2 BL2 EN 0 column
XC3 BL3 EN 0 column
XC4 BL4 EN 0 column
XC5 BL5 EN 0 column
XC6 BL6 EN 0 column
XC7 BL7 EN 0 column
XC8 BL8 EN 0 column
XC9 BL9 EN 0 column
XC10 BL10 EN 0 column
XC11 BL11 EN 0 column
XC12 BL12 EN 0 column
XC13 BL13 EN 0 column
XC14 BL14 EN 0 column
XC15 BL15 EN 0 column

* the default tolerance lets the slow tail lag by more than the 1 % band
.option reltol=1e-4
.save v(vdd) v(en) i(vr)

.control
* A 0.5 ns step ceiling let the core current creep into its band 0.59 us
* after EN at ss_cold, where 0.1 ns gives 0.16 us and bias_start 0.20 us.
tran 0.1n 1u 0 0.1n uic
meas tran i_final avg i(vr) from=0.8u to=1u
if abs(i_final) lt 1u
  echo "Error: sense core current $&i_final A, the bias did not start"
end
meas tran v_top avg v(vdd) from=0.8u to=1u
let v_half = v_top/2
meas tran t_en when v(en)=v_half rise=1
let band = abs(i(vr) - i_final) - 0.01*abs(i_final)
meas tran t_in when band=0 cross=last from=0.05u to=1u
let t_bias_us = (t_in - t_en)*1e6
echo "t_bias_us = $&t_bias_us"
.endc
.end
