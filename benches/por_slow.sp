por on a slow supply ramp
.include $ROOT/spice/por.spice

* supply through the macro's source impedance and decoupling
VS SUPPLY 0 pwl(0 0 1m {vdd} 1.2m {vdd})
RS SUPPLY VDD 10
CD VDD 0 5p
VM VDD VPOR 0
XDUT VPOR 0 POR_N por

* por_n into one kit buffer and its wire
XLOAD POR_N 0 0 VDD VDD LOAD sky130_fd_sc_hd__buf_2
CW POR_N 0 20f
CL LOAD 0 5f

BHALF ABOVE 0 v=v(POR_N)-0.5*v(VDD)

.option method=gear

* the first release once VDD is past 0.49 V, so an early glitch counts as the trip

.control
save v(vdd) v(por_n) v(above) i(vm)
tran 100n 1.2m 0 100n
meas tran trip_v find v(VDD) when v(ABOVE)=0 rise=1 from=0.3m to=1.2m
meas tran i_por avg i(VM) from=1.15m to=1.2m
let i_por_ua = i_por*1e6
print i_por_ua

* waveforms for the datasheet
wrdata por_slow_wave.txt v(vdd) v(por_n)
.endc
.end
