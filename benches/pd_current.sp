power-down current after a read that PD aborts
.include $ROOT/build/cases/checkerboard.params
.model gibor_seq_model d_cosim simulation="$ROOT/build/cosim/checkerboard.so" delay=1e-10
.include $ROOT/spice/gibor_analog.spice
.include $ROOT/benches/sequencer.inc

* analog, POR and logic supplies apart, so that each current is taken alone
VS VSUP 0 pwl(0 0 2u {vdd})
RS VSUP VDD 1
VSP VSUPP 0 pwl(0 0 2u {vdd})
RSP VSUPP VDDP 1
VSL VSUPL 0 pwl(0 0 2u {vdd})
RSL VSUPL VDDL 1

* PD falls 2 ns after a rising clock edge at 6 us and rises again in row 5 of
* the read, and the clock stops 50 ns later
VCLK CLK_S 0 pulse(0 {vdd} 5.5u 0.5n 0.5n 24.5n 50n 35)
VPD PD_S 0 pwl(0 0 2u {vdd} 6.002u {vdd} 6.0025u 0 6.79u 0 6.7905u {vdd})
RCLK CLK_S CLK 200
RPD PD_S PD 200

* macro
XLOGIC CLK PD POR_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY EN PHASE EQHOLD
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ ERR0 ERR1 ERR2 ERR3 ERR4 ERR5 ERR6 ERR7 ERR8 VDDL 0 gibor_logic
XANALOG EN PHASE EQHOLD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 POR_N VDD VDDP 0 gibor_analog
XREADY READY 0 0 VDDL VDDL READY_IN sky130_fd_sc_hd__buf_2

* A step ceiling of 10 ns with the KLU solver gave the same currents to
* 0.01 % as 2 ns with the default solver, in about a quarter of the time
* (ff_hot, extracted core).
.tran 1n 28u 0 10n

.control
save v(vdd) v(en) v(pd) i(vs) i(vsp)
run
meas tran supply find v(vdd) at=5.9u
let half = supply/2
meas tran t_pd when v(pd)=$&half rise=2
meas tran en_mid find v(en) at=6.75u
let t_from = t_pd + 20e-6
let t_to = t_pd + 21e-6
meas tran i_analog avg i(vs) from=$&t_from to=$&t_to
meas tran i_por avg i(vsp) from=$&t_from to=$&t_to
let i_por_ua = -1e6*i_por
let i_total_ua = -1e6*(i_analog + i_por)
print en_mid
print i_total_ua
print i_por_ua
.endc
.end
