* sequencer in icarus, bridged into kit cells on the logic rail
.subckt logic lclk lrst_n lstart lhalt dec samp_in amp_a amp_b sel busy vddl vss
abridge_in [lclk lrst_n lstart lhalt dec] [d_clk d_rst_n d_start d_halt d_dec] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10)
alogic [d_clk d_rst_n d_start d_halt d_dec] [d_samp_in d_amp_a d_amp_b d_sel d_busy
+ d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_valid] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cosim.vvp"] delay=1e-10
abridge_out [d_samp_in d_amp_a d_amp_b d_sel d_busy] [l_samp_in l_amp_a l_amp_b l_sel l_busy] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2e-10 t_fall=2e-10)
xb_samp_in l_samp_in vss vss vddl vddl samp_in sky130_fd_sc_hd__buf_1
xb_amp_a l_amp_a vss vss vddl vddl amp_a sky130_fd_sc_hd__buf_1
xb_amp_b l_amp_b vss vss vddl vddl amp_b sky130_fd_sc_hd__buf_1
xb_sel l_sel vss vss vddl vddl sel sky130_fd_sc_hd__buf_1
xb_busy l_busy vss vss vddl vddl busy sky130_fd_sc_hd__buf_1
.ends logic
