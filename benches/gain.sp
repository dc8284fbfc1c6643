residue gain and offset of each bank
* one conversion of vin = 0.467 V with the decisions the comparator would take (+ + - -),
* residues read at the end of cycles 1 to 4; y = r - d*vref = g*(r' - d*vref) + offset for each bank
.include ../spice/adc.spice

* supply and references
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 10
crp vrefp 0 1n
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 10
crn vrefn 0 1n
vcmr vcm_src 0 {vcm}
rcm vcm_src vcm 10
ccm vcm 0 1n

* input: 0.467 V differential through the source resistance
vinp vinp_src 0 {vcm + 0.2335}
rinp vinp_src vinp 200
vinn vinn_src 0 {vcm - 0.2335}
rinn vinn_src vinn 200

* clock, reset and control with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 356.14n 714.28n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_src rst_n 100
vpd pd 0 0
vstart start_src 0 {vdd}
rstart start_src start 100

* forced decisions: high at the edges of cycles 1 and 2, low at cycles 3 and 4
vdec dec_src 0 pwl(0 0 2.5u 0 2.501u {vdd} 4.0u {vdd} 4.001u 0)
rdec dec_src cmpp 1k
vdecn decn_src 0 {vdd}
rdecn decn_src cmpn 1k

* the converter without its comparator decisions
xbias ibias pd vdd 0 bias
xmdac vinp vinn vrefp vrefn vcm resp resn resp resn ibias pd
+ a_top a_amp a_in a_sout a_fout a_dacp a_dacn a_clr
+ b_top b_amp b_sout b_fout b_dacp b_dacn b_clr
+ ota_rst phi1 phi2 vdd 0 mdac
xload resp resn vinp vinn cmp_sel cmp_clk loadp loadn pd vdd 0 comparator
xclkgen clk pd rst_n start cmpp cmpn samp_in amp_a amp_b sel busy
+ a_top a_amp a_in a_sout a_fout a_dacp a_dacn a_clr
+ b_top b_amp b_sout b_fout b_dacp b_dacn b_clr
+ ota_rst phi1 phi2 cmp_clk cmp_sel lclk lrst_n lstart lhalt dec sleep vdd vddl 0 clkgen
xheader vddl sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
xlogic lclk lrst_n lstart lhalt dec samp_in amp_a amp_b sel busy vddl 0 logic


* cycle c ends at (4 + c) periods

.control
tran 1n 5.72u 0 5n
meas tran r1p find v(resp) at=3.5663u
meas tran r1n find v(resn) at=3.5663u
meas tran r2p find v(resp) at=4.2806u
meas tran r2n find v(resn) at=4.2806u
meas tran r3p find v(resp) at=4.9949u
meas tran r3n find v(resn) at=4.9949u
meas tran r4p find v(resp) at=5.7092u
meas tran r4n find v(resn) at=5.7092u
meas tran vrefp_end find v(vrefp) at=5.7092u
meas tran vrefn_end find v(vrefn) at=5.7092u
meas tran d1 find v(dec) at=3.2u
meas tran d2 find v(dec) at=3.9u
meas tran d3 find v(dec) at=4.65u
meas tran d4 find v(dec) at=5.35u
let r0 = 0.467
let r1 = r1p - r1n
let r2 = r2p - r2n
let r3 = r3p - r3n
let r4 = r4p - r4n
let vref = vrefp_end - vrefn_end
let x_a1 = r0 - vref
let y_a1 = r1 - vref
let x_a3 = r2 + vref
let y_a3 = r3 + vref
let x_b2 = r1 - vref
let y_b2 = r2 - vref
let x_b4 = r3 + vref
let y_b4 = r4 + vref
let gain_a = (y_a3 - y_a1) / (x_a3 - x_a1)
let gain_b = (y_b4 - y_b2) / (x_b4 - x_b2)
let offset_a_mv = 1000 * (y_a1 - gain_a * x_a1)
let offset_b_mv = 1000 * (y_b2 - gain_b * x_b2)
let gain_diff = gain_a - gain_b
let decisions = (d1 gt 0.8) * 8 + (d2 gt 0.8) * 4 + (d3 gt 0.8) * 2 + (d4 gt 0.8)
print r1 r2 r3 r4
print gain_a gain_b gain_diff offset_a_mv offset_b_mv decisions
.endc
.end
