.. ==========================================================================
.. vcm_ref_source.rst    self-test against vcm_ref's source resistance
.. ==========================================================================

Self-test against the source resistance of vcm_ref
==================================================

During the self-test vcm_ref is the middle of the test gate's step ladder,
so a tester that drives the pin through a resistance moves the ladder and
the stage with it. This record gives the self-test's margins against that
resistance at fast transistors, 1.62 V, 100 C and low resistors, where the
margin over V_T is least.

The figures of section 1 come from ngspice 45 on 2026-12-24, with main at
15630d8, by ``make vcm-ref-source``, which runs ``signoff sim
tb/vcm_ref_source.toml`` on eight benches with ``--corner ff_cold --at
vdd=1.62 --at temp=100 --samples 0``. The core is the Magic extraction of
rx_core, and the test path, bias, comparator and gate-level sequencer are
from their schematics. Each bench is a copy of tb/selftest.sp in which
vcm_ref is driven from an ideal source at vdd - V_CM through a resistor.
The resistor belongs to the bench and not to the stage. The 0 ohm bench
holds 1 mohm, because ngspice sets a resistor of 0 to 1e-12 ohm.

1. Margins
----------

The following table gives, for each resistance, the level of vcm_ref
before the test less the source's, its mean over the 32 test cycles less
its level before the test, its largest difference from that level at the
16 decisions, and the figures of the selftest bench. A margin is the least
comparator input of its eight reads, signed so that a right read is
positive, and the reference is the least V_T at the comparator over the
threshold reads.

   ==========  ===========  =========  ============  ===========  ================  =========  ====
   Resistance  Before test  Test mean  At decisions  Sign margin  Threshold margin  Reference  Pass
   ==========  ===========  =========  ============  ===========  ================  =========  ====
   0           0.0 mV       0.0 mV     0.0 mV        111.85 mV    32.14 mV          79.94 mV   1
   1 kohm      +0.4 mV      +0.6 mV    +0.2 mV       111.66 mV    32.07 mV          79.75 mV   1
   2.2 kohm    +0.8 mV      +1.4 mV    +2.2 mV       111.40 mV    31.99 mV          79.55 mV   1
   4.7 kohm    +1.7 mV      +2.8 mV    +7.0 mV       111.13 mV    31.99 mV          79.32 mV   1
   6.8 kohm    +2.5 mV      +3.9 mV    +9.3 mV       111.05 mV    32.02 mV          79.23 mV   1
   10 kohm     +3.6 mV      +5.6 mV    +11.6 mV      110.80 mV    32.04 mV          79.14 mV   1
   100 kohm    +33.5 mV     +44.8 mV   +176.8 mV     84.07 mV     31.31 mV          75.60 mV   1
   1 Mohm      +213.0 mV    +42.5 mV   +152.0 mV     62.53 mV     26.15 mV          54.10 mV   1
   ==========  ===========  =========  ============  ===========  ================  =========  ====

The self-test tolerates a source resistance of 6.8 kohm. It is the largest
of the sweep at which the sign and threshold margins both stay within 1 mV
of their values at 0 ohm and the pass bit is 1. At 10 kohm the sign margin
is 1.06 mV lower. The self-test still passed at 1 Mohm, with the sign
margin 49 mV lower.

2. vcm_ref during the test
--------------------------

The 0 ohm and 10 kohm decks of the same run were rerun in ngspice 45 with
the pin current, the comparator's clock, the ladder's taps and the stage's
inputs saved as well, and the waveforms were read as follows.

With the test off, 0.36 uA flowed out of vcm_ref into its source, so up to
10 kohm the pin sat 0.36 mV per kohm above the source. The operating point
showed this current coming down the upper half of the ladder, whose switch
to vdd is off, in the stage's test gate and in the next stage's. At 1 Mohm
it fell to 0.21 uA.

At 0 ohm the pin current averaged 0.3 uA out of the pin over each clock
cycle from the fourth on, the difference of the two half currents. At
every edge of the comparator's clock, however, it carried a pulse of up to
about 50 uA in either direction for a few ns. In the first two cycles,
while the ladder started, it averaged 24 uA and 8 uA out of the pin.

At 10 kohm the start lifted vcm_ref by up to 185 mV, and it had settled by
the fourth cycle, before the first read. From then on the clock's pulses
made it ripple between 876 and 926 mV in every period about a mean of
901.4 mV, and at each decision it sat at 914.6 to 915.2 mV, 11.0 to
11.6 mV above its level before the test. The upper half of the ladder
hangs from vdd and the lower half from the sink, and over the cycle the
step (hi - lo) fell by 0.03 mV for every mV that vcm_ref rose. At the
decisions the step at the stage's input was 49.3 to 49.4 mV against 49.8
to 49.9 mV at 0 ohm, and the stage's output was 0.9 to 1.1 mV less, which
is the loss of sign margin. V_T comes from the same ladder and fell by
0.8 mV, so the threshold margin moved by 0.1 mV only.

At 100 kohm and 1 Mohm the charge of the start was not removed within the
first phase. At 100 kohm vcm_ref stood 177 mV above its level before the
test at the first sign read, which gave the least sign margin.
