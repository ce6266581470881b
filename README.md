# GIBOR

GIBOR is a 256-bit one-time-programmable trim store for a CMOS image sensor, built as a hard macro on SKY130. At wake-up it reads a 16 by 16 array of metal-to-metal antifuses through clamped current-mode sense amplifiers into a shadow register, raises READY and powers down to leakage. The register keeps the trim word until the next wake-up or power-on reset.

Each bitline is held near 0.2 V by an NMOS clamp. Its current is compared with that of a reference column, a 50 kOhm res_high_po resistor behind an access device and a clamp of the same sizes, through a PMOS mirror, so the trip resistance is set by the reference resistor and not by VCLAMP, VDD or the MOS corner. Each row takes one clock. In the high phase every wordline is off and EQ equalises each sense node and its latch reference to VEQ, a level drawn from the mirror master's own unit devices. In the low phase the sense node integrates the difference between the cell current and the mirrored reference current, and at the next rising edge a PMOS StrongARM latch compares it with its floating reference and a set-reset stage holds the bit, which the shadow register loads at the falling edge. A cell in the kilohms, a partly broken-down dielectric, lands on the side that its resistance gives, whatever the row before it read.

```
              +-----+
  VDD ------->| por |--------------+-------------------------------> POR_N
              +-----+              v
  PD  --------------------->+------------+
  CLK --------------------->| gibor_seq  |-------------------------> READY, WORD[255:0]
                            +-+--+-----+-+
                           EN |  |     | WL_SEL[15:0]
                              |  | PHASE, EQ_HOLD
                              |  v     v
                              | +--------------+ WLEN +-----------+ WL[15:0] +----------+
                              | | sense_timing |----->| wl_driver |--------->| af_array |
                              | +------+-------+      |    x16    |          |  16 x 16 |
                              |        | SAE, EQ      +-----------+          +----+-----+
              +------+        v        v                                          |
              | bias |------->+----------------------+         BL[15:0]          |
              +------+ VCLAMP | sense_core x4        |<--------------------------+
                              | reference column,    |
                              | four slices each     +--> SA_Q[15:0] to gibor_seq
                              +----------------------+
```

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, -40 C to 85 C |
| CLK | input | 20 MHz, 45 % to 55 % duty cycle, running whenever a read may happen |
| PD | input | high holds the analog blocks off, a falling edge starts a read |
| POR_N | output | low while VDD is below the power-on trip and for the reset pulse after it |
| READY | output | high once WORD holds a complete read since the last reset |
| WORD[255:0] | output | bit 16r+c is cell (r, c), 1 for a programmed (low-resistance) cell |

A falling edge of PD, synchronised in two flops, raises EN, which starts the bias, the reference columns and the clamps. EQ is held through the last of 7 bias clocks, and then each of the 16 rows takes one clock, so READY rises 1.35 us after PD falls and EN falls with it. A rising PD stops a read at once, also with CLK stopped. After POR_N rises, a read with PD already low waits 65536 clocks (3.28 ms) for the supply, whether PD was held low since power-on or released while POR_N was still low. Only a PD released after POR_N has risen waits just for the read. In power-down EN is low, the bias pulls its gates to the rails, every bitline, sense node and latch reference sits at VSS and every wordline is low. Of the analog blocks and array only the POR detector then draws current; the logic, which holds WORD, leaks beside it (`doc/datasheet.rst`, power-down).

## Results

The sense core is drawn (`layout/sense_core.py`), and every bench that contains it simulates its extraction by Magic. The bias, POR, wordline drivers, sense timing and array are simulated from their schematics with junction areas and estimated wire loads. The view column says which: "extracted core" where the bench contains the drawn sense core, "schematic" where it contains none.

Every figure below is from one clean-clone run of `.ci/run` with an empty HOME on commit 7bb770c, which took 45.0 minutes (2699 s) on eight cores, with six model-bench runs of the crossings at low priority beside it, and ended with `SIGNOFF PASS` for `signoff/sense_core.toml` and `SIGNOFF OPEN` for `signoff/gibor.toml`. The open items are listed in `signoff/pending`, which CI prints: the neighbour-shift row, the two stretch rows, the reference fault that model_trip_kohm does not catch, CI's wall time, and the drawn bias, POR and wordline driver with their configurations, not yet built. CI is to finish within 20 minutes on eight cores, and a clean-clone run on commit 1367714 with nothing beside it took 39.7 minutes (2379 s) to the same verdicts. Each row gives the worst value over the corners or mismatch samples that it names; the datasheet (`doc/datasheet.rst`) gives the ranges, the timing, the model's parameters, the power-down and wake-up energy, and the plots.

| row | bench | limit | worst | where | view | status |
|---|---|---|---|---|---|---|
| read_typical | wakeup | 0 bits | 0 bits | tt | extracted core | met |
| read_corners | wakeup | 0 bits | 0 bits | every corner | extracted core | met |
| read_permuted (project row) | wakeup_permuted | 0 bits | 0 bits | tt | extracted core | met |
| wake_time | wakeup | at most 3 us | 1.3485 us | ss_cold | extracted core | met |
| wake_time_stretch | wakeup | at most 1.5 us | 1.3485 us | ss_cold | extracted core | met |
| wake_current | wakeup | at most 400 uA | 193 uA | tt | extracted core | met |
| wake_current_analog (project stretch row) | wakeup | at most 150 uA | 193 uA | tt | extracted core | missed, listed |
| offset_sigma | offset | at most 5 mV | 3.80 mV | tt, 30 samples | extracted core | met |
| offset_sigma_stretch | offset | at most 3 mV | 3.80 mV | tt, 30 samples | extracted core | missed, listed |
| latch_decision (project row) | offset | at most 8 ns | 4.74 ns | ss_cold | extracted core | met |
| marginal_read | marginal | 0 bits | 0 bits | every corner, 20 samples each | extracted core | met |
| sense_margin (project row) | marginal | at least 300 mV | 432 mV | sf_hot, sample 5 | extracted core | met |
| sense_margin_duty45, _duty55 (project rows) | marginal | at least 300 mV | 564 mV, 488 mV | ss_cold | extracted core | met |
| column_current (project row) | marginal | at most 20 uA | 16.2 uA | ff_hot, sample 12 | extracted core | met |
| core_read (sense_core.toml) | marginal | 0 bits | 0 bits | tt, ss_cold, ff_hot | extracted core | met |
| por_trip | por_slow | 1.2 V to 1.55 V | 1.368 V to 1.379 V | fs_cold, ff_hot | schematic | met |
| por_pulse | por_fast | at least 1 us | 2.24 us | ff_hot | schematic | met |
| por_dip_pulse (project stretch row and goal) | por_fast | at least 1 us | 1.78 us | fs_cold | schematic | met |
| bias_start | bias_start | at most 1 us, goal 0.28 us | 0.199 us | fs_cold | extracted core | met |
| pd_current | pd_current | at most 2 uA | 0.572 uA | ff_hot | extracted core | met |
| pd_por_current | pd_current | at most 1 uA | 0.485 uA | ff_hot | schematic | met |
| model_agreement | model | at most 10 % | 4.1 % | sf_hot | model against extracted core | met |
| model_trip_kohm (project row) | model_trip | 30 kOhm to 80 kOhm | 46.6 kOhm to 51.1 kOhm | ff_hot, ss_cold | model | met |
| neighbour_shift (project row) | model | at most 5 % | 12.0 % | ff_hot | extracted core | missed, listed |
| seq_bench | seq_bench | 0 failures | 0 | logic simulation around the model | logic | met |
| seq_reset | seq_reset | 0 unknown outputs | 0 | Icarus | logic | met |
| seq_setup_slack | seq_flow | at least 0 ns | 2.643 ns | slow Liberty | routed logic | met |
| seq_hold_slack | seq_flow | at least 0 ns | 0.131 ns | fast Liberty | routed logic | met |
| seq_route_violations | seq_flow | 0 | 0 | detailed route | routed logic | met |
| seq_derate | seq_flow | at least 5 % | 5 % | both Liberty corners | routed logic | met |

The drawn sense core passes DRC in the kit's KLayout deck and Magic's full rules, and its LVS matches 225 devices and 14 ports (9418.7 um2). The planted faults are caught by por_pulse (the POR's swapped RC), seq_bench (the dropped PD rule of the power-on wait) and, in the sense core's configuration, LVS (the open mirror gate); the reference resistor's misplaced jumper moves the model's trip only to 37.5 kOhm to 40.9 kOhm, inside model_trip_kohm, and stays listed.

![drawn sense core](doc/sense_core.png)

`doc/sense_core.png` is drawn from `build/gds/sense_core.gds` by `layout/render.py` (`make render`).

## Use

Two commands set up and check the macro on a fresh machine that has the PDK and the tools below:

| command | what it does |
|---|---|
| `make` | builds the antifuse model, the co-simulated sequencer and the sense core's GDS, then simulates the whole macro's wake-up at the typical corner and prints its figures |
| `make test` | runs the measurement scripts' tests, then `signoff run signoff/sense_core.toml` (DRC, LVS and the marginal read of the extracted core) and `signoff run signoff/gibor.toml` (every corner, mismatch sample and planted fault, the model bench, the logic testbench, the reset test and the OpenROAD flow) side by side |

The project needs ngspice 45 with its d_cosim code model and the KLU solver, OpenVAF, Verilator, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with pytest, matplotlib and the klayout module, Magic and Netgen (which `signoff` runs for DRC and LVS), the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off command. `signoff` judges every row of the specification and prints a verdict as its last line. Only `SIGNOFF PASS` is signed off. While rows stay open the verdict is `SIGNOFF OPEN`, and the open rows with their reasons are listed in `signoff/pending`, which CI prints. `make crossings` runs six corner crossings outside CI (`doc/crossings.rst`), and `make logic-leakage`, after `make seq-flow`, the logic's power-down leakage.

## Files

| path | content |
|---|---|
| `va/antifuse.va` | antifuse cell as a resistor with a plate capacitance, compiled by OpenVAF |
| `spice/` | one block a file: `af_array` (written by `scripts/af_array.py`), `wl_driver`, `bias`, `por`, `sense_core`, `sense_timing`, and the top `gibor_analog` |
| `rtl/gibor_seq.sv` | sequencer and 256-bit shadow register |
| `rtl/gibor_cosim.sv` | wrapper for ngspice's d_cosim, 19 bits in and 29 bits out, with a 9-bit error count against the expected pattern |
| `rtl/gibor_model.sv` | real-number model of the macro around the sequencer |
| `rtl/tb/` | logic testbench around the model, reset test, and the model's run for the model bench |
| `flow/gibor_seq/` | configuration, constraints and gate-level activity testbench of the sequencer's OpenROAD flow |
| `benches/` | ngspice testbenches, one for each figure of the specification, and in `benches/model/` the decks of the model bench |
| `scripts/` | the model bench, the flow script, the logic leakage, the datasheet's plots, the array netlist and the test patterns |
| `layout/` | `sense_core.py`, the klayout.db script that draws the sense core, its drawing primitives, and `render.py`, which draws `doc/sense_core.png` from the built GDS |
| `signoff/` | sign-off configurations of the macro (`gibor.toml`) and of the drawn sense core (`sense_core.toml`), the locked limits and the pending list |
| `crossings/` | configuration of the six corner crossings |
| `mk/` | make fragments for the co-simulated sequencer, the logic testbench and reset test, the layout, the crossings, the flow, the logic leakage and the datasheet's plots |
| `tests/` | pytest tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | datasheet with its plots, design review table, design failures, crossing results and the drawn core's picture |
