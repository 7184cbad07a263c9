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
tt       50.0 %             54.5 %       0       54.5 %        0
ss_cold  47.2 %             51.1 %       0       51.1 %        0
ss_hot   46.1 %             50.2 %       0       50.2 %        0
ff_cold  55.8 %             59.5 %       0       59.5 %        0
=======  =================  ===========  ======  ============  ======

The model's PRBS7 eye lies +3.7 to +4.5 points from the
transistors', whose load here is the next stage's transistors and not a
copy of the model. The model bench holds the difference in the same load
to 3 points (row model_eye_err).

Every eye is 40 % or more with no bit error.
