conversion started 5 us after power-down release
* every node starts at 0 V in power-down; pd falls at 1 us and start rises at 6 us, then the same level is
* converted once more, 15 us after wake, and that word is taken as settled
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

* input at a code centre through the source resistance
vinp vinp_src 0 {vcm + 0.22539063}
rinp vinp_src vinp 200
vinn vinn_src 0 {vcm - 0.22539063}
rinn vinn_src vinn 200

* clock, power-on reset, power-down and start with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 356.14n 714.28n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_src rst_n 100
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pd_src pd 100
vstart start_src 0 pwl(0 0 6u 0 6.001u {vdd})
rstart start_src start 100

xadc vinp vinn vrefp vrefn vcm clk pd start rst_n vdd 0 adc

.control
save xadc.resp xadc.resn
tran 1n 27.5u 0 5n uic
.endc
.end
