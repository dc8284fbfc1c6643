Model
=====

The real-number model (``model/``) holds the multiplying stage, the comparator and clkgen's decision latch
around the logic's own RTL, and runs in Icarus through ``kowhai.model``. Each amplify step of bank X
(A for odd steps, B for even ones) moves the residue toward

.. math::

   r_{target} = G_X (r + V_{os,X}) - K_X d V_{ref}, \qquad r_{next} = r_{target} + \varepsilon_X (r - r_{target})

with d = +1 or -1 and V_ref = 0.8 V. The comparator decides against its threshold, which for d1 is that of the
input pair and for every later decision that of the residue pair. The logic corrects and reconstructs the raw
word with the radix words on its pins, exactly as in silicon.

Parameters
----------

The model bench (``benches/model.py``) runs the block decks at the corner through signoff's header and netlist,
with the multiplying stage extracted, and turns their figures into parameters.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - G_A, G_B
     - ``gain.sp``, gain_a and gain_b
   * - K_A, K_B
     - ``gain.sp``, dac_a and dac_b
   * - V_os,A, V_os,B
     - ``gain.sp``, offset_a_mv and offset_b_mv, which are output-referred, divided by the bank's gain
   * - epsilon_A, epsilon_B
     - ``settle.sp``, each bank's plate errors against its residues, fitted through zero, because the amplifier
       starts every amplify phase from reset
   * - comparator thresholds
     - ``offset.sp``, offset_residue_mv and offset_vin_mv, with a first servo step of 12 mV so that the search
       reaches 80 mV; a threshold beyond 72 mV stops the bench

The bench then converts a ramp of 4,096 levels over +-0.792 V, from which ``kowhai.estimate_radix`` recovers
both bank gains. A fine ramp in 40 uV steps over +-0.8 V gives DNL and the non-monotonic codes, and a coherent
sine of 0.78 V amplitude, 1,021 cycles in 4,096 samples, gives SNDR. Both use the estimated gains as radix words.
The words are loaded in the product form, as the specification defines the weights. The bench also reconstructs
the same raw words in the exact flip-around mode (``kowhai.exact_words``) and prints both.

The parameters below were printed by ``signoff sim signoff/kowhai_radix.toml model --corner CORNER
--samples 0`` at commit 4d16d27 (mdac extracted, comparator and bias schematic, then the model).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27C
     - ss_1v62_m40C
   * - G_A, G_B
     - 1.9490, 1.9474
     - 1.9491, 1.9476
   * - K_A, K_B
     - 0.94934, 0.94930
     - 0.94942, 0.94925
   * - output offset A, B (mV)
     - -0.0196, 0.0012
     - -0.0278, 0.0257
   * - epsilon A, B (ppm)
     - 39.1, 72.8
     - 50.2, 73.3
   * - threshold, residue and input path (mV)
     - 0.0042, -0.0060
     - 0.0089, 0.0017
   * - estimated G_A, G_B
     - 1.9479, 1.9484
     - 1.9482, 1.9484

The estimated gains differ from the simulated ones by about 0.001, because the estimate fits flip-around weights
with K = G - 1, while on the extracted stage K lies 0.0003 to 0.0017 above G - 1 and both banks have offsets.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the input-referred noise is an
estimate from ``.noise`` of ``benches/noise.sp``. The deck holds the switch controls static in two
configurations, each with the bias, the extracted stage and the comparator load: bank A sampling the input with
the amplifier in reset, and bank A amplifying while bank B samples the output. Each analysis integrates the noise
held across the sampling bank's plates from 10 kHz to 10 GHz. The sampled term is input-referred as it stands,
and the held term of each of the 11 amplify steps is divided by the gain before it. Nodes that only capacitors
hold get noiseless 1 GOhm paths for the operating point. The deck sets ``.option sparse`` because KLU gives
wrong results in ``.noise``. The four n-diffusion resistors of the bias show thermal noise in the analysis, and
the bench stops when their sum reads zero.

.. list-table::
   :header-rows: 1

   * - Estimate (uV rms)
     - tt_1v80_27C
     - ss_1v62_m40C
   * - sampled, bank A
     - 86.0
     - 66.9
   * - held after one amplify step
     - 178.0
     - 130.6
   * - input-referred total, estimate
     - 136.8
     - 102.8

The plan's budget is 200 uV rms. The estimate enters SNDR as white noise added in power to the model's
noiseless figure, and the bench prints both (sndr_quantization_db and sndr_db).

Results
-------

The same runs at commit 4d16d27 give the following model figures. The sndr, monotonic and DNL rows are held at
ss_1v62_m40C only.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27C
     - ss_1v62_m40C
   * - SNDR with the noise estimate (dB)
     - 60.23
     - 60.46
   * - SNDR without noise (dB)
     - 60.52
     - 60.63
   * - non-monotonic codes, product form
     - 0
     - 0
   * - largest DNL, product form (LSB)
     - 0.872
     - 0.898
   * - non-monotonic codes, exact words
     - 0
     - 0
   * - largest DNL, exact words (LSB)
     - 0.591
     - 0.591
   * - SNDR without noise, exact words (dB)
     - 60.60
     - 60.66

The DNL stretch row of 0.35 LSB is missed in both modes, as the correction alone raises the ideal converter's
DNL to 0.62 LSB. With |G_A - G_B| of 0.0015 on the extracted stage the product form shows no non-monotonic code
on the fine ramp at either corner.

.. image:: model_linearity.png

.. image:: model_spectrum.png

The plots come from ``make model-plots`` (ss_1v62_m40C, commit 4d16d27, mdac extracted, then the model).

Planted fault
-------------

``tests/faults/comparator_residue_pair_narrow.patch`` enters one residue-path input device of the comparator
as w=6 instead of w=16. On a patched copy at commit a3ebe8d, ``signoff sim signoff/kowhai_radix.toml model --corner
ss_1v62_m40C --samples 0`` reads a residue threshold of -48.9 mV and gives 52.45 dB SNDR, one non-monotonic code
and 9.0 LSB of DNL, so the sndr row fails. The unpatched tree gives 60.46 dB.

Convert agreement
-----------------

The convert bench runs the gain, settle and offset decks beside the converter, runs the model on its six DC
levels with that corner's measured gains, reconstructs both sets of raw words the same way, and prints the largest
difference as model_diff_lsb. The convert bench itself was not run with this change. As a check outside the bench,
the model's codes at tt_1v80_27C (block decks at commit 4d16d27) equal the transistor codes of the convert run at
commit b31ae29 on all six levels.
