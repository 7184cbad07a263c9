.. ==========================================================================
.. load_revision.rst    attempts of the second load revision
.. ==========================================================================

Second revision of the load
===========================

Each attempt below changed rx_load as stated, starting from the first
revision (M1 pfet_01v8 36 um, M2 pfet_01v8_lvt 36 um, J1 30/1 um, MB 8 um,
MI and MP pfet_01v8_lvt 16/0.35 um). The figures come from the headroom,
loadq and ac decks of signoff/rx_gain.toml and its eye deck at ss_hot, run by
ngspice 45 on the schematic leaves with the kit's corner models, with a copy
of the rx_load netlist changed for each attempt (runs of 2026-12-23,
schematic, with the first revision's CMFB). Margins are the least of the magnitude of V_DS
over V_DSAT across the nine steps of the swing and both loads, in mV. Q is
taken at 900 MHz. The row at ff, 1.98 V, 100 C uses low resistors, as the
project's ff_cold corner at 100 C does.

For reference, the first revision had M1 at -173 mV and MI at -298 mV at
ss_hot, M2 at +16 mV at ff, 1.98 V, 100 C, a least Q of 0.25 and a spread of
3.86 at ss_hot, and a PRBS7 eye of 50.1 % at ss_hot on the same schematic
runs (44.7 % on the extracted core).

1. Wider standard-Vt M1, wide M2 and injector
---------------------------------------------

M1 pfet_01v8 60 um, M2 64 um, MI and MP pfet_01v8_lvt 64/0.35 um, J1 40/0.5
um, MB 5 um. A wider M1 lowers its saturation voltage at the slow corners,
but V_SG1 falls with it, so M2 leaves saturation at the fast, hot corner.
Not kept.

   =================  ===  ===  ===  ===  ===  =======  ========  ========  =========
   Corner             M1   M2   J1   MC   MI   Q least  Q spread  Gain      Bandwidth
   =================  ===  ===  ===  ===  ===  =======  ========  ========  =========
   tt                 240  486  465  490  238     3.32      1.07   9.42 dB   2196 MHz
   ss_cold             39  821  262  259   80     1.38      1.14  10.52 dB   1839 MHz
   ss_hot             -47  590  245  101  -43     1.29      1.45   9.55 dB   1655 MHz
   ff_cold            496  258  676  805  451     3.93      1.85   8.32 dB   2616 MHz
   ff, 1.98 V, 100 C  422  -13  681  678  330     1.66      1.19   7.41 dB   2377 MHz
   =================  ===  ===  ===  ===  ===  =======  ========  ========  =========

The PRBS7 eye at ss_hot is 50.1 % of the DC swing.

2. M1 in hvt
------------

As attempt 1 with M1 and MC in pfet_01v8_hvt (M1 64 um). The higher
threshold lifts V_SG1 by about 75 mV at the same overdrive, so M2 gains that
much at 1.98 V, while M1 and the slow lvt injector still miss saturation at
ss_hot. Not kept.

   =================  ===  ===  ===  ===  ===  =======  ========  ========  =========
   Corner             M1   M2   J1   MC   MI   Q least  Q spread  Gain      Bandwidth
   =================  ===  ===  ===  ===  ===  =======  ========  ========  =========
   tt                 248  562  389  497  237     3.32      1.06   9.41 dB   2182 MHz
   ss_cold             50  903  181  271   81     1.32      1.17  10.52 dB   1830 MHz
   ss_hot             -46  695  139   99  -44     1.24      1.45   9.56 dB   1640 MHz
   ff_cold            506  315  619  814  450     4.01      1.85   8.30 dB   2604 MHz
   ff, 1.98 V, 100 C  419   68  594  667  324     2.28      1.02   7.31 dB   2405 MHz
   =================  ===  ===  ===  ===  ===  =======  ========  ========  =========

The PRBS7 eye at ss_hot is 50.0 % of the DC swing.

3. Short standard-Vt injector mirror
------------------------------------

As attempt 2 with MI and MP in pfet_01v8 at 32/0.15 um and MB 4 um. The
short devices need less saturation voltage and move the mirror's pole up,
so the injector keeps saturation at ss_hot. M1 still misses by 45 mV there,
and the least Q falls to 0.70 at ss_cold. Not kept.

   =================  ===  ===  ===  ===  ===  =======  ========  ========  =========
   Corner             M1   M2   J1   MC   MI   Q least  Q spread  Gain      Bandwidth
   =================  ===  ===  ===  ===  ===  =======  ========  ========  =========
   tt                 231  602  384  450  277     1.83      1.12   9.42 dB   2302 MHz
   ss_cold             36  927  175  234  102     0.70      1.27  10.52 dB   1854 MHz
   ss_hot             -45  723  166  111   13     1.16      1.34   9.55 dB   1716 MHz
   ff_cold            481  363  602  747  481     1.95      1.04   8.31 dB   2823 MHz
   ff, 1.98 V, 100 C  406  112  599  638  380     1.58      1.07   7.30 dB   2609 MHz
   =================  ===  ===  ===  ===  ===  =======  ========  ========  =========

The PRBS7 eye at ss_hot is 51.1 % of the DC swing.

4. Output bleed (kept)
----------------------

As attempt 3 with M1 72 um, MB 8 um, and a 50 uA bleed (JB, MBD and MBL)
from vdd into the output, so part of the side current bypasses R_D and ai
falls by about 34 mV while M1 and MI carry less current. Every device of the
load stays in saturation at every corner and at the fast, hot, high-supply
crossing, with the least Q at 1.02 and the spread at 1.40 or less. This is
the design kept, with the CMFB and step-amplifier tails resized as noted in
the design failure notes. Its margins are thin at ss_hot (M1 +6 mV) and at
the fast, hot crossing (M2 +21 mV), against an aim of 50 mV, and its eye at
ss_hot is 2.1 points below the first revision's on the schematic.

   =================  ===  ===  ===  ===  ===  =======  ========  ========  =========
   Corner             M1   M2   J1   MC   MI   Q least  Q spread  Gain      Bandwidth
   =================  ===  ===  ===  ===  ===  =======  ========  ========  =========
   tt                 281  518  378  452  304     1.74      1.13   9.39 dB   2268 MHz
   ss_cold             94  853  187  261  138     1.02      1.40  10.48 dB   1908 MHz
   ss_hot               6  631  146   96   41     1.35      1.15   9.49 dB   1629 MHz
   ff_cold            528  279  599  753  506     1.75      1.09   8.30 dB   2781 MHz
   ff, 1.98 V, 100 C  447   21  574  609  399     1.15      1.18   7.34 dB   2535 MHz
   =================  ===  ===  ===  ===  ===  =======  ========  ========  =========

The PRBS7 eye at ss_hot is 48.0 % of the DC swing.

5. Half-size injector diode
---------------------------

As attempt 4 with MP at 16/0.15 um and MN at 2 um, so the injector ratio
MI/MP is 2 and the diode leg of the mirror carries half as much. This would
save about 0.6 mW at tt, but the least Q falls to 0.97 at ss_cold and M1's
margin to +4 mV at ss_hot. Raising the gyrator current (MB 8.5 or 9 um) lifts
Q above 1 and puts M1 into triode at ss_hot (-4 and -12 mV). Not kept.

   =================  ===  ===  ===  ===  ===  =======  ========  ========  =========
   Corner             M1   M2   J1   MC   MI   Q least  Q spread  Gain      Bandwidth
   =================  ===  ===  ===  ===  ===  =======  ========  ========  =========
   tt                 278  522  374  440  309     1.77      1.16   9.39 dB   2253 MHz
   ss_cold             91  856  183  250  144     0.97      1.50  10.49 dB   1893 MHz
   ss_hot               4  635  142   82   50     1.37      1.14   9.49 dB   1648 MHz
   ff_cold            518  292  588  725  514     1.80      1.12   8.29 dB   2768 MHz
   ff, 1.98 V, 100 C  439   33  563  582  407     1.26      1.16   7.32 dB   2540 MHz
   =================  ===  ===  ===  ===  ===  =======  ========  ========  =========

The PRBS7 eye at ss_hot is 48.2 % of the DC swing.

6. Q at ss_cold after extraction
--------------------------------

On the extracted core the kept design gives a least Q of 0.31 and a spread
of 2.63 at ss_cold (`signoff run` of 2026-12-23), against 1.01 and 1.41 on
the schematic. The extraction adds 38 fF of wiring at ai, 33 fF at g1,
16 fF at the injector mirror's gate p and 26 fF at the output. The same
capacitances were added to a copy of the rx_load netlist, which then gives
0.34 and 2.55 at ss_cold, close to the extraction. The following changes
were run on that copy (loadq and headroom decks at the four corners and at
ff, 1.98 V, 100 C, schematic with the added wiring, runs of 2026-12-23). The
table gives the least Q at ss_cold, the least margin of M1, MC and MI at
ss_hot and of M2 at the fast, hot crossing, in mV.

   ====================================================  ============  ======  =========
   Change from the kept design                           Q at ss_cold  ss_hot  ff, 100 C
   ====================================================  ============  ======  =========
   none                                                          0.34       6         21
   gyrator current up, MB 10 um, JB 5 um                         0.65      -6         14
   gyrator current up, MB 12 um, JB 6 um                         0.79     -15         10
   bleed 75 uA (MBL 12 um)                                      -0.08      39         -1
   M2 80 um                                                      0.55      -9         50
   M2 96 um, MB 7 um, JB 3.5 um                                  0.48     -13         79
   injection halved (MN 2 um)                                    0.19     -38         78
   faster sensing diode (MD 4 um, MN 8 um)                       0.36       5         23
   40 fF more at g1                                              0.16       6         21
   ====================================================  ============  ======  =========

Q at ss_cold rises only with the gyrator's current or M2's width, and both
take M1 at ss_hot out of saturation, because the current that M2 draws from
ai must come through M1 and the injector. No change in this set holds a Q of
1 at ss_cold with every device in saturation, so load_q_least and
load_q_spread stay open with the kept design's figures.
