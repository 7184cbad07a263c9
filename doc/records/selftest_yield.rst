.. ==========================================================================
.. selftest_yield.rst    self-test over mismatch samples, written by
..                       measure/selftest_record.py
.. ==========================================================================

Self-test over mismatch samples
===============================

The self-test ran on 40 mismatch samples at the run condition
ff_cold_temp_100_vdd_1.62, from ``signoff sim signoff/rx_gain.toml selftest
--corner ff_cold --samples 40`` on 2026-12-24 (the selftest bench, extracted
rx_core, the test path, bias and comparator from their schematics). A margin
is the comparator's input 0.4 ns before a decision, signed so that a right
read is positive, and is the least over the eight reads of its kind.

40 of 40 samples passed, and 0 gave no figures. The least threshold margin
was 15.1 mV, in sample 11.

The following table gives each sample.

   ======  ====  ===========  ================  =========  ===========
   Sample  Pass  Sign margin  Threshold margin  Reference  Wrong reads
   ======  ====  ===========  ================  =========  ===========
   1       1        96.0 mV           18.7 mV    77.5 mV   none
   2       1       105.0 mV           26.3 mV    78.8 mV   none
   3       1       105.5 mV           24.8 mV    80.8 mV   none
   4       1       101.2 mV           23.1 mV    78.2 mV   none
   5       1       112.5 mV           32.7 mV    79.9 mV   none
   6       1        97.2 mV           16.3 mV    81.0 mV   none
   7       1       104.5 mV           24.4 mV    80.3 mV   none
   8       1       111.7 mV           31.2 mV    80.8 mV   none
   9       1        96.2 mV           16.6 mV    79.7 mV   none
   10      1       111.6 mV           30.9 mV    80.8 mV   none
   11      1        94.4 mV           15.1 mV    79.5 mV   none
   12      1       107.8 mV           28.1 mV    79.9 mV   none
   13      1       112.9 mV           32.4 mV    80.7 mV   none
   14      1       110.4 mV           31.5 mV    79.2 mV   none
   15      1       114.6 mV           34.2 mV    80.6 mV   none
   16      1       100.3 mV           20.2 mV    80.3 mV   none
   17      1       109.5 mV           28.7 mV    80.8 mV   none
   18      1       107.8 mV           28.4 mV    79.6 mV   none
   19      1       105.4 mV           26.3 mV    79.3 mV   none
   20      1        99.9 mV           19.5 mV    80.6 mV   none
   21      1       111.2 mV           31.3 mV    80.1 mV   none
   22      1       109.4 mV           29.4 mV    80.1 mV   none
   23      1       113.3 mV           33.0 mV    80.5 mV   none
   24      1       106.1 mV           27.3 mV    79.0 mV   none
   25      1       109.6 mV           29.7 mV    80.0 mV   none
   26      1       108.4 mV           28.6 mV    80.0 mV   none
   27      1       107.1 mV           26.3 mV    81.0 mV   none
   28      1       110.4 mV           31.0 mV    79.5 mV   none
   29      1       108.4 mV           28.7 mV    80.0 mV   none
   30      1       106.6 mV           28.9 mV    77.8 mV   none
   31      1       107.7 mV           28.1 mV    79.7 mV   none
   32      1       104.1 mV           24.3 mV    80.0 mV   none
   33      1       110.5 mV           30.1 mV    80.6 mV   none
   34      1       113.6 mV           31.9 mV    82.0 mV   none
   35      1       103.4 mV           23.3 mV    80.2 mV   none
   36      1       107.6 mV           26.9 mV    80.8 mV   none
   37      1       115.0 mV           34.3 mV    80.9 mV   none
   38      1       106.0 mV           25.9 mV    80.2 mV   none
   39      1        98.0 mV           20.1 mV    78.1 mV   none
   40      1       104.8 mV           24.9 mV    80.0 mV   none
   ======  ====  ===========  ================  =========  ===========
