amplify-phase settling error
* cycles 1 (bank a, from the ota reset to 0.78 V) and 2 (bank b) are held 2 us longer than a clock period;
* the error is the residue at the normal end of the window less the residue at the end of the long cycle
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

* input: 0.01 V differential, taken with d1 = -1 so that the first residue is near full scale
vinp vinp_src 0 {vcm + 0.005}
rinp vinp_src vinp 200
vinn vinn_src 0 {vcm - 0.005}
rinn vinn_src vinn 200

* clock with two long low phases, reset and start
vclk clk_src 0 pwl
+ 0 0 1.00n {vdd} 357.14n {vdd} 358.14n 0
+ 714.28n 0 715.28n {vdd} 1071.42n {vdd} 1072.42n 0
+ 1428.56n 0 1429.56n {vdd} 1785.70n {vdd} 1786.70n 0
+ 2142.84n 0 2143.84n {vdd} 2499.98n {vdd} 2500.98n 0
+ 2857.12n 0 2858.12n {vdd} 3214.26n {vdd} 3215.26n 0
+ 4857.12n 0 4858.12n {vdd} 5214.26n {vdd} 5215.26n 0
+ 6857.12n 0 6858.12n {vdd}
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_src rst_n 100
vpd pd 0 0
vstart start_src 0 {vdd}
rstart start_src start 100

* forced decisions: d1 = -1, d2 = +1
vdec dec_src 0 pwl(0 0 3.5u 0 3.501u {vdd})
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

.control
tran 1n 6.9u 0 5n
meas tran window_a_p find v(resp) at=3.5694u
meas tran window_a_n find v(resn) at=3.5694u
meas tran settled_a_p find v(resp) at=4.8551u
meas tran settled_a_n find v(resn) at=4.8551u
meas tran window_b_p find v(resp) at=5.5694u
meas tran window_b_n find v(resn) at=5.5694u
meas tran settled_b_p find v(resp) at=6.8551u
meas tran settled_b_n find v(resn) at=6.8551u
let error_a_mv = 1000 * abs(window_a_p - window_a_n - settled_a_p + settled_a_n)
let error_b_mv = 1000 * abs(window_b_p - window_b_n - settled_b_p + settled_b_n)
let error_mv = (error_a_mv gt error_b_mv) * error_a_mv + (error_a_mv le error_b_mv) * error_b_mv
print error_a_mv error_b_mv error_mv
.endc
.end
