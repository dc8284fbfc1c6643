whole converter on dc levels
* eight back-to-back conversions; each level is applied in cycle 6 of the conversion before its own
* levels in volts, differential: -0.76796875 -0.56484375 -0.33046875 -0.09609375 0 0.13828125 0.45078125 0.76328125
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

* input levels through the source resistance
vinp vinp_src 0 pwl
+ 0 {vcm-0.38398437}
+ 6.4285u {vcm-0.38398437} 6.4295u {vcm-0.28242187}
+ 16.4284u {vcm-0.28242187} 16.4294u {vcm-0.16523437}
+ 26.4284u {vcm-0.16523437} 26.4294u {vcm-0.04804688}
+ 36.4283u {vcm-0.04804688} 36.4293u {vcm+0.00000000}
+ 46.4282u {vcm+0.00000000} 46.4292u {vcm+0.06914062}
+ 56.4281u {vcm+0.06914062} 56.4291u {vcm+0.22539063}
+ 66.4280u {vcm+0.22539063} 66.4290u {vcm+0.38164063}
rinp vinp_src vinp 200
vinn vinn_src 0 pwl
+ 0 {vcm+0.38398437}
+ 6.4285u {vcm+0.38398437} 6.4295u {vcm+0.28242187}
+ 16.4284u {vcm+0.28242187} 16.4294u {vcm+0.16523437}
+ 26.4284u {vcm+0.16523437} 26.4294u {vcm+0.04804688}
+ 36.4283u {vcm+0.04804688} 36.4293u {vcm+0.00000000}
+ 46.4282u {vcm+0.00000000} 46.4292u {vcm-0.06914062}
+ 56.4281u {vcm-0.06914062} 56.4291u {vcm-0.22539063}
+ 66.4280u {vcm-0.22539063} 66.4290u {vcm-0.38164063}
rinn vinn_src vinn 200

* clock, reset and start with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 356.14n 714.28n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_src rst_n 100
vpd pd 0 0
vstart start_src 0 {vdd}
rstart start_src start 100

xadc vinp vinn vrefp vrefn vcm clk pd start rst_n vdd 0 adc

.tran 1n 81.2u 0 5n
.control
save xadc.resp xadc.resn
run
.endc
.end
