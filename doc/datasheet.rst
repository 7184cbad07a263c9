.. ==========================================================================
.. datasheet.rst    rx_gain receive gain stage datasheet
.. ==========================================================================

==========================================
rx_gain receive gain stage, SKY130
==========================================

1. Description
==============

rx_gain is the receive gain stage of a die-to-die link in SKY130. It is a
fully differential nfet_01v8_lvt pair with res_high_po source degeneration,
loaded on each side by a resistor in series with a Wu current-reuse active
inductor. A bias-tracking branch holds the inductor's transconductance as the
signal current swings, so the loads act as constant-Q inductors and the stage
peaks like a shunt-peaked amplifier with no coil on the die. A common-mode
loop holds the output common mode at vcm_ref, which is also the input common
mode, so stages cascade at 1.62 V. vcm_ref hangs V_CM = 0.72 V below vdd,
as is usual for links whose common mode is taken from the supply, so the
loads see the same room at both ends of the supply. The inductor's
common-source device is a standard-Vt PMOS at 0.18 um and its common-gate
device takes its gate from a PMOS diode referred to vdd, so every load
device stays in saturation and the gyrator's current holds from 1.62 to
1.98 V.

A self-test path isolates the input, applies differential steps of +50 mV
and -50 mV ((vdd - vcm_ref) / 14.4, set by a resistor ratio), and reads the
output with a StrongARM comparator, first for its sign and then against a
threshold of 1.6 times the step from the same ladder. A pass therefore shows
a DC gain of at least 3.8 dB. A small sequencer runs the test from
test_start and reports on test_pass.

The blocks are shown in the following diagram. rx_bias feeds every analog
block and is not drawn. rx_core (rx_pair, both rx_load and rx_cmfb) is the
drawn and extracted part.

::

                 vcm_ref                         vcm_ref
                    |                               |
   inp  +-----------v---+  gp   +---------+  outp   +---------+
   ---->| rx_testgate   |------>| rx_pair |--+----->| rx_cmfb |--- cm_amp --+
   inn  | pass gates,   |  gn   | lvt +   |  |      +---------+             |
   ---->| step ladder   |------>| R_deg   |--|--+                           |
        +-------^-------+       +---------+  |  |   +-------------------+   |
                |                       outp |  +---| rx_load, two      |<--+ cm_ctl
        test_en, step_pol               outn |      | R_D + Wu inductor |
                |                            |      | + tracking branch |
        +-------+------+   dout   +----------v---+  +-------------------+
        | rx_sequencer |<---------| rx_strongarm |<--- clk_cmp
        +--------------+          +--------------+
     clk, rst_n, test_start in, test_pass out

The stage is non-inverting. outp - outn follows inp - inn, and dout is 1 when
the comparator's inp is above its inn.

2. Pins
=======

The pins of rx_gain are listed in the following table.

========== =========== =================== ====================================================
Pin        Type        Level               Function
========== =========== =================== ====================================================
vdd, vss   supply      1.62 to 1.98 V      one supply for the analog blocks and the logic
inp, inn   analog in   vcm_ref +/- 50 mV   signal input from the channel
outp, outn analog out  common mode vcm_ref drives the next stage and the comparator
vcm_ref    analog in   vdd - V_CM          common-mode target, the test ladder's middle
iref       analog in   50 uA into the pin  reference current, sourced from vdd
clk        digital in  50 MHz, test only   comparator and sequencer clock
rst_n      digital in  low resets          asynchronous reset of every flip-flop
test_start digital in  rising edge         starts the self-test
test_pass  digital out high is pass        valid 40 clk cycles after test_start rises
========== =========== =================== ====================================================

3. Operating conditions
=======================

Every figure of section 4 holds over the conditions in the following table.

=============================== ==============================================================
Condition                       Value
=============================== ==============================================================
Supply                          1.62 to 1.98 V
Junction temperature            0 to 100 C
Process                         SKY130 tt, ss and ff, resistors and capacitors typical, high and low
vcm_ref                         vdd - V_CM, V_CM = 0.72 V +/- 20 mV, 0 V until vdd exceeds V_CM
Input common mode               vcm_ref - 50 mV to vcm_ref + 50 mV
iref                            50 uA
Source                          50 ohm differential, 50 ps edges, for the eye a PRBS7 at 2 Gb/s of 200 mVpp differential
Channel                         lumped, 6 dB loss at 1 GHz
Load on outp and outn           the input path of a second rx_gain and the idle comparator
clk                             50 MHz, levels 0 and vdd, during the self-test only
=============================== ==============================================================

The input's common mode may lie within 50 mV of vcm_ref. The ac and eye
benches hold every row at both ends of that range at ss_cold and at ff,
1.98 V, 100 C (``make input-cm`` of 2026-12-23, doc/records/input_cm.rst).
A link partner on another die must hold its output common mode in that
range of this die's vcm_ref, so both dies share one supply, or the partner
takes its common mode from this die's vcm_ref. A partner at 1.98 V (1.26 V)
driving this stage at 1.62 V and ss_cold was run once and held every row
(10.48 dB, 1118 MHz, eye 43.2 %), which is margin and not a guaranteed
condition.

vcm_ref drives gates and, in normal operation, takes under 0.2 uA from the
idle upper half of the test gate's ladder. During the self-test it is also
the middle of the step ladder. It then takes the difference between the
ladder's two half currents, about 0.3 uA over a clock cycle, and pulses of
up to 50 uA for a few ns at each edge of the comparator's clock. Its source
resistance must therefore be at most 6.8 kohm, which moves the self-test's
margins by under 1 mV at fast transistors, 1.62 V, 100 C and low resistors
(doc/records/vcm_ref_source.rst, where 10 kohm moved the sign margin by
1.06 mV).

The corners used are given in the following table.

========= ======= ====== ===== ======================
Corner    Process Supply Temp  Resistors, capacitors
========= ======= ====== ===== ======================
tt        tt      1.80 V 27 C  typical
ss_cold   ss      1.62 V 0 C   high
ss_hot    ss      1.62 V 100 C high
ff_cold   ff      1.98 V 0 C   low
========= ======= ====== ===== ======================

4. Electrical characteristics
=============================

The rows of the specification and of the project are given in the following
table. Every value comes from the sign-off run on a clean clone of main at
1cf67a0 (2026-12-25, its spec/values.csv, README section 2), with core_gain
from ``signoff run signoff/rx_core.toml`` in the same run. "Extracted core"
means that the benches simulated the Magic extraction of rx_core, with the
test path, bias and comparator from their schematics. The worst value is the
least favourable over the four corners. Note 1: selftest_yield and
cmp_offset_sigma are judged at fast transistors, 1.62 V, 100 C and low
resistors, the condition of least gain, run on the ff_cold corner.
Note 2: the eye is taken with a PRBS7 at 2 Gb/s of 200 mVpp differential
at the source. A smaller input gives a smaller eye as a share of the DC
swing. At 50 mVpp the eye falls under 40 % at slow transistors with high
resistors and capacitors, 1.98 V and 100 C, with vcm_ref and the input
common mode at the top of their ranges, so the row fails there.

========================= ================ ============ ============================ ======================== ======
Row                       Limit            tt           Worst (corner)               Source                   Status
========================= ================ ============ ============================ ======================== ======
gain                      at least 6 dB    9.40 dB      8.49 dB (ff_cold)            extracted core           met
bandwidth                 at least 900 MHz 1809 MHz     1450 MHz (ss_cold)           extracted core           met
eye (note 2)              at least 40 %    50.0 %       46.2 % (ss_hot)              extracted core           met
function_tt               0 bit errors     0            tt only                      extracted core           met
function                  0 bit errors     0            0 (every corner)             extracted core           met
cmfb_pm                   at least 50 deg  80.6 deg     78.4 deg (ff_cold)           extracted core           met
settle                    at most 1000 ps  385 ps       490 ps (ss_hot)              extracted core           met
startup                   at most 50 mV    3.02 mV      7.72 mV (ss_hot)             extracted core           met
mismatch_yield            at least 0.95    ss_cold only 1.00 of 40 (ss_cold)         extracted core           met
selftest                  1                1            1 (every corner)             extracted core and logic met
power                     at most 5.2 mW   3.76 mW      tt only                      extracted core           met
model_bw                  at most 10 %     3.18 %       7.41 % (ff_cold)             model and extracted core met
model_gain                at least 6 dB    9.40 dB      8.49 dB (ff_cold)            model                    met
model_eye_err             at most 3 points 1.48         1.48 (tt)                    model and extracted core met
logic_bench               0 failures       0            no corners                   RTL in Icarus            met
logic_reset               0 unknowns       0            no corners                   RTL in Icarus            met
flow_violations           0                0            slow and fast                routed sequencer         met
flow_setup                at least 0 ns    5.96 ns      slow and fast                routed sequencer         met
flow_hold                 at least 0 ns    0.208 ns     slow and fast                routed sequencer         met
offset_sigma (stretch)    at most 4 mV     2.91 mV      tt only, 40 samples          extracted core           met
hd3 (stretch)             at most -35 dBc  -53.9 dBc    tt only                      extracted core           met
load_headroom             at least 0 mV    156.5 mV     68.5 mV (ss_cold)            schematic leaves         met
load_headroom_ff_hot      at least 0 mV    ff_cold only 131.7 mV (ff, 1.98 V, 100 C) schematic leaves         met
load_q_least              at least 1       3.26         2.97 (ff_cold)               extracted core           met
load_q_spread             at most 2        1.17         1.29 (ss_cold)               extracted core           met
load_q_spread_ff_hot      at most 2        ff_cold only 1.22 (ff, 1.98 V, 100 C)     extracted core           met
load_m2_headroom_ff_hot   at least 0 mV    ff_cold only 131.7 mV (ff, 1.98 V, 100 C) schematic leaves         met
test_step_pos             45 to 55 mV      49.93 mV     49.89 mV (ff_cold)           extracted core           met
test_step_neg             -55 to -45 mV    -49.94 mV    -49.89 mV (ff_cold)          extracted core           met
test_threshold_pos        77.6 to 82.4 mV  79.90 mV     79.83 to 79.99 mV            extracted core           met
test_threshold_neg        -82.4 to -77.6   -79.90 mV    -79.83 to -79.99 mV          extracted core           met
selftest_trip_pos         77.6 to 82.4 mV  80.18 mV     80.18 to 81.47 mV            extracted core           met
selftest_trip_neg         -82.4 to -77.6   -80.18 mV    -80.18 to -81.47 mV          extracted core           met
selftest_yield            at least 0.95    not run      1.00 of 20, note 1           extracted core and logic met
selftest_ff_cold          1                ff_cold only 1 (ff_cold)                  extracted core and logic met
cmp_offset_sigma          at most 4 mV     not run      2.55 mV of 40, note 1        comparator schematic     met
cmp_hysteresis            -2 to 2 mV       0 mV         0 mV (every corner)          comparator schematic     met
noise_res_share           at least 1 %     18.9 %       tt only                      extracted core           met
core_gain                 at least 6 dB    9.33 dB      8.36 dB (ff_cold)            extracted core alone     met
========================= ================ ============ ============================ ======================== ======

The reported rows of the self-test are given in the following table, from
the same run. The margins are the comparator's input, (outp - outn) -
(refp - refn), 0.4 ns before each decision, signed so that a right read is
positive.

============================= ========== ========== ========== ==========
Row                           tt         ss_cold    ss_hot     ff_cold
============================= ========== ========== ========== ==========
selftest_sign_margin          145.8 mV   157.7 mV   144.1 mV   131.5 mV
selftest_threshold_margin     66.3 mV    78.2 mV    64.8 mV    51.8 mV
selftest_reference            80.0 mV    80.1 mV    80.2 mV    79.9 mV
offset_sigma_least_gain       not run    not run    not run    3.09 mV (1)
============================= ========== ========== ========== ==========

(1) At fast transistors, 1.62 V, 100 C and low resistors, run on the
ff_cold corner.

The comparator was sized for the self-test's offset budget (section 7.3).
Its main pair sits behind switches that are open outside the test, so it
loads each output with under 2 fF in normal operation, against 4.8 fF for
the smaller pair of the run at c72d000, and against that run the bandwidth
at ss_cold rose from 1414 to 1450 MHz, the eye at ss_hot from 45.8 to 46.2 %
and the settling at ss_hot fell from 500 to 490 ps.

Every device of the loads, the tail and the amplifiers whose inputs sit at
vcm_ref stays in saturation at every corner and at the fast, hot,
high-supply crossing. The least margins by device are given in the
following table, in mV, from the headroom bench of the same run, with the
gyrator's current I_M2 and cm_ctl at the middle of the swing.

================================ ==== ==== ==== ==== ==== ======= ============ ====== =======
Corner                           M1   M2   J1   MC   MI   Tail M3 Least of all I_M2   cm_ctl
================================ ==== ==== ==== ==== ==== ======= ============ ====== =======
tt                               156  386  326  484  274  278     156          145 uA 1.04 V
ss_cold                          182  508  156  325  306  69      69           95 uA  0.97 V
ss_hot                           116  299  184  297  230  71      71           121 uA 1.03 V
ff_cold                          192  354  539  665  299  508     192          157 uA 1.02 V
ff, 1.98 V, 100 C, low resistors 139  132  598  654  215  508     132          158 uA 1.06 V
================================ ==== ==== ==== ==== ==== ======= ============ ====== =======

The rows that report a figure without a limit are given in the following
table, from the same run.

============================== ======== =========================================================== ================
Row                            tt       Other corners                                               Source
============================== ======== =========================================================== ================
input_noise, 200 kHz to 2 GHz  192.7 uV tt only                                                     extracted core
load_q_min                     3.26     3.17 (ss_cold), 3.24 (ss_hot), 2.97 (ff_cold)               extracted core
load_q_max                     3.83     4.10 (ss_cold), 4.07 (ss_hot), 3.38 (ff_cold)               extracted core
load_q_spread_with_tracking    1.11     1.16 (ss_cold), 1.14 (ss_hot), 1.10 (ff_cold)               schematic leaves
load_q_spread_without_tracking 1.12     1.13 (ss_cold), 1.12 (ss_hot), 1.11 (ff_cold)               schematic leaves
load_q_tracking_gain           1.01     0.98 (ss_cold), 0.98 (ss_hot), 1.01 (ff_cold)               schematic leaves
============================== ======== =========================================================== ================

The load's Q is that of the inductor's own impedance at ai, v(ai) over the
current that R_D carries into ai, at 900 MHz with an AC test current into
each output in turn, over nine input steps from -100 to +100 mV
differential with the common-mode loop closed.

The tracking branch buys less than its aim. The ratio of the Q spread
without it to the spread with it is 0.98 to 1.01 against an aim of 1.2, so
the branch does not flatten Q over the swing in this revision. The loads'
spread is 1.11 to 1.13 without it and 1.10 to 1.16 with it. Its tracking
gain is set near 0.2, where it raises Q (2.68 to 3.43 without it, 3.22 to
4.93 with it, schematic leaves) and keeps the settling at ss_cold, and a
larger gain made Q peak or spread at ss_hot (doc/records/load_third_b.rst,
sections 3 and 4).

Input-referred noise is taken from ``.noise`` with the source resistors
noiseless, so it is the stage's own noise. The poly resistors give 18.3 % of
the output noise power. At ff_cold the kit gives the fully-on nfet_03v3_nvt
pass gates a negative noise density, so no noise figure is stated there. The
comparator's noise is not stated, because ngspice has no periodic noise
analysis and no estimate from ``.noise`` was made.

5. Typical curves
=================

Each plot is drawn by doc/plots.py (``make plots``) from the run folder of
the sign-off run of section 4.

.. figure:: ac_response.png

   Differential response from the pins through the pass gates, with the next
   stage as load, at each corner (extracted core).

.. figure:: eye_worst.png

   PRBS7 eye at 2 Gb/s through the 6 dB channel at the worst corner (extracted
   core).

.. figure:: load_q.png

   Load inductor Q at 900 MHz across the output swing, with and without the
   tracking branch, at tt and ss_cold (schematic leaves, bench-only copy of
   rx_load without the branch). Both are flat within 1.17. The branch raises
   Q from 2.85 to 3.43 without it to 3.74 to 4.68 with it at these corners,
   and does not flatten it further.

.. figure:: cmfb_loop.png

   Common-mode loop gain by Tian's method at the break between cm_amp and
   cm_ctl (extracted core).

6. Behavioural model
====================

model/rx_gain.va is a Verilog-A model for OpenVAF with the pins inp, inn,
outp, outn, vcm_ref, vdd and vss. It holds the input capacitance and
resistance, tanh limiting, a pole pair with a zero, a common-mode pole that
follows vcm_ref, the output resistance and the supply current. The model
bench fits it at each corner from block runs on the extracted core. A0 comes
from the gain at 1 MHz, and the pole pair and zero from the stage's response
to a PRBS9 pattern through the eye's channel at the eye's level, with the
small-signal bandwidth held within 7 % of the stage's. The bench compares
the model with the transistors in the ac bench's own source and load. The
eye bench runs the transistors' PRBS7 eye through the channel, fits the
model again and compares the model's eye with theirs. The fitted parameters
are given in the following table, from the same run.

======= ==== ========= ===== ========= ========== ========== ========= =========== ============== =================== ========= ==============
Corner  A0   f_p (MHz) Q_p   f_z (MHz) V_lim (mV) f_cm (MHz) C_in (fF) R_out (ohm) Model bw (MHz) Transistor bw (MHz) Model eye Transistor eye
======= ==== ========= ===== ========= ========== ========== ========= =========== ============== =================== ========= ==============
tt      2.95 3332      0.634 3305      227        29.9       176       538         1752           1809                51.5 %    50.0 %
ss_cold 3.20 2815      0.579 2339      209        27.4       180       630         1430           1450                48.6 %    47.2 %
ss_hot  2.92 2392      0.656 2406      257        21.7       176       673         1459           1489                46.8 %    46.2 %
ff_cold 2.66 3532      0.638 3064      230        38.9       170       420         2606           2426                57.2 %    55.9 %
======= ==== ========= ===== ========= ========== ========== ========= =========== ============== =================== ========= ==============

The PRBS15 eyes and the swing sweeps run on the model (``make model-prbs15``
and ``make model-swing``), and their results are kept in
doc/records/model_prbs15.rst and doc/records/model_swing.rst. The model's
HD3 comes from one tanh fitted to a DC sweep of plus and minus 400 mV, and it
overstates the stage's HD3 at 400 mVpp (-42.5 dBc against -53.9 dBc at
tt), so the model is not a distortion model.

7. Self-test
============

7.1 Sequence
------------

The sequencer synchronises test_start with two flip-flops, asserts test_en,
and runs four phases of eight clk cycles. In each phase the step settles for
four cycles and is then read four times. The two sign phases compare
(outp - outn) with zero. The two threshold phases compare it with a reference
V_T of the step's own sign, taken from the step's own ladder, so a read is
right only when the output step exceeds V_T. The sequence is given in the
following table, counted in rising clk edges after test_start rises.

============ ===================================================================
clk edge     Action
============ ===================================================================
1 and 2      test_start passes the two synchroniser flip-flops
3            test_en rises, step_pol = 1, threshold = 0: +50 mV step, reference 0
7 to 10      four reads, each must be 1
11           step_pol = 0: -50 mV step
15 to 18     four reads, each must be 0
19           step_pol = 1, threshold = 1: +50 mV step, reference +V_T
23 to 26     four reads, each must be 1 (output above +V_T)
27           step_pol = 0: -50 mV step, reference -V_T
31 to 34     four reads, each must be 0 (output below -V_T)
35           test_en and threshold fall, test_pass is set from the sixteen reads
40           the tester reads test_pass
============ ===================================================================

The comparator is clocked by clk_cmp, which the kit's clock-gate cell passes
only while test_en is high, so it decides at every edge from 3 to 34. dout is
read on the falling edge of clk, half a period after the decision, and
test_pass holds its value until the next test or rst_n. The sequencer's
cycle counter has 5 bits. The logic bench (452 checks, every one met)
includes a stage whose output step lies between the comparator's offset and
V_T, right in the sign phases and wrong in the threshold phases, and it gives
test_pass = 0.

7.2 Threshold
-------------

The comparator has a second input pair (the reference pair, the same size as
the main pair) whose drains sum with the main pair's, so it decides the sign
of (outp - outn) - (refp - refn). rx_testgate holds refp and refn at vcm_ref
in the sign phases, and in the threshold phases switches them to two taps of
the step's ladder, 0.8 ladder units above and below its middle, in the order
of the step's sign. V_T is thus 1.6 times the step (80 mV), a resistor ratio
of vdd - vcm_ref that follows the step over corner and supply, and the gain
threshold G_T is 1.6 (4.1 dB).

Four details keep the comparator's trip at V_T. The ladder's middle is
vcm_ref itself, so the taps' common mode does not move with the mismatch of
the ladder's sink (the pin carries that mismatch, under 1 uA, in test mode
only). Each pair has a tail switch and a current source of its own, so a
common-mode difference between the outputs and the taps (the common-mode
loop leaves the outputs up to 9 mV under vcm_ref) does not move the split of
current and gain between the pairs. The main pair sits behind native and
lvt switches that are open outside the test, with a MOS capacitor of about
230 fF on each gate, and the reference nodes carry the same capacitance, so
both pairs' gates dip alike with the kickback. A 1 pF capacitor across the
two taps takes the kickback off the ladder. V_T at each corner is given in
the following table: the ladder's V_T (test_step bench, comparator idle),
and the output difference at which the comparator trips (cmp_threshold
bench, the stage's input ramped behind the core with the clock running).

============================ ============== ============== ================= =================
Condition                    Ladder, +V_T   Ladder, -V_T   Trip against +V_T Trip against -V_T
============================ ============== ============== ================= =================
tt                           79.90 mV       -79.90 mV      80.18 mV          -80.18 mV
ss_cold                      79.89 mV       -79.89 mV      81.30 mV          -81.30 mV
ss_hot                       79.99 mV       -79.99 mV      81.47 mV          -81.47 mV
ff_cold                      79.83 mV       -79.83 mV      80.18 mV          -80.18 mV
ff, 1.62 V, 100 C, low res.  79.79 mV       -79.79 mV      79.94 mV          -79.94 mV
============================ ============== ============== ================= =================

The trip is found to 0.7 mV, the move of the output in one clock of the
ramp. The rows test_threshold_pos and _neg hold the ladder's V_T, and
selftest_trip_pos and _neg the trip, each within 3 % of 80 mV at the four
corners. The last line comes from ``signoff sim`` of the same benches at
that condition, outside the sign-off run.

A read straight after a change of phase sees neither the last decision nor
the last reference. The comparator's trip on a falling ramp equals that on a
rising one at every corner (cmp_hysteresis, 0 mV at 1 mV steps), so the
latch keeps no memory, and the trip above is taken with the clock running,
so it includes the kickback into the reference. In the selftest bench every
one of the sixteen reads was right at every corner, the first read of each
phase (edges 7, 15, 23 and 31) included.

7.3 Offset budget and guard band
--------------------------------

G_T is set by the offsets at the least good gain over the corners and the
crossings, which is at fast transistors, 1.62 V, 100 C and low resistors
(7.08 dB). A die passes when its output step exceeds the trip plus its
combined offset, so the margin of the least good output step over the trip
must be 3.5 sigma of that offset or more, with the trip at the top of its
3 % tolerance. The terms are given in the following table, all at that
condition.

=================================================== ============= ==================================================
Term                                                Value         Source
=================================================== ============= ==================================================
output step, threshold reads                        111.8 mV      selftest bench, extracted core, no mismatch
stage offset at the output, sigma                   6.98 mV       offset bench, 40 samples, 3.09 mV times 2.26
comparator offset with the reference pair, sigma    2.55 mV       cmp_offset bench, 40 samples
comparator threshold error at V_T, sigma            2.20 mV       cmp_offset bench, 40 samples
combined offset sigma                               7.75 mV       root sum of squares
3.5 sigma                                           27.1 mV
trip against V_T, and the top of its tolerance      79.9, 82.4 mV cmp_threshold bench, selftest_trip rows
margin over the trip, and over the top              31.9, 29.4 mV 4.1 and 3.8 sigma
=================================================== ============= ==================================================

The largest trip that keeps 3.5 sigma at the top of its tolerance is
82.2 mV, so G_T is 1.6, the nearest ratio below it that the ladder makes
from whole unit resistors (0.3 units between each tap and the step's end).
The stage's offset is the larger term, and the comparator's offset and
threshold error together add under 1 mV to the combined sigma. The threshold
error is the spread of the trip against an ideal V_T less that of the
offset, from the same 40 samples, and comes mainly from the match of the two
tail current sources. The offsets and the gain come from the sign-off run of
section 4, the output step and the trip from ``signoff sim`` of the selftest
and cmp_threshold benches at that condition on 2026-12-24.

A good die at that condition fails only when its combined offset exceeds
29.4 mV (3.8 sigma) in one of the two threshold phases, so about 1.4 in
10,000 good dies can fail the test there, and fewer than 1 in 10,000 at
every other condition. The selftest_yield row holds the self-test over 20
mismatch samples at that condition, read on a bench that drives the
sequencer's outputs from kit inverters on its own timing, whose margins lie
within 0.06 mV of the gate-level bench's on the same samples
(doc/records/cheaper_benches.rst). The record of 40 samples there
(doc/records/selftest_yield.rst, ``make selftest-yield``) gives each sample.

7.4 What a pass proves
----------------------

The offset enters the two threshold phases with opposite signs, so both
phases read right only when G times the step exceeds V_T plus the offset's
magnitude. A pass therefore proves that the stage's DC gain, at the test's
own operating point (a 50 mV step from the ladder, inputs at vcm_ref, read
80 ns after the step), is at least G_T, whatever the offset. The offset can
only make a good die fail. The comparator's trip lies between 0.2 % and
1.6 % over the ladder's V_T, and its rows hold 3 % of 80 mV, so the proven
gain is 1.6 less 3 % at worst (3.8 dB). A pass also shows that the pair, both loads and the
common-mode loop hold an operating point, and that the step ladder, the step
and reference gates, the comparator, the clock gate and the sequencer work.
A stuck, inverted or step-blind output fails it.

A stage whose degeneration resistors are 18 um long instead of 2.15 um
(2.4 to 2.9 dB of gain, the common-mode loop holding at every corner with
77 deg or more of margin) passes the sign phases
and fails the threshold phases. It is a planted fault of the sign-off run,
caught by the selftest_ff_cold row at ff_cold, where its gain is least
(2.4 dB, 1.7 dB under G_T).

The self-test cannot see the following:

- a gain between G_T (4.1 dB) and the gain row (6 dB), which passes;
- the bandwidth, the peaking, the load's Q and the eye, because the steps are
  read at DC after four cycles;
- the pass gates' path from inp and inn, which is open during the test, and
  the input pins themselves;
- noise, power and the accuracy of the output common mode, beyond what keeps
  the comparator working;
- the stage's own offset, unless it exceeds the amplified step less V_T;
- anything in the next stage.

8. Layout
=========

rx_core is drawn in Magic by layout/rx_core.tcl, which takes its device
placement, wires, vias, ties and labels from layout/lib.tcl, 98.4 by 57.3 um
(5,637 um2), and passes the kit's KLayout DRC, Magic's full rules and LVS
(``signoff run signoff/rx_core.toml`` of 2026-12-23). The pair is a
common-centroid ABBA row with dummies, the degeneration resistors are
interleaved in common centroid, the loads are mirrored about the axis, and
outp and outn run as a symmetric pair (19.4 and 20.3 fF to the other nets in
the extraction). The CMFB amplifier sits under the short NMOS devices of
loadn and its compensation capacitor over the sense resistors, so the sense
and cm_amp wires cross loadn only. The sequencer is routed by the kit's OpenROAD flow on a
60 by 60 um die, with 858 um2 of cells (36 % of the core area).

.. figure:: rx_core_layout.png

   Layout of rx_core.

9. Tester's procedure
=====================

The self-test needs the supply, the two bias pins, a clock and two digital
pins. The steps are the following.

1. Apply vdd between 1.62 and 1.98 V and 50 uA into iref, with rst_n held
   low (0 V) and vcm_ref, inp and inn at 0 V.
2. Once vdd has settled, apply vcm_ref at vdd - 0.72 V (within 20 mV), then
   hold inp and inn at vcm_ref, or leave them on an idle channel at that
   common mode. No pin is driven below vss or above vdd at any time.
3. Wait 2 us after vcm_ref reaches its level, so that the bias and the
   common-mode loop settle.
4. Start clk at 50 MHz (levels 0 and vdd, edges of 1 ns or faster, where the
   benches used 0.1 ns through a kit inverter), then take rst_n high.
5. Take test_start from low to high at least two clk cycles after rst_n
   rises. Hold it high for at least two clk cycles. It may stay high.
6. Read test_pass 40 clk cycles (800 ns) or more after test_start rises.
   A level above vdd / 2 is a pass.
7. To run the test again, take test_start low for at least two clk cycles and
   raise it again. rst_n low at any time ends the test and clears test_pass.

The self-test is specified over the operating conditions of section 3:
vdd from 1.62 to 1.98 V, the junction from 0 to 100 C, every process and
resistor corner, and vcm_ref at vdd - 0.72 V within 20 mV. Its good-die yield
is least at fast transistors, 1.62 V, 100 C and low resistors, where the gain
is least. There, about 1.4 in 10,000 good dies are expected to fail, from an
offset budget of 3.8 sigma (section 7.3). The selftest_yield row passed
20 of 20 mismatch samples there, and the record doc/records/selftest_yield.rst
gives 40 passes of 40 samples (least threshold margin 15.1 mV, ``make
selftest-yield`` of 2026-12-24).

What a pass proves and what the test cannot see are given in section 7.4.
