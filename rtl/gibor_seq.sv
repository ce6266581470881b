module gibor_seq #(
  parameter int POWER_ON_CYCLES = 65536,
  parameter int BIAS_CYCLES = 12
) (
  input  logic clk,
  input  logic pd,
  input  logic por_n,
  input  logic [15:0] sa_q,
  output logic ready,
  output logic en,
  output logic sae,
  output logic eq,
  output logic [15:0] wl_sel,
  output logic [255:0] word
);

  localparam int WAIT_BITS = POWER_ON_CYCLES > 1 ? $clog2(POWER_ON_CYCLES) : 1;

  // the rows take the top 32 steps, two a row, so that step[4:1] is the row
  localparam int STEP_BITS = $clog2(BIAS_CYCLES + 33);
  localparam int ROW_BASE = (1 << STEP_BITS) - 32;

  logic por_meta, reset_n;
  logic pd_set, pd_meta, pd_sync, pd_pending;
  logic read_clear;
  logic seq_enable, seq_clk;
  logic control_enable, control_clk;
  logic wait_enable, wait_clk;
  logic read_enable;
  logic eq_enable, eq_clk;
  logic sense_clk;
  logic wait_done, served, start;
  logic [WAIT_BITS-1:0] wait_count;
  logic [STEP_BITS-1:0] step;
  logic [3:0] row;
  logic select, finish;
  logic [3:0] wl_group, wl_index;

  // sequencer clock gate
  // CLK drives this gate alone, so that the clock tree leaves the port
  // unbuffered and an idle macro clocks one latch. Every other clock of the
  // block is gated again below it.
  // a read is pending from POR onwards while PD is low
  assign read_enable = en | (~pd_sync & ~served);
  assign seq_enable = read_enable | control_enable;

  sky130_fd_sc_hd__dlclkp_1 seq_gate (
    .CLK(clk),
    .GATE(seq_enable),
    .GCLK(seq_clk)
  );

  // control clock gate
  // The synchronisers, EN, served and READY change in only a few clocks, so
  // they share a gate that is open while a synchroniser has work, through the
  // power-on wait, and at the first and last edges of a read.
  // PD sets its flops, so they need the clock only after PD falls. The raw PD
  // keeps the gate shut in power-down and opens it asynchronously as PD falls.
  // A short edge from that opening finds every other flop holding or in reset.
  assign pd_pending = (pd_meta | pd_sync) & ~pd;
  assign control_enable = ~reset_n | pd_pending | wait_enable | start | finish;

  sky130_fd_sc_hd__dlclkp_1 control_gate (
    .CLK(seq_clk),
    .GATE(control_enable),
    .GCLK(control_clk)
  );

  // power-on reset synchroniser
  always_ff @(posedge control_clk or negedge por_n)
    if (!por_n) {reset_n, por_meta} <= 2'b00;
    else        {reset_n, por_meta} <= {por_meta, 1'b1};

  // power-down synchroniser, falling edge only
  // these flops and wait_done clear on the raw POR_N, so that a PD high with
  // CLK stopped is still seen; they leave reset at their reset value
  assign pd_set = pd & por_n;

  always_ff @(posedge control_clk or negedge por_n or posedge pd_set)
    if (!por_n)      {pd_sync, pd_meta} <= 2'b00;
    else if (pd_set) {pd_sync, pd_meta} <= 2'b11;
    else             {pd_sync, pd_meta} <= {pd_meta, 1'b0};

  assign read_clear = pd_sync | ~reset_n;

  // power-on wait clock gate
  assign wait_enable = reset_n & ~wait_done;

  sky130_fd_sc_hd__dlclkp_1 wait_gate (
    .CLK(control_clk),
    .GATE(wait_enable),
    .GCLK(wait_clk)
  );

  // power-on wait
  // PD high at any time after POR_N rises ends the wait at once, because a
  // supply slower than the wait must hold PD high until VDD is in range
  always_ff @(posedge wait_clk or negedge por_n or posedge pd_set)
    if (!por_n)       wait_done <= 1'b0;
    else if (pd_set)  wait_done <= 1'b1;
    else if (wait_count == WAIT_BITS'(POWER_ON_CYCLES - 1)) wait_done <= 1'b1;

  always_ff @(posedge wait_clk or negedge reset_n)
    if (!reset_n)        wait_count <= '0;
    else if (!wait_done) wait_count <= wait_count + 1'b1;

  // read control
  assign start = ~en & wait_done & ~served & ~pd_sync;
  assign finish = en & (step == '0);

  always_ff @(posedge control_clk or negedge reset_n)
    if (!reset_n)    ready <= 1'b0;
    else if (start)  ready <= 1'b0;
    else if (finish) ready <= 1'b1;

  always_ff @(posedge control_clk or posedge read_clear)
    if (read_clear) begin
      served <= 1'b0;
      en     <= 1'b0;
    end else if (start) begin
      served <= 1'b1;
      en     <= 1'b1;
    end else if (finish) begin
      en <= 1'b0;
    end

  // read sequence
  // one counter runs the read: the bias steps, then the rows from ROW_BASE,
  // and it wraps to zero for the last step with EN high
  assign row = step[4:1];
  assign select = en & (step >= STEP_BITS'(ROW_BASE)) & ~step[0];

  always_ff @(posedge seq_clk or posedge read_clear)
    if (read_clear) begin
      sae  <= 1'b0;
      step <= '0;
    end else if (start) begin
      step <= STEP_BITS'(ROW_BASE - BIAS_CYCLES);
    end else if (en) begin
      step <= step + 1'b1;
      sae  <= select;
    end

  // equalise pulse
  // the gate is open in the cycle before each row's first edge, so GCLK is the
  // high phase of that clock and cannot glitch
  assign eq_enable = en & step[0] & (step >= STEP_BITS'(ROW_BASE - 1)) & (step != '1);

  sky130_fd_sc_hd__dlclkp_1 eq_gate (
    .CLK(seq_clk),
    .GATE(eq_enable),
    .GCLK(eq_clk)
  );

  // the gate latch holds its state while CLK is high, so a PD that stops the
  // clock in the pulse must clear EQ here
  assign eq = eq_clk & ~read_clear;

  // wordline select on the falling edges, high for the low phase of the row's
  // first clock and the high phase of its second
  // Each select is the AND of a group flop and an index flop, which halves the
  // flops. Every flop is low between rows and only the selected pair rises or
  // falls at an edge, so no select can glitch.
  always_ff @(negedge seq_clk or posedge read_clear)
    if (read_clear) begin
      wl_group <= '0;
      wl_index <= '0;
    end else if (select) begin
      wl_group <= 4'd1 << row[3:2];
      wl_index <= 4'd1 << row[1:0];
    end else begin
      wl_group <= '0;
      wl_index <= '0;
    end

  for (genvar r = 0; r < 16; r++) begin : wordline
    assign wl_sel[r] = wl_group[r / 4] & wl_index[r % 4];
  end

  // shadow register, one clock gate for each row
  // the row gates hang off a gate that passes only the edge that ends SAE, so
  // their clock pins toggle once a row instead of every clock
  sky130_fd_sc_hd__dlclkp_1 sense_gate (
    .CLK(seq_clk),
    .GATE(sae),
    .GCLK(sense_clk)
  );

  for (genvar r = 0; r < 16; r++) begin : shadow
    logic load, load_clk;
    logic [15:0] bits;

    assign load = sae & (row == 4'(r));

    sky130_fd_sc_hd__dlclkp_1 row_gate (
      .CLK(sense_clk),
      .GATE(load),
      .GCLK(load_clk)
    );

    always_ff @(posedge load_clk or negedge reset_n)
      if (!reset_n) bits <= '0;
      else          bits <= sa_q;

    assign word[16*r +: 16] = bits;
  end

endmodule
