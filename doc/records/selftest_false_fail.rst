.. ==========================================================================
.. selftest_false_fail.rst    a good sample failing the threshold reads
.. ==========================================================================

Good sample failing the threshold reads
=======================================

At fast transistors, 1.62 V, 100 C and low resistors, one of eight mismatch
samples of the selftest bench read 1 in every negative threshold read
(edges 31 to 34), although the comparator's input 0.4 ns before each
decision was 19.7 mV on the right side. This record finds the cause.

Every figure comes from ngspice 45 on 2026-12-24, with main at e85127c
(the extracted rx_core, with rx_bias, rx_testgate, rx_strongarm and the
gate-level sequencer from their schematics). The samples are those of
``signoff sim signoff/rx_gain.toml selftest --corner ff_cold --at vdd=1.62
--at temp=100 --samples 8``. The other runs were made outside signoff on
copies of the decks of those samples, changed as each section says. A copy
keeps every instance in its order, so each device gets the same mismatch
draw as in the selftest run. The threshold of the selftest of this record
is G_T = 1.8.

1. The failing read
-------------------

The following table gives, for each sample, the output and reference
differences at the last negative threshold read, the common mode of refp
and refn less that of outp and outn, the least comparator input of the
threshold reads, and the comparator's own trip. The trip was found on a
copy of each deck in which the comparator's four inputs come from ideal
ramps about vcm_ref, 1 mV a clock, with its own clock from an ideal pulse,
once with both references at vcm_ref and once with them 89.1 mV apart.

   ========  ==========  =========  ====================  ============  ==============  ====
   Sample    outp-outn   refp-refn  Common mode, ref-out  Least input   Trip, 89.1 mV   Pass
   ========  ==========  =========  ====================  ============  ==============  ====
   nominal   -111.2 mV   -89.1 mV   +12.5 mV              22.1 mV       0 mV            1
   1         -103.1 mV   -83.4 mV   +57.1 mV              19.7 mV       -8 mV           0
   2         -114.6 mV   -86.6 mV   +35.6 mV              15.8 mV       +7 mV           1
   3         -112.0 mV   -90.9 mV   -1.7 mV               21.2 mV       +6 mV           1
   4         -105.6 mV   -85.5 mV   +39.0 mV              20.1 mV       0 mV            1
   5         -111.7 mV   -89.4 mV   +11.0 mV              22.3 mV       -12 mV          1
   6         -110.4 mV   -91.7 mV   -15.4 mV              18.7 mV       +3 mV           1
   7         -121.1 mV   -90.0 mV   +6.2 mV               11.6 mV       -4 mV           1
   8         -119.4 mV   -90.4 mV   +10.2 mV              15.3 mV       -17 mV          1
   ========  ==========  =========  ====================  ============  ==============  ====

Sample 1's own offset is -8 mV, which leaves the read 11.7 mV on the right
side. Its references, however, sit 57 mV above the outputs in common mode.
The reference pair and the main pair share the comparator's tail, so the
pair at the higher common mode takes more of the tail's current and more
of its gain, and the reference is weighed more than the outputs. With the
common modes of sample 1 set on the ideal ramps, the trip moved to -26 mV,
and with them set on the nominal sample's comparator it moved from 0 to
-17 mV, about 0.3 mV per mV of common-mode difference. A read at -19.7 mV
thus comes out 1 in sample 1, as in the selftest run.

2. Kickback and settling
------------------------

Three more copies of sample 1's deck fed the comparator from ideal copies
(voltage-controlled sources) of its own input nets, so no kickback reached
the stage or the ladder: the outputs alone, the references alone, and all
four. The read failed with the references copied and with all four copied,
at the same input of 19.7 to 19.8 mV, and passed with the outputs alone
copied (that copy also took the comparator's load off the outputs). The
nominal sample passed all three. Kickback onto the outputs thus moves the
trip by a few mV, but a comparator that sees no kickback at all still
fails, so kickback is not the cause. Nor is settling: refp - refn and
outp - outn were flat to 0.1 mV over the last 2 ns before each decision
(waveforms of sample 1 and the nominal sample, not committed).

3. Cause
--------

The ladder's middle hung from vdd through 14.4 units and sat where the
ladder's sink left it. The sink copies the reference string's current
through a mirror of two 8/2 um devices, so a mismatch of a few percent in
that current moved the middle, and with it the references' common mode, by
0.72 V times that mismatch. Over the eight samples the references' common
mode lay from 15 mV under to 57 mV over the outputs' (sigma near 22 mV),
which the comparator turned into a threshold error near 7 mV sigma, larger
than its own offset. The same mismatch changes the step and V_T in one
ratio, so it does not change G_T.

4. Fix
------

The ladder's middle is now vcm_ref itself. The upper half carries
V_CM / 14.4 units from vdd, the lower half carries the sink's current, and
the pin takes the difference, under 1 uA. The step and V_T are each the sum
of the two halves' drops, so their ratio stays exact. On copies of the same
nine decks with only that change, the references' common mode lay from
0 to 8 mV over the outputs' (sigma near 2.7 mV), every sample passed, and
sample 1 read right with 19.8 mV at its comparator.
