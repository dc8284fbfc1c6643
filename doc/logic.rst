Conversion logic
================

The logic (``adc_logic`` in ``rtl/logic.sv``) holds four blocks. ``seq`` counts the 14 cycles of a
conversion, drives the mode outputs and shifts the applied decisions into the raw word. ``correct`` applies
the run-of-n0 correction to that word. ``recon`` reconstructs the corrected word with the two radix words and
requantizes it to 10 bits while the next conversion runs. ``isolate`` holds ``code`` and ``valid`` at 0 while
``sleep`` is high. Every flip-flop is clocked on the falling edge, as in ``seq``, and reset asynchronously by
``rst_n``. ``isolate`` is a separate module so that the flow and the supply deck can place it on the always-on
rail while the rest sits on the switched logic rail.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - 1.4 MHz conversion clock
   * - ``rst_n``
     - in
     - asynchronous reset, low-active, from clkgen's ``lrst_n``
   * - ``pd``
     - in
     - power-down, high-active, cuts a conversion in progress
   * - ``sleep``
     - in
     - clkgen's always-on sleep latch, high while the logic rail is off, isolates ``code`` and ``valid``
   * - ``start``
     - in
     - sampled at the falling edge; held high, conversions run back to back
   * - ``dec``
     - in
     - the decision that clkgen applied, latched by clkgen
   * - ``ga[15:0]``, ``gb[15:0]``
     - in
     - radix words of bank A and bank B, unsigned 2.14
   * - ``samp_in``, ``amp_a``, ``amp_b``, ``sel``
     - out
     - mode of the next cycle, changed at the falling edge
   * - ``busy``
     - out
     - high while converting and for 13 cycles after the last word
   * - ``raw[11:0]``
     - out
     - the last complete word as decided, d1 in bit 11
   * - ``code[9:0]``
     - out
     - output code of the word before, held until the next one
   * - ``valid``
     - out
     - high for one clock period when ``code`` changes

Radix words
-----------

``ga`` and ``gb`` are unsigned 2.14 numbers (``kowhai.to_word``, 1.95 is 31949). In the normal mode they are
the measured bank gains. The second mode loads the exact flip-around words ``kowhai.exact_words``, which reach
2.027 for the legal pair 1.90 and 1.96. At the first falling edge after ``rst_n`` is released, ``recon``
copies both words into its own registers and forms the product P = ga·gb. Only these copies are used after
that, for n0, the full-scale sum S and every word. A new pair takes effect at the next reset, and a change of
the pins while ``rst_n`` is high has no effect. The logic rail is off between frames and clkgen resets the
logic at every wake, so every frame reads the pins again. The product must lie below 4, which every legal pair
meets (3.61 to 3.84).

Correction
----------

``correct`` works on the raw word as a 12-bit number. It subtracts one when the word holds a run of n0 ones
and adds one when it holds a run of n0 zeros. A word with both runs keeps its value, and 0 and 4095 become
1 and 4094.

n0 is taken from the registered radix words. The logic forms the blend 3·min(ga, gb) + max(ga, gb), which is
2\ :sup:`16` times the radix m a quarter of the way from the smaller word to the larger. n0 is the smallest
k of at least 4 with m\ :sup:`k` > 1/(2 − m). The 18-bit blend is compared with exactly three constants, and
n0 is 4 plus the number of constants that the blend reaches or exceeds (blend ≥ constant), so it is 4 below
126325.

.. list-table::
   :header-rows: 1

   * - Constant
     - m
     - n0 from the constant up
   * - 126325
     - 1.9276
     - 5
   * - 128841
     - 1.9660
     - 6
   * - 129997
     - 1.9836
     - 7

Above m = 1.9920 the true n0 is 8 or more, and the logic keeps 7. Equal words give n0 of their radix (5 at
1.95, 4 at 1.90), and ``kowhai.run_length`` applies the same rule in floating point for ``kowhai.to_codes``.

The rule serves both modes. In the exact mode the smaller word lies below both gains and the larger one above
them, and their mean runs up to 0.002 above the mean gain. A run of four then steps down in some pairs that
the mean places at n0 = 5, such as the exact words of 1.95 and 1.91 (1.86789 and 1.99396). The rules were compared on the ideal converter (``kowhai.convert``, 320,001 levels from −0.8 to
0.8 V, correction and reconstruction in floating point) for every pair of gains from 1.90 to 1.96 in steps of
0.0025 (625 pairs), in both modes.

.. list-table::
   :header-rows: 1

   * - n0 from
     - Product form, pairs failing
     - Product form, codes falling
     - Exact words, pairs failing
     - Exact words, codes falling
   * - mean of the words
     - 555
     - 3770
     - 207
     - 1173
   * - smaller word, at least 4
     - 556
     - 3794
     - 42
     - 42
   * - blend (adopted)
     - 555
     - 3763
     - 42
     - 42
   * - best n0 of each pair
     - 554
     - 3597
     - 39
     - 39

The figures come from ``python3 doc/n0_rule.py product`` and ``python3 doc/n0_rule.py exact`` at commit
41f3321 (model, no RTL). The best n0 of each pair was found with the same scan for n0 from 3 to 7. Every pair
that still fails in the exact mode drops one code, as the equal pair 1.90 and 1.90 does at n0 = 4. The product
form with unequal gains has no correct n0 because it leaves out each bank's (g − 1) factor, so its counts only
show that the blend is no worse there than the mean. The quarter weight was chosen by comparing weighted rules
on this same grid, so these counts are not an independent check of it.

Reconstruction and timing
-------------------------

``recon`` evaluates the product form two decisions a step, D = D·P + d(c)·gb + d(c + 1), which equals the
Horner form D = D·g + d' with ga for odd and gb for even c. D, S and P are unsigned numbers with 14 fraction
bits, and the product is truncated to 14 fraction bits at each step. One 26 × 16 multiplier serves every step.
After reset it forms P (one step) and then S from the all-ones word (five steps, plus one unit). For a word it
forms D in five steps, and a restoring divider then gives floor(1024·D/S) two bits a step in five more. D of
any word is at most S − 1, so the quotient never exceeds 1023 and no clipping stage is needed.

The word is captured at the falling edge in cycle 12, and ``seq`` strobes its internal ``valid`` for the
following period. ``code`` is written and ``valid`` is raised at the tenth falling edge after the capture,
which in back-to-back operation is the edge that begins cycle 9 of the next conversion. ``busy`` stays high
for three more edges, so the logic rail outlives the result.

A plain Horner form, one multiply-add a cycle for 11 cycles followed by a one-bit-a-cycle divider, would need
21 cycles after the capture. Only 12 are available before ``busy`` falls, so the pair form and the two-bit
divider are used.

Power-down and reset
--------------------

``pd`` acts as ``seq``'s halt. A conversion cut by ``pd`` is dropped, and the first conversion after ``pd``
falls is complete. The logic rail stays on while ``busy`` is high, so ``pd`` may rise as soon as the last word
is captured, and its code still comes out. ``valid`` then rises while ``pd`` is high, and ``code`` must be read
within 3 cycles of ``valid``, because ``busy`` falls at the third edge after it and the rail then goes off.
``code`` and ``valid`` are held at 0 by ``sleep`` from clkgen's always-on latch, which is set once ``pd`` is
high and ``busy`` is low, and cleared when ``pd`` falls.

``rst_n`` must come from clkgen's logic reset ``lrst_n``. clkgen holds it low while ``sleep`` is high and
releases it at the second rising edge after ``pd`` falls, so every wake resets the logic and reloads the radix
words. A ``pd`` pulse that ends while ``busy`` is still high leaves the logic running without a reset.

Arithmetic model
----------------

``kowhai.logic_codes(words, ga_word, gb_word)`` reproduces the logic's integers bit for bit, with
``kowhai.logic_values`` and ``kowhai.logic_n0`` beside it. It takes the same n0 as ``kowhai.run_length`` for
every pair of words. Against ``kowhai.to_codes`` with the same 2.14 words, 1024·D/S differs by less than
0.01 LSB, so a code can differ by one only where the floating-point value lies within 0.01 LSB of
a code edge (``tests/test_logic_model.py``). The codes of 0111 1111 1111 and 1000 0000 0000 at 1.95 are the
same in both.

Real-number model
-----------------

``model/`` holds the stage and comparator around the RTL for Icarus. Each bank amplifies
r = G·(r' + Vos) − K·d·Vref, with Vref = 0.8 V and d = ±1, and leaves the fraction eps of its step
unsettled. Bank A samples vin and amplifies in odd cycles, bank B in even cycles, and the OTA output starts
each conversion from 0 after its reset. The comparator takes d1 from vin and later decisions from the
residue, each path with its own offset. An input within the window of its threshold is still unresolved at
the deadline, so the decision latch applies its last state, the comparator then settles to the true sign, and
the logic records the applied bit. An optional seeded gaussian term is added to every input level. The
model's ``clkgen`` drives ``sleep`` from ``pd`` and ``busy`` with the same latch as the transistor-level one.

``kowhai.model.build(folder)`` compiles it, and ``kowhai.model.run(program, levels, params)`` returns the raw
words and codes. The parameters are ``gain_a``, ``gain_b``, ``dac_a``, ``dac_b`` (default G − 1),
``offset_a``, ``offset_b``, ``eps_a``, ``eps_b``, ``cmp_in``, ``cmp_res``, ``window``, ``noise`` (V rms),
``seed``, ``vref``, and the radix words ``ga`` and ``gb`` (default each bank's gain). Any compiler or
simulator failure, a missing output or a count that differs from the levels raises an error.

Verification
------------

``benches/logic.py`` is the ``logic`` command bench. It prints ``failures``, the mismatches against the
expected values in ``tests/cases/`` (written by ``benches/logic_cases.py``), and ``unknown_outputs``.

.. list-table::
   :header-rows: 1

   * - Case
     - What is compared
   * - 1,280 words for five radix pairs (1.95/1.95, 1.90/1.96, 1.96/1.90, 1.928/1.928, exact words of
       1.951/1.948), 16 chosen and 240 random each, from ``benches/logic_tb.sv``
     - raw word, code, the ten-edge latency, the mode outputs in every cycle, the start of each conversion
   * - three power-down cuts (at cycles 5, 5 and 11), with clkgen's sleep latch and logic reset
     - cut words dropped, the code due during power-down seen, outputs at 0 while ``sleep`` is high, the
       next conversion right
   * - second frame of 16 words at 1.95/1.95, pins changed to the exact words of 1.95/1.91 without a reset
       after the first word, ``pd`` for 20 cycles right after the last word, and the 16 words again after the
       wake
     - the last code of the first frame during ``pd``, ``sleep`` and the logic reset seen, the codes of both
       frames with their own pair
   * - model ramp from −0.8 to 0.8 V in 50 µV steps (32,001 levels), banks 1.952 and 1.947, comparator
       offset 5 mV on both paths
     - raw word and code of every level
   * - model levels at exactly 0 V with a 1 µV window, after words ending in 0 and in 1
     - the applied decision in the word
   * - reset test (``benches/logic_reset.sv``), reset at power-up, four conversions and a 20-cycle power-down
       with clkgen's logic reset
     - X or Z on any output bit at either clock edge

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - ``logic.failures``
     - 0
     - ``signoff sim signoff/kowhai_radix.toml logic --corner tt_1v80_27C`` at commit 215257e, RTL and
       model, 13 s of CPU
   * - ``logic.unknown_outputs``
     - 0
     - the same run
   * - ``logic.failures`` with ``tests/faults/correct_run_one_long.patch``
     - 1083
     - the same command in a copy of commit 215257e with the patch applied
   * - cells after ``make synth``
     - 2978 (161 flip-flops), 0.022 mm²
     - ``make synth`` at commit 215257e (yosys, ABC on the typical sky130_fd_sc_hd library), not placed or
       routed
