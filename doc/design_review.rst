Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each finding below gives the failing case, its severity, the change made and the test or run that covers it. A second reading of the plan added the cases D1 and D2. Where a covering part is not built yet, the row names it, and the part stands in ``signoff/pending``.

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
     - ``rtl/gibor_cosim.sv`` compares WORD with the pattern inside the logic and exports the control bits and a 9-bit error count, 19 bits in and 28 bits out.
     - ``benches/wakeup.sp`` (read_typical, read_corners); the logic testbench checks WORD itself (seq_bench, pending).
   * - R2
     - A 10 ms supply ramp with PD tied low: a short power-on wait ends below 1.62 V and a wrong word is kept with READY high.
     - serious
     - POWER_ON_CYCLES is 65536 (3.28 ms) after POR_N rises. The datasheet states the slowest ramp, beyond which PD must stay high until VDD is valid.
     - ``rtl/tb/gibor_seq_tb.sv`` with the shipped count (seq_bench).
   * - R3
     - PD rises in row 5 and CLK stops 100 ns later, so a synchronised PD never passes and EN and a wordline stay high.
     - serious
     - PD resets the read state asynchronously. Only its falling edge is synchronised.
     - ``benches/pd_current.sp`` at ff_hot (pd_current, pd_por_current) and the abort case of the logic testbench.
   * - R4
     - 256 shadow flops clocked at 20 MHz in power-down draw about 115 uA.
     - serious
     - One kit clock gate (``sky130_fd_sc_hd__dlclkp``) for each row of the shadow register, and the sequencer's clock is gated when no read is pending.
     - The logic testbench checks that only row r's gate opens at its load. The logic's current from the routed netlist (seq_flow) is pending.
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
     - The logic testbench with the shipped count.
   * - R11
     - The rows, the faults and the drawn core's own configuration bring CI to 25 to 30 minutes.
     - moderate
     - Faults are aimed at por_fast, bias_start, the model and the logic testbench, never at wakeup or marginal.
     - CI wall time, read at each landing.
   * - R12
     - At ss_cold the reference current falls to 2.7 uA, under the plan's floor of 3 uA.
     - moderate
     - Reference current budget of 2.5 uA to 6 uA.
     - ``benches/bias_start.sp`` prints the reference bitline voltage (v_bl_mv) and the mean branch current of one sense core (i_ref_ua) at every corner; marginal and wakeup at ss_cold.
   * - R13
     - The logic flow's figure names do not match the locked rows.
     - moderate
     - seq_flow prints setup_slack_ns, hold_slack_ns, route_violations and derate_pct.
     - seq_flow, pending.
   * - D1
     - VDD rises with PD high and CLK stopped. When CLK starts a second later and PD falls, the power-on counter has not counted, and READY follows 3.28 ms later.
     - serious
     - A PD falling edge after POR_N has risen, where PD was high after POR_N rose, ends the power-on wait. A PD held low since power-on keeps the full wait.
     - The logic testbench with the shipped count.
   * - D2
     - Two sense cores wired to each other's bitlines, or swapped wordlines, still read a checkerboard without error, because its cells depend only on the parity of r + c.
     - serious
     - A second wake-up run at tt reads a fixed pattern whose rows and columns all differ and which no reversal or swap of four-column groups preserves (``tests/cases/permuted.txt``).
     - ``benches/wakeup_permuted.sp`` (project row read_permuted); ``tests/test_pattern.py`` checks the pattern's asymmetry.
