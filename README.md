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
on the drawn core, at tt (1.8 V, 27 C) and at the worst of ss_cold, ss_hot
and ff_cold, with the mismatch rows from its fixed-seed samples. The
schematic figures come from `signoff sim ... --schematic` of each bench at tt
on the same day, with the resistors at the generator widths and without wire
loads. signoff's own values.csv marks every row of this configuration as
schematic, because each bench also holds schematic blocks. The decks that it
simulated include the Magic extraction of rx_core (their cells.spice).

| Row | Limit | Schematic, tt | Extracted, tt | Extracted, worst other corner | Status |
|---|---|---|---|---|---|
| gain | at least 6 dB | 9.50 dB | 9.56 dB | 8.48 dB (ff_cold) | met |
| bandwidth | at least 900 MHz | 2473 MHz | 2008 MHz | 1195 MHz (ss_hot) | met |
| eye | at least 40 % of the DC swing | 55.8 % | 53.2 % | 45.3 % (ss_hot) | met |
| function_tt | 0 bit errors, tt only | 0 | 0 | not run there | met |
| function | 0 bit errors | 0 | 0 | 0 at every corner | met |
| cmfb_pm | at least 50 deg | 81.0 deg | 79.3 deg | 77.9 deg (ff_cold) | met |
| settle | at most 1000 ps | 200 ps | 255 ps | 423 ps (ss_hot) | met |
| startup | at most 50 mV | 2.36 mV | 2.35 mV | 5.71 mV (ff_cold) | met |
| mismatch_yield | at least 0.95 of 40 samples, ss_cold only | not run there | not run there | 1.00 (ss_cold) | met |
| selftest | 1 | 1 | 1 | 1 at every corner | met |
| power | at most 5.2 mW, tt only | 4.79 mW | 4.82 mW | not run there | met |
| model_bw | at most 10 % | no figure | no figure | no figure | pending, model not built |
| logic_bench | 0 failures | no figure | no figure | no figure | pending, bench not built |
| logic_reset | 0 unknown outputs | no figure | no figure | no figure | pending, test not built |
| flow_violations | 0 | no figure | no figure | no figure | pending, flow not built |
| flow_setup | at least 0 ns | no figure | no figure | no figure | pending, flow not built |
| flow_hold | at least 0 ns | no figure | no figure | no figure | pending, flow not built |
| offset_sigma (stretch) | at most 4 mV, sigma of 40 samples | 2.33 mV | 2.50 mV | not run there | met |
| hd3 (stretch) | at most -35 dBc, tt only | -52.1 dBc | -53.4 dBc | not run there | met |
| load_q_min (reported) | none | 2.31 | 1.90 | 0.14 (ss_hot) | reported |
| load_q_max (reported) | none | 2.71 | 2.11 | 2.55 (ff_cold) | reported |

The rows model_bw, logic_bench, logic_reset and the three flow rows have no
figure because their parts are not built yet. They stand in signoff/pending
with the other open items.

The project adds rows of its own, listed in the following table from the
same runs. loadq drives both loads of rx_core through its own pair, with the
common-mode loop closed, in nine input steps from -100 to +100 mV
differential, and takes Q at 900 MHz from an AC test current at each output.
headroom reads the margins of the schematic leaves at the same steps.
test_step drives the pair's input from rx_testgate in test mode. core_gain
is the gain of rx_core alone, judged by signoff/rx_core.toml.

| Row | Limit | Schematic, tt | Extracted, tt | Extracted, worst corner | Status |
|---|---|---|---|---|---|
| load_q_spread | greatest over least Q at most 2 | 1.18 | 1.11 | 4.57 (ss_hot), 1.79 (ss_cold) | pending, out of reach after three attempts |
| load_q_spread_ff_hot | the same at ff, 1.98 V, 100 C, low resistors | not run | not run there | 1.26 | met |
| load_m2_headroom_ff_hot | M2 at least 0 mV above saturation at that crossing | not run there | not run there | -57 mV (schematic leaves) | pending |
| test_step_pos | 45 to 55 mV | 50.49 mV | 50.49 mV | 50.42 to 50.60 mV | met |
| test_step_neg | -55 to -45 mV | -50.49 mV | -50.49 mV | -50.42 to -50.60 mV | met |
| core_gain | at least 6 dB, rx_core alone | not run | 9.51 dB | 8.37 dB (ff_cold) | met |

### 2.1 Headroom

The least margin of each device's |V_DS| over its V_DSAT across the nine
steps and both loads is given in the following table, in mV, from the
headroom bench on the schematic leaves (`signoff sim` of 2026-12-23). A
negative margin means that the device is in triode there.

| Corner or crossing | M1 | M2 | J1 | MC | MI | Tail M3 | ai (V) |
|---|---|---|---|---|---|---|---|
| tt | 158 | 457 | 284 | 362 | 21 | 113 | 1.300 to 1.311 |
| ss_cold | -51 (triode) | 818 | 88 | 114 | -121 (triode) | 68 | 1.324 to 1.335 |
| ss_hot | -170 (triode) | 582 | -22 (triode) | -94 (triode) | -298 (triode) | 48 | 1.328 to 1.351 |
| ff_cold | 420 | 226 | 509 | 678 | 236 | 184 | 1.266 to 1.277 |
| ff, 1.98 V, 100 C, low resistors | 345 | -57 (triode) | 485 | 565 | 80 | 163 | 1.269 to 1.291 |
| ss, 1.62 V, 100 C, low resistors | -27 (triode) | 489 | 130 | 60 | -177 (triode) | 54 | 1.251 to 1.265 |
| ff, 1.98 V, 0 C, high resistors | 305 | 294 | 419 | 605 | 124 | 178 | 1.351 to 1.361 |
| ff, 1.62 V, 100 C, low resistors | -92 (triode) | 375 | -61 (triode) | -11 (triode) | -297 (triode) | 167 | 1.250 to 1.279 |

At 1.62 V ai sits near 1.33 V, so M1 and the injector MI run in triode at
both slow corners, which is the cause of the Q spread at ss_hot. M2 leaves
saturation only at the fast, hot, high-supply crossing. The load is to be
redesigned for headroom at 1.62 V once the specification is built.

### 2.2 Crossings

The crossings of the corner ranges were run once outside CI with `make
crossings` on 2026-12-23, on the extracted core, with the ac, loadq,
headroom, test_step, cmfb, startup and selftest benches. The results are
given in the following table.

| Crossing | Gain | Bandwidth | cmfb_pm | startup | selftest | Step | Q spread |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 100 C, low resistors | 8.24 dB | 1845 MHz | 81.3 deg | 0.002 mV | 1 | 50.42 mV | 1.53 |
| ff, 1.98 V, 0 C, high resistors | 9.55 dB | 1710 MHz | 78.2 deg | 4.44 mV | 1 | 50.62 mV | 1.07 |
| ff, 1.62 V, 100 C, low resistors | 7.76 dB | 1724 MHz | 85.7 deg | 1.04 mV | 1 | 50.51 mV | 2.38 |

Every binding row holds at the three crossings, and the gain keeps more than
1 dB of margin at the slow, hot, low-resistor crossing. The Q spread misses
the project's own limit of 2 at the fast, hot, low-supply crossing.

## 3. Commands

```
make tt      # builds everything, then runs each bench once at tt
make test    # pytest of the measurement code, then signoff run on each configuration
```

Both commands set up what they need on a fresh machine: a Python venv in
build/venv with the packages of requirements.txt, the xschem netlists, the
gate-level sequencer from Yosys, the PRBS7 stimulus, and the layout of
rx_core with the schematic that LVS compares (build/layout/rx_core.gds and
build/rx_core.spice). `make layout-png` redraws doc/rx_core_layout.png from
the GDS, and `make crossings` runs the crossing corners. `.ci/run` calls
`make test`, prints signoff/pending and every verdict line, and fails on
SIGNOFF FAIL or ERROR.

## 4. Sign-off

The project needs the `signoff` command, installed on the machine. Two
configurations are judged, as listed in the following table. Only a last
line of SIGNOFF PASS means that a configuration is signed off. SIGNOFF OPEN
means that every failure is on the pending list in signoff/pending, so the
design is not signed off.

| Configuration | Kind | Judges |
|---|---|---|
| signoff/rx_gain.toml | models | every row of the specification, on the extracted core with the test path, bias and comparator from their schematics |
| signoff/rx_core.toml | analog | rx_core alone: DRC in the kit's KLayout deck and Magic's full rules, LVS, extraction, and the row core_gain |

The time each bench takes at tt on one thread, on the extracted core, each
run alone with `signoff sim signoff/rx_gain.toml BENCH --corner tt --samples
0` on 2026-12-23 and timed as a whole command, is given in the following
table. The whole of `.ci/run` on a clean clone, with the venv, the netlists,
the layout, pytest and `signoff run` on both configurations, took 3 min 52 s on
2026-12-23, with the benches of each corner run in parallel by signoff.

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
| core_gain (signoff/rx_core.toml) | AC sweep, 100 kHz to 1 GHz | 2 s |

## 5. Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics: rx_pair, rx_load, rx_cmfb, rx_bias, rx_testgate, rx_strongarm |
| spice/ | rx_core, rx_gain and the idle sequencer stand-in |
| layout/ | Magic script of rx_core and the KLayout script of its picture |
| rtl/ | rx_sequencer.sv |
| flow/ | Yosys mapping and the gate-level SPICE writer |
| tb/ | ngspice benches and their shared pieces |
| measure/ | Python measurement code run after the benches |
| signoff/ | configurations, locked limits copies, pending list |
| tests/ | pytest cases, tests/cases, tests/faults |
| doc/ | design review table, design failure notes, attempt records, layout picture |
