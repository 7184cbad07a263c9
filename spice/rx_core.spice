* ==========================================================================
* rx_core.spice    input pair, two active-inductor loads and CMFB
* ==========================================================================

* dp (under gp) drives outn, so outp - outn follows gp - gn.
* cm_amp and cm_ctl stay apart here, so a bench can break the CMFB loop.
.subckt rx_core gp gn outp outn vcm_ref cm_amp cm_ctl ib_pair ib_loadp ib_loadn ib_cmfb
+ vdd vss

* --------------------------------------------------------------------------
* Blocks
* --------------------------------------------------------------------------
Xpair  gp gn outn outp ib_pair vss                   rx_pair
Xloadp outp cm_ctl ib_loadp vdd vss                  rx_load
Xloadn outn cm_ctl ib_loadn vdd vss                  rx_load
Xcmfb  outp outn vcm_ref cm_amp ib_cmfb vdd vss      rx_cmfb

.ends rx_core
