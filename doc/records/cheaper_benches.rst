.. ==========================================================================
.. cheaper_benches.rst    sign-off benches made cheaper, against the old ones
.. ==========================================================================

Cheaper sign-off benches
========================

The self-test, comparator and model benches were made cheaper so that one
sign-off run fits a two-core machine, with no limit, sample count, corner or
condition changed. This record compares each new bench with the old one.

Every figure comes from ngspice 45 on 2026-12-24, on the extracted rx_core
with rx_bias, rx_testgate and rx_strongarm from their schematics. The old
figures are those of the sign-off run inside ``.ci/run`` on a clean clone of
main at 36bb158 (its build/signoff/rx_gain). The new ones come from
``signoff sim`` on the tree of the commit that adds this record (15630d8),
and those of section 4 on the tree of 3436b83, with the command given in
each section. A mismatch sample of the same number has the
same draw for every device of the stage in both benches, because the stage's
instances come first and in the same order.

1. Self-test reads without the logic
------------------------------------

selftest_yield now takes its pass bit from the selftest_reads bench. It
drives test_en, step_pol, threshold and clk_cmp from kit inverters with the
gate-level sequencer's timing after the edge that starts the test (test_en
0.66 ns and clk_cmp 0.3 ns after their clock edges), and loads dout with a
kit inverter in place of the sequencer's flip-flop. It reads the same 16
decisions, and a pass is every read right. The selftest row at every corner
and selftest_ff_cold keep the gate-level sequencer.

The following table gives the margins of the gate-level bench and of the
reads bench (gate-level / reads) at fast transistors, 1.62 V, 100 C and low
resistors, from ``signoff sim signoff/rx_gain.toml selftest selftest_reads
--corner ff_cold --at vdd=1.62 --at temp=100 --samples 0`` for the nominal
and from the same samples 1 to 20 of both benches (a configuration in
build/ that adds a stretch row on the gate-level bench with samples, run
with ``--samples 20``).

   =======  ==================  ==================  ==================  ====  ===========
   Sample   Sign margin         Threshold margin    Reference           Pass  Largest gap
   =======  ==================  ==================  ==================  ====  ===========
   nominal   111.85 /  111.85     32.14 /   32.12     79.94 /   79.96   1/1   0.026 mV
   1          95.97 /   95.98     18.69 /   18.67     77.51 /   77.54   1/1   0.025 mV
   2         104.98 /  104.93     26.33 /   26.29     78.82 /   78.87   1/1   0.051 mV
   3         105.51 /  105.51     24.87 /   24.90     80.77 /   80.75   1/1   0.022 mV
   4         101.23 /  101.20     23.14 /   23.11     78.22 /   78.25   1/1   0.034 mV
   5         112.50 /  112.49     32.67 /   32.64     79.93 /   79.96   1/1   0.031 mV
   6          97.23 /   97.24     16.35 /   16.37     81.01 /   81.00   1/1   0.013 mV
   7         104.52 /  104.52     24.44 /   24.43     80.30 /   80.31   1/1   0.012 mV
   8         111.71 /  111.69     31.20 /   31.17     80.75 /   80.79   1/1   0.036 mV
   9          96.19 /   96.16     16.63 /   16.60     79.70 /   79.74   1/1   0.043 mV
   10        111.59 /  111.56     30.95 /   30.90     80.78 /   80.83   1/1   0.049 mV
   11         94.41 /   94.40     15.11 /   15.08     79.53 /   79.55   1/1   0.028 mV
   12        107.81 /  107.82     28.14 /   28.14     79.90 /   79.89   1/1   0.012 mV
   13        112.94 /  112.92     32.45 /   32.43     80.72 /   80.75   1/1   0.032 mV
   14        110.45 /  110.44     31.51 /   31.47     79.17 /   79.21   1/1   0.041 mV
   15        114.62 /  114.62     34.16 /   34.18     80.60 /   80.58   1/1   0.019 mV
   16        100.26 /  100.27     20.19 /   20.21     80.30 /   80.28   1/1   0.018 mV
   17        109.47 /  109.45     28.75 /   28.72     80.82 /   80.86   1/1   0.035 mV
   18        107.82 /  107.82     28.40 /   28.39     79.56 /   79.57   1/1   0.014 mV
   19        105.39 /  105.40     26.26 /   26.24     79.25 /   79.24   1/1   0.013 mV
   20         99.93 /   99.93     19.53 /   19.50     80.63 /   80.65   1/1   0.028 mV
   =======  ==================  ==================  ==================  ====  ===========

The largest gap is 0.051 mV, against the 0.5 mV allowed, and every pass bit
agrees. Against the old gate-level bench of 36bb158 (250 ps steps, test at
210 ns) the reads bench's margins differ by 0.050 mV at most over the same
20 samples. In the sign-off runs of section 7, one reads run took 13 to
23 s of CPU, one gate-level run of 5f9ba51 (880 ns at 500 ps steps) 77 to
93 s, and one gate-level run of 36bb158 (960 ns at 250 ps steps) 103 to
143 s (README, section 4).

2. Comparator offset over windows
---------------------------------

cmp_offset ramped the input from -60 to +60 mV and back, then from 20 to
140 mV against V_T, 7.2 us at 1 mV a clock. It now ramps over +/- 24 mV
(6 sigma of a 4 mV offset) up and down, then from 63 to 111 mV, 24 mV
either side of the threshold trip (near V_T + 7 mV at every corner), 2.88 us
at the same rate and on the same grid of ramp values at the clock edges.
Each measure is bounded to its own ramp, so a trip outside its window
fails the run.

From ``signoff sim signoff/rx_gain.toml cmp_offset --corner ff_cold
--samples 40``, the offset and hysteresis of every one of the 40 samples at
fast transistors, 1.62 V, 100 C and low resistors and of the ff_cold run are
equal to the old bench's, and the threshold error differs by 0.0006 mV at
most. The offset sigma is 2.547 mV in both (0.2 mV allowed), the threshold
error sigma 2.2015 and 2.2016 mV, and the hysteresis is 0 mV in 39 samples
and -1 mV in one, in both.

3. Comparator trip behind the stage
-----------------------------------

cmp_threshold ramped the pair's input from 20 to 45 mV and from -20 to
-45 mV, 4.2 us at 0.25 mV a clock. At the four corners the trips lay at
25.6 to 30.4 mV of input, so the ramps first ran from 22 to 35 mV and from
-22 to -35 mV (2.28 us), and now run from 23 to 32.5 mV and from -23 to
-32.5 mV, 1.72 us, with the same 100 ns holds. At every clock edge the ramp
lies on an odd multiple of 0.125 mV in all three, so the comparator sees
the same inputs near its trip. From ``signoff sim signoff/rx_gain.toml
cmp_threshold --corner C --samples 0`` at each corner (4.2 us and 2.28 us)
and ``signoff sim signoff/rx_gain.toml eye cmp_threshold`` (1.72 us), the
following table gives the trips.

   ========  ==============================  ==============================
   Corner    trip_pos_mv, 4.2 / 2.28 / 1.72  trip_neg_mv, 4.2 / 2.28 / 1.72
   ========  ==============================  ==============================
   tt        80.182 / 80.182 / 80.182        -80.182 / -80.182 / -80.182
   ss_cold   81.3026 / 81.3026 / 81.3026     -81.3028 / -81.3028 / -81.3028
   ss_hot    81.4674 / 81.4674 / 81.4673     -81.4676 / -81.4676 / -81.4676
   ff_cold   80.1795 / 80.1795 / 80.1795     -80.1805 / -80.1805 / -80.1805
   ========  ==============================  ==============================

The earliest trip, at ss_cold, comes 5.6 clocks (1.4 mV) after the start
of the window that the measure reads, and the latest, at ff_cold, 8.5
clocks (2.1 mV) before its end. A trip outside the window fails the run.

4. Gate-level self-test start
-----------------------------

The selftest bench now releases reset at 25 ns and raises test_start at
75 ns, two and a half clock cycles later as the tester's procedure asks, so
test_en rises at 130.7 ns in place of 210.7 ns, and the run ends at 880 ns,
after test_pass is read 40 cycles after test_start (875 ns). The stage
starts from the same operating point. At tt (``signoff sim
signoff/rx_gain.toml selftest --corner tt``) the margins came out at 145.85
and 66.27 mV against 145.85 and 66.26 mV with the old start, both at 500 ps
steps. Between the sign-off runs of 36bb158 and of 5f9ba51 (section 7), the
sign margins moved by 0.026 mV at most over the four corners, the threshold
margins by 0.041 mV and the least reference by 0.031 mV, and every read and
test_pass stayed right.

5. Time steps
-------------

Each step change was run on a copy of the deck that the sign-off run wrote,
with only the largest step changed, in the sign-off run's ngspice start-up
settings. The following table gives the figure and the CPU time of one run.
The CPU times were taken with other runs on the machine, so they compare
only within a row.

   ==============================  ==================================  =========================  ==========
   Bench, corner                   Finer step                          Coarser step               Kept
   ==============================  ==================================  =========================  ==========
   selftest, tt                    250 ps: margins 145.864, 66.281 mV  500 ps: 145.848, 66.264    500 ps
                                   152 s                               125 s
   selftest_reads, tt              250 ps: 145.868, 66.274 mV, 50 s    500 ps: 145.837, 66.252,   500 ps
                                                                       37 s
   hd3, tt                         5 ps: -53.889 dBc, 142 s            20 ps: -53.910 dBc, 44 s   20 ps
   eye, tt                         5 ps: 50.046 %                      10 ps: 49.995 %, 84 s      5 ps
   eye, ss_cold                    5 ps: 47.180 %                      10 ps: 47.162 %, 93 s      5 ps
   eye, ss_hot                     5 ps: 46.155 %                      10 ps: 46.160 %, 89 s      5 ps
   eye, ff_cold                    5 ps: 55.869 %                      10 ps: 55.824 %, 81 s      5 ps
   model_eye_err, tt               5 ps: 1.4819 points                 10 ps: 1.4998              5 ps
   model_eye_err, ss_cold          5 ps: 1.4622                        10 ps: 1.4535              5 ps
   model_eye_err, ss_hot           5 ps: 0.6742                        10 ps: 0.6654              5 ps
   model_eye_err, ff_cold          5 ps: 1.3349                        10 ps: 1.3325              5 ps
   cmp_offset, sample 1            100 ps: offset 1 mV, hysteresis 0   200 ps: 0.5 mV, -1 mV      100 ps
   ==============================  ==================================  =========================  ==========

The eye's 5 ps figures are the sign-off run's of 36bb158. At 20 ps the eye
run at tt stopped on a time step too small, 131 ns into the run. The
model_eye_err figures at 10 ps, with both eyes at 10 ps, are those of the
sign-off run of 3436b83 (section 7). The eyes moved by 0.05 points at most,
but model_eye_err, a difference of the two, by 1.2 % of itself at tt and
1.3 % at ss_hot, over the 1 % allowed, so both eyes are kept at 5 ps
(section 6). The comparator's offset bench is kept at 100 ps, because at
200 ps a decision at the trip came out the other way.

6. Eye and model benches
------------------------

The model bench ran the block simulations, the fit, the model's AC sweep
and the PRBS7 eyes of the model and of the transistors, and the model_gain
fault reran all of it at four corners one after another. The eye bench ran
the transistors' PRBS7 eye once more at each corner. Both are now command
benches of model/bench.py. model (``fit``) runs the block simulations, the
fit and the model's AC sweep, and feeds model_bw and model_gain, so the
model_gain fault runs no eye. eye (``eye``) runs the transistors' eye of
tb/eye.sp, then the same fit and the model's eye of tb/model_eye.sp, and
feeds the eye and function rows and model_eye_err from one run of each eye.
Its transistors' figures are those that measure/eye.py gives on the same
files (tests/test_model_bench.py), and they are printed even when the
model's part fails, which then leaves model_eye_err without a value. The
fit runs twice at each corner, and the transistors' eye once.

The sign-off run of 5f9ba51 gave the eye, function, model_eye_err,
model_bw and model_gain figures of the sign-off run of 36bb158 to the last
printed digit at all four corners.

7. Sign-off runs compared
-------------------------

Each run was a whole ``signoff run`` of signoff/rx_core.toml and then
signoff/rx_gain.toml, rows and faults, on a clean clone of main beside a
copy of shared/, after ``make all``, with the clone's venv on PATH as
``make test`` sets it, with nothing else running on the 8-core machine, on
2026-12-24. A first run of 36bb158 without the venv on PATH could not
import scipy in the model bench, failed its model rows and is not counted.

   =======  ========================================  ==================
   Commit   What it holds                             Verdicts
   =======  ========================================  ==================
   36bb158  the benches before this work              both SIGNOFF PASS
   3436b83  sections 1 to 5, eyes at 10 ps            both SIGNOFF PASS
   5f9ba51  eyes back at 5 ps in one eye bench,       both SIGNOFF PASS
            trip ramps of 1.72 us
   =======  ========================================  ==================

The run of 3436b83, once, between the first run of 36bb158 and the runs of
5f9ba51, took 3406 s of CPU in all, of which 217 s in the eye bench and
583 s in the model_eye bench, both at 10 ps.

Against 36bb158, every row of the run of 5f9ba51 has the same figure to the
last printed digit, except hd3 at tt (-53.889 to -53.910 dBc, 20 ps
steps), the self-test margins (section 4) and selftest_trip_pos at ss_hot
(81.4674 to 81.4673 mV). The CPU times of these runs are in the README,
section 4.
