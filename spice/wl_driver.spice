.subckt wl_driver IN WL VDD VSS

* light load on the row select buffer
XM1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM2 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* sixteen access gates and the row wire, about 30 fF
* The wordline rises from 10 % to 90 % in 2.0 ns to 2.9 ns and falls in
* 0.08 ns to 0.13 ns (marginal bench, tt, ss_cold and ff_hot).
XM3 WL MID VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall, so the row is off well before the next EQ
XM4 WL MID VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, off in power-down; weak, so the bitline falls slowly enough that its charge in the sense core stays under the 20 uA column limit

Cw1 MID VSS 1f $ about 5 um
.ends wl_driver
