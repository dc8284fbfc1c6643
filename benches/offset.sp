comparator offset, servo search on the residue and input paths

* a servo steps the differential input toward the threshold after every decision,
* each step 0.9 of the last, so 60 decisions reach 30 mV and end on steps of 5 uV
.param period=50n
.param decisions=60
.param firststep=3m
.param ratio=0.9
.param tau={-period/ln(ratio)}
.param tresidue={period}
.param tcheck={tresidue+decisions*period}
.param tvin={tcheck+6*period}
.param tend={tvin+decisions*period}
.param tstop={tend+period}

vsupply vdd 0 {vdd}

* clock, rising at (n + 1/2) periods
vclock clockraw 0 pulse({vdd} 0 {period/2-0.5n} 1n 1n {period/2-1n} {period})
xclock clockraw 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1

vsel selraw 0 pwl(0 0 {tvin-period} 0 {tvin-period+1n} {vdd})
rsel selraw sel 1k
vpd pdraw 0 0
rpd pdraw pd 1k
vhalf half 0 {vdd/2}

* servo integrators, stepping while the comparator resets
vrunresidue runresidue 0 pwl(0 0 {tresidue} 0 {tresidue+1n} 1 {tcheck} 1 {tcheck+1n} 0)
vrunvin runvin 0 pwl(0 0 {tvin} 0 {tvin+1n} 1)
bservoresidue 0 accresidue i={2e-12*firststep/period}*exp(-(time-tresidue)/tau)*u(v(half)-v(clk))*(1-2*u(v(outp)-v(half)))*v(runresidue)
caccresidue accresidue 0 1p
raccresidue accresidue 0 1e12
bservovin 0 accvin i={2e-12*firststep/period}*exp(-(time-tvin)/tau)*u(v(half)-v(clk))*(1-2*u(v(outp)-v(half)))*v(runvin)
caccvin accvin 0 1p
raccvin accvin 0 1e12

* decisions at 1 mV beyond the threshold found, each after one the other way
voverdrive overdrive 0 pwl(0 0 {tcheck+period} 0 {tcheck+period+1n} -5m {tcheck+2*period} -5m {tcheck+2*period+1n} 1m
+ {tcheck+3*period} 1m {tcheck+3*period+1n} 5m {tcheck+4*period} 5m {tcheck+4*period+1n} -1m)

* residue and input sources, with about the residue's own output impedance
bresp resp 0 v={vcm}+(v(accresidue)+v(overdrive))/2
bresn resn 0 v={vcm}-(v(accresidue)+v(overdrive))/2
rresp resp inp 1k
rresn resn inn 1k
cresp inp 0 1p
cresn inn 0 1p
bvinp vinsp 0 v={vcm}+v(accvin)/2
bvinn vinsn 0 v={vcm}-v(accvin)/2
rvinp vinsp vinp 1k
rvinn vinsn vinn 1k
cvinp vinp 0 1p
cvinn vinn 0 1p

xdut inp inn vinp vinn sel clk outp outn pd vdd 0 comparator

* clkgen inputs
xloadp1 outp 0 0 vdd vdd loadp1 sky130_fd_sc_hd__inv_1
xloadp2 outp 0 0 vdd vdd loadp2 sky130_fd_sc_hd__inv_1
xloadn1 outn 0 0 vdd vdd loadn1 sky130_fd_sc_hd__inv_1
xloadn2 outn 0 0 vdd vdd loadn2 sky130_fd_sc_hd__inv_1

.tran 2n {tstop}
.save v(outp) v(outn) v(clk) v(half) v(accresidue) v(accvin)

.meas tran residue_threshold avg v(accresidue) from={tcheck-8*period} to={tcheck}
.meas tran offset_mv param='1000*residue_threshold'
.meas tran vin_threshold avg v(accvin) from={tend-8*period} to={tend}
.meas tran offset_vin_mv param='1000*vin_threshold'

* clock at the pin to output, worst of the two directions
.meas tran tclockp when v(clk)=v(half) rise=1 td={tcheck+2*period}
.meas tran toutp when v(outp)=v(half) rise=1 td={tcheck+2*period}
.meas tran tclockn when v(clk)=v(half) rise=1 td={tcheck+4*period}
.meas tran toutn when v(outn)=v(half) rise=1 td={tcheck+4*period}
.meas tran tdec_ns param='1e9*max(toutp-tclockp,toutn-tclockn)'

.end
