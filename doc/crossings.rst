Corner crossings
================

The specification's corners move process, supply, temperature and the resistor and capacitor corner together. Slow silicon is taken at 1.62 V, -40 C and high resistance and capacitance (ss_cold), fast silicon at 1.98 V, 85 C and low resistance and capacitance (ff_hot), sf at 1.62 V and 85 C (sf_hot) and fs at 1.98 V and -40 C (fs_cold). A block can pass all of them and still fail where one of these goes the other way. The crossings below take ss and ff at the other supply or the other resistor and capacitor corner, and the two skews at the other supply and temperature. Each of the five short benches is run once at each crossing, with no mismatch. The sense core is simulated from its extracted layout, and the other blocks from their schematics, as in ``signoff/gibor.toml``.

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

The figures come from ``make crossings`` run on 2026-12-23 from 04:41 to 04:52 UTC on commit 070a119, with the sense core extracted and the other blocks on their schematics. The target took 11 minutes and ended with ``crossings: failed runs: offset.ss_rclow_cold``. Each is copied from ``build/crossings/all.log``, except the offset row, which comes from six runs of the offset bench alone (``signoff sim crossings/gibor.toml offset --corner NAME --samples 0 -j 1``) made on 2026-12-23 on commit ae12e5e, whose offset bench sets its search window from the latch's decision time. The figures line of the marginal bench is cut short by ``signoff sim``, so its three figures are read from its row lines. To update the page, rerun the target and copy the figures into the table.

============================== =============== =========== ============= ============== ============= ============= ===========
Figure                         Limit           ff_lowv_hot ss_highv_cold ss_rclow_cold  ff_rchigh_hot sf_highv_cold fs_lowv_hot
============================== =============== =========== ============= ============== ============= ============= ===========
por_slow.trip_v (V)            1.2 to 1.55     1.378       1.368         1.365          1.383         1.388         1.388
por_slow.i_por_ua (uA)                         0.320       0.323         0.289          0.384         0.337         0.296
por_fast.pulse_us (us)         at least 1      3.05        2.53          2.13           3.19          2.61          3.77
por_fast.dip_pulse_us (us)     at least 1 [1]_ 2.72        1.57          1.03           2.91          1.70          3.42
bias_start.t_settle_us (us)    at most 1 [2]_  0.165       0.158         0.176          0.144         0.271         0.171
bias_start.t_settle_a_us (us)                  0.165       0.158         0.176          0.144         0.271         0.171
bias_start.t_settle_b_us (us)                  0.039       0.052         0.039          0.058         0.050         0.033
bias_start.i_ref_ua (uA)                       4.08        3.71          4.09           3.81          3.46          4.25
bias_start.i_bias_ua (uA)                      13.05       11.37         12.24          12.38         11.17         13.22
bias_start.v_vp_a (V)                          0.917       1.010         0.634          1.292         0.968         0.956
bias_start.v_bl_mv (mV)                        222         172           163            234           171           219
bias_start.v_ds_clamp_mv (mV)                  694         838           472            1058          797           737
marginal.read_errors           0               0           0             0              0             0             0
marginal.margin_mv (mV)        at least 300    616         796           529            593           811           569
marginal.i_column_peak_ua (uA) at most 20      11.19       12.52         10.36          12.49         12.54         10.90
offset.offset_mv (mV)          none            4.43        4.29          0.88 [3]_      9.53          4.42          4.52
============================== =============== =========== ============= ============== ============= ============= ===========

.. [1] A project goal, held by the stretch row por_dip_pulse.
.. [2] The specification's row bias_start. The project's goal is 0.4 us.
.. [3] The latch decides about 28 ns after the strobe here. See below.

t_settle_a_us is the settling after EN rises with the supply up, t_settle_b_us the settling on a supply ramp with EN tied high, and t_settle_us the larger of the two. i_ref_ua is the reference current, i_bias_ua the bias block's own supply current with EN high. v_vp_a is the mirror gate VP of the first sense core, v_bl_mv the level of its reference bitline and v_ds_clamp_mv the drop across the reference clamp. The offset of one unmismatched slice is the drawn latch's own systematic offset, 0.9 mV to 9.5 mV.

Misses
------

Every row of the specification and every goal is met at every crossing.

Slow latch at ss_rclow_cold
   At ss, 1.62 V and -40 C with low resistance, VP is 0.634 V and the lvt input pair is near its threshold, so the latch decides a 20 mV step about 28 ns after the strobe, against 3 ns to 5 ns at the other crossings. The offset bench first searched within a fixed window that ended 9.5 ns after the strobe, took the undecided latch for a low output and printed no offset there. Its window is now three times the decision time for a 20 mV step, and at least 12 ns, which gives 0.88 mV at this crossing. With the fixed window the offsets at ff_lowv_hot and fs_lowv_hot were 6.65 mV and 9.31 mV, so part of those figures was the window and not the latch. In the macro SAE is high for 50 ns before the shadow register loads, and the marginal bench, which strobes at that timing, reads every cell correctly at this crossing with 529 mV of margin.

Near misses
   por_dip_pulse is 1.028 us at ss_rclow_cold, 28 ns over its goal of 1 us.
