.. ==========================================================================
.. load_third_b.rst    attempts of the third load, candidate B
.. ==========================================================================

Third revision of the load, candidate B
=======================================

The kept design has M1 and MC in pfet_01v8 at 0.18 um (48 and 12 um, so
the sensing copy is a quarter of M1), M2 in pfet_01v8_lvt 32/0.35 um, J1 in
nfet_01v8 6/1 um, and no output bleed. M2's gate (node bp) hangs from vdd
on an hvt diode MG (pfet_01v8_hvt 10/0.18 um) that carries 50 uA mirrored
from ib by the NMOS sink MS, with an lvt MOS capacitor MGC from bp to vdd.
The injector mirror has MN at 1.5 um and MP at half of MI (16 and 32 um),
which sets the small-signal tracking gain dI_MI/dI_M1 near 0.2. MCAP, JB,
MBD and MBL of the second load are removed.

All figures come from `signoff sim --schematic` with the extracted wiring
(33 fF at g1, 38 fF at ai, 16 fF at p) added to each rx_load in
build/rx_core.spice as three capacitors to vss, run by ngspice 45 with
the kit's corner models, vcm_ref at vdd - 0.72 V, and rx_pair, rx_cmfb and
rx_testgate as committed. The headroom deck simulates the
schematic leaves at DC, where the wiring has no effect, and its device
list was rewritten for each candidate netlist (a bench copy that is not
committed, because the devices and models of rx_load have changed). Each
attempt was a copy of the rx_load netlist placed in build/. The row at
ff, 1.98 V, 100 C is the ff_cold corner at 100 C, with low resistors.

1. Hand analysis of the window
------------------------------

With vcm_ref at vdd - V_CM, vdd - ai is V_CM less the R_D drop at the mean
side current, and the runs give 0.405 to 0.441 V at the five points (it
moves by under 10 mV over the swing, since ai is held by the gyrator at
DC). M1 carries 260 to 720 uA over the swing. A pfet_01v8 48/0.18 um has a
V_DSAT of 0.19 to 0.22 V at 300 uA, so M1 keeps well over 100 mV at every
point without a bleed, and the bleed is not used.

M2 runs from ai to g1, so V_SD2 = V_SG1 - (vdd - ai). The threshold of M1
at ff, 1.98 V, 100 C, taken from the kit models at 300 uA, is given in the
following table against the check V_SDsat2 + R_D drop spread + 20 mV, with
V_SDsat2 = 0.27 V (M2 at 158 uA) and a spread of vdd - ai of 27 mV.

   ========================  ======  =====  ======================
   M1 (pfet_01v8)            V_th1   Check  M2 margin, simulated
   ========================  ======  =====  ======================
   40/0.15 um                0.50 V  0.32   -86 mV (attempt 3)
   48/0.18 um                0.66 V  0.32   +132 mV (kept)
   48/0.25 um                0.76 V  0.32   not simulated
   ========================  ======  =====  ======================

Both lengths pass the threshold check, but 0.15 um fails in simulation,
because vdd - ai (0.43 V) exceeds M1's own overdrive by about 0.15 V in
this window and that difference is taken from M2. The exact condition is
V_th1 + V_ov1 - (vdd - ai) >= V_SDsat2 plus its margins, and 0.18 um is
the shortest length that meets it. The gate capacitance of M1 and MC falls
from about 140 + 70 fF (hvt 72/0.35 and 36/0.35 um) to about 51 + 13 fF.

M2's current is set by V_SG2 = (vdd - V_bp) - (vdd - ai), and the CMFB
then sets J1 to match it. The gate diode must therefore give V_SG2 at the
target current plus vdd - ai at every point. For M2 at 32/0.35 um and
165 uA that is 1.009, 1.158, 1.010, 0.977 and 0.831 V at tt, ss_cold,
ss_hot, ff_cold and ff, 1.98 V, 100 C. An lvt diode of M2's own type
follows the process shift but falls about 60 mV too little from 0 to
100 C at the density that gives the 0.4 V offset. A short standard-Vt or
hvt diode follows both within 34 to 62 mV (pfet_01v8 1/0.15 um at 25 uA,
pfet_01v8_hvt 10 to 12/0.18 um at 50 uA). A series res_high_po would add
its corner spread to that of R_D, which already moves vdd - ai by about
45 mV, so no resistor is used.

J1 sets where cm_ctl sits. From the saturation margins of the CMFB's
output-side devices, the amplifier's output can range from about 0.34 to
1.27 V at ss_cold and 0.84 to 1.49 V at ff, 1.98 V, 100 C. J1 at 40/0.5 um
put cm_ctl near 0.68 V, below the range at 1.98 V, and J1 at 6/1 um puts
it at 0.96 to 1.09 V.

The self-resonance is read as the frequency where the admittance of the
inductor alone (everything at ai except the R_D branch, taken by a zero-volt
sense source in series with R_D and an AC current into ai, at the middle
step of loadq's operating point) turns from inductive to capacitive.

2. Standard-Vt M1 with the old J1 and tracking
----------------------------------------------

M1 48/0.18 um, MC 24/0.18 um, M2 64/0.35 um on a pfet_01v8 1 x 3.12/0.15 um
diode at 25 uA, J1, the tracking branch and MB as in the second load, no
bleed. The load devices keep saturation, but cm_ctl sits at 0.63 to 0.69 V
and the CMFB input on the output side falls 29 mV into triode at ff_cold
and 156 mV at ff, 1.98 V, 100 C, where the loop loses control (vdd - ai
0.353 V). M2 runs in weak inversion and its current moves 5 times, and the
self-resonance at ss_cold is 1.80 GHz. Power 4.73 mW at tt. Not kept.

The following table gives the margins in mV, loadq Q, M2's current and
cm_ctl at the middle step.

   =================  ===  ===  ===  ===  ===  =======  ========  =======  =======
   Corner             M1   M2   J1   MC   MI   Q least  Q spread  I_M2     cm_ctl
   =================  ===  ===  ===  ===  ===  =======  ========  =======  =======
   tt                 172  457  645  443  188     2.05      1.12  80 uA    0.68 V
   ss_cold            207  551  419  295  235     1.48      1.33  34 uA    0.67 V
   ss_hot             171  345  570  304  172     1.48      1.40  43 uA    0.63 V
   ff_cold            205  425  846  635  205     1.91      1.13  89 uA    0.69 V
   ff, 1.98 V, 100 C  100  240  946  596   66     1.86      1.09  165 uA   0.68 V
   =================  ===  ===  ===  ===  ===  =======  ========  =======  =======

The ac bench gave 9.53 dB and 2326 MHz at tt, 10.12 dB and 1927 MHz at
ss_cold, 9.11 dB and 1723 MHz at ss_hot. The eye was not run.

3. New J1, smaller M2 and a cheaper tracking branch
---------------------------------------------------

J1 6/1 um, M2 32/0.35 um, MC 12/0.18 um (k = 4), MP 16/0.15 um (MI/MP = 2),
MN 4 um, gate diode pfet_01v8 2/0.15 um. cm_ctl moves into the amplifier's
range and power falls to 3.65 mW at tt, but M2 carries only 31 to 64 uA and
the self-resonance at ss_cold is 1.96 GHz. Raising M2's current by a
narrower diode then gave the figures in the following table, at ss_cold
unless stated.

   ==============================  ======  ========  ======  =========  =======
   Change                          I_M2    f_sr      Q       Power, tt  Settle
   ==============================  ======  ========  ======  =========  =======
   diode 2 um                      31 uA   1.96 GHz  3.00    3.65 mW    --
   diode 1.5 um                    50 uA   2.25 GHz  3.57    3.80 mW    --
   diode 1.2 um                    73 uA   2.49 GHz  3.59    3.97 mW    516 ps
   diode 1.0 um                    102 uA  2.71 GHz  3.36    4.16 mW    491 ps
   diode 1.0 um, M2 24/0.35 um     77 uA   2.48 GHz  3.54    3.95 mW    --
   diode 1.2 um, MN 6 um           72 uA   2.40 GHz  5.01    4.08 mW    --
   diode 1.2 um, M1 40/0.15 um     70 uA   2.63 GHz  3.25    4.07 mW    --
   ==============================  ======  ========  ======  =========  =======

With the 1.0 um diode every load device keeps 63 mV or more (M2 at ff,
1.98 V, 100 C), Q lies between 2.71 and 4.65 with a spread of 1.15 or less,
the gain is 8.56 to 10.11 dB, the bandwidth 2088 MHz or more, the phase
margin 81.9 deg or more, and the eye at ss_hot 48.9 % (51.6 % at tt). The
step settles in 491 ps at ss_cold and 594 ps at ss_hot, with an undershoot
near 0.93 of the final value at 300 to 500 ps. A larger tracking gain (MN
6 um) over-compensates at ss_hot (Q spread 7.19). M1 at 0.15 um puts M2
86 mV into triode at ff, 1.98 V, 100 C (section 1). None of these was kept.

4. Lower tracking gain
----------------------

As the 1.0 um diode of attempt 3 with MN at 3, 2 and 1.5 um. Q falls
towards that of the plain gyrator and the step loses its undershoot. The
following table gives the figures at ss_cold and the settling at ss_hot.

   ===========  ========  ============  ========  =================  =========
   MN           f_sr      Q least       Q spread  Settle (ss_hot)    Power, tt
   ===========  ========  ============  ========  =================  =========
   3 um         2.76 GHz  2.87          1.05      473 ps (564 ps)    4.07 mW
   2 um         2.81 GHz  2.34          1.08      443 ps (278 ps)    3.97 mW
   1.5 um       2.84 GHz  2.10          1.11      414 ps (280 ps)    3.90 mW
   ===========  ========  ============  ========  =================  =========

With MN 1.5 um the eye at ss_hot is 51.2 % (52.9 % at tt) without errors,
the phase margin 82.0 deg or more, and the gain and bandwidth as in
attempt 3. The offset bench at tt (40 mismatch samples) gives a sigma of
4.07 mV, against 2.55 mV for the second load on the same bench, because the
1/0.15 um gate diode has a gate area of 0.15 um2 and its mismatch reaches
ai one to one. Not kept for that reason.

5. Gate-bias schemes
--------------------

Three diodes were compared in the design of attempt 4 (MN 1.5 um), each
sized for about 160 uA in M2 at tt. The following table gives M2's current
at the middle step.

   ===================================  ======  =======  ======  =======  ==========  =========
   Gate diode of M2                     tt      ss_cold  ss_hot  ff_cold  ff, 100 C   Max/min
   ===================================  ======  =======  ======  =======  ==========  =========
   pfet_01v8 1/0.15 um, 25 uA           165 uA  104 uA   115 uA  168 uA   156 uA      1.61
   pfet_01v8_hvt 12/0.18 um, 50 uA      162 uA  96 uA    98 uA   176 uA   148 uA      1.83
   pfet_01v8_lvt 12/2 um, 50 uA         149 uA  69 uA    133 uA  142 uA   199 uA      2.89
   ===================================  ======  =======  ======  =======  ==========  =========

For reference, the diode of attempt 2 with M2 at 64/0.35 um gave 34 to
89 uA before the CMFB lost control at ff, 1.98 V, 100 C, and the ideal
source 1.026 V below vdd of the exploration gave 34 uA at ss_cold. The
lvt diode of M2's own type follows the process but not the temperature.
The hvt diode at 0.18 um spreads a little more than the 0.15 um standard
one, and its 2.2 um2 gate brings the offset sigma to 2.42 mV, so it is
kept. With it the self-resonance at ss_cold is 2.69 GHz, the settling
387 ps at ss_cold, the eye at ss_hot 52.8 % and the power 3.98 mW at tt.

6. Kept design
--------------

As the hvt scheme of section 5 with MG at 10/0.18 um, which raises M2's
current by 5 to 7 % and the self-resonance at ss_cold to 2.80 GHz. A
9 um diode gave 2.90 GHz but 438 ps of settling at ss_cold and 4.13 mW.
The figures below are from the committed schematic (`make netlists`, then
the wiring added). The following table gives the margins of the load
devices in mV, loadq Q with the wiring, M2's current (equal to J1's) and
cm_ctl at the middle step, and the self-resonance.

   =================  ===  ===  ===  ===  ===  =======  =======  ========  ======  =======  ========
   Corner             M1   M2   J1   MC   MI   Q least  Q most   Q spread  I_M2    cm_ctl   f_sr
   =================  ===  ===  ===  ===  ===  =======  =======  ========  ======  =======  ========
   tt                 130  402  285  457  254     2.26     2.38      1.05  170 uA  1.08 V   3.18 GHz
   ss_cold            170  515  137  314  296     2.15     2.39      1.11  103 uA  0.98 V   2.80 GHz
   ss_hot             130  291  206  311  240     2.11     2.44      1.16  110 uA  1.01 V   2.27 GHz
   ff_cold            171  367  508  644  285     2.17     2.29      1.06  178 uA  1.06 V   3.56 GHz
   ff, 1.98 V, 100 C  138  132  597  653  214     2.05     2.38      1.16  158 uA  1.06 V   2.68 GHz
   =================  ===  ===  ===  ===  ===  =======  =======  ========  ======  =======  ========

The least margin of every device of rx_load (MB, MS, MG, JR, MD, MN and MP
included) is 130, 137, 130, 171 and 132 mV at the five points. The output
common mode stays within 6.5 mV of vcm_ref at every step of loadq. cm_ctl
lies 279 mV or more above the saturation edge of the CMFB's input device
and 176 mV or more below that of its mirror output (ss_hot). The rows of
the stage are given in the following table.

   =================  =========  ==========  ===========  ===========  ======
   Corner             Gain       Bandwidth   CMFB margin  Settle       Power
   =================  =========  ==========  ===========  ===========  ======
   tt                 9.55 dB    2360 MHz    83.5 deg     364 ps       4.02 mW
   ss_cold            10.14 dB   2004 MHz    83.2 deg     420 ps       2.91 mW
   ss_hot             9.13 dB    1946 MHz    86.1 deg     275 ps       2.91 mW
   ff_cold            8.58 dB    3019 MHz    81.2 deg     179 ps       4.84 mW
   =================  =========  ==========  ===========  ===========  ======

The PRBS7 eye is 51.6 % at ss_hot and 52.7 % at tt without errors. The
startup bench gives a common-mode error of 7.3 mV or less, and the offset
sigma at tt is 2.47 mV over 40 samples. The loadq_tracking bench gives a
spread of 1.02 to 1.04 with the branch and 1.02 to 1.06 without it (ratio
1.01 to 1.02, against an aim of 1.2). The branch now raises Q (1.6 to 1.8
without it, 1.9 to 2.4 with it) more than it flattens it, and it costs its
sensing and mirror legs (MC 110 to 190 uA and MP 64 to 135 uA a side).

The self-resonance at ss_hot (2.27 GHz) is below that at ss_cold, mainly
because gm falls with temperature at about the same currents.
The pair's tail is in triode at ss_cold and ss_hot in these runs (-15 and
-35 mV), so the side current there is near 400 uA rather than 450 uA. Once
the tail is resized, vdd - ai at the slow corners falls by about 45 mV and
M2's current there rises, which this record has not simulated.
