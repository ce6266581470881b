GIBOR datasheet
===============

GIBOR is a 256-bit one-time-programmable trim store for SKY130, built as a hard macro. A 16 by 16 array of metal-to-metal antifuses is read once at wake-up into a shadow register, which then supplies the trim word while the analog blocks are off. Each column is read through an NMOS clamp that holds its bitline near 0.2 V, and its current is compared with that of a reference column, a 50 kOhm res_high_po resistor behind an access device and a clamp of the same sizes, through a PMOS mirror. Each row takes one clock: the sense node and the latch's own reference node are equalised in the high phase, the sense node integrates the difference of the two currents in the low phase, and a PMOS StrongARM latch decides at the next rising edge. A cell in the kilohms lands on the side that its resistance gives. READY rises once all 256 bits are loaded.

Views and runs
--------------

Every figure below names the view that produced it:

========= =======================================================================================================================================================
View      Meaning
========= =======================================================================================================================================================
extracted transistor simulation with the drawn sense core extracted by Magic, the other blocks from their schematics with junction areas and estimated wire loads
schematic transistor simulation with no drawn block in the bench
model     the real-number model ``rtl/gibor_model.sv`` at the block parameters that the model bench measured at the same corner
logic     the sequencer in Icarus Verilog, or its routed netlist from the OpenROAD flow
========= =======================================================================================================================================================

Unless a row says otherwise, the figures are from the clean-clone run of ``.ci/run`` with an empty HOME on commit 7bb770c, which took 45.0 minutes (2699 s) on eight cores, with six model-bench runs of the crossings at low priority beside it, and ended with ``SIGNOFF PASS`` for ``signoff/sense_core.toml`` and ``SIGNOFF OPEN`` for ``signoff/gibor.toml``, whose open items are listed in ``signoff/pending``. A range gives the least and the greatest value over the corners (tt, ss_cold, ff_hot, sf_hot, fs_cold) or the mismatch samples that the row names. The figures at the crossings come from ``make crossings``, as ``doc/crossings.rst`` says.

Ports
-----

The ports and their functions are in the README's table. CLK runs at 20 MHz with a duty cycle of 45 % to 55 % whenever a read may happen, and VDD lies between 1.62 V and 1.98 V from -40 C to 85 C.

Operation
---------

A falling edge of PD is synchronised in two flops and raises EN, which starts the bias, the reference columns and the clamps. The bias has 7 clocks, the last of them with EQ held high by EQ_HOLD, so every sense node starts the first row equalised. Each row then takes one clock. WL_SEL[r] is set at the falling edge that starts row r. ``spice/sense_timing.spice`` turns the clock's phase into the analog controls: as the phase falls, EQ falls and the wordline enable rises about a nanosecond later, so the sense node integrates through the low phase; as the phase rises, SAE rises at once and the latch decides; a chain of sixteen kit delay cells later the wordline enable falls, and about a nanosecond after that SAE falls and EQ rises for the rest of the high phase. A set-reset stage holds each slice's decision through the latch's reset, and the shadow register loads row r at the falling edge that ends its strobe. READY rises 27 clocks after PD falls, and EN falls with it. A rising PD stops a read at once, also with CLK stopped, and READY then stays low until a later read completes. WORD keeps its value in power-down and changes only at a row's load or at a power-on reset.

After POR_N rises the first read waits 65536 clocks (3.28 ms). A PD falling edge after POR_N has risen, where PD was high at some time after POR_N rose, ends the wait at once, so a system that holds PD high until POR_N has risen gets its wake-up time from the first release. A PD that is low when POR_N rises, whether it was held low from power-on or released while POR_N was still low, waits the full count. A supply that rises more slowly than 1.62 V in 12 ms must keep PD high until VDD is within range.

Timing
------

============================================= ================= ========= =====================================================
Parameter                                     Value             View      Source
============================================= ================= ========= =====================================================
clock frequency                               20 MHz            all       every bench
clock duty cycle                              45 % to 55 %      extracted marginal at 45 % and 55 %, ss_cold and ff_hot
wake-up time, PD fall after POR_N to READY    1.348 us          extracted wakeup, every corner (1.3483 us to 1.3485 us)
wake-up time, logic                           1.348 us          logic     seq_bench
bias wait after EN                            7 clocks          logic     ``rtl/gibor_seq.sv``, EQ held in the last
bias settling from zero                       0.10 to 0.20 us   extracted bias_start, every corner; 0.09 to 0.20 us at the crossings
strobe window, SAE rise to the wordline off   4.49 to 10.25 ns  extracted model bench (t_strobe_ns), every corner
low phase lost before the integration         0.70 to 1.55 ns   extracted model bench (t_gap_ns), every corner
latch decision, 20 mV either side of the trip 2.58 to 4.74 ns   extracted offset (t_decide_ns), every corner; 2.50 to 4.63 ns at the crossings
latch decision, 30 mismatch samples           3.17 to 3.28 ns   extracted offset, tt
SAE to Q, 1 kOhm cell                         1.70 to 4.39 ns   extracted model bench (t_latch_ns), every corner
power-on wait after POR_N rises, PD low       65536 clocks      logic     seq_bench
slowest linear supply ramp to 1.62 V, PD low  12 ms             logic     seq_bench, POR trip at 1.2 V
POR_N low after VDD reaches 1.62 V, 1 us ramp 2.24 to 3.95 us   schematic por_fast, every corner
POR_N low after a dip, 13 dips swept          1.78 to 2.17 us   schematic por_fast (dip_pulse_us), every corner
============================================= ================= ========= =====================================================

The latch's worst decision time for a 20 mV input is 4.74 ns, at ss_cold, against the 8 ns of the project row latch_decision; at the six crossings it is at most 4.63 ns (ss_rclow_cold). It is shorter than the strobe window at every corner, so the wordline stays on until the latch has decided. The clock's duty cycle splits each row between equalising and integrating, and the benches run at 50 %.

Electrical characteristics
--------------------------

============================================= ============= ================= ========= ==========================================
Parameter                                     Limit         Value             View      Bench and corners
============================================= ============= ================= ========= ==========================================
read errors, checkerboard with marginal cells 0 bits        0 bits            extracted wakeup, every corner
read errors, rows and columns all different   0 bits        0 bits            extracted wakeup_permuted, tt
marginal read, 5 kOhm and 500 kOhm            0 bits        0 bits            extracted marginal, every corner, 20 samples
sense-node margin at the strobe               300 mV min    432 to 653 mV     extracted marginal, every corner, 20 samples
sense-node margin, 45 % and 55 % duty         300 mV min    488 to 577 mV     extracted marginal, ss_cold and ff_hot
peak column current                           20 uA max     7.3 to 16.2 uA    extracted marginal, every corner, 20 samples
trip resistance, model                        30 to 80 kOhm 46.6 to 51.1 kOhm model     model bench, every corner
model against transistors                     10 % max      1.1 to 4.1 %      model     model bench, every corner
trip shift with the neighbours' data          5 % max       6.3 to 12.0 %     extracted model bench, every corner (open)
latch offset sigma                            5 mV max      3.80 mV           extracted offset, tt, 30 samples
latch offset sigma, stretch                   3 mV max      3.80 mV           extracted offset, tt, 30 samples (open)
average wake-up current, analog               400 uA max    193 uA            extracted wakeup, tt
average wake-up current, analog, stretch      150 uA max    193 uA            extracted wakeup, tt (open)
power-down current, analog and array          2 uA max      0.572 uA          extracted pd_current, ff_hot
POR detector current in power-down            1 uA max      0.485 uA          schematic pd_current, ff_hot
POR trip on a 1 ms ramp                       1.2 to 1.55 V 1.368 to 1.379 V  schematic por_slow, every corner
============================================= ============= ================= ========= ==========================================

The analog wake-up current over the corners is 146 uA (ss_cold) to 248 uA (ff_hot), and 187 uA at tt for the permuted pattern. It is that of the analog blocks and array on transistors, since the sequencer runs in Verilator in the wakeup bench and draws nothing there. The equalise level is drawn from the mirror master's unit devices, and nine of its ten units and its load are on only during EQ; a lighter load, which would meet the 150 uA stretch, left the sense nodes unequalised at ss_cold with a 45 % high phase (``doc/failures.rst``).

Wake-up energy and power-down
-----------------------------

========================================================= ========= ========= ==========================================================
Figure                                                    Value     View      Source
========================================================= ========= ========= ==========================================================
analog and array, PD fall to READY, tt                    0.469 nJ  extracted wakeup: 193.05 uA at 1.8 V for 1.3484 us
logic while reading, tt                                   0.122 nJ  logic     seq_flow: 50.4 uA at 1.8 V for 1.348 us, typical Liberty
whole wake-up, tt                                         0.59 nJ   both      the sum of the two rows above, an estimate
logic when idle, 20 MHz                                   0.29 uA   logic     seq_flow, typical Liberty
power-down, analog blocks and array                       0.572 uA  extracted pd_current, ff, 1.98 V, 85 C
power-down, of which the POR detector                     0.485 uA  schematic pd_current, ff, 1.98 V, 85 C
power-down, logic, on the kit's cell netlists             0.177 uA  logic     ``make logic-leakage``, routed netlist, ff, 1.98 V, 85 C
power-down, logic, from the kit's ff Liberty              9.22 uA   logic     ``make logic-leakage``, sky130_fd_sc_hd__ff_100C_1v95
========================================================= ========= ========= ==========================================================

In power-down EN is low, so every analog block is off but the POR detector, and the logic holds WORD. pd_current, the specification's row, covers the analog blocks and array. The logic's leakage is given beside it from the routed sequencer (``make logic-leakage`` after ``make seq-flow``, run in the clean clone of commit ad34925 after its CI run; the logic is the same at 7bb770c), once simulated on the kit's transistor netlists of its 843 logic cells (302 flops) with WORD holding a checkerboard (0.169 uA with WORD at zero), and once summed from the kit's ff Liberty at 1.95 V and 100 C, which gives about fifty times more for the same cells. Neither is part of pd_current.

The POR's detector uses res_xhigh_po, whose temperature coefficient ngspice drops. In silicon its resistance falls about 13 % from 27 C to 85 C, so at 85 C the POR pulse is about 13 % shorter and the detector current about 15 % higher than simulated. The figures above are as simulated.

Latch offset
------------

The offset bench reads slice 0 through the real path: a resistor on its bitline behind an access device, SN floating at the strobe and compared with the slice's own reference REF. It bisects the resistor to the latch's trip and prints SN minus REF as the strobe rises, and the decision time for 20 mV either side. Over 30 mismatch samples at tt the sigma is 3.80 mV and the mean 0.34 mV. A slice with no mismatch has an offset of -2.52 mV to 1.60 mV over the corners and -1.26 mV to 1.33 mV at the crossings, which the sigma leaves out.

Trip resistance
---------------

The trip resistance is where a cell's current, integrated from the wordline's rise, equals the mirrored reference current integrated from the end of EQ. The model computes it from the bitline voltage V_BL of a column reading a cell near the trip, the reference current I_REF, the slice's mirror ratio at SN = VP, the access resistance R_ACC and the wordline delay T_WORDLINE, all simulated at the corner:

   R_trip = V_BL (1 - T_WORDLINE / t_int) / (MIRROR_RATIO I_REF) - R_ACC

with t_int the low phase, 25 ns at 20 MHz, less T_GAP. T_WORDLINE is a fit of the wordline's rise to a step: the charge that a 50 kOhm cell did not take while its wordline rose, over its current at the strobe. The model bench (``scripts/model_bench.py``, decks in ``benches/model/``) measures these parameters on the extracted core, runs the model on them (``rtl/tb/gibor_model_run.sv``, a supply ramp and a checkerboard read with a row of cells at 0.8 and 1.25 times the trip), and then finds the transistor trip by a secant on SN minus REF at the strobe, in four sense cores on one clamp gate as in the macro: slice 0 of the first two read after a blank and after a programmed cell in a checkerboard row, and of the other two after a blank cell with all three neighbours blank or all programmed.

The model's parameters at each corner:

=============== ====== ======= ====== ====== =======
Parameter       tt     ss_cold ff_hot sf_hot fs_cold
=============== ====== ======= ====== ====== =======
V_BL (mV)       194.2  145.1   250.0  202.3  175.5
I_REF (uA)      3.768  2.702   5.118  3.837  3.478
MIRROR_RATIO    0.9999 0.9998  0.9999 0.9989 1.0004
R_ACC (Ohm)     1013   1045    959    1235   787
C_SN (fF)       68.9   70.9    71.6   70.7   67.5
T_WORDLINE (ns) 1.04   0.70    0.62   1.43   0.85
T_GAP (ns)      0.95   1.55    0.71   1.29   0.70
T_STROBE (ns)   6.07   10.25   4.49   8.27   4.50
T_LATCH (ns)    2.40   4.39    1.70   3.16   1.82
T_BIAS (us)     0.119  0.162   0.082  0.130  0.079
V_POR (V)       1.374  1.370   1.379  1.376  1.367
T_POR (us)      3.10   4.10    2.37   3.54   2.92
=============== ====== ======= ====== ====== =======

The trip resistance from the model and from the transistors:

================================================= ===== ======= ====== ====== =======
Figure                                            tt    ss_cold ff_hot sf_hot fs_cold
================================================= ===== ======= ====== ====== =======
model trip (kOhm)                                 48.3  51.1    46.6   48.4   47.9
transistor trip after a blank cell (kOhm)         48.6  50.7    45.5   50.1   47.1
transistor trip after a programmed cell (kOhm)    48.8  52.0    45.6   50.4   47.3
larger difference, model_agreement (%)            1.1   1.7     2.6    4.1    1.7
transistor trip, neighbours blank (kOhm)          51.7  52.9    49.4   53.0   50.2
transistor trip, neighbours programmed (kOhm)     46.9  49.6    43.5   48.5   45.5
neighbour shift (%)                               9.2   6.3     12.0   8.5    9.4
model read, unknown bits                          0     0       0      0      0
model wake-up time (us)                           1.348 1.348   1.348  1.348  1.348
================================================= ===== ======= ====== ====== =======

The model bench also runs at the six crossings of ``doc/crossings.rst``, where nothing of the model is set by hand: the model's trip is 44.7 kOhm to 53.7 kOhm and differs from the transistor slices in a checkerboard row by 0.9 % to 8.6 %, as a check of the model away from the corners it was built at. The neighbours' data moves a slice's trip by 6.3 % to 12.0 % over the corners (6.3 % to 12.0 % at the crossings too), against the 5 % of the project row neighbour_shift, which stays open (``doc/failures.rst``). The model reads the checkerboard and its row of cells at 0.8 and 1.25 times the trip without an error at every corner.

Logic
-----

The sequencer is taken through the PDK's stock OpenROAD flow with the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) sky130_fd_sc_hd Liberty, a 20 MHz clock and a 5 % derate (``make seq-flow``). Each row's control outputs are timed at the half-cycle edges that launch them, the latch outputs are taken at the falling edge half a period after their strobe, and a duty cycle of 45 % is covered as 2.5 ns of extra uncertainty.

=============================================== ======== ===================================
Figure                                          Value    Source
=============================================== ======== ===================================
worst setup slack, slow and fast                2.643 ns seq_flow, routed, 5 % derate
worst hold slack, slow and fast                 0.131 ns seq_flow, routed, 5 % derate
detailed-route DRC violations                   0        seq_flow
derate applied                                  5 %      seq_flow
logic current while reading, 20 MHz             50.4 uA  seq_flow, typical Liberty
logic current when idle, 20 MHz                 0.29 uA  seq_flow, typical Liberty
logic testbench failures                        0        seq_bench, around the model
outputs unknown after POR                       0        seq_reset, Icarus
=============================================== ======== ===================================

Drawn sense core
----------------

The sense core (``layout/sense_core.py``) passes DRC in the kit's KLayout deck and Magic's full rules, and its LVS matches 225 devices and 14 ports. It measures 9418.7 um2, with four slices at a 27 um pitch below a row of clamps, a common-centroid row of the mirror master and its four slice units with their off copies on REF and dummies at both ends, and the equalise level's ten units in a row of their own. Each latch is drawn as two mirrored halves about the slice's centre, with its input pair in common centroid.

Planted faults
--------------

In the same run the POR's swapped RC is caught by por_pulse (0.916 us at fs_cold), the dropped PD rule of the power-on wait by seq_bench (14 failures) and, in the sense core's configuration, the open mirror gate by LVS. The reference resistor's misplaced jumper moves the model's trip to 37.5 kOhm to 40.9 kOhm, inside the window of model_trip_kohm, so that row does not catch it; the sense core's LVS sees its open resistor ends, and the miss is listed in ``signoff/pending``.

Plots
-----

The plots are drawn by ``scripts/datasheet_plots.py`` (``make datasheet-plots``) from the clean-clone run of commit 7bb770c.

.. figure:: plots/wakeup.png

   Wake-up at tt, extracted view: PD, EN, the first and last wordline select, SAE, READY and the supply current.

.. figure:: plots/margin.png

   Sense-node margin at the strobe over corners and mismatch samples, extracted view, with the 300 mV project limit.

.. figure:: plots/trip.png

   Trip resistance over corners from the model and from the transistor slices in a checkerboard row, with the 30 kOhm and 80 kOhm project limits.

.. figure:: plots/por.png

   POR release on the 1 ms and the 1 us ramp at tt, schematic view.

.. figure:: sense_core.png

   The drawn sense core, from ``build/gds/sense_core.gds`` by ``layout/render.py``.
