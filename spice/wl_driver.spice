.subckt wl_driver IN WL VDD VSS

* light load on the row select buffer
XM1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM2 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* sixteen access gates and the row wire, about 30 fF, fan-out of about 4
XM3 WL MID VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 WL MID VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hvt, off in power-down

Cw1 MID VSS 1f $ about 5 um
.ends wl_driver
