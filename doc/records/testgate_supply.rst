.. ==========================================================================
.. testgate_supply.rst    test gate reworked for the supply-referred vcm_ref
.. ==========================================================================

Test gate with the supply-referred common mode
==============================================

1. Design
---------

With vcm_ref at vdd - V_CM, the step of the first test gate (vcm_ref / 20)
followed the supply: 45.3 mV at 1.62 V and 64.0 mV at 1.98 V. The step is
now a resistor ratio of vdd - vcm_ref. A reference string of 14.4 units runs
from vdd to the node sense, and an amplifier holds sense at vcm_ref by the
current that the sink M47 draws from it, so that current is V_CM / 14.4
units. A second string carries a copy of that current (M16, same size and
gate as M47, drain within 25 mV of it). It runs from vdd through 13.9 units
to hi, 0.5 unit to mid and 0.5 unit to lo, so hi - lo = V_CM / 14.4 = 50.0 mV
at V_CM = 0.72 V and mid rests at vcm_ref. Every resistor is the same
res_high_po unit (1.41 by 8 um, near 2.1 kohm), so the resistor corner
cancels. The 0.4 unit is two units in series beside two in parallel, and the
0.5 unit is two in parallel.

The step gates and the gate-control logic are unchanged. The ladder's centre
is no longer tied to the vcm_ref pin, which now drives the gate of M41 only.

The following table lists the devices that were added or resized.

   ============  ==========================================  ====================================================
   Device        Now                                         Reason
   ============  ==========================================  ====================================================
   R1 to R23     ladder string, 13.9 + 0.5 + 0.5 units       step = (vdd - vcm_ref) / 14.4
   R24 to R41    reference string, 14.4 units                sets the current from vdd - vcm_ref
   M47           nfet_01v8 8/2, new                          reference sink at sense
   M16           nfet_01v8 8/2, was the ladder sink          copy of M47 into lo
   M17           pfet_01v8_lvt 7.5/2 (was 30/2)              driver at the current density of M43
   M18           nfet_01v8 4/2 (was 16/2)                    sink diode at half the current of M47
   M41, M42      nfet_01v8_lvt 16/1 (was nfet_01v8 8/1)      low V_GS, room for the tails at 0.85 V
   M40, M46      nfet_01v8 32/2 (was 16/2)                   lower V_DSsat
   M13           nfet_01v8 64/2 (was 32/2)                   keeps the 2:1 ratio to the tails
   R42, R43      0.35 by 50 um (were R19, R20 at 25 um)      lower gm, less compensation needed
   M48           pfet_01v8_lvt 20/5, new                     dominant pole at pg
   M49           pfet_01v8 2/0.15, new                       opens the ladder string in normal mode
   M19, M39      removed                                     the PMOS sources of the first design
   ============  ==========================================  ====================================================

The inputs of the amplifier are swapped (M41 now takes vcm_ref, M42 takes
sense) because the sink path inverts once more than the PMOS sources did.
The compensation device M48 is near cut-off while pg starts from vdd, so pg
slews quickly at test_en and the loop settles before the first read. The
pass gates' PMOS M2 and M4 keep 1 um (section 5).

A later threshold V_T of 1.8 steps (90 mV) can be tapped at hi + 0.4 unit
on the existing string (above R16 to R19) and at lo - 0.4 unit once a 0.4
unit is added below lo. The sink M16 then loses 20 mV of its margin, which
is at least 543 mV in the table of section 3.

2. Step at every corner and both supply ends
--------------------------------------------

The step comes from test_step on the extracted core with the test gate from
its schematic. The four corners are `signoff sim signoff/rx_gain.toml
test_step headroom --corner C --samples 0`. The rows at ff_cold temp=100 and
at tt with vdd 1.62 V and 1.98 V are scratch copies of the same deck under
/tmp, with only .temp or the vdd parameter changed, so vcm_ref follows as
vdd - 0.72 V. The first design is given from the same benches for
comparison.

   ================  ===============  ===============  ================
   Run               step_pos_mv      step_neg_mv      First design
   ================  ===============  ===============  ================
   tt                49.94            -49.95           54.68
   ss_cold           49.92            -49.92           45.29
   ss_hot            50.04            -50.05           45.36
   ff_cold           49.87            -49.87           64.03
   ff_cold temp=100  49.97            -49.98           not run
   tt, 1.62 V        49.87            -49.87           not run
   tt, 1.98 V        50.00            -50.00           not run
   ================  ===============  ===============  ================

Every figure lies within 0.3 % of 50 mV. The positive step moves by at most
0.27 mV inside its read window (ss_hot), against the bench's bound of 1 mV.

3. Amplifier margins
--------------------

Margins are V_DS over V_DSAT in mV, read by the headroom deck on the second
test gate held in test mode. M40, M46, M41 and M42 are the deck's own
entries (step_m40 to step_m42). The other devices, and the two columns with
vcm_ref 50 mV low (0.85 V at ss_cold and at ss_hot), come from scratch copies
of the deck that print them too.

   ======  =====  =======  ======  =======  ================  ===============  ==============
   Device  tt     ss_cold  ss_hot  ff_cold  ff_cold temp=100  ss_cold, 0.85 V  ss_hot, 0.85 V
   ======  =====  =======  ======  =======  ================  ===============  ==============
   M40     329    154      157     502      506               112              115
   M46     327    153      155     502      505               111              113
   M41     418    340      386     472      514               385              431
   M42     445    371      436     480      535               403              467
   M43     507    644      455     472      282               644              454
   M44     481    615      407     465      263               626              420
   M17     735    585      565     890      859               570              547
   M18     576    613      528     587      501               615              529
   M47     886    728      676     1072     1015              674              621
   M16     816    652      603     1002     946               593              543
   M13     544    583      497     554      468               583              497
   ======  =====  =======  ======  =======  ================  ===============  ==============

The tails of the first design were at -9.5 mV at ss_cold and -24.1 mV at
ss_hot with vcm_ref at its nominal level. M48 (a capacitor) and M49 (a
switch) are not meant to be saturated and are left out.

The loop was opened at the gate of M17 in a scratch deck (the test gate
alone in test mode, with a copy of M17 and M18 loading pg). The following
table gives its crossing and phase margin.

   ================  =============  ===========  ============
   Run               DC gain        Crossing     Phase margin
   ================  =============  ===========  ============
   tt                35.6 dB        15.0 MHz     70.4 deg
   ss_cold           37.0 dB        17.8 MHz     69.9 deg
   ss_hot            34.6 dB        14.1 MHz     71.3 deg
   ff_cold           35.8 dB        15.8 MHz     70.3 deg
   ff_cold temp=100  30.8 dB        13.3 MHz     71.1 deg
   ss_cold, 0.85 V   37.9 dB        18.8 MHz     71.9 deg
   tt, 1.62 V        36.1 dB        15.8 MHz     70.9 deg
   tt, 1.98 V        35.4 dB        15.0 MHz     70.1 deg
   ================  =============  ===========  ============

4. Supply current
-----------------

The test gate's own supply was measured by an operating point in a scratch
deck, with rx_bias feeding ib_test, which carries about 50 uA more in test
mode. In normal mode every current is leakage.

   ================  ===============  ===============  =================
   Run               Test mode        Normal mode      Normal, first
   ================  ===============  ===============  =================
   tt                108 uA           1.0 nA           1.1 nA
   ss_cold           99 uA            0.04 nA          0.04 nA
   ss_hot            98 uA            6.5 nA           7.4 nA
   ff_cold           120 uA           2.8 nA           2.9 nA
   ff_cold temp=100  118 uA           262 nA           308 nA
   ================  ===============  ===============  =================

The first design drew 152 to 261 uA from the same supply in test mode.

5. Input common-mode range
--------------------------

The ac bench was run on scratch copies under /tmp with the dc level of both
input sources moved by the offset shown and vcm_ref left at vdd - 0.72 V.
The core is the extraction of the present layout, and the test gate and the
next stage's test gate are simulated from their schematics. The row at 0 mV
of ss_cold agrees with `signoff sim ... ac --corner ss_cold` (1278.6 MHz).

   ======  ================  ================  ==================  ==================
   Offset  ss_cold gain      ss_cold band      ff_cold temp=100    ff_cold temp=100
                                               gain                band
   ======  ================  ================  ==================  ==================
   -50 mV  9.67 dB           1250 MHz          7.60 dB             1486 MHz
   0       10.11 dB          1279 MHz          7.62 dB             1480 MHz
   +50 mV  10.36 dB          1302 MHz          7.64 dB             1475 MHz
   +100    10.49 dB          1318 MHz          7.64 dB             1469 MHz
   +450    10.59 dB          1302 MHz          6.76 dB             1427 MHz
   +475    not run           not run           6.38 dB             1432 MHz
   +500    not run           not run           5.81 dB             1452 MHz
   +600    9.99 dB           1001 MHz          not run             not run
   +625    9.69 dB           855 MHz           not run             not run
   ======  ================  ================  ==================  ==================

The native pass gate M1 keeps its conduction far above vcm_ref. At ss_cold
and 1.62 V its threshold with the body effect is near 0 V, so it holds 120
ohm at 0.90 V in and 220 ohm at 1.26 V in, while the 1 um PMOS conducts 8 to
22 kohm. The range is therefore closed by the stage and not by the pass gate.
At ff_cold temp=100 the gain falls below the 6 dB row between +475 and +500
mV, and at ss_cold the bandwidth falls below 900 MHz between +600 and +625
mV. With these figures the range at least -50 to +450 mV about vcm_ref keeps
both rows at the two corners run.

The following table shows what a wider M2 and M4 cost at the nominal common
mode (offset 0) and buy at the upper end.

   ======  ==========  ==========  ==========  ================  ===============
   M2, M4  tt          ss_cold     ss_hot      ff_cold temp=100  ss_cold, +625
   ======  ==========  ==========  ==========  ================  ===============
   1 um    1452 MHz    1279 MHz    1388 MHz    1480 MHz          855 MHz
   2 um    1409 MHz    1261 MHz    1372 MHz    1454 MHz          933 MHz
   4 um    1334 MHz    1230 MHz    1342 MHz    1403 MHz          1038 MHz
   ======  ==========  ==========  ==========  ================  ===============

A 2 um PMOS costs 3.0 % at tt, the limit, and moves the bandwidth edge at
ss_cold by about 25 mV, which lies beyond the gain edge at ff_cold temp=100.
M2 and M4 therefore keep 1 um.

The case of a link partner at 1.98 V (input common mode 1.26 V) driving this
stage at 1.62 V, ss_cold (vcm_ref 0.90 V, offset +360 mV) gave 10.65 dB and
1330 MHz on the same scratch ac deck, so it meets the gain and bandwidth
rows. No eye was run for this case or at the ends of the range.

6. Runs
-------

The following benches were run for this record, from the worktree on top of
5d914af with the schematic and headroom deck committed with it. test_step,
ac and selftest simulate rx_core as the Magic extraction of its present
layout, which this work does not change, with rx_bias, the test gates,
the comparator and the kit's cells from their schematics. headroom reads the
schematic leaves throughout.

   ==============================  ==========================================  ===========================
   Bench                           Corners                                     Core
   ==============================  ==========================================  ===========================
   test_step, headroom             tt, ss_cold, ss_hot, ff_cold (signoff sim)  extracted, schematic leaves
                                                                               for headroom
   test_step, scratch              ff_cold temp=100, tt at 1.62 V and 1.98 V   extracted
   headroom, scratch               all four, ff_cold temp=100, 0.85 V rows     schematic leaves
   ac                              tt, ss_cold, ss_hot, ff_cold (signoff sim)  extracted
   ac, scratch                     ss_cold, ff_cold temp=100, moved inputs     extracted
   selftest                        tt, ss_cold, ss_hot, ff_cold (signoff sim)  extracted
   loop and current, scratch       as in the tables                            test gate alone
   ==============================  ==========================================  ===========================

The ac bench through signoff gave 1451.9, 1278.6, 1387.7 and 1649 MHz at
tt, ss_cold, ss_hot and ff_cold (first design 1451.8, 1278.5, 1388.8 and
1649 MHz) with the gain unchanged. selftest read 1 in cycles 4 to 7 and 0 in
cycles 12 to 15 and passed at all four corners. The eye bench was not run at
the ends of the input range.
