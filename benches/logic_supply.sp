supply current of the synthesized logic, converting and powered down
* seq, correct and recon as kit cells on the switched rail behind the logic header, isolate on vdd
* one conversion in cycles 3 to 16, its reconstruction in the tail, then sleep
.include $ROOT/build/netlist/logic.spice

* kit flip-flops hold about 2 fC on their internal nodes, below the default charge tolerance
.option chgtol=1e-15

.param period=714.28n

* supply, and a separate one for the always-on drivers, which the converter deck already counts
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vhalf half 0 {vdd/2}

* header and rail as in the converter
xheader vddl sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
xdecap 0 vddl 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1

* sources with 1 ns edges through 100 ohm
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {period/2 - 1n} {period})
rclk clk_src clk_in 100
vsleep sleep_src 0 pwl(0 0 21u 0 21.001u {vdd})
rsleep sleep_src sleep_in 100
vrst rst_src 0 pwl(0 0 {2*period + 20n} 0 {2*period + 21n} {vdd})
rrst rst_src rst_in 100
vstart start_src 0 pwl(0 {vdd} 1.9u {vdd} 1.901u 0)
rstart start_src start_in 100
vpd pd_src 0 pwl(0 0 12.15u 0 12.151u {vdd})
rpd pd_src pd_in 100
* decisions 1, 1, 0 in turn, applied 30 ns after each rising edge
vdec dec_src 0 pulse(0 {vdd} {3*period + 30n} 1n 1n {2*period - 1n} {3*period})
rdec dec_src dec_in 100

* always-on drivers as in clkgen: the logic clock stops while sleep is high
xdclkb clk_in 0 0 vdrive vdrive clkb sky130_fd_sc_hd__inv_1
xdsleep sleep_in 0 0 vdrive vdrive sleep sky130_fd_sc_hd__buf_2
xdclk clkb sleep 0 0 vdrive vdrive lclk sky130_fd_sc_hd__nor2_2
xdrst rst_in 0 0 vdrive vdrive lrst_b sky130_fd_sc_hd__inv_1
xdrstb lrst_b 0 0 vdrive vdrive lrst_n sky130_fd_sc_hd__inv_1
xdstart start_in pd_in 0 0 vdrive vdrive lstart_b sky130_fd_sc_hd__nor2_1
xdstartb lstart_b 0 0 vdrive vdrive lstart sky130_fd_sc_hd__inv_1
xdhalt pd_in 0 0 vdrive vdrive lhalt_b sky130_fd_sc_hd__inv_1
xdhaltb lhalt_b 0 0 vdrive vdrive lhalt sky130_fd_sc_hd__inv_1
xddec dec_in 0 0 vdrive vdrive dec_b sky130_fd_sc_hd__inv_1
xddecb dec_b 0 0 vdrive vdrive dec sky130_fd_sc_hd__inv_1

* the synthesized logic, radix words at 1.95 (unsigned 2.14, 0x7ccd) tied to the pins
xlogic lclk lrst_n lhalt sleep lstart dec
+ 0 vdrive vdrive vdrive vdrive vdrive 0 0 vdrive vdrive 0 0 vdrive vdrive 0 vdrive
+ 0 vdrive vdrive vdrive vdrive vdrive 0 0 vdrive vdrive 0 0 vdrive vdrive 0 vdrive
+ samp_in amp_a amp_b sel busy raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vddl vdd 0 adc_logic_cells

* loads of clkgen's mode latches and the outputs' wiring
cl_samp_in samp_in 0 5f
cl_amp_a amp_a 0 5f
cl_amp_b amp_b 0 5f
cl_sel sel 0 5f
cl_busy busy 0 5f
cl_valid valid 0 5f

.control
save i(vdd) v(half) v(busy) v(valid) v(vddl) v(lclk)
tran 1n 30u 0 20n
rusage time
meas tran idd_conversion avg i(vdd) from=2.1428u to=12.1428u
meas tran idd_tail avg i(vdd) from=12.1428u to=22.1428u
meas tran t_valid when v(valid)=v(half) rise=1
meas tran t_busy when v(busy)=v(half) fall=1 td=12.2u
meas tran idd_pd_early avg i(vdd) from=27u to=28.5u
meas tran idd_pd avg i(vdd) from=28.5u to=30u
meas tran vddl_pd avg v(vddl) from=28.5u to=30u
let logic_active_ua = -1e6 * (idd_conversion + idd_tail)
let logic_pd_ua = -1e6 * idd_pd
let logic_pd_early_ua = -1e6 * idd_pd_early
let valid_us = 1e6 * t_valid
let busy_low_us = 1e6 * t_busy
print logic_active_ua logic_pd_ua logic_pd_early_ua valid_us busy_low_us vddl_pd
.endc
.end
