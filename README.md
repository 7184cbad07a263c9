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
layout/rx_core.tcl, and every bench simulates its capacitance-only
extraction. rx_bias, rx_testgate, rx_strongarm and the gate-level sequencer
are simulated from their schematics, as the specification allows for the
test path. The layout is shown in doc/rx_core_layout.png.

Every row of the locked specification is listed in the following table. The
extracted figures come from `signoff run signoff/rx_gain.toml` of 2026-12-23
on the drawn core, after M2 and MB of the load were resized (doc/failures.rst,
note 1.9), at tt (1.8 V, 27 C) and at the worst of ss_cold, ss_hot and
ff_cold, with the mismatch rows from its fixed-seed samples. The schematic
figures come from `signoff sim ... --corner tt --schematic --samples 0` of
each bench on the same day, without wire loads. signoff's own values.csv
marks every row of this configuration as schematic, because each bench also
holds schematic blocks. The decks that it simulated include the Magic
extraction of rx_core (their cells.spice). The model rows compare the
Verilog-A model, fitted at each corner, with the extracted core.

| Row | Limit | Schematic, tt | Extracted, tt | Extracted, worst other corner | Status |
|---|---|---|---|---|---|
| gain | at least 6 dB | 9.48 dB | 9.53 dB | 8.45 dB (ff_cold) | met |
| bandwidth | at least 900 MHz | 2459 MHz | 1994 MHz | 1194 MHz (ss_hot) | met |
| eye | at least 40 % of the DC swing | 55.0 % | 52.6 % | 44.7 % (ss_hot) | met |
| function_tt | 0 bit errors, tt only | 0 | 0 | not run there | met |
| function | 0 bit errors | 0 | 0 | 0 at every corner | met |
| cmfb_pm | at least 50 deg | 82.9 deg | 81.4 deg | 79.9 deg (ss_cold) | met |
| settle | at most 1000 ps | 205 ps | 260 ps | 436 ps (ss_hot) | met |
| startup | at most 50 mV | 2.56 mV | 2.55 mV | 5.87 mV (ff_cold) | met |
| mismatch_yield | at least 0.95 of 40 samples, ss_cold only | not run | not run there | 1.00 (ss_cold) | met |
| selftest | 1 | 1 | 1 | 1 at every corner | met |
| power | at most 5.2 mW, tt only | 4.66 mW | 4.69 mW | not run there | met |
| model_bw | at most 10 % | 0.10 % | 0.43 % | 0.74 % (ff_cold) | met |
| logic_bench | 0 failures | RTL | 0 | no corners | met |
| logic_reset | 0 unknown outputs | RTL | 0 | no corners | met |
| flow_violations | 0 | routed | 0 | slow and fast in one run | met |
| flow_setup | at least 0 ns | routed | 5.94 ns | slow and fast in one run | met |
| flow_hold | at least 0 ns | routed | 0.211 ns | slow and fast in one run | met |
| offset_sigma (stretch) | at most 4 mV, sigma of 40 samples | not run | 2.79 mV | not run there | met |
| hd3 (stretch) | at most -35 dBc, tt only | -52.2 dBc | -53.5 dBc | not run there | met |
| load_q_min (reported) | none | 2.41 | 1.96 | 0.18 (ss_hot) | reported |
| load_q_max (reported) | none | 2.84 | 2.18 | 2.79 (ff_cold) | reported |

The logic rows come from the Icarus bench and reset test of the RTL, with
the kit's cell models, and the flow rows from the kit's stock OpenROAD flow
at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty with a
5 % derate, in the same sign-off run. The flow's worst setup slack is at the
slow corner and its worst hold slack at the fast one.

The project adds rows of its own, listed in the following table from the
same runs. loadq drives both loads of rx_core through its own pair, with the
common-mode loop closed, in nine input steps from -100 to +100 mV
differential, and takes Q at 900 MHz from an AC test current at each output.
headroom reads the margins of the schematic leaves at the same steps.
loadq_tracking does the same on the schematic leaves, once with rx_load and
once with a bench-only copy without the tracking branch. test_step drives
the pair's input from rx_testgate in test mode. noise is `.noise` of the
whole stage from the ac bench's source, with its resistors noiseless.
core_gain is the gain of rx_core alone, judged by signoff/rx_core.toml.

| Row | Limit | Schematic, tt | Extracted, tt | Extracted, worst corner | Status |
|---|---|---|---|---|---|
| load_q_spread | greatest over least Q at most 2 | 1.18 | 1.11 | 4.04 (ss_hot), 1.75 (ss_cold) | pending, out of reach after three attempts |
| load_q_spread_ff_hot | the same at ff, 1.98 V, 100 C, low resistors | not run | not run there | 1.18 | met |
| load_m2_headroom_ff_hot | M2 at least 0 mV above saturation at that crossing | not run there | not run there | 16.5 mV (schematic leaves) | met |
| test_step_pos | 45 to 55 mV | 50.49 mV | 50.49 mV | 50.42 to 50.60 mV | met |
| test_step_neg | -55 to -45 mV | -50.49 mV | -50.49 mV | -50.42 to -50.60 mV | met |
| model_gain | model's gain at least 6 dB | 9.48 dB | 9.53 dB | 8.45 dB (ff_cold) | met |
| noise_res_share | poly resistors' share of output noise at least 1 %, tt only | 18.7 % | 18.2 % | not run there | met |
| input_noise (reported) | none, tt only, 200 kHz to 2 GHz | 193.4 uV | 193.5 uV | not run there | reported |
| load_q_spread_with_tracking (reported) | none | schematic only | 1.16 (schematic) | 4.54 (ss_hot, schematic) | reported |
| load_q_spread_without_tracking (reported) | none | schematic only | 1.08 (schematic) | 16.8 (ss_cold), none at ss_hot (schematic) | reported |
| core_gain | at least 6 dB, rx_core alone | not run | 9.48 dB | 8.34 dB (ff_cold) | met |

At tt the load is as flat without its tracking branch as with it. At the
slow corners the branch keeps the load inductive across the swing, where the
copy without it falls to a Q of 0.06 at one end (ss_cold) or turns
capacitive (ss_hot).

The records too long for CI run on the model, fitted at each corner from the
extracted core. `make model-prbs15` writes doc/records/model_prbs15.rst, the
PRBS7 and PRBS15 eyes through the channel, and `make model-swing` writes
doc/records/model_swing.rst, gain compression and HD3 from 100 to 600 mVpp
differential output. Each record names the run that made it.

### 2.1 Headroom

The least margin of each device's |V_DS| over its V_DSAT across the nine
steps and both loads is given in the following table, in mV, from the
headroom bench on the schematic leaves (`signoff sim` of 2026-12-23, after
the resize, with a scratch row so that the bench runs at each corner's own
temperature). A negative margin means that the device is in triode there.

| Corner or crossing | M1 | M2 | J1 | MC | MI | Tail M3 | ai (V) |
|---|---|---|---|---|---|---|---|
| tt | 159 | 510 | 295 | 375 | 27 | 114 | 1.301 to 1.311 |
| ss_cold | -47 (triode) | 855 | 111 | 134 | -114 (triode) | 68 | 1.326 to 1.335 |
| ss_hot | -173 (triode) | 645 | -23 (triode) | -91 (triode) | -298 (triode) | 48 | 1.329 to 1.350 |
| ff_cold | 421 | 278 | 518 | 687 | 241 | 184 | 1.266 to 1.277 |
| ff, 1.98 V, 100 C, low resistors | 332 | 16 | 459 | 547 | 72 | 163 | 1.272 to 1.288 |
| ss, 1.62 V, 100 C, low resistors | -24 (triode) | 546 | 148 | 78 | -170 (triode) | 54 | 1.253 to 1.264 |
| ff, 1.98 V, 0 C, high resistors | 300 | 352 | 410 | 600 | 123 | 178 | 1.352 to 1.361 |
| ff, 1.62 V, 100 C, low resistors | -105 (triode) | 463 | -108 (triode) | -39 (triode) | -301 (triode) | 167 | 1.248 to 1.279 |

At 1.62 V ai sits near 1.33 V, so M1 and the injector MI run in triode at
both slow corners, which is the cause of the Q spread at ss_hot. M2 now
stays in saturation at every corner and crossing.

### 2.2 Crossings

The crossings of the corner ranges were run once outside CI with `make
crossings` on 2026-12-23, on the extracted core after the resize, with the
ac, loadq, headroom, test_step, cmfb, startup and selftest benches. The
results are given in the following table.

| Crossing | Gain | Bandwidth | cmfb_pm | startup | selftest | Step | Q spread |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 100 C, low resistors | 8.20 dB | 1830 MHz | 83.0 deg | 0.36 mV | 1 | 50.42 mV | 1.48 |
| ff, 1.98 V, 0 C, high resistors | 9.53 dB | 1577 MHz | 81.0 deg | 4.35 mV | 1 | 50.62 mV | 1.08 |
| ff, 1.62 V, 100 C, low resistors | 7.84 dB | 1596 MHz | 89.9 deg | 2.19 mV | 1 | 50.51 mV | 2.67 |

Every binding row holds at the three crossings, and the gain keeps more than
1 dB of margin at the slow, hot, low-resistor crossing. The Q spread misses
the project's own limit of 2 at the fast, hot, low-supply crossing, which
is not a row.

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
table. The whole of `.ci/run` on a clean clone of main at 30dfcde, beside
a copy of shared/, with an empty HOME (the venv, the netlists, the layout,
the model, pytest and `signoff run` on both configurations with their
faults), took 3 min 14 s on 2026-12-23, with the benches of each corner run
in parallel by signoff.

| Bench | Analyses | Time |
|---|---|---|
| ac | AC sweep, 1 MHz to 20 GHz | 3 s |
| eye | channel AC, then 152 ns transient at 5 ps | 54 s |
| cmfb | two AC sweeps | 3 s |
| step | 14 ns transient at 2 ps | 15 s |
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
| model | block runs (AC, DC sweep, 41 ns transient), fit, model AC sweep | 12 s |
| logic | Icarus bench and reset test | 1 s |
| flow | OpenROAD flow, Verilog to routed layout, slow and fast corners | 58 s |
| core_gain (signoff/rx_core.toml) | AC sweep, 100 kHz to 1 GHz | 2 s |

The times of ac to test_step and of core_gain were taken before M2 and MB
were resized, and those of noise to flow after it.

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
