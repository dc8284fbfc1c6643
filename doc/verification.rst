Verification
============

Every transistor row of the specification is judged by ``signoff run signoff/kowhai_radix.toml`` at three
corners (tt_1v80_27C, ss_1v62_m40C with high resistors and capacitors, ff_1v98_85C with low ones), with fixed
mismatch seeds where a row has samples. The figures below are from the schematic netlists.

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
   * - ``settle``
     - as ``gain``, each amplify window held one period longer
     - The sampling bank's held charge at its normal top-plate opening against the end of the long window, for
       residues of 0.05 to 0.78 V.
   * - ``loop``
     - bias, mdac in amplify with each bank, comparator load, Tian probes
     - Phase margin of the differential and common-mode loops at mid-scale and at +-0.8 V differential.
   * - ``offset``
     - comparator, residue and input paths, servo search
     - The worse path's threshold in every sample, and the decision time at 1 mV.
   * - ``startup``
     - bias loaded by the OTA
     - Time to settle after a supply ramp and after pd release; ibias must end within 8 to 12 uA.
   * - ``convert``
     - whole converter, logic in Icarus through d_cosim, and the ``gain`` deck
     - Codes of eight DC levels against ideal codes, with that corner's measured bank gains.
   * - ``wake``
     - whole converter from a powered-down state with every node at 0 V, and the ``gain`` deck
     - A conversion starting 4.99 us after pd release against a second one of the same level.
   * - ``supply``
     - whole converter
     - Supply current converting and after power-down.

CPU time
--------

.. cpu table: written by doc/cputime.py from a signoff run; do not edit by hand
.. end of cpu table

Crossings
---------

Before the corners count as closed, each block's shortest bench runs once at the corners that the signoff
corners leave out (``make crossings``, ``benches/crossings.toml``). Every figure is recorded here, failures too.

CROSSINGS_TABLE
