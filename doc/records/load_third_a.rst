.. ==========================================================================
.. load_third_a.rst    third load revision, candidate A
.. ==========================================================================

Third revision of the load, candidate A
=======================================

Candidate A keeps the topology of the second load (hvt M1 and MC, the
tracking branch with its standard-Vt injector mirror) and refers the gate of
M2 to vdd inside rx_load. The gate node g2 is held by a PMOS diode MG from
vdd whose current comes from ib through the NMOS sink JG, and a PMOS
capacitor MGCAP ties g2 to vdd. MB stays as the diode that receives ib. The
output bleed is removed. The kept design is attempt 8.

Every figure below comes from `signoff sim --schematic` on branch load_a
(runs of 2026-12-23) with the extracted wiring of the drawn core (33 fF at
g1, 38 fF at ai, 16 fF at p) added to build/rx_core.spice as three capacitors to vss in each rx_load,
so loadq, ac, step, cmfb, power and eye see it. The headroom bench reads the
schematic leaves, which carry no wiring, and was run with a local copy whose
device list follows the new rx_load (the committed list names the bleed
devices, see section 5). Margins are the least of abs(V_DS) - abs(V_DSAT)
over the nine steps of the swing and both loads, in mV. "Least" is the least
margin over every transistor of rx_load except the MOS capacitors. I_M2 is
the gyrator current at zero input, which J1 carries too, and cm_ctl is the
CMFB output at zero input. Q is the loadq figure at 900 MHz. ac has no row at
ff_cold temp=100.

1. Window
---------

With vcm_ref at vdd - 0.72 V and no bleed, vdd - ai is V_CM less the R_D
drop of the side current, which the op points put at 0.41 V (tt), 0.43 V
(ss_cold), 0.42 V (ss_hot), 0.44 V (ff_cold) and 0.43 V (ff_cold
temp=100). M1 at 72 um hvt needs 0.21 to 0.26 V of V_SDsat there, so about
150 mV remains and the bleed is not needed. M2 sees V_SG1 - (vdd - ai),
0.67 to 0.88 V, against a V_SDsat2 of 0.2 V or less, so the high-supply end is no
longer the limit.

The gyrator current follows V_SG2 = V_SG,MG - (vdd - ai). A scratch op deck
with M2 (lvt 64/0.35 um) at its working bias gave the V_SG,MG needed for
100 uA as 0.91 V at tt, 1.07 V at ss_cold, 0.90 V at ss_hot, 0.89 V at
ff_cold and about 0.72 V at ff_cold temp=100. This spread of +0.16 V and
-0.19 V is the lvt threshold of M2 (0.60 V at ss_cold and 0.19 V at ff,
100 C in the BSIM read-out). An lvt diode near threshold tracks it closely
(+0.14 V and -0.20 V at 1 uA/um, L = 0.35 um) but stands only near 0.4 V.
An lvt diode run at 0.9 V works at a large overdrive that grows with
temperature and falls at ss, so I_M2 spans 28 uA (ss_cold) to 103 uA
(ff_cold temp=100) for a 4/1 um diode at 20 uA. A res_high_po in series with
the source of MG supplies part of the 0.9 V. Its drop rises at the high
resistor corner of ss and falls at the low corner of ff, which lifts I_M2 at
ss_cold, and the wider the diode, the closer it sits to threshold and the
better it tracks M2.

The tracking branch sets most of the power. Per side, vdd delivers the side
current, I_M2, I_MG and the branch legs MC + MP = I_M1 / k + n (I_M1 / k -
J2), with n the MN/MD gain. The second load has k = 2, n = 2 and MI = MP,
so the legs cost 1.5 I_M1. With k = 4, n = 2 and MI = 2 MP the loop gain is
still 1 and the legs cost 0.75 I_M1, about 0.25 mA a side at tt.

2. Attempts
-----------

2.1 Plain lvt diode, second-load branch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

MG pfet_01v8_lvt 4/1 um from vdd, JG 4/1 um (25 uA), MGCAP pfet_01v8_lvt
10/5 um, bleed removed, every other size as in the second load (J1 40/0.5,
MCAP kept). Every device is in saturation, but I_M2 falls to 59 uA at
ss_cold and Q with it to 0.78. Not kept.

   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========
   Corner            Least   M1   M2   J1   MC   MI    I_M2  cm_ctl  Q least  Q most  Spread      Gain  Bandwidth
   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========
   tt                  147  147  675  376  414  185  156 uA  0.73 V     1.45    1.75    1.21   9.52 dB   2119 MHz
   ss_cold             193  196  754  193  279  233   59 uA  0.70 V     0.78    1.32    1.69  10.11 dB   1781 MHz
   ss_hot              140  140  557  255  233  159  148 uA  0.71 V     1.26    1.55    1.23   9.09 dB   1697 MHz
   ff_cold             187  187  660  573  656  218  149 uA  0.72 V     1.46    1.77    1.21   8.54 dB   2596 MHz
   ff_cold temp=100    113  113  448  619  595  113  288 uA  0.74 V     1.55    1.68    1.09         -          -
   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========

The eye at ss_hot is 60.0 % with no errors, the power at tt 5.11 mW, and the
step settles in 600 ps at ss_cold.

2.2 Degenerated diode, second-load branch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

As 2.1 with MG 8/1 um, a res_high_po RG of 0.35 x 10 um between vdd and the
source of MG, and JG 3.2/1 um (20 uA). I_M2 at ss_cold rises to 214 uA and
the least Q to 1.50 with a spread of 1.09 or less, but the power at tt is
6.33 mW, and cm_ctl near 0.77 V at ff sits on the CMFB amplifier's floor, so
the output common mode misses vcm_ref by up to 19 mV at ff_cold temp=100.
Not kept.

   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========
   Corner            Least   M1   M2   J1   MC   MI    I_M2  cm_ctl  Q least  Q most  Spread      Gain  Bandwidth
   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========
   tt                  122  122  653  301  325  166  340 uA  0.79 V     1.61    1.68    1.05   9.52 dB   2170 MHz
   ss_cold             115  173  735  115  199  215  214 uA  0.78 V     1.50    1.62    1.08  10.13 dB   1871 MHz
   ss_hot              110  110  531  161  129  136  328 uA  0.79 V     1.51    1.56    1.04   9.10 dB   1751 MHz
   ff_cold             173  173  638  524  599  208  276 uA  0.76 V     1.59    1.74    1.09   8.54 dB   2669 MHz
   ff_cold temp=100    111  111  424  582  553  113  376 uA  0.77 V     1.57    1.65    1.05         -          -
   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========

The eye at ss_hot is 50.2 % with no errors, and the step settles in 293 ps at
ss_cold.

2.3 Low-power branch
^^^^^^^^^^^^^^^^^^^^

As 2.2 with RG 0.35 x 8 um, J1 16/0.5 um, MC 18 um (k = 4) and MP 16/0.15 um
(MI/MP = 2, MN/MD = 2 kept). Every target holds, with the power at tt at
4.42 mW, the least Q at 2.09 and the step at 252 ps at ss_cold.

   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========
   Corner            Least   M1   M2   J1   MC   MI    I_M2  cm_ctl  Q least  Q most  Spread      Gain  Bandwidth
   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========
   tt                  142  142  661  284  546  176  231 uA  0.86 V     2.32    2.40    1.03   9.51 dB   2261 MHz
   ss_cold             110  188  743  110  386  225  128 uA  0.82 V     2.09    2.31    1.10  10.12 dB   1969 MHz
   ss_hot              131  131  543  135  357  151  223 uA  0.86 V     2.30    2.42    1.05   9.09 dB   1835 MHz
   ff_cold             194  194  643  517  799  212  183 uA  0.81 V     2.33    2.39    1.02   8.54 dB   2689 MHz
   ff_cold temp=100    127  147  423  566  786  127  259 uA  0.84 V     2.42    2.50    1.03         -          -
   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========

The eye at ss_hot is 51.0 % with no errors. The CMFB phase margin is 71.2 deg
or more.

2.4 Plain diode with the low-power branch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

As 2.3 with the plain diode of 2.1 (MG 4/1 um, JG 4/1 um, no RG). Q and the
headroom hold, and the power at tt falls to 4.03 mW, but I_M2 at ss_cold is
58 uA and the step at ss_cold settles in 513 ps, above 436 ps. Not kept.

   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========
   Corner            Least   M1   M2   J1   MC   MI    I_M2  cm_ctl  Q least  Q most  Spread      Gain  Bandwidth
   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========
   tt                  152  152  674  329  573  184  153 uA  0.81 V     2.27    2.48    1.09   9.51 dB   2193 MHz
   ss_cold             164  198  755  164  413  233   58 uA  0.76 V     1.40    2.01    1.44  10.11 dB   1830 MHz
   ss_hot              143  143  559  193  390  161  145 uA  0.80 V     2.21    2.50    1.13   9.08 dB   1757 MHz
   ff_cold             199  199  652  541  814  216  139 uA  0.78 V     2.28    2.40    1.05   8.54 dB   2641 MHz
   ff_cold temp=100    129  149  427  576  792  129  242 uA  0.83 V     2.46    2.53    1.03         -          -
   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========

The eye at ss_hot is 56.8 % with no errors.

2.5 Plain diode at 31 uA
^^^^^^^^^^^^^^^^^^^^^^^^

As 2.4 with JG 5/1 um. The step settles in 245 ps at ss_cold, but the power
at tt is 4.61 mW, above the aim of 4.5 mW, because the plain diode gives
twice the current at tt that it gives at ss_cold. Not kept.

   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========
   Corner            Least   M1   M2   J1   MC   MI    I_M2  cm_ctl  Q least  Q most  Spread      Gain  Bandwidth
   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========
   tt                  138  138  657  270  536  173  258 uA  0.87 V     2.32    2.38    1.02   9.51 dB   2276 MHz
   ss_cold             118  190  745  118  390  226  116 uA  0.81 V     2.06    2.32    1.13  10.12 dB   1956 MHz
   ss_hot              119  128  539  119  347  148  248 uA  0.88 V     2.24    2.39    1.07   9.10 dB   1850 MHz
   ff_cold             188  188  634  491  783  207  235 uA  0.84 V     2.33    2.35    1.01   8.54 dB   2735 MHz
   ff_cold temp=100    117  134  403  506  748  117  367 uA  0.90 V     2.27    2.36    1.04         -          -
   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========

The eye at ss_hot is 50.1 % with no errors.

2.6 Decoupling moved to g2
^^^^^^^^^^^^^^^^^^^^^^^^^^

As 2.3 with MCAP removed, since no gate that sees ai hangs on ib any longer,
and MGCAP widened to 20/5 um. Q rises by about 0.03, and nothing else moves
by more than a few mV or MHz. Kept in the designs that follow.

   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========
   Corner            Least   M1   M2   J1   MC   MI    I_M2  cm_ctl  Q least  Q most  Spread      Gain  Bandwidth
   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========
   tt                  142  142  661  284  546  176  231 uA  0.86 V     2.35    2.43    1.03   9.51 dB   2266 MHz
   ss_cold             110  188  743  110  386  225  128 uA  0.82 V     2.12    2.33    1.10  10.12 dB   1972 MHz
   ss_hot              131  131  543  135  357  151  223 uA  0.86 V     2.34    2.46    1.05   9.09 dB   1841 MHz
   ff_cold             194  194  643  517  799  212  183 uA  0.81 V     2.37    2.42    1.02   8.54 dB   2696 MHz
   ff_cold temp=100    127  147  423  566  786  127  259 uA  0.84 V     2.48    2.57    1.04         -          -
   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========

The eye at ss_hot is 50.4 % with no errors, the power at tt 4.42 mW.

2.7 Wide diode near threshold
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

As 2.6 with MG 32/1 um (nf = 2) and RG 0.35 x 12 um. The wide diode tracks
M2 better (I_M2 at ss_cold is 0.59 of that at tt against 0.56) at a lower
current, and the power at tt falls to 3.92 mW. J1 at 16 um then needs only
0.76 V on cm_ctl at ff, and the output common mode misses vcm_ref by 20.7 mV
at ff_cold temp=100. Not kept.

   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========
   Corner            Least   M1   M2   J1   MC   MI    I_M2  cm_ctl  Q least  Q most  Spread      Gain  Bandwidth
   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========
   tt                  154  154  677  340  579  186  135 uA  0.79 V     2.23    2.49    1.11   9.51 dB   2178 MHz
   ss_cold             146  195  751  146  405  231   79 uA  0.78 V     1.77    2.23    1.26  10.11 dB   1893 MHz
   ss_hot              145  145  562  203  395  163  132 uA  0.79 V     2.18    2.52    1.16   9.08 dB   1747 MHz
   ff_cold             203  203  664  569  828  219   95 uA  0.75 V     2.08    2.29    1.10   8.53 dB   2585 MHz
   ff_cold temp=100    132  154  463  641  827  132  144 uA  0.76 V     2.45    2.50    1.02         -          -
   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========

The eye was not run.

2.8 Narrow J1 (kept)
^^^^^^^^^^^^^^^^^^^^

As 2.7 with J1 8/0.5 um, which lifts cm_ctl to 0.82 to 0.89 V. Every target
holds. The output common mode stays within 9.8 mV of vcm_ref at every step,
and the CMFB amplifier's output-side input device keeps 58 mV of margin at
ff_cold temp=100 (cm_ctl 0.25 V above its tail node), while its mirror
output device keeps 290 mV or more at 1.62 V.

   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========
   Corner            Least   M1   M2   J1   MC   MI    I_M2  cm_ctl  Q least  Q most  Spread      Gain  Bandwidth
   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========
   tt                  156  156  676  285  581  188  132 uA  0.88 V     2.36    2.63    1.12   9.51 dB   2184 MHz
   ss_cold             104  197  750  104  406  232   77 uA  0.85 V     1.85    2.30    1.24  10.11 dB   1898 MHz
   ss_hot              134  148  560  134  397  166  129 uA  0.89 V     2.30    2.63    1.14   9.09 dB   1750 MHz
   ff_cold             207  207  662  528  830  222   91 uA  0.82 V     2.15    2.38    1.11   8.53 dB   2584 MHz
   ff_cold temp=100    144  169  456  587  836  144  128 uA  0.84 V     2.52    2.58    1.02         -          -
   ================  =====  ===  ===  ===  ===  ===  ======  ======  =======  ======  ======  ========  =========

The eye at ss_hot is 57.4 % with no errors, the power at tt 3.90 mW, the step
settles in 225 ps at ss_cold, and the CMFB phase margin is 73.9 deg or more.
RG drops 0.26 V at tt.

2.9 Smaller devices
^^^^^^^^^^^^^^^^^^^

Three changes from attempt 2.3 or 2.8 are summarised in the following table,
with the least load margin over the five points in mV, the least Q, the
self-resonance of the load at ss_cold (section 3) and the eye at ss_hot.

   =====================================  =====  =======  =======================  ===========
   Change                                 Least  Q least  Self-resonance, ss_cold  Eye, ss_hot
   =====================================  =====  =======  =======================  ===========
   2.3 with J1 12 um                         91     2.14                  not run       51.0 %
   2.8 with M2 20/0.35 um and MG 10/1 um    105     1.60                 1.74 GHz      not run
   2.8 with M1 48 um and MC 12 um            40     2.05                 2.01 GHz       54.0 %
   =====================================  =====  =======  =======================  ===========

A narrower M2 lowers the self-resonance, since at the same current it runs
at a lower gm/I. A narrower M1 raises it, but J1 falls to 40 mV at ss_cold
and M1 to 91 mV at ss_hot, because V_SG1 grows and g1 falls. Neither is
kept.

3. Self-resonance
-----------------

The self-resonance was taken from a scratch deck that holds one rx_load with
its wiring at the bench's cm_ctl and side current, drives an AC current into
ai with out left floating, and finds where the phase of v(ai) crosses zero.
The following table gives it for the kept design and, on the same deck, for
the second load with vcm_ref at 1.00 V.

   ================  ===========  ============
   Corner            Attempt 2.8  Second load
   ================  ===========  ============
   tt                   2.09 GHz      2.10 GHz
   ss_cold              1.84 GHz      1.50 GHz
   ss_hot               1.67 GHz      1.96 GHz
   ff_cold              2.11 GHz      2.24 GHz
   ff_cold temp=100     1.76 GHz      2.37 GHz
   ================  ===========  ============

No attempt reaches 2.5 GHz at ss_cold (2.23 GHz at most, attempt 2.2 at
6.33 mW). The self-resonance grows only as about the 0.25 power of I_M2, while
the eye at ss_hot prefers the larger inductance of a low I_M2. Attempt 2.8 keeps every loadq, ac, step and eye figure in this record
with the wiring added.

4. Other figures of the kept design
-----------------------------------

The remaining benches were run at tt on the same schematic core with the
wiring added. The input noise is 204.5 uV rms against 185.1 uV for the second
load on the same bench, HD3 is -52.3 dBc at 400 mVpp, and the startup
bench leaves 0.56 mV of common-mode error (attempt 2.6). loadq_tracking on
the schematic leaves without wiring gives a spread of 1.04 (tt), 1.08
(ss_cold), 1.06 (ss_hot) and 1.02 (ff_cold) with the branch against 1.10,
1.12, 1.07 and 1.17 without it, a ratio of 1.01 to 1.15, below the aim of
1.2. The offset, selftest, model and hd3-at-corner benches were not run.

5. Open points
--------------

- tb/headroom.sp still lists JB, MBD and MBL, so it stops with "no such
  device" on this rx_load. Its list must drop them and take MG and JG.
- layout/rx_core.tcl still draws MCAP and the bleed, so the drawn core must
  be redrawn with RG, MG, JG and MGCAP before any extracted figure.
- The self-resonance at ss_cold with the wiring is 1.84 GHz, below 2.5 GHz.
