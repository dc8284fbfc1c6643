kowhai-radix datasheet
======================

kowhai-radix is a 10-bit, 100 kS/s cyclic (algorithmic) analog-to-digital converter for SKY130, meant for the
readout channel of a duty-cycled sensor chip. It wakes, converts and powers down between frames. One fully
differential flip-around stage resolves one bit per cycle of a 1.4 MHz clock with a nominal residue gain of
1.95, and twelve decisions make a raw word. The logic corrects the word for the non-monotonic transitions of a
sub-radix converter, reconstructs it with the measured gains of the stage's two capacitor banks (the
equal-radix technique) and requantizes it to a 10-bit code.

Features
--------

- 10-bit code from 12 decisions, 14 clock cycles a conversion, 100 kS/s at 1.4 MHz
- ±0.8 V differential full scale at 0.8 V common mode, references 1.2 V and 0.4 V
- 1.62 to 1.98 V supply, −40 to 85 °C
- no trim: the bank gains are measured once and loaded as two radix words, and the redundancy of a gain below 2
  absorbs comparator and amplifier offsets up to 16.3 mV in the code; at ss_1v62_m40C a residue-path threshold
  of −14.0 mV or of +14.0 mV still leaves one non-monotonic code (listed in signoff/pending)
- power-down below 1 µA at 85 °C and the fast corner, with the logic on a switched rail behind a high-Vt header
- hand-written transistor-level SPICE from SKY130 devices, the multiplying stage drawn in Magic and extracted,
  synthesisable SystemVerilog logic taken through the stock OpenROAD flow

Block diagram
-------------

::

               vrefp vrefn vcm                              ga[15:0] gb[15:0]
                  |    |    |                                     |
    vinp ---+-----+----+----+-----------------+          +-----------------+
    vinn ---|  mdac: bank A 19:20, bank B 19:20|  res     |   logic (SV)    |-- code[9:0], valid
       |    |  TG switches, SC CMFB, OTA       |--+       | seq, correct,   |-- raw[11:0]
       |    +--------+-----------+-------------+  |       | recon, isolate  |
       |             | ibias     | switch controls|       +--------^--------+
       |        +----+---+  +----+-----+   +------+------+         | mode, busy    | applied decision
       |        |  bias  |  |  clkgen  |<--| comparator  |         |               |
       |        +--------+  +----+-----+   +-------------+         +---------------+
       +---------------------------------->  (vin pair)      logic rail behind a high-Vt header
                    pd          clk, pd, start, rst_n

The multiplying stage (mdac) holds a folded-cascode OTA with NMOS inputs, switched-capacitor common-mode
feedback, low-Vt transmission-gate switches and two identical banks of cap_mim_m3_1 units, each with
Cs = 19 and Cf = 20 units in a common-centroid array with a dummy ring. While one bank amplifies, the other
samples its output, so the OTA never waits for a sampling phase. The comparator is a StrongARM latch with an
input multiplexer, so the first decision comes straight from the input while bank A samples. The bias is a
beta multiplier on res_high_po with a start-up circuit and power-down clamps. clkgen makes the non-overlapping
switch phases, strobes the comparator, latches the decision that the DAC applied (forcing one if the comparator
is still undecided) and isolates the logic's outputs in power-down.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - in
     - Differential input, 0.8 V common mode, ±0.8 V full scale, sampled on bank A in cycle 0
   * - vrefp, vrefn, vcm
     - in
     - References 1.2 V and 0.4 V and the common mode 0.8 V, from low-impedance sources
   * - clk
     - in
     - 1.4 MHz conversion clock, 14 cycles a conversion
   * - start
     - in
     - Sampled at the falling clock edge; held high, conversions run back to back
   * - pd
     - in
     - Power-down, active high
   * - rst_n
     - in
     - Reset of the always-on flip-flops, active low
   * - ga[15:0], gb[15:0]
     - in
     - Radix words of bank A and bank B, unsigned 2.14
   * - code[9:0]
     - out
     - Output code of the word before, held at 0 while the logic rail is off
   * - valid
     - out
     - High for one cycle when code changes, held low while the logic rail is off
   * - raw[11:0]
     - out
     - The last raw word, d1 in bit 11
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operation
---------

A conversion starts at the rising clock edge that follows a falling edge with start high. In cycle 0 bank A
samples the input while the comparator takes the first decision from the input itself. Cycles 1 to 11 amplify
the residue, bank A in odd and bank B in even cycles, each giving r = g·r' − k·d·Vref with Vref = 0.8 V and
k = g − 1 of that bank. The twelfth decision is applied at the start of cycle 12, and the raw word is ready at
the falling edge of cycle 12. Cycles 12 and 13 clear both banks.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Bank A
     - Bank B
     - OTA
     - Comparator at the end of the cycle
   * - 0
     - samples vin
     - cleared
     - reset
     - d1 from vin
   * - 1 to 11
     - amplifies when odd, samples when even
     - amplifies when even, samples when odd
     - amplify
     - d(c+1) from the residue
   * - 12, 13
     - cleared
     - cleared
     - reset
     - none

The logic subtracts one from the raw word when it holds a run of n0 ones and adds one when it holds a run of n0
zeros, which swaps the two codes around each non-monotonic transition. n0 is the smallest k of at least 4 with
g^k > 1/(2 − g), where g lies a quarter of the way from the smaller radix word to the larger, so n0 = 5 at 1.95
and 4 at 1.90. The corrected word is reconstructed in Horner form, D = D·w + d', with wa for the decisions that follow a bank A step and wb for those
that follow a bank B step, and requantized to floor(1024·D/S), clipped to 0 to 1023, where S is the full-scale
sum of the weights. The reconstruction runs during the next conversion, so code and valid follow their raw word
one conversion later. After the last conversion the clock must keep running for 13 more cycles, until busy falls.

Radix words
~~~~~~~~~~~

The radix words are loaded as unsigned 2.14 numbers, and the weight of each decision is the product of the words
of the amplify steps that follow it. The words to load are the exact words of the measured bank gains and DAC
steps, g_A k_B / k_A and g_B k_A / k_B (``kowhai.exact_words``), which make this Horner form exact for any pair of
banks. With DAC steps of g − 1 they reduce to ga(gb − 1)/(ga − 1) and gb(ga − 1)/(gb − 1), and the format holds
them for every pair of gains from 1.90 to 1.96 (up to 2.027). The measured gains themselves (the product form)
can also be loaded, but they leave non-monotonic codes within the offset budget unless the two banks match
within 0.001 and step by exactly g − 1, which the extracted stage does not (``doc/model.rst``). The gains can be
estimated from a slow input ramp by least squares (``kowhai.estimate_radix``), which assumes a DAC step of
g − 1.

Power-down and wake
~~~~~~~~~~~~~~~~~~~

While pd is high the bias, OTA and comparator are off, and every switch is open except the clamps that hold the
bank plates and the common-mode feedback capacitors at vcm and the OTA reset. The logic rail stays on until busy
falls, then the header opens and the logic loses its state, while code and valid are held at 0 by the
isolation stage on the always-on rail. pd may rise once the last word is captured, and its code still comes out,
but it must be read within 3 cycles of valid because the rail then goes off. pd raised in the middle of a
conversion drops that conversion. After pd falls, the logic leaves reset at the second rising clock edge and
the common-mode feedback preset ends at the third. A conversion may start 5 µs after pd falls, and its code then lies within the wake row's limit of its
settled value.

Electrical characteristics
--------------------------

The table is written by ``doc/results.py`` from the same signoff run as the README's results table, and holds
the same figures. Typical is the figure at tt_1v80_27C, worst is the one nearest its limit over the three
corners (and the mismatch samples where the row has them). The netlist column says whether the figure comes
from the model, the schematic or the extracted stage.

.. characteristics table: written by doc/results.py from a signoff run; do not edit by hand

Run: signoff run of signoff/kowhai_radix.toml and signoff/mdac.toml from a clean clone by .ci/run (commit 98a9daf), 2026-12-24, 8 cores, 44 minutes of wall time and 279 CPU-minutes for the whole of .ci/run, SIGNOFF PASS and SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst
     - Where
     - Netlist
     - Status
   * - Bank A residue gain
     - 1.9 to 1.96
     - 1.94919
     - 1.94965
     - ss_1v62_m40C
     - mdac extracted, other blocks schematic
     - met
   * - Bank B residue gain
     - 1.9 to 1.96
     - 1.94788
     - 1.94819
     - ss_1v62_m40C
     - mdac extracted, other blocks schematic
     - met
   * - Bank A residue gain, every mismatch sample
     - 1.9 to 1.96, 16 samples, every one
     - 1.94941
     - 1.95035
     - ss_1v62_m40C sample 14
     - mdac extracted, other blocks schematic
     - met
   * - Bank B residue gain, every mismatch sample
     - 1.9 to 1.96, 16 samples, every one
     - 1.94784
     - 1.94886
     - ss_1v62_m40C sample 5
     - mdac extracted, other blocks schematic
     - met
   * - Amplify-phase settling error, differential
     - at most 0.8 mV
     - 0.0394
     - 0.0426 mV
     - ss_1v62_m40C
     - mdac extracted, other blocks schematic
     - met
   * - Phase margin of the amplify loop, differential mode
     - at least 60 deg
     - 93.4302
     - 89.1668 deg
     - ss_1v62_m40C
     - mdac extracted, other blocks schematic
     - met
   * - Phase margin of the common-mode feedback loop
     - at least 60 deg
     - 93.4896
     - 91.7778 deg
     - ff_1v98_85C
     - mdac extracted, other blocks schematic
     - met
   * - Comparator offset, mean +- 3 sigma, untrimmed
     - -15 to 15 mV, 30 samples (3sigma)
     - 0.24121
     - 9.04403 mV
     - ff_1v98_85C, 3sigma of 30 samples
     - schematic
     - met
   * - Bias start-up, from supply ramp or power-down release
     - at most 5 us
     - 0.33
     - 0.345 us
     - ff_1v98_85C
     - schematic
     - met
   * - Code error of a conversion started 5 us after power-down release
     - at most 2 LSB
     - 0
     - 0 LSB
     - tt_1v80_27C
     - mdac extracted, other blocks schematic
     - met
   * - Supply current, converting
     - at most 360 uA
     - 114.374
     - 114.374 uA
     - tt_1v80_27C
     - mdac extracted, other blocks schematic
     - met
   * - Supply current, powered down, clock running at 1.4 MHz with 1 ns edges
     - at most 1 uA
     - 
     - 0.122533 uA
     - ff_1v98_85C
     - mdac extracted, other blocks schematic
     - met
   * - Transistor codes against ideal codes, typical
     - at most 3 LSB
     - 1
     - 1 LSB
     - tt_1v80_27C
     - mdac extracted, other blocks schematic
     - met
   * - Transistor codes against ideal codes, with that corner's bank gains
     - at most 3 LSB
     - 1
     - 1 LSB
     - tt_1v80_27C
     - mdac extracted, other blocks schematic
     - met
   * - Model codes against transistor codes on the same DC levels
     - at most 2 LSB
     - 1
     - 1 LSB
     - tt_1v80_27C
     - model against transistors, mdac extracted, other blocks schematic
     - met
   * - SNDR, model
     - at least 56 dB
     - 
     - 60.172 dB
     - ss_1v62_m40C
     - model, its parameters from mdac extracted, other blocks schematic
     - met
   * - Non-monotonic code transitions after correction, model
     - at most 0
     - 
     - 0
     - ss_1v62_m40C
     - model, its parameters from mdac extracted, other blocks schematic
     - met
   * - SNDR, model (stretch)
     - at least 59 dB, stretch
     - 
     - 60.172 dB
     - ss_1v62_m40C
     - model, its parameters from mdac extracted, other blocks schematic
     - met
   * - DNL magnitude, model (stretch)
     - at most 0.35 LSB, stretch
     - 
     - 0.8465 LSB
     - ss_1v62_m40C
     - model, its parameters from mdac extracted, other blocks schematic
     - unmet, stretch
   * - Failed checks in the self-checking logic bench
     - at most 0
     - 0
     - 0
     - tt_1v80_27C
     - RTL and model in Icarus
     - met
   * - Unknown outputs after reset
     - at most 0
     - 0
     - 0
     - tt_1v80_27C
     - RTL and model in Icarus
     - met
   * - Routing violations of the logic
     - at most 0
     - 0
     - 0
     - tt_1v80_27C
     - routed logic, stock flow
     - met
   * - Worst setup slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 227.231
     - 227.231 ns
     - tt_1v80_27C
     - routed logic, stock flow
     - met
   * - Worst hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.0964
     - 0.0964 ns
     - tt_1v80_27C
     - routed logic, stock flow
     - met
   * - THD of the model's sampler less that of the tracking bench, magnitude
     - at most 1 dB
     - 
     - 0.106 dB
     - ss_1v62_m40C
     - model, its parameters from mdac extracted, other blocks schematic
     - met
   * - Comparator offset, residue path, sigma
     - at most 3.3 mV, 30 samples (sigma)
     - 2.46557
     - 2.46697 mV
     - ss_1v62_m40C, sigma of 30 samples
     - schematic
     - met
   * - Comparator offset, input path, sigma
     - at most 3.3 mV, 30 samples (sigma)
     - 1.95346
     - 2.02974 mV
     - ff_1v98_85C, sigma of 30 samples
     - schematic
     - met
   * - Bank A offset, input-referred, sigma
     - at most 1.5 mV, 16 samples (sigma)
     - 1.05768
     - 1.11948 mV
     - ff_1v98_85C, sigma of 16 samples
     - mdac extracted, other blocks schematic
     - met
   * - Bank B offset, input-referred, sigma
     - at most 1.5 mV, 16 samples (sigma)
     - 1.09572
     - 1.16221 mV
     - ff_1v98_85C, sigma of 16 samples
     - mdac extracted, other blocks schematic
     - met
   * - THD of bank A's tracked input, 0.78 V at 46.997 kHz from 200 Ohm
     - at most -70 dB
     - -90.04
     - -74.85 dB
     - ss_1v62_m40C
     - mdac extracted, other blocks schematic
     - met

.. end of characteristics table

Mismatch spread
~~~~~~~~~~~~~~~

Mismatch runs use the kit's statistical models of the MOS devices and of cap_mim_m3_1, with fixed seeds: 16
samples of the gain bench and 30 of the comparator offset bench at each corner.

.. mismatch table: written by doc/results.py from a signoff run; do not edit by hand

Run: signoff run of signoff/kowhai_radix.toml and signoff/mdac.toml from a clean clone by .ci/run (commit 98a9daf), 2026-12-24, 8 cores, 44 minutes of wall time and 279 CPU-minutes for the whole of .ci/run, SIGNOFF PASS and SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Values
     - Least
     - Mean
     - Greatest
     - Standard deviation
   * - gain_a_mismatch
     - tt_1v80_27C
     - 16
     - 1.94907
     - 1.94941
     - 1.94999
     - 0.000212
   * - gain_a_mismatch
     - ss_1v62_m40C
     - 16
     - 1.94923
     - 1.9497
     - 1.95035
     - 0.000284
   * - gain_a_mismatch
     - ff_1v98_85C
     - 16
     - 1.9484
     - 1.94888
     - 1.94941
     - 0.000256
   * - gain_b_mismatch
     - tt_1v80_27C
     - 16
     - 1.94711
     - 1.94784
     - 1.94844
     - 0.000357
   * - gain_b_mismatch
     - ss_1v62_m40C
     - 16
     - 1.94753
     - 1.9481
     - 1.94886
     - 0.000344
   * - gain_b_mismatch
     - ff_1v98_85C
     - 16
     - 1.94641
     - 1.94707
     - 1.94763
     - 0.000317
   * - comparator_offset
     - tt_1v80_27C
     - bounds of mean +- 3 sigma, 30 samples
     - -8.42079 mV
     - 0.24121 mV
     - 8.90321 mV
     - 
   * - comparator_offset
     - ss_1v62_m40C
     - bounds of mean +- 3 sigma, 30 samples
     - -8.37965 mV
     - 0.234901 mV
     - 8.84946 mV
     - 
   * - comparator_offset
     - ff_1v98_85C
     - bounds of mean +- 3 sigma, 30 samples
     - -8.50253 mV
     - 0.27075 mV
     - 9.04403 mV
     - 
   * - comparator_residue_sigma
     - tt_1v80_27C
     - sigma, 30 samples
     - 2.46557 mV
     - 2.46557 mV
     - 2.46557 mV
     - 
   * - comparator_residue_sigma
     - ss_1v62_m40C
     - sigma, 30 samples
     - 2.46697 mV
     - 2.46697 mV
     - 2.46697 mV
     - 
   * - comparator_residue_sigma
     - ff_1v98_85C
     - sigma, 30 samples
     - 2.46157 mV
     - 2.46157 mV
     - 2.46157 mV
     - 
   * - comparator_vin_sigma
     - tt_1v80_27C
     - sigma, 30 samples
     - 1.95346 mV
     - 1.95346 mV
     - 1.95346 mV
     - 
   * - comparator_vin_sigma
     - ss_1v62_m40C
     - sigma, 30 samples
     - 1.93555 mV
     - 1.93555 mV
     - 1.93555 mV
     - 
   * - comparator_vin_sigma
     - ff_1v98_85C
     - sigma, 30 samples
     - 2.02974 mV
     - 2.02974 mV
     - 2.02974 mV
     - 
   * - ota_offset_a_sigma
     - tt_1v80_27C
     - sigma, 16 samples
     - 1.05768 mV
     - 1.05768 mV
     - 1.05768 mV
     - 
   * - ota_offset_a_sigma
     - ss_1v62_m40C
     - sigma, 16 samples
     - 1.01293 mV
     - 1.01293 mV
     - 1.01293 mV
     - 
   * - ota_offset_a_sigma
     - ff_1v98_85C
     - sigma, 16 samples
     - 1.11948 mV
     - 1.11948 mV
     - 1.11948 mV
     - 
   * - ota_offset_b_sigma
     - tt_1v80_27C
     - sigma, 16 samples
     - 1.09572 mV
     - 1.09572 mV
     - 1.09572 mV
     - 
   * - ota_offset_b_sigma
     - ss_1v62_m40C
     - sigma, 16 samples
     - 1.04727 mV
     - 1.04727 mV
     - 1.04727 mV
     - 
   * - ota_offset_b_sigma
     - ff_1v98_85C
     - sigma, 16 samples
     - 1.16221 mV
     - 1.16221 mV
     - 1.16221 mV
     - 

.. end of mismatch table

.. image:: gain_corners.png
   :width: 70%

Linearity and noise
~~~~~~~~~~~~~~~~~~~

Linearity and SNDR come from the real-number model (``model/``), whose parameters the model bench takes at
the corner from block simulations of the extracted stage: each bank's gain, DAC step, offset and settling
error, the comparator's threshold on each path, and the input sampling network's tracking time constants from a
transistor tracking bench driven through 200 Ohm. The bench measures DNL and non-monotonic codes on a 40 uV ramp
and SNDR on two coherent sines, with the input-referred noise added as a separate term. Every figure is the worst
of fifteen cases, the nominal one and the comparator and amplifier offsets at +-3 sigma. The noise is an estimate
from ``.noise`` of the sampling and amplify configurations, because ngspice has no periodic noise analysis.
``doc/model.rst`` has the parameters, the cases and the noise terms.

.. linearity table: written by doc/model_tables.py from a signoff run; do not edit by hand

Run: the model bench of the clean-clone signoff run of commit 7c9f174, 2026-12-24. Model at ss_1v62_m40C, its parameters from the block decks of the same run.

.. list-table::
   :header-rows: 1

   * - Condition or figure
     - Value
   * - tones
     - 24.927 kHz and 46.997 kHz (1,021 and 1,925 cycles of 4,096 samples at 100 kS/s)
   * - amplitude
     - 0.78 V differential (-0.22 dBFS), 4,096 samples a tone
   * - source impedance assumed
     - 200 Ohm on each input pin
   * - input capacitance a driver sees while tracking, each pin
     - 2.46 pF
   * - sampler THD alone, 24.927 kHz and 46.997 kHz
     - -80.5 dB, -75.0 dB
   * - SNDR, nominal offsets, 24.927 kHz and 46.997 kHz
     - 60.50 dB, 60.31 dB
   * - SNDR, worst of the fifteen offset cases and both tones
     - 60.17 dB
   * - non-monotonic codes, worst case
     - 0
   * - largest DNL, nominal, exact words and product form
     - 0.847 LSB, 0.847 LSB
   * - input-referred noise (estimate from .noise)
     - 96.1 uV rms
   * - radix pins (exact words of the measured G and K)
     - 1.949404, 1.948439

.. end of linearity table

The DNL stretch row is missed in both modes, because the correction alone raises the ideal converter's DNL to
0.62 LSB at g = 1.95.

.. image:: model_linearity.png
   :width: 70%

.. image:: model_spectrum.png
   :width: 70%

Layout
------

.. image:: mdac_layout.png
   :width: 100%

The multiplying stage is drawn by ``layout/mdac.tcl`` from the kit's Magic generators and covers 0.086 mm²
(664.6 µm by 128.8 µm). Both banks use the same array and switch cells, mirrored about the amplifier, so their
top-plate wiring is equal in the extraction. The comparator, bias and clkgen are not drawn, so the figures of
every row hold the extracted stage with the other blocks as schematics, which carry estimated wire loads
(``doc/verification.rst``). ``doc/layout.rst`` has the floorplan and the extracted plate capacitances.

The logic is placed and routed by the stock sky130hd OpenROAD flow (``flow/``, ``doc/flow.rst``) for its timing
rows. Its routed area and cell count are in ``doc/flow.rst``. The comparator, bias, clkgen and the logic are not
drawn together with the stage, so the IP has no total area yet.

From the ideal converter to SKY130
----------------------------------

The radix-based cyclic converter of Márkus and Kollár ("On the Monotonicity and Linearity of Ideal Radix-based
A/D Converters", Sec. II) assumes an ideal stage. Its move to this process changed the following, each for the
reason given.

Supply
   The core devices allow 1.62 to 1.98 V, so a 1.6 V differential full scale leaves the OTA and the switches
   little headroom at the slow corner. The top plates and OTA inputs sit at vrefp (1.2 V) rather than at the
   common mode, to give the NMOS input pair its headroom at 1.62 V and −40 °C.

Switches
   At the slow corner both halves of a standard transmission gate are near threshold at mid-rail, so every
   switch is a gate of low-Vt devices sized by its role, which avoids a bootstrapped gate drive and its charge
   pump. ``doc/switches.rst`` has the sizes and on-resistances.

Devices
   A folded cascode with NMOS inputs holds the loop gain of the amplify phase above 60 dB over the output swing
   (``loop.loop_gain_db``, printed at every corner), so finite gain moves each bank's gain by well under a
   thousandth, inside the 1.90 to 1.96 window. The bias runs on res_high_po because
   res_xhigh_po loses its temperature coefficient in ngspice. The logic sits on a rail behind a high-Vt header
   because the synthesized logic alone would leak microamps at 85 °C and the fast corner.

Capacitors
   The banks use cap_mim_m3_1 units of 4 µm by 4 µm (about 33 fF), one instance each so that every unit has its
   own mismatch, in a 19:20 common-centroid array. The ratio sets g = 1 + Cs/Cf = 1.95 and k = g − 1.

Radix words
   The specification weighs each decision by a product of the measured bank gains, which is exact only for
   banks that match and step their DAC by g − 1. With a gain difference of 0.0015 and steps of g − 1, a sweep of
   the first comparator threshold within its budget left non-monotonic codes (``doc/design_failures.rst``), and
   the extracted stage's bank B steps about 0.0016 above g − 1. The words loaded are therefore g_A k_B / k_A and g_B k_A / k_B from each bank's measured gain
   and DAC step, whose products give the exact flip-around weights, and the logic is unchanged. The acceptance
   row (convert) and the model reconstruct with these words, formed from that corner's measured gains and DAC
   steps.

What the radix correction buys
   A gain below 2 gives each decision a redundancy of Vref·(2 − g)/g, 16.3 mV at g = 1.96, which absorbs the
   untrimmed StrongARM offset and the OTA offset, with the exception given under Features. Capacitor mismatch and the OTA's finite gain only move the two
   bank gains, which are measured and loaded as radix words, so no calibration DAC or trim is needed. The cost is
   a non-monotonic transition at every run of n0 equal decisions, which the correction of the raw word removes,
   and a DNL floor of the ideal sub-radix converter that the correction raises to about 0.62 LSB at g = 1.95.

Verification
------------

Every figure above comes from ``signoff run signoff/kowhai_radix.toml`` and ``signoff run signoff/mdac.toml``
as CI runs them (``.ci/run``). Only the last line SIGNOFF PASS of that command means signed off. What is not met
is listed with its reason in ``signoff/pending``, which CI prints. ``doc/verification.rst`` describes the benches,
the crossing corners and the CPU time, and ``doc/design_review.rst`` the design review and the run that covers
each finding.
