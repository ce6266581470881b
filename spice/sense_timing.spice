* strobe window and equalise from the row phase
.subckt sense_timing PHASE EQ_HOLD SAE EQ WLEN VDD VSS

* strobe window
* Sixteen delay buffers give the latch its time to decide before the
* wordline falls and EQ starts. The kit's delay gates use l=0.5 devices whose
* ss models are out of their bins, so clock delay buffers are used instead.
XD1 PHASE VSS VSS VDD VDD D1 sky130_fd_sc_hd__clkdlybuf4s50_1
XD2 D1 VSS VSS VDD VDD D2 sky130_fd_sc_hd__clkdlybuf4s50_1
XD3 D2 VSS VSS VDD VDD D3 sky130_fd_sc_hd__clkdlybuf4s50_1
XD4 D3 VSS VSS VDD VDD D4 sky130_fd_sc_hd__clkdlybuf4s50_1
XD5 D4 VSS VSS VDD VDD D5 sky130_fd_sc_hd__clkdlybuf4s50_1
XD6 D5 VSS VSS VDD VDD D6 sky130_fd_sc_hd__clkdlybuf4s50_1
XD7 D6 VSS VSS VDD VDD D7 sky130_fd_sc_hd__clkdlybuf4s50_1
XD8 D7 VSS VSS VDD VDD D8 sky130_fd_sc_hd__clkdlybuf4s50_1
XD9 D8 VSS VSS VDD VDD D9 sky130_fd_sc_hd__clkdlybuf4s50_1
XD10 D9 VSS VSS VDD VDD D10 sky130_fd_sc_hd__clkdlybuf4s50_1
XD11 D10 VSS VSS VDD VDD D11 sky130_fd_sc_hd__clkdlybuf4s50_1
XD12 D11 VSS VSS VDD VDD D12 sky130_fd_sc_hd__clkdlybuf4s50_1
XD13 D12 VSS VSS VDD VDD D13 sky130_fd_sc_hd__clkdlybuf4s50_1
XD14 D13 VSS VSS VDD VDD D14 sky130_fd_sc_hd__clkdlybuf4s50_1
XD15 D14 VSS VSS VDD VDD D15 sky130_fd_sc_hd__clkdlybuf4s50_1
XD16 D15 VSS VSS VDD VDD D16 sky130_fd_sc_hd__clkdlybuf4s50_1

* window ends with the phase, so a late delayed edge never reaches the next row
XDS PHASE D16 VSS VSS VDD VDD DONE sky130_fd_sc_hd__and2_1

* gap of about 1 ns, wordline off before EQ on and after EQ off
XG1 DONE VSS VSS VDD VDD G1 sky130_fd_sc_hd__clkdlybuf4s50_1
XG2 G1 VSS VSS VDD VDD LATE sky130_fd_sc_hd__clkdlybuf4s50_1

* outputs
XEQ LATE EQ_HOLD VSS VSS VDD VDD EQ_L sky130_fd_sc_hd__or2_1
XSAE LATE PHASE VSS VSS VDD VDD SAE_L sky130_fd_sc_hd__and2b_1
XWL DONE LATE VSS VSS VDD VDD WLEN_L sky130_fd_sc_hd__nor2_1
XBEQ EQ_L VSS VSS VDD VDD EQ sky130_fd_sc_hd__buf_4
XBSAE SAE_L VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_4
XBWL WLEN_L VSS VSS VDD VDD WLEN sky130_fd_sc_hd__buf_4

* wires
Cw1 DONE VSS 2f
Cw2 LATE VSS 2f
.ends sense_timing
