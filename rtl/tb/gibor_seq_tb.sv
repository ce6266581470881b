`timescale 1ns / 1ps

module gibor_seq_tb;

  localparam int POWER_ON_CYCLES = 65536;
  localparam int BIAS_CYCLES = 12;
  localparam int READ_CYCLES = BIAS_CYCLES + 33;
  localparam realtime PERIOD = 50ns;
  localparam realtime WAKE_LIMIT = 3us;

  logic clk = 1'b0;
  logic clk_run = 1'b0;
  logic pd;
  logic por_n;
  logic [15:0] sa_q;
  logic ready, en, sae, eq;
  logic [15:0] wl_sel;
  logic [255:0] word;

  logic [255:0] cells;
  logic [255:0] previous;
  logic [15:0] selected, sensed;
  int failures = 0;
  int loads [16];
  int seq_edges = 0;
  int eq_pulses = 0;
  realtime clk_rise = 0;
  realtime clk_fall = 0;
  realtime eq_rise = 0;
  realtime eq_fall = 0;
  realtime wl_rise = 0;
  realtime sae_rise = 0;
  realtime en_rise = 0;

  gibor_seq #(.POWER_ON_CYCLES(POWER_ON_CYCLES)) dut (
    .clk(clk),
    .pd(pd),
    .por_n(por_n),
    .sa_q(sa_q),
    .ready(ready),
    .en(en),
    .sae(sae),
    .eq(eq),
    .wl_sel(wl_sel),
    .word(word)
  );

  // stoppable clock
  initial forever begin
    wait (clk_run);
    #(PERIOD / 2);
    if (clk_run) clk = ~clk;
  end

  // array and sense amplifiers
  // the latches resolve the row selected as SAE rises and give the inverse of
  // the present selection while SAE is low, so a load at any other time than
  // the SAE window stores a wrong word
  always_comb begin
    selected = '0;
    for (int r = 0; r < 16; r++)
      if (wl_sel[r]) selected |= cells[16*r +: 16];
  end

  always @(posedge sae) sensed = selected;

  assign #2 sa_q = sae ? sensed : ~selected;

  task automatic check(input bit good, input string what);
    if (!good) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic await_ready(input realtime limit, output realtime seen);
    realtime start;
    start = $realtime;
    fork
      wait (ready);
      #(limit);
    join_any
    disable fork;
    seen = $realtime - start;
  endtask

  function automatic logic [255:0] pattern(input int seed);
    logic [255:0] value;
    int state;
    state = seed;
    for (int i = 0; i < 8; i++) value[32*i +: 32] = $urandom(state);
    return value;
  endfunction

  // invariants
  function automatic bit after(input realtime from, input real cycles);
    return $realtime - from > (cycles - 0.1) * PERIOD && $realtime - from < (cycles + 0.1) * PERIOD;
  endfunction

  function automatic bit aborted();
    return pd !== 1'b0 || por_n !== 1'b1;
  endfunction

  always @(posedge clk) clk_rise = $realtime;
  always @(negedge clk) clk_fall = $realtime;

  always @(wl_sel)
    check($onehot0(wl_sel), $sformatf("wl_sel %h is not one-hot", wl_sel));

  always @(eq, wl_sel)
    check(!(eq && wl_sel != '0), $sformatf("EQ high with wl_sel %h", wl_sel));

  always @(posedge eq) begin
    eq_pulses++;
    eq_rise = $realtime;
    check(clk && $realtime - clk_rise < 1ns, "EQ rose away from a rising clock edge");
  end

  always @(negedge eq) begin
    eq_fall = $realtime;
    if (!aborted()) check(after(eq_rise, 0.5), "EQ pulse not half a period");
  end

  always @(posedge sae) begin
    sae_rise = $realtime;
    check($onehot(wl_sel) && after(wl_rise, 0.5), "SAE rose without a settled wordline");
  end

  always @(posedge en) begin
    en_rise = $realtime;
    eq_pulses = 0;
  end

  always @(posedge wl_sel[0])
    check(after(en_rise, BIAS_CYCLES + 0.5), "first wordline not BIAS_CYCLES and a half after EN");

  always @(posedge ready) begin
    check(word === cells, "READY rose with a wrong word");
    check(after(en_rise, READ_CYCLES), "READY not READ_CYCLES after EN");
    check(eq_pulses == 16, $sformatf("EQ pulsed %0d times in a read", eq_pulses));
    #1 check(!en, "EN still high after READY rose");
  end

  always @(posedge pd)
    #1 check(!eq && !sae && wl_sel == '0, "EQ, SAE or a wordline high after PD rose");

  for (genvar r = 0; r < 16; r++) begin : wordline
    always @(posedge wl_sel[r]) begin
      wl_rise = $realtime;
      check(!clk && $realtime - clk_fall < 1ns && $realtime - eq_fall < 1ns,
            $sformatf("wordline %0d rose away from the falling edge that ends EQ", r));
      check(!sae, $sformatf("wordline %0d rose with SAE high", r));
    end

    always @(negedge wl_sel[r])
      if (!aborted()) check(after(sae_rise, 0.5), $sformatf("wordline %0d fell away from SAE", r));
  end

  always @(posedge dut.seq_clk) seq_edges++;

  // row gates, judged by SAE held over the low clock phase and the wordline
  // that was high as SAE rose
  logic held_sae;
  logic [15:0] sensed_wl_sel;

  always @(negedge clk) held_sae = sae;
  always @(posedge sae) sensed_wl_sel = wl_sel;

  for (genvar r = 0; r < 16; r++) begin : watch
    always @(posedge dut.shadow[r].load_clk) begin
      loads[r]++;
      check(held_sae && sensed_wl_sel == 16'd1 << r, $sformatf("row %0d loaded outside its SAE window", r));
    end
  end

  function automatic bit each_row_once();
    for (int r = 0; r < 16; r++)
      if (loads[r] != 1) return 1'b0;
    return 1'b1;
  endfunction

  task automatic clear_loads();
    for (int r = 0; r < 16; r++) loads[r] = 0;
  endtask

  task automatic full_read(input string name);
    realtime wake;
    clear_loads();
    pd = 1'b0;
    await_ready(WAKE_LIMIT, wake);
    #1ns;
    check(ready, $sformatf("%s: no READY within %0t", name, WAKE_LIMIT));
    check(word === cells, $sformatf("%s: word %h", name, word));
    check(each_row_once(), $sformatf("%s: a row gate did not open exactly once", name));
    $display("%s: READY %0.0f ns after PD fell", name, wake);
  endtask

  // a new read of pattern seed, which the caller then aborts
  task automatic start_read(input int seed);
    pd = 1'b1;
    clocks(10);
    previous = word;
    cells = pattern(seed);
    clear_loads();
    pd = 1'b0;
  endtask

  // after an abort with CLK stopped, nothing moves until PD falls again
  task automatic hold_after_abort(input string name);
    previous = word;
    #10us;
    check(!eq && word === previous && !ready, {"EQ, WORD or READY changed ", name});
    clk_run = 1'b1;
    seq_edges = 0;
    clocks(100);
    check(seq_edges == 0 && !en && !ready && word === previous,
          {"sequencer ran in power-down ", name});
  endtask

  realtime wake, por_rise;
  int edges;

  // drive the resets as events so that the asynchronous clears fire at time 0
  initial begin
    $timeformat(-9, 0, " ns", 0);
    pd = 1'b1;
    por_n = 1'b0;
    clear_loads();

    // power-on wait, PD low since POR
    cells = 256'haaaa5555aaaa5555aaaa5555aaaa5555aaaa5555aaaa5555aaaa5555aaaa5555;
    clk_run = 1'b1;
    #200ns pd = 1'b0;
    #300ns;
    check(!ready && !en && word === '0, "outputs not reset during POR");
    por_n = 1'b1;
    por_rise = $realtime;
    fork
      wait (en);
      clocks(POWER_ON_CYCLES + 20);
    join_any
    disable fork;
    edges = int'(($realtime - por_rise) / PERIOD);
    check(en && edges >= POWER_ON_CYCLES && edges <= POWER_ON_CYCLES + 6,
          $sformatf("power-on read started after %0d clocks", edges));
    await_ready(WAKE_LIMIT, wake);
    check(ready && word === cells, "power-on read failed");
    $display("power-on wait: EN after %0d clocks, READY %0.0f ns later", edges, wake);

    // sequencer clock gated when idle
    seq_edges = 0;
    clocks(200);
    check(seq_edges == 0, $sformatf("sequencer clock ran %0d edges when idle", seq_edges));

    // POR clears READY and the word
    #7ns por_n = 1'b0;
    #1ns check(!ready && word === '0 && !en, "POR did not clear READY and the word");

    // PD released during the power-on wait
    cells = pattern(1);
    #500ns por_n = 1'b1;
    clocks(1000);
    check(!en, "read started early in the power-on wait");
    pd = 1'b1;
    clocks(20);
    check(!en && !ready, "read started while PD was high");
    full_read("release during the wait");
    clocks(POWER_ON_CYCLES + 10);
    check(ready && !en, "second read at the end of the power-on wait");

    // PD high and CLK stopped for a long time after POR
    por_n = 1'b0;
    pd = 1'b1;
    @(negedge clk) clk_run = 1'b0;
    cells = pattern(2);
    #1us por_n = 1'b1;
    #10ms;
    check(!ready && !en, "read started with CLK stopped");
    clk_run = 1'b1;
    #20ns full_read("wake-up after a long stop");

    // WORD and READY hold in power-down
    previous = word;
    pd = 1'b1;
    cells = ~cells;
    seq_edges = 0;
    clocks(200);
    check(word === previous && ready, "WORD or READY changed in power-down");
    check(seq_edges == 0, "sequencer clock ran in power-down");

    // ordinary wake-up, READY falls as the read starts
    #7ns pd = 1'b0;
    wait (en);
    check(!ready, "READY still high after a new read started");
    pd = 1'b1;
    #1ns check(!en, "EN stayed high after PD rose");
    clocks(10);
    full_read("wake-up after power-down");

    // PD aborts a read in row 5 with SAE high and CLK stopped
    start_read(3);
    wait (sae && wl_sel[5]);
    @(negedge clk) #5ns;
    pd = 1'b1;
    clk_run = 1'b0;
    #1ns;
    check(!en && !sae && !eq && wl_sel == '0, "PD did not stop the read without a clock");
    check(!ready, "READY after an aborted read");
    check(word[0 +: 80] === cells[0 +: 80] && word[80 +: 176] === previous[80 +: 176],
          "aborted read left the wrong rows");
    hold_after_abort("after an abort");
    full_read("read after an abort");

    // PD aborts a read in the EQ pulse of row 9 with CLK stopped high
    start_read(4);
    repeat (10) @(posedge eq);
    #5ns;
    pd = 1'b1;
    clk_run = 1'b0;
    #1ns;
    check(clk && !en && !sae && !eq && wl_sel == '0, "PD did not stop the read with CLK high");
    check(!ready, "READY after a read aborted with CLK high");
    check(word[0 +: 144] === cells[0 +: 144] && word[144 +: 112] === previous[144 +: 112],
          "read aborted with CLK high left the wrong rows");
    check(clk, "CLK not held high after the abort");
    hold_after_abort("after an abort with CLK high");
    full_read("read after an abort with CLK high");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #100ms;
    $display("timeout at %0t ns", $time);
    $fatal(1);
  end

endmodule
