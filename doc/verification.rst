Verification
============

Every transistor row of the specification is judged by ``signoff run signoff/kowhai_radix.toml`` at three
corners (tt_1v80_27C, ss_1v62_m40C with high resistors and capacitors, ff_1v98_85C with low ones), with fixed
mismatch seeds where a row has samples. Every bench that holds the multiplying stage simulates its extracted
netlist (Magic, C only), and the other blocks are their schematics with the estimated wire loads below. The
offset and start-up figures at the crossings are from schematic netlists, and the loop and edge figures there
from the extracted stage. ``signoff run signoff/mdac.toml`` judges the drawn stage alone: DRC, LVS, extraction,
and the loop deck's phase margin.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - What it measures
   * - ``gain``
     - bias, mdac and its comparator load; switch controls from sources through kit buffers in clkgen's edge
       order (``benches/schedule.py``)
     - Each bank's residue gain G from steps of one decision, its DAC coefficient K and offset from a step of
       the other, every sampled plate within 0.15 V of 0.8 V a side.
   * - ``track``
     - bias and mdac, bank A held in its input sample phase through kit inverters, pins fed through 200 Ohm
     - THD of bank A's tracked input against the source for a 0.78 V differential sine at 46.997 kHz, the
       first-order lag tau(v) of each side at 0.4 to 1.2 V, and the pin capacitance (``doc/switches.rst``).
   * - ``settle``
     - as ``gain``, each amplify window held one period longer
     - The sampling bank's held charge at its normal top-plate opening against the end of the long window, for
       residues of 0.05 to 0.78 V.
   * - ``loop``
     - bias, mdac in amplify with each bank, comparator load, Tian probes (also the row of
       ``signoff/mdac.toml``, where bias and comparator stay schematic loads)
     - Phase margin of the differential and common-mode loops at mid-scale and at +-0.8 V differential, with
       the CMFB in each phase (phi1 alone, and phi2 with the refresh capacitors across the sense capacitors).
   * - ``offset``
     - comparator, residue and input paths, servo search
     - The worse path's threshold in every sample, and the decision time at 1 mV.
   * - ``startup``
     - bias loaded by the OTA
     - Time to settle after a supply ramp and after pd release; ibias must end within 8 to 12 uA.
   * - ``convert``
     - whole converter, logic in Icarus through d_cosim; the ``gain``, ``settle`` and ``offset`` decks; the
       model
     - Codes of six DC levels against ideal codes, with that corner's measured bank gains, and the model's codes
       on the same levels with that corner's parameters.
   * - ``wake``
     - whole converter from a powered-down state with every node at 0 V, and the ``gain`` deck
     - A conversion starting 4.99 us after pd release against a second one of the same level.
   * - ``supply``
     - whole converter, logic in Icarus
     - Supply current converting and after power-down (the synthesized logic is not included, see
       ``doc/flow.rst``).
   * - ``model``
     - ``gain``, ``settle``, ``offset``, ``noise`` and ``track`` decks, then the real-number model with the RTL
     - Radix estimation from a ramp, then fifteen offset cases (nominal, comparator and amplifier at +-3 sigma):
       DNL and non-monotonic codes on a 40 uV ramp, SNDR of coherent sines at 24.927 and 46.997 kHz with the
       noise estimate added, and the THD of the model's sampler against the tracking deck (``doc/model.rst``).
   * - ``logic``
     - RTL and model in Icarus
     - Codes of the RTL against the bit-exact Python model over a fine ramp, random words, a late decision and
       power-down cuts, and unknown outputs after reset (``doc/logic.rst``).
   * - ``flow``
     - the logic through the stock sky130hd OpenROAD flow
     - Routing violations and the worst setup and hold slack at the slow and fast libraries with a 5 % derate
       (``doc/flow.rst``).

Wire loads
----------

The extracted stage carries its own wiring. The other blocks and the nets between them carry lumped capacitors
to ground, at 0.2 fF per micron, which is what the extraction gives for the stage's channel tracks (phi1 has
126 fF over the 623 um of the stage). The lengths assume that clkgen, the comparator and the bias stand beside
bank A's end of the stage. The stage's bank A and shared ports leave at that end and its bank B ports at the
far end, so bank B's controls run the length of the stage. Nets inside clkgen and the bias are short and carry
no estimate, and the comparator's internal nodes are its own.

.. list-table::
   :header-rows: 1

   * - Net
     - File
     - Estimate
     - Length
   * - a_top, a_amp, a_in, a_sout, a_fout, a_dacp, a_dacn, a_clr, ota_rst, phi1, phi2
     - ``spice/clkgen.spice``
     - 20 fF each
     - 100 um to bank A's end of the stage
   * - b_top, b_amp, b_sout, b_fout, b_dacp, b_dacn, b_clr
     - ``spice/clkgen.spice``
     - 144 fF each
     - 100 um to the stage and 620 um along it
   * - cmp_clk, cmp_sel
     - ``spice/clkgen.spice``
     - 10 fF each
     - 50 um to the comparator
   * - ibias
     - ``spice/bias.spice``
     - 20 fF
     - 100 um to the stage
   * - resp, resn (residue at the comparator)
     - ``spice/adc.spice``
     - 20 fF each
     - 100 um from the stage to the comparator
   * - vinp, vinn (input at the comparator)
     - ``spice/adc.spice``
     - 20 fF each
     - 100 um from the stage to the comparator
   * - cmpp, cmpn
     - ``spice/adc.spice``
     - 10 fF each
     - 50 um from the comparator to clkgen
   * - vddl (logic rail)
     - ``spice/adc.spice``
     - 1 pF
     - about 5,000 um of rail shared by the rows of the logic's 27,000 um2 of cells, 2.72 um high

The loads in clkgen and the bias reach every bench that holds those blocks. Those in ``spice/adc.spice`` reach
the whole-converter decks (``convert``, ``wake``, ``supply``) only. The block benches that drive the stage's
controls from kit cells (``gain``, ``settle``, ``loop``, ``noise``) carry no control-line load.

With the loads in place, ``signoff sim signoff/kowhai_radix.toml wake --corner tt_1v80_27C --samples 0`` at
commit 0063459 meets the wake row with an error of 0 LSB (code 800, gains 1.9490 and 1.9474) in 4.1 minutes
of ngspice analysis time. The same run of commit 89560ff, without the loads, took 4.6 minutes on the same
machine. The wake figures in the table below come from a whole signoff run with other benches beside it, so they
read higher.

CPU time
--------

.. cpu table: written by doc/cputime.py from a signoff run; do not edit by hand

Run: the clean-clone signoff run of commit 7c9f174, 2026-12-24, on 6 cores, partly beside a 2-core run, so the analysis times, which are wall times, read high. Total 162.9 minutes of ngspice analysis time. Benches without an ngspice run, not in the table: flow, logic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - Analysis minutes
   * - convert
     - ff_1v98_85C
     - 1
     - 21.6
   * - convert
     - ss_1v62_m40C
     - 1
     - 24.9
   * - convert
     - tt_1v80_27C
     - 1
     - 23.9
   * - gain
     - ff_1v98_85C
     - 17
     - 7.8
   * - gain
     - ss_1v62_m40C
     - 17
     - 8.2
   * - gain
     - tt_1v80_27C
     - 17
     - 14.9
   * - loop
     - ff_1v98_85C
     - 1
     - 1.3
   * - loop
     - ss_1v62_m40C
     - 1
     - 1.3
   * - loop
     - tt_1v80_27C
     - 1
     - 1.5
   * - model
     - ss_1v62_m40C
     - 1
     - 2.5
   * - offset
     - ff_1v98_85C
     - 30
     - 3.2
   * - offset
     - ss_1v62_m40C
     - 30
     - 2.8
   * - offset
     - tt_1v80_27C
     - 30
     - 2.8
   * - settle
     - ff_1v98_85C
     - 1
     - 0.3
   * - settle
     - ss_1v62_m40C
     - 1
     - 0.2
   * - settle
     - tt_1v80_27C
     - 1
     - 0.2
   * - startup
     - ff_1v98_85C
     - 1
     - 0.1
   * - startup
     - ss_1v62_m40C
     - 1
     - 0.1
   * - startup
     - tt_1v80_27C
     - 1
     - 0.1
   * - supply
     - ff_1v98_85C
     - 1
     - 6.1
   * - supply
     - tt_1v80_27C
     - 1
     - 7.0
   * - track
     - ff_1v98_85C
     - 1
     - 0.2
   * - track
     - ss_1v62_m40C
     - 1
     - 0.2
   * - track
     - tt_1v80_27C
     - 1
     - 0.2
   * - wake
     - ff_1v98_85C
     - 1
     - 10.2
   * - wake
     - ss_1v62_m40C
     - 1
     - 11.4
   * - wake
     - tt_1v80_27C
     - 1
     - 10.1

.. end of cpu table

ngspice's analysis time is wall time, so the table reads high whenever runs share the cores. The CPU time of
the whole of ``.ci/run`` (user and system time of every process, ``/usr/bin/time``) was measured on clean clones
beside the shared folder, with an empty HOME.

.. list-table::
   :header-rows: 1

   * - Commit
     - Cores
     - Wall time (minutes)
     - CPU time (minutes)
     - Verdicts
   * - 72317d5
     - 6 (taskset -c 2-7), beside the 2-core run
     - 34.3
     - 191
     - SIGNOFF PASS, SIGNOFF PASS
   * - 72317d5
     - 2 (taskset -c 0,1), beside the other runs
     - 98.7
     - 177
     - SIGNOFF PASS, SIGNOFF PASS
   * - 7c9f174
     - 6 (taskset -c 2-7), beside the 2-core run for its first 21 minutes
     - 29.2
     - 149
     - SIGNOFF PASS, SIGNOFF PASS
   * - 049b97e
     - 8, alone, beside a copy of the shared folder
     - 23.0
     - 142
     - SIGNOFF PASS, SIGNOFF PASS
   * - 98a9daf
     - 8, alone, beside a copy of the shared folder
     - 43.7
     - 279
     - SIGNOFF PASS, SIGNOFF PASS
   * - 269fe90
     - 8, alone, beside a copy of the shared folder
     - 49.1
     - 288
     - SIGNOFF PASS, SIGNOFF PASS

Commit 049b97e changes three Python helpers from 7c9f174 with the same figures. Commit 98a9daf changes no deck but
the supply deck's power-down window, yet each ngspice analysis time of a minute or more in its run was 1.3 to 2.9
times that of the table above (convert 60 to 66 minutes a corner against 22 to 25), with no other run of this
project beside it; eight copies of a Python loop timed right after it each took within 21 % of one copy alone, so
the cause was not found. Commit 269fe90 changes only documents after it, and its run gave the same figures. The
2-core run of 72317d5 came within 1.3 minutes of the 100 minutes that a 2-core machine allows for, and the
whole-converter decks (convert, wake, supply) take most of it.

Crossings
---------

Before the corners count as closed, each block's shortest bench runs once at the corners that the signoff
corners leave out (``make crossings``, ``benches/crossings.toml``). Every figure is recorded here, failures too.

The offset and startup figures come from single-bench ``signoff sim`` runs of ``benches/crossings.toml`` at
commit 267bf5b, on the schematic comparator and bias (the bias with its wire load). The switch on-resistances at the crossings are in
``doc/switches.rst``.

.. list-table::
   :header-rows: 1

   * - Corner
     - offset_mv, nominal
     - tdec_ns
     - startup time_us
     - ibias (uA)
   * - ss_1v62_85C
     - -0.0023
     - 1.882
     - 0.415
     - 8.834
   * - ff_1v62_85C
     - -0.0015
     - 1.359
     - 0.375
     - 10.604
   * - ff_1v98_m40C
     - -0.0033
     - 1.137
     - 0.255
     - 11.403
   * - ss_1v62_m40C_rclow
     - 0.0029
     - 1.910
     - 0.290
     - 11.362
   * - ff_1v98_85C_rchigh
     - 0.0363
     - 1.153
     - 0.380
     - 8.869

Every crossing figure meets its row. The first bias missed the 8 to 12 uA band at ff_1v62_85C
(13.44 uA), which the present bias mends.

The loop bench (``loop``) and clkgen's edge bench (``benches/edges.sp``, with the extracted stage as the switch
load and the wire loads above) ran at the crossings too, as single ``signoff sim`` runs of
``benches/crossings.toml`` at commit 267bf5b, with the doubled amplifier input pair and the larger input switch.
Every phase margin is met in both CMFB phases. At ff_1v62_85C the
edge bench once found no second decision edge, because a decision latch had been flipped by the simulator's
time step and not by the circuit (``doc/design_failures.rst``). The bench now sets ``chgtol=1e-15``, and every
margin at that corner is taken.

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_deg
     - pm_cm_deg
     - loop_gain_db
     - R8 margin (ns)
     - DAC hold (ns)
     - CMFB phase gap (ns)
   * - ss_1v62_85C
     - 96.19
     - 94.75
     - 66.39
     - 6.41
     - 8.31
     - 4.86
   * - ff_1v62_85C
     - 91.41
     - 92.61
     - 64.48
     - 3.07
     - 4.60
     - 2.67
   * - ff_1v98_m40C
     - 89.41
     - 92.07
     - 63.17
     - 1.74
     - 2.34
     - 1.67
   * - ss_1v62_m40C_rclow
     - 86.11
     - 94.50
     - 63.17
     - 4.36
     - 5.86
     - 4.14
   * - ff_1v98_85C_rchigh
     - 90.80
     - 91.97
     - 66.23
     - 3.22
     - 4.35
     - 2.37

At the three signoff corners the edge bench of ``make edges`` at commit 267bf5b (extracted stage, wire loads,
the larger input switch and its driver) gives the margins below. The earlier figures came from the schematic
stage without wire loads. The R8 margin is the time from the OTA reset opening to the amplify switches closing,
and the worst case is bank A's in every run. The sampling margins around bank A's input switch, whose driver is
now larger, are at least 7.91 ns (bbm_sample_ns) and 6.20 ns (bbm_release_ns) at ff_1v98_85C.

.. list-table::
   :header-rows: 1

   * - Corner
     - R8 margin (ns)
     - DAC hold (ns)
     - CMFB phase gap (ns)
     - Earlier R8, DAC hold, gap (ns)
   * - tt_1v80_27C
     - 3.38
     - 4.65
     - 2.75
     - 3.89, 3.79, 2.25
   * - ss_1v62_m40C
     - 5.83
     - 7.47
     - 4.84
     - 7.00, 6.56, 3.48
   * - ff_1v98_85C
     - 2.35
     - 3.52
     - 1.97
     - 3.08, 3.19, 1.61

At the crossing ff_1v98_m40C the R8 margin is 1.74 ns (2.21 ns on the unwired schematic) and the CMFB phase gap
1.67 ns (1.16 ns before), the smallest margins anywhere.

The loop gain at 1 kHz is 63.17 dB at worst over the crossings (ff_1v98_m40C and ss_1v62_m40C_rclow). At
ff_1v62_85C the same deck on the schematic stage gave 59.21 dB (``signoff sim benches/crossings.toml loop
--schematic``, commit 0063459) against 64.50 dB on the extracted stage at that commit. The cause of that
difference has not been traced.

Forced decision
---------------

``benches/forced.sp`` (``make forced``) runs clkgen, the comparator and the multiplying stage as its load through
one short conversion at ss_1v62_m40C, with both comparator input pairs held 1 nV above, below and above the
nominal thresholds of the offset bench (8.9 uV on the residue path, 1.7 uV on the input path) for the decisions of
cycles 1, 2 and 3. At each falling edge it compares the decision that the logic records (dec) with the DAC
switch that the amplifying bank holds.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Bank
     - Applied
     - Recorded
     - Comparator at the DAC deadline
   * - 1
     - A
     - 1
     - 1
     - decided (outp 1.62 V)
   * - 2
     - B
     - 1
     - 1
     - decided (outp 1.62 V)
   * - 3
     - A
     - 1
     - 1
     - decided (outp 1.62 V)

The run (``signoff sim benches/forced.toml forced --corner ss_1v62_m40C --schematic --samples 0``, commit b9cfc33,
schematic) reads no mismatch and no bank with both or neither DAC switch closed. The comparator resolved every
decision before the deadline, all three to 1, so the threshold in this circuit lies more than 1 nV away from the
offset bench's figure, and a 1 nV residue does not reach the deadline undecided.

``benches/late.sp`` (also run by ``make forced``) therefore drives clkgen's comparator inputs from kit cells
instead of the comparator, so that a decision arrives after the deadline. The comparator outputs start at 1,
flip to 0 100 ns after the rising edge of cycle 1, hold 0 through cycle 2, and flip to 1 100 ns after the rising
edge of cycle 3. The deadline is 40 ns after the edge.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Comparator at the deadline
     - Comparator at the falling edge
     - Applied
     - Recorded
   * - 1
     - 1
     - 0
     - 1
     - 1
   * - 2
     - 0
     - 0
     - 0
     - 0
   * - 3
     - 0
     - 1
     - 0
     - 0

The run (``signoff sim benches/forced.toml late --corner ss_1v62_m40C --schematic --samples 0``, schematic)
at commit 2786e03 reads no mismatch between applied and recorded decisions, no late flip taken into the DAC and no bank with both
or neither DAC switch closed. The logic bench holds the same case on the RTL and the model.

``make forced`` at commit 0063459, with clkgen's wire loads in place of the decks' own 10 fF per control line,
gives both tables unchanged, with no mismatch and no DAC fault.

Amplifier offset
----------------

Each bank's input-referred offset (``gain.offset_in_a_mv``, ``gain.offset_in_b_mv``) has a budget of 1.5 mV
sigma. Nearly all of it is the amplifier's own offset, shared by both banks. The top plates are sampled on vrefp
and not on the amplifier input, so the stage refers an amplifier offset Vos to its input as
Vos (1 + Cp/(Cs + Cf)), where Cp is the summing node's capacitance, most of it the input pair's gate. A 1 mV
source in series with the input pair in the gain deck (ss_1v62_m40C, schematic) moves both banks' offsets by
1.30 mV, against 1.15 mV with the former pair of 40 um² a side and 1.40 mV with one of 120 um².

The shares below are estimates at ss_1v62_m40C from the operating point and the kit's mismatch model as signoff
loads it (the continuous models, which shift each device's threshold by A/sqrt(WL), with A = 3.36 mV um for
nfet_01v8, 5.86 for pfet_01v8, 5.46 and 10.89 for the low-Vt nfet and pfet). A group's share is its threshold
sigma, differential, times its gm over the input pair's gm. The binned models of ``libs.tech/ngspice`` also vary
voff and toxe and give a pair sigma 1.6 times larger, so estimates from them do not predict the signoff rows.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices a side
     - gm over the pair's gm
     - Sigma at the amplifier input (mV)
   * - input pair
     - 8 x 10/1
     - 1
     - 0.56
   * - fold sources
     - 6 x 18/3
     - 0.76
     - 0.35
   * - bottom sources
     - 2 x 8/4
     - 0.30
     - 0.18
   * - amplifier, sum
     -
     -
     - 0.68
   * - amplifier, 60 copies in one operating point
     -
     -
     - 0.69

The switches that open on the top plates and amplifier inputs add little. The part of each sample's offset that
differs between the banks, half of a - b, has a sigma of 0.052 mV, and a threshold sigma of 9.2 mV on the 4/0.35
low-Vt pfet of ``tgate_amp`` moves 0.1 fC, about 0.1 mV at the input. Capacitor mismatch moves only the gains.
The stage's estimate is 0.69 x 1.30 = 0.90 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bank A (mV)
     - Bank B (mV)
   * - tt_1v80_27C
     - 1.058
     - 1.096
   * - ss_1v62_m40C
     - 1.013
     - 1.047
   * - ff_1v98_85C
     - 1.119
     - 1.162

The sigmas come from ``signoff sim signoff/kowhai_radix.toml gain --corner CORNER --samples 16`` at commit
24febcf, mdac extracted and the other blocks schematic. A 16-sample sigma is itself uncertain by about 18 %.
The schematic at ss_1v62_m40C read 1.214 and 1.123 mV with the default seeds and 0.880 and 0.867 mV with
``--seed 2``.
