rtl/amadco_sync.sv
rtl/amadco_reset_ctl.sv
rtl/amadco_freq_counter.sv
rtl/amadco_residue.sv
rtl/amadco_band_search.sv
rtl/amadco_gain_cal.sv
rtl/amadco_fine_map.sv
rtl/amadco_loop_filter.sv
rtl/amadco_lock_detect.sv
rtl/amadco_band_jump.sv
rtl/amadco_halt_wake.sv
rtl/amadco_regs.sv
rtl/amadco_sequencer.sv
rtl/amadco_logic.sv
