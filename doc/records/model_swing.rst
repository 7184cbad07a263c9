Swing sweeps of the model
=========================

Made by ``python3 model/records.py swing --runs build/model_runs --values build/signoff/rx_gain/spec/values.csv --out doc/records/model_swing.rst`` on 2026-12-23, from the model
fitted at each corner by the model bench on the extracted core. A 200 MHz
tone drives the model from 50 ohm, as in the hd3 bench, with a second copy of
the model as load. The source is set in two passes for each output swing.
Compression is the fundamental gain against the gain at 10 mVpp, and HD3 is
taken by FFT over whole periods.

The transistors' HD3 at 400 mVpp and tt is -53.5 dBc (the hd3 row of the sign-off run of 2026-12-23 (build/signoff/rx_gain/spec/values.csv)).
The model's limiting is one tanh fitted to the DC sweep, so its HD3 follows
from the compression alone and does not hold the stage's own distortion.

tt (1.80 V)
-----------

The sweep at this corner is given in the following table.

=============  ======================  ================  =========
Output (mVpp)  Source, each side (mV)  Compression (dB)  HD3 (dBc)
=============  ======================  ================  =========
100            8.4                     -0.01             -67.6
200            16.8                    -0.04             -55.5
300            25.4                    -0.10             -48.4
399            34.3                    -0.18             -43.2
498            43.5                    -0.29             -39.2
596            53.1                    -0.43             -35.9
=============  ======================  ================  =========

ss_cold (1.62 V)
----------------

The sweep at this corner is given in the following table.

=============  ======================  ================  =========
Output (mVpp)  Source, each side (mV)  Compression (dB)  HD3 (dBc)
=============  ======================  ================  =========
100            7.2                     -0.01             -69.1
200            14.5                    -0.04             -57.1
300            21.9                    -0.08             -49.9
400            29.5                    -0.15             -44.8
499            37.4                    -0.23             -40.8
597            45.5                    -0.34             -37.5
=============  ======================  ================  =========

ss_hot (1.62 V)
---------------

The sweep at this corner is given in the following table.

=============  ======================  ================  =========
Output (mVpp)  Source, each side (mV)  Compression (dB)  HD3 (dBc)
=============  ======================  ================  =========
100            8.1                     -0.01             -71.8
200            16.3                    -0.03             -59.8
300            24.6                    -0.06             -52.7
400            33.0                    -0.12             -47.6
499            41.7                    -0.18             -43.6
598            50.6                    -0.27             -40.3
=============  ======================  ================  =========

ff_cold (1.98 V)
----------------

The sweep at this corner is given in the following table.

=============  ======================  ================  =========
Output (mVpp)  Source, each side (mV)  Compression (dB)  HD3 (dBc)
=============  ======================  ================  =========
100            9.4                     -0.01             -65.3
200            19.0                    -0.06             -53.2
300            28.8                    -0.13             -46.1
399            38.9                    -0.23             -40.9
497            49.5                    -0.37             -36.9
594            60.7                    -0.55             -33.5
=============  ======================  ================  =========

Every corner meets -35 dBc at 400 mVpp.
