Swing sweeps of the model
=========================

Made by ``python3 model/records.py swing --runs build/model_runs --values build/signoff/rx_gain/spec/values.csv --out doc/records/model_swing.rst`` on 2026-12-23, from the model
fitted at each corner by the model bench on the extracted core. A 200 MHz
tone drives the model from 50 ohm, as in the hd3 bench, with a second copy of
the model as load. The source is set in two passes for each output swing.
Compression is the fundamental gain against the gain at 10 mVpp, and HD3 is
taken by FFT over whole periods.

The transistors' HD3 at 400 mVpp and tt is -54.1 dBc (the hd3 row of the sign-off run of 2026-12-23 (build/signoff/rx_gain/spec/values.csv)).
The model's limiting is one tanh fitted to the DC sweep, so its HD3 follows
from the compression alone and does not hold the stage's own distortion.

tt (1.80 V)
-----------

The sweep at this corner is given in the following table.

=============  ======================  ================  =========
Output (mVpp)  Source, each side (mV)  Compression (dB)  HD3 (dBc)
=============  ======================  ================  =========
100            8.5                     -0.01             -67.4
200            17.0                    -0.05             -55.3
300            25.7                    -0.10             -48.2
399            34.7                    -0.19             -43.1
498            44.1                    -0.30             -39.1
596            53.8                    -0.44             -35.7
=============  ======================  ================  =========

ss_cold (1.62 V)
----------------

The sweep at this corner is given in the following table.

=============  ======================  ================  =========
Output (mVpp)  Source, each side (mV)  Compression (dB)  HD3 (dBc)
=============  ======================  ================  =========
100            7.2                     -0.00             -79.8
200            14.4                    -0.01             -67.8
300            21.6                    -0.02             -60.7
400            28.9                    -0.04             -55.7
500            36.3                    -0.06             -51.8
600            43.7                    -0.09             -48.6
=============  ======================  ================  =========

ss_hot (1.62 V)
---------------

The sweep at this corner is given in the following table.

=============  ======================  ================  =========
Output (mVpp)  Source, each side (mV)  Compression (dB)  HD3 (dBc)
=============  ======================  ================  =========
100            8.5                     -0.01             -69.9
200            17.0                    -0.04             -57.8
300            25.7                    -0.08             -50.7
400            34.5                    -0.15             -45.6
499            43.7                    -0.24             -41.6
597            53.2                    -0.35             -38.3
=============  ======================  ================  =========

ff_cold (1.98 V)
----------------

The sweep at this corner is given in the following table.

=============  ======================  ================  =========
Output (mVpp)  Source, each side (mV)  Compression (dB)  HD3 (dBc)
=============  ======================  ================  =========
100            9.5                     -0.01             -65.2
200            19.2                    -0.06             -53.1
300            29.1                    -0.13             -46.0
399            39.4                    -0.24             -40.8
497            50.2                    -0.38             -36.8
593            61.5                    -0.56             -33.4
=============  ======================  ================  =========

Every corner meets -35 dBc at 400 mVpp.
