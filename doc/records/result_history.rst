.. ==========================================================================
.. result_history.rst    results of earlier revisions of the load and comparator
.. ==========================================================================

Results of earlier revisions
============================

The README's results give the figures of the latest sign-off run only. The
comparisons with earlier revisions that it carried before are kept here,
each with the runs that made it. Every figure is from the extracted rx_core.

1. Third revision of the load
-----------------------------

The load is in its third revision (doc/failures.rst, notes 1.13 to 1.15).
vcm_ref is vdd - 0.72 V, so vdd - ai no longer carries the supply range. M1
and its sensing copy are standard-Vt PMOS at 0.18 um, M2's gate hangs from
vdd on an hvt diode fed from the load's bias, a 4/1 um MOS capacitor trims
C1 at g1, and the output bleed is gone. The window is worked out in
doc/load_window.rst, section 5, and the two candidates in
doc/records/load_third_a.rst and doc/records/load_third_b.rst.

Against the first load on the same benches, in the sign-off run inside
``.ci/run`` on a clean clone of main at 4cf0c3e, the eye at ss_hot rose from
44.7 % to 46.2 % (the aim of 50 % is not met), the bandwidth at its worst
corner from 1194 to 1450 MHz, and power fell from 4.69 to 3.76 mW. The
settling at ss_cold was 482 ps against the first load's 436 ps (606 ps for
the second load).

2. Comparator with switched inputs
----------------------------------

The comparator's inputs sit behind switches that are open outside the test,
so its idle load on each output fell from 4.8 to 1.9 fF. Against the
sign-off run at c72d000, the run at 4cf0c3e gave a bandwidth at ss_cold of
1450 MHz in place of 1414 MHz and an eye at ss_hot of 46.2 % in place of
45.8 %.

3. Figures not taken again
--------------------------

The schematic figures at tt in the README come from ``signoff sim
signoff/rx_gain.toml BENCH --corner tt --samples 0 --schematic`` of
2026-12-23, before the threshold phases of the self-test were built. The
datasheet's curves are those of the sign-off run at 4790857.
