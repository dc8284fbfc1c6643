* strongarm comparator with two selectable input pairs and an sr latch

.subckt comparator inp inn vinp vinn sel clk outp outn pd vdd vss

* power-down and clock gating
* high-vt pmos in the logic and reset switches hold leakage to a few nA at ff and 85 C
xpdbp pdb pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpdbn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xenbp1 enb clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xenbp2 enb pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xenbn1 enb clk enbs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xenbn2 enbs pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* drives the tail and four reset gates
xenp en enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xenn en enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* input select, both cascode gates low in power-down
xselbp selb sel vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xselbn selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xcvp1 cvs selb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xcvp2 cv pd cvs vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xcvn1 cv selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xcvn2 cv pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xcrp1 crs sel vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xcrp2 cr pd crs vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
xcrn1 cr sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xcrn2 cr pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* power-down clamps
xcltail tail pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xcldrp drp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xcldrn drn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xcldvp dvp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xcldvn dvn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* strongarm, one input pair for each source
* the tail gives a 2 ns decision at 1 mV and ss, and a wider one only adds kickback
xtail tail en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* 8 um2 a device; the offset bench reads 1.95 mV sigma on the vin path and 2.5 mV on the residue path at tt
xinrp drp inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xinrn drn inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xinvp dvp vinp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xinvn dvn vinn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
* cascodes select the pair, because a series switch at mid-rail reaches hundreds of kohm at ss and -40 C
xcasrp xn cr drp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xcasrn xp cr drn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xcasvp xn cv dvp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xcasvn xp cv dvn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* latch at l=0.3 refers about 0.6 mV sigma to the input
xlnn ln lp xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlnp lp ln xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlpn ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlpp lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xrsln ln en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xrslp lp en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xrsxn xn en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xrsxp xp en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* buffers keep the latch load the same whatever the held state
xbnp lnb ln vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xbnn lnb ln vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xbpp lpb lp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xbpn lpb lp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* nor sr latch, power-down forces outp low and outn high
xsp1 sps lnb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsp2 outn outp sps vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsn1 outn lnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xsn2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xsp3 sps1 lpb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xsp4 sps2 pd sps1 vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xsp5 outp outn sps2 vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xsn3 outp lpb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xsn4 outp pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xsn5 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* estimated wire loads
cwinp inp vss 3f
cwinn inn vss 3f
cwvinp vinp vss 3f
cwvinn vinn vss 3f
cwtail tail vss 3f
cwxn xn vss 2f
cwxp xp vss 2f
cwln ln vss 2f
cwlp lp vss 2f
cwen en vss 3f
cwoutp outp vss 5f
cwoutn outn vss 5f

.ends comparator
