por trip and delay at one corner
.include @HEADER@
.include @CELLS@

* slow ramp of 1 ms for the trip
VSS SLOW_S 0 pwl(0 0 1m {vdd} 1.2m {vdd})
RSS SLOW_S VSLOW 10
CDS VSLOW 0 5p
XSLOW VSLOW 0 POR_SLOW por
XLS POR_SLOW 0 0 VSLOW VSLOW LOAD_SLOW sky130_fd_sc_hd__buf_2
CWS POR_SLOW 0 20f
BSLOW ABOVE_SLOW 0 v=v(POR_SLOW)-0.5*v(VSLOW)

* fast ramp of 1 us for the delay from the trip to the release
VSF FAST_S 0 pwl(0 0 1u {vdd} 20u {vdd})
RSF FAST_S VFAST 10
CDF VFAST 0 5p
XFAST VFAST 0 POR_FAST por
XLF POR_FAST 0 0 VFAST VFAST LOAD_FAST sky130_fd_sc_hd__buf_2
CWF POR_FAST 0 20f
BFAST ABOVE_FAST 0 v=v(POR_FAST)-0.5*v(VFAST)

.option method=gear
.save v(vslow) v(vfast) v(above_slow) v(above_fast)

.control
tran 250n 1.2m 0 250n
meas tran trip_v find v(vslow) when v(above_slow)=0 rise=1 from=0.3m to=1.2m
set trip = $&trip_v

* the fast ramp again with a finer step
tran 10n 20u 0 10n
meas tran t_trip when v(vfast)=$trip rise=1
meas tran t_release when v(above_fast)=0 rise=1 from=0.2u to=19.5u
let por_delay_us = (t_release - t_trip)*1e6
echo "por_trip_v = $trip"
echo "por_delay_us = $&por_delay_us"
.endc
.end
