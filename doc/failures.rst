.. ==========================================================================
.. failures.rst    design failures met while building rx_gain
.. ==========================================================================

=========================
rx_gain design failures
=========================

1. Circuit
==========

Each note gives what failed, why, and the fix. Every figure comes from ngspice
45 in runs of 2026-12-23, on the schematic unless the note names the extracted
layout, and never from the model. Figures of the loadq bench that were taken
on a copy of the netlist changed for one run say so.

1.1 Negative load Q with alpha k = 3
------------------------------------

With the injector three times the diode of its mirror (alpha k = 3), the real
part of the impedance at ai was negative over the whole swing at tt (Q from
-1.2 to -2.6 in the loadq bench, on a copy of the netlist with the injector
widened to 48 um for that run), so the load was active. The lag of the
sensing diode and the injector mirror turns part of the gyrator's
transconductance into a negative conductance at 900 MHz, and at alpha k = 3
that part exceeded M2's damping. alpha k was cut to 1, which gave Q from 5.8
to 9.5 across the swing at tt (`signoff sim` of the loadq bench, before the
change of note 1.4).

1.2 Bias coupling in the load
-----------------------------

Without decoupling on the load's bias diode, the real part of the impedance at
ai went negative near 900 MHz. M2's gate-source capacitance couples ai into the
diode node, which also sets the tracking reference J2, so the reference moved
with the signal. A 20 um by 5 um lvt MOS capacitor now holds the node.

1.3 Feed-forward capacitor in the tracking path
-----------------------------------------------

A capacitor from M1's gate node to the injector's mirror node was tried as a
phase lead for the tracking branch. It made the real part at ai more negative,
because the gate node's signal leads ai by less than the mirror lags it. It was
removed.

1.4 Load Q negative at ff_cold
------------------------------

At ff_cold, with the lowest load current of the swing (250 uA), the load's Q
was negative (-33 in one loadq run on the netlist before the change below)
and peaked above 200 one step later. The
tracking mirror lags most where its sensing diode carries least current, and
the fast corner has the least damping from M2. The sensing copy of M1 was
doubled (k = 2) and the NMOS mirror gain halved, so alpha k stays at 1 while
the diode carries twice the current. Q at ff_cold is now 5.7 to 6.9 across the
swing (doc/records/load_q_spread_1.rst; 5.8 to 7.1 in the CI run of
`signoff run`).

1.5 Load Q spread at 1.62 V
---------------------------

At ss_cold and ss_hot the load's Q fell by a factor of 2.4 and 3.6 from the
low-current to the high-current end of the swing, in the one-load bench of the
first landing (its CI run of `signoff run`). The bench that drives the whole
extracted core with its loop closed gave 1.79 at ss_cold and 4.57 at ss_hot
(`signoff run` of the drawn core), and 1.75 and 4.04 after the resize of
note 1.9. At 1.62 V the inductor node
ai sits near 1.33 V, fixed by vcm_ref and the drop across R_D, so M1 and the
injector have under 0.3 V, and M1, the injector and, at the high-current end,
J1 run near or in triode. Halving the injection (alpha k = 0.5) and doubling M1
were tried and did not help (doc/records/load_q_spread_2.rst and _3.rst). The
row load_q_spread stays open with its best figures.

1.6 Wider M1 or M2 in the load
------------------------------

Doubling M1 to lower its saturation voltage moved the load at ss_cold and
ss_hot to a second operating point, with J1 in triode and the error amplifier
at its upper rail, where the inductor vanishes. Doubling M2 for more headroom
at 1.98 V and 100 C raised J1's current through the common-mode loop and made
Q negative (near -1) at every corner. Both were loadq runs on a copy of the
netlist changed for that run, and neither change was kept.

1.7 Ringing of the self-test step
---------------------------------

The first ratiometric step generator, an NMOS-input amplifier that holds
vcm_ref across ten series res_high_po units, had only 15 to 29 degrees of
phase margin (signoff sim of test_step at the four corners and three
crossings, schematic), because the pole at the sense node (21 kohm and its
capacitance) lay near the crossover. The amplifier's tail is now two halves
joined by two 0.35 um resistors of about 26 kohm each, which lower its gm
about sixfold while the tails keep their whole current for slewing. The loop
now crosses between 28 and 39 MHz with 59 to 67 degrees of margin.

1.8 Offset of the step amplifier
--------------------------------

With a mirror load sized for the amplifier alone, the node under the
reference resistor sat 8 to 16 mV from vcm_ref in the same runs, so the step
was off by up to 1.6 %. The mirror devices now run at the current density
of the master PMOS, whose gate they drive, and the error is within 0.7 mV.

1.9 M2 out of saturation at 1.98 V and 100 C
--------------------------------------------

At ff, 1.98 V, 100 C with low resistors, M2 left saturation from mid-swing on
one side, 57 mV short (headroom bench on the schematic leaves). M2's gate sat
on the MB diode near 0.6 V, so M2 ran at a large overdrive and its saturation
voltage took most of the room between ai and M1's gate. Five sizes were tried
on a copy of the project whose rx_load netlist was changed for each size, with
the headroom bench at that crossing and ac, loadq, cmfb, startup and step at
the four corners (`signoff sim --schematic`, 2026-12-23):

- MB narrowed from 16 to 4 um: M2 +40 mV, but at ss_cold Q fell to between
  -0.01 and 0.15 and settle rose to 1924 ps.
- M2 widened from 24 to 40 um: M2 +18 mV, but at ss_hot Q fell to between
  -0.05 and 0.10, the loop's DC gain to 17 dB and the bandwidth to 1061 MHz.
- M2 30 um and MB 10 um: every row held, M2 -15 mV.
- M2 32 um and MB 8 um: every row held, M2 +3 mV.
- M2 36 um and MB 8 um: every row held, M2 +16 mV.

The last is kept, in the schematic and the layout script. On the drawn core
the row load_m2_headroom_ff_hot reads +16.5 mV, and the Q spread at ss_hot
fell from 4.57 to 4.04 (`signoff run` of 2026-12-23).

1.10 Load out of saturation at 1.62 V
-------------------------------------

In the first revision of the load, M1 and the injector MI ran in triode at
both slow corners (M1 -173 mV and MI -298 mV at ss_hot) and M2 kept only
16 mV at ff, 1.98 V, 100 C, so the tracking branch could not act and Q fell
to 0.25 at ss_hot on the schematic (headroom and loadq decks). ai is fixed
by vcm_ref and the R_D drop, so M1 and MI need room below vdd at 1.62 V while
M2 needs room above M1's gate at 1.98 V, and the window between the two was
about 80 mV (doc/load_window.rst). Five attempts were run on copies of the
rx_load netlist (doc/records/load_revision.rst). The one kept has M1 and MC
in pfet_01v8_hvt, which lifts V_SG1 for M2, M1 72 um, M2 64 um, J1 40/0.5 um,
the injector mirror MI and MP in standard-Vt pfet_01v8 at L 0.15 um, and a
50 uA bleed from vdd into each output. Every load device now stays in
saturation at every corner and at the fast, hot, high-supply crossing, with
margins of 8.8 mV at ss_hot (M1) and 20.2 mV at that crossing (M2), against
an aim of 50 mV. On the extracted core the least Q at ss_cold is 0.31 and
the spread 2.63, because the wiring of g1, ai and the mirror lowers Q at the
low-current end of the swing (section 6 of the record), so load_q_least and
load_q_spread stay open.

1.11 CMFB and step-amplifier tails in triode
--------------------------------------------

The headroom deck, once it read every device whose gate sits at vcm_ref,
showed the CMFB amplifier's tail 127 mV into triode at ss_hot and the step
amplifier's tails 7 mV into triode (schematic leaves). Both have NMOS inputs
at 1.00 V with a standard-Vt pair whose gate-source voltage left the tail
under 0.2 V. The CMFB pair is now nfet_01v8_lvt 8 um and its tail and diode
8 um, and the step amplifier's tails and their diode are twice as wide, with
the same currents. The tails now keep 91 mV (CMFB) and 51 mV (step amplifier)
at ss_hot, and the CMFB loop's phase margin is 63.8 deg or more on the
extracted core (`signoff run` of 2026-12-23).

1.12 Eye at ss_hot after the second load revision
-------------------------------------------------

The second load revision lowers the PRBS7 eye at ss_hot from 44.7 % to
42.7 % of the DC swing on the extracted core (`signoff run` of 2026-12-23),
and from 50.1 % to 48.0 % on the schematic. The row (40 %) is still met. The
gyrator's inductance falls from about 26 to 22 nH, so the load peaks less
against the channel's loss. More inductance (a larger capacitance at g1, or a
smaller gyrator current) raises the eye by about 1.2 points for each 40 fF
at g1 but lowers Q at ss_cold further (section 6 of the record), so it was
not taken.

1.13 Load window bound to the supply range
-----------------------------------------

With vcm_ref fixed at 1.00 V, ai was fixed too, so vdd - ai carried the
whole 0.36 V supply range. The second load kept M1 at +9 mV at ss_hot and M2
at +20 mV at ff, 1.98 V, 100 C, and the gyrator current that would have
raised Q at ss_cold put M1 into triode at ss_hot (0.31 on the extracted core
at ss_cold). vcm_ref is now vdd - 0.72 V, so vdd - ai is V_CM less the R_D
drop at every supply (0.41 to 0.45 V on the schematic leaves). Moving
vcm_ref alone, with M2's gate still on the NMOS diode MB, let the gyrator
current follow vdd (7.0 mW at tt, 16.6 mW at ff_cold) and put M1 52 mV and
MC 129 mV into triode at ff, 1.98 V, 100 C. M2's gate now hangs from vdd on
the hvt diode MG, which carries 50 uA from ib, so M2 carries 95 to 158 uA
over the corners (headroom bench).

1.14 Third load, choice between two candidates
----------------------------------------------

Two candidates were designed on copies of the project, with the wiring of
the second drawn core added to the schematic (doc/records/load_third_a.rst
and doc/records/load_third_b.rst). Candidate A kept the hvt M1 (72/0.35 um)
and held M2's gate with an lvt diode and a series res_high_po. It gave the
better eye (57.4 % at ss_hot) and settling (225 ps at ss_cold) on that
model, but its inductor resonates at 1.84 GHz at ss_cold, under the 2.5 GHz
that the load must keep, and no attempt of it passed 2.23 GHz without
6.3 mW at tt. Candidate B (standard-Vt M1 at 0.18 um, hvt gate diode, no
bleed, tracking gain near 0.2) resonates at 2.80 GHz there with Q of 2.05 or
more, and was kept for that reason.

1.15 Peaking lost with a short g1
---------------------------------

The core redrawn for the third load kept g1 short: 17 fF of wiring against
the 33 fF of the second core. C1 at g1 sets L, so the extracted core peaked
less than the schematic with the old wiring: the bandwidth at ss_hot was
1280 MHz against 1944 MHz, the settling at ss_hot 564 ps against 293 ps,
and the eye at ss_hot 43.2 %, under the 44.7 % of the first load
(`signoff sim` of 2026-12-23). A 4/1 um lvt MOS capacitor MCG from g1 to vss
(about 35 fF) restores it on the extraction: 1487 MHz, 490 ps and 46.1 %.
The self-resonance with it and the new wiring stays at 2.75 GHz at ss_cold
(schematic with the extracted wiring added).

1.16 Tails at the lowest input common mode
------------------------------------------

With vcm_ref at 0.90 V at 1.62 V, and the input 30 mV under a vcm_ref that
is itself 20 mV low, the pair's tail (72/0.5 um) fell 71 mV and the CMFB
tail (8/1 um) 6 mV into triode at ss_hot, and the step amplifier's tails
24 mV (headroom bench with the sources moved, a copy of the deck). The tail
is now 216/0.35 um with its diode at 12/0.35 um (+71 mV at the four corners
at the nominal common mode), the CMFB tail 12/0.5 um (+89 mV at ss_hot),
and the step amplifier was rebuilt with lvt inputs and 32/2 um tails
(+111 mV with vcm_ref at 0.85 V, doc/records/testgate_supply.rst).

1.17 Memory in the comparator's output latch
--------------------------------------------

The StrongARM drove its set-reset latch straight from op and on. The NAND
gate on op had its pull-down source on vss, the NAND3 on on had it on a
series node, and which of the two held a channel depended on the last
decision. The latch nodes thus saw a load that followed the stored bit, and
the comparator's trip point moved by about 15 mV towards the last decision: a
rising ramp tripped at +15.3 mV and a falling one at -14.8 mV at tt, with no
mismatch (cmp_offset bench, schematic, 2026-12-23). The sign reads of 130 mV
hid it, and a threshold read of a few tens of mV would not. op and on now drive
two NAND2 buffers of the same shape (one input of the op side tied high, the
on side gated by test_en) and a NOR latch, so op and on see the same load in
every state. The trips on the two ramps now differ by less than the 1 mV step
at every corner.

1.18 Comparator offset of the small latch
-----------------------------------------

With the input pairs at 2/0.25 um and the latch NMOS at 1/0.15 um, the
comparator's offset sigma with its reference pair was 18.6 mV at tt
(20 mismatch samples, schematic), far above the 7 mV assumed before, because
the latch devices' mismatch is referred to the input through a pair of low
gain. Widening the input pairs to 8/1 um alone left 12.0 mV, and the latch
alone at 4/0.5 um left 13.8 mV. The input pairs at 4/0.5 um and the latch
NMOS at 4/0.5 um give 6.4 mV at tt and ff_cold, within the self-test's offset
budget.

1.19 Reference switches with 0.72 V of drive
--------------------------------------------

The first reference switches of rx_testgate were standard-Vt transmission
gates (NMOS 1/0.15 um, PMOS 2/0.15 um). At 0.72 V under vdd both devices
are nearly off at ss_cold, and the reference pair's gate charge, pumped at
every clock, pulled refn 18 mV above its tap. V_T at the comparator was
77.3 mV against 89.7 mV on the ladder (selftest bench at ss_cold, and a
copy of the test_step bench with the comparator clocked, 2026-12-23). A
1 pF capacitor across the taps did not change it. The switches are now
native NMOS (2/0.5 um) with lvt PMOS (1/0.35 um), as the step gates are,
and V_T at the comparator is within 1.7 % of the ladder's at every corner.

1.20 Reference pair under the outputs' common mode
--------------------------------------------------

The ladder hangs from vdd through the switch M49 (2/0.15 um), while the
reference string that sets its current hangs from vdd directly. M49's drop
put the ladder's middle, and with it the common mode of refp and refn,
30 to 38 mV under vcm_ref, where the outputs sit. The reference pair, sharing
the comparator's tail with the main pair, then carried less current, and the
comparator tripped about 5 % under V_T even with large capacitors on the
reference nodes (cmp_threshold bench at ff_cold, 2026-12-23). M49 is now
40/0.15 um, and the middle sits within a few mV of vcm_ref.

1.21 Kickback on the small reference nodes
------------------------------------------

At each decision the input devices' sources fall to vss, and their gate
charge pulls the gates down. The outputs, with the next stage on them, barely
move, but refp and refn carried only the reference pair's gates, their
switches and 5 fF of wiring. They dipped far more, the reference pair lost
its share of the tail current during the decision, and the comparator
tripped at 65.7 mV against a V_T of 88.5 mV at ff_cold (cmp_threshold
bench). The first sign-off run of the four phases (main at d73af17) thus
passed the stage with 14 um degeneration (73.5 mV of output step, every
read right), and the selftest_yield row could not see it. MOS capacitors of
3.5/4 um on refp and refn give the reference nodes a dip like that of the
outputs, and the trip now lies 0.7 to 1.5 % above V_T at every corner. The trip
is held by the selftest_trip rows.

1.22 Threshold taps off the outputs' common mode
-----------------------------------------------

At fast transistors, 1.62 V, 100 C and low resistors one of eight mismatch
samples failed the self-test, reading 1 in every negative threshold read
with 19.7 mV of overdrive (selftest bench, extracted core, 2026-12-24). The
ladder's middle hung from vdd through 14.4 units and sat where its sink
left it, so a mismatch of a few percent between the sink and the reference
string moved refp and refn in common mode by 0.72 V times that mismatch,
57 mV in that sample. The reference pair, sharing the comparator's tail,
then took more of its current and gain, and the trip moved by 18 mV. The
ladder's middle is now vcm_ref itself (doc/records/selftest_false_fail.rst).

1.23 Larger comparator pairs on the outputs
-------------------------------------------

Input pairs of 12/0.5 um straight on outp and outn cut the comparator's
offset sigma from 5.68 to 3.44 mV (cmp_offset, 40 samples, ff, 1.62 V,
100 C), but the eye at ss_hot fell from 45.8 to 44.7 % (schematic test
path, extracted core). Open native and lvt switches now keep the pairs off
the outputs outside the test, with under 2 fF of idle load against 4.8 fF
for the first 4/0.5 um pairs, and the eye at ss_hot is 46.2 %.

1.24 Idle tie of the switched inputs to vss
-------------------------------------------

The first switched inputs held the comparator's gates at vss outside the
test. A native switch with its gate and source at 0 V still conducts, so
outp and outn leaked to vss and the eye's DC swing at ss_hot fell from
564.4 to 560.9 mV. The gates now rest on refn and refp, which sit at
vcm_ref outside the test, and the switch sees a gate 0.9 V or more below
its source.

1.25 Kickback on the switched gates
-----------------------------------

Behind a switch, the main pair's gates dip with the kickback at each
decision, and with 117 fF on each gate the offset sigma rose from 3.44 to
3.97 mV (cmp_offset, 40 samples, 12/0.5 um pairs). The gates now carry
about 230 fF each and the pairs are 16/0.5 um.

1.26 Trip off V_T with unequal holds
------------------------------------

With 230 fF on the switched gates and the 117 fF of the reference holds,
the trip fell to 69.0 to 72.6 mV against a V_T of 80 mV (cmp_threshold at
the four corners), because the reference gates dipped more in each
decision and the reference pair lost gain. The reference holds are now
230 fF too.

1.27 Trip following the outputs' common-mode error
--------------------------------------------------

With equal holds the trip still lay from 0.5 % under to 6.1 % over V_T,
most over it at the slow corners. The outputs sit 4 to 9 mV under vcm_ref there (the CMFB's
error) while the taps sit at vcm_ref, and with one tail for both pairs the
pair at the higher common mode took more current and gain, about 0.55 mV
of trip per mV of common-mode difference. Moving the ladder's middle by the
same 9.1 mV at ss_hot, on a copy of the deck, put the trip within 0.6 % of
V_T. A stronger shared tail (16 um) changed the trip by under 1 mV and
raised the offset to 4.08 mV, and 8/1 um pairs halved the slope but left
4.18 mV of offset. Each pair now has a tail switch and a current source of
its own, so its current does not depend on its common mode, and the trip
lies within 1.6 % of V_T at the four corners with 2.57 mV of offset.

2. Benches
==========

2.1 Eye window cut short
------------------------

The first eye run stopped at 148 ns, but the eye code needs the second PRBS7
period plus eight unit intervals of latency (151 ns). The eye code printed no
value and said why. The transient now runs to 152 ns.

2.2 Comparison operators in ngspice control blocks
--------------------------------------------------

In the power bench, ``let x = a > b`` was read as an output redirection, and
test_en printed a fraction of a nanovolt instead of 0 or 1. Every comparison in
the control blocks now uses ``gt``, ``lt``, ``ge`` and ``eq``.

2.3 Sign of the offset test source
----------------------------------

The offset bench's 2 mV test source was written with its terminals reversed,
so the gain used to refer the offset to the input came out negative. The
source now raises inp.

2.4 Q spread of an active load
------------------------------

The first Q spread figure divided the greatest Q by the least, which gives a
ratio below 2 when Q is negative at every step (0.46 with alpha k = 3, a loadq
run on a copy of the netlist with the injector widened). The
loadq bench now prints no spread when the least Q is not positive, so the row
fails.

2.5 Small start-up errors read as missing units
-----------------------------------------------

Once vcm_ref ramped with the supply, the startup bench printed 0.0149 mV at
ss, 1.62 V, 100 C with low resistors (signoff sim of the crossing, schematic).
signoff treats so small a value as one that lacks its unit prefix and marked
the row as not measured. The bench now lists cm_err_mv as printed as it is.

2.6 Bench copy of rx_load left at the old sizes
-----------------------------------------------

The bench-only copy of rx_load without its tracking branch was made before
M2 and MB were resized (note 1.9), so it kept M2 at 24 um and MB at 16 um,
and the comparison set the resized load against the old one (Q spread
without tracking 82.7 at ss_cold in the sign-off run of 2026-12-23). The copy
now carries the resized M2 and MB, and its banner says that it must follow
rx_load's sizes. The spread without tracking is 16.8 at ss_cold and 1.08 at
tt (`signoff run` of the same day).

2.7 Bench copy of rx_load without MCG
-------------------------------------

MCG was added to rx_load after the copy without tracking had been written
for the third load, so the first sign-off run on the third load compared a
load with MCG against a copy without it. The copy now carries MCG. Its
spread without tracking went from 1.03 to 1.04 to 1.06 to 1.08, and the
ratio that loadq_tracking prints from 0.96 to 0.98 to 0.99 to 1.01
(loadq_tracking at the four corners, 2026-12-23). The loads themselves were
not affected.

2.8 Headroom bench naming the removed devices
---------------------------------------------

The headroom bench named each device of rx_load by its path, so the third
load, which has no bleed and a new gate diode, stopped it with "no such
device". The list now follows rx_load, and a changed load must change it in
the same commit.

2.9 A low-gain fault that starved the load
------------------------------------------

The first planted low-gain fault cut the pair's tail current to a sixth,
then to a quarter. With less current in R_D the CMFB held the output
common mode by pulling ai down, and since M2's gate hangs from vdd the
gyrator's current fell from 121 uA to 1 to 2 uA at ss_hot. The CMFB margin
fell to 39 deg at ss_cold and the step took up to 7.7 ns to settle
(extracted core, 2026-12-23), so the fault broke more than the gain. The
fault is now the degeneration at 14 um instead of 2.15 um, which keeps the
current, leaves 3.6 to 4.2 dB of gain, and keeps the CMFB above 77 deg.

2.10 Comparator inputs read after the clock edge
------------------------------------------------

The selftest bench first read the comparator's inputs 0.2 ns before the
decision, counted from test_en, which rises 0.6 ns after its clock edge. The
reads thus fell 0.4 ns into the decision and caught the kickback, which
showed up to 11 mV of reference in the sign phases. They are now taken
0.4 ns before the edge.

2.11 Comparator trips at a coarser step
---------------------------------------

With the largest step of cmp_offset raised from 100 to 200 ps, sample 1 at
ff, 1.62 V, 100 C read an offset of 0.5 mV and a hysteresis of -1 mV
against 1 mV and 0. A read at the trip lies within half a ramp step of it,
so the decision follows the integration error. The bench stays at 100 ps
(doc/records/cheaper_benches.rst, section 5).

2.12 Eye run stopped at 20 ps steps
-----------------------------------

With the eye's largest step at 20 ps, ngspice stopped 131 ns into the run at
tt on a time step too small at a source node of the next stage's pass gate.
At 10 ps the run completed at the four corners with the eye within
0.06 points of the 5 ps run, so the eye and the model's eye first used
10 ps (see 2.14).

2.13 Self-test started one cycle after reset
--------------------------------------------

When the selftest bench was shortened, test_start first rose 20 ns after
rst_n, one clock cycle, where the tester's procedure asks for at least two.
It now rises 50 ns after rst_n, and the test starts at 130.7 ns.

2.14 Model's eye error at 10 ps steps
-------------------------------------

At 10 ps steps both eyes moved by 0.05 points at most, but model_eye_err,
the difference of the model's eye and the transistors', moved by 1.2 % of
itself at tt (1.482 to 1.500 points) and 1.3 % at ss_hot (0.674 to 0.665),
over the 1 % allowed for a coarser step. Both eyes are back at 5 ps, and the
eye bench now feeds the eye row and model_eye_err from one run of the
transistors' eye, so both eyes at 5 ps took 761 and 844 s of CPU in two
sign-off runs, against 800 s for the eye and model_eye benches at 10 ps
(doc/records/cheaper_benches.rst, sections 5 to 7).

2.15 Load Q read against the test current
-----------------------------------------

loadq and loadq_tracking took Q as Im/Re of v(ai) over the AC test current
put into the output. Part of that current flows into the output node's
capacitance (the pair's drains, the sensing resistors, the wiring) and not
through R_D, so R_D carried only 0.87 to 0.90 of it, and the ratio carried
the phase of that division. It read 2.31 to 2.42 at tt on the schematic
leaves, where the inductor's own impedance gives 3.73 to 4.15, and 1.71 to
1.92 on the extracted core, against 3.26 to 3.83. Every Q figure of the
project had come from that ratio, so nothing compared it with an impedance.
Both benches now write v(out) and v(ai), and measure/loadq.py takes the Q
of v(ai) over the current that R_D carries into ai. A known-answer case
(tests/cases/loadq_known.sp) fails on the old ratio and passes on the new
one. The Q figures in the records and in earlier notes are those of the old
ratio.

3. Layout
=========

3.1 Resistor length of the generators
-------------------------------------

The res_high_po generators draw the body 0.16 um shorter than the length
they are given (l_delta of -0.08 um at each end), and Magic extracts the
length that was given. Setting l_delta to 0 extracted 2.31 um for a 2.15 um
degeneration resistor, which LVS refused (signoff extract of rx_core). The
script keeps the kit's l_delta.

3.2 Contacts of the tap stripes
-------------------------------

Magic's full rules flagged licon.7 on the first substrate tap stripes, which
the run of signoff on the GDS did not report (a Magic run outside signoff,
with the full rules, on build/layout/rx_core.mag). The stripes were redrawn,
and both now report no error.
