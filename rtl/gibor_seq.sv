module gibor_seq #(
  parameter int POWER_ON_CYCLES = 65536,
  parameter int BIAS_CYCLES = 7
) (
  input  logic clk,
  input  logic pd,
  input  logic por_n,
  input  logic [15:0] sa_q,
  output logic ready,
  output logic en,
  output logic eq_hold,
  output logic phase,
  output logic [15:0] wl_sel,
  output logic [255:0] word
);

  localparam int WAIT_BITS = POWER_ON_CYCLES > 1 ? $clog2(POWER_ON_CYCLES) : 1;

  // the rows take the top 16 steps, so that step[3:0] is the row, and the
  // step after row 15 wraps to zero
  localparam int STEP_BITS = $clog2(BIAS_CYCLES + 17);
  localparam int ROW_BASE = (1 << STEP_BITS) - 16;

  logic por_meta, reset_n;
  logic pd_set, pd_meta, pd_sync, pd_pending;
  logic read_clear;
  logic seq_enable, seq_clk, seq_clk_n;
  logic control_enable, control_clk;
  logic wait_enable, wait_clk;
  logic read_enable;
  logic phase_enable, phase_clk;
  logic loading, sense_clk;
  logic wait_done, served, start;
  logic [WAIT_BITS-1:0] wait_count;
  logic [STEP_BITS-1:0] step;
  logic rows, finish;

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
  // one counter runs the read, the bias clocks and then one step a row
  assign rows = en & (step >= STEP_BITS'(ROW_BASE));

  always_ff @(posedge seq_clk or posedge read_clear)
    if (read_clear)  step <= '0;
    else if (start)  step <= STEP_BITS'(ROW_BASE - BIAS_CYCLES);
    else if (en)     step <= step + 1'b1;

  // equalise held through the last bias clock
  always_ff @(posedge seq_clk or posedge read_clear)
    if (read_clear) eq_hold <= 1'b0;
    else if (BIAS_CYCLES == 1) eq_hold <= start;
    else            eq_hold <= en & (step == STEP_BITS'(ROW_BASE - 2));

  // strobe phase
  // The gate is open from the last bias clock to row 15, so GCLK is the high
  // phase of the 17 clocks from the first row's edge and cannot glitch. The
  // first pulse strobes nothing and each later one decides the row before.
  assign phase_enable = en & (step >= STEP_BITS'(ROW_BASE - 1));

  sky130_fd_sc_hd__dlclkp_1 phase_gate (
    .CLK(seq_clk),
    .GATE(phase_enable),
    .GCLK(phase_clk)
  );

  // the gate latch holds its state while CLK is high, so a PD that stops the
  // clock in the pulse must clear the phase here
  assign phase = phase_clk & ~read_clear;

  // wordline select, one falling-edge flop a row
  // rows follow each other without a gap, so each select is its own flop to
  // keep a decoded select from glitching as the row changes
  always_ff @(negedge seq_clk or posedge read_clear)
    if (read_clear) wl_sel <= '0;
    else if (rows)  wl_sel <= 16'd1 << step[3:0];
    else            wl_sel <= '0;

  // shadow register, one clock gate for each row
  // The gates run on the inverted clock, so each row loads at the falling
  // edge half a period after the strobe that decided it. Their enables come
  // from the rising-edge counter and settle half a period before that edge.
  // The row gates hang off a gate that is open only in the 16 load clocks,
  // so their clock pins stay still through the bias clocks.
  assign loading = en & (step > STEP_BITS'(ROW_BASE) || step == '0);

  sky130_fd_sc_hd__clkinv_1 load_invert (
    .A(seq_clk),
    .Y(seq_clk_n)
  );

  sky130_fd_sc_hd__dlclkp_1 sense_gate (
    .CLK(seq_clk_n),
    .GATE(loading),
    .GCLK(sense_clk)
  );

  for (genvar r = 0; r < 16; r++) begin : shadow
    logic load, load_clk;
    logic [15:0] bits;

    assign load = en & (step == STEP_BITS'(ROW_BASE + r + 1));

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
