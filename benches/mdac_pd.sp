mdac and bias current in power-down
.include ../spice/mdac.spice
.include ../spice/bias.spice

* supply of the blocks, with the switch controls on a supply of their own
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* references
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 10
crp vrefp 0 1n
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 10
crn vrefn 0 1n
vcmr vcm_src 0 {vcm}
rcm vcm_src vcm 10
ccm vcm 0 1n

* input at the top of its range, where the open input switches see the most
vinp vinp_src 0 {vcm + 0.4}
rinp vinp_src vinp 200
vinn vinn_src 0 {vcm - 0.4}
rinn vinn_src vinn 200

* power-down and the switch controls in their power-down states, as clkgen isolates them
vpd pd_src 0 pwl(0 0 10n 0 11n {vdd})
rpd pd_src pd 1k
xpdb pd 0 0 vdrive vdrive pdb sky130_fd_sc_hd__inv_1
xa_top pdb 0 0 vdrive vdrive a_top sky130_fd_sc_hd__inv_1
xb_top pdb 0 0 vdrive vdrive b_top sky130_fd_sc_hd__inv_1
xa_clr pdb 0 0 vdrive vdrive a_clr sky130_fd_sc_hd__inv_1
xb_clr pdb 0 0 vdrive vdrive b_clr sky130_fd_sc_hd__inv_1
xota_rst pdb 0 0 vdrive vdrive ota_rst sky130_fd_sc_hd__inv_1
xa_amp pd 0 0 vdrive vdrive a_amp sky130_fd_sc_hd__inv_1
xb_amp pd 0 0 vdrive vdrive b_amp sky130_fd_sc_hd__inv_1
xa_in pd 0 0 vdrive vdrive a_in sky130_fd_sc_hd__inv_1
xa_sout pd 0 0 vdrive vdrive a_sout sky130_fd_sc_hd__inv_1
xb_sout pd 0 0 vdrive vdrive b_sout sky130_fd_sc_hd__inv_1
xa_fout pd 0 0 vdrive vdrive a_fout sky130_fd_sc_hd__inv_1
xb_fout pd 0 0 vdrive vdrive b_fout sky130_fd_sc_hd__inv_1
xa_dacp pd 0 0 vdrive vdrive a_dacp sky130_fd_sc_hd__inv_1
xa_dacn pd 0 0 vdrive vdrive a_dacn sky130_fd_sc_hd__inv_1
xb_dacp pd 0 0 vdrive vdrive b_dacp sky130_fd_sc_hd__inv_1
xb_dacn pd 0 0 vdrive vdrive b_dacn sky130_fd_sc_hd__inv_1
xphi1 pd 0 0 vdrive vdrive phi1 sky130_fd_sc_hd__inv_1
xphi2 pd 0 0 vdrive vdrive phi2 sky130_fd_sc_hd__inv_1

xbias ibias pd vdd 0 bias
xmdac vinp vinn vrefp vrefn vcm resp resn resp resn ibias pd
+ a_top a_amp a_in a_sout a_fout a_dacp a_dacn a_clr
+ b_top b_amp b_sout b_fout b_dacp b_dacn b_clr
+ ota_rst phi1 phi2 vdd 0 mdac

.control
save i(vdd) i(vrp) i(vrn) i(vcmr) i(vinp) i(vinn)
tran 1n 3u 0 10n
meas tran idd avg i(vdd) from=2u to=3u
meas tran irefp avg i(vrp) from=2u to=3u
meas tran irefn avg i(vrn) from=2u to=3u
meas tran icm avg i(vcmr) from=2u to=3u
meas tran iinp avg i(vinp) from=2u to=3u
meas tran iinn avg i(vinn) from=2u to=3u
let idd_pd_na = -1e9 * idd
let irefp_pd_na = -1e9 * irefp
let irefn_pd_na = -1e9 * irefn
let icm_pd_na = -1e9 * icm
let iinp_pd_na = -1e9 * iinp
let iinn_pd_na = -1e9 * iinn
print idd_pd_na irefp_pd_na irefn_pd_na icm_pd_na iinp_pd_na iinn_pd_na
.endc
.end
