# rx_gain

rx_gain is the receive gain stage of a die-to-die link in SKY130. It is a
fully differential, source-degenerated NMOS pair whose drain loads are
resistors in series with constant-Q active inductors, so the stage peaks like
a shunt-peaked amplifier with no coil on the die. A common-mode loop holds the
output common mode at vcm_ref, which is also the input common mode, so stages
cascade. vcm_ref hangs V_CM = 0.72 V below vdd, so the loads see the same room
at both ends of the supply. A self-test path isolates the input, applies
50 mV differential steps of either sign ((vdd - vcm_ref) / 14.4, set by a
resistor ratio so that the resistor corner cancels), and reads the output
with a StrongARM comparator, first for its sign and then against a
threshold of 1.6 times the step from the same ladder, so that a pass shows a
DC gain of at least 3.8 dB. A small sequencer runs it from one pin.

The datasheet, with the pins, operating conditions, every row with its run,
the main curves, the self-test timing and the tester's procedure, is
doc/datasheet.rst.

## 1. Block diagram

The signal runs left to right. rx_bias feeds every analog block and is not
drawn. rx_core is the part that is drawn and extracted.

```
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
```

## 2. Results

Every row of the locked specification is listed in the following table,
from the sign-off run on a clean clone of main at 1cf67a0 (2026-12-25,
`signoff run` of both configurations after `make all`), which ended SIGNOFF
PASS. Every figure other than the load's Q equals that of the sign-off runs
of section 4 at 5f9ba51.

| Row | Limit | Schematic, tt | Extracted, tt | Extracted, worst other corner | Status |
|---|---|---|---|---|---|
| gain | at least 6 dB | 9.34 dB | 9.40 dB | 8.49 dB (ff_cold) | met |
| bandwidth | at least 900 MHz | 2325 MHz | 1809 MHz | 1450 MHz (ss_cold) | met |
| eye | at least 40 % of the DC swing, 200 mVpp PRBS7 in | 53.5 % | 50.0 % | 46.2 % (ss_hot) | met |
| function_tt | 0 bit errors, tt only | 0 | 0 | not run there | met |
| function | 0 bit errors | 0 | 0 | 0 at every corner | met |
| cmfb_pm | at least 50 deg | 82.7 deg | 80.6 deg | 78.4 deg (ff_cold) | met |
| settle | at most 1000 ps | 340 ps | 385 ps | 490 ps (ss_hot) | met |
| startup | at most 50 mV | 3.11 mV | 3.02 mV | 7.72 mV (ss_hot) | met |
| mismatch_yield | at least 0.95 of 40 samples, ss_cold only | not run | not run there | 1.00 (ss_cold) | met |
| selftest | 1, now from all four phases | not run | 1 | 1 at every corner | met |
| power | at most 5.2 mW, tt only | 3.76 mW | 3.76 mW | not run there | met |
| model_bw | at most 10 % | not run | 3.18 % | 7.41 % (ff_cold) | met |
| logic_bench | 0 failures | RTL | 0 | no corners | met |
| logic_reset | 0 unknown outputs | RTL | 0 | no corners | met |
| flow_violations | 0 | routed | 0 | slow and fast in one run | met |
| flow_setup | at least 0 ns | routed | 5.96 ns | slow and fast in one run | met |
| flow_hold | at least 0 ns | routed | 0.208 ns | slow and fast in one run | met |
| offset_sigma (stretch) | at most 4 mV, sigma of 40 samples | not run | 2.91 mV | not run there | met |
| hd3 (stretch) | at most -35 dBc, tt only | not run | -53.9 dBc | not run there | met |
| load_q_min (reported) | none | 3.73 | 3.26 | 2.97 (ff_cold) | reported |
| load_q_max (reported) | none | 4.15 | 3.83 | 3.38 (ff_cold) to 4.10 (ss_cold) | reported |

The eye row is taken with a PRBS7 at 2 Gb/s of 200 mVpp differential at
the source. A smaller input gives a smaller eye as a share of the DC swing.
At 50 mVpp the eye falls under 40 % at slow transistors with high resistors
and capacitors, 1.98 V and 100 C, with vcm_ref and the input common mode at
the top of their ranges, so the row fails there.

The extracted figures are at tt (1.8 V, 27 C) and at the worst of ss_cold,
ss_hot and ff_cold, with the mismatch rows from the run's fixed-seed
samples. rx_core (rx_pair, both rx_load and rx_cmfb) is drawn in Magic by
layout/rx_core.tcl with the primitives of layout/lib.tcl, 98.4 by 57.3 um
(5,637 um2), and every bench simulates its capacitance-only extraction,
shown in doc/rx_core_layout.png. rx_bias, rx_testgate, rx_strongarm and the
gate-level sequencer are simulated from their schematics, as the
specification allows for the test path. signoff's own values.csv marks
every row of this configuration as schematic, because each bench also holds
schematic blocks, and the decks that it simulated include the Magic
extraction of rx_core (their cells.spice). The model rows compare the
Verilog-A model, fitted at each corner, with the extracted core. The
schematic figures at tt come from `signoff sim signoff/rx_gain.toml BENCH
--corner tt --samples 0 --schematic` of 2026-12-23, before the threshold
phases of the self-test were built, and were not taken again, except those
of the load's Q, from the same command of 2026-12-25 at 1cf67a0. Figures of
earlier revisions of the load and the comparator are kept in
doc/records/result_history.rst.

The logic rows come from the Icarus bench and reset test of the RTL, with
the kit's cell models, and the flow rows from the kit's stock OpenROAD flow
at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty with a
5 % derate, in the same sign-off run. The flow's worst setup slack is at the
slow corner and its worst hold slack at the fast one.

The project adds rows of its own, listed in the following table from the
same runs. loadq drives both loads of rx_core through its own pair, with the
common-mode loop closed, in nine input steps from -100 to +100 mV
differential. It puts an AC test current into each output in turn and takes
Q at 900 MHz as that of the inductor's own impedance, v(ai) over the current
that R_D carries into ai (measure/loadq.py), and prints no Q where the output
common mode lies more than 20 mV off vcm_ref.
headroom reads the margin of every load device, the tail, the CMFB
amplifier and the step amplifier on the schematic leaves at the same steps,
with the gyrator's current and cm_ctl. loadq_tracking takes Q in the same
way on the schematic leaves, once with rx_load and once with a bench-only
copy without the tracking branch. test_step drives the pair's input from rx_testgate in
test mode. noise is `.noise` of the whole stage from the ac bench's source,
with its resistors noiseless. model_eye_err compares the PRBS7 eye of the
fitted model with the transistors' own eye in the eye bench, which runs the
transistors' eye for the eye row, then fits the model again at each corner
and runs its eye. selftest_yield reads the self-test on
the selftest_reads bench, which drives the sequencer's outputs from kit
inverters on its timing (doc/records/cheaper_benches.rst). core_gain is
the gain of rx_core alone, judged by signoff/rx_core.toml.

| Row | Limit | Schematic, tt | Extracted, tt | Extracted, worst corner | Status |
|---|---|---|---|---|---|
| load_headroom | least margin at least 0 mV | 156.5 mV | schematic leaves | 68.5 mV (ss_cold, tail) | met |
| load_headroom_ff_hot | the same at ff, 1.98 V, 100 C, low resistors | not run there | schematic leaves | 131.7 mV (M2) | met |
| load_q_least | least Q at least 1 | 3.73 | 3.26 | 2.97 (ff_cold) | met |
| load_q_spread | greatest over least Q at most 2 | 1.11 | 1.17 | 1.29 (ss_cold) | met |
| load_q_spread_ff_hot | the same at ff, 1.98 V, 100 C, low resistors | not run | not run there | 1.22 | met |
| load_m2_headroom_ff_hot | M2 at least 0 mV above saturation at that crossing | not run there | schematic leaves | 131.7 mV | met |
| test_step_pos | 45 to 55 mV | 49.94 mV | 49.93 mV | 49.89 to 49.98 mV | met |
| test_step_neg | -55 to -45 mV | -49.95 mV | -49.94 mV | -49.89 to -49.99 mV | met |
| test_threshold_pos | 77.6 to 82.4 mV, the ladder's V_T | not run | 79.90 mV | 79.83 to 79.99 mV | met |
| test_threshold_neg | -82.4 to -77.6 mV | not run | -79.90 mV | -79.83 to -79.99 mV | met |
| selftest_trip_pos | 77.6 to 82.4 mV, the comparator's trip behind the stage | not run | 80.18 mV | 80.18 to 81.47 mV | met |
| selftest_trip_neg | -82.4 to -77.6 mV | not run | -80.18 mV | -80.18 to -81.47 mV | met |
| selftest_yield | at least 0.95 of 20 samples, ff, 1.62 V, 100 C, low resistors | not run | not run there | 1.00 | met |
| selftest_ff_cold | 1, ff_cold only, where the low-gain fault is caught | not run | not run there | 1 | met |
| cmp_offset_sigma | at most 4 mV, 40 samples, ff, 1.62 V, 100 C, low resistors | not run there | schematic comparator | 2.55 mV | met |
| cmp_hysteresis | -2 to 2 mV | 0 mV | schematic comparator | 0 mV at every corner | met |
| offset_sigma_least_gain (reported) | none, 40 samples, ff, 1.62 V, 100 C, low resistors | not run | not run there | 3.09 mV | reported |
| selftest_threshold_margin (reported) | none | not run | 66.3 mV | 51.8 mV (ff_cold) | reported |
| model_gain | model's gain at least 6 dB | not run | 9.40 dB | 8.49 dB (ff_cold) | met |
| model_eye_err | model's eye within 3 points of the transistors' | not run | 1.48 | 1.48 (tt) | met |
| noise_res_share | poly resistors' share of output noise at least 1 %, tt only | not run | 18.9 % | not run there | met |
| input_noise (reported) | none, tt only, 200 kHz to 2 GHz | not run | 192.7 uV | not run there | reported |
| load_q_spread_with_tracking (reported) | none | schematic only | 1.11 (schematic) | 1.16 (ss_cold, schematic) | reported |
| load_q_spread_without_tracking (reported) | none | schematic only | 1.12 (schematic) | 1.13 (ss_cold, schematic) | reported |
| load_q_tracking_gain (reported) | none, aim 1.2 | schematic only | 1.01 (schematic) | 0.98 (ss_cold, schematic) | reported, aim not met |
| core_gain | at least 6 dB, rx_core alone | not run | 9.33 dB | 8.36 dB (ff_cold) | met |

The tracking branch does not flatten Q in this revision. With its gain near
0.2 the spread is 1.11 to 1.13 without it and 1.10 to 1.16 with it at the
four corners, and the branch raises Q from 2.68 to 3.43 without it to 3.22
to 4.93 with it (schematic leaves, shown in doc/load_q.png). A larger
tracking gain made Q peak and spread at ss_hot (doc/records/load_third_b.rst).

The extracted wiring capacitance of the nets that set the load's Q, summed
over every coupling of the net in the extraction of the sign-off run, is
given in the following table, in fF, against the second load's core.

| Net | Second load, loadp / loadn | Third load, loadp / loadn |
|---|---|---|
| g1 | 33 / 33 | 19.5 / 19.6 |
| ai | 38 / 38 | 27.0 / 27.1 |
| p, the injector mirror's gate | 16 / 16 | 10.9 / 11.0 |
| bp, M2's gate | not present | 19.9 / 20.3 |
| outp / outn | 25.3 / 26.3 | 19.4 / 20.3 |

g1 also carries the MOS capacitor MCG (about 35 fF), which sets L for the
peaking (doc/failures.rst, note 1.15).

The model bench fits the pole pair to the stage's response to a PRBS9
pattern through the eye's channel, at the eye's level, with the small-signal
bandwidth held within 7 %, so model_bw reads 1.4 to 7.4 % and the model's
PRBS7 eye lies within 1.5 points of the transistors' at every corner (51.5,
48.6, 46.8 and 57.2 % against 50.0, 47.2, 46.2 and 55.9 % at tt, ss_cold,
ss_hot and ff_cold, in the same run). The records too long for CI run on
the model, fitted at each corner from the extracted core. `make model-prbs15` writes
doc/records/model_prbs15.rst, the PRBS7 and PRBS15 eyes through the channel,
and `make model-swing` writes doc/records/model_swing.rst, gain compression
and HD3 from 100 to 600 mVpp differential output. Each record names the run
that made it.

### 2.1 Headroom

The least margin of each device's |V_DS| over its V_DSAT across the nine
steps and both loads is given in the following table, in mV, from the
headroom bench on the schematic leaves (`signoff run` of 2026-12-23 at the
four corners and at ff, 1.98 V, 100 C, and `make crossings` of the same day
at the other points). The last column but one is the least over every
device that the bench reads, including the gate diode, the mirrors, the
CMFB amplifier and the step amplifier.

| Corner or crossing | M1 | M2 | J1 | MC | MI | Tail M3 | Least of all | ai (V) | I_M2 (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 156 | 386 | 326 | 484 | 274 | 278 | 156 | 1.366 to 1.374 | 145 |
| ss_cold | 182 | 508 | 156 | 325 | 306 | 69 | 69 | 1.181 to 1.189 | 95 |
| ss_hot | 116 | 299 | 184 | 297 | 230 | 71 | 71 | 1.207 to 1.216 | 121 |
| ff_cold | 192 | 354 | 539 | 665 | 299 | 508 | 192 | 1.523 to 1.531 | 157 |
| ff, 1.98 V, 100 C, low resistors | 139 | 132 | 598 | 654 | 215 | 508 | 132 | 1.543 to 1.553 | 158 |
| ss, 1.62 V, 100 C, low resistors | 203 | 254 | 326 | 334 | 307 | 76 | 76 | 1.134 to 1.143 | 55 |
| ff, 1.98 V, 0 C, high resistors | 85 | 419 | 376 | 593 | 215 | 501 | 85 | 1.605 to 1.612 | 313 |
| ff, 1.62 V, 100 C, low resistors | 188 | 113 | 322 | 383 | 275 | 180 | 113 | 1.147 to 1.158 | 110 |
| tt, 1.62 V | 192 | 368 | 204 | 354 | 311 | 118 | 118 | 1.162 to 1.170 | 109 |
| tt, 1.98 V | 128 | 399 | 461 | 622 | 244 | 441 | 128 | 1.565 to 1.573 | 178 |

Every device stays in saturation at every corner and crossing, with the aim
of 50 mV met at the four corners and at ff, 1.98 V, 100 C.

### 2.2 Crossings

The crossings of the corner ranges and the supply ends at tt were run once
outside CI with `make crossings` on 2026-12-24, on the extracted core with
the third load and the self-test at G_T = 1.6, with the ac, loadq, headroom,
test_step, cmfb, startup and selftest benches. The Q columns come from
`signoff sim tb/crossings.toml loadq` at the five crossings on 2026-12-25 at
1cf67a0. The results are given in the following table.

| Crossing | Gain | Bandwidth | cmfb_pm | startup | selftest | Threshold margin | Step | Q least | Q spread |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 100 C, low resistors | 7.82 dB | 1915 MHz | 79.3 deg | 3.14 mV | 1 | 41.6 mV | 49.83 mV | 2.43 | 1.63 |
| ff, 1.98 V, 0 C, high resistors | 9.60 dB | 1398 MHz | 80.8 deg | 2.53 mV | 1 | 70.3 mV | 50.04 mV | 2.54 | 1.05 |
| ff, 1.62 V, 100 C, low resistors | 7.08 dB | 2171 MHz | 81.7 deg | 2.91 mV | 1 | 32.1 mV | 49.87 mV | 2.58 | 1.32 |
| tt, 1.62 V | 9.05 dB | 1899 MHz | 80.6 deg | 5.37 mV | 1 | 60.3 mV | 49.90 mV | 3.08 | 1.25 |
| tt, 1.98 V | 9.65 dB | 1686 MHz | 80.7 deg | 0.60 mV | 1 | 70.6 mV | 49.96 mV | 3.31 | 1.13 |

The self-test passed at every crossing. Its threshold reads keep the least
margin over the reference at ff, 1.62 V, 100 C, low resistors (32.1 mV,
against 51.8 mV at ff_cold), where G_T is set (section 2.4).

Every binding row holds at every crossing, and the gain keeps 0.8 dB of
margin over 7 dB at the slow, hot, low-resistor crossing. The load's Q
stays at 2.43 or more with a spread of 1.63 or less at every crossing, and
both are least favourable at that crossing. The resistor corner moves the
gyrator's current from 55 uA (low resistors, 100 C) to 313 uA (high
resistors, 0 C), because the R_D drop sets vdd - ai and with it M2's
source-gate voltage.

### 2.3 Input common mode

The input's common mode was moved to the ends of the range that the
datasheet gives, vcm_ref - 50 mV and vcm_ref + 50 mV, in the ac and eye
benches, and a link partner at 1.98 V (common mode 1.26 V) was made to drive
this stage at 1.62 V and ss_cold (vcm_ref 0.90 V), with `make input-cm` on
2026-12-23 (extracted core, tb/input_cm.toml). The results are given in the
following table and in doc/records/input_cm.rst.

| Case | Corner | Gain | Bandwidth | Eye | Errors |
|---|---|---|---|---|---|
| vcm_ref - 50 mV | ss_cold | 9.89 dB | 1572 MHz | 49.1 % | 0 |
| vcm_ref + 50 mV | ss_cold | 10.22 dB | 1359 MHz | 46.2 % | 0 |
| vcm_ref - 50 mV | ff, 1.98 V, 100 C | 7.62 dB | 2232 MHz | 56.8 % | 0 |
| vcm_ref + 50 mV | ff, 1.98 V, 100 C | 7.66 dB | 2224 MHz | 56.3 % | 0 |
| partner at 1.98 V, input 1.26 V | ss_cold, 1.62 V | 10.48 dB | 1118 MHz | 43.2 % | 0 |

Every row holds at both ends of the range and in the partner case. A link
partner on another die must still hold its output common mode within 50 mV
of this die's vcm_ref, because only that range is part of the operating
conditions: both dies on one supply, or a partner that takes its common
mode from this die's vcm_ref. The partner case shows margin beyond it, and
is not a guaranteed condition.

### 2.4 Self-test at the least gain

The self-test's margin is least at fast transistors, 1.62 V, 100 C and low
resistors, where the stage's gain is 7.08 dB. A good mismatch sample failed
there at G_T = 1.8 because the threshold taps sat up to 57 mV above the
outputs in common mode, from the mismatch of the ladder's sink, and the
comparator's reference pair then took more of the shared tail's gain
(doc/records/selftest_false_fail.rst). The ladder's middle is now vcm_ref,
and the comparator was rebuilt: 16/0.5 um main and reference pairs, a tail
switch and a current source for each pair, the main pair's gates behind
native and lvt switches that open outside the test, and about 230 fF on
each gate of both pairs (doc/failures.rst, notes 1.22 to 1.27). G_T is set
from the offset budget at that condition to 1.6 (datasheet, section 7.3).
The low-gain fault is now the degeneration at 18 um (2.4 dB at ff_cold) and
is caught by selftest_ff_cold.

The figures at that condition are given in the following table, from the
sign-off run of section 2 and from `signoff sim` of the selftest,
test_step and cmp_threshold benches there on 2026-12-24 (`--at vdd=1.62
--at temp=100` on the ff_cold corner).

| Figure | Value | Source |
|---|---|---|
| output step, least of the sign reads | 111.8 mV | selftest bench, no mismatch |
| V_T of the ladder, and the comparator's trip | 79.79, 79.94 mV | test_step, cmp_threshold |
| stage offset, sigma of 40 samples | 3.09 mV at the input, 6.98 mV at the output | offset_sigma_least_gain |
| comparator offset, sigma of 40 samples | 2.55 mV | cmp_offset_sigma |
| comparator threshold error, sigma of 40 samples | 2.20 mV | cmp_offset bench of the same run |
| margin over the trip at the top of its tolerance | 29.4 mV, 3.8 sigma | datasheet, section 7.3 |
| self-test passes | 20 of 20 samples; 40 of 40 | selftest_yield; `make selftest-yield` (doc/records/selftest_yield.rst) |

## 3. Commands

```
make tt      # builds everything, then runs each bench once at tt
make test    # pytest of the measurement code, then signoff run on each configuration
```

Both commands set up what they need on a fresh machine: a Python venv in
build/venv with the packages of requirements.txt, the xschem netlists, the
gate-level sequencer from Yosys, the PRBS7 stimulus, the layout of rx_core
with the schematic that LVS compares (build/layout/rx_core.gds and
build/rx_core.spice), and the Verilog-A model compiled by OpenVAF
(build/model/rx_gain.osdi). `.ci/run` calls `make test`, prints
signoff/pending and every verdict line, and fails on SIGNOFF FAIL or ERROR.

The other targets are listed in the following table.

| Target | Does |
|---|---|
| make crossings | the crossing corners and the supply ends at tt of tb/crossings.toml, outside CI |
| make input-cm | ac and eye at the ends of the input common-mode range and from a link partner at 1.98 V, outside CI |
| make selftest-yield | the self-test over 40 mismatch samples at ff, 1.62 V, 100 C, low resistors, then writes doc/records/selftest_yield.rst |
| make vcm-ref-source | the self-test at ff, 1.62 V, 100 C, low resistors with a source resistance in series with vcm_ref, for doc/records/vcm_ref_source.rst |
| make model-prbs15 | fits the model at each corner, then writes doc/records/model_prbs15.rst |
| make model-swing | fits the model at each corner, then writes doc/records/model_swing.rst |
| make plots | redraws the datasheet's curves in doc/ from the last sign-off run |
| make layout-png | redraws doc/rx_core_layout.png from the GDS |
| make logic | the sequencer's Icarus bench and reset test |
| make flow | the sequencer's OpenROAD flow, in build/flow |

## 4. Sign-off

The project needs the `signoff` command, installed on the machine. Two
configurations are judged, as listed in the following table. Only a last
line of SIGNOFF PASS means that a configuration is signed off. SIGNOFF OPEN
means that every failure is on the pending list in signoff/pending, so the
design is not signed off.

| Configuration | Kind | Judges |
|---|---|---|
| signoff/rx_gain.toml | models | every row of the specification, on the extracted core with the test path, bias and comparator from their schematics, and the five planted faults |
| signoff/rx_core.toml | analog | rx_core alone: DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction, the row core_gain and the layout fault |

The CPU time of one whole sign-off run, `signoff run` on signoff/rx_core.toml
and then on signoff/rx_gain.toml with every row and fault, is given in the
following table for each bench, before and after the benches were made
cheaper (doc/records/cheaper_benches.rst). Each was measured on one 8-core
machine on 2026-12-24, with nothing else running, on a clean clone beside a
copy of shared/ after `make all`, with the clone's venv on PATH as `make
test` sets it: twice at 36bb158 (before) and twice at 5f9ba51 (after), in
the order before, after, after, before. The totals are the user and system
time of the two `signoff run` commands, from /usr/bin/time. The time of each
bench is the CPU time of every process that ran in its folder under
build/signoff, read from /proc every 0.3 s, and "signoff and builds" is the
rest of the total: signoff itself, the netlists and the faults' rebuilds.
Each ngspice run is one thread, and signoff runs up to eight at a time. The
reference is the step bench's run at tt, which every sign-off run makes
(19.4 to 26.9 s in these four runs), and the last two columns give a
bench's time after, and its budget, as multiples of it, so that the table
carries to another machine. No limit, sample count, corner or condition was
changed, and no limit is ever eased for time. A change that would take a
bench over its budget is cut first (coarser steps where the figure holds
within 1 %, shorter windows where the figure is unchanged).

| Bench | Analyses, after | Runs, after | CPU before (s) | CPU after (s) | After, in step@tt | Budget, in step@tt |
|---|---|---|---|---|---|---|
| selftest | 880 ns transient, steps up to 500 ps, gate-level sequencer | 4 corners | 2410, 2879 (24 runs) | 357, 347 | 16.6 | 19 |
| selftest_reads | 665 ns transient, steps up to 500 ps, the sequencer's outputs from kit inverters | 20 samples at ff, 1.62 V, 100 C | not present | 342, 368 | 17.7 | 20 |
| cmp_offset | 2.88 us transient at 100 ps, comparator alone (7.2 us before) | 44 (4 corners, 40 samples) | 1448, 1404 | 582, 552 | 26.5 | 30 |
| eye | transistors' PRBS7 eye (channel AC, 152 ns at 5 ps), then the fit and the model's eye | 4 corners, 16 ngspice runs | 392, 426 (transistors' eye alone) | 844, 761 | 36.5 | 40 |
| model | block runs (AC, DC sweep, 41 ns transient, 55 ns PRBS9 at 5 ps), fit, model AC (and both eyes before) | 4 corners, 12 ngspice runs | 739, 871 | 196, 205 | 9.8 | 11 |
| cmp_threshold | 1.72 us transient, steps up to 250 ps, core, test gate and comparator (4.2 us before) | 4 | 419, 602 | 243, 236 | 11.3 | 13 |
| offset | two operating points | 80 (40 samples at tt and at the least gain) | 133, 131 | 118, 131 | 6.3 | 7 |
| step, the reference | 14 ns transient at 2 ps | 4 | 89, 89 | 107, 78 | 3.7 | 4.5 |
| hd3 | AC point, then two 70 ns transients at 20 ps (5 ps before) | 1 | 77, 105 | 30, 28 | 1.3 | 1.5 |
| flow | OpenROAD flow, Verilog to routed layout, slow and fast corners | 1 | 61, 68 | 71, 72 | 3.5 | 4 |
| ac | AC sweep, 1 MHz to 20 GHz | 44 (4 corners, 40 samples) | 57, 57 | 63, 54 | 2.6 | 3 |
| test_step | 650 ns transient at 100 ps | 4 | 42, 44 | 51, 54 | 2.6 | 3 |
| startup | 2 us transient at 1 ns | 4 | 31, 35 | 38, 30 | 1.4 | 2 |
| power, cmfb, loadq, headroom, loadq_tracking, noise, logic | operating points, AC sweeps, short transients, the Icarus benches | 20 ngspice runs | 36, 35 | 40, 35 | 1.7 | 2 |
| fault degeneration_model_gain | the model bench at 4 corners, one after another | 12 ngspice runs (20 before) | 701, 900 | 197, 198 | 9.5 | 11 |
| fault low_gain_selftest | one selftest run at ff_cold | 1 | 98, 158 | 90, 84 | 4.0 | 5 |
| faults cmfb_swapped_inputs, degeneration_gain, sequencer_ignores_negative | their rows' benches | 8 ngspice runs | 13, 19 | 15, 14 | 0.7 | 1 |
| signoff/rx_core.toml | DRC, LVS, extraction, core_gain, the layout fault | 4 ngspice runs | 10, 10 | 14, 10 | 0.5 | 0.5 |
| signoff and builds | | | 135, 146 | 147, 153 | 7.3 | 8 |
| whole sign-off run | | | 6891, 7980 | 3546, 3410 | 163.6 | 185 |

The whole sign-off run took 6891 and 7980 s of CPU before (mean 7436 s)
and 3546 and 3410 s after (mean 3478 s), so the mean after is 46.8 % of the
mean before. Taken in pairs, the after runs lie at 42.7 to 51.4 % of the
before runs: the first after run, at 51.4 % of the first before run, is
the one pairing over half. Two runs of the same tree differed by 16 %
before and 4 % after. The selftest, model, cmp_threshold, hd3 and low-gain
runs of the second run before took 18 to 61 % longer than in the first,
while cmp_offset and the light benches did not, so the machine's speed
moved during these runs, and the multiples above carry about 20 %. The wall time of signoff/rx_gain.toml fell from 25 min 7 s and
30 min 4 s to 10 min 31 s and 10 min 18 s (rows 770 and 866 s to 403 and
386 s, faults 736 and 937 s to 228 and 231 s).

The cut came from four changes: selftest_yield reads the self-test on
selftest_reads without the logic (2410 s of selftest became 357 s of
selftest and 342 s of selftest_reads), cmp_offset and cmp_threshold ramp
over their windows, the model_gain fault reruns only the fit (701 s to
197 s), and the eye bench runs the transistors' eye once for the eye row
and the model's eye error. At about 150 step@tt for one whole run, a 2-core
machine as fast as this one would take near 30 min for the sign-off runs.
The machine that ran CI at 36bb158 took 45 s for the step at tt alone and
87 s with seven other runs, so with 2 cores of that kind the sign-off runs
would take between about 55 and 110 min, and with pytest and the builds the
slow end comes near CI's 120 minutes.

The whole of `.ci/run` on a clean clone of main at 6228586, whose tree
differs from this one in this paragraph only, beside a copy of shared/ and
with an empty HOME on the same machine on 2026-12-24, took 11 min 25 s of
wall time and 3473 s of CPU (the venv, the netlists, the layout, the model,
pytest and `signoff run` on both configurations with their faults), and
ended with both configurations at SIGNOFF PASS, with every figure of the
sign-off run of 5f9ba51. Its reference run, the step bench at tt, took
20.7 s, so the CI run came to 168 step@tt. At 36bb158 CI on a clean clone
took 50 min 27 s on the machine that ran it then, and
40 min 50 s on another 8-core machine earlier that day.

## 5. Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics: rx_pair, rx_load, rx_cmfb, rx_bias, rx_testgate, rx_strongarm |
| spice/ | rx_core, rx_gain and the idle sequencer stand-in |
| layout/ | Magic script of rx_core, the drawing primitives that it sources (lib.tcl), and the KLayout script of its picture |
| rtl/ | rx_sequencer.sv |
| flow/ | Yosys mapping, the gate-level SPICE writer, the OpenROAD configuration and flow script |
| tb/ | ngspice benches and their shared pieces, the Icarus benches of the sequencer |
| measure/ | Python measurement code run after the benches |
| model/ | Verilog-A model, its fit, the model and eye benches and the model's records |
| signoff/ | configurations, locked limits copies, pending list |
| tests/ | pytest cases, tests/cases, tests/faults |
| doc/ | datasheet and its plots with their generator, design review table, design failure notes, records |
