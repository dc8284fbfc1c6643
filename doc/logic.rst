Conversion logic
================

The logic (``adc_logic`` in ``rtl/logic.sv``) holds four blocks. ``seq`` counts the 14 cycles of a
conversion, drives the mode outputs and shifts the applied decisions into the raw word. ``correct`` applies
the run-of-n0 correction to that word. ``recon`` reconstructs the corrected word with the two radix words and
requantizes it to 10 bits while the next conversion runs. ``isolate`` holds ``code`` and ``valid`` at 0 while
``pd`` is high. Every flip-flop is clocked on the falling edge, as in ``seq``, and reset asynchronously by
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
     - asynchronous reset, low-active
   * - ``pd``
     - in
     - power-down, high-active; cuts a conversion in progress and isolates ``code`` and ``valid``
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
2.027 for the legal pair 1.90 and 1.96. The logic reads the words after every release of ``rst_n``, when it
forms the product P = ga·gb and the full-scale sum S. The words must therefore be steady while ``rst_n`` is
high, and a new pair takes effect at the next reset. The logic rail is off between frames, so every wake
reads them again. The product must lie below 4, which every legal pair meets (3.61 to 3.84).

Correction
----------

``correct`` works on the raw word as a 12-bit number. It subtracts one when the word holds a run of n0 ones
and adds one when it holds a run of n0 zeros. A word with both runs keeps its value, and 0 and 4095 become
1 and 4094. n0 is the smallest k with m\ :sup:`k` > 1/(2 − m) for the mean word m = (ga + gb)/2. The logic
compares the 17-bit sum ga + gb with five constants, at which n0 steps from 2 to 7.

.. list-table::
   :header-rows: 1

   * - ga + gb from
     - Mean radix from
     - n0
   * - 53020
     - 1.6180
     - 3
   * - 60270
     - 1.8393
     - 4
   * - 63163
     - 1.9276
     - 5
   * - 64421
     - 1.9660
     - 6
   * - 64999
     - 1.9836
     - 7

Above a mean of 1.9920 the true n0 is 8 or more, and the logic keeps 7. In the exact mode the mean of the two
words lies above the mean gain by about 2δ²/(ḡ − 1)² for gains ḡ ± δ, which is 0.002 for the pair 1.90 and
1.96. n0 can then differ from ``kowhai.to_codes(..., mode="exact")``, which takes the mean gain, for pairs
within that distance of an n0 step.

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

Power-down
----------

``pd`` acts as ``seq``'s halt. A conversion cut by ``pd`` is dropped, and the first conversion after ``pd``
falls is complete. ``code`` and ``valid`` stay at 0 while ``pd`` is high. A code that is due while ``pd`` is
high is therefore lost, so ``pd`` should rise only after the last ``valid``.

Arithmetic model
----------------

``kowhai.logic_codes(words, ga_word, gb_word)`` reproduces the logic's integers bit for bit, with
``kowhai.logic_values`` and ``kowhai.logic_n0`` beside it. It takes the same n0 as ``kowhai.n0`` for every
sum of two words below saturation. Against ``kowhai.to_codes`` with the same 2.14 words, 1024·D/S differs by
less than 0.01 LSB, so a code can differ by one only where the floating-point value lies within 0.01 LSB of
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
the logic records the applied bit. An optional seeded gaussian term is added to every input level.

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
   * - three power-down cuts (at cycles 5, 5 and 11)
     - cut words dropped, a code due during power-down held off, outputs at 0 while ``pd`` is high, the
       next conversion right
   * - model ramp from −0.8 to 0.8 V in 50 µV steps (32,001 levels), banks 1.952 and 1.947, comparator
       offset 5 mV on both paths
     - raw word and code of every level
   * - model levels at exactly 0 V with a 1 µV window, after words ending in 0 and in 1
     - the applied decision in the word
   * - reset test (``benches/logic_reset.sv``), reset at power-up, four conversions and a power-down
     - X or Z on any output bit at either clock edge

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - ``logic.failures``
     - 0
     - ``signoff sim signoff/kowhai_radix.toml logic --corner tt_1v80_27C`` at commit 3245643, RTL and
       model, 9 s of CPU
   * - ``logic.unknown_outputs``
     - 0
     - the same run
   * - ``logic.failures`` with ``tests/faults/correct_run_one_long.patch``
     - 1061
     - the same command in a copy of commit 3245643 with the patch applied
   * - cells after ``make synth``
     - 2761 (129 flip-flops), 0.021 mm²
     - ``make synth`` at commit 3245643 (yosys, ABC on the typical sky130_fd_sc_hd library), not placed or
       routed
