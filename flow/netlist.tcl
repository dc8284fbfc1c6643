yosys -import

set top $::env(NETLIST_TOP)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# the lpflow cells have their own supply pins and the probe cells are for debug
set avoid {}
foreach cell {lpflow_* probe_p_8 probec_p_8} {
    lappend avoid -dont_use sky130_fd_sc_hd__$cell
}

read_liberty -lib $liberty
read_slang --keep-hierarchy --top $top {*}$::env(NETLIST_SOURCES)

# the always-on modules stay apart, so their cells can sit on their own rail
hierarchy -top $top
foreach module $::env(NETLIST_ALWAYS_ON) {
    setattr -mod -set keep_hierarchy 1 "$module\$*"
}
synth -top $top -flatten
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

# every constant from a tie cell and every port-to-port alias through a buffer
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $::env(NETLIST_OUT)
