.subckt wl_driver IN WLEN WL VDD VSS

* row select gated by the wordline enable
XM1 MID IN NS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, twice the width
XM2 NS WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM5 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM6 MID WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* sixteen access gates and the row wire, about 30 fF
XM3 WL MID VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall, so the row is off well before EQ
XM4 WL MID VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, off in power-down; weak, so the bitline falls slowly enough that its charge in the sense core stays under the 20 uA column limit

Cw1 MID VSS 1f $ about 5 um
.ends wl_driver
