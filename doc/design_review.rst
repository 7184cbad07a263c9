.. ==========================================================================
.. design_review.rst    review findings of the rx_gain plan
.. ==========================================================================

=====================
rx_gain design review
=====================

1. Findings
===========

The plan was reviewed against the specification before design work began,
and each finding was worked out as a calculation on a concrete case, with no
circuit simulated. The table below lists every finding, its severity, the
fix that the design carries and the bench or run that now covers it. A bench
named here is run by ``signoff run signoff/rx_gain.toml`` at every corner of
the configuration unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - blocks rows
     - At ss, 1.62 V and 0 C a series NMOS pass gate is held off by its body
       effect at a 1.00 V signal, and a standard PMOS barely conducts. An lvt
       PMOS alone puts a pole near 700 MHz on the input.
     - Every pass and step gate is a native nfet_03v3_nvt in parallel with a
       pfet_01v8_lvt. The ac bench drives the stage from its pins, through the
       gates.
     - ac and eye at ss_cold, selftest at every corner
   * - DR-2
     - blocks rows
     - The eye amplitude was stated twice, so the eye share was computed
       against the wrong swing, and a channel tuned unloaded gave 6.2 to
       6.6 dB.
     - One pair of levels (+/-100 mV open circuit) for the PRBS and the holds.
       C_ch is set at tt with the stage attached, and the eye bench prints no
       eye when its own loss at 1 GHz is outside 6.0 +/- 0.2 dB.
     - eye bench; pytest of the eye code on a known channel and of the loss
       gate
   * - DR-3
     - blocks rows
     - With the CMFB on the gate of M2, cm_ctl had to sit near 0.1 V at
       ss_cold, below the error amplifier's output range.
     - The error amplifier steers the gate of J1. M2's gate is biased low
       inside the load by its own diode, so M2 is small and runs at a large
       overdrive.
     - startup and cmfb at every corner
   * - DR-4
     - blocks rows
     - A tracking branch that injects J2 - k I_M1 into ai is positive
       feedback, and at alpha k = 4 the load latches.
     - The injected current is alpha (k I_M1 - J2), rising with the current of
       M1. The design uses alpha k = 1 (see case R2-1 below).
     - startup, step and eye at every corner; loadq across the swing
   * - DR-5
     - risks rows
     - The output load was budgeted without the next stage's Miller
       capacitance or the pass gates.
     - Every bench loads the stage with the next stage's pass gates, core and
       bias on a supply of their own, and with the stage's own comparator.
     - ac, eye and loadq at every corner
   * - DR-6
     - blocks rows
     - The sign of the path was not fixed, so a good die could fail the
       self-test and an inverted PRBS gives many errors.
     - The stage is non-inverting: dp (under gp) drives outn. The ac bench
       prints its gain only when the phase at 1 MHz is within 20 degrees of 0.
     - ac, eye and selftest at every corner
   * - DR-7
     - blocks rows
     - The power bench counted the load stage, and an undefined rst_n could
       leave flip-flops and the latch metastable with test_en high.
     - The load stage has its own supply. rst_n is held low through a kit
       inverter, every flip-flop has an asynchronous reset, the latch is
       forced while test_en is low, and power prints no value unless test_en
       is low.
     - power at tt
   * - DR-8
     - risks CI
     - A PRBS7 run with a whole second rx_gain and a 600 ns self-test were
       each estimated at 13 to 25 minutes a corner.
     - The load is the next stage's input path only, tie cells stand in for
       the sequencer where no logic acts, the eye runs at a 5 ps step and the
       self-test at 50 ps. The CMFB fault is aimed at the short cmfb bench.
     - bench times in the README
   * - DR-9
     - risks rows
     - At slow transistors, low resistors and 100 C the gain was expected at
       6.1 to 6.5 dB against 6 dB.
     - Gain is set with margin by gm R_D, and the sense resistors are near
       40 kohm.
     - crossing run, recorded in the README
   * - DR-10
     - risks rows
     - A flat output, a positive loop or a single startup sample could each
       pass a figure.
     - settle uses a late window and a 5 % band and prints nothing for a step
       under twice the input, cmfb prints 0 for positive feedback or no
       crossover, startup takes the worst error over 1.8 to 2.0 us.
     - pytest of every measurement script, with flat and sign-flipped cases
   * - DR-11
     - minor
     - Input offset sigma was estimated at 3.6 to 4.8 mV against 4 mV.
     - M2 has a gate area of 8.4 um2.
     - offset, 40 samples (stretch row)

2. Second review
================

Two further cases were found by reading the plan against the specification.
Both were run on the load alone with the loadq bench.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - risks rows
     - Phase lag in the tracking mirrors subtracts from the gyrator's damping,
       so Q can turn negative at one end of the swing, and no row limits Q.
       It held. alpha k = 3 gave a negative Q over the whole swing at tt, and
       with alpha k = 1 Q was still negative at ff_cold at the low-current end.
     - alpha k is 1 and the sensing copy is half of M1 (k = 2), so its diode
       is fast, and the load's bias diode is decoupled. Q is now positive at
       every corner. A row of the project's own, load_q_spread, limits the
       greatest over the least Q across the swing to 2. It is met at tt and
       ff_cold and open at ss_cold and ss_hot, where M1 and the injector run
       out of headroom at 1.62 V.
     - loadq at every corner; load_q_spread (pending at ss)
   * - R2-2
     - risks rows
     - M2 runs from ai to the gate of M1 and can lose its headroom at 1.98 V
       and 100 C with low resistors, a crossing no corner covered. It held:
       at that crossing M2's source-drain voltage falls 68 mV short of
       saturation at the low-current end of the swing, while the stage still
       meets gain, bandwidth, eye, cmfb_pm and startup.
     - M1 is a standard-threshold device. With an lvt M1 and sensing copy,
       M2 would be 177 mV into triode at tt and 736 mV at the crossing, while
       the standard device saturates M2 at ff_cold with 220 mV to spare. The
       crossing is kept as two rows of the project's own,
       load_m2_headroom_ff_hot (pending) and load_q_spread_ff_hot (met).
     - loadq at ff, 1.98 V, 100 C, low resistors

3. Review of the layout, model, logic and flow plan
===================================================

The plan for the layout, the model, the sequencer's bench and its flow was
read against the specification, the sign-off tool's documentation, the kit's
Magic generators and the schematics as built. The table below lists the
findings and what the design now does about each.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-12
     - blocks rows
     - The kit's Magic generators draw res_high_po only at 0.35, 0.69, 1.41,
       2.85 and 5.73 um and clamp any other width, while LVS holds W and L to
       1 %. R_D was 2 um wide and the degeneration 12 um, so neither could be
       drawn as simulated.
     - R_D is 2.85 by 4.635 um (671 ohm with its heads, as before), each
       degeneration is four 5.73 by 2.15 um devices in parallel (48.6 ohm,
       as before), and each sense resistor is two 0.35 by 20.515 um segments
       in series (42.75 kohm). The layout script stops on any other width.
     - LVS of rx_core; gain and bandwidth on the extracted core at every
       corner
   * - DR-13
     - risks CI
     - loadq named rx_load and rx_cmfb and read device operating points, which
       the flat extraction of rx_core no longer has.
     - loadq drives both loads of rx_core through its own pair with the
       common-mode loop closed, and probes ai by name. Device margins moved to
       the headroom bench, which includes the leaf schematics itself and says
       that its figures come from them.
     - loadq on the extracted core and headroom on the schematic, at every
       corner
   * - DR-14
     - risks CI
     - A CMFB fault that patches only the schematic leaves the extracted
       layout unchanged once rx_core is drawn, so it would not be caught.
     - The CMFB fault patches the schematic and the layout script alike, so
       LVS matches and cmfb_pm alone catches it. The degeneration fault, ten
       times too long, patches the rx_pair schematic and the layout script
       alike, and the script moves the tail down to fit it. The layout fault
       leaves cm_ctl off one load in the script alone and is caught by LVS.
     - the faults check of both configurations (cmfb_pm, gain, model_gain
       and LVS)
   * - DR-15
     - blocks rows
     - Two real poles cannot fit the shunt-peaked response (pole Q near 0.63),
       so a model built that way misses the bandwidth by 11 % or more.
     - The model's two poles are one pair with its own Q, with the zero, built
       with ddt() on internal nodes.
     - model_bw at every corner (0.27 to 0.74 % in the sign-off run of
       2026-12-23, extracted core against the model); pytest of fit.py on the
       ideal response and on one with real poles
   * - DR-16
     - minor
     - rx_core.toml was to include a locked limits file that the lock did
       not hold.
     - The lock now holds rx_core.limits.toml, copied unchanged into signoff/.
     - lock check of signoff/rx_core.toml

4. Review of the first landing
==============================

The first landing was read as netlists and waveforms and its benches were
run again at the four corners. The repairs below were made before the core
was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R-1
     - rule
     - loadq broke the common-mode loop by altering two resistors and held
       cm_ctl with an ideal source, which stood between rx_cmfb and rx_load.
     - loadq drives the whole core with its loop closed (DR-13).
     - loadq at every corner
   * - R-2
     - risks rows
     - The self-test step was a fixed current times a res_high_po, so it
       followed the resistor corner (46.6 mV at ff_cold, 58.5 mV at ss_hot).
     - An amplifier holds vcm_ref across ten series units of res_high_po, and
       mirrors of that current feed a ladder of the same unit, four in
       parallel a side, so the step is vcm_ref / 20 and the resistors'
       spread cancels. The step now lies within 50.4 to 50.6 mV at the four
       corners and the three crossings (test_step on the schematic). With
       vcm_ref referred to vdd, the string runs from vdd to vcm_ref and the
       step is (vdd - vcm_ref) / 14.4, 49.9 to 50.1 mV.
     - test_step_pos and test_step_neg at every corner
   * - R-3
     - realism
     - The startup bench held vcm_ref at 1.00 V from time zero while vdd
       ramped from 0.
     - vcm_ref and iref ramp with the supply.
     - startup at every corner
   * - R-4
     - plan not met
     - The headroom table was not rebuilt from simulation, and at 1.62 V M1
       and the injector sit near or in triode.
     - The headroom bench prints every margin at each step of the swing, and
       the README carries its table at every corner and crossing.
     - headroom at every corner
   * - R-5
     - budget
     - Power is 4.80 mW at tt against the plan's 3.5 mW, because the sensing
       copy and mirror legs of each load carry more than budgeted. The row
       (5.2 mW) is met, at 4.69 mW after M2 and MB were resized for headroom
       at 1.98 V and 100 C (sign-off run of 2026-12-23).
     - None yet. The load is to be redesigned for headroom at 1.62 V once
       the specification is built, and its tracking currents are revisited
       then.
     - power at tt

5. Review of the drawn core
===========================

The drawn core, the model, the logic and the datasheet were read as
netlists, extraction, layout and waveforms. CI was run on a clean clone with
an empty HOME (green in 3 min 35 s, SIGNOFF PASS for rx_core and SIGNOFF OPEN
for rx_gain with load_q_spread pending), and held-out cases were run on the
extracted core. The repairs below belong to the refit of the model, the
second revision of the load and the self-test that proves gain (the
architecture, sections 11, 14 and 15). The withdrawal of R-8 and the wording
of R-10 are made now.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R-6
     - design
     - At 1.62 V ai sits at vcm_ref plus the drop across R_D, near 1.33 V.
       M1 and the injector MI leave saturation at ss_cold (M1 -47 mV, MI
       -114 mV), and M1, J1, MC and MI all leave it at ss_hot (MI -298 mV).
       The load's Q drops to 0.18 at ss_hot, a spread of 4.04, so the load is
       not constant-Q at the slow corners.
     - A second revision of the load gives M1 and the injector headroom at
       1.62 V, with headroom and Q rows of the project's own at every corner
       (the architecture, section 14).
     - load_headroom at the four corners and at ff, 1.98 V, 100 C (met,
       8.8 mV at ss_hot and 20.2 mV at that crossing); load_q_spread and
       load_q_least (open at ss_cold on the extracted core, 2.63 and 0.31);
       the binding rows at every corner (met), in ``signoff run`` of
       2026-12-23.
   * - R-7
     - margin
     - The two binding rows with the least margin both sit at ss_hot and
       follow from R-6: eye 44.7 % against 40 %, and bandwidth 1194 MHz
       against 900 MHz.
     - The load revision leaves no binding row worse at its worst corner than
       these figures.
     - the binding rows at every corner, with load_headroom, load_q_spread and
       load_q_least, in ``signoff run`` of 2026-12-23. Bandwidth at ss_hot
       rose to 1227 MHz, but the eye there fell to 42.7 % (still met), so
       this repair is not complete (design failure note 1.12).
   * - R-8
     - test coverage
     - The self-test reads only the sign of the output. Held-out runs on the
       extracted core with the bias far below its value still pass it, while
       the stage's gain lies well under the gain row, and the datasheet said
       that a pass shows that the bias tree delivers its currents.
     - The claim is withdrawn from the datasheet, which now lists a reduced
       bias among what the self-test cannot see. A self-test that reads each
       step against a ratiometric gain threshold follows (the architecture,
       section 15).
     - The claim is withdrawn. The test that proves gain was built at
       c72d000: selftest at every corner, selftest_yield, and the planted
       low-gain fault, caught by the selftest row (DR-19).
   * - R-9
     - model
     - The model's PRBS7 eye lies up to 6.9 points above the transistors'
       (ff_cold; 6.1 at tt), because the pole pair is fitted only to three
       times the bandwidth.
     - The fit covers the band that shapes the eye, and a row of the
       project's own holds the model's PRBS7 eye within 3 points of the
       transistors' at every corner. The model bench simulates both.
     - model_eye_err of the model bench at every corner, met at 1.00 point or
       less in ``signoff run`` of 2026-12-23
   * - R-10
     - wording
     - The failure notes and this review named some runs and findings only by
       the way they were made, not by what was run.
     - Each place now says what was run: a copy of the netlist changed for
       one run, a calculation, or a Magic run outside signoff.
     - reading
   * - R-11
     - area
     - rx_core is 97.0 by 83.4 um (8,094 um2), with wide empty strips beside
       the loads and above the pair, while the coil CTLE that the project is
       measured against spends 8,390 um2 on its spiral alone.
     - rx_core is redrawn with the revised load and the strips closed, aiming
       at 6,000 um2 or less (the architecture, section 14).
     - the redrawn core's area, rx_core.area_um2, 5,860 um2 in ``signoff run
       signoff/rx_core.toml`` of 2026-12-23

6. Review of the second-load and self-test plan
===============================================

The plan for the second revision of the load, the self-test that proves gain
and the drawn test path and bias (the architecture, sections 14 to 16) was
read against the specification, the lock, the sign-off tool's documentation,
the schematics and benches as built and the figures of the drawn core.
Nothing was simulated. Every finding is fixed in the plan, and no requirement
was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-17
     - blocks rows
     - Every lever of the load revision lowers ai at every supply, but M2 runs
       from ai down to M1's gate (vdd - V_SG1) and keeps only +16.5 mV at ff,
       1.98 V, 100 C. The shift that ss_hot needs (M1 +173 mV, MI +298 mV)
       would put M2 150 to 280 mV into triode at 1.98 V, as the ideal bleed
       did (-156 mV for a 65 mV shift), and load_headroom was to be judged at
       the four corners alone.
     - The load is designed for a window: vdd - ai above M1's saturation
       voltage at 1.62 V and below V_SG1 - V_SDsat2 at 1.98 V. Every lever is
       weighed at both ends of the supply, and load_headroom also runs at ff,
       1.98 V, 100 C.
     - load_headroom at the four corners and at ff, 1.98 V, 100 C, met in
       ``signoff run`` of 2026-12-23 (M2 +20.2 mV at that crossing);
       load_q_spread and load_q_least, open at ss_cold; the binding rows at
       every corner, met.
   * - DR-18
     - blocks rows
     - With vcm_ref at 0.90 V the step of vcm_ref / 20 falls to 45.4 mV,
       0.4 mV above the floor of test_step and 9 % under the specified 50 mV,
       and V_T falls with it. The CMFB amplifier and the step amplifier have
       standard-threshold NMOS inputs at vcm_ref, so their tails lose
       headroom, and no row read them.
     - Any move of vcm_ref re-ratios the ladder with it (vcm_ref / 18 at
       0.90 V), and load_headroom takes in every device whose gate sits at
       vcm_ref.
     - test_step_pos and test_step_neg at every corner; load_headroom at the
       four corners and at ff, 1.98 V, 100 C; load_q_spread; load_q_least;
       the binding rows at every corner. load_headroom reads the CMFB and
       step amplifiers, whose tails were widened (design failure note 1.11).
       Once vcm_ref was referred to vdd, the step became a ratio of
       vdd - vcm_ref (row R-2).
   * - DR-19
     - blocks rows
     - With G_T at 6 dB, V_T is 100.6 mV against the least good output step of
       133.3 mV (ff_cold), a margin of 1.9 sigma of a 17 mV combined offset,
       so about 5.5 % of good dies would fail. The rule of a fifth of the
       margin covered the comparator alone, selftest_yield was to run at
       ss_cold, where the gain is highest, and a fault at 40 % of the bias
       (5.9 dB at tt) would pass.
     - G_T follows from a margin of 3.5 sigma of the combined offset (the
       stage, and the comparator with its reference pair) at the least good
       gain, which puts it near 5 dB. selftest_yield runs at ff_cold, the
       threshold rows hold 3 %, and the planted fault is picked by its
       measured gain, 1.5 dB or more below G_T at one corner at least.
     - Built at c72d000. G_T is 1.8 (5.1 dB): the combined offset sigma at
       ff_cold is 10.3 mV (stage 8.03 mV at the output, comparator with its
       reference pair 6.37 mV, threshold error 0.83 mV), and the least
       output step of 130.1 mV keeps 3.64 sigma over the comparator's trip
       with the trip at its 3 % bound (datasheet, section 7.3). selftest at
       every corner, selftest_yield over 20 samples at ff_cold,
       test_threshold_pos and _neg, selftest_trip_pos and _neg and
       cmp_offset_sigma in the sign-off run of ``.ci/run`` at c72d000. The
       planted fault is the degeneration at 14 um (3.6 to 4.2 dB on the
       extracted core, CMFB above 77 deg), which passes the sign reads and
       fails the threshold reads at ff_cold and ss_cold (selftest bench),
       and is caught by the selftest row in that run. The first run of the
       four phases, at d73af17, let that fault pass, because the comparator
       tripped 26 % under V_T (design failure notes 1.20 and 1.21).
   * - DR-20
     - blocks rows
     - Four phases of four reads set test_pass after 32 test cycles, 850 ns
       into the selftest bench, later than the locked row's read at 30 cycles
       (755 ns) and the bench's stop at 760 ns, so selftest would read 0 at
       every corner. The sequencer's counter has only 4 bits.
     - test_pass is valid at a new stated count (40 cycles, for instance),
       the counter is widened, and the benches, the logic bench and the
       tester's procedure follow that count. The CI time is recorded again.
     - Built at c72d000. The counter has 5 bits, test_pass is set 35 clk
       cycles after test_start and is valid at 40 (800 ns). The selftest
       bench reads it at 40 cycles (955 ns) and stops at 960 ns, the logic
       bench checks it at 40 cycles (452 checks, none failed), and the
       tester's procedure reads it at 40 cycles. The CI time of the clean
       clone is in the README, section 4. Since da2b194 the selftest bench
       raises test_start at 75 ns, reads test_pass 40 cycles later
       (875 ns) and stops at 880 ns.
   * - DR-21
     - blocks CI
     - load_q_min already stands in the locked limits as a stretch row, so a
       second row of that name would clash. The three analog configurations
       of the drawn test path and bias would include locked corner files that
       the lock does not hold, as DR-16 found for rx_core.
     - The new Q bar is named load_q_least, and the three locked corner files
       join the lock before the drawing of the test path and bias starts.
     - the row name load_q_least, and the lock check of each configuration

7. Review of the second load
============================

The second load and the redrawn core were read as netlists, extraction,
layout and waveforms, and CI was run on a clean clone. The findings below
were repaired by the third load revision. Its figures come from
``signoff run signoff/rx_gain.toml`` of 2026-12-23 on the extracted core,
unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R-12
     - margin
     - Against the first load, the eye at ss_hot fell from 44.7 to 42.7 %,
       the settling at ss_cold rose from 436 to 606 ps and the power at tt
       from 4.69 to 5.05 mW.
     - vcm_ref referred to vdd, the bleed removed, and C1 trimmed at g1
       for the peaking (design failure notes 1.13 and 1.15).
     - eye 46.1 % at ss_hot, power 3.76 mW at tt, settling 482 ps at
       ss_cold and 490 ps at ss_hot. The settling stays above the first
       load's 436 ps, and the eye under its aim of 50 %.
   * - R-13
     - design
     - On the extracted core the load's Q at ss_cold was 0.31 to 0.81 over
       the swing (spread 2.63), because the wiring at g1, ai and the
       injector mirror's gate brought the self-resonance towards 900 MHz.
     - A standard-Vt M1 and MC at 0.18 um, with less gate capacitance, and
       g1 and ai kept short in the layout.
     - load_q_least and load_q_spread at every corner: Q 2.97 to 4.10,
       spread 1.29 or less (sign-off run at 1cf67a0). The self-resonance is 2.75 GHz at ss_cold
       (schematic with the extracted wiring added).
   * - R-14
     - design
     - The tracking branch lowered the Q spread at ss_hot only, and raised
       it at ss_cold.
     - loadq_tracking prints the ratio of the spread without the branch to
       the spread with it. The aim of 1.2 is not met and the datasheet says
       so: with the tracking gain near 0.2 the branch mainly raises Q.
     - load_q_tracking_gain, 0.98 to 1.01 at the four corners (schematic)
   * - R-15
     - margin
     - The least margins were M1 +9 mV at ss_hot, M1 +19 and MC +13 mV at
       ff, 1.62 V, 100 C, and M2 +20 mV at ff, 1.98 V, 100 C, against an aim
       of 50 mV.
     - The window no longer holds the supply range (design failure note
       1.13).
     - load_headroom, least 68.5 mV (the pair's tail at ss_cold), every
       load device 113 mV or more; load_headroom_ff_hot 131.8 mV
   * - R-16
     - robustness
     - An operating point of loadq that lands on a second solution reads a
       wrong Q without failing.
     - loadq prints the output common mode's error at each step and prints
       no Q where it exceeds 20 mV.
     - loadq at every corner, errors of 10 mV or less; startup at every
       corner, 7.7 mV or less
   * - R-22
     - measurement
     - Q read as v(ai) over the test current carried the output capacitance's
       share, 2.31 against 3.73 at tt (schematic leaves).
     - Q of v(ai) over R_D's current.
     - tests/cases/loadq_known.sp; loadq at every corner

8. Review of the supply-referred common mode plan
=================================================

The plan to refer vcm_ref to vdd was read against the specification, the
schematics and benches as built, the kit's model cards and an exploration
on a copy of the project. Nothing was simulated in the review itself.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-22
     - blocks rows
     - M2's gate sat on the NMOS diode MB, a voltage above vss, so with ai
       following vdd the gyrator's current followed vdd too (7.03 mW at tt
       and 16.6 mW at ff_cold on a copy), and M1 left saturation at ff,
       1.98 V, 100 C.
     - M2's gate hangs from vdd on the hvt diode MG, fed 50 uA from ib by
       the sink MS. J1 is 6/1 um so that cm_ctl sits near 1 V, inside the
       CMFB amplifier's range at both supply ends.
     - power 3.76 mW at tt; headroom prints M2's current (95 to 158 uA) and
       cm_ctl (0.97 to 1.06 V) at the four corners and at ff, 1.98 V, 100 C
   * - DR-23
     - blocks rows
     - A link partner at 1.98 V (common mode 1.26 V) driving this stage at
       1.62 V was expected to leave the native pass gate with little drive
       and the bandwidth under 900 MHz.
     - The datasheet gives the input's common-mode range and the rule for
       a partner on another die. The pass gate's PMOS stays at 1 um: the
       kit's native device keeps near 220 ohm at 1.26 V in and ss_cold, so
       the range is set by the gain at ff, 1.98 V, 100 C, and a wider PMOS
       costs 3 % of bandwidth at tt (doc/records/testgate_supply.rst).
     - ``make input-cm`` (ac and eye at vcm_ref +/- 50 mV at ss_cold and
       ff, 1.98 V, 100 C, and the partner case), recorded in
       doc/records/input_cm.rst
   * - DR-24
     - blocks rows
     - The pair's tail could not keep saturation with a V_CM of 0.80 V and
       50 mV of tolerance at ss_cold, 1.62 V.
     - V_CM is 0.72 V +/- 20 mV between its bounds (0.67 and 0.756 V), and
       the tails are sized for the input 50 mV under a vcm_ref 20 mV low.
     - load_headroom at every corner; the headroom deck at the low end of
       the range (pair's tail +13 mV, CMFB tail +76 mV, step amplifier
       +137 mV), doc/load_window.rst section 5
   * - DR-25
     - realism
     - A bench source between vdd and vcm_ref drove vcm_ref and the inputs
       below vss during the supply ramp.
     - The startup bench holds vcm_ref and the inputs at 0 V until vdd
       passes V_CM, then follows vdd - V_CM, and the tester applies vcm_ref
       and the inputs once vdd has settled.
     - startup at every corner, 7.7 mV or less
   * - DR-26
     - blocks rows
     - An lvt M1 leaves M2 near 70 mV in triode at ff, 1.98 V, 100 C.
     - M1 and MC are standard Vt at 0.18 um. The condition that holds is
       V_th1 + V_ov1 - (vdd - ai) >= V_SDsat2, which 0.15 um fails
       (-86 mV) and 0.18 um meets.
     - load_m2_headroom_ff_hot, 131.8 mV

9. Review of the drawing and peaking plan
=========================================

The plan to draw the bias tree, the test gate and the comparator, and the
plan of the peaking mode, were read against the specification, the plan,
the schematics, benches and records as built, and the sign-off tool's
rules. Nothing was simulated in the review itself. DR-27 to DR-29 belong to
work that is not built yet, and their rows say so.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-27
     - blocks rows
     - The headroom bench reads the step amplifier's devices inside
       rx_testgate by their schematic names. Once rx_testgate is listed with
       its layout, the tool replaces the deck's copy by the flat extraction,
       the names no longer exist, and the headroom rows print nothing.
     - A bench that reads devices inside a drawn block includes a
       bench-only copy of the block's schematic, written by make, and says
       its figures are from the schematic.
     - Not built yet: it comes with the drawing of rx_testgate.
   * - DR-28
     - blocks rows
     - Four times code 0's L puts the resonance of L with the output and ai
       capacitance near 0.7 GHz at ss_hot, so L alone cannot give the boost
       that the longest channel needs.
     - The largest L keeps that resonance at 1 GHz or above, and the rest
       of the boost comes from a code-biased MOS capacitance across the
       degeneration.
     - Not built yet: it comes with the peaking mode.
   * - DR-29
     - blocks rows
     - Cutting M2's current for a larger L cuts J1's with it, and cm_ctl
       lands 60 to 180 mV under the error amplifier's output range at ff,
       1.98 V, 100 C.
     - J1 is split into legs that the code turns off in the same ratio, or
       L is raised through C1.
     - Not built yet: it comes with the peaking mode.
   * - DR-30
     - margin
     - At ff, 1.62 V, 100 C, low resistors the stage's gain is 7.08 dB and
       the threshold reads kept 22.1 mV over a V_T of 90 mV, 2.2 sigma of
       the combined offset, while selftest_yield ran at ff_cold, where the
       margin was 41 mV.
     - G_T is set from the offset budget at that condition, the least gain
       over the corners and crossings. The comparator's offset is cut
       below 4 mV first, the low-gain fault is chosen again, and
       selftest_yield moves to that condition.
     - G_T = 1.6 (V_T 80 mV, datasheet section 7.3). selftest_yield, 20
       samples at ff, 1.62 V, 100 C: 1.00; cmp_offset_sigma there:
       2.55 mV; selftest at every corner; the 40-sample record
       doc/records/selftest_yield.rst. The fault is the degeneration at
       18 um, 2.4 dB at ff_cold, caught by selftest_ff_cold.
   * - DR-31
     - CI
     - CI took 29 min 23 s, half of it in the faults, where the low-gain
       fault ran the self-test at four corners one after another, and the
       drawing and peaking work adds more rows and samples.
     - CPU time is budgeted per bench in the README, and the low-gain fault
       is aimed at a row that holds the self-test at the one corner where
       it is caught.
     - selftest_ff_cold; the budget and the CI time in the README,
       section 4

10. Review of the third load and the self-test that proves gain
================================================================

The third load and the self-test that proves gain were read as netlists,
records and waveforms, and CI was run on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Repair
     - Covered by
   * - R-17
     - margin
     - Eight mismatch samples at ff, 1.62 V, 100 C failed one good sample:
       its negative threshold reads came out 1 with 19.7 mV of overdrive.
     - The cause was the references' common mode, 57 mV over the outputs'
       in that sample, from the mismatch of the ladder's sink, not kickback
       (doc/records/selftest_false_fail.rst). The ladder's middle is now
       vcm_ref, each comparator pair has a tail current of its own, and
       DR-30's repair sets G_T at that condition.
     - selftest_yield and cmp_offset_sigma at ff, 1.62 V, 100 C; the
       40-sample record doc/records/selftest_yield.rst; selftest_trip_pos
       and _neg within 1.6 % of V_T at the four corners
   * - R-18
     - documentation
     - The datasheet's curves and the README's schematic figures were older
       than the latest sign-off run.
     - The plots and every figure are taken again from one named run once
       the three blocks are drawn.
     - Not done yet: it comes with the drawing of rx_bias, rx_testgate and
       rx_strongarm.

11. Review of the self-test that passes every good die
======================================================

The comparator with switched inputs and a tail per pair, the ladder whose
middle is vcm_ref, and G_T = 1.6 were read as netlists, records and
waveforms (main at 36bb158), and CI was run on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Repair
     - Covered by
   * - R-19
     - realism
     - In test mode vcm_ref carries the difference of the ladder's two half
       currents and its switching charge, and the datasheet asked its
       source to hold "within a few mV", which a tester cannot check.
     - The datasheet gives the largest source resistance that the
       self-test tolerates, from selftest runs at ff, 1.62 V, 100 C with
       that resistance in series with vcm_ref.
     - doc/records/vcm_ref_source.rst (``make vcm-ref-source``); datasheet,
       section 3
   * - R-20
     - CI
     - One CI run on a clean clone took 50 min 27 s on an 8-core machine of
       the project's kind, with single runs 3 to 5 times the README's
       figures, so a two-core machine of that speed would near or pass the
       120-minute limit.
     - The CPU time of one sign-off run is at least halved with no row
       eased: selftest_yield on a bench without the logic, the offset and
       trip ramps over their windows, the model bench split so that the
       model_gain fault reruns only the fit, and coarser steps where the
       figure holds.
     - The README's CPU budget, before and after on one machine;
       doc/records/cheaper_benches.rst
   * - R-21
     - documentation
     - The README's results table started at line 83, after history.
     - The table follows the section's first sentence, and the history is
       in doc/records/result_history.rst.
     - The README, section 2
