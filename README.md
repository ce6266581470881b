# GIBOR

GIBOR is a 256-bit one-time-programmable trim store for a CMOS image sensor, built as a hard macro on SKY130. At wake-up it reads a 16 by 16 array of metal-to-metal antifuses through clamped current-mode sense amplifiers into a shadow register, raises READY and powers down to leakage. The register keeps the trim word until the next wake-up or power-on reset.

Each bitline is held near 0.2 V by an NMOS clamp. Its current is compared with that of a reference column, a 50 kOhm res_high_po resistor behind an access device and a clamp of the same sizes, through a PMOS mirror. The trip resistance is therefore set by the reference resistor and does not move with VCLAMP, VDD or the MOS corner. Before each row the sense node is equalised to a low-impedance copy of the mirror gate, with the bitline held at its trip current by a balance load, and it then integrates the net current for half a clock. A cell in the kilohms, a partly broken-down dielectric, lands on the side that its resistance gives, whatever the row before it read.

```
              +-----+
  VDD ------->| por |--------------+---------------------------> POR_N
              +-----+              v
  PD  --------------------->+------------+
  CLK --------------------->| gibor_seq  |---------------------> READY, WORD[255:0]
                            +-+---+----+-+
                           EN |   |SAE | WL_SEL[15:0]
                  +-----------+   |EQ  v
                  v           |   |  +-----------+ WL[15:0] +----------+
              +------+        |   |  | wl_driver |--------->| af_array |
              | bias |        |   |  |    x16    |          |  16 x 16 |
              +--+---+        v   v  +-----------+          +----+-----+
          VCLAMP +------>+----------------------+   BL[15:0]     |
                         | sense_core x4        |<---------------+
                         | reference column,    |
                         | four slices each     +--> SA_Q[15:0] to gibor_seq
                         +----------------------+
```

## Operation

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, -40 C to 85 C |
| CLK | input | 20 MHz, 45 % to 55 % duty cycle, running whenever a read may happen |
| PD | input | high holds the analog blocks off, a falling edge starts a read |
| POR_N | output | low while VDD is below the power-on trip |
| READY | output | high once WORD holds a complete read since the last reset |
| WORD[255:0] | output | bit 16r+c is cell (r, c), 1 for a programmed (low-resistance) cell |

A falling edge of PD, synchronised in two flops, raises EN, which starts the bias, the reference columns and the clamps. After 12 clocks each row takes two clocks. For the high phase of the row's first clock every wordline is off and EQ equalises each sense node to VEQ, a copy of the mirror gate VP. WL_SEL[r] rises at the falling edge that ends EQ, so the sense node integrates the difference between the cell current and the mirrored reference current from the balance point for the low phase. SAE rises at the second rising edge, the wordline falls at the next falling edge, and at the third rising edge the sixteen latch outputs are loaded into WORD[16r+15:16r] while the next row's EQ starts. The clock's duty cycle sets the split between equalising and integrating, and must lie between 45 % and 55 %. The benches run at 50 %. A copy of the marginal deck of commit 52f60c4 with a high phase of 22.5 ns and of 27.5 ns, run once at ss_cold on the extracted core, kept 596 mV and 594 mV of sense margin, against 595 mV at 50 %. READY rises after row 15, and EN falls with it, so the analog blocks are off whatever PD does. PD resets the read state asynchronously, so a rising PD stops a read at once even when CLK stops with it, and READY then stays low. WORD keeps its value in power-down, and each row of the shadow register is clocked through its own clock gate.

After POR_N rises, the first read waits 65536 clocks (3.28 ms), which covers a linear supply ramp to 1.62 V of up to 12 ms with PD tied low. A slower supply must keep PD high until VDD is within range. A PD falling edge after POR_N has risen, where PD was high at some time after POR_N rose, ends the wait at once, so a wake-up takes 3 us from any such release. Only a PD held low since power-on waits the full count. The transistor benches set the count to 4 and say so, and the logic testbench (`rtl/tb/gibor_seq_tb.sv`) runs the shipped value.

In power-down EN is low. The bias pulls its gates to the rails, VCLAMP, every bitline and every sense node sit at VSS, VP is at VDD, the latches are in reset and every wordline is low. Only the POR detector draws current.

## Model and logic

`rtl/gibor_model.sv` is a real-number model of the macro around the real sequencer. It takes VDD as a real, PD, CLK and the resistance of each cell, and gives POR_N, READY and WORD. POR_N follows the POR's delay after VDD rises through its trip. Each bit is decided as SAE rises, from the swing of the sense node since the end of EQ, in which the mirror current MIRROR_RATIO * I_REF flows from the end of EQ and the cell current V_BL / (r + R_ACC) from the wordline delay T_WORDLINE after it. A strobe less than T_BIAS after EN, with no EQ since the last strobe, with two wordlines, with VDD under 1.62 V or with a swing under 25 mV gives an unknown bit, and the latch output shows the decision only T_LATCH after SAE. Its trip resistance is

    R_trip = V_BL (1 - T_WORDLINE / t_int) / (MIRROR_RATIO * I_REF) - R_ACC

with an integration time t_int of 25 ns at 20 MHz.

The model bench (`scripts/model_bench.py`, decks in `benches/model/`) runs at every corner. It simulates the extracted sense core with the bias, wordline driver and POR schematics to get the model's parameters: the reference bitline voltage, the reference current (through a copy of the mirror master at the core's VP), the mirror ratio of a slice held at SN = VP, the access device's on-resistance at the reference current, the sense-node capacitance, the wordline delay from the end of EQ to 90 % of VDD, the latch decision time, the bias settling and the POR's trip and delay. It runs the model on them (`rtl/tb/gibor_model_run.sv`, a supply ramp and a checkerboard read with a row of cells at 0.8 and 1.25 times the trip), and then bisects the cell resistance on a transistor slice that reads through the wordline driver at the shipped timing, after a blank and after a programmed cell on the same column. It prints the model's trip (`trip_kohm`, held between 30 kOhm and 80 kOhm by the project row model_trip_kohm), the two transistor trips and the larger relative difference (`trip_error_pct`, the row model_agreement).

The logic testbench (`rtl/tb/gibor_seq_tb.sv`, `make seq-bench`) runs around the model with the shipped counts and checks WORD, READY, EN, EQ, SAE and WL_SEL on patterns with kilohm cells on both sides of the trip, a pattern whose rows and columns all differ, PD aborts at several rows with the clock running and stopped, a 30 ns PD pulse, slow supply ramps, a dip under the POR trip and the power-on cases of the design review. The reset test (`rtl/tb/gibor_seq_reset_tb.sv`, `make seq-reset`) starts every input and state unknown and counts the outputs that are still unknown after POR. `make seq-flow` takes the sequencer through the PDK's stock OpenROAD flow (`flow/gibor_seq/`, `scripts/seq_flow.py`) with the slow and fast sky130_fd_sc_hd Liberty, a 5 % derate and a 20 MHz clock, times the half-cycle edges of EQ, WL_SEL and SAE, and reports the logic's current from a gate-level read and an idle spell.

## Results

The sense core is drawn (`layout/sense_core.py`) and every bench that contains it simulates its extraction, with the wire capacitance that Magic finds. The bias, POR, wordline drivers and array are simulated from their schematics, with junction areas and estimated wire loads. The view column says which of the two a figure rests on: "extracted core" where the bench contains the drawn sense core, "schematic" where it contains none.

Every figure below is from one clean-clone run of `.ci/run` (`signoff run signoff/sense_core.toml`, then `signoff run signoff/gibor.toml`) on commit e54737e, which took 18.5 minutes on eight cores and ended with `SIGNOFF PASS` for both configurations. The area and the DRC and LVS results of the drawn core below come from the same run. Each row gives the worst value over the corners or mismatch samples that the row names. The datasheet (`doc/datasheet.rst`) gives the ranges, the model's parameters at each corner and the plots.

| row | bench | limit | worst | where | view | status |
|---|---|---|---|---|---|---|
| read_typical | wakeup | 0 bits | 0 bits | tt | extracted core | met |
| read_corners | wakeup | 0 bits | 0 bits | all five corners | extracted core | met |
| read_permuted (project row) | wakeup_permuted | 0 bits | 0 bits | tt | extracted core | met |
| wake_time | wakeup | at most 3 us | 2.40 us | ss_cold (2.398 us at every corner) | extracted core | met |
| wake_time_stretch | wakeup | at most 1.5 us | 2.40 us | ss_cold | extracted core | missed, stretch |
| wake_current | wakeup | at most 400 uA | 264 uA | tt | extracted core | met |
| offset_sigma | offset | at most 5 mV | 3.79 mV | tt, 30 samples | extracted core | met |
| offset_sigma_stretch | offset | at most 3 mV | 3.79 mV | tt, 30 samples | extracted core | missed, stretch |
| marginal_read | marginal | 0 bits | 0 bits | five corners, 20 samples each | extracted core | met |
| sense_margin (project row) | marginal | at least 300 mV | 544 mV | sf_hot, sample 10 | extracted core | met |
| column_current (project row) | marginal | at most 20 uA | 16.6 uA | ff_hot, sample 4 | extracted core | met |
| core_read (sense_core.toml) | marginal | 0 bits | 0 bits | tt, ss_cold, ff_hot | extracted core | met |
| por_trip | por_slow | 1.2 V to 1.55 V | 1.365 V to 1.378 V | fs_cold, ff_hot | schematic | met |
| por_pulse | por_fast | at least 1 us | 2.01 us | ff_hot | schematic | met |
| por_dip_pulse (goal) | por_fast | at least 1 us | 1.64 us | fs_cold | schematic | met |
| bias_start | bias_start | at most 1 us, goal 0.4 us | 0.204 us | ss_cold | extracted core | met |
| pd_current | pd_current | at most 2 uA | 0.530 uA | ff_hot | extracted core | met |
| pd_por_current | pd_current | at most 1 uA | 0.485 uA | ff_hot | schematic | met |
| model_agreement | model | at most 10 % | 5.5 % | fs_cold | model against extracted core | met |
| model_trip_kohm (project row) | model | 30 kOhm to 80 kOhm | 41.5 kOhm to 51.0 kOhm | ff_hot, ss_cold | model | met |
| seq_bench | seq_bench | 0 failures | 0 | logic simulation around the model | logic | met |
| seq_reset | seq_reset | 0 unknown outputs | 0 | Icarus | logic | met |
| seq_setup_slack | seq_flow | at least 0 ns | 2.168 ns | slow Liberty | routed logic | met |
| seq_hold_slack | seq_flow | at least 0 ns | 0.129 ns | fast Liberty | routed logic | met |
| seq_route_violations | seq_flow | 0 | 0 | detailed route | routed logic | met |
| seq_derate | seq_flow | at least 5 % | 5 % | both Liberty corners | routed logic | met |

Every planted fault is caught in the same run: the POR's swapped RC (por_pulse), the reference resistor's misplaced jumper in the layout script (model_trip_kohm, 24.8 kOhm to 27.1 kOhm at four corners, while ss_cold stays at 30.6 kOhm), the dropped PD rule of the power-on wait (seq_bench) and, in the sense core's configuration, the open mirror gate (LVS).

The drawn sense core passes DRC in the kit's KLayout deck and Magic's full rules, and its LVS matches 150 devices and 14 ports. It measures 108 um by 81.3 um (8778 um2), with 962 fF of extracted wiring. Its four slices stand at a 27 um pitch below a common-centroid row of the mirror master and its four slice units (two fingers each, dummies at both ends), with the clamps in one row and the reference clamp in the middle, and each latch is drawn as two mirrored halves.

![drawn sense core](doc/sense_core.png)

`doc/sense_core.png` is drawn from `build/gds/sense_core.gds` by `layout/render.py` (`make render`).

The wake-up current is that of the analog blocks and array on transistors, since the sequencer runs in Verilator and draws nothing in these runs. The routed sequencer draws 36.9 uA while reading and 0.29 uA when idle at 20 MHz (seq_flow, typical Liberty), so the whole macro takes about 301 uA during a wake-up at tt, as an estimate. ngspice drops the temperature coefficient of res_xhigh_po, so the POR pulse and current at 85 C are as simulated, and in silicon the pulse is about 13 % shorter and the detector current about 15 % higher there. The offset bench gives the spread of the latch's offset. The drawn latch also has a systematic offset, 0.9 mV to 9.5 mV for an unmismatched slice at the crossings of `doc/crossings.rst`, which the sigma row leaves out. The latch decides within 2.5 ns at tt and 13.6 ns at ss_cold for a programmed cell (model bench), and a 20 mV step in about 28 ns at the ss crossing with low resistance, inside the 50 ns before the shadow register loads. The offset bench therefore searches within three times the latch's decision time for a 20 mV step, and at least 12 ns. Six corner crossings outside the specification's corners are in `doc/crossings.rst`.

## Use

Two commands set up and check the macro on a fresh machine that has the PDK and the tools below:

| command | what it does |
|---|---|
| `make` | builds the antifuse model, the co-simulated sequencer and the sense core's GDS, then simulates the whole macro's wake-up at the typical corner and prints its figures |
| `make test` | runs the measurement scripts' tests, then `signoff run signoff/sense_core.toml` (DRC, LVS and the marginal read of the extracted core) and `signoff run signoff/gibor.toml` over every corner, mismatch sample and planted fault, with the model bench, the logic testbench, the reset test and the OpenROAD flow |

The project needs ngspice 45 with its d_cosim code model, OpenVAF, Verilator, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with pytest, matplotlib and the klayout module, Magic and Netgen (which `signoff` runs for DRC and LVS), the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off command. `signoff` judges every row of the specification and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. While rows stay open the verdict is `SIGNOFF OPEN`, and the open rows with their reasons are listed in `signoff/pending`.

## Files

| path | content |
|---|---|
| `va/antifuse.va` | antifuse cell as a resistor with a plate capacitance, compiled by OpenVAF |
| `spice/` | one block a file: `af_array`, `wl_driver`, `bias`, `por`, `sense_core`, and the top `gibor_analog` |
| `rtl/gibor_seq.sv` | sequencer and 256-bit shadow register |
| `rtl/gibor_cosim.sv` | wrapper for ngspice's d_cosim, with a 9-bit error count against the expected pattern |
| `rtl/gibor_model.sv` | real-number model of the macro around the sequencer |
| `rtl/tb/` | logic testbench around the model, reset test, and the model's run for the model bench |
| `flow/gibor_seq/` | configuration, constraints and gate-level activity testbench of the sequencer's OpenROAD flow |
| `benches/` | ngspice testbenches, one for each figure of the specification, and in `benches/model/` the decks of the model bench |
| `scripts/` | the model bench, the flow script, the datasheet's plots, the array netlist and the test patterns |
| `layout/` | `sense_core.py`, the klayout.db script that draws the sense core, and `render.py`, which draws `doc/sense_core.png` from the built GDS |
| `signoff/` | sign-off configurations of the macro (`gibor.toml`) and of the drawn sense core (`sense_core.toml`), the locked limits and the pending list |
| `crossings/` | configuration of six corner crossings that `make crossings` runs outside CI |
| `mk/` | make fragments for the co-simulated sequencer, the logic testbench and reset test, the layout, the crossings, the flow and the datasheet's plots |
| `tests/` | pytest tests, test patterns (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | datasheet with its plots, design review table, design failures, crossing results and the drawn core's picture |
