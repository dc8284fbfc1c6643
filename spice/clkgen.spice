* switch timing, decision latch and power-down isolation

.subckt clkgen_delay a y vdd vss
* starved long-channel stages into one mim unit each: about 6 ns at tt and 10 ns at ss, cold
xp1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xn1 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xc1 b vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xp2 c b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xn2 c b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xc2 c vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xo1 c vss vss vdd vdd d sky130_fd_sc_hd__inv_1
xo2 d vss vss vdd vdd y sky130_fd_sc_hd__inv_1
.ends clkgen_delay

.subckt clkgen clk pd rst_n start cmpp cmpn samp_in amp_a amp_b sel busy
+ a_top a_amp a_in a_sout a_fout a_dacp a_dacn a_clr
+ b_top b_amp b_sout b_fout b_dacp b_dacn b_clr
+ ota_rst phi1 phi2 cmp_clk cmp_sel lclk lrst_n lstart lhalt dec sleep vdd vddl vss

* always-on: sleep latch holds the logic rail on while busy, then keeps it off until pd falls
xpdb pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1
xnbusy busy vss vss vdd vdd nbusy sky130_fd_sc_hd__inv_1
xsleep nbusy sleep pd vss vss vdd vdd sleep sky130_fd_sc_hd__o21a_1

* always-on: the logic reset ends on the second rising edge after wake, the cmfb preset on the third
xawake sleep rst_n vss vss vdd vdd awake sky130_fd_sc_hd__and2b_1
xlr1 clk vdd awake vss vss vdd vdd lr1 sky130_fd_sc_hd__dfrtp_1
xlr2 clk lr1 awake vss vss vdd vdd lrst_n sky130_fd_sc_hd__dfrtp_1
xar1 clk vdd pdb vss vss vdd vdd ar1 sky130_fd_sc_hd__dfrtp_1
xar2 clk ar1 pdb vss vss vdd vdd ar2 sky130_fd_sc_hd__dfrtp_1
xar3 clk ar2 pdb vss vss vdd vdd ar3 sky130_fd_sc_hd__dfrtp_1
xpreset ar3 vss vss vdd vdd preset sky130_fd_sc_hd__inv_1
xlclk clk vss vss vdd vdd lclk sky130_fd_sc_hd__buf_2
xlstart start pdb vss vss vdd vdd lstart sky130_fd_sc_hd__and2_1
xlhalt pd vss vss vdd vdd lhalt sky130_fd_sc_hd__buf_1

* switched rail: edges of the cycle
xck clk vss vss vddl vddl ck sky130_fd_sc_hd__buf_2
xe1a ck vss vss vddl vddl e1a sky130_fd_sc_hd__dlygate4sd3_1
xe1 e1a vss vss vddl vddl e1 sky130_fd_sc_hd__dlygate4sd3_1
xedac1 ck edac1 vddl vss clkgen_delay
xedac edac1 edac vddl vss clkgen_delay
xe2a edac vss vss vddl vddl e2a sky130_fd_sc_hd__dlygate4sd3_1
xe2 e2a vss vss vddl vddl e2 sky130_fd_sc_hd__dlygate4sd3_1
* the ota inputs are reset from e2 to e3, so the next bank never meets charge left by the last one
xe3 e2 e3 vddl vss clkgen_delay
xgap e3 e2 vss vss vddl vddl gap_c sky130_fd_sc_hd__and2b_1
* the strobe and the cmfb transfer follow the sampling instant, so their kick never reaches a sampled residue
xe1d1 e1 vss vss vddl vddl e1d1 sky130_fd_sc_hd__dlygate4sd3_1
xe1d e1d1 vss vss vddl vddl e1d sky130_fd_sc_hd__dlygate4sd3_1

* mode registers: e1 opens the sampling top plate, e2 breaks, e3 makes
xra_a e1 amp_a lrst_n vss vss vddl vddl ra_a sky130_fd_sc_hd__dfrtp_1
xra_b e1 amp_b lrst_n vss vss vddl vddl ra_b sky130_fd_sc_hd__dfrtp_1
xrb_i e2 samp_in lrst_n vss vss vddl vddl rb_i sky130_fd_sc_hd__dfrtp_1
xrb_a e2 amp_a lrst_n vss vss vddl vddl rb_a sky130_fd_sc_hd__dfrtp_1
xrb_b e2 amp_b lrst_n vss vss vddl vddl rb_b sky130_fd_sc_hd__dfrtp_1
xrc_i e3 samp_in lrst_n vss vss vddl vddl rc_i sky130_fd_sc_hd__dfrtp_1
xrc_a e3 amp_a lrst_n vss vss vddl vddl rc_a sky130_fd_sc_hd__dfrtp_1
xrc_b e3 amp_b lrst_n vss vss vddl vddl rc_b sky130_fd_sc_hd__dfrtp_1

* applied decision: whatever the comparator holds at the deadline is used and recorded
xdec edac cmpp lrst_n vss vss vddl vddl dec sky130_fd_sc_hd__dfrtp_1
xcmpn cmpn vss vss vddl vddl cmpn_load sky130_fd_sc_hd__inv_1

* switch functions
xamp_a rb_a rc_a vss vss vddl vddl amp_a_c sky130_fd_sc_hd__and2_1
xamp_b rb_b rc_b vss vss vddl vddl amp_b_c sky130_fd_sc_hd__and2_1
xin rb_i rc_i vss vss vddl vddl in_c sky130_fd_sc_hd__and2_1
xtop_a ra_a rc_a vss vss vddl vddl top_a_c sky130_fd_sc_hd__nor2_1
xtop_b ra_b rc_b vss vss vddl vddl top_b_c sky130_fd_sc_hd__nor2_1
xany_b rb_a rb_b vss vss vddl vddl any_b sky130_fd_sc_hd__or2_1
xany_c rc_a rc_b vss vss vddl vddl any_c sky130_fd_sc_hd__or2_1
xfout any_b any_c vss vss vddl vddl fout_c sky130_fd_sc_hd__and2_1
xidle any_b any_c vss vss vddl vddl idle_c sky130_fd_sc_hd__nor2_1
xclr_ab rb_i any_b vss vss vddl vddl clr_a_b sky130_fd_sc_hd__nor2_1
xclr_ac rc_i any_c vss vss vddl vddl clr_a_c sky130_fd_sc_hd__nor2_1
xclr_a clr_a_b clr_a_c vss vss vddl vddl clr_a_c2 sky130_fd_sc_hd__and2_1
xdacp_a amp_a_c dec vss vss vddl vddl dacp_a_c sky130_fd_sc_hd__and2_1
xdacn_a dec amp_a_c vss vss vddl vddl dacn_a_c sky130_fd_sc_hd__and2b_1
xdacp_b amp_b_c dec vss vss vddl vddl dacp_b_c sky130_fd_sc_hd__and2_1
xdacn_b dec amp_b_c vss vss vddl vddl dacn_b_c sky130_fd_sc_hd__and2b_1
xphi2 e1 e1d vss vss vddl vddl phi2_c sky130_fd_sc_hd__and2_1
xphi1 e1 e1d vss vss vddl vddl phi1_c sky130_fd_sc_hd__nor2_1

* always-on isolation: open in power-down
xo_a_amp amp_a_c pdb vss vss vdd vdd a_amp sky130_fd_sc_hd__and2_1
xo_b_amp amp_b_c pdb vss vss vdd vdd b_amp sky130_fd_sc_hd__and2_1
xo_a_in in_c pdb vss vss vdd vdd a_in sky130_fd_sc_hd__and2_1
xo_a_sout amp_b_c pdb vss vss vdd vdd a_sout sky130_fd_sc_hd__and2_1
xo_b_sout amp_a_c pdb vss vss vdd vdd b_sout sky130_fd_sc_hd__and2_1
xo_a_fout fout_c pdb vss vss vdd vdd a_fout sky130_fd_sc_hd__and2_1
xo_b_fout fout_c pdb vss vss vdd vdd b_fout sky130_fd_sc_hd__and2_1
xo_a_dacp dacp_a_c pdb vss vss vdd vdd a_dacp sky130_fd_sc_hd__and2_1
xo_a_dacn dacn_a_c pdb vss vss vdd vdd a_dacn sky130_fd_sc_hd__and2_1
xo_b_dacp dacp_b_c pdb vss vss vdd vdd b_dacp sky130_fd_sc_hd__and2_1
xo_b_dacn dacn_b_c pdb vss vss vdd vdd b_dacn sky130_fd_sc_hd__and2_1
xo_cmp_clk e1d pdb vss vss vdd vdd cmp_clk sky130_fd_sc_hd__and2_1
xo_cmp_sel sel pdb vss vss vdd vdd cmp_sel sky130_fd_sc_hd__and2_1
xo_phi1 phi1_c preset pdb vss vss vdd vdd phi1 sky130_fd_sc_hd__o21a_1
xo_phi2 phi2_c preset pdb vss vss vdd vdd phi2 sky130_fd_sc_hd__o21a_1

* always-on isolation: clamps closed in power-down
xo_a_top top_a_c pd vss vss vdd vdd a_top sky130_fd_sc_hd__or2_1
xo_b_top top_b_c pd vss vss vdd vdd b_top sky130_fd_sc_hd__or2_1
xo_a_clr clr_a_c2 pd vss vss vdd vdd a_clr sky130_fd_sc_hd__or2_1
xo_b_clr idle_c pd vss vss vdd vdd b_clr sky130_fd_sc_hd__or2_1
xo_ota_rst idle_c gap_c pd vss vss vdd vdd ota_rst sky130_fd_sc_hd__or3_1
.ends clkgen
