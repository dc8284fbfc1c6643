conversion started 5 us after power-down release
* every node starts at 0 V in power-down; pd falls at 0.72 us and start rises at 5.2 us, so cycle 0 begins at
* 5.714 us, 4.99 us after release; the same level is converted once more, 15 us after wake, as the reference
.include ../spice/adc.spice
.param level=0.45078125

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

* input at a code centre through the source resistance
vinp vinp_src 0 {vcm + level / 2}
rinp vinp_src vinp 200
vinn vinn_src 0 {vcm - level / 2}
rinn vinn_src vinn 200

* clock, power-on reset, power-down and start with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 356.14n 714.28n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_src rst_n 100
vpd pd_src 0 pwl(0 {vdd} 0.72u {vdd} 0.721u 0)
rpd pd_src pd 100
vstart start_src 0 pwl(0 0 5.2u 0 5.201u {vdd})
rstart start_src start 100

xadc vinp vinn vrefp vrefn vcm clk pd start rst_n vdd 0 adc

.control
save xadc.resp xadc.resn
tran 1n 24.75u 0 20n uic
rusage time
.endc
.end
