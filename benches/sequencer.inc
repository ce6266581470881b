.subckt gibor_logic CLK PD POR_N
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ READY EN PHASE EQ_HOLD
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ ERR0 ERR1 ERR2 ERR3 ERR4 ERR5 ERR6 ERR7 ERR8
+ VDD VSS

* input buffers
* clk and q take the same buffer and bridge, so the logic samples q as it
* stood at the pins at the clk edge
XICLK CLK VSS VSS VDD VDD clk_a sky130_fd_sc_hd__buf_2
XIPD PD VSS VSS VDD VDD pd_a sky130_fd_sc_hd__buf_2
XIPOR_N POR_N VSS VSS VDD VDD por_n_a sky130_fd_sc_hd__buf_2
XIQ0 Q0 VSS VSS VDD VDD q0_a sky130_fd_sc_hd__buf_2
XIQ1 Q1 VSS VSS VDD VDD q1_a sky130_fd_sc_hd__buf_2
XIQ2 Q2 VSS VSS VDD VDD q2_a sky130_fd_sc_hd__buf_2
XIQ3 Q3 VSS VSS VDD VDD q3_a sky130_fd_sc_hd__buf_2
XIQ4 Q4 VSS VSS VDD VDD q4_a sky130_fd_sc_hd__buf_2
XIQ5 Q5 VSS VSS VDD VDD q5_a sky130_fd_sc_hd__buf_2
XIQ6 Q6 VSS VSS VDD VDD q6_a sky130_fd_sc_hd__buf_2
XIQ7 Q7 VSS VSS VDD VDD q7_a sky130_fd_sc_hd__buf_2
XIQ8 Q8 VSS VSS VDD VDD q8_a sky130_fd_sc_hd__buf_2
XIQ9 Q9 VSS VSS VDD VDD q9_a sky130_fd_sc_hd__buf_2
XIQ10 Q10 VSS VSS VDD VDD q10_a sky130_fd_sc_hd__buf_2
XIQ11 Q11 VSS VSS VDD VDD q11_a sky130_fd_sc_hd__buf_2
XIQ12 Q12 VSS VSS VDD VDD q12_a sky130_fd_sc_hd__buf_2
XIQ13 Q13 VSS VSS VDD VDD q13_a sky130_fd_sc_hd__buf_2
XIQ14 Q14 VSS VSS VDD VDD q14_a sky130_fd_sc_hd__buf_2
XIQ15 Q15 VSS VSS VDD VDD q15_a sky130_fd_sc_hd__buf_2

* analog to digital
ADIN [ clk_a pd_a por_n_a
+ q0_a q1_a q2_a q3_a q4_a q5_a q6_a q7_a q8_a q9_a q10_a q11_a q12_a q13_a q14_a q15_a ]
+ [ clk_d pd_d por_n_d
+ q0_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d q8_d q9_d q10_d q11_d q12_d q13_d q14_d q15_d ]
+ gibor_logic_adc
.model gibor_logic_adc adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
+ rise_delay=1e-12 fall_delay=1e-12

* sequencer
* d_cosim lists the most significant bit of each vector first
* the model card in the deck must set delay, which defaults to 1 ns
ASEQ [
+ q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d
+ por_n_d pd_d clk_d ]
+ [ err8_o err7_o err6_o err5_o err4_o err3_o err2_o err1_o err0_o
+ wl15_o wl14_o wl13_o wl12_o wl11_o wl10_o wl9_o wl8_o wl7_o wl6_o wl5_o wl4_o wl3_o wl2_o wl1_o wl0_o
+ phase_o eq_hold_o en_o ready_o ]
+ gibor_seq_model

* digital to analog
ADOUT [ ready_o en_o eq_hold_o phase_o
+ wl0_o wl1_o wl2_o wl3_o wl4_o wl5_o wl6_o wl7_o wl8_o wl9_o wl10_o wl11_o wl12_o wl13_o wl14_o wl15_o
+ err0_o err1_o err2_o err3_o err4_o err5_o err6_o err7_o err8_o ]
+ [ ready_b en_b eq_hold_b phase_b
+ wl0_b wl1_b wl2_b wl3_b wl4_b wl5_b wl6_b wl7_b wl8_b wl9_b wl10_b wl11_b wl12_b wl13_b wl14_b wl15_b
+ err0_b err1_b err2_b err3_b err4_b err5_b err6_b err7_b err8_b ]
+ gibor_logic_dac
.model gibor_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1e-15 t_rise=100p t_fall=100p

* output buffers
XOREADY ready_b VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
XOEN en_b VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
XOPHASE phase_b VSS VSS VDD VDD PHASE sky130_fd_sc_hd__buf_2
XOEQH eq_hold_b VSS VSS VDD VDD EQ_HOLD sky130_fd_sc_hd__buf_2
XOWL0 wl0_b VSS VSS VDD VDD WL0 sky130_fd_sc_hd__buf_2
XOWL1 wl1_b VSS VSS VDD VDD WL1 sky130_fd_sc_hd__buf_2
XOWL2 wl2_b VSS VSS VDD VDD WL2 sky130_fd_sc_hd__buf_2
XOWL3 wl3_b VSS VSS VDD VDD WL3 sky130_fd_sc_hd__buf_2
XOWL4 wl4_b VSS VSS VDD VDD WL4 sky130_fd_sc_hd__buf_2
XOWL5 wl5_b VSS VSS VDD VDD WL5 sky130_fd_sc_hd__buf_2
XOWL6 wl6_b VSS VSS VDD VDD WL6 sky130_fd_sc_hd__buf_2
XOWL7 wl7_b VSS VSS VDD VDD WL7 sky130_fd_sc_hd__buf_2
XOWL8 wl8_b VSS VSS VDD VDD WL8 sky130_fd_sc_hd__buf_2
XOWL9 wl9_b VSS VSS VDD VDD WL9 sky130_fd_sc_hd__buf_2
XOWL10 wl10_b VSS VSS VDD VDD WL10 sky130_fd_sc_hd__buf_2
XOWL11 wl11_b VSS VSS VDD VDD WL11 sky130_fd_sc_hd__buf_2
XOWL12 wl12_b VSS VSS VDD VDD WL12 sky130_fd_sc_hd__buf_2
XOWL13 wl13_b VSS VSS VDD VDD WL13 sky130_fd_sc_hd__buf_2
XOWL14 wl14_b VSS VSS VDD VDD WL14 sky130_fd_sc_hd__buf_2
XOWL15 wl15_b VSS VSS VDD VDD WL15 sky130_fd_sc_hd__buf_2
XOERR0 err0_b VSS VSS VDD VDD ERR0 sky130_fd_sc_hd__buf_2
XOERR1 err1_b VSS VSS VDD VDD ERR1 sky130_fd_sc_hd__buf_2
XOERR2 err2_b VSS VSS VDD VDD ERR2 sky130_fd_sc_hd__buf_2
XOERR3 err3_b VSS VSS VDD VDD ERR3 sky130_fd_sc_hd__buf_2
XOERR4 err4_b VSS VSS VDD VDD ERR4 sky130_fd_sc_hd__buf_2
XOERR5 err5_b VSS VSS VDD VDD ERR5 sky130_fd_sc_hd__buf_2
XOERR6 err6_b VSS VSS VDD VDD ERR6 sky130_fd_sc_hd__buf_2
XOERR7 err7_b VSS VSS VDD VDD ERR7 sky130_fd_sc_hd__buf_2
XOERR8 err8_b VSS VSS VDD VDD ERR8 sky130_fd_sc_hd__buf_2
.ends gibor_logic
