module gibor_cosim #(
  parameter logic [255:0] PATTERN = '0,
  parameter int POWER_ON_CYCLES = 4
) (
  input  logic [18:0] din,
  output logic [28:0] dout
);

  logic ready, en, eq_hold, phase;
  logic [15:0] wl_sel;
  logic [255:0] word;

  gibor_seq #(.POWER_ON_CYCLES(POWER_ON_CYCLES)) sequencer (
    .clk(din[0]),
    .pd(din[1]),
    .por_n(din[2]),
    .sa_q(din[18:3]),
    .ready(ready),
    .en(en),
    .eq_hold(eq_hold),
    .phase(phase),
    .wl_sel(wl_sel),
    .word(word)
  );

  assign dout = {9'($countones(word ^ PATTERN)), wl_sel, phase, eq_hold, en, ready};

endmodule
