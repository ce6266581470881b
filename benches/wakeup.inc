.include $ROOT/spice/gibor_analog.spice
.include $ROOT/benches/sequencer.inc

* supply ramp and its source impedance
VS VSUP 0 pwl(0 0 2u {vdd})
RS VSUP VDD 1

* clock from 5.5 us, both through the source resistance of the chip's logic
* PD falls 2 ns after the rising clock edge at 6 us, so the first synchroniser
* flop takes it one clock later at every corner, the longest path
VCLK CLK_S 0 pulse(0 {vdd} 5.5u 0.5n 0.5n 24.5n 50n)
VPD PD_S 0 pwl(0 0 2u {vdd} 6.002u {vdd} 6.0025u 0)
RCLK CLK_S CLK 200
RPD PD_S PD 200

* macro
XLOGIC CLK PD POR_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY EN PHASE EQHOLD
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ ERR0 ERR1 ERR2 ERR3 ERR4 ERR5 ERR6 ERR7 ERR8 VDD 0 gibor_logic
XANALOG EN PHASE EQHOLD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 POR_N VDD VDD 0 gibor_analog

* the chip's READY input
XREADY READY 0 0 VDD VDD READY_IN sky130_fd_sc_hd__buf_2

* A step ceiling of 5 ns gave the same bits, wake-up time and average current
* to 0.01 % as 2 ns, and ran a fifth faster (tt, extracted core, KLU solver).
.tran 0.2n 8u 0 5n

.control
save v(vdd) v(pd) v(ready) v(en) v(xanalog.sae) v(sel0) v(sel15) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7) v(err8) i(vs)
run

* waveforms for the datasheet
wrdata wakeup_wave.txt v(vdd) v(pd) v(en) v(sel0) v(sel15) v(xanalog.sae) v(ready) i(vs)
meas tran supply find v(vdd) at=5.9u
let half = supply/2
meas tran t_pd when v(pd)=$&half fall=1
meas tran t_ready when v(ready)=$&half rise=1 from=$&t_pd
let t_sample = t_ready + 10e-9
meas tran e0 find v(err0) at=$&t_sample
meas tran e1 find v(err1) at=$&t_sample
meas tran e2 find v(err2) at=$&t_sample
meas tran e3 find v(err3) at=$&t_sample
meas tran e4 find v(err4) at=$&t_sample
meas tran e5 find v(err5) at=$&t_sample
meas tran e6 find v(err6) at=$&t_sample
meas tran e7 find v(err7) at=$&t_sample
meas tran e8 find v(err8) at=$&t_sample
let bit_errors = (e0 gt half) + 2*(e1 gt half) + 4*(e2 gt half) + 8*(e3 gt half) + 16*(e4 gt half) + 32*(e5 gt half) + 64*(e6 gt half) + 128*(e7 gt half) + 256*(e8 gt half)
meas tran i_avg avg i(vs) from=$&t_pd to=$&t_ready
let t_wake_us = 1e6*(t_ready - t_pd)
let i_avg_ua = -1e6*i_avg
print bit_errors
print t_wake_us
print i_avg_ua
.endc
