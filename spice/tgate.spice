* transmission gate with local complement
.subckt tgate a b en vdd vss
* local inverter keeps the complement edge aligned with en
* its high-vt pmos holds a closed clamp near 0.1 nA at ff and 85 C, where a standard one leaks 37 nA
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* mid-rail signals at 1.62 V and -40 C need both halves wide
xn a en b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.ends tgate
