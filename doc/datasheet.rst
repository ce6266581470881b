GIBOR datasheet
===============

GIBOR is a 256-bit one-time-programmable trim store for SKY130, built as a hard macro. A 16 by 16 array of metal-to-metal antifuses is read once at wake-up into a shadow register, which then supplies the trim word while the analog blocks are off. Each column is read through an NMOS clamp that holds its bitline near 0.2 V, and its current is compared with that of a reference column, a 50 kOhm res_high_po resistor behind an access device and a clamp of the same sizes, through a PMOS mirror. The sense node of each column is equalised to a copy of the mirror gate before each row and then integrates the difference of the two currents for the low half of a clock, so a cell in the kilohms lands on the side that its resistance gives. READY rises once all 256 bits are loaded.

Views and runs
--------------

Every figure below names the view that produced it:

========= =======================================================================================================================================================
View      Meaning
========= =======================================================================================================================================================
extracted transistor simulation with the drawn sense core extracted by Magic, the other blocks from their schematics with junction areas and estimated wire loads
schematic transistor simulation with no drawn block in the bench
model     the real-number model ``rtl/gibor_model.sv`` at the block parameters of the same corner
logic     the sequencer in Icarus Verilog, or its routed netlist from the OpenROAD flow
========= =======================================================================================================================================================

Unless a row says otherwise, the figures are from the clean-clone run of ``.ci/run`` on commit e54737e, which took 18.5 minutes on eight cores. A range gives the least and the greatest value over the corners (tt, ss_cold, ff_hot, sf_hot, fs_cold) or the mismatch samples that the row names.

Ports
-----

=========== ========= =====================================================================
Port        Direction Function
=========== ========= =====================================================================
VDD, VSS    supply    1.62 V to 1.98 V, -40 C to 85 C
CLK         input     20 MHz, duty cycle 45 % to 55 %, running whenever a read may happen
PD          input     high holds the analog blocks off, a falling edge starts a read
POR_N       output    low while VDD is under the power-on trip and for the reset pulse after it
READY       output    high once WORD holds a complete read, low from the start of a read and after a reset
WORD[255:0] output    bit 16r+c is cell (r, c), 1 for a programmed (low-resistance) cell
=========== ========= =====================================================================

Operation
---------

A falling edge of PD is synchronised in two flops and raises EN, which starts the bias, the reference columns and the clamps. After 12 clocks each row takes two clocks. EQ is high for the high phase of the row's first clock with every wordline off, WL_SEL[r] rises at the falling edge that ends EQ, SAE rises at the next rising edge, and the following rising edge loads the row's 16 latch outputs into WORD. READY rises one clock after row 15 is loaded, and EN falls with it. A rising PD stops a read at once, also with CLK stopped, and READY then stays low until a later read completes. WORD keeps its value in power-down and changes only at a row's load or at a power-on reset.

After POR_N rises the first read waits 65536 clocks (3.28 ms). A PD falling edge after POR_N has risen, where PD was high at some time after POR_N rose, ends the wait at once, so a system that holds PD high while the supply ramps gets its wake-up time from the first release. A PD held low from power-on waits the full count.

Timing
------

============================================= ================= ========= ================================================
Parameter                                     Value             View      Source
============================================= ================= ========= ================================================
clock frequency                               20 MHz            all       every bench
clock duty cycle                              45 % to 55 %      extracted copy of the marginal deck of commit 52f60c4, ss_cold
wake-up time, PD fall to READY                2.398 us          extracted wakeup, every corner
wake-up time, logic                           2.398 us          logic     seq_bench
bias wait after EN                            12 clocks         logic     ``rtl/gibor_seq.sv``
bias settling from zero                       0.119 to 0.204 us extracted bias_start, every corner
power-on wait after POR_N rises, PD low       65536 clocks      logic     seq_bench (cases R2, the 12 ms ramp)
slowest linear supply ramp to 1.62 V, PD low  12 ms             logic     seq_bench, POR trip at 1.2 V
latch decision after SAE                      1.4 to 13.6 ns    extracted model bench (t_latch_ns), 1 kOhm cell
POR_N low after VDD reaches 1.62 V, 1 us ramp 2.01 to 3.45 us   schematic por_fast
POR_N low after a dip to 0.7 V for 10 us      1.64 to 2.60 us   schematic por_fast
============================================= ================= ========= ================================================

A supply that rises more slowly than 1.62 V in 12 ms must keep PD high until VDD is within range. The wait is counted from a POR release that may come at 1.2 V, and a read at a lower supply than 1.62 V has no headroom. The clock's duty cycle splits each row between equalising and integrating, and the benches run at 50 %.

Electrical characteristics
--------------------------

============================================= ============= ================= ========= ==================================
Parameter                                     Limit         Value             View      Bench and corners
============================================= ============= ================= ========= ==================================
read errors, checkerboard with marginal cells 0 bits        0 bits            extracted wakeup, every corner
read errors, rows and columns all different   0 bits        0 bits            extracted wakeup_permuted, tt
marginal read, 5 kOhm and 500 kOhm            0 bits        0 bits            extracted marginal, every corner, 20 samples
sense-node margin at the strobe               300 mV min    544 to 774 mV     extracted marginal, every corner, 20 samples
peak column current                           20 uA max     7.3 to 16.6 uA    extracted marginal, every corner, 20 samples
trip resistance, transistor slice             none          40.1 to 51.0 kOhm extracted model, every corner
trip resistance, model                        30 to 80 kOhm 41.5 to 51.0 kOhm model     model, every corner
model against transistors                     10 % max      1.2 to 5.5 %      model     model, every corner
latch offset sigma                            5 mV max      3.79 mV           extracted offset, tt, 30 samples
average wake-up current, analog               400 uA max    264 uA            extracted wakeup, tt
logic current while reading, 20 MHz           none          36.9 uA           logic     seq_flow, typical Liberty
logic current when idle, 20 MHz               none          0.29 uA           logic     seq_flow, typical Liberty
power-down current                            2 uA max      0.530 uA          extracted pd_current, ff_hot
POR detector current in power-down            1 uA max      0.485 uA          schematic pd_current, ff_hot
POR trip on a 1 ms ramp                       1.2 to 1.55 V 1.365 to 1.378 V  schematic por_slow, every corner
============================================= ============= ================= ========= ==================================

The wake-up current of the specification is that of the analog blocks and array on transistors, since the sequencer runs in Verilator in the wakeup bench and draws nothing there. The logic's own current comes from the power report of the routed sequencer at the typical corner with the switching activity of a gate-level read. Added to the analog figure, it gives about 301 uA at tt, as an estimate.

The POR's detector uses res_xhigh_po, whose temperature coefficient ngspice drops. In silicon its resistance falls about 13 % from 27 C to 85 C, so at 85 C the POR pulse is about 13 % shorter and the detector current about 15 % higher than simulated. The figures above are as simulated.

The latch offset is a spread over 30 mismatch samples. The drawn latch also has a systematic offset of 0.9 mV to 9.5 mV for a slice with no mismatch, found at the crossings of ``doc/crossings.rst`` and not part of the sigma.

Trip resistance
---------------

The trip resistance is where a cell's current equals the mirrored reference current over the integration. The model computes it from the reference bitline voltage V_BL, the reference current I_REF, the slice's mirror ratio at SN = VP, the access resistance R_ACC and the wordline delay T_WORDLINE, all simulated at the corner:

   R_trip = V_BL (1 - T_WORDLINE / t_int) / (MIRROR_RATIO I_REF) - R_ACC

with t_int = 25 ns at 20 MHz. The transistor figure is found by bisecting the cell resistance on an extracted sense core, reading through the wordline driver at the shipped timing, once after a blank cell and once after a programmed cell on the same column.

The model's parameters at each corner:

=============== ====== ======= ====== ====== =======
Parameter       tt     ss_cold ff_hot sf_hot fs_cold
=============== ====== ======= ====== ====== =======
V_BL (mV)       199.3  157.1   241.8  217.3  176.1
I_REF (uA)      3.838  2.780   5.199  4.041  3.502
MIRROR_RATIO    0.9998 0.9998  0.9999 0.9998 0.9999
R_ACC (Ohm)     1013   1045    959    1235   787
C_SN (fF)       84.9   83.1    87.5   83.5   85.3
T_WORDLINE (ns) 3.18   1.97    2.20   4.79   2.13
T_LATCH (ns)    2.54   13.60   1.62   5.59   1.44
T_BIAS (us)     0.158  0.237   0.118  0.157  0.160
V_POR (V)       1.372  1.368   1.378  1.374  1.364
T_POR (us)      2.77   3.62    2.12   3.17   2.60
=============== ====== ======= ====== ====== =======

The trip resistance from the model and from the transistors:

============================================== ===== ======= ====== ====== =======
Figure                                         tt    ss_cold ff_hot sf_hot fs_cold
============================================== ===== ======= ====== ====== =======
model trip (kOhm)                              44.3  51.0    41.5   42.2   45.2
transistor trip after a blank cell (kOhm)      43.0  50.4    40.1   44.0   42.9
transistor trip after a programmed cell (kOhm) 43.4  51.0    40.3   44.2   42.9
larger difference (%)                          3.1   1.2     3.3    4.4    5.5
model read errors, checkerboard and trip row   0     0       0      0      0
model wake-up time (us)                        2.398 2.398   2.398  2.398  2.398
============================================== ===== ======= ====== ====== =======

Logic
-----

The sequencer is taken through the PDK's stock OpenROAD flow with the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) sky130_fd_sc_hd Liberty, a 20 MHz clock and a 5 % derate (``make seq-flow``). EQ, WL_SEL and SAE must reach their ports within 5 ns of the clock edge that launches them, and SA_Q is taken to arrive 30 ns after the edge that raises SAE. That covers the latch's decision for a programmed cell at the specification's corners (13.6 ns at ss_cold, model bench) and about 28 ns for a 20 mV step at the slowest crossing (``doc/crossings.rst``). These two budgets are set in the constraints, and no bench prints them as a figure.

=============================================== ======== ===================================
Figure                                          Value    Source
=============================================== ======== ===================================
worst setup slack, slow and fast                2.168 ns seq_flow, routed, 5 % derate
worst hold slack, slow and fast                 0.129 ns seq_flow, routed, 5 % derate
detailed-route DRC violations                   0        seq_flow
derate applied                                  5 %      seq_flow
logic current while reading, 20 MHz             36.9 uA  seq_flow, typical Liberty
logic current when idle, 20 MHz                 0.29 uA  seq_flow, typical Liberty
logic testbench failures, 27 cases              0        seq_bench, around the model
outputs unknown after POR                       0        seq_reset, Icarus
=============================================== ======== ===================================

Plots
-----

The plots are drawn by ``scripts/datasheet_plots.py`` (``make datasheet-plots``) from the clean-clone run of ``.ci/run`` on commit e54737e, which took 18.5 minutes on eight cores.

.. figure:: plots/wakeup.png

   Wake-up at tt, extracted view: PD, EN, the first and last wordline select, SAE, READY and the supply current.

.. figure:: plots/margin.png

   Sense-node margin at the strobe over corners and mismatch samples, extracted view, with the 300 mV project limit.

.. figure:: plots/trip.png

   Trip resistance over corners from the model and from the transistor slice, with the 30 kOhm and 80 kOhm project limits.

.. figure:: plots/por.png

   POR release on the 1 ms and the 1 us ramp at tt, schematic view.

.. figure:: sense_core.png

   The drawn sense core, from ``build/gds/sense_core.gds`` by ``layout/render.py``.
