.. ==========================================================================
.. load_window.rst    operating window of the active-inductor load
.. ==========================================================================

Operating window of the load
============================

1. The window
-------------

The load node ai sits at vcm_ref plus the side current times R_D, because
the common-mode loop holds the output at vcm_ref and the pair's tail fixes
the side current. ai therefore does not follow the supply. Two devices bound
it from opposite ends of the supply range:

* M1 and the injector MI, each from vdd to ai, need vdd - ai above their
  saturation voltage at 1.62 V and the slow corners.
* M2 runs from ai down to M1's gate g1 = vdd - V_SG1. It needs
  ai - g1 above its own saturation voltage, so vdd - ai must stay below
  V_SG1 - V_SDsat2 at 1.98 V and the fast, hot corner.

With ai fixed, the two bounds leave a window of roughly

   V_SG1(ff, 100 C) - V_SDsat2(ff, 100 C) - V_SDsat1(ss, 1.62 V) - 0.36 V
   - (ai(ss, high R) - ai(ff, low R))

where 0.36 V is the supply range and the last term (about 60 mV) is the
spread of the R_D drop over the resistor corners. The overdrive of M1
enters twice with opposite signs, so a wider M1 moves the window but hardly
widens it. The window widens with a higher threshold of M1 at the same
overdrive, a lower overdrive of M2 and of MI, and less current in M1 and MI.
J1 adds a third bound: g1 = vdd - V_SG1 must stay above its saturation
voltage at 1.62 V, so V_SG1 cannot grow without limit.

2. Operating points
-------------------

The table gives the operating point of one load at the input's common mode
before and after the revision, from the headroom deck of signoff/rx_gain.toml
on the schematic leaves, with the kit's corner models (ngspice 45, runs of
2026-12-23, the first revision's netlist and then the second's swapped in
as copies of the netlist). Voltages are in V, currents in uA and
saturation voltages in mV.

   =========================  ====  ====  ====  =======  ====  =======  ====  =========
   Revision, corner           ai    g1    I_M1  V_DSAT1  I_M2  V_DSAT2  I_MI  V_DSAT,MI
   =========================  ====  ====  ====  =======  ====  =======  ====  =========
   first, tt                  1.31  0.54   320      282   159      185   291        405
   first, ss_hot              1.34  0.34   421      389   260      270   272        529
   first, ff, 1.98 V, 100 C   1.28  0.82   376      326   364      377   443        571
   second, tt                 1.27  0.55   356      213   197      156   241        194
   second, ss_hot             1.30  0.39   433      275   339      236   289        246
   second, ff, 1.98 V, 100 C  1.25  0.84   436      258   525      348   489        305
   =========================  ====  ====  ====  =======  ====  =======  ====  =========

In the first revision the injector MI (pfet_01v8_lvt, 16 um, L 0.35 um)
needed 405 to 571 mV for saturation against 0.27 to 0.37 V of vdd - ai at
1.62 V, and M1 needed 389 mV at ss_hot. The window of section 1 came to about
80 mV at the middle of the swing, and ai sat at its top, so M1 and MI were in
triode at both slow corners while M2 kept 16 mV at the fast, hot corner.

3. Levers
---------

The levers of the load, with their effect on the two bounds, are given in
the following table. Each was weighed with the window of section 1 and the
operating points above. The ones marked as run have their figures in the
record of the second load revision.

   ===========================  ===============================  ==============================  ==========
   Lever                        Slow corners at 1.62 V           M2 at 1.98 V and 100 C          Status
   ===========================  ===============================  ==============================  ==========
   vcm_ref 0.90 V               +100 mV on M1 and MI             -100 mV and more                not run
   Output bleed, I_B            -I_B R_D on ai, less I_M1, I_MI  same shift, and V_SG1 falls     run, kept
   Injector into the output     MI from vdd to vcm_ref           R_D carries I_M1 alone          not run
   Wider M1, standard Vt        lower V_DSAT1                    V_SG1 falls as much             run
   M1 in hvt                    none                             V_SG1 up about 75 mV            run, kept
   Wider M2 at the same I_M2    none                             lower V_DSAT2                   run, kept
   MI standard Vt, L 0.15 um    lower V_DSAT,MI, faster mirror   none                            run, kept
   ===========================  ===============================  ==============================  ==========

A lower vcm_ref shifts the window exactly as a bleed of 150 uA would, and
it also costs the pair's tail, the CMFB amplifier and the step amplifier
their headroom (the tail falls to -15 and -34 mV at the slow corners in the
exploration of the architecture, section 14), so it was not run. The
injector into the output changes the load's impedance and was not run in
the time of this revision.

4. Inductance and Q
-------------------

The gyrator gives L = C1 / ((1 + alpha k) gm1 gm2) with alpha k = 1. At tt
the first revision had C1 near 130 fF (the gate capacitance of M1, MC and
the drain of J1), gm1 1.95 mS and gm2 1.30 mS, so L is near 26 nH. The
second has C1 near 230 fF, gm1 2.88 mS and gm2 1.84 mS, so L is near 22 nH.
The lower L gives a little less peaking, which the bleed's lower R_D drop
does not change.

Q at 900 MHz is set by the losses at ai (the output conductances of M1, MI
and M2) against the phase lag of the tracking mirror. The first revision's
injector mirror (two lvt devices at L 0.35 um with 35 fF of gate each and
under 1.3 mS) had its pole near 3 GHz at tt and lower at the slow corners,
which made Q fall to 0.25 at ss_hot when MI entered triode. The second
revision's mirror uses standard-Vt devices at L 0.15 um, and every device
stays in saturation, so Q stays between 1.01 and 2.0 over the swing at every
corner on the schematic. The gyrator's current, set by M2's gate bias MB,
trades Q at ss_cold against M1's margin at ss_hot, and MB is kept at 8 um.
The Q figures of both revisions were read as v(ai) over the test current,
which reads low (doc/failures.rst, note 2.15).

5. Window with vcm_ref referred to vdd
--------------------------------------

vcm_ref is vdd - V_CM, so vdd - ai is V_CM less the R_D drop at every
supply, and the 0.36 V supply range leaves the window. Only process,
temperature and the resistor corner remain. V_CM has two bounds:

* The load sets the floor. vdd - ai must exceed the saturation voltage of
  M1 and of the injector MI by the aim of 50 mV at ss_hot, where the R_D
  drop is largest against M1's need. M1's margin moves by about 1.65 mV for
  each mV of V_CM, and is 102 mV at V_CM = 0.70 V, so the floor is near
  0.67 V for 50 mV and 0.64 V for none.
* The pair's tail sets the ceiling at ss_cold and ss_hot and 1.62 V, with
  the input at the low end of its range. The tail's margin falls by about
  0.8 mV for each mV of input common mode. With the tail at 216/0.35 um and
  the input 50 mV under vcm_ref, it is 45, 29 and 13 mV at V_CM = 0.70, 0.72
  and 0.74 V at ss_cold (47, 31 and 15 mV at ss_hot), so the ceiling is near
  0.756 V.

V_CM is therefore 0.72 V with a tolerance of 20 mV, and the input's
common-mode range is vcm_ref +/- 50 mV. The figures above come from the
headroom deck on the schematic leaves (a copy with V_CM and the sources
moved, runs of 2026-12-23), with the third load.

The operating point of one load at the middle of the swing is given in the
following table, from the headroom bench on the schematic leaves in the
sign-off configuration (runs of 2026-12-23). Voltages are in V, currents in
uA and margins over saturation in mV, the margins the least over the nine
steps and both loads. The self-resonance f_sr and L at 900 MHz are those of
the inductor alone at ai, from the loadq deck on the schematic with the
wiring of the third drawn core added (17 fF at g1, 27 fF at ai, 11 fF at p).
Q is from loadq on the extracted core in the sign-off run of 2026-12-25 at
1cf67a0 (README section 2).

   ==================  =====  ======  ======  ===  ===  ===  ===  ===  =====  ======  =====  =========
   Corner              ai     vdd-ai  I_side  M1   M2   J1   MC   MI   I_M2   cm_ctl  L, nH  f_sr, GHz
   ==================  =====  ======  ======  ===  ===  ===  ===  ===  =====  ======  =====  =========
   tt                  1.370  0.430   436     156  386  326  484  274  145    1.04    28.9   3.00
   ss_cold             1.185  0.435   387     182  508  156  325  306  95     0.97    38.7   2.75
   ss_hot              1.211  0.409   404     116  299  184  297  230  121    1.03    47.8   2.35
   ff_cold             1.527  0.453   464     192  354  539  665  299  157    1.02    22.8   3.39
   ff, 1.98 V, 100 C   1.548  0.432   476     139  132  598  654  215  158    1.06    36.4   2.64
   ==================  =====  ======  ======  ===  ===  ===  ===  ===  =====  ======  =====  =========

vdd - ai stays between 0.41 and 0.45 V from 1.62 to 1.98 V, and every load
device keeps 113 mV or more. M2's gate hangs on the hvt diode MG from vdd,
so the gyrator's current holds at 95 to 158 uA where the fixed gate of the
second load would have let it follow vdd. M2 is least at the fast, hot,
high-supply end, where M2 runs from ai to g1 = vdd - V_SG1 and M1's
threshold is lowest. A standard-Vt M1 at 0.18 um keeps it in saturation
there (+132 mV), and at 0.15 um it did not (-86 mV), because the condition
is V_th1 + V_ov1 - (vdd - ai) >= V_SDsat2 and not V_th1 alone
(doc/records/load_third_b.rst, section 1).

The short M1 and MC keep C1 near 140 fF even with MCG and the wiring, so the
self-resonance
stays above 2.5 GHz at ss_cold with the wiring, against 1.84 GHz for the
candidate that kept the hvt M1 (doc/records/load_third_a.rst). It falls to
2.35 GHz at ss_hot, where M2 and M1 are slowest, and the load's Q at
900 MHz is still 3.24 or more there.
