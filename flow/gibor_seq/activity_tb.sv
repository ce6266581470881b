`timescale 1ns / 1ps

module activity_tb;

  localparam realtime PERIOD = 50ns;
  localparam int IDLE_CYCLES = 400;
  localparam int READ_LIMIT = 100;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic por_n = 1'b0;
  logic [15:0] sa_q = '0;
  logic ready, en, eq_hold, phase;
  logic [15:0] wl_sel;
  logic [255:0] word;

  logic [255:0] cells = 256'h0f1e2d3c4b5a69788796a5b4c3d2e1f0_5a5a3c3cf00f0ff0a5c3e1d2b4968778;
  logic [15:0] selected;
  string window;
  int cycles;

  gibor_seq dut (
    .clk(clk),
    .pd(pd),
    .por_n(por_n),
    .sa_q(sa_q),
    .ready(ready),
    .en(en),
    .eq_hold(eq_hold),
    .phase(phase),
    .wl_sel(wl_sel),
    .word(word)
  );

  always #(PERIOD / 2) clk = ~clk;

  // sense latches resolve the selected row as the strobe rises and hold it
  always_comb begin
    selected = '0;
    for (int r = 0; r < 16; r++)
      if (wl_sel[r]) selected |= cells[16*r +: 16];
  end

  always @(posedge phase) sa_q <= #2ns selected;

  task automatic fail(input string what);
    $display("activity: error: %s", what);
    $fatal(1);
  endtask

  task automatic open_window();
    $dumpfile({window, ".vcd"});
    $dumpvars(0, dut);
  endtask

  initial begin
    if (!$value$plusargs("window=%s", window) || (window != "read" && window != "idle"))
      fail("give +window=read or +window=idle");

    // power-on reset, then PD high to end the power-on wait
    repeat (10) @(negedge clk);
    if (ready !== 1'b0 || en !== 1'b0) fail("outputs not reset during POR");
    por_n = 1'b1;
    repeat (10) @(negedge clk);
    if (en !== 1'b0) fail("read started with PD high");

    // read window from PD falling to READY
    if (window == "read") open_window();
    #1ns pd = 1'b0;
    cycles = 0;
    while (ready !== 1'b1 && cycles < READ_LIMIT) begin
      @(negedge clk);
      cycles++;
    end
    if (ready !== 1'b1) fail("no READY after PD fell");
    if (word !== cells) fail($sformatf("word %h after the read", word));
    $display("activity: read of %0d cycles", cycles);
    if (window == "read") begin
      #1ps $finish;
    end

    // idle window with CLK running
    repeat (10) @(negedge clk);
    open_window();
    repeat (IDLE_CYCLES) @(negedge clk);
    if (ready !== 1'b1 || en !== 1'b0 || word !== cells) fail("outputs moved while idle");
    $display("activity: idle of %0d cycles", IDLE_CYCLES);
    #1ps $finish;
  end

endmodule
