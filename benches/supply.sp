supply current, converting and powered down
* one conversion in cycles 3 to 16, pd raised after it; the logic rail stays on until busy falls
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
vinp vinp_src 0 {vcm + 0.06914062}
rinp vinp_src vinp 200
vinn vinn_src 0 {vcm - 0.06914062}
rinn vinn_src vinn 200

* clock, reset, start and power-down with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 356.14n 714.28n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_src rst_n 100
vstart start_src 0 pwl(0 {vdd} 1.9u {vdd} 1.901u 0)
rstart start_src start 100
vpd pd_src 0 pwl(0 0 12.15u 0 12.151u {vdd})
rpd pd_src pd 100

xadc vinp vinn vrefp vrefn vcm clk pd start rst_n vdd 0 adc


* cycles 0 to 13 of the conversion

.control
save i(vdd) xadc.sleep
tran 1n 25u 0 20n
rusage time
meas tran idd_active avg i(vdd) from=2.1428u to=12.1428u
meas tran t_sleep when v(xadc.sleep)=0.8 rise=1
* powered down: clock periods 31 to 34 (22.14268 to 24.9998 us), four whole periods of the running clock,
* so each holds the always-on cells' charge of one rising and one falling edge; the rail goes off near 20.4 us
meas tran idd_pd avg i(vdd) from=22.14268u to=24.9998u
let idd_active_ua = -1e6 * idd_active
let rail_off_us = 1e6 * (t_sleep - 12.15e-6)
print idd_active_ua rail_off_us
* the window must start a whole period after the rail is off; otherwise no figure is printed and the row fails
if t_sleep < 21.4284e-6
  let idd_pd_ua = -1e6 * idd_pd
  print idd_pd_ua
else
  echo "logic rail still on 1 period before the power-down window: no idd_pd_ua"
end
.endc
.end
