Logic flow
==========

The conversion logic (``adc_logic``: ``seq``, ``correct``, ``recon`` and ``isolate``) goes through the
stock OpenROAD-flow-scripts flow of the sky130hd platform, driven by ``flow/run.py``. The design's settings
are ``flow/config.mk``, ``flow/logic.mk`` (top and sources, shared with the gate-level netlist of the supply
bench) and the constraints ``flow/logic.sdc``. The flow works in ``build/flow`` (in the run folder under
``signoff``), and nothing is copied into the repository or into the flow's own tree.

Timing setup
------------

.. list-table::
   :header-rows: 1

   * - Item
     - Setting
   * - clock
     - ``clk``, 714 ns (1.4 MHz), 0.2 ns uncertainty
   * - inputs
     - driven by ``sky130_fd_sc_hd__inv_1``, 0 to 100 ns after the rising edge
   * - outputs
     - 10 fF, required 50 ns before the rising edge, held 0 ns
   * - derate
     - 5 %, early and late
   * - slow corner
     - ``ss_100C_1v60`` Liberty, maximum RC rules (``rules.openrcx.sky130A.max.calibre``)
   * - fast corner
     - ``ff_n40C_1v95`` Liberty, minimum RC rules (``rules.openrcx.sky130A.min.calibre``)
   * - leakage
     - ``ff_100C_1v95`` Liberty

The flow repairs both corners (``CORNERS = slow fast``) with a hold margin of 0.1 ns. After routing, the
script extracts the routed design once for each corner with that corner's rules, and times it with OpenSTA
against the same SDC. The violations figure is the sum of the router's remaining DRC markers, antenna
violations, and maximum slew and capacitance violations at both corners. A failed step, a missing report or
an unparsed figure stops the script with a non-zero exit. ``make lvs`` of the flow is not run, because it
fails as installed.

Results
-------

Run: the ``flow`` bench of the clean-clone signoff run of commit 0dacc78 (``python3 flow/run.py``, four
threads for the flow, one for the reports). These are flow results from the routed layout with extracted
parasitics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup slack
     - 227.2 ns
     - 248.6 ns
   * - worst hold slack
     - 0.740 ns
     - 0.0964 ns
   * - slew and capacitance violations
     - 0
     - 0
   * - antenna violations
     - 0
     - 0

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - routing violations
     - 0
   * - violations, total (``flow.violations``)
     - 0
   * - standard cells, without taps and fill
     - 2,906
   * - cell area
     - 27,127 um2
   * - leakage at ``ff_100C_1v95``
     - 16.2 uA
   * - CPU time of the whole script
     - 888 s

The leakage is read from the Liberty tables at 1.95 V and 100 C. It is over the 1 uA power-down limit on its
own, which is why the logic sits on the switched rail. The power-down figure of the ``supply`` bench
simulates the same logic as kit cells behind the header instead of taking this number.

Gate-level netlist for the supply bench
---------------------------------------

``make gates`` synthesizes the same sources with yosys to ``sky130_fd_sc_hd`` cells of the typical library
(``flow/netlist.tcl``) into ``build/netlist/logic.v``, and ``flow/spice.py`` writes it as SPICE subcircuits of
kit cells, ``build/netlist/logic.spice``. ``isolate`` stays a module of its own, so its cells are powered from
the always-on pin ``vdd_on`` while the rest runs from ``vdd``. The netlist has about 3,450 cell instances (counted in the netlist at commit 1b1497a), more than the flow's
2,906, because the flow's synthesis script maps arithmetic differently and resizes after placement.

``benches/logic_supply.sp`` places that netlist on ``vddl`` behind the same high-Vt header and decoupling
device as ``spice/adc.spice``, with ``isolate`` on ``vdd``. Clock, reset, start, pd and the decisions come from
sources with 1 ns edges through 100 ohm and kit cells on a separate supply, as in ``clkgen``. It runs one
conversion in cycles 3 to 16 with the radix words at 1.95, the reconstruction in the tail, then sleep from
21 us. The active figure is the charge of the conversion window plus that of the reconstruction window, over
one conversion time, because back-to-back conversions overlap the two. The deck sets ``chgtol=1e-15`` for the
kit flip-flops.

``benches/supply.py`` runs the converter deck (``benches/supply.sp``) and the logic deck side by side and
prints their sums as ``idd_active_ua`` and ``idd_pd_ua``, with the parts as ``converter_active_ua``,
``converter_pd_ua``, ``logic_active_ua`` and ``logic_pd_ua``. Each deck has its own header, so the header's
own off-state current is counted twice in power-down, and the sum is an upper bound. ``make supply-logic``
runs it through ``benches/supply_logic.toml``. The signoff configuration keeps the converter deck alone for the
supply rows, because the logic deck cannot finish within CI (below), and ``signoff/pending`` lists the missing
logic share.

Cost of the logic deck
----------------------

The logic deck is too slow for CI as it stands. With the 3,260-cell netlist of commit e5d4972, a cut-down copy of
``benches/logic_supply.sp`` that stopped at 1.5 us (tt_1v80_27C, one core, commit e5d4972) had not finished
after 19 CPU-minutes and held 6.4 GB, so the whole 30 us deck would take hours. A 6 us copy held in power-down from the start (ff_1v98_85C, sleep
and pd high, nothing switching) had not finished after 23 CPU-minutes either. With ``seq`` alone (98 cells)
the whole deck took 217 s. No figure of ``supply`` with the synthesized logic has been measured yet.
