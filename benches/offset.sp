comparator offset and decision time, servo search on the residue and input paths

* a servo steps the differential input toward the threshold after every decision,
* each step 0.85 of the last, so 40 decisions reach 20 mV and end on steps of 5.5 uV
.param period=50n
.param decisions=40
.param firststep=3m
.param ratio=0.85
.param tau={-period/ln(ratio)}
.param tresidue={period}
.param tcheckresidue={tresidue+decisions*period}
.param tvin={tcheckresidue+6*period}
.param tcheckvin={tvin+decisions*period}
.param tstop={tcheckvin+6*period}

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
vrunresidue runresidue 0 pwl(0 0 {tresidue} 0 {tresidue+1n} 1 {tcheckresidue} 1 {tcheckresidue+1n} 0)
vrunvin runvin 0 pwl(0 0 {tvin} 0 {tvin+1n} 1 {tcheckvin} 1 {tcheckvin+1n} 0)
bservoresidue 0 accresidue i={2e-12*firststep/period}*exp(-(time-tresidue)/tau)*u(v(half)-v(clk))*(1-2*u(v(outp)-v(half)))*v(runresidue)
caccresidue accresidue 0 1p
raccresidue accresidue 0 1e12
bservovin 0 accvin i={2e-12*firststep/period}*exp(-(time-tvin)/tau)*u(v(half)-v(clk))*(1-2*u(v(outp)-v(half)))*v(runvin)
caccvin accvin 0 1p
raccvin accvin 0 1e12

* after each search, decisions at 1 mV beyond the threshold found, each after one the other way
voverdrive overdrive 0 pwl(0 0
+ {tcheckresidue+period} 0 {tcheckresidue+period+1n} -5m {tcheckresidue+2*period} -5m {tcheckresidue+2*period+1n} 1m
+ {tcheckresidue+3*period} 1m {tcheckresidue+3*period+1n} 5m {tcheckresidue+4*period} 5m {tcheckresidue+4*period+1n} -1m
+ {tcheckresidue+5*period} -1m {tcheckresidue+5*period+1n} 0
+ {tcheckvin+period} 0 {tcheckvin+period+1n} -5m {tcheckvin+2*period} -5m {tcheckvin+2*period+1n} 1m
+ {tcheckvin+3*period} 1m {tcheckvin+3*period+1n} 5m {tcheckvin+4*period} 5m {tcheckvin+4*period+1n} -1m)

* residue and input sources, with about the residue's own output impedance
bresp resp 0 v={vcm}+(v(accresidue)+v(overdrive))/2
bresn resn 0 v={vcm}-(v(accresidue)+v(overdrive))/2
rresp resp inp 1k
rresn resn inn 1k
cresp inp 0 1p
cresn inn 0 1p
bvinp vinsp 0 v={vcm}+(v(accvin)+v(overdrive))/2
bvinn vinsn 0 v={vcm}-(v(accvin)+v(overdrive))/2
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

* offset of each path, and the worse of the two with its sign
.meas tran residue_threshold avg v(accresidue) from={tcheckresidue-8*period} to={tcheckresidue}
.meas tran offset_residue_mv param='1000*residue_threshold'
.meas tran vin_threshold avg v(accvin) from={tcheckvin-8*period} to={tcheckvin}
.meas tran offset_vin_mv param='1000*vin_threshold'
.meas tran offset_mv param='abs(offset_residue_mv) >= abs(offset_vin_mv) ? offset_residue_mv : offset_vin_mv'

* clock at the pin to output, worst of both directions and both paths
* every measure starts 2 ns before its clock edge, so a late output reads a period long and a dead one fails the run
.meas tran tclockrp when v(clk)=v(half) rise=1 td={tcheckresidue+2.5*period-2n}
.meas tran toutrp when v(outp)=v(half) rise=1 td={tcheckresidue+2.5*period-2n}
.meas tran tclockrn when v(clk)=v(half) rise=1 td={tcheckresidue+4.5*period-2n}
.meas tran toutrn when v(outn)=v(half) rise=1 td={tcheckresidue+4.5*period-2n}
.meas tran tdec_residue_ns param='1e9*max(toutrp-tclockrp,toutrn-tclockrn)'
.meas tran tclockvp when v(clk)=v(half) rise=1 td={tcheckvin+2.5*period-2n}
.meas tran toutvp when v(outp)=v(half) rise=1 td={tcheckvin+2.5*period-2n}
.meas tran tclockvn when v(clk)=v(half) rise=1 td={tcheckvin+4.5*period-2n}
.meas tran toutvn when v(outn)=v(half) rise=1 td={tcheckvin+4.5*period-2n}
.meas tran tdec_vin_ns param='1e9*max(toutvp-tclockvp,toutvn-tclockvn)'
.meas tran tdec_ns param='max(tdec_residue_ns,tdec_vin_ns)'

.end
