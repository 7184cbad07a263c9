* ==========================================================================
* rx_sequencer_idle.spice    sequencer outputs tied to their idle levels
* ==========================================================================

* Kit tie cells hold the outputs low, so test_en, threshold and clk_cmp keep
* the test path, the reference and the comparator off. clk, rst_n,
* test_start and dout stay unloaded.
.subckt rx_sequencer_idle clk rst_n test_start dout test_en step_pol threshold clk_cmp test_pass vdd vss
Xtie_test_en   vss vss vdd vdd tie_hi_1 test_en   sky130_fd_sc_hd__conb_1
Xtie_step_pol  vss vss vdd vdd tie_hi_2 step_pol  sky130_fd_sc_hd__conb_1
Xtie_threshold vss vss vdd vdd tie_hi_3 threshold sky130_fd_sc_hd__conb_1
Xtie_clk_cmp   vss vss vdd vdd tie_hi_4 clk_cmp   sky130_fd_sc_hd__conb_1
Xtie_test_pass vss vss vdd vdd tie_hi_5 test_pass sky130_fd_sc_hd__conb_1
.ends rx_sequencer_idle
