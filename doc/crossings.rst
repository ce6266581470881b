Corner crossings
================

The specification's corners move process, supply and temperature together: slow silicon with 1.62 V and -40 C (ss_cold), fast silicon with 1.98 V and 85 C (ff_hot), and the two skews at fixed pairings. A block can pass all of them and still fail where the supply or temperature goes the other way. The crossings below pair each process with the opposite supply, and each of the five short benches is run once at each crossing on the schematic, with no mismatch.

The crossings are informative. They are not rows of the specification and do not gate sign-off, and their configuration, ``crossings/gibor.toml``, is kept outside ``signoff/`` so that CI does not run it.

Crossings
---------

============== ======= ====== =========== ===========
Name           Process VDD    Temperature Res and cap
============== ======= ====== =========== ===========
ff_lowv_hot    ff      1.62 V 85 C        typical
ss_highv_cold  ss      1.98 V -40 C       typical
ss_rclow_cold  ss      1.62 V -40 C       low
ff_rchigh_hot  ff      1.98 V 85 C        high
sf_highv_cold  sf      1.98 V -40 C       typical
fs_lowv_hot    fs      1.62 V 85 C        typical
============== ======= ====== =========== ===========

Running
-------

The benches need the compiled antifuse model, which ``make crossings`` builds first::

   make crossings

Each of the 30 runs is one ``signoff sim crossings/gibor.toml BENCH --corner NAME --samples 0 -j 1``, and at most three run at once. The marginal and offset benches therefore run a single sample with the mismatch models off. ``build/crossings/`` holds the following for each run:

================== ==========================================================
File               Contents
================== ==========================================================
BENCH.NAME/        the run folder, with the deck, netlists and ngspice log
BENCH.NAME.log     the figures and row lines printed by ``signoff sim``
BENCH.NAME.status  the exit status of ``signoff sim``
all.log            every run's printed output, in bench order
================== ==========================================================

The target fails when any run ends with a non-zero status (an ngspice error, a time-out, or a failed measure that other figures use) or prints a figure without a value. Every row of ``crossings/gibor.toml`` is a stretch row, so a missed limit is printed as ``missed`` and does not fail the target. The limits repeat those of ``signoff/gibor.limits.toml`` and the project rows and goals of ``signoff/gibor.toml``.

Results
-------

The figures are from the schematics, with no layout or extracted parasitics, and come from ``make crossings`` run on 2026-12-23 at 02:57 UTC. Each is copied from ``build/crossings/all.log``. The figures line of the marginal bench is cut short by ``signoff sim``, so its three figures are read from its row lines. To update the page, rerun the target and copy the figures into the table.

============================= =============== =========== ============= ============= ============= ============= ===========
Figure                        Limit           ff_lowv_hot ss_highv_cold ss_rclow_cold ff_rchigh_hot sf_highv_cold fs_lowv_hot
============================= =============== =========== ============= ============= ============= ============= ===========
por_slow.trip_v (V)           1.2 to 1.55     1.378       1.368         1.365         1.383         1.388         1.388
por_slow.i_por_ua (uA)                        0.320       0.323         0.289         0.384         0.337         0.296
por_fast.pulse_us (us)        at least 1      3.05        2.53          2.13          3.19          2.61          3.77
por_fast.dip_pulse_us (us)    at least 1 [1]_ 2.72        1.57          1.03          2.91          1.70          3.42
bias_start.t_settle_us (us)   at most 1 [2]_  0.285       **0.430**     0.217         0.180         **0.533**     0.228
bias_start.t_settle_a_us (us)                 0.285       0.430         0.217         0.180         0.533         0.228
bias_start.t_settle_b_us (us)                 0.058       0.060         0.048         0.072         0.059         0.056
bias_start.i_ref_ua (uA)                      4.10        3.67          4.03          3.84          3.46          4.23
bias_start.i_bias_ua (uA)                     13.05       11.37         12.24         12.38         11.18         13.22
bias_start.i_off_na (nA)                      3.15        0.033         0.026         3.35          0.044         9.98
bias_start.v_bl_mv (mV)                       222         172           163           234           171           219
bias_start.v_ds_clamp_mv (mV)                 678         837           471           1042          796           723
marginal.read_errors          0               0           0             0             0             0             0
marginal.margin_mv (mV)       at least 300    607         650           535           579           650           564
marginal.i_column_peak_ua     at most 20      13.40       15.31         11.81         14.64         12.62         12.52
offset.offset_mv (mV)         none            2.26        0.14          **-60.0** [3]_ 0.12         0.05          5.06
============================= =============== =========== ============= ============= ============= ============= ===========

.. [1] A project goal, held by the stretch row por_dip_pulse.
.. [2] The specification's row bias_start. The project's goal is 0.4 us, and bold marks a miss of the goal.
.. [3] The end of the bench's search range, not an offset. See below.

t_settle_a_us is the settling after EN rises with the supply up, t_settle_b_us the settling on a supply ramp with EN tied high, and t_settle_us the larger of the two. i_ref_ua is the reference current, i_bias_ua the bias block's own supply current with EN high and i_off_na with EN low. v_bl_mv is the reference bitline level and v_ds_clamp_mv the drop across its clamp.

Misses
------

Every row of the specification is met at every crossing. Two crossings miss the project's goal for bias settling, and one leaves the offset bench without a result.

bias_start goal at 1.98 V and -40 C
   t_settle_us is 0.533 us at sf_highv_cold and 0.430 us at ss_highv_cold against the goal of 0.4 us, over by 0.133 us (33 %) and 0.030 us (7 %). Both are within the row's 1 us. The slow part is the enable case (t_settle_a_us), and these two crossings have the lowest reference currents (3.46 uA and 3.67 uA). With the same netlists, the specification's cold corners settle in 0.353 us (ss_cold) and 0.242 us (fs_cold), so their pairing of cold with 1.62 V or with fast NMOS does not show the worst case.

offset at ss_rclow_cold
   The bisection ends at -59.996 mV, the lower end of its range of plus and minus 60 mV, because Q0 was still low 11.5 ns into every step. With a fixed step of -300 mV, -60 mV or -10 mV, Q0 rises about 31 ns into the run, or 29 ns after the strobe, where it takes about 5 ns at ss_highv_cold. The latch decides correctly but slowly at ss, 1.62 V and -40 C, where VP is 0.634 V. The offset bench reads the same -59.996 mV at the specification's ss_cold corner. The marginal bench, which samples Q about 49 ns after its strobe, reads every cell correctly at both.

Near misses
   por_dip_pulse is 1.028 us at ss_rclow_cold, 28 ns over its goal of 1 us. sense_margin is lowest at ss_rclow_cold (535 mV) and column_current highest at ss_highv_cold (15.3 uA).
