* hand-written cells, not simulated

.subckt inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt buf_1 A VGND VNB VPB VPWR X
X0 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR
+ Q
X0 VGND slave Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR slave Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 slave master VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 slave master VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 master D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 master CLK RESET_B VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends

.subckt fill_1 VGND VNB VPB VPWR
.ends

.subckt fill_2 VGND VNB VPB VPWR
.ends

.subckt tap_1 VGND VPWR
.ends
