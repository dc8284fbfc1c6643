Design review
=============

The plan was reviewed by reading before any design work, against the specification alone. Each finding below
has a failing case, the change made to the plan, and the test or run that covers it. The status column says
whether that test exists and what it shows now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 22 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - The correction applied as one unit weight to D makes steps negative (0001 1110 1111 to 0001 1111 0000
       at g = 1.95), giving 20 non-monotonic 10-bit codes.
     - critical
     - The correction adds or subtracts one on the raw word as a binary number, before reconstruction. A word
       that holds both runs keeps its value.
     - ``tests/test_monotonic_scan.py`` (ideal converter, g from 1.900 to 1.960, unequal banks, 5 uV ramp
       steps); ``model.nonmono_codes`` on a fine ramp; logic bench of ``correct.sv``.
     - Python scan: 0 codes from 1.908 to 1.960, 1 at 1.900 and at 1.904 (listed misses). ``model`` at
       ss_1v62_m40C: 0 non-monotonic codes on the extracted stage's parameters. The logic bench checks
       ``correct.sv`` against the Python model. See the results table.
   * - F2
     - Power-down current counts only the analog blocks, while about 80 flip-flops of logic leak 2 to 6 uA at
       ff, 85 C.
     - critical
     - The logic and the core of clkgen sit on a rail behind a high-Vt pfet header. Always-on isolation in
       clkgen holds every switch control in its power-down state.
     - ``supply.idd_pd_ua`` at ff_1v98_85C with the header and the clkgen core, later with the synthesized
       logic as kit cells.
     - The header, the clkgen core and the isolation are in the supply deck. The synthesized logic as kit cells
       (``make supply-logic``) did not finish in three attempts, so it is listed in signoff/pending. The flow's
       Liberty leakage of the logic, rail on, is 16.2 uA at ff_100C_1v95 (``doc/flow.rst``).
   * - F3
     - A decision still metastable at the DAC deadline is forced into the DAC while the logic records the
       other bit.
     - major
     - clkgen latches the comparator output at the DAC deadline. That latched bit drives the DAC and is the
       only decision the logic reads.
     - Convert level at exact mid-scale (0 V); a comparator and clkgen bench with a 1 nV residue at ss; a logic
       bench case with a late comparator flip.
     - All three exist. The 1 nV bench (``benches/forced.sp``) resolves every decision in time, so
       ``benches/late.sp`` drives clkgen with decisions after the deadline: the applied and recorded bits agree
       and no late flip is taken (``doc/verification.rst``). The logic bench holds a late flip at 0 V.
   * - F4
     - The SC CMFB capacitors leak to an arbitrary state in a long power-down, and seven refreshes leave
       0.17 V of error at 5 us.
     - major
     - In power-down the CMFB capacitors and the bank plates are clamped. After release both refresh phases
       close together until the second rising clock edge.
     - ``wake`` bench from the powered-down state with floating nodes at 0 V, every corner.
     - See signoff/pending.
   * - F5
     - A hold cycle at feedback factor 0.9 and a bank closed around an unloaded OTA in cycle 0 have too little
       phase margin.
     - major
     - No hold cycle. The comparator takes d1 from vin through its input multiplexer. The OTA is reset with its
       outputs shorted in cycles 0, 12 and 13.
     - ``loop`` bench with each bank amplifying, both loops, every corner.
     - See signoff/pending.
   * - F6
     - OTA offset acts as a threshold error of 2.05 Vos and, with the comparator, exceeds the 16.3 mV
       redundancy.
     - major
     - Budgets of 3.3 mV comparator sigma and 1.5 mV OTA sigma. The gain bench prints each bank's offset.
     - ``gain`` bench mismatch samples with ``offset_a_mv`` and ``offset_b_mv``.
     - The model takes each bank's offset and the comparator's threshold of each path at the corner. The
       model is not run on each mismatch sample.
   * - F7
     - A comparator sigma of 4 mV fails the 30-sample row with 6 % probability per corner.
     - major
     - Sigma budget 3.3 mV with a larger input pair.
     - ``offset`` bench; one 200-sample run outside CI.
     - See the results table.
   * - F8
     - 9 fF of coupling onto one bank's top plate gives 3.1 LSB of code error while both gain rows pass.
     - major
     - Every bench holding mdac runs it extracted once drawn, and the gain bench prints ``gain_diff``.
     - ``convert`` at every corner on the extracted mdac.
     - The stage is drawn and every bench holding it runs extracted. ``gain_diff`` is 0.0016 at tt, over the
       plan's 0.001, and ``convert`` holds at every corner; see the results table and signoff/pending.
   * - F9
     - The correction raises the ideal DNL at g = 1.95 from 0.28 to 0.62 LSB.
     - minor
     - The stretch row prints as unmet.
     - ``model.dnl_lsb``; ``tests/test_linearity.py`` checks 0.62 LSB on the ideal converter.
     - ``model.dnl_lsb`` at ss_1v62_m40C is 0.898 LSB with the product form on the pins (0.591 LSB with the
       exact words). The stretch row prints as unmet, as planned.
   * - F10
     - The runs as first planned take 340 CPU-minutes of CI.
     - minor
     - One whole-converter run at most 8 CPU-minutes, the gain deck about 5 us.
     - Run times recorded in the README.
     - The whole of ``.ci/run`` took 22 minutes on 8 cores (clean clone, commit 0dacc78), with the KLU solver. A
       two-conversion converter deck takes about 200 s of ngspice time with eight such runs side by side, and
       500 to 690 s in the signoff run, where more runs than cores share the machine
       (``doc/verification.rst``).
   * - F11
     - 0 V sits on the 511/512 code edge.
     - minor
     - Every other DC level sits at a code centre. The level at exactly 0 V stays for F3 and is judged with
       the same 3 LSB as the rest.
     - ``convert`` levels.
     - Exists.

Review of the logic rail
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 22 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - Nothing resets the power-gated logic on wake, and the co-simulated registers survive the rail.
     - major
     - clkgen holds the logic in reset (``lrst_n``) from always-on flip-flops while the rail is off, and
       releases it on the second rising clock edge after wake. The clkgen mode registers take the same reset.
     - ``wake`` bench; a logic bench case that starts from unknown registers.
     - Reset exists in clkgen. The wake bench shows it, and the logic bench starts every frame from clkgen's
       reset (P3).
   * - L2
     - The logic cannot hold its rail on, so the last result of a frame is lost.
     - major
     - The sequencer has a ``busy`` output, high through a conversion and the 12 reconstruction cycles after
       it. The header turns off only once pd is high and busy is low (a latch in always-on clkgen), and clk
       must run until then.
     - ``supply`` bench (rail off only after busy falls); logic bench.
     - Built. The logic bench holds the last code of a frame with pd raised right after the word (P2).
   * - L3
     - With ga = 1.9495 and gb = 1.9465, code 512 falls to 511, while both gain rows pass and the monotonic
       row uses nominal gains.
     - major
     - The radix pins take ga(gb - 1)/(ga - 1) and gb(ga - 1)/(gb - 1), which make the product form exact.
     - ``tests/test_monotonic_scan.py`` with plain and corrected words, and a 3-sigma mismatch grid.
     - The plain words fall from 512 to 511 (a listed miss). The corrected words give 0 on the whole grid.

Review of the changed plan
--------------------------

The changes made while the first converter was built (edge order, OTA reset between banks, CMFB phases, the
logic rail and reset, isolation, radix pins, correction rule, comparator inputs, gain fit) were reviewed by
reading against the specification and the plan alone.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 22 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - At ss, 1.62 V, -40 C the transmission gates are 80 to 450 kOhm near 0.8 to 0.9 V. The Cf switch in the
       loop then costs 25 to 50 degrees of phase margin, a sampling switch leaves tens of mV after the window,
       and the OTA reset does nothing in its 10 ns.
     - critical
     - Low-Vt transmission gates sized by role (``spice/tgate.spice``). At ss the feedback switch reaches 5.9 kOhm,
       the sampling switches 36.7 kOhm and the output short 2.5 kOhm at worst over 0.4 to 1.2 V.
     - ``loop``, ``settle``, ``gain`` and ``convert`` at ss_1v62_m40C; ``benches/switch.sp`` at the three corners
       and the crossings (``doc/switches.rst``).
     - Fixed. See the results table for the figures of the last whole run.
   * - C2
     - The radix pins would be swapped if the Horner multiplier were taken from the bank of the step after the
       decision being added; at ga = 1.952, gb = 1.948 code 512 then falls to 511.
     - major
     - No change. The multiplier for adding decision c is the gain of the bank that applies it, as in
       ``kowhai.reconstruct``. ``recon.sv`` must follow the same order.
     - ``tests/test_monotonic_scan.py``: the words as loaded give no falling code, the swapped words give 1 to 5.
     - ``recon.sv`` takes wa for odd and wb for even decisions, and the logic bench compares it with
       ``kowhai.reconstruct``; a copy with the words swapped in the addend gave 5,759 failures.
   * - C3
     - Finite OTA gain makes each bank's DAC step g - eta, not g - 1, so the two-point fit reads bank A high by
       about 2.4 (1 - eta). At 66 dB that is 0.0026 and costs about 3 dB of SNDR.
     - major
     - Fit gain, DAC step and offset of each bank from three points each (one longer conversion), and take the
       step into the model and the radix words.
     - ``gain`` bench; a synthetic record with k = g - 0.999 must return g within 1e-5.
     - Open. The present OTA has 75 to 79 dB, which leaves about 7e-4.
   * - C4
     - pd raised in the middle of a conversion let clkgen force the remaining decisions while the logic
       finished, corrected and flagged the word.
     - major
     - The sequencer takes pd (``halt``) from always-on clkgen and drops a conversion that pd cuts short.
     - Logic bench case with pd in cycle 5; whole-converter deck with the same.
     - Fixed in ``seq.sv``. The logic bench cuts conversions with pd; the whole-converter deck with pd in
       cycle 5 is not built.
   * - C5
     - busy fell in the cycle in which the result appears, so the rail could drop before the result is read,
       and the logic's outputs are not isolated.
     - major
     - busy now stays high one cycle past the reconstruction (13 cycles). Always-on isolation of code, raw and
       valid comes with ``recon.sv``.
     - Logic bench; ``supply`` bench output levels.
     - Fixed. ``isolate`` holds code and valid on the always-on rail; see P2 for its control.
   * - C6
     - With pd released just before a rising edge, the CMFB preset ends 1.43 us after release, near the bias
       start-up budget, and a start held high begins a conversion then.
     - minor
     - The bias starts in 0.26 to 0.42 us (``startup`` bench), well inside the preset. A start gate of 5 us is
       left to the user, as the specification sets the wake row at 5 us.
     - ``wake`` bench at every corner.
     - See signoff/pending.
   * - C7
     - The DAC switches might close while the sampling switches still join the bank to the OTA output.
     - minor
     - No change: the DAC switches close at e3 with the rest of the amplify configuration, after every
       sampling switch opened at e2.
     - Whole-converter decks.
     - Checked by reading clkgen.
   * - C8
     - The header stays on if the clock stops together with pd while busy is high.
     - minor
     - The clock must run until busy falls, which the datasheet states.
     - ``supply`` bench.
     - Documented.

Review of the landed netlists and benches
-----------------------------------------

The first landed netlists and benches were read by two reviewers, one on the circuits and one on the benches
and the measurement code, each with a few short single-thread runs.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 22 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The gain bench fitted each bank through two points of opposite decision, so it read G + c(K + 1 - G)
       (an OTA gain of 60, G = 1.887, read 1.926), and at ss its sampled points sat where the gates conduct.
     - major
     - ``gain`` is a block bench that drives mdac's switch controls in clkgen's edge order. G comes from two or
       three steps of the same decision, K and the offset from a step of the other decision, and every sampled
       plate lies within 0.15 V of 0.8 V a side (``plate_a_v``, ``plate_b_v`` print the largest).
     - ``gain`` at every corner and mismatch sample.
     - Fixed; see V1 for the fit.
   * - R2
     - ``settle`` read the OTA output after a 0.78 V step, not the charge that the sampling bank holds through
       mid-rail gates.
     - major
     - ``settle`` reads the differential charge of the sampling bank (Cs and Cf weighted, less the top plate)
       at its normal top-plate opening against the end of a window one period longer, for residues of 0.05 to
       0.78 V, and prints the worst.
     - ``settle`` at every corner.
     - Fixed. 0.0165 mV worst at ss_1v62_m40C in a single-bench run; the whole run is in the results table.
   * - R3
     - ``startup`` timed entry into a band around its own final value, so a bias that never starts passed.
     - major
     - The figure fails unless ibias ends within 8 to 12 uA after each event.
     - ``startup``; a copy with the start-up device disabled, run by hand.
     - Fixed. The first bias then ended at 6.8 uA (ss) and 14.2 uA (ff), so it was redesigned as a weak-inversion beta multiplier on an n-diffusion resistor, which ends within 8.8 to 11.4 uA at every corner and crossing.
   * - R4
     - ``wake`` compared the first word with the next one of the same run, and cycle 0 began 5.43 us after
       release.
     - major
     - Cycle 0 begins 4.99 us after release. The second conversion is the reference and must lie within 3 LSB
       of the ideal code, and both are reconstructed with the gains that the bench measures at its corner.
     - ``wake`` at every corner.
     - Fixed. See the results table.
   * - R5
     - ``offset`` limited only the residue pair, while d1 comes from the vin pair.
     - major
     - ``offset_mv`` is the worse of the two paths in every sample. The decision time at 1 mV is printed.
     - ``offset``, 30 samples at every corner; a copy with one vin device narrowed, run by hand.
     - Fixed. Copies with one input device narrowed to w = 11 read 19.2 mV on the slipped path, in both orders.
   * - R6
     - ``convert`` loaded the exact flip-around words, refused the legal pair 1.96 and 1.90, and no test caught
       swapped banks.
     - medium
     - ``convert`` reconstructs in the product form with the measured gains. The exact words stay as a second
       mode in unsigned 2.14, which holds every legal pair.
     - ``tests/test_bench.py`` (exact codes, both bank orders, both modes); ``tests/test_reconstruct.py``.
     - Fixed.
   * - R7
     - ``ota.spice`` named ``xbn1`` and ``xbn2`` twice.
     - medium
     - The tail-bias pfets are ``xtb1`` and ``xtb2``.
     - mdac LVS, once drawn.
     - Renamed. LVS of the drawn stage matches (``signoff/mdac.toml``).
   * - R8
     - ``ota_rst`` opened 11 ps (ss) before ``a_amp`` closed, both from e3.
     - medium
     - The OTA reset opens at e3 and the amplify switches, DACs and top plates close at e4, a step of the edge chain later.
     - ``make edges`` (``benches/edges.sp``) at tt, ss and ff.
     - Fixed. 3.89 ns at tt, 7.00 ns at ss, 3.08 ns at ff (worst bank, mdac as the load). No signoff check holds it, listed in signoff/pending.
   * - R9
     - The amplifying bank's DAC followed ``dec`` from edac until e2, so a bank still in feedback swapped
       references.
     - minor
     - The comparator output is taken into a latch from e1d to e2 and applied to both DAC selects between e3 and e4, when no bank is in feedback. The logic records that applied copy.
     - ``gain`` (block schedule); ``convert``.
     - Fixed. ``make edges`` prints the DAC hold margin (4.05 ns at tt, 6.62 ns at ss, 3.18 ns at ff).
   * - R10
     - ``loop`` measured phase margin only at the common-mode operating point.
     - minor
     - ``loop`` also holds the outputs at +0.8 and -0.8 V differential and prints the worst of six points.
     - ``loop`` at every corner.
     - Fixed; see V1 for the fit.0

Review of the changed plan, second round
----------------------------------------

The changes made while the corners were closed (radix pin format and reconstruction mode, block benches, wake
reference, the bias, the switches, clkgen's latches and edge chain, the offset and startup benches) were reviewed
by reading against the specification and the plan alone, with short single-thread runs.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 22 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - V1
     - The first block gain bench fitted bank A through steps of two sampling paths and bank B through two
       points 0.117 V apart, so a 0.2 mV error moved a gain by 0.002. Two identical banks read a gain
       difference of -0.0014 at ss, and bank B read a gain above one plus its DAC step.
     - major
     - Each bank is fitted through three steps of one decision on one sampling path, spread over 0.28 V (A,
       from vin) and 0.23 V (B, from bank A's residues). The bench prints the largest fit residual and the DAC
       margin k - (g - 1).
     - ``gain`` at ss: residuals of 1.2 to 3.3 uV, gain difference -2.2e-4, and the gains agree within 1.5e-4
       with a run at reltol 1e-4.
     - Fixed.
   * - V2
     - The product form, the specification's weights, leaves a non-monotonic code at ga = 1.951, gb = 1.948, a
       difference inside the 3-sigma mismatch of the two banks. The exact words give none there.
     - major
     - Both modes are kept. The convert bench uses the product form as the specification defines the weights.
       Which mode the logic and the model ship is chosen with them.
     - ``tests/cases/monotonic_scan.csv``: the product form at (1.951, 1.948) is a listed miss, the exact words
       pass.
     - The logic takes either; the model and convert benches load the product form, and the model at
       ss_1v62_m40C shows no non-monotonic code in either mode on the extracted stage (``doc/model.rst``).
   * - V3
     - n0 from the mean gain leaves one or two non-monotonic codes at the n0 boundary (1.929 and 1.927, exact
       words), where n0 from the smaller gain leaves none.
     - minor
     - The rule for n0 is fixed with ``correct.sv``.
     - ``tests/cases/monotonic_scan.csv``: two listed misses at the boundary.
     - Fixed with P1: n0 from the blend of the two words.
   * - V4
     - The block decks used edge times that clkgen does not make, so their amplify window was 4.5 ns (tt) to
       17.5 ns (ss) longer than the converter's, and the settling error read low by up to 1.4 times.
     - medium
     - The block decks take clkgen's ss edge times (top plate 3.3 ns, break 23.4 ns, OTA reset end 32.6 ns, make 39.8 ns), so their 678 ns window is never longer than the converter's, and residues are read at the top-plate opening.
     - ``tests/test_schedule.py`` fails when the window exceeds 678 ns or the edge order changes.
     - Fixed.
   * - V5
     - The logic clock kept running in power-down, and every 200 fF of clock pins drew 0.6 uA at ff, 1.98 V,
       85 C, against the 0.4 uA share of the header and the gated logic.
     - medium
     - The logic clock is gated by the sleep latch (``lclk``), while the always-on wake chain keeps the free-running clock.
     - ``supply`` at ff_1v98_85C with the clock running in power-down.
     - Fixed in clkgen. See the results table for supply.idd_pd_ua.
   * - V6
     - No bench saw the OTA lose gain at large residues, and the loop bench's swing check could never trip
       because the inductors force the swing.
     - medium
     - ``loop`` prints the loop gain at 1 kHz at each of its six points (``loop_gain_db``); the swing check is
       removed.
     - ``loop`` at ss: 66.0 dB at +-0.8 V, 68.9 dB at mid-scale.
     - Printed. No gate holds it, listed in signoff/pending.
   * - V7
     - A comment in ``loop.sp`` gave the inductors' impedance at 1 kHz as 6 Tohm.
     - minor
     - 6 Pohm.
     - none
     - Fixed.

Review of the logic's schedule
------------------------------

The reconstruction changed from one decision a cycle to two (P = ga·gb and the full-scale sum formed once after
reset, a two-bit divider), the radix pins became unsigned 2.14, n0 came from the sum of the pins, and code and
valid were isolated on pd. The change was reviewed by reading against the specification and the plan alone,
with scans of an ideal stage in Python.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 22 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P1
     - n0 from the sum of the pins is wrong with the exact words: at gains 1.95 and 1.91 the pins sum above
       the 4/5 constant, runs of four step down by 0.273 unit and stay uncorrected, 16 codes fall; 210 of 625
       legal pairs fail.
     - major
     - The review proposed n0 from the smaller word, at least 4. That rule was slightly worse in the product
       form, so n0 comes from the word a quarter of the way from the smaller to the larger, at least 4.
     - ``doc/n0_rule.py`` on the ideal converter, both modes, 625 pairs (``doc/logic.rst``); logic bench.
     - Fixed. Exact words: 42 pairs with one falling code each, against 207 pairs before.
   * - P2
     - Isolating code and valid on pd loses the last code of a frame when pd rises after the word, because
       valid falls due 10 edges later.
     - major
     - ``isolate`` takes clkgen's ``sleep`` (pd latched with busy low), so code arrives while the rail is
       still on; it must be read within 3 cycles of valid.
     - Logic bench case with pd raised right after the last word.
     - Fixed.
   * - P3
     - Nothing resets the logic at a wake if the host holds rst_n high, so P and S are never formed.
     - major
     - The logic's rst_n is clkgen's ``lrst_n``, held low through power-down and released at the second rising
       edge after pd falls.
     - Logic bench second frame with the reset as clkgen makes it; ``wake`` bench.
     - Fixed (documented; the benches drive the reset as clkgen does).
   * - P4
     - gb enters every step, so a gb changed without a reset breaks D ≤ S − 1 and codes reach 1027.
     - minor
     - The words are registered at the first edge after reset and only the copies are used.
     - Logic bench second frame with the pins changed without a reset.
     - Fixed.
   * - P5
     - The count and sense of the n0 constants were not stated consistently.
     - minor
     - Three constants with ≥, stated in ``rtl/correct.sv`` and ``doc/logic.rst``.
     - none
     - Fixed.


Review of the signed-off converter
----------------------------------

The converter that first ended SIGNOFF PASS in both configurations was read again as a designer would read it
(circuits and benches, measurement code, model and logic, documents), with a few short runs to check each
finding. The findings are about figures that did not yet describe the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 22 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - The input sampling gate (lvt n 0.5/0.15, p 1/0.35) drives 0.96 pF a plate. Alone at ss, 1.62 V, −40 °C
       with a 200 Ω source and a 0.78 V differential sine it gives THD −54.0 dB at 25 kHz and −48.1 dB at
       50 kHz (HD3), which the model, fed DC block figures only, could not see. The comparator's first
       decision reads the pins while bank A lags them.
     - critical
     - A transistor tracking bench at every corner whose time constants enter the model as a tracking term;
       SNDR is the worse of two tones, 25 kHz and 47 kHz; the input switch is mended.
     - ``track`` at every corner; ``model`` at ss_1v62_m40C (``model.tracking_thd_error_db``, own row).
     - Fixed. ``tgate_input`` (lvt n 6/0.15, p 8/0.35) on bank A's input: tracking THD at ss_1v62_m40C -74.85 dB
       at 46.997 kHz on the extracted stage (-50.64 dB before). Model SNDR, worst of fifteen cases and two
       tones, 60.17 dB; tracking_thd_error 0.11 dB (the clean-clone signoff run of commit 72317d5).
   * - T2
     - The loop deck held the CMFB in its sense phase only, while the refresh phase is closed for about the
       first 320 ns of every amplify window, where the large-signal settling happens.
     - minor
     - The loop deck runs in both phases, and the margins are the worst over both phases, both banks and the
       three residues.
     - ``loop`` at every corner.
     - Fixed. Worst phase margin 89.17° differential (ss_1v62_m40C) and 91.78° common mode (ff_1v98_85C)
       over both phases (the clean-clone signoff run of commit 72317d5, extracted stage).
   * - T3
     - ``sndr`` and ``monotonic`` were judged with thresholds of a few microvolts, so the redundancy was never
       exercised. At the ss gains 1.949126 and 1.947600 with only the d1 threshold moved from −15 to +15 mV,
       the product-form radix words give one non-monotonic code at 4 of 61 thresholds (from +9.9 mV), because
       they need the bank gains within 0.001 and the extracted stage has 0.0015. The exact words give none.
     - major
     - The exact words of each bank's gain and DAC step are shipped. The model bench runs the comparator
       thresholds at ±3 sigma of budget on each path, the OTA offset at ±3 sigma, and both together, and its
       figures are the worst case. Own rows
       hold the measured sigma of each comparator path and of each bank's input-referred offset to the budgets
       (3.3 mV and 1.5 mV).
     - ``model`` at ss_1v62_m40C; own sigma rows of ``offset`` and ``gain``.
     - Fixed for the fifteen cases: no non-monotonic code in any. The measured sigmas are at most 2.47 mV
       (comparator, residue path) and 1.16 mV (bank B offset, ff_1v98_85C, after the amplifier's input pair
       was doubled) (the clean-clone signoff run of commit 72317d5). W2 below shows a falling code between the cases.
   * - T4
     - The supply rows leave out the logic's current. A kit-cell deck of the logic does not finish here.
     - major
     - The logic's active share from the kit's Liberty with gate-level switching activity, its power-down share
       as the header's off current on transistors, each printed on its own line.
     - ``supply``.
     - Not built yet (signoff/pending, supply_logic).
   * - T5
     - clkgen, the bias and the nets between blocks had no estimated wire loads, so the edge margins came from
       unwired netlists, and the edge bench found nothing in the second amplify cycle at ff_1v62_85C.
     - major
     - Estimated wire loads on clkgen, the bias and the top's nets; the edges and crossings rerun on the
       extracted stage; the ff_1v62_85C case found.
     - ``make edges``, ``make crossings``.
     - Fixed. 25 lumped estimates; R8 margin 2.35 ns at ff_1v98_85C and 1.74 ns at the crossing ff_1v98_m40C
       (extracted stage, commit 267bf5b). The ff_1v62_85C miss was a latch flipped by a long time step in the
       edge bench (doc/design_failures.rst), and the case is a crossing row.
   * - T6
     - The datasheet's pins (code, valid, raw, ga, gb) are not pins of the transistor top, where only the
       sequencer is co-simulated, so correction, reconstruction and isolation never act in a transistor run.
     - major
     - The whole logic in the top through d_cosim; the convert bench reads code[9:0] from the pins.
     - ``convert`` at every corner.
     - Not built yet (signoff/pending, top_pins).
   * - T7
     - The release-only fault bank_b_dac_same_reference stops the convert bench before code_error_lsb is
       printed, so signoff sees an error, which is no catch.
     - medium
     - The codes and the figure printed before anything can stop the bench; one ``--release`` run recorded.
     - ``signoff run --release`` on a copy.
     - Not built yet (signoff/pending, release_fault).
   * - T8
     - The model applied its settling error to the step from the previous residue while the fit assumed a step
       from reset, and the gain deck's figure already held the settling loss, so it was counted twice. The
       settling test passed with the term removed.
     - medium
     - One definition, counted once, in the model, its Python reference, the fit and ``doc/model.rst``; the
       test fails without the term.
     - ``tests/test_model.py``; ``model``.
     - Fixed. The settling tests of ``tests/test_model.py`` fail with the term removed or applied to the step
       from the previous residue (run on a scratch copy).
   * - T9
     - The loop gain and the comparator's decision time have no gate, and one offset sample decided 1 mV the
       wrong way after a decision 5 mV the other way.
     - minor
     - Own rows for the loop gain and the decision time; the decision timed from the strobe that flips it and
       the memory printed.
     - ``offset``, ``loop``.
     - Not built yet (signoff/pending, offset_decision_time and loop_gain).
   * - T10
     - The datasheet named the wrong bias resistor, called an output noise figure input-referred, showed the
       flow slack as typical, and cited runs that no record holds.
     - minor
     - The text corrected and every table regenerated from one run.
     - Reading.
     - Not built yet (signoff/pending, datasheet_text).
   * - T11
     - The powered-down current averaged 1.4 clock periods; the datasheet's offset claim omitted W2's falling codes.
     - minor
     - Four whole periods after the rail is off; the exception stated under Features.
     - ``supply`` at ff_1v98_85C; reading.
     - Fixed.

Review of the changed radix words, input switch and model
---------------------------------------------------------

The change to exact words of each bank's gain and DAC step, the larger input switch and the model's tracking
term, settling and offset cases was reviewed by reading against the specification and the plan alone, with a
numpy model of the plan's equations. The failing cases below were worked through in that model, and the ones
marked so were checked again with the project's Python reference and the logic's bit-exact arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 22 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - W1
     - The settling fraction has no effect on any figure, because G and K are divided by 1 − ε and ε is then
       taken off a step from zero. Read against a plan that resets the amplifier only in cycles 0, 12 and 13,
       the steps of cycles 2 to 11 start from the previous residue and the model would miss a gain change.
     - major, as read
     - None. clkgen resets the amplifier before every amplify window (``ota_rst``, with the reset inputs
       released on the same edge as the amplify switches), so every step starts from zero, and a linear
       fraction of such a step only scales G and K, which the loaded words absorb. The settle row holds the
       error itself.
     - ``settle`` at every corner; ``tests/test_model.py``.
     - No fault in the circuit as built; architecture.md still describes the reset of the first plan.
   * - W2
     - The fifteen offset cases do not bound the budget, because non-monotonic codes come from narrow windows
       that do not grow steadily with the offset. Checked with the Python reference and the logic's arithmetic
       on a 5 uV ramp at ss_1v62_m40C (exact words of G and K): a residue-path threshold of −14.0 mV, or
       −5.8 mV with an amplifier offset of −4.0 mV, gives one falling code (raw 000001111011, code 35, then
       000010000000, code 34). The correction adds one on any run of n0 zeros, the leading run included. The
       model's 40 uV ramp and a 20 uV sweep of the residue threshold in 0.1 mV steps did not see it.
     - major
     - Correct only a run that follows the opposite bit (0 then n0 ones, 1 then n0 zeros), which gave no
       falling code in the same numpy sweep; sweep the combined threshold of each path in steps of 0.1 mV or
       less on a ramp fine enough for the window.
     - To be added: logic bench and Python scan of the new rule, a threshold sweep in the model bench.
     - Open (signoff/pending, correction_leading_runs).
   * - W3
     - The words of the gains alone, ga(gb − 1)/(ga − 1) and gb(ga − 1)/(gb − 1), are off by 0.17 % a word at
       the stage's figures, because bank B steps 1.6e-3 above G_B − 1, and gave falling codes at thresholds
       within the budget.
     - major
     - The words are formed from the measured DAC steps; the reduced form is used only where k = g − 1.
     - ``tests/test_reconstruct.py`` (weights from unequal steps, both orders); ``model``; ``convert``.
     - Fixed.
   * - W4
     - The first decision reads the pins while bank A lags them by 15 to 18 ns at ss, which at the 47 kHz
       tone's zero crossing moves the first threshold by about 4 mV, an item missing from the threshold budget.
     - minor
     - The model carries the lag in every case, so the sndr and monotonic rows include it. A d1 strobe
       earlier by the lag, or a matched RC on the comparator's input path, would remove it.
     - ``model`` at ss_1v62_m40C.
     - Covered by the model; no change to the circuit.
   * - W5
     - The blend of the two words can choose n0 = 4 where every run needs 5 (gains 1.9335 and 1.9285, one
       falling code with ideal thresholds), and at 1.92575 and 1.92825 no single n0 serves both bit parities.
       Both pairs lie inside the specification's 1.90 to 1.96 but far from the stage's 1.947 to 1.950.
     - minor
     - n0 for each parity from the weights the logic holds.
     - To be added: ``doc/n0_rule.py`` over those pairs.
     - Open (signoff/pending, n0_parity).
   * - W6
     - The specification weighs each decision by a product of the measured gains, and the loaded words are no
       longer those gains.
     - minor
     - The deviation and its reason are stated in the datasheet, with the words that the convert row and the
       model use.
     - Reading.
     - Fixed.
