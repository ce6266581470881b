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
  localparam int BIAS_BITS = BIAS_CYCLES > 1 ? $clog2(BIAS_CYCLES) : 1;

  typedef enum logic [2:0] {IDLE, BIAS, SELECT, SENSE, FINISH} state_t;

  logic por_meta, reset_n;
  logic pd_set, pd_meta, pd_sync;
  logic read_clear;
  logic seq_enable, seq_clk;
  logic eq_enable, eq_clk;
  logic wait_done, served, start;
  logic [WAIT_BITS-1:0] wait_count;
  logic [BIAS_BITS-1:0] bias_count;
  logic [3:0] row;
  state_t state;

  // power-on reset synchroniser
  always_ff @(posedge clk or negedge por_n)
    if (!por_n) {reset_n, por_meta} <= 2'b00;
    else        {reset_n, por_meta} <= {por_meta, 1'b1};

  // power-down synchroniser, falling edge only
  // these flops and wait_done clear on the raw POR_N, so that a PD high with
  // CLK stopped is still seen; they leave reset at their reset value
  assign pd_set = pd & por_n;

  always_ff @(posedge clk or negedge por_n or posedge pd_set)
    if (!por_n)      {pd_sync, pd_meta} <= 2'b00;
    else if (pd_set) {pd_sync, pd_meta} <= 2'b11;
    else             {pd_sync, pd_meta} <= {pd_meta, 1'b0};

  assign read_clear = pd_sync | ~reset_n;

  // sequencer clock gate
  // a read is pending from POR onwards while PD is low, so the gate stays open
  // through the power-on wait
  assign seq_enable = (state != IDLE) | (~pd_sync & ~served);

  sky130_fd_sc_hd__dlclkp_1 seq_gate (
    .CLK(clk),
    .GATE(seq_enable),
    .GCLK(seq_clk)
  );

  // power-on wait
  // PD high at any time after POR_N rises ends the wait at once, because a
  // supply slower than the wait must hold PD high until VDD is in range
  always_ff @(posedge seq_clk or negedge por_n or posedge pd_set)
    if (!por_n)       wait_done <= 1'b0;
    else if (pd_set)  wait_done <= 1'b1;
    else if (wait_count == WAIT_BITS'(POWER_ON_CYCLES - 1)) wait_done <= 1'b1;

  always_ff @(posedge seq_clk or negedge reset_n)
    if (!reset_n)        wait_count <= '0;
    else if (!wait_done) wait_count <= wait_count + 1'b1;

  // ready
  assign start = (state == IDLE) & wait_done & ~served & ~pd_sync;

  always_ff @(posedge seq_clk or negedge reset_n)
    if (!reset_n)             ready <= 1'b0;
    else if (start)           ready <= 1'b0;
    else if (state == FINISH) ready <= 1'b1;

  // read sequence
  always_ff @(posedge seq_clk or posedge read_clear)
    if (read_clear) begin
      state      <= IDLE;
      served     <= 1'b0;
      en         <= 1'b0;
      sae        <= 1'b0;
      row        <= '0;
      bias_count <= '0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            state      <= BIAS;
            served     <= 1'b1;
            en         <= 1'b1;
            bias_count <= '0;
          end
        BIAS:
          if (bias_count == BIAS_BITS'(BIAS_CYCLES - 1)) begin
            state <= SELECT;
            row   <= '0;
          end else begin
            bias_count <= bias_count + 1'b1;
          end
        SELECT: begin
          state <= SENSE;
          sae   <= 1'b1;
        end
        SENSE: begin
          sae <= 1'b0;
          if (row == 4'd15) begin
            state <= FINISH;
          end else begin
            state <= SELECT;
            row   <= row + 1'b1;
          end
        end
        FINISH: begin
          state <= IDLE;
          en    <= 1'b0;
        end
        default: state <= IDLE;
      endcase
    end

  // equalise pulse
  // the gate is open in the cycle before each row's first edge, so GCLK is the
  // high phase of that clock and cannot glitch
  assign eq_enable = (state == BIAS && bias_count == BIAS_BITS'(BIAS_CYCLES - 1))
                   | (state == SENSE && row != 4'd15);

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
  always_ff @(negedge seq_clk or posedge read_clear)
    if (read_clear)           wl_sel <= '0;
    else if (state == SELECT) wl_sel <= 16'd1 << row;
    else                      wl_sel <= '0;

  // shadow register, one clock gate for each row
  for (genvar r = 0; r < 16; r++) begin : shadow
    logic load, load_clk;
    logic [15:0] bits;

    assign load = sae & (row == 4'(r));

    sky130_fd_sc_hd__dlclkp_1 row_gate (
      .CLK(seq_clk),
      .GATE(load),
      .GCLK(load_clk)
    );

    always_ff @(posedge load_clk or negedge reset_n)
      if (!reset_n) bits <= '0;
      else          bits <= sa_q;

    assign word[16*r +: 16] = bits;
  end

endmodule
