`timescale 1ns / 1ps

module gibor_seq_reset_tb;

  localparam realtime PERIOD = 50ns;
  localparam int POWER_ON_CYCLES = 65536;

  logic clk;
  logic clk_run = 1'b0;
  logic por_n;
  logic pd_released, pd_held;
  logic [15:0] sa_q_released, sa_q_held;

  logic ready_released, en_released, eq_hold_released, phase_released;
  logic [15:0] wl_sel_released;
  logic [255:0] word_released;

  logic ready_held, en_held, eq_hold_held, phase_held;
  logic [15:0] wl_sel_held;
  logic [255:0] word_held;

  // one sequencer with PD driven high before POR_N rises, one with PD low
  // since power-on, which waits the shipped count
  gibor_seq released (
    .clk(clk),
    .pd(pd_released),
    .por_n(por_n),
    .sa_q(sa_q_released),
    .ready(ready_released),
    .en(en_released),
    .eq_hold(eq_hold_released),
    .phase(phase_released),
    .wl_sel(wl_sel_released),
    .word(word_released)
  );

  gibor_seq held (
    .clk(clk),
    .pd(pd_held),
    .por_n(por_n),
    .sa_q(sa_q_held),
    .ready(ready_held),
    .en(en_held),
    .eq_hold(eq_hold_held),
    .phase(phase_held),
    .wl_sel(wl_sel_held),
    .word(word_held)
  );

  initial forever begin
    wait (clk_run);
    #(PERIOD / 2);
    clk = ~clk;
  end

  // latch outputs are unknown from each rising edge until 2 ns after a
  // strobe, and outside the clock that follows it, so that a load at any
  // other time shows in WORD
  always @(posedge clk) begin
    sa_q_released = 'x;
    #2ns if (phase_released === 1'b1) sa_q_released = 16'h5a3c ^ wl_sel_released;
  end

  always @(posedge clk) begin
    sa_q_held = 'x;
    #2ns if (phase_held === 1'b1) sa_q_held = 16'hc3a5 ^ wl_sel_held;
  end

  int unknown_outputs = 0;
  bit complete = 1'b1;

  function automatic int unknown_bits(input logic [255:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i])) count++;
    return count;
  endfunction

  task automatic sample(input string name);
    int released, held;
    released = unknown_bits(ready_released, 1) + unknown_bits(en_released, 1) + unknown_bits(eq_hold_released, 1)
             + unknown_bits(phase_released, 1) + unknown_bits(wl_sel_released, 16) + unknown_bits(word_released, 256);
    held = unknown_bits(ready_held, 1) + unknown_bits(en_held, 1) + unknown_bits(eq_hold_held, 1)
         + unknown_bits(phase_held, 1) + unknown_bits(wl_sel_held, 16) + unknown_bits(word_held, 256);
    unknown_outputs += released + held;
    $display("%-40s %t  unknown: %0d with PD released, %0d with PD held low", name, $realtime, released, held);
    if (released + held != 0)
      $display("  released: ready %b en %b eq_hold %b phase %b wl_sel %h\n  held: ready %b en %b eq_hold %b phase %b wl_sel %h",
               ready_released, en_released, eq_hold_released, phase_released, wl_sel_released,
               ready_held, en_held, eq_hold_held, phase_held, wl_sel_held);
  endtask

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic require(input bit seen, input string what);
    if (!seen) begin
      complete = 1'b0;
      $display("error at %t: %s", $realtime, what);
    end
  endtask

  task automatic await_en_released(input realtime limit);
    fork begin
      fork
        wait (en_released === 1'b1);
        #(limit);
      join_any
      disable fork;
    end join
    require(en_released === 1'b1, "EN never rose with PD released");
  endtask

  task automatic await_en_held(input realtime limit);
    fork begin
      fork
        wait (en_held === 1'b1);
        #(limit);
      join_any
      disable fork;
    end join
    require(en_held === 1'b1, "EN never rose with PD held low");
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // power-up: POR_N settles low first, then CLK starts and the host drives PD
    #10ns por_n = 1'b0;
    #90ns clk = 1'b0;
    clk_run = 1'b1;
    #100ns pd_released = 1'b1;
    pd_held = 1'b0;
    #800ns por_n = 1'b1;

    #1ns sample("POR_N rise");
    clocks(3);
    #1ns sample("idle, 3 clocks after POR_N");
    clocks(20);
    #1ns sample("idle, 23 clocks after POR_N");

    // read with PD released
    @(posedge clk) #2ns pd_released = 1'b0;
    await_en_released(10 * PERIOD);
    #1ns sample("bias");
    wait (eq_hold_released === 1'b1);
    #5ns sample("equalise hold");
    @(posedge clk) #5ns sample("first strobe");
    @(negedge clk) #5ns sample("row 0 wordline");
    @(posedge clk) #5ns sample("row 0 strobe");
    @(negedge clk) #5ns sample("row 0 load");
    clocks(8);
    #5ns sample("row 8");
    fork begin
      fork
        wait (ready_released === 1'b1);
        #3us;
      join_any
      disable fork;
    end join
    require(ready_released === 1'b1, "READY never rose with PD released");
    clocks(1);
    #1ns sample("after READY");

    // power-down
    pd_released = 1'b1;
    #1ns sample("PD rise");
    clocks(100);
    #1ns sample("power-down, 100 clocks");

    // read at the end of the power-on wait with PD held low
    await_en_held(POWER_ON_CYCLES * PERIOD + 1us);
    #1ns sample("end of the power-on wait");
    clocks(12);
    #5ns sample("read after the wait");
    fork begin
      fork
        wait (ready_held === 1'b1);
        #3us;
      join_any
      disable fork;
    end join
    require(ready_held === 1'b1, "READY never rose with PD held low");
    clocks(1);
    #1ns sample("after READY, PD held low");
    pd_held = 1'b1;
    clocks(100);
    #1ns sample("power-down after the wait");

    if (!complete) $fatal(1, "the reset test did not complete its sequence");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  initial begin
    #10ms;
    $fatal(1, "timeout at %t", $realtime);
  end

endmodule
