# kowhai-radix

kowhai-radix is a 10-bit, 100 kS/s cyclic (algorithmic) ADC for the SKY130 process, for the readout channel of a
duty-cycled sensor chip. One fully differential multiplying stage resolves one bit per cycle of a 1.4 MHz clock
with a nominal residue gain of 1.95. Two identical 19:20 banks of MIM capacitors take turns: while one amplifies
the residue, the other samples it. Twelve decisions are corrected for the non-monotonic transitions of a
sub-radix converter, reconstructed with the measured gains of the two banks (the equal-radix technique), and
requantized to 10 bits. The converter wakes, converts and powers down between frames.

```
            vrefp vrefn vcm                         radix words
               |    |    |                                |
 vinp ---+-----+----+----+-----------------+       +-------------+
 vinn ---|  mdac: bank A 19:20, bank B 19:20|  res  |  logic (SV) |-- raw[11:0], valid, busy
    |    |  TG switches, SC CMFB, OTA       |--+    |  seq        |
    |    +--------+-----------+-------------+  |    +------^------+
    |             | ibias     | switch controls|           | mode, busy    | applied decision, reset
    |        +----+---+  +----+-----+   +------+------+    |               |
    |        |  bias  |  |  clkgen  |<--| comparator  |    +---------------+
    |        +--------+  +----+-----+   +-------------+    logic rail behind a high-Vt header
    +---------------------------------->  (vin pair)
                 pd          clk, pd, start, rst_n
```

Every analog block is a hand-written SPICE subcircuit of SKY130 devices, and the multiplying stage is also
drawn in Magic from the kit's device generators by a short Tcl script.

![The drawn multiplying stage: bank A's array and switches, the amplifier with its reset and common-mode feedback, bank B's switches and array, under the wiring channel](doc/mdac_layout.png) The switches are low-Vt transmission
gates sized by role, and the bias is a weak-inversion beta multiplier on an n-diffusion resistor, whose current
stays within 20 % of 10 uA over the supply, temperature and process range. The logic (sequencer, correction,
reconstruction and output isolation) is synthesisable SystemVerilog, placed and routed by the kit's stock
OpenROAD flow. In the whole-converter simulations the sequencer runs in Icarus through ngspice's d_cosim,
bridged into kit standard cells on the switched logic rail. A real-number SystemVerilog model of the stage and
comparator, around the same RTL, takes its parameters from block simulations at each corner and carries the
records too long for transistors (radix estimation, linearity, SNDR).

The datasheet is `doc/datasheet.rst`.

## Results

The table is written by `doc/results.py` from the `values.csv` of a whole `signoff run` of
`signoff/kowhai_radix.toml` and of `signoff/mdac.toml`, and names that run. The multiplying stage is drawn
(`layout/`, `doc/layout.rst`), and every bench that holds it simulates its extracted netlist (Magic, C only).
The other blocks are still the hand-written schematics, so the netlist column says which is which. The model
rows come from the real-number model fed by block simulations of the same run. A row without a figure, or not
met, is listed in `signoff/pending` with its reason. The corners, the crossings and the CPU time of each bench
are in `doc/verification.rst`.

<!-- results table: written by doc/results.py from a signoff run; do not edit by hand -->

Run: signoff run of signoff/kowhai_radix.toml and signoff/mdac.toml from a clean clone by .ci/run (commit 98a9daf), 2026-12-24, 8 cores, 44 minutes of wall time and 279 CPU-minutes for the whole of .ci/run, SIGNOFF PASS and SIGNOFF PASS.

| Row | Limit | Worst figure | Corner | Netlist | Status |
|---|---|---|---|---|---|
| gain_a | 1.9 to 1.96 | 1.94965 | ss_1v62_m40C | mdac extracted, other blocks schematic | met |
| gain_b | 1.9 to 1.96 | 1.94819 | ss_1v62_m40C | mdac extracted, other blocks schematic | met |
| gain_a_mismatch | 1.9 to 1.96, 16 samples, every one | 1.95035 | ss_1v62_m40C sample 14 | mdac extracted, other blocks schematic | met |
| gain_b_mismatch | 1.9 to 1.96, 16 samples, every one | 1.94886 | ss_1v62_m40C sample 5 | mdac extracted, other blocks schematic | met |
| settling | at most 0.8 mV | 0.0426 mV | ss_1v62_m40C | mdac extracted, other blocks schematic | met |
| phase_margin | at least 60 deg | 89.1668 deg | ss_1v62_m40C | mdac extracted, other blocks schematic | met |
| phase_margin_cm | at least 60 deg | 91.7778 deg | ff_1v98_85C | mdac extracted, other blocks schematic | met |
| comparator_offset | -15 to 15 mV, 30 samples (3sigma) | 9.04403 mV | ff_1v98_85C, 3sigma of 30 samples | schematic | met |
| startup | at most 5 us | 0.345 us | ff_1v98_85C | schematic | met |
| wake | at most 2 LSB | 0 LSB | tt_1v80_27C | mdac extracted, other blocks schematic | met |
| idd_active | at most 360 uA | 114.374 uA | tt_1v80_27C | mdac extracted, other blocks schematic | met |
| idd_powerdown | at most 1 uA | 0.122533 uA | ff_1v98_85C | mdac extracted, other blocks schematic | met |
| convert_typical | at most 3 LSB | 1 LSB | tt_1v80_27C | mdac extracted, other blocks schematic | met |
| convert | at most 3 LSB | 1 LSB | tt_1v80_27C | mdac extracted, other blocks schematic | met |
| model_agreement | at most 2 LSB | 1 LSB | tt_1v80_27C | model against transistors, mdac extracted, other blocks schematic | met |
| sndr | at least 56 dB | 60.172 dB | ss_1v62_m40C | model, its parameters from mdac extracted, other blocks schematic | met |
| monotonic | at most 0 | 0 | ss_1v62_m40C | model, its parameters from mdac extracted, other blocks schematic | met |
| sndr_stretch | at least 59 dB, stretch | 60.172 dB | ss_1v62_m40C | model, its parameters from mdac extracted, other blocks schematic | met |
| dnl_stretch | at most 0.35 LSB, stretch | 0.8465 LSB | ss_1v62_m40C | model, its parameters from mdac extracted, other blocks schematic | unmet, stretch |
| logic_bench | at most 0 | 0 | tt_1v80_27C | RTL and model in Icarus | met |
| logic_reset | at most 0 | 0 | tt_1v80_27C | RTL and model in Icarus | met |
| flow_violations | at most 0 | 0 | tt_1v80_27C | routed logic, stock flow | met |
| flow_setup | at least 0 ns | 227.231 ns | tt_1v80_27C | routed logic, stock flow | met |
| flow_hold | at least 0 ns | 0.0964 ns | tt_1v80_27C | routed logic, stock flow | met |
| tracking_thd_error (own row) | at most 1 dB | 0.106 dB | ss_1v62_m40C | model, its parameters from mdac extracted, other blocks schematic | met |
| comparator_residue_sigma (own row) | at most 3.3 mV, 30 samples (sigma) | 2.46697 mV | ss_1v62_m40C, sigma of 30 samples | schematic | met |
| comparator_vin_sigma (own row) | at most 3.3 mV, 30 samples (sigma) | 2.02974 mV | ff_1v98_85C, sigma of 30 samples | schematic | met |
| ota_offset_a_sigma (own row) | at most 1.5 mV, 16 samples (sigma) | 1.11948 mV | ff_1v98_85C, sigma of 16 samples | mdac extracted, other blocks schematic | met |
| ota_offset_b_sigma (own row) | at most 1.5 mV, 16 samples (sigma) | 1.16221 mV | ff_1v98_85C, sigma of 16 samples | mdac extracted, other blocks schematic | met |
| input_tracking_thd (own row) | at most -70 dB | -74.85 dB | ss_1v62_m40C | mdac extracted, other blocks schematic | met |
| phase_margin, mdac alone | at least 60 deg | 89.1668 deg | ss_1v62_m40C | extracted | met |

<!-- end of results table -->

## Using the converter

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | input, 0.8 V common mode, +-0.8 V differential full scale |
| vrefp, vrefn, vcm | in | references 1.2 V and 0.4 V, common mode 0.8 V |
| clk | in | 1.4 MHz, 14 cycles a conversion |
| start | in | sampled at the falling clock edge; held high, conversions run back to back |
| pd | in | power-down, high-active |
| rst_n | in | power-on reset of the always-on flip-flops, low-active |
| ga[15:0], gb[15:0] | in | radix words of bank A and bank B, unsigned 2.14, read at every wake |
| code[9:0], valid | out | 10-bit code of the word before and its one-cycle strobe, held at 0 while the logic rail is off |
| raw[11:0] | out | the last raw word, d1 in bit 11 |
| vdd, vss | supply | 1.62 to 1.98 V |

A conversion starts at the rising clock edge that follows a falling edge with start high. Cycle 0 samples the
input on bank A while the comparator takes the first decision from the input itself. Cycles 1 to 11 amplify
the residue, bank A in odd and bank B in even cycles, and the twelfth decision comes at the start of cycle 12.
Cycles 12 and 13 clear both banks. The raw word is ready at the falling edge of cycle 12.

While pd is high the bias, OTA and comparator are off and every switch is open except the clamps of the bank
plates, the OTA reset and the CMFB. The logic rail stays on until busy falls, 13 cycles after the last word,
so the clock must keep running until then. pd raised in the middle of a conversion drops that conversion.
After pd falls, the logic leaves reset at the second rising clock edge and the CMFB preset ends at the third. A
conversion may start 5 us after pd falls.

The logic takes two radix words, one for each bank, as unsigned 2.14 numbers, and weighs each decision by the
product of the words of the amplify steps that follow it. The words to load are the exact words of each bank's
measured gain g and DAC step k, g_A k_B / k_A and g_B k_A / k_B (`kowhai.exact_words`), which make this Horner
form exact for any pair of banks; with k = g - 1 they are ga(gb - 1)/(ga - 1) and gb(ga - 1)/(gb - 1), and the
format holds them for every pair of gains from 1.90 to 1.96 (up to 2.027). Loading the gains themselves (the
product form) leaves non-monotonic codes within the offset budget unless the banks match within 0.001.

The SNDR figures assume a 200 Ohm source on each input, which charges about 2.5 pF a pin while bank A tracks
(the tracking bench at ss_1v62_m40C); the datasheet gives the test tones and the measured input capacitance.

## Building and testing

The project needs `signoff`, the sign-off command installed on this machine. Its last line SIGNOFF PASS alone
means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. It also needs
ngspice 45 with d_cosim and Icarus Verilog 13, Verilator for lint, Python 3.11 with NumPy and pytest (Matplotlib for the model plots), and the
SKY130 PDK under `$PDK_ROOT`, Magic for the layout, and KLayout's Python module (`$PYTHON_EXE`) for the layout
picture.

| Command | What it does |
|---|---|
| `make convert` | the whole converter on six DC levels at the typical corner, with its table of level, raw word, code and error |
| `make test` | the logic bench, then the Python tests of the measurement package, the model and the bench generators |
| `make logic` | the self-checking logic bench and the Icarus reset test (`benches/logic.py`, `doc/logic.rst`) |
| `make lint`, `make synth` | Verilator lint of the RTL, and yosys synthesis to kit cells that fails on a latch |
| `make logic-cases` | rewrites the logic bench's expected values in tests/cases/ from the kowhai package |
| `make sim BENCH=gain CORNER=ss_1v62_m40C` | one bench at one corner |
| `make crossings` | the shortest bench of each block at the five crossing corners, outside CI |
| `make edges` | clkgen's break-before-make margins at tt, ss and ff, which no row holds |
| `make forced` | applied and recorded decisions with the residue 1 nV from the comparator threshold at ss |
| `make model-plots` | the model bench at ss, then `doc/model_linearity.png` and `doc/model_spectrum.png` |
| `make decks` | the gain and settle decks, from `benches/schedule.py` |
| `make gates` | the logic's gate-level netlist (yosys, kit cells) and its SPICE subcircuits in build/netlist |
| `make supply-logic` | the supply figures with that netlist simulated beside the converter; outside CI, and it has not finished here (signoff/pending) |
| `make flow` | the stock OpenROAD flow on the logic in build/flow, with slack at the slow and fast libraries (`doc/flow.rst`) |
| `make layout` | the multiplying stage's GDS in build/gds, from `layout/mdac.tcl` |
| `make layout-png` | `doc/mdac_layout.png` from that GDS |
| `bash .ci/run` | everything CI runs: build, tests, and `signoff run` of every configuration |

`make convert` ends with make's error status when a row of the convert bench misses its limit or has no figure.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: bias, ota, cmfb, tgate, capbank (generated by capbank.py), mdac, comparator, clkgen, logic, adc |
| rtl/ | the conversion logic in SystemVerilog: sequencer, correction, reconstruction, output isolation and their top |
| model/ | the real-number SystemVerilog model of the stage, comparator and decision latch, around the RTL |
| flow/ | the logic's OpenROAD flow settings and script, and the netlist scripts for the logic's supply deck |
| layout/ | the Magic Tcl scripts that draw the multiplying stage |
| benches/ | ngspice decks, the generator of the block decks, the convert and wake command benches, the d_cosim wrapper, the crossing corners |
| kowhai/ | Python measurement code: reconstruction, correction, radix estimation, linearity scans |
| tests/ | pytest tests, their cases, and the planted faults |
| signoff/ | the signoff configuration, the locked limits and the list of open items |
| doc/ | design review, design failures, verification, switches, layout, and the generators of their tables and pictures |
