`timescale 1ns / 1ps

module gibor_model_run;

  parameter real VDD = 1.8;
  parameter real V_BL = 0.1942;
  parameter real I_REF = 3.768e-6;
  parameter real R_ACC = 1012.5;
  parameter real MIRROR_RATIO = 0.9999;
  parameter real C_SN = 68.9e-15;
  parameter real T_LATCH = 2.40e-9;
  parameter real T_WORDLINE = 1.04e-9;
  parameter real T_STROBE = 6.07e-9;
  parameter real T_GAP = 0.95e-9;
  parameter real T_BIAS = 0.119e-6;
  parameter real V_POR = 1.374;
  parameter real T_POR = 3.10e-6;

  localparam realtime PERIOD = 50ns;
  localparam realtime RAMP = 1us;

  real vdd = 0.0;
  logic clk = 1'b0;
  logic pd = 1'b1;
  real r_cell [256];
  logic por_n, ready;
  logic [255:0] word;
  logic [255:0] expected;

  gibor_model #(
    .V_BL(V_BL), .I_REF(I_REF), .R_ACC(R_ACC), .MIRROR_RATIO(MIRROR_RATIO), .C_SN(C_SN),
    .T_LATCH(T_LATCH), .T_WORDLINE(T_WORDLINE), .T_STROBE(T_STROBE), .T_GAP(T_GAP), .T_BIAS(T_BIAS),
    .V_POR(V_POR), .T_POR(T_POR)
  ) model (
    .vdd(vdd),
    .clk(clk),
    .pd(pd),
    .r_cell(r_cell),
    .por_n(por_n),
    .ready(ready),
    .word(word)
  );

  always #(PERIOD / 2) clk = ~clk;

  // checkerboard of 5 kOhm and 500 kOhm cells, the last row at 0.8 and 1.25 times the trip
  real trip;
  initial begin
    trip = model.read_trip(PERIOD / 2 * 1e-9);
    for (int i = 0; i < 256; i++) begin
      expected[i] = ((i / 16) + (i % 16)) % 2 == 0;
      if (i / 16 == 15) r_cell[i] = expected[i] ? 0.8 * trip : 1.25 * trip;
      else              r_cell[i] = expected[i] ? 5e3 : 500e3;
    end
  end

  // supply ramp of 1 us
  realtime t_good = 0;
  initial begin
    for (int step = 1; step <= 100; step++) begin
      #(RAMP / 100);
      vdd = VDD * step / 100.0;
      if (t_good == 0 && vdd >= 1.62) t_good = $realtime;
    end
  end

  realtime t_por, t_pd, t_ready;
  int errors, unknown;
  initial begin
    wait (por_n);
    t_por = $realtime;
    #1us;
    @(posedge clk) #2ns pd = 1'b0;
    t_pd = $realtime;
    fork
      wait (ready);
      #10us;
    join_any
    t_ready = $realtime;
    #1ns;
    errors = 0;
    unknown = 0;
    for (int i = 0; i < 256; i++) begin
      if (word[i] !== expected[i]) errors++;
      if (word[i] === 1'bx) unknown++;
    end
    if (!ready) $display("error: no READY within 10 us");
    $display("trip_kohm = %0.4f", trip / 1e3);
    $display("bit_errors = %0d", errors);
    $display("unknown_bits = %0d", unknown);
    $display("t_wake_us = %0.4f", (t_ready - t_pd) / 1us);
    $display("por_pulse_us = %0.4f", (t_por - t_good) / 1us);
    $finish;
  end

endmodule
