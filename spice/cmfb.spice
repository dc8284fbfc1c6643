* switched-capacitor common-mode feedback
.include tgate.spice

.subckt cmfb outp outn vcm cmref cmfb phi1 phi2 pd vdd vss

* sense, two units a side
* top plates on cmfb keep the bottom-plate parasitic off the high-impedance node
xsp1 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xsp2 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xsn1 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xsn2 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* refresh, equal to the sense so a common-mode error halves every cycle
xrp1 bp ap sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrp2 bp ap sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrn1 bn an sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrn2 bn an sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* phi1 charges the refresh capacitors to vcm - cmref
xinv1 phi1 phi1b vdd vss tgate_inv
xg1 ap vcm phi1 phi1b vdd vss tgate_cmfb
xg2 an vcm phi1 phi1b vdd vss tgate_cmfb
xg3 bp cmref phi1 phi1b vdd vss tgate_cmfb
xg4 bn cmref phi1 phi1b vdd vss tgate_cmfb

* phi2 puts them across the sense capacitors
xinv2 phi2 phi2b vdd vss tgate_inv
xg5 ap outp phi2 phi2b vdd vss tgate_cmfb
xg6 an outn phi2 phi2b vdd vss tgate_cmfb
xg7 bp cmfb phi2 phi2b vdd vss tgate_cmfb
xg8 bn cmfb phi2 phi2b vdd vss tgate_cmfb

* power-down clamps
* single nmos clamps, because a tgate closed in power-down would hold its driver low and leak through the driver's pmos.
* cmfb and the refresh plates go to vss, where the ota also holds cmref, so phi1 and phi2 may be in either state.
xc1 outp pd vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 outn pd vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3 ap pd vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4 an pd vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5 cmfb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc6 bp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc7 bn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cmfb
