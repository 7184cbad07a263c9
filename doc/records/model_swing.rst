Swing sweeps of the model
=========================

Made by ``python3 model/records.py swing --runs build/model_runs --values build/signoff/rx_gain/spec/values.csv --out doc/records/model_swing.rst`` on 2026-12-23, from the model
fitted at each corner by the model bench on the extracted core. A 200 MHz
tone drives the model from 50 ohm, as in the hd3 bench, with a second copy of
the model as load. The source is set in two passes for each output swing.
Compression is the fundamental gain against the gain at 10 mVpp, and HD3 is
taken by FFT over whole periods.

The transistors' HD3 at 400 mVpp and tt is -53.9 dBc (the hd3 row of the sign-off run of 2026-12-23 (build/signoff/rx_gain/spec/values.csv)).
The model's limiting is one tanh fitted to the DC sweep, so its HD3 follows
from the compression alone and does not hold the stage's own distortion.

tt (1.80 V)
-----------

The sweep at this corner is given in the following table.

=============  ======================  ================  =========
Output (mVpp)  Source, each side (mV)  Compression (dB)  HD3 (dBc)
=============  ======================  ================  =========
100            8.5                     -0.01             -66.9
200            17.2                    -0.05             -54.8
300            26.0                    -0.11             -47.7
399            35.1                    -0.20             -42.5
498            44.6                    -0.33             -38.5
595            54.5                    -0.48             -35.2
=============  ======================  ================  =========

ss_cold (1.62 V)
----------------

The sweep at this corner is given in the following table.

=============  ======================  ================  =========
Output (mVpp)  Source, each side (mV)  Compression (dB)  HD3 (dBc)
=============  ======================  ================  =========
100            7.9                     -0.01             -67.0
200            15.9                    -0.05             -54.9
300            24.1                    -0.11             -47.8
399            32.5                    -0.21             -42.7
498            41.3                    -0.33             -38.6
595            50.5                    -0.48             -35.3
=============  ======================  ================  =========

ss_hot (1.62 V)
---------------

The sweep at this corner is given in the following table.

=============  ======================  ================  =========
Output (mVpp)  Source, each side (mV)  Compression (dB)  HD3 (dBc)
=============  ======================  ================  =========
100            8.7                     -0.01             -69.0
200            17.4                    -0.04             -56.9
300            26.3                    -0.09             -49.8
400            35.4                    -0.16             -44.7
499            44.8                    -0.26             -40.7
597            54.6                    -0.38             -37.4
=============  ======================  ================  =========

ff_cold (1.98 V)
----------------

The sweep at this corner is given in the following table.

=============  ======================  ================  =========
Output (mVpp)  Source, each side (mV)  Compression (dB)  HD3 (dBc)
=============  ======================  ================  =========
100            9.5                     -0.01             -65.2
200            19.0                    -0.06             -53.1
300            28.9                    -0.14             -45.9
399            39.1                    -0.25             -40.7
497            49.8                    -0.39             -36.7
593            61.1                    -0.58             -33.3
=============  ======================  ================  =========

Every corner meets -35 dBc at 400 mVpp.
