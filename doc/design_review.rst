Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each finding below gives the failing case, its severity, the change made and the test or run that covers it. A second reading of the plan added the cases D1 and D2. R14 to R18 come from a review of the first landing, which ran the whole configuration and four extra read cases, R19 to R24 from a second reading of the changed plan, R25 to R32 from a review of the second and third landings, and R33 to R38 from a reading of the plan for rows of one clock, margin reads and the drawn bias, POR and driver. Every covering test named below is built and runs in CI unless its row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sequencer's outputs (READY, EN, SAE, WL_SEL, WORD) are 275 bits, and the d_cosim shim takes ports of at most 32 bits.
     - serious
     - ``rtl/gibor_cosim.sv`` compares WORD with the pattern inside the logic and exports the control bits and a 9-bit error count, 19 bits in (CLK, PD, POR_N and SA_Q) and 29 bits out (READY, EN, PHASE, EQ_HOLD, WL_SEL and the error count).
     - ``benches/wakeup.sp`` (read_typical, read_corners); the logic testbench checks WORD itself (seq_bench).
   * - R2
     - A 10 ms supply ramp with PD tied low: a short power-on wait ends below 1.62 V and a wrong word is kept with READY high.
     - serious
     - POWER_ON_CYCLES is 65536 (3.28 ms) after POR_N rises. The datasheet states the slowest ramp, beyond which PD must stay high until VDD is valid.
     - ``rtl/tb/gibor_seq_tb.sv`` around the model with the shipped count (seq_bench): a 10 ms ramp with PD tied low reads only after the wait, with VDD at 1.8 V, and a 12 ms ramp to 1.62 V with a POR trip of 1.2 V reads with VDD at 1.62 V. The datasheet states the 12 ms limit.
   * - R3
     - PD rises in row 5 and CLK stops 100 ns later, so a synchronised PD never passes and EN and a wordline stay high.
     - serious
     - PD resets the read state asynchronously. Only its falling edge is synchronised.
     - ``benches/pd_current.sp`` at ff_hot (pd_current, pd_por_current) and the abort case of the logic testbench.
   * - R4
     - 256 shadow flops clocked at 20 MHz in power-down draw about 115 uA.
     - serious
     - One kit clock gate (``sky130_fd_sc_hd__dlclkp``) for each row of the shadow register, and the sequencer's clock is gated when no read is pending.
     - The logic testbench checks that only row r's gate opens at its load. ``scripts/seq_flow.py`` (seq_flow) prints the logic's current from the routed netlist while reading and when idle, and the datasheet adds it to the analog wake-up current.
   * - R5
     - marginal_read prints 0 for every sample, because the trip lies ten times from either marginal cell, so the check cannot tell that mismatch acts.
     - serious
     - The marginal bench prints SN minus VP at the strobe for each 5 kOhm and 500 kOhm cell, in mV, beside the count.
     - ``benches/marginal.sp`` (marginal_read).
   * - R6
     - A dip to 0.7 V for 10 us with a 1 us recovery leaves the RC node charged, so no reset pulse follows.
     - moderate
     - The RC capacitor is held discharged while the detector reports a low VDD.
     - ``benches/por_fast.sp`` prints dip_pulse_us, held to 1 us by a project goal at every corner.
   * - R7
     - At ff_hot the RC pulse shrinks to 0.76 of nominal, and res_xhigh_po loses a further 13 % at 85 C in silicon.
     - moderate
     - The pulse is budgeted at ff_hot as simulated.
     - por_pulse at every corner.
   * - R8
     - The POR detector simulated at 0.8 uA draws 0.92 uA in silicon at 85 C, because ngspice drops the res_xhigh_po temperature coefficient.
     - moderate
     - Detector budget of 0.7 uA as simulated. The datasheet states the caveat.
     - pd_por_current.
   * - R9
     - A bias that settles in 0.8 us passes bias_start while the read starts after 600 ns.
     - moderate
     - A project goal holds bias_start to 0.4 us.
     - ``benches/bias_start.sp`` and the goal on spec.bias_start; wakeup at every corner.
   * - R10
     - PD released 10 us after POR_N rises is served only when the power-on wait ends.
     - moderate
     - The 3 us wake-up holds from a PD release after the wait, and the datasheet states it. D1 shortens the wait further.
     - The logic testbench around the model with the shipped count (case r10_pd_released_10us_after_por).
   * - R11
     - The rows, the faults and the drawn core's own configuration bring CI to 25 to 30 minutes.
     - moderate
     - Faults are aimed at por_fast, the model's own figures and the logic testbench, never at wakeup or marginal; the reference fault reruns only the model_trip bench. The macro benches and the bias start-up use the KLU solver, the wakeup and power-down benches step ceilings of 5 ns and 10 ns, and the marginal bench starts from a settled bias, each change checked against the earlier figures. Both configurations run side by side.
     - CI wall time, read at each landing: 45.0 minutes on commit 7bb770c, with six model-bench runs of the crossings beside it, 36.4 minutes on commit ad34925 beside the whole crossing target, 35.6 minutes on commit 1fa05ab alone, and 39.7 minutes on commit 1367714 alone. The spec stage is bound by the whole-macro benches on four extracted cores, 11 to 14 minutes each, and wakeup_permuted, a project row, starts only after the locked rows, so the 20-minute aim is not met.
   * - R12
     - At ss_cold the reference current falls to 2.7 uA, under the plan's floor of 3 uA.
     - moderate
     - Reference current budget of 2.5 uA to 6 uA.
     - ``benches/bias_start.sp`` prints the reference bitline voltage (v_bl_mv) and the mean branch current of one sense core (i_ref_ua) at every corner; marginal and wakeup at ss_cold.
   * - R13
     - The logic flow's figure names do not match the locked rows.
     - moderate
     - seq_flow prints setup_slack_ns, hold_slack_ns, route_violations and derate_pct.
     - ``scripts/seq_flow.py`` (seq_flow), rows seq_setup_slack, seq_hold_slack, seq_route_violations and seq_derate.
   * - D1
     - VDD rises with PD high and CLK stopped. When CLK starts a second later and PD falls, the power-on counter has not counted, and READY follows 3.28 ms later.
     - serious
     - A PD falling edge after POR_N has risen, where PD was high after POR_N rose, ends the power-on wait. A PD that is low when POR_N rises keeps the full wait, whether held low since power-on or released while POR_N was still low.
     - The logic testbench around the model with the shipped count (case d1_clock_stopped_1s), and the planted fault ``tests/faults/pd_wait_set_dropped.patch``, which drops the rule and fails seq_bench.
   * - D2
     - Two sense cores wired to each other's bitlines, or swapped wordlines, still read a checkerboard without error, because its cells depend only on the parity of r + c.
     - serious
     - A second wake-up run at tt reads a fixed pattern whose rows and columns all differ and which no reversal or swap of four-column groups preserves (``tests/cases/permuted.txt``).
     - ``benches/wakeup_permuted.sp`` (project row read_permuted); ``tests/test_pattern.py`` checks the pattern's asymmetry.
   * - R14
     - A cell read after the opposite value on its column is decided by the row before it. A 500 kOhm read after a 5 kOhm read gave 406 mV of SN minus VP at fs_cold against about 750 mV for a first read, and every cell of 30 to 80 kOhm read after the opposite value came out wrong at tt and ss_cold.
     - serious
     - An integrating read. At each row change SN is equalised to VEQ, a low-impedance copy of VP, and released with the new wordline on, so the latch decides on the sign of the net current at the balance point. The equalising switch is an lvt pair, because a regular pair left SN 166 mV above VP at ss_cold.
     - ``benches/marginal.sp`` reads each 5 kOhm and 500 kOhm cell after the opposite value on all four columns and prints margin_mv (project row sense_margin, at least 300 mV, every corner, 20 samples).
   * - R15
     - offset_sigma was 4.41 mV over 30 samples on the schematic, against 5 mV on the extracted core, and 30 samples estimate a sigma only to about 13 %.
     - moderate
     - The latch's clock switches and cross-coupled pairs are twice as wide (8 um by 0.5 um and 8 um by 1 um), which gave 2.50 mV on the schematic, one attempt at the 3 mV stretch. The input pair then shrank from 12 um2 to 6 um2, because its gate is most of SN's capacitance and the integration at ss_cold needs the margin, and the sigma rose to 3.46 mV. Each latch is drawn as two mirrored halves.
     - ``benches/offset.sp`` on the extracted core (offset_sigma, offset_sigma_stretch).
   * - R16
     - The five corners never combine a fast process and high temperature with the low supply, nor a slow process with low-corner passives.
     - moderate
     - The shortest bench of each block runs once at six crossings, outside CI.
     - ``make crossings``, recorded in ``doc/crossings.rst``.
   * - R17
     - ``.tran 0.2n 10u`` sets no maximum step, so each whole-macro run took about 17 minutes.
     - moderate
     - Every transient gives its maximum step, and the whole-macro benches start the clock 0.5 us before PD falls. ``signoff sim signoff/gibor.toml wakeup --corner tt`` took 689 s on commit 737eb0a, and 209 s with a 2 ns step, the shorter lead-in and this design's sense core on its schematic, both with no bit error. With the drawn core (commit 4e5f95f) it took 261 s. The clean-clone CI run of commit 4a5006f, with the drawn core's configuration, took 13.9 minutes.
     - CI wall time.
   * - R18
     - PD fell on a rising clock edge, so whether the first synchroniser flop took it depended on the corner's buffer delays.
     - moderate
     - PD falls 2 ns after a rising edge, so every corner measures the longest synchroniser path.
     - ``benches/wakeup.sp`` and ``benches/wakeup_permuted.sp`` (wake_time).
   * - R19
     - A return held while SAE is low lets go only at the strobe, so SN minus VP is zero when the latch decides.
     - serious
     - EQ is its own sequencer output, a kit clock gate's high phase of the row's first clock with every wordline off. The wordline rises at the falling edge that ends EQ, and SAE at the next rising edge, so SN integrates for the low phase.
     - ``benches/marginal.sp`` at the shipped timing (sense_margin); ``rtl/tb/gibor_seq_tb.sv`` checks EQ against WL_SEL and SAE (seq_bench).
   * - R20
     - Equalising SN to VP itself lets four slices pull the shared VP from 1.21 V to 0.32 V, and a precharge to a rail makes the trip depend on the integration time.
     - serious
     - SN and its reference node REF are equalised to VEQ, a diode-connected copy of VP from master units, and to each other, never to VP or a rail.
     - ``benches/marginal.sp`` with all four columns switching the same way (sense_margin), and the model bench, whose transistor trip is found with the equalise level of this design (model_agreement).
   * - R21
     - A return device that conducts while SAE is low joins VP and SN in power-down, about 0.1 mA a core.
     - serious
     - EQ is reset by PD with the rest of the read state, its switch is off with EQ low, and VEQ's copy is off with EN.
     - ``benches/pd_current.sp`` at ff_hot, which raises PD in the middle of a read (pd_current).
   * - R22
     - wake_time and wake_time_stretch read the same figure, so a second timing would leave sense_margin testing the other one.
     - serious
     - One timing ships, rows of one clock, and every binding row is judged at it. Rows of two clocks shipped until the latch decided fast enough at the slow crossings (``doc/failures.rst``).
     - wakeup, marginal and bias_start at the shipped timing.
   * - R23
     - Once the core is drawn, a fault patched into ``spice/sense_core.spice`` moves nothing, a resistor strap passes LVS, and a bench under a layout fault can probe only labelled nets.
     - serious
     - The layout fault is a slip that LVS sees, planted in ``layout/sense_core.py``. The model fault is a slip in the reference resistor's jumpers in ``layout/sense_core.py``, which LVS need not see, caught by the project row model_trip_kohm (30 kOhm to 80 kOhm). VP, VEQ, BLR and SN0 to SN3 are labelled in the top cell.
     - The [[fault]] entries of ``signoff/sense_core.toml`` (``open_mirror_gate.patch``, LVS) and ``signoff/gibor.toml`` (``reference_jumpers.patch``, model_trip_kohm).
   * - R24
     - A 150 Ohm cell read after a blank cell drew 39.8 uA from the column at ff_hot, while SN discharged through a clamp that passes about nine times the reference current into a grounded bitline.
     - serious
     - SN now starts from VEQ, the clamp is w=0.5, l=1, so its gate charge adds little when the bitline falls, the balance load's access device sits at the bitline end, and the wordline driver's weak pull-up stretches the wordline's rise to 2.0 ns to 2.9 ns, so the bitline falls over 1.2 ns to 2.2 ns. The peak is 16.6 uA at ff_hot over 20 samples with the extracted core, in the clean-clone run of commit 4a5006f. EQ never feeds a selected column.
     - ``benches/marginal.sp`` prints i_column_peak_ua (project row column_current, at most 20 uA, every corner, 20 samples).
   * - R25
     - Power-down at ff, 1.98 V, 85 C with WORD held: pd_current counts the analog and POR supplies only, while about 295 flops and 21 clock gates stay powered.
     - moderate
     - The specification's row stays on the analog blocks and array. ``scripts/logic_leakage.py`` (``make logic-leakage``, after ``make seq-flow``) simulates the routed netlist on the kit's cell netlists at ff, 1.98 V, 85 C and sums the ff Liberty's leakage, and the datasheet states both beside pd_current.
     - ``make logic-leakage``, outside CI, with its tests in ``tests/test_logic_leakage.py``; the datasheet's power-down table.
   * - R26
     - The offset bench drove SN from a source that followed VP, so the kickback of four latches on the shared VP against one on SN never counted.
     - serious
     - Each slice's latch compares SN with its own reference node REF, loaded as SN and equalised with it, so both take the same kickback. The offset bench reads a resistor through the bitline and the access device, bisects it to the latch's trip and takes SN minus REF as the strobe rises, with SN floating.
     - ``benches/offset.sp`` (offset_sigma, offset_sigma_stretch, latch_decision).
   * - R27
     - The trip of a slice near the trip moves with its three neighbours' data through the shared VP.
     - moderate
     - The latch's reference is the slice's own REF, not VP. The model bench reads the trip of slice 0 in four cores on one clamp gate, with its neighbours blank and with them programmed, and prints their difference. It is 9.5 % at tt on the extracted core against the 5 % row: blank neighbours' rising bitlines and sense nodes still reach the shared VCLAMP and VP (``doc/failures.rst``). The row is open in ``signoff/pending``.
     - model bench (neighbour_shift_pct, project row neighbour_shift, every corner).
   * - R28
     - At ss, 1.62 V, -40 C with low resistance the NMOS-input latch took about 28 ns, past the wordline's fall, so an undecided latch saw its input reverse.
     - moderate
     - A pmos-input latch, whose pair sees the mirror's own gate drive, with its strobe switch as the tail. On the extracted core it decides a 20 mV input within 2.58 ns to 4.74 ns over the corners and 2.50 ns to 4.63 ns at the crossings, inside a strobe window of 4.49 ns to 10.25 ns, so the wordline stays on until it has decided.
     - ``benches/offset.sp`` prints t_decide_ns (project row latch_decision, at most 8 ns, every corner; ``make crossings``); ``benches/marginal.sp`` at 45 % duty (sense_margin_duty45).
   * - R29
     - SAE fell on the edge that loaded WORD, leaving about 1.2 ns of hold.
     - moderate
     - A set-reset stage holds each slice's decision from the strobe until the next one, and the row loads at the falling edge, half a period after its strobe.
     - seq_flow hold slack with sa_q held 1 ns after the falling edge (seq_hold_slack); wakeup at ff_hot (read_corners).
   * - R30
     - The equalise copy ran at ten reference currents in each core for the whole read, 154 uA of 264 uA, and was drawn with other finger widths than the master.
     - serious
     - VEQ is drawn from master units. One unit with its own column holds it between pulses, and nine more with a resistor load join only during EQ. Fewer load currents left SN unequalised at ss_cold with a 45 % high phase (``doc/failures.rst``), so the analog wake-up current at tt is 193 uA on the extracted core against the 150 uA stretch, which stays listed. The equalise switches are an nmos and a pmos each, since an nmos alone left a blank row's SN high at the cold corners.
     - wakeup (stretch row wake_current_analog); marginal margins at both duty extremes; model bench trips after a blank and after a programmed cell (model_agreement).
   * - R31
     - After a dip to 0.7 V at ss, 1.62 V, -40 C with low resistance, the starved comparator left the RC capacitor charged and the pulse was 1.03 us.
     - moderate
     - A latched low-supply flag drives the discharge and a supply switch above the RC resistor, and clears only once the detector is good and the capacitor is empty.
     - ``benches/por_fast.sp`` dip_pulse_us (project row por_dip_pulse with its goal of 1 us, every corner).
   * - R32
     - The duty-cycle rating rested on an uncommitted deck copy, and the model's wordline point was fitted at the five corners.
     - moderate
     - ``benches/marginal.sp`` takes the duty cycle as a parameter. The model's wordline point is a fit of the wordline's rise to a step, taken at each corner from the charge of a 50 kOhm cell, and its bitline voltage that of a column reading that cell. The model bench also runs at the six crossings, where it agrees with the transistors to 0.9 % to 8.6 %.
     - project rows sense_margin_duty45 and sense_margin_duty55 at ss_cold and ff_hot; ``make crossings`` (model.trip_error_pct).
   * - R33
     - Program-verify at a 10 kOhm trip needs 20 uA of reference current against the column limit.
     - serious
     - Not built: margin-read modes are later work.
     - none yet.
   * - R34
     - Blank-verify at a 300 kOhm trip leaves too little net current for a one-clock row.
     - serious
     - Not built: margin-read modes are later work.
     - none yet.
   * - R35
     - A dip sweep down to just under the trip gives pulses that tend to zero.
     - serious
     - The low-supply flag is latched until the RC capacitor is empty, and the sweep stops 50 mV under the measured falling threshold. por_fast prints the shortest pulse among dips that pull POR_N low and the shallowest such dip.
     - ``benches/por_fast.sp`` (dip_pulse_us, dip_shallowest_v).
   * - R36
     - With one-clock rows the load of a row and the next strobe share an edge, the latch reset kicks a floating SN, and a wordline falling at the strobe moves SN while the latch decides.
     - moderate
     - Rows load at the falling edge. ``spice/sense_timing.spice`` ends SAE and the wordline enable a delay-chain window after the strobe, then starts EQ about 1 ns later, and ends EQ about 1 ns after the phase, with the wordline enable rising then, so the reset lands while EQ holds SN and no wordline is on during EQ.
     - seq_bench order checks; wakeup at ff_hot and ss_cold (read_corners).
   * - R37
     - A gated equalise copy must still sink the four units' current, and 7 bias clocks leave 80 ns for VP and every SN.
     - moderate
     - EQ is held through the last bias clock (EQ_HOLD). The trade of equalise time against current is recorded.
     - stretch row wake_current_analog; bias_start (bias goal 0.28 us).
   * - R38
     - With margin taps a strapped reference unit moves the trip inside the window.
     - moderate
     - Not built: margin-read modes are later work.
     - none yet.
