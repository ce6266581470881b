`timescale 1ns / 1ps

module gibor_model #(
  parameter int POWER_ON_CYCLES = 65536,
  parameter int BIAS_CYCLES = 7,

  // corner parameters, the typical values that the model bench printed at tt
  // on the extracted core in the clean-clone CI run of commit 7bb770c, the
  // run of the datasheet's model table
  parameter real V_BL = 0.1942,         // bitline of a column reading a cell near the trip, at the strobe (V)
  parameter real I_REF = 3.768e-6,      // reference current (A)
  parameter real R_ACC = 1012.5,        // access device on (Ohm)
  parameter real MIRROR_RATIO = 0.9999, // slice unit over master, SN = VP
  parameter real C_SN = 68.9e-15,       // sense node (F)
  parameter real T_LATCH = 2.40e-9,     // SAE to Q (s)
  parameter real T_WORDLINE = 1.04e-9,  // integration time lost to the wordline's rise, a fit to a step (s)
  parameter real T_STROBE = 6.07e-9,    // SAE rise to the wordline enable falling (s)
  parameter real T_GAP = 0.95e-9,       // low phase less the integration time (s)
  parameter real T_BIAS = 0.119e-6,     // EN to settled bias (s)
  parameter real V_POR = 1.374,         // POR trip (V)
  parameter real T_POR = 3.10e-6,       // trip to POR_N release (s)

  // limits of the read path
  parameter real V_MIN = 1.62,          // least supply with headroom (V)
  parameter real V_DECIDE = 25e-3       // five sigma of a 5 mV latch offset (V)
) (
  input  real vdd,
  input  logic clk,
  input  logic pd,
  input  real r_cell [256],
  output logic por_n,
  output logic ready,
  output logic [255:0] word
);

  logic en, eq_hold, phase;
  logic [15:0] wl_sel;
  logic [15:0] sa_q;

  gibor_seq #(
    .POWER_ON_CYCLES(POWER_ON_CYCLES),
    .BIAS_CYCLES(BIAS_CYCLES)
  ) sequencer (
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

  // read equation
  // From the end of EQ the sense node integrates the mirror current
  // MIRROR_RATIO * I_REF, and from T_WORDLINE after the wordline enable rises
  // the cell current V_BL / (r + R_ACC) against it. T_WORDLINE is a fit of the
  // wordline's rise to a step: the charge that a cell near the trip did not
  // take while its wordline rose, over its current at the strobe. The enable
  // rises as EQ falls, so over an integration time t_int the trip is
  // R_trip = V_BL (1 - T_WORDLINE / t_int) / (MIRROR_RATIO * I_REF) - R_ACC,
  // which for a long integration is V_BL / V_BL,ref (R_REF + R_acc,ref) - R_ACC.
  // The neighbours' data moves the transistor trip by several per cent
  // through the shared clamp gate and mirror gate; the model has no such term.
  function automatic real trip_resistance(input real t_int);
    return V_BL * (1.0 - T_WORDLINE / t_int) / (MIRROR_RATIO * I_REF) - R_ACC;
  endfunction

  // EQ ends T_GAP after the falling edge and the strobe is the next rising
  // edge, so a low clock phase integrates for T_GAP less
  function automatic real read_trip(input real low_phase);
    return trip_resistance(low_phase - T_GAP);
  endfunction

  function automatic real cell_current(input real r);
    return V_BL / (r + R_ACC);
  endfunction

  // sense node swing from the balance point, positive for a blank cell
  function automatic real swing(input real i_cell, input real t_int, input real t_cell);
    return (MIRROR_RATIO * I_REF * t_int - i_cell * t_cell) / C_SN;
  endfunction

  // power-on reset
  // POR_N follows T_POR after VDD has risen through V_POR, and any dip under
  // the trip starts the delay again
  int por_epoch = 0;
  logic above = 1'b0;

  initial por_n = 1'b0;

  always @(vdd)
    if (vdd < V_POR) begin
      above = 1'b0;
      por_epoch++;
      por_n = 1'b0;
    end else if (!above) begin
      above = 1'b1;
      por_epoch++;
      fork
        release_after(por_epoch);
      join_none
    end

  task automatic release_after(input int epoch);
    #(T_POR * 1s);
    if (epoch == por_epoch) por_n = 1'b1;
  endtask

  // sense timing
  // SAE rises with the phase. T_STROBE later the wordline enable falls, and
  // T_GAP after that SAE falls as EQ rises. EQ falls T_GAP after the phase
  // falls, and the enable rises with it. A phase that ends early, as PD
  // clears it, ends SAE at once and skips the steps not yet reached.
  logic strobe_off = 1'b0;
  logic eq_phase = 1'b0;
  logic wl_enable = 1'b1;
  logic sae, eq;
  logic [15:0] wl;
  int pulse = 0;

  assign sae = phase & ~eq_phase;
  assign eq = eq_phase | eq_hold;
  assign wl = wl_enable ? wl_sel : '0;

  always @(posedge phase) begin
    pulse++;
    fork
      strobe_steps(pulse);
    join_none
  end

  always @(negedge phase) begin
    pulse++;
    fork
      release_steps(pulse);
    join_none
  end

  task automatic strobe_steps(input int this_pulse);
    #(T_STROBE * 1s);
    if (this_pulse != pulse) return;
    wl_enable = 1'b0;
    #(T_GAP * 1s);
    if (this_pulse != pulse) return;
    eq_phase = 1'b1;
  endtask

  // EQ falls before the enable rises within the same step
  task automatic release_steps(input int this_pulse);
    #(T_GAP * 1s);
    if (this_pulse != pulse) return;
    eq_phase = 1'b0;
    wl_enable = 1'b1;
  endtask

  // bias and equalise events
  realtime t_en = 0;
  realtime t_eq_fall = 0;
  realtime t_wl_rise = 0;
  logic equalised = 1'b0;

  always @(posedge en) t_en = $realtime;

  always @(negedge eq) begin
    t_eq_fall = $realtime;
    equalised = 1'b1;
  end

  always @(wl)
    if (wl != '0) t_wl_rise = $realtime;

  // latch decisions
  // A strobe with the bias unsettled, no equalise since the last strobe, more
  // than one wordline, too low a supply or too small a swing gives an unknown
  // bit, and so does a latch slower than T_STROBE, because the wordline and
  // SAE fall before it has decided.
  logic [15:0] decision;
  int strobe = 0;

  function automatic logic decide(input int column);
    real t_int, t_cell, i_cell, dv;
    int row;
    if (!en || vdd < V_MIN || !equalised) return 1'bx;
    if (T_LATCH >= T_STROBE) return 1'bx;
    if (($realtime - t_en) * 1e-9 < T_BIAS) return 1'bx;
    if (!$onehot0(wl)) return 1'bx;
    i_cell = 0.0;
    for (row = 0; row < 16; row++)
      if (wl[row]) i_cell = cell_current(r_cell[16 * row + column]);
    t_int = ($realtime - t_eq_fall) * 1e-9;
    t_cell = ($realtime - (t_eq_fall > t_wl_rise ? t_eq_fall : t_wl_rise)) * 1e-9 - T_WORDLINE;
    if (t_int <= 0.0) return 1'bx;
    dv = swing(i_cell, t_int, t_cell > 0.0 ? t_cell : 0.0);
    if (dv < V_DECIDE && dv > -V_DECIDE) return 1'bx;
    return dv < 0.0;
  endfunction

  // Q shows the decision T_LATCH after SAE rises and holds it through the
  // latch reset until the next decision. It is low while EN is low.
  always @(posedge sae) begin
    for (int column = 0; column < 16; column++) decision[column] = decide(column);
    equalised = 1'b0;
    strobe++;
    fork
      resolve_after(strobe);
    join_none
  end

  task automatic resolve_after(input int this_strobe);
    #(T_LATCH * 1s);
    if (en && this_strobe == strobe) sa_q = decision;
  endtask

  always @(negedge en) sa_q = '0;

  initial sa_q = '0;

endmodule
