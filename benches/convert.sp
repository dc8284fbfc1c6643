whole converter on dc levels
* two back-to-back conversions, of level_1 then level_2 (volts, differential); the second level is applied
* in cycle 6 of the first conversion; the convert command runs this deck once for each pair of levels
.include ../spice/adc.spice
.param level_1=-0.09609375 level_2=0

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
vinp vinp_src 0 pwl(0 {vcm + level_1 / 2} 6.4285u {vcm + level_1 / 2} 6.4295u {vcm + level_2 / 2})
rinp vinp_src vinp 200
vinn vinn_src 0 pwl(0 {vcm - level_1 / 2} 6.4285u {vcm - level_1 / 2} 6.4295u {vcm - level_2 / 2})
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

.control
save xadc.resp xadc.resn
tran 1n 21.2u 0 20n
rusage time
.endc
.end
