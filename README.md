# rx_gain

rx_gain is the receive gain stage of a die-to-die link in SKY130. It is a
fully differential, source-degenerated NMOS pair whose drain loads are
resistors in series with constant-Q active inductors, so the stage peaks like
a shunt-peaked amplifier with no coil on the die. A common-mode loop holds the
output common mode at vcm_ref, which is also the input common mode, so stages
cascade. A self-test path isolates the input, applies 50 mV differential steps
of either sign (vcm_ref / 20, set by a resistor ratio so that the resistor
corner cancels), and reads the sign of the output with a StrongARM
comparator, run by a small sequencer from one pin.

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

rx_core (rx_pair, both rx_load and rx_cmfb) is drawn in Magic by
layout/rx_core.tcl, 98.0 by 59.8 um (5,860 um2), and every bench simulates
its capacitance-only extraction. rx_bias, rx_testgate, rx_strongarm and the
gate-level sequencer are simulated from their schematics, as the
specification allows for the test path. The layout is shown in
doc/rx_core_layout.png.

The load is in its second revision (doc/failures.rst, note 1.10): M1 and its
sensing copy are hvt devices, the injector mirror is short standard-Vt, and a
50 uA bleed from vdd into each output keeps every load device in saturation
from 1.62 to 1.98 V. The window that this rests on is worked out in
doc/load_window.rst, and the attempts are in doc/records/load_revision.rst.

Every row of the locked specification is listed in the following table. The
extracted figures come from `signoff run signoff/rx_gain.toml` of 2026-12-23
on the redrawn core with the second load, at tt (1.8 V, 27 C) and at the
worst of ss_cold, ss_hot and ff_cold, with the mismatch rows from its
fixed-seed samples. The schematic figures at tt come from `signoff sim
signoff/rx_gain.toml BENCH --corner tt --samples 0 --schematic` of the same
day. signoff's own values.csv marks every row of this configuration as
schematic, because each bench also holds schematic blocks. The decks that it
simulated include the Magic extraction of rx_core (their cells.spice). The
model rows compare the Verilog-A model, fitted at each corner, with the
extracted core.

| Row | Limit | Schematic, tt | Extracted, tt | Extracted, worst other corner | Status |
|---|---|---|---|---|---|
| gain | at least 6 dB | 9.39 dB | 9.45 dB | 8.38 dB (ff_cold) | met |
| bandwidth | at least 900 MHz | 2268 MHz | 1787 MHz | 1227 MHz (ss_hot) | met |
| eye | at least 40 % of the DC swing | 55.5 % | 52.2 % | 42.7 % (ss_hot) | met |
| function_tt | 0 bit errors, tt only | 0 | 0 | not run there | met |
| function | 0 bit errors | 0 | 0 | 0 at every corner | met |
| cmfb_pm | at least 50 deg | 70.0 deg | 65.9 deg | 63.8 deg (ff_cold) | met |
| settle | at most 1000 ps | 221 ps | 290 ps | 606 ps (ss_cold) | met |
| startup | at most 50 mV | 2.76 mV | 2.78 mV | 6.85 mV (ff_cold) | met |
| mismatch_yield | at least 0.95 of 40 samples, ss_cold only | not run | not run there | 1.00 (ss_cold) | met |
| selftest | 1 | not run | 1 | 1 at every corner | met |
| power | at most 5.2 mW, tt only | 5.01 mW | 5.05 mW | not run there | met |
| model_bw | at most 10 % | not run | 7.36 % | 7.37 % (ff_cold) | met |
| logic_bench | 0 failures | RTL | 0 | no corners | met |
| logic_reset | 0 unknown outputs | RTL | 0 | no corners | met |
| flow_violations | 0 | routed | 0 | slow and fast in one run | met |
| flow_setup | at least 0 ns | routed | 5.94 ns | slow and fast in one run | met |
| flow_hold | at least 0 ns | routed | 0.211 ns | slow and fast in one run | met |
| offset_sigma (stretch) | at most 4 mV, sigma of 40 samples | not run | 3.12 mV | not run there | met |
| hd3 (stretch) | at most -35 dBc, tt only | not run | -54.1 dBc | not run there | met |
| load_q_min (reported) | none | 1.76 | 1.23 | 0.31 (ss_cold) | reported |
| load_q_max (reported) | none | 2.00 | 1.53 | 0.81 (ss_cold) to 1.59 (ff_cold) | reported |

The logic rows come from the Icarus bench and reset test of the RTL, with
the kit's cell models, and the flow rows from the kit's stock OpenROAD flow
at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty with a
5 % derate, in the same sign-off run. The flow's worst setup slack is at the
slow corner and its worst hold slack at the fast one.

Against the first load revision on the same benches (extracted core), the
bandwidth at ss_hot rose from 1194 to 1227 MHz, the gain at the slow, hot,
low-resistor crossing is 8.06 dB (at least 7 dB is asked), and power rose from
4.69 to 5.05 mW (the aim of 4.5 mW is not met). The eye at ss_hot fell from
44.7 % to 42.7 % and the settling at ss_cold rose from 436 to 606 ps, both
still inside their rows (doc/failures.rst, note 1.12).

The project adds rows of its own, listed in the following table from the
same runs. loadq drives both loads of rx_core through its own pair, with the
common-mode loop closed, in nine input steps from -100 to +100 mV
differential, and takes Q at 900 MHz from an AC test current at each output.
headroom reads the margin of every load device, the tail, the CMFB
amplifier and the step amplifier on the schematic leaves at the same steps.
loadq_tracking does the same on the schematic leaves, once with rx_load and
once with a bench-only copy without the tracking branch. test_step drives
the pair's input from rx_testgate in test mode. noise is `.noise` of the
whole stage from the ac bench's source, with its resistors noiseless.
model_eye_err compares the PRBS7 eye of the fitted model with the
transistors' own eye in the model bench. core_gain is the gain of rx_core
alone, judged by signoff/rx_core.toml.

| Row | Limit | Schematic, tt | Extracted, tt | Extracted, worst corner | Status |
|---|---|---|---|---|---|
| load_headroom | least margin at least 0 mV | 74.7 mV | schematic leaves | 8.8 mV (ss_hot, M1) | met |
| load_headroom_ff_hot | the same at ff, 1.98 V, 100 C, low resistors | not run there | schematic leaves | 20.2 mV (M2) | met |
| load_q_least | least Q at least 1 | 1.76 | 1.23 | 0.31 (ss_cold) | pending, out of reach after the recorded attempts |
| load_q_spread | greatest over least Q at most 2 | 1.14 | 1.24 | 2.63 (ss_cold) | pending, out of reach after the recorded attempts |
| load_q_spread_ff_hot | the same at ff, 1.98 V, 100 C, low resistors | not run | not run there | 1.20 | met |
| load_m2_headroom_ff_hot | M2 at least 0 mV above saturation at that crossing | not run there | schematic leaves | 20.2 mV | met |
| test_step_pos | 45 to 55 mV | 50.50 mV | 50.50 mV | 50.42 to 50.62 mV | met |
| test_step_neg | -55 to -45 mV | -50.50 mV | -50.50 mV | -50.42 to -50.62 mV | met |
| model_gain | model's gain at least 6 dB | not run | 9.45 dB | 8.38 dB (ff_cold) | met |
| model_eye_err | model's eye within 3 points of the transistors' | not run | 0.94 | 1.00 (ff_cold) | met |
| noise_res_share | poly resistors' share of output noise at least 1 %, tt only | not run | 18.3 % | not run there | met |
| input_noise (reported) | none, tt only, 200 kHz to 2 GHz | not run | 191.9 uV | not run there | reported |
| load_q_spread_with_tracking (reported) | none | schematic only | 1.14 (schematic) | 1.45 (ss_cold, schematic) | reported |
| load_q_spread_without_tracking (reported) | none | schematic only | 1.14 (schematic) | 1.69 (ss_hot, schematic) | reported |
| core_gain | at least 6 dB, rx_core alone | not run | 9.40 dB | 8.27 dB (ff_cold) | met |

On the schematic the load's least Q is 1.01 or more and its spread 1.41 or
less at every corner. The extraction adds 33 to 38 fF of wiring at g1 and ai
and 16 fF at the injector mirror, which lowers Q at ss_cold to between 0.31
and 0.81 over the swing. The gyrator current that would raise it there puts
M1 into triode at ss_hot (doc/records/load_revision.rst, section 6). At
ss_hot the tracking branch keeps the spread at 1.13 where the copy without
it reaches 1.69, while at ss_cold the copy without it is the flatter of the
two (1.22 against 1.45, schematic).

The model bench now fits the pole pair to the stage's response to a PRBS9
pattern through the eye's channel, at the eye's level, with the small-signal
bandwidth held within 7 %, so model_bw reads 4.7 to 7.4 % and the model's
PRBS7 eye lies within 1.0 point of the transistors' at every corner (53.2,
63.4, 43.7 and 59.2 % against 52.2, 63.2, 42.7 and 58.2 % at tt, ss_cold,
ss_hot and ff_cold). The records too long for CI run on the model, fitted at
each corner from the extracted core. `make model-prbs15` writes
doc/records/model_prbs15.rst, the PRBS7 and PRBS15 eyes through the channel,
and `make model-swing` writes doc/records/model_swing.rst, gain compression
and HD3 from 100 to 600 mVpp differential output. Each record names the run
that made it.

### 2.1 Headroom

The least margin of each device's |V_DS| over its V_DSAT across the nine
steps and both loads is given in the following table, in mV, from the
headroom bench on the schematic leaves (`signoff run` of 2026-12-23 at the
four corners and at ff, 1.98 V, 100 C, and `make crossings` of the same day
at the other crossings). The last column but one is the least over every
device that the bench reads, including the bleed, the mirrors, the CMFB
amplifier and the step amplifier.

| Corner or crossing | M1 | M2 | J1 | MC | MI | Tail M3 | Least of all | ai (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 281 | 518 | 379 | 452 | 304 | 114 | 75 | 1.268 to 1.275 |
| ss_cold | 95 | 852 | 188 | 262 | 139 | 68 | 67 | 1.291 to 1.298 |
| ss_hot | 9 | 629 | 149 | 100 | 43 | 48 | 9 | 1.297 to 1.305 |
| ff_cold | 527 | 280 | 599 | 753 | 505 | 184 | 90 | 1.237 to 1.245 |
| ff, 1.98 V, 100 C, low resistors | 448 | 20 | 575 | 610 | 399 | 163 | 20 | 1.241 to 1.253 |
| ss, 1.62 V, 100 C, low resistors | 114 | 564 | 237 | 207 | 135 | 54 | 49 | 1.225 to 1.233 |
| ff, 1.98 V, 0 C, high resistors | 418 | 351 | 516 | 646 | 416 | 178 | 91 | 1.313 to 1.319 |
| ff, 1.62 V, 100 C, low resistors | 19 | 434 | 66 | 13 | 70 | 167 | 13 | 1.229 to 1.240 |

Every device stays in saturation at every corner and crossing. The margins
are thinnest where the window of doc/load_window.rst closes: M1 at ss_hot and
at the fast, hot, low-supply crossing, and M2 at the fast, hot, high-supply
crossing. They fall short of the aim of 50 mV there.

### 2.2 Crossings

The crossings of the corner ranges were run once outside CI with `make
crossings` on 2026-12-23, on the extracted core with the second load, with
the ac, loadq, headroom, test_step, cmfb, startup and selftest benches. The
results are given in the following table.

| Crossing | Gain | Bandwidth | cmfb_pm | startup | selftest | Step | Q least | Q spread |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 100 C, low resistors | 8.06 dB | 1744 MHz | 69.9 deg | 0.42 mV | 1 | 50.43 mV | 0.99 | 1.37 |
| ff, 1.98 V, 0 C, high resistors | 9.46 dB | 1447 MHz | 64.9 deg | 5.52 mV | 1 | 50.63 mV | 1.29 | 1.05 |
| ff, 1.62 V, 100 C, low resistors | 7.24 dB | 1754 MHz | 75.0 deg | 1.04 mV | 1 | 50.52 mV | 0.76 | 1.25 |

Every binding row holds at the three crossings, and the gain keeps more than
1 dB of margin at the slow, hot, low-resistor crossing. The least Q falls
under 1 at two crossings (0.99 and 0.76), which `make crossings` reports as a
miss of load_q_least, and the spread stays under 2 at all three.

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
| make crossings | the crossing corners of tb/crossings.toml, outside CI |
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
| signoff/rx_gain.toml | models | every row of the specification, on the extracted core with the test path, bias and comparator from their schematics, and the four planted faults |
| signoff/rx_core.toml | analog | rx_core alone: DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction, the row core_gain and the layout fault |

The time each bench takes at tt on one thread, on the extracted core, each
run alone with `signoff sim signoff/rx_gain.toml BENCH --corner tt --samples
0` on 2026-12-23 and timed as a whole command, is given in the following
table. The whole of `.ci/run` on a clean clone of main at f189ae8, beside
a copy of shared/, with an empty HOME (the venv, the netlists, the layout,
the model, pytest and `signoff run` on both configurations with their
faults), took 9 min 14 s on 2026-12-23, with the benches of each corner run
in parallel by signoff.

| Bench | Analyses | Time |
|---|---|---|
| ac | AC sweep, 1 MHz to 20 GHz | 3 s |
| eye | channel AC, then 152 ns transient at 5 ps | 55 s |
| cmfb | two AC sweeps | 3 s |
| step | 14 ns transient at 2 ps | 14 s |
| startup | 2 us transient at 1 ns | 6 s |
| selftest | 760 ns transient at 50 ps, gate-level sequencer | 140 s |
| power | 600 ns transient at 1 ns, gate-level sequencer | 7 s |
| offset | two operating points | 3 s |
| hd3 | AC point, then two 70 ns transients at 5 ps | 44 s |
| loadq | nine operating points, each with two AC points | 3 s |
| headroom | nine operating points, schematic leaves | 1 s |
| test_step | 330 ns transient at 100 ps | 4 s |
| noise | noise analysis, 200 kHz to 2 GHz | 3 s |
| loadq_tracking | nine operating points for each of two cores, schematic leaves | 2 s |
| model | block runs (AC, DC sweep, 41 ns transient, 50 ns PRBS9 through the channel), fit, model AC sweep, model and transistor PRBS7 eyes | 108 s |
| logic | Icarus bench and reset test | 1 s |
| flow | OpenROAD flow, Verilog to routed layout, slow and fast corners | 58 s |
| core_gain (signoff/rx_core.toml) | AC sweep, 100 kHz to 1 GHz | 2 s |

The times of ac, eye, cmfb, step, startup, power, loadq, headroom,
test_step and model were taken on 2026-12-23 on the redrawn core with the
second load. Those of selftest, offset, hd3, noise, loadq_tracking, logic,
flow and core_gain are from the first load revision and were not taken
again.

## 5. Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics: rx_pair, rx_load, rx_cmfb, rx_bias, rx_testgate, rx_strongarm |
| spice/ | rx_core, rx_gain and the idle sequencer stand-in |
| layout/ | Magic script of rx_core and the KLayout script of its picture |
| rtl/ | rx_sequencer.sv |
| flow/ | Yosys mapping, the gate-level SPICE writer, the OpenROAD configuration and flow script |
| tb/ | ngspice benches and their shared pieces, the Icarus benches of the sequencer |
| measure/ | Python measurement code run after the benches |
| model/ | Verilog-A model, its fit, the model bench and the model's records |
| signoff/ | configurations, locked limits copies, pending list |
| tests/ | pytest cases, tests/cases, tests/faults |
| doc/ | datasheet and its plots with their generator, design review table, design failure notes, records |
