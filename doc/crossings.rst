Corner crossings
================

The specification's corners move process, supply, temperature and the resistor and capacitor corner together. Slow silicon is taken at 1.62 V, -40 C and high resistance and capacitance (ss_cold), fast silicon at 1.98 V, 85 C and low resistance and capacitance (ff_hot), sf at 1.62 V and 85 C (sf_hot) and fs at 1.98 V and -40 C (fs_cold). A block can pass all of them and still fail where one of these goes the other way. The crossings below take ss and ff at the other supply or the other resistor and capacitor corner, and the two skews at the other supply and temperature. Each of the five short benches is run once at each crossing on the schematic, with no mismatch.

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

Each of the 30 runs is one ``signoff sim crossings/gibor.toml BENCH --corner NAME --samples 0 -j 1``, and at most three run at once. The marginal and offset benches therefore run a single sample with the mismatch models off. ``build/crossings/`` holds the following:

================== ==========================================================
File               Contents
================== ==========================================================
BENCH.NAME/        the run folder, with the deck, netlists and ngspice log
BENCH.NAME.log     the figures and row lines printed by ``signoff sim``
BENCH.NAME.status  the exit status of ``signoff sim``
all.log            the printed output of every run, in bench order
================== ==========================================================

The target fails when any run ends with a non-zero status (an ngspice error or a failed measure that other figures use) or prints a figure without a value. Every row of ``crossings/gibor.toml`` is a stretch row, so a missed limit is printed as ``missed`` and does not fail the target. The limits repeat those of ``signoff/gibor.limits.toml`` and the project rows and goals of ``signoff/gibor.toml``.

Results
-------

The figures are from the schematics, with no layout or extracted parasitics, and come from ``make crossings`` run on 2026-12-23 at 03:27 UTC on the netlists and benches of commit 4e5f95f. Each is copied from ``build/crossings/all.log``. The figures line of the marginal bench is cut short by ``signoff sim``, so its three figures are read from its row lines. To update the page, rerun the target and copy the figures into the table. Bold marks a missed goal and a run that gave no valid figure.

============================== =============== =========== ============= ============== ============= ============= ===========
Figure                         Limit           ff_lowv_hot ss_highv_cold ss_rclow_cold  ff_rchigh_hot sf_highv_cold fs_lowv_hot
============================== =============== =========== ============= ============== ============= ============= ===========
por_slow.trip_v (V)            1.2 to 1.55     1.378       1.368         1.365          1.383         1.388         1.388
por_slow.i_por_ua (uA)                         0.320       0.323         0.289          0.384         0.337         0.296
por_fast.pulse_us (us)         at least 1      3.05        2.53          2.13           3.19          2.61          3.77
por_fast.dip_pulse_us (us)     at least 1 [1]_ 2.72        1.57          1.03           2.91          1.70          3.42
bias_start.t_settle_us (us)    at most 1 [2]_  0.091       0.141         0.157          0.126         **0.414**     0.111
bias_start.t_settle_a_us (us)                  0.091       0.141         0.157          0.126         0.414         0.111
bias_start.t_settle_b_us (us)                  0.030       0.040         0.032          0.044         0.038         0.026
bias_start.i_ref_ua (uA)                       4.09        3.70          4.10           3.81          3.42          4.29
bias_start.i_bias_ua (uA)                      13.05       11.37         12.24          12.38         11.17         13.22
bias_start.i_off_na (nA)                       3.15        0.036         0.023          3.36          0.033         9.98
bias_start.v_vp_a (V)                          0.900       1.009         0.634          1.276         0.967         0.941
bias_start.v_bl_mv (mV)                        222         172           163            234           171           219
bias_start.v_ds_clamp_mv (mV)                  678         837           471            1041          796           723
marginal.read_errors           0               0           0             0              0             0             0
marginal.margin_mv (mV)        at least 300    656         920           535            637           887           605
marginal.i_column_peak_ua (uA) at most 20      14.24       18.78         13.22          12.65         18.58         12.46
offset.offset_mv (mV)          none            0.52        0.16          **-60.0** [3]_ 0.27          0.08          1.17
============================== =============== =========== ============= ============== ============= ============= ===========

.. [1] A project goal, held by the stretch row por_dip_pulse.
.. [2] The specification's row bias_start. The project's goal is 0.4 us, and the bold figure misses the goal.
.. [3] The end of the bench's search range, not an offset. See below.

t_settle_a_us is the settling after EN rises with the supply up, t_settle_b_us the settling on a supply ramp with EN tied high, and t_settle_us the larger of the two. i_ref_ua is the reference current, i_bias_ua the bias block's own supply current with EN high and i_off_na with EN low. v_vp_a is the mirror gate VP of the first sense core, v_bl_mv the level of its reference bitline and v_ds_clamp_mv the drop across the reference clamp.

Misses
------

Every row of the specification is met at every crossing. One crossing misses the project's goal for bias settling, and one leaves the offset bench without a result.

bias_start goal at sf_highv_cold
   t_settle_us is 0.414 us against the goal of 0.4 us, over by 0.014 us (3.5 %), and within the row's 1 us. The slow part is the enable case (t_settle_a_us). No other crossing exceeds 0.16 us, and on the same schematics the specification's cold corners settle in 0.144 us (ss_cold) and 0.135 us (fs_cold). No corner of the specification has the sf skew at 1.98 V and -40 C.

offset at ss_rclow_cold
   The bisection ends at -59.996 mV, the lower end of its range of plus and minus 60 mV, because Q0 was still low 11.5 ns into every step. In a 60 ns run of the same deck with a fixed step of -300 mV, -60 mV or -10 mV, Q0 rises 23.5 ns to 24.6 ns into the run, about 21 ns after the strobe, against 4.4 ns to 5.1 ns into the run at ss_highv_cold. The latch decides correctly but slowly at ss, 1.62 V and -40 C, where VP is 0.634 V. The offset bench reads the same -59.996 mV on the schematic at the specification's ss_cold corner, where its row is not run. The marginal bench, which holds the strobe for a 50 ns clock, reads every cell correctly at both (535 mV of margin at ss_rclow_cold, 607 mV at ss_cold).

Near misses
   por_dip_pulse is 1.028 us at ss_rclow_cold, 28 ns over its goal of 1 us. i_column_peak_ua is 18.78 uA at ss_highv_cold and 18.58 uA at sf_highv_cold, 1.2 uA and 1.4 uA under its limit with no mismatch.
