`timescale 1ns / 1ps

module gibor_seq_harness #(
  parameter real V_POR = 1.37,
  parameter real T_LATCH = 2.54e-9
);

  localparam int POWER_ON_CYCLES = 65536;
  localparam int BIAS_CYCLES = 7;
  localparam int STROBES = 17;
  localparam int READ_CYCLES = BIAS_CYCLES + STROBES;
  localparam realtime PERIOD = 50ns;
  localparam realtime WAKE_LIMIT = 3us;
  localparam realtime EDGE = 0.1ns;
  localparam real V_MIN = 1.62;
  localparam real V_HIGH = 1.8;

  // offsets from the rising edge of a strobe
  localparam realtime IN_STROBE = 5ns;
  localparam realtime IN_EQUALISE = 18ns;
  localparam realtime AFTER_LOAD = 27ns;
  localparam realtime IN_INTEGRATE = 40ns;

  real vdd = 0.0;
  logic clk = 1'b0;
  logic clk_run = 1'b0;
  logic pd = 1'b1;
  real r_cell [256];
  logic por_n, ready;
  logic [255:0] word;

  gibor_model #(.V_POR(V_POR), .T_LATCH(T_LATCH)) model (
    .vdd(vdd),
    .clk(clk),
    .pd(pd),
    .r_cell(r_cell),
    .por_n(por_n),
    .ready(ready),
    .word(word)
  );

  logic en, eq_hold, phase;
  logic [15:0] wl_sel;
  logic sae, eq;
  logic [15:0] wl;

  assign en = model.en;
  assign eq_hold = model.eq_hold;
  assign phase = model.phase;
  assign wl_sel = model.wl_sel;
  assign sae = model.sae;
  assign eq = model.eq;
  assign wl = model.wl;

  realtime t_strobe, t_gap;
  assign t_strobe = model.T_STROBE * 1s;
  assign t_gap = model.T_GAP * 1s;

  string case_name = "start";
  int failures = 0;
  real trip;
  logic [255:0] expected;
  logic [255:0] previous;
  int loads [16];
  realtime load_time [16];
  realtime select_rise [16];
  int seq_edges = 0;
  int strobes = 0;
  int holds = 0;
  realtime clk_rise = 0;
  realtime clk_fall = 0;
  realtime phase_rise = 0;
  realtime phase_fall = 0;
  realtime hold_rise = 0;
  realtime hold_fall = 0;
  realtime wl_rise = 0;
  realtime wl_fall = 0;
  realtime sae_rise = 0;
  realtime en_rise = 0;
  realtime por_rise = 0;
  realtime por_fall = 0;
  realtime enable_fall = 0;
  logic [15:0] strobed_wl;
  logic wl_on;

  assign wl_on = wl != '0;

  // stoppable clock
  initial forever begin
    wait (clk_run);
    #(PERIOD / 2);
    if (clk_run) clk = ~clk;
  end

  task automatic check(input bit good, input string what);
    if (!good) begin
      failures++;
      $display("FAIL at %t: %s: %s", $realtime, case_name, what);
    end
  endtask

  function automatic bit after(input realtime from, input real cycles);
    return $realtime - from > (cycles - 0.1) * PERIOD && $realtime - from < (cycles + 0.1) * PERIOD;
  endfunction

  function automatic bit near(input realtime from, input realtime delay);
    return $realtime - from > delay - EDGE && $realtime - from < delay + EDGE;
  endfunction

  function automatic bit at_rise();
    return clk === 1'b1 && $realtime - clk_rise < EDGE;
  endfunction

  function automatic bit at_fall();
    return clk === 1'b0 && $realtime - clk_fall < EDGE;
  endfunction

  function automatic bit aborted();
    return pd !== 1'b0 || por_n !== 1'b1;
  endfunction

  function automatic int unknown_bits(input logic [255:0] value);
    int count = 0;
    for (int i = 0; i < 256; i++)
      if ($isunknown(value[i])) count++;
    return count;
  endfunction

  initial
    check(model.sequencer.POWER_ON_CYCLES == POWER_ON_CYCLES && model.sequencer.BIAS_CYCLES == BIAS_CYCLES,
          "the model does not run the shipped POWER_ON_CYCLES and BIAS_CYCLES");

  // invariants
  always @(posedge clk) clk_rise = $realtime;
  always @(negedge clk) clk_fall = $realtime;

  always @(posedge por_n) por_rise = $realtime;

  always @(negedge por_n) begin
    por_fall = $realtime;
    #1ns check(!ready && !en && !phase && !eq_hold && wl_sel == '0 && word === '0,
               "POR_N fell and READY, WORD or the read state stayed");
  end

  always @(posedge en) begin
    en_rise = $realtime;
    strobes = 0;
    holds = 0;
    check(at_rise(), "EN rose away from a rising clock edge");
    check(pd === 1'b0 && por_n === 1'b1, "EN rose in power-down or reset");
    check(vdd >= V_MIN, $sformatf("EN rose with VDD at %0.3f V", vdd));
    #1ns check(!ready, "READY still high after a new read started");
  end

  always @(negedge en)
    if (!aborted()) #1ns check(ready, "EN fell without READY");

  always @(model.sa_q)
    check(en || model.sa_q == '0, "latch outputs not low with EN low");

  // equalise hold through the last bias clock
  always @(posedge eq_hold) begin
    hold_rise = $realtime;
    holds++;
    check(at_rise(), "eq_hold rose away from a rising clock edge");
    check(en && after(en_rise, BIAS_CYCLES - 1), "eq_hold not BIAS_CYCLES - 1 clocks after EN");
    check(strobes == 0, "eq_hold rose after the first strobe");
    #1ns check(eq, "EQ low with eq_hold high");
  end

  always @(negedge eq_hold) begin
    hold_fall = $realtime;
    if (!aborted()) begin
      check(near(hold_rise, PERIOD), "eq_hold not high for one period");
      #1ns check(phase && strobes == 1 && near(phase_rise, 1ns), "eq_hold fell away from the first strobe");
    end
  end

  // strobe phase
  always @(posedge phase) begin
    strobes++;
    check(at_rise(), "phase rose away from a rising clock edge");
    check(en, "phase rose with EN low");
    if (strobes == 1)
      check(after(en_rise, BIAS_CYCLES), "first strobe not BIAS_CYCLES clocks after EN");
    else
      check(near(phase_rise, PERIOD), "strobes not one period apart");
    phase_rise = $realtime;
  end

  always @(negedge phase) begin
    phase_fall = $realtime;
    if (!aborted()) check(at_fall() && near(phase_rise, PERIOD / 2), "phase not the high clock phase");
  end

  // sense timing of the model
  always @(posedge sae) begin
    sae_rise = $realtime;
    strobed_wl = wl;
    check(phase && at_rise(), "SAE rose away from the phase");
    if (strobes == 1)
      check(wl == '0, $sformatf("wordlines %h on at the first strobe", wl));
    else
      check($onehot(wl) && near(wl_rise, PERIOD / 2 - t_gap),
            $sformatf("SAE rose without a wordline on for the low phase (%h)", wl));
  end

  always @(negedge sae)
    if (!aborted()) check(near(sae_rise, t_strobe + t_gap) && model.eq_phase, "SAE did not end as EQ began");

  always @(negedge model.wl_enable) begin
    enable_fall = $realtime;
    check(near(sae_rise, t_strobe) && sae, "wordline enable fell away from T_STROBE into the strobe");
  end

  always @(posedge model.eq_phase) begin
    check(wl == '0 && near(enable_fall, t_gap), "EQ rose with a wordline on or not T_GAP after the enable fell");
    check(phase, "EQ rose after the phase");
  end

  always @(negedge model.eq_phase)
    if (!aborted()) check(near(phase_fall, t_gap), "EQ did not end T_GAP after the phase");

  always @(wl)
    check($onehot0(wl), $sformatf("wordlines %h on together", wl));

  always @(posedge wl_on) begin
    wl_rise = $realtime;
    check(!model.eq_phase && !eq_hold, "a wordline rose with EQ high");
    check(near(phase_fall, t_gap), "a wordline rose away from the end of EQ");
  end

  always @(negedge wl_on) begin
    wl_fall = $realtime;
    if (!aborted()) check(near(sae_rise, t_strobe) && sae, "a wordline fell away from T_STROBE into the strobe");
  end

  always @(posedge ready) begin
    check(word === expected, $sformatf("READY rose with word %h, cells give %h", word, expected));
    check(after(en_rise, READ_CYCLES), "READY not READ_CYCLES after EN");
    check(strobes == STROBES && holds == 1,
          $sformatf("%0d strobes and %0d equalise holds in a read", strobes, holds));
    #1ns check(!en, "EN still high after READY rose");
  end

  always @(posedge pd) begin
    #1ns check(!en && !phase && !eq_hold && wl_sel == '0 && !sae && wl == '0,
               "EN, phase, eq_hold, SAE or a wordline high 1 ns after PD rose");
    #(t_gap) check(!eq, "EQ high T_GAP after PD rose");
  end

  // wordline selects, and the load of each row half a period after the
  // strobe that decided it
  for (genvar r = 0; r < 16; r++) begin : wordline
    always @(posedge wl_sel[r]) begin
      select_rise[r] = $realtime;
      check(at_fall() && $realtime - phase_fall < EDGE,
            $sformatf("select %0d rose away from the falling edge that ends the phase", r));
      check(en && after(en_rise, BIAS_CYCLES + r + 0.5), $sformatf("select %0d not in its own clock", r));
      check(eq && wl == '0, $sformatf("select %0d rose outside EQ", r));
    end

    always @(negedge wl_sel[r])
      if (!aborted()) check(at_fall() && near(select_rise[r], PERIOD), $sformatf("select %0d not one period", r));
  end

  always @(posedge model.sequencer.seq_clk) seq_edges++;

  for (genvar r = 0; r < 16; r++) begin : watch
    always @(posedge model.sequencer.shadow[r].load_clk) begin
      loads[r]++;
      load_time[r] = $realtime;
      check(at_fall() && near(sae_rise, PERIOD / 2), $sformatf("row %0d loaded away from the falling edge after its strobe", r));
      check(strobed_wl == 16'd1 << r, $sformatf("row %0d loaded after the strobe of wordlines %h", r, strobed_wl));
      check(model.sa_q === expected[16*r +: 16],
            $sformatf("row %0d loaded latch outputs %h, cells give %h", r, model.sa_q, expected[16*r +: 16]));
      #1ns;
      if (!aborted())
        check(word[16*r +: 16] === expected[16*r +: 16],
              $sformatf("row %0d loaded %h, cells give %h", r, word[16*r +: 16], expected[16*r +: 16]));
    end

    always @(word[16*r +: 16])
      check($realtime == load_time[r] || $realtime == por_fall,
            $sformatf("row %0d of WORD changed without its load or a POR", r));
  end

  function automatic bit each_row_once();
    for (int r = 0; r < 16; r++)
      if (loads[r] != 1) return 1'b0;
    return 1'b1;
  endfunction

  task automatic clear_loads();
    for (int r = 0; r < 16; r++) loads[r] = 0;
  endtask

  // cells
  function automatic real cell_value(input logic programmed, input int choice);
    case (choice % 5)
      0: return programmed ? 150.0 : 1.2 * trip;
      1: return programmed ? 5e3 : 70e3;
      2: return programmed ? 20e3 : 150e3;
      3: return programmed ? 35e3 : 500e3;
      default: return programmed ? 0.85 * trip : 1e9;
    endcase
  endfunction

  // every kilohm value appears in each row and column, and the expected word
  // is taken from the resistances against the trip for a low phase of
  // integration, never from the bits
  // a latch slower than the strobe leaves every bit unknown
  task automatic set_cells(input logic [255:0] bits, input int mix);
    trip = model.read_trip(PERIOD / 2 * 1e-9);
    for (int i = 0; i < 256; i++) begin
      r_cell[i] = cell_value(bits[i], 3 * i + i / 16 + mix);
      expected[i] = T_LATCH >= model.T_STROBE ? 1'bx : r_cell[i] < trip;
      if (r_cell[i] > 0.9 * trip && r_cell[i] < 1.1 * trip)
        check(0, $sformatf("cell %0d at %0.0f Ohm lies within 10 %% of the trip", i, r_cell[i]));
    end
  endtask

  // supply
  task automatic ramp(input real target, input realtime duration);
    real start;
    int steps;
    start = vdd;
    steps = duration >= 10us ? int'(duration / 1us) : 10;
    for (int step = 1; step <= steps; step++) begin
      #(duration / steps);
      vdd = step == steps ? target : start + (target - start) * step / steps;
    end
  endtask

  // bounded waits, READY by its rising edge because it stays high in power-down
  task automatic await_ready(input realtime limit, output realtime seen);
    realtime start;
    start = $realtime;
    fork begin
      fork
        @(posedge ready);
        #(limit);
      join_any
      disable fork;
    end join
    seen = $realtime - start;
  endtask

  task automatic await_en(input realtime limit);
    fork begin
      fork
        wait (en === 1'b1);
        #(limit);
      join_any
      disable fork;
    end join
  endtask

  task automatic await_por(input realtime limit);
    fork begin
      fork
        wait (por_n === 1'b1);
        #(limit);
      join_any
      disable fork;
    end join
  endtask

  // strobe -1 stands for the equalise hold before the first strobe
  task automatic await_strobe(input int strobe);
    fork begin
      fork
        begin
          wait (en === 1'b1);
          if (strobe < 0) @(posedge eq_hold);
          else repeat (strobe + 1) @(posedge phase);
        end
        #((READ_CYCLES + 4) * PERIOD);
      join_any
      disable fork;
    end join
  endtask

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic stop_clock();
    if (clk_run) @(negedge clk) clk_run = 1'b0;
  endtask

  function automatic string ready_text();
    if (ready !== 1'b1) return "no READY";
    return "READY";
  endfunction

  // a negative wake time stands for no READY within the limit
  function automatic string wake_text(input realtime wake);
    if (wake < 0) return "no READY";
    return $sformatf("READY %0.0f ns after PD fell", wake);
  endfunction

  // PD falls 2 ns after a rising edge, the longest path through the synchroniser
  task automatic full_read(output realtime wake);
    clear_loads();
    @(posedge clk) #2ns pd = 1'b0;
    await_ready(WAKE_LIMIT, wake);
    #1ns;
    check(ready, $sformatf("no READY within %t of PD falling", WAKE_LIMIT));
    check(word === expected, $sformatf("word %h, cells give %h", word, expected));
    check(each_row_once(), "a row gate did not open exactly once");
    if (ready !== 1'b1) wake = -1;
  endtask

  task automatic power_down_then_read(input logic [255:0] bits, input int mix, output realtime wake);
    pd = 1'b1;
    previous = word;
    set_cells(bits, mix);
    seq_edges = 0;
    clocks(20);
    check(word === previous && ready === 1'b1 && seq_edges == 0,
          "WORD or READY changed or the sequencer clock ran in power-down");
    full_read(wake);
  endtask

  // cases

  task automatic power_on_ramp(input string name, input real target, input realtime duration,
                               input logic [255:0] bits, output string detail);
    realtime start, wake;
    real v_por, v_en;
    int edges;
    case_name = name;
    start = $realtime;
    pd = 1'b0;
    clk_run = 1'b1;
    set_cells(bits, 0);
    clear_loads();
    fork
      ramp(target, duration);
      begin
        await_por(duration + 1ms);
        v_por = vdd;
        check(por_n === 1'b1, "POR_N did not rise");
        check(!en && !ready && word === '0, "outputs not reset as POR_N rose");
        await_en(POWER_ON_CYCLES * PERIOD + 1us);
        v_en = vdd;
        edges = int'(($realtime - por_rise) / PERIOD);
        check(en && edges >= POWER_ON_CYCLES && edges <= POWER_ON_CYCLES + 6,
              $sformatf("read started %0d clocks after POR_N rose", edges));
        await_ready(WAKE_LIMIT, wake);
        #1ns;
        check(ready && word === expected && each_row_once(), $sformatf("power-on read gave %h", word));
      end
    join
    detail = $sformatf("POR_N %0.3f ms into the ramp with VDD at %0.3f V, EN %0d clocks later with VDD at %0.3f V, %s, %0d unknown bits",
                       (por_rise - start) / 1ms, v_por, edges, v_en, ready_text(), unknown_bits(word));
  endtask

  task automatic idle_gating(input string name, output string detail);
    case_name = name;
    seq_edges = 0;
    clocks(200);
    check(seq_edges == 0 && ready, $sformatf("sequencer clock ran %0d edges when idle", seq_edges));
    detail = $sformatf("%0d sequencer edges in 200 clocks", seq_edges);
  endtask

  task automatic pattern_read(input string name, input logic [255:0] bits, input int mix, output string detail);
    realtime wake;
    case_name = name;
    power_down_then_read(bits, mix, wake);
    detail = $sformatf("%s, trip %0.1f kOhm", wake_text(wake), trip / 1e3);
  endtask

  // The new cells are the inverse of the word, so that every bit of an
  // unloaded row tells old from new. Strobe k decides row k - 1, which loads
  // half a period later.
  task automatic abort(input string name, input int strobe, input realtime offset, input bit stop,
                       output string detail);
    realtime wake;
    logic [255:0] aborted_word;
    int loaded;
    case_name = name;
    pd = 1'b1;
    clocks(10);
    previous = word;
    set_cells(~previous, strobe + 4);
    clear_loads();
    @(posedge clk) #2ns pd = 1'b0;
    await_strobe(strobe);
    #(offset);
    pd = 1'b1;
    if (stop) clk_run = 1'b0;
    #(t_gap + 1ns);
    aborted_word = word;
    loaded = strobe < 0 ? 0 : offset < PERIOD / 2 ? strobe - 1 : strobe;
    if (loaded < 0) loaded = 0;
    check(!en && !phase && !eq_hold && !sae && !eq && wl_sel == '0, "PD did not stop the read at once");
    check(!ready, "READY high after an aborted read");
    if (stop) check(clk === (offset < PERIOD / 2), "CLK not stopped at the intended level");
    for (int r = 0; r < 16; r++) begin
      check(word[16*r +: 16] === (r < loaded ? expected[16*r +: 16] : previous[16*r +: 16]),
            $sformatf("row %0d holds %h after the abort", r, word[16*r +: 16]));
      check(loads[r] == (r < loaded), $sformatf("row %0d loaded %0d times before the abort", r, loads[r]));
    end

    if (stop) begin
      #10us;
      check(!phase && !eq && !en && !ready && word === aborted_word,
            "phase, EQ, EN, READY or WORD moved with CLK stopped");
      clk_run = 1'b1;
    end
    seq_edges = 0;
    clocks(100);
    check(seq_edges == 0 && !en && !ready && word === aborted_word, "sequencer ran in power-down after the abort");

    full_read(wake);
    detail = $sformatf("%0d rows loaded before the abort, %s", loaded, wake_text(wake));
  endtask

  task automatic pd_pulse(input string name, input int row, input realtime width, output string detail);
    realtime old_finish, pulse_end, wake;
    case_name = name;
    pd = 1'b1;
    clocks(10);
    previous = word;
    set_cells(~previous, 7);
    @(posedge clk) #2ns pd = 1'b0;
    await_en(10 * PERIOD);
    old_finish = en_rise + READ_CYCLES * PERIOD;
    await_strobe(row);
    #(IN_INTEGRATE);
    pd = 1'b1;
    #(width);
    pd = 1'b0;
    pulse_end = $realtime;
    check(!en && !ready && wl_sel == '0, "the PD pulse did not stop the read");
    clear_loads();
    await_ready(WAKE_LIMIT, wake);
    #1ns;
    check(ready, "no READY after the PD pulse");
    check(pulse_end + wake > old_finish + PERIOD, "READY rose at the end of the aborted read");
    check(en_rise > pulse_end, "no new read after the PD pulse");
    check(word === expected && each_row_once(), $sformatf("read after the PD pulse gave %h", word));
    if (ready === 1'b1)
      detail = $sformatf("READY %0.0f ns after the pulse, %0.0f ns after the aborted read would have ended",
                         wake, pulse_end + wake - old_finish);
    else
      detail = "no READY";
  endtask

  // a dip to 0.7 V for 10 us with 1 us edges, PD left low
  task automatic dip(input string name, output string detail);
    realtime low;
    case_name = name;
    check(ready === 1'b1 && word !== '0, "no word to clear before the dip");
    ramp(0.7, 1us);
    #1ns;
    check(por_n === 1'b0, "POR_N stayed high in the dip");
    check(!ready && word === '0 && !en, "the dip did not clear READY and WORD");
    #10us;
    ramp(V_HIGH, 1us);
    await_por(10us);
    check(por_n === 1'b1 && !ready && word === '0, "POR_N not back, or READY or WORD set, after the dip");
    low = por_rise - por_fall;
    detail = $sformatf("POR_N low for %0.2f us", low / 1us);
  endtask

  task automatic full_wait(input string name, input logic [255:0] bits, output string detail);
    realtime wake;
    int edges;
    case_name = name;
    check(pd === 1'b0 && por_n === 1'b1 && !en, "not in the power-on wait with PD low");
    set_cells(bits, 4);
    clear_loads();
    await_en(POWER_ON_CYCLES * PERIOD + 1us);
    edges = int'(($realtime - por_rise) / PERIOD);
    check(en && edges >= POWER_ON_CYCLES && edges <= POWER_ON_CYCLES + 6,
          $sformatf("read started %0d clocks after POR_N rose", edges));
    await_ready(WAKE_LIMIT, wake);
    #1ns;
    check(ready && word === expected && each_row_once(), $sformatf("read after the wait gave %h", word));
    detail = $sformatf("EN %0d clocks after POR_N rose, %s", edges, ready_text());
  endtask

  // PD high at some time in the wait ends it, and no second read follows
  task automatic release_in_wait(input string name, input logic [255:0] bits, output string detail);
    string ignored;
    realtime wake;
    dip(name, ignored);
    set_cells(bits, 1);
    clocks(1000);
    check(!en, "read started early in the power-on wait");
    pd = 1'b1;
    clocks(20);
    check(!en && !ready, "read started while PD was high");
    full_read(wake);
    seq_edges = 0;
    clocks(POWER_ON_CYCLES + 10);
    check(ready && !en && seq_edges == 0, "a second read at the end of the power-on wait");
    detail = wake_text(wake);
  endtask

  // power off, then on with PD high, PD released 10 us after POR_N
  task automatic release_after_por(input string name, input logic [255:0] bits, output string detail);
    realtime wake;
    case_name = name;
    pd = 1'b1;
    ramp(0.0, 10us);
    #1ns check(por_n === 1'b0 && !ready && word === '0, "power-off left POR_N, READY or WORD");
    #50us;
    set_cells(bits, 2);
    fork
      ramp(V_HIGH, 20us);
      begin
        await_por(100us);
        check(por_n === 1'b1 && !en && !ready, "POR_N did not rise, or a read started with PD high");
        #10us;
        full_read(wake);
      end
    join
    detail = wake_text(wake);
  endtask

  task automatic wake_after_stop(input string name, input logic [255:0] bits, input realtime stopped,
                                 output string detail);
    realtime wake;
    case_name = name;
    pd = 1'b1;
    stop_clock();
    ramp(0.0, 10us);
    #50us;
    set_cells(bits, 3);
    fork
      ramp(V_HIGH, 20us);
      await_por(100us);
    join
    check(por_n === 1'b1 && !en && !ready && word === '0, "POR_N did not rise, or outputs not reset");
    #(stopped);
    check(!en && !ready && word === '0, "outputs moved with CLK stopped");
    clk_run = 1'b1;
    full_read(wake);
    detail = $sformatf("CLK stopped for %0.3f s, %s", stopped / 1s, wake_text(wake));
  endtask

  // a latch that decides after T_STROBE but before the load leaves every bit
  // unknown in the model
  task automatic late_latch(input string name, input logic [255:0] bits, output string detail);
    realtime wake;
    case_name = name;
    check(T_LATCH >= model.T_STROBE && T_LATCH * 1s < PERIOD / 2, "T_LATCH not between T_STROBE and the load");
    pd = 1'b1;
    clk_run = 1'b1;
    set_cells(bits, 5);
    fork
      ramp(V_HIGH, 20us);
      begin
        await_por(100us);
        #10us;
        full_read(wake);
      end
    join
    check(unknown_bits(word) == 256, "a bit decided with the latch slower than the strobe");
    detail = $sformatf("%0d unknown bits, %s", unknown_bits(word), wake_text(wake));
  endtask

endmodule

module gibor_seq_tb;

  gibor_seq_harness main ();
  gibor_seq_harness #(.V_POR(1.2)) slow ();
  gibor_seq_harness #(.T_LATCH(20e-9)) late ();

  // bits of tests/cases/permuted.txt
  localparam logic [255:0] PERMUTED = 256'h162b26d5a562c73f5ff3eefbf37c706193644295edf3052473a1a05600e08a51;
  localparam logic [255:0] CHECKERBOARD = {8{32'h5555aaaa}};

  string name;
  string detail;
  int reported = 0;

  function automatic int failures();
    return main.failures + slow.failures + late.failures;
  endfunction

  task automatic report();
    int found;
    string verdict;
    found = failures() - reported;
    reported = failures();
    verdict = "pass";
    if (found != 0) verdict = $sformatf("%0d failures", found);
    $display("case %s: %s, %s", name, verdict, detail);
  endtask

  function automatic logic [255:0] random_bits(input int seed);
    logic [255:0] value;
    int state;
    state = seed;
    for (int i = 0; i < 8; i++) value[32*i +: 32] = $random(state);
    return value;
  endfunction

  function automatic bit all_differ(input logic [255:0] bits);
    logic [15:0] columns [16];
    for (int r = 0; r < 16; r++)
      for (int c = 0; c < 16; c++) columns[c][r] = bits[16*r + c];
    for (int a = 0; a < 16; a++)
      for (int b = a + 1; b < 16; b++)
        if (bits[16*a +: 16] == bits[16*b +: 16] || columns[a] == columns[b]) return 1'b0;
    return 1'b1;
  endfunction

  // strobes, offsets and clock states of the aborts, strobe -1 being the
  // equalise hold
  localparam int ABORTS = 13;
  int abort_strobe [ABORTS] = '{-1, 0, 5, 9, 16, 0, 5, 9, 16, 0, 5, 9, 16};
  realtime abort_offset [ABORTS];
  string offset_name [ABORTS];
  string clock_name [ABORTS];

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // 1.62 V at 10 ms, and on to 1.8 V at the same slope
    name = "r2_ramp_10ms_pd_low";
    main.power_on_ramp(name, main.V_HIGH, 10ms * main.V_HIGH / main.V_MIN, random_bits(1), detail);
    report();

    name = "idle_gating";
    main.idle_gating(name, detail);
    report();

    name = "pattern_kilohm_random";
    main.pattern_read(name, random_bits(2), 0, detail);
    report();

    name = "pattern_kilohm_checkerboard";
    main.pattern_read(name, CHECKERBOARD, 1, detail);
    report();

    name = "pattern_kilohm_checkerboard_inverse";
    main.pattern_read(name, ~CHECKERBOARD, 2, detail);
    report();

    name = "pattern_rows_and_columns_differ";
    main.case_name = name;
    main.check(all_differ(PERMUTED), "two rows or two columns of the pattern are equal");
    main.pattern_read(name, PERMUTED, 3, detail);
    report();

    name = "pattern_all_blank";
    main.pattern_read(name, '0, 0, detail);
    report();

    name = "pattern_all_programmed";
    main.pattern_read(name, '1, 4, detail);
    report();

    // running clock first, then stopped low and stopped high
    abort_offset = '{10ns, main.IN_STROBE, main.IN_EQUALISE, main.IN_INTEGRATE, main.IN_EQUALISE,
                     main.IN_INTEGRATE, main.AFTER_LOAD, main.IN_INTEGRATE, main.AFTER_LOAD,
                     main.IN_STROBE, main.IN_EQUALISE, main.IN_STROBE, main.IN_STROBE};
    offset_name = '{"hold", "strobe", "equalise", "integrate", "equalise",
                    "integrate", "after_load", "integrate", "after_load",
                    "strobe", "equalise", "strobe", "strobe"};
    for (int k = 0; k < ABORTS; k++) begin
      clock_name[k] = k < 5 ? "running" : k < 9 ? "stopped_low" : "stopped_high";
      if (abort_strobe[k] < 0)
        name = $sformatf("abort_in_%s_clock_%s", offset_name[k], clock_name[k]);
      else
        name = $sformatf("abort_strobe%0d_in_%s_clock_%s", abort_strobe[k], offset_name[k], clock_name[k]);
      main.abort(name, abort_strobe[k], abort_offset[k], k >= 5, detail);
      report();
    end

    name = "pd_pulse_30ns_row7";
    main.pd_pulse(name, 7, 30ns, detail);
    report();

    name = "dip_clears_ready_and_word";
    main.dip(name, detail);
    report();

    name = "pd_low_since_power_on_waits";
    main.full_wait(name, random_bits(3), detail);
    report();

    name = "pd_high_in_wait_ends_it";
    main.release_in_wait(name, random_bits(4), detail);
    report();

    name = "r10_pd_released_10us_after_por";
    main.release_after_por(name, random_bits(5), detail);
    report();

    name = "slowest_ramp_12ms_por_1v2";
    main.stop_clock();
    slow.power_on_ramp(name, slow.V_MIN, 12ms, random_bits(6), detail);
    slow.stop_clock();
    report();

    name = "d1_clock_stopped_1s";
    main.wake_after_stop(name, random_bits(7), 1s, detail);
    report();

    name = "latch_slower_than_strobe_reads_unknown";
    main.stop_clock();
    late.late_latch(name, random_bits(8), detail);
    late.stop_clock();
    report();

    $display("failures = %0d", failures());
    $finish(0);
  end

  initial begin
    #2s;
    $display("timeout at %t", $realtime);
    $fatal(1);
  end

endmodule
