PRBS eyes of the model
======================

Made by ``python3 model/records.py prbs15 --runs build/model_runs --values build/signoff/rx_gain/spec/values.csv --out doc/records/model_prbs15.rst`` on 2026-12-23, from the model
fitted at each corner by the model bench (``signoff sim signoff/rx_gain.toml
model`` on the extracted core, run by the same make target). Each eye is
taken at 2 Gb/s through the 6 dB channel of the eye bench, with the holds of
+/-100 mV and two periods of the sequence, sampled in the second. The load is
a second copy of the model. The transistor column is the eye row of the
extracted core from the sign-off run of 2026-12-23 (build/signoff/rx_gain/spec/values.csv).

The eye and its bit errors at each corner are given in the following table.

=======  =================  ===========  ======  ============  ======
Corner   PRBS7 transistors  PRBS7 model  Errors  PRBS15 model  Errors
=======  =================  ===========  ======  ============  ======
tt       52.6 %             58.7 %       0       58.7 %        0
ss_cold  61.4 %             61.3 %       0       61.3 %        0
ss_hot   44.7 %             48.5 %       0       48.5 %        0
ff_cold  57.6 %             64.5 %       0       64.5 %        0
=======  =================  ===========  ======  ============  ======

The model's PRBS7 eye lies -0.1 to +6.9 points from the
transistors'. The model holds one pole pair and a zero fitted up to three
bandwidths, and it does not follow the stage's response above that band.

Every eye is 40 % or more with no bit error.
