bias start-up from a supply ramp and from power-down release

.include $ROOT/spice/ota.spice

* trapezoidal integration leaves a numerical ring on the sensed current after the pd edge, so gear is used
.option method=gear

* supply ramp from 1 us to 11 us, pd asserted at 22 us and released at 27 us
vsup vdd 0 pwl(0 0 1u 0 11u {vdd})
vpdin pdin 0 pwl(0 0 1u 0 11u {vdd} 22u {vdd} 22.002u 0 27u 0 27.002u {vdd})
xpd pdin 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* bias under test, loaded by the ota it feeds
xbias ibx pd vdd 0 bias
vsense ib ibx 0
vtop top0 0 {vrefp}
rtop top0 top 1k
xota top top outp outn cmref cmref ib pd vdd 0 ota

.control
save i(vsense) v(pd)
tran 5n 38u
rusage time
linearize i(vsense)
meas tran ib_supply find i(vsense) at=21.5u
meas tran ib_pd find i(vsense) at=37.5u
let ib = i(vsense)

* last time outside 2 % of the final current or outside 8 to 12 uA, after each event
* a bias that never reaches 8 to 12 uA reads the whole window, about 11 us
let out_band = (ib lt 8e-6) + (ib gt 12e-6)
let out_supply = ((abs(ib - ib_supply) gt 0.02*ib_supply) + out_band) * (time le 21.9e-6)
let late_supply = vecmax(time*(out_supply gt 0)) - 11e-6
let from_supply_us = 1e6*abs(late_supply*(late_supply gt 0))
let out_pd = ((abs(ib - ib_pd) gt 0.02*ib_pd) + out_band) * (time ge 27e-6)
let late_pd = vecmax(time*(out_pd gt 0)) - 27e-6
let from_pd_us = 1e6*abs(late_pd*(late_pd gt 0))
let time_us = (from_supply_us + from_pd_us + abs(from_supply_us - from_pd_us))/2
let ibias_ua = 1e6*ib_supply
let ibias_pd_ua = 1e6*ib_pd
print time_us from_supply_us from_pd_us ibias_ua ibias_pd_ua
.endc

.end
