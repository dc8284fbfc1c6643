complement edges of the ota reset and amplify groups at e3
* ota_rst falls and a_amp rises on one 0.1 ns source edge, each through a kit inverter
.include ../spice/mdac.spice
.include ../spice/bias.spice

* supply and references
vdd vdd 0 {vdd}
rmid1 vdd mid 1meg
rmid2 mid 0 1meg
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 10
crp vrefp 0 1n
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 10
crn vrefn 0 1n
vcmr vcm_src 0 {vcm}
rcm vcm_src vcm 10
ccm vcm 0 1n

* input idle at the common mode
vin vin_src 0 {vcm}
rinp vin_src vinp 200
rinn vin_src vinn 200

* e3 edge
vrise rise_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrise rise_src rise 100
vfall fall_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rfall fall_src fall 100
xo_ota_rst rise 0 0 vdd vdd ota_rst sky130_fd_sc_hd__inv_1
xo_a_amp fall 0 0 vdd vdd a_amp sky130_fd_sc_hd__inv_1

* the other controls as in bank a's first amplify cycle
vpd pd 0 0
xa_dacp vdd 0 0 vdd vdd a_dacp sky130_fd_sc_hd__inv_1
xb_top 0 0 0 vdd vdd b_top sky130_fd_sc_hd__inv_1
xb_sout 0 0 0 vdd vdd b_sout sky130_fd_sc_hd__inv_1
xa_fout 0 0 0 vdd vdd a_fout sky130_fd_sc_hd__inv_1
xb_fout 0 0 0 vdd vdd b_fout sky130_fd_sc_hd__inv_1
xb_amp vdd 0 0 vdd vdd b_amp sky130_fd_sc_hd__inv_1
xa_top vdd 0 0 vdd vdd a_top sky130_fd_sc_hd__inv_1
xa_sout vdd 0 0 vdd vdd a_sout sky130_fd_sc_hd__inv_1
xa_in vdd 0 0 vdd vdd a_in sky130_fd_sc_hd__inv_1
xa_dacn vdd 0 0 vdd vdd a_dacn sky130_fd_sc_hd__inv_1
xa_clr vdd 0 0 vdd vdd a_clr sky130_fd_sc_hd__inv_1
xb_dacp vdd 0 0 vdd vdd b_dacp sky130_fd_sc_hd__inv_1
xb_dacn vdd 0 0 vdd vdd b_dacn sky130_fd_sc_hd__inv_1
xb_clr vdd 0 0 vdd vdd b_clr sky130_fd_sc_hd__inv_1
xphi1 0 0 0 vdd vdd phi1 sky130_fd_sc_hd__inv_1
xphi2 vdd 0 0 vdd vdd phi2 sky130_fd_sc_hd__inv_1

xbias ibias pd vdd 0 bias
xmdac vinp vinn vrefp vrefn vcm resp resn resp resn ibias pd
+ a_top a_amp a_in a_sout a_fout a_dacp a_dacn a_clr
+ b_top b_amp b_sout b_fout b_dacp b_dacn b_clr
+ ota_rst phi1 phi2 vdd 0 mdac

.control
save v(mid) v(ota_rst) v(a_amp) v(xmdac.ota_rst_b_i) v(xmdac.a_amp_b)
tran 2p 22n 19n 2p
meas tran t_rst_n when v(ota_rst)=v(mid) fall=1
meas tran t_rst_p when v(xmdac.ota_rst_b_i)=v(mid) rise=1
meas tran t_amp_n when v(a_amp)=v(mid) rise=1
meas tran t_amp_p when v(xmdac.a_amp_b)=v(mid) fall=1
let pin_lead_ps = 1e12 * (t_amp_n - t_rst_n)
let reset_lead_ps = 1e12 * (t_amp_p - t_rst_p)
let reset_driver_ps = 1e12 * (t_rst_p - t_rst_n)
let amp_driver_ps = 1e12 * (t_amp_p - t_amp_n)
print pin_lead_ps reset_lead_ps reset_driver_ps amp_driver_ps
.endc
.end
