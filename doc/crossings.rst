Corner crossings
================

The specification's corners move process, supply, temperature and the resistor and capacitor corner together. Slow silicon is taken at 1.62 V, -40 C and high resistance and capacitance (ss_cold), fast silicon at 1.98 V, 85 C and low resistance and capacitance (ff_hot), sf at 1.62 V and 85 C (sf_hot) and fs at 1.98 V and -40 C (fs_cold). A block can pass all of them and still fail where one of these goes the other way. The crossings below take ss and ff at the other supply or the other resistor and capacitor corner, and the two skews at the other supply and temperature. Each of the six short benches (the model bench among them) is run once at each crossing, with no mismatch. The sense core is simulated from its extracted layout, and the other blocks from their schematics, as in ``signoff/gibor.toml``.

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

Each of the 36 runs is one ``signoff sim crossings/gibor.toml BENCH --corner NAME --samples 0 -j 1``, and at most three run at once. The marginal and offset benches therefore run a single sample with the mismatch models off, and the model bench measures the model's parameters at the crossing before it compares the model's trip with the transistors'. ``build/crossings/`` holds the following:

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

The figures come from ``make crossings`` run on 2026-12-24 from 00:30 to 01:11 UTC on commit ad34925, with the sense core extracted and the other blocks on their schematics; the target ran at low priority beside a CI run, took 41 minutes and ended with ``crossings: 36 runs``. The model bench's rows come from its six runs of the same target (``make -j3 build/crossings/model.NAME.log``) on commit 7bb770c, whose bias deck alone differs from ad34925's; three of them, started at low priority beside a CI run, ran past the bench's 20 minutes and were run again on their own. Each figure is copied from the run's log, the marginal bench's from its row lines. To update the page, rerun the target and copy the figures into the table.

================================== =============== =========== ============= ============== ============= ============= ===========
Figure                             Limit           ff_lowv_hot ss_highv_cold ss_rclow_cold  ff_rchigh_hot sf_highv_cold fs_lowv_hot
================================== =============== =========== ============= ============== ============= ============= ===========
por_slow.trip_v (V)                1.2 to 1.55     1.379       1.371         1.368          1.384         1.391         1.389
por_slow.i_por_ua (uA)                             0.320       0.323         0.289          0.384         0.337         0.296
por_fast.pulse_us (us)             at least 1      3.38        2.85          2.44           3.59          2.97          4.03
por_fast.dip_pulse_us (us)         at least 1 [1]_ 2.15        1.81          1.15           3.01          2.00          2.34
bias_start.t_settle_us (us)        at most 1 [2]_  0.199       0.093         0.199          0.199         0.142         0.148
bias_start.t_settle_b_us (us)                      0.010       0.052         0.011          0.048         0.047         0.023
bias_start.i_ref_ua (uA)                           3.97        3.51          3.72           3.88          3.47          3.78
bias_start.i_bias_ua (uA)                          12.89       11.35         12.17          12.36         11.16         12.88
bias_start.v_vp_a (V)                              0.927       1.012         0.641          1.294         0.970         0.978
bias_start.v_bl_mv (mV)                            212         169           156            233           169           199
bias_start.v_ds_clamp_mv (mV)                      715         843           485            1062          801           778
marginal.read_errors               0               0           0             0              0             0             0
marginal.margin_mv (mV)            at least 300    486         690           440            506           662           417
marginal.i_column_peak_ua (uA)     at most 20      9.36        11.86         9.48           13.77         10.66         8.94
offset.offset_mv (mV)              none            0.20        -0.60         -0.31          -1.26         -0.02         1.33
offset.t_decide_ns (ns)            at most 8 [3]_  3.79        2.69          4.63           2.91          2.50          4.28
model.trip_kohm (kOhm)             30 to 80        49.4        48.4          44.7           53.7          47.7          48.9
model.trip_error_pct (%)           at most 10      5.0         2.8           8.6            8.0           0.9           6.6
model.neighbour_shift_pct (%)      at most 5 [4]_  11.1        6.8           7.0            10.9          6.3           12.0
model.t_bias_us (us)                               0.113       0.099         0.135          0.081         0.101         0.125
model.t_strobe_ns (ns)                             6.67        5.51          10.25          4.49          5.09          7.37
model.unknown_bits                                 0           0             0              0             0             0
================================== =============== =========== ============= ============== ============= ============= ===========

.. [1] A project goal, held by the stretch row por_dip_pulse.
.. [2] The specification's row bias_start. The project's goal is 0.28 us.
.. [3] The project row latch_decision.
.. [4] The project row neighbour_shift, missed; see below.

t_settle_us is the larger of the settling after EN rises with the supply up and the settling on a supply ramp with EN tied high (t_settle_b_us). i_ref_ua is the reference current, i_bias_ua the bias block's own supply current with EN high. v_vp_a is the mirror gate VP of the first sense core, v_bl_mv the level of its reference bitline and v_ds_clamp_mv the drop across the reference clamp. The offset of one unmismatched slice is the drawn latch's own systematic offset. model.trip_error_pct compares the model's trip, from the block parameters measured at the crossing, with the transistor slices in a checkerboard row there; nothing of the model is set at a crossing.

Misses
------

neighbour_shift, the project row on the trip's shift between three blank and three programmed neighbours, is missed at every crossing as at every corner (``doc/failures.rst``, ``signoff/pending``). Every other row and goal is met at every crossing.

Near misses
   por_dip_pulse is 1.15 us at ss_rclow_cold, 0.15 us over its goal of 1 us, and the sense margin is 417 mV at fs_lowv_hot. The latch is slowest at ss_rclow_cold, where VP is 0.641 V, with 4.63 ns for a 20 mV input against the 10.25 ns of its strobe window there.
