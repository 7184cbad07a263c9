.. ==========================================================================
.. input_cm.rst    input common-mode range, ac and eye at its ends
.. ==========================================================================

Input common-mode range
=======================

The stage's inputs sit at vcm_ref in every sign-off bench. The datasheet
gives a range of vcm_ref - 50 mV to vcm_ref + 50 mV for the input's common
mode. This record shows the range at its two ends, and the case of a link
partner on another die at the other end of the supply.

The figures come from ``make input-cm`` of 2026-12-23 (tb/input_cm.toml,
ngspice 45, the kit's corner models), which runs copies of tb/ac.sp and
tb/eye.sp with vcm_in moved. The core is the Magic extraction of rx_core
with the third load, and the test path, bias and comparator are their
schematics. ff, 1.98 V, 100 C has low resistors and capacitors.

1. Ends of the range
--------------------

The following table gives the ac and eye figures with the input 50 mV under
and over vcm_ref.

   ======================  ==================  ========  =========  ======  ======
   Input common mode       Corner              Gain      Bandwidth  Eye     Errors
   ======================  ==================  ========  =========  ======  ======
   vcm_ref - 50 mV         ss_cold             9.89 dB   1572 MHz   49.1 %  0
   vcm_ref + 50 mV         ss_cold             10.22 dB  1359 MHz   46.2 %  0
   vcm_ref - 50 mV         ff, 1.98 V, 100 C   7.62 dB   2232 MHz   56.8 %  0
   vcm_ref + 50 mV         ff, 1.98 V, 100 C   7.66 dB   2224 MHz   56.3 %  0
   ======================  ==================  ========  =========  ======  ======

At the nominal common mode the sign-off run gives 10.10 dB, 1448 MHz and
47.2 % at ss_cold. The upper end costs bandwidth at ss_cold, where the
pair's drain sits 50 mV under its gate, and the lower end costs the tail's
headroom (doc/load_window.rst, section 5), but every row holds at both ends.

2. Link partner at 1.98 V
-------------------------

A partner at 1.98 V holds its output common mode at 1.26 V. Driving this
stage at 1.62 V and ss_cold, where vcm_ref is 0.90 V, it gives 10.48 dB,
1118 MHz and an eye of 43.2 % without errors. Every row still holds, 360 mV
above vcm_ref and far outside the datasheet's range. The native pass gate
keeps near 220 ohm there (doc/records/testgate_supply.rst), so the
bandwidth is set by the pair's drain, 0.36 V under its gate. The case is
recorded, not guaranteed, and the datasheet keeps the rule that a partner
on another die holds its common mode within 50 mV of this die's vcm_ref.
