Switches
========

Every switch of the multiplying stage is a transmission gate of low-Vt devices (``nfet_01v8_lvt`` at
0.15 um and ``pfet_01v8_lvt`` at its minimum length of 0.35 um), in one of nine variants sized for its role.
The variants and their drivers are in ``spice/tgate.spice``. Each control signal drives the nfet gates of its
group directly and the pfet gates through one complement inverter placed beside the group.

Low-Vt devices were chosen over a boosted gate drive. At ss, 1.62 V and -40 C a standard gate has both
halves near threshold at mid-rail. The earlier gate (nfet 2 um, pfet 4 um, both at 0.15 um) measured
120 kOhm at 0.8 V on its own and reached 80 to 450 kOhm in the converter, while the same widths as low-Vt
devices give 7.6 kOhm. A boosted gate would need a charge pump for each control signal and a check of the
gate rating, and the low-Vt devices need neither.

Variants
--------

The limit is the largest on-resistance allowed from 0.4 to 1.2 V at ss_1v62_m40C. The top plates and the
OTA inputs sit at vrefp (1.2 V), so the switches on them are judged at 1.2 V only.

.. list-table::
   :header-rows: 1
   :widths: 14 7 7 28 8 36

   * - Variant
     - nfet W (um)
     - pfet W (um)
     - Instances in mdac
     - Limit (kOhm)
     - Sizing
   * - ``tgate_top``
     - 0.42
     - 1
     - ``xa_top``, ``xb_top``
     -
     - Small, because its channel charge lands on the sampled top plate.
   * - ``tgate_amp``
     - 1
     - 4
     - ``xa_amp``, ``xb_amp``
     -
     - In series with the OTA input capacitance inside the loop.
   * - ``tgate_sample``
     - 0.5
     - 1
     - ``xa_ins``, ``xa_inf``, ``xa_sout``, ``xb_sout``
     - 140
     - The bottom plates open after the top plate, so their charge injection does not reach the sample.
   * - ``tgate_feedback``
     - 2
     - 6
     - ``xa_fout``, ``xb_fout``
     - 13
     - In series with the feedback capacitor, where it sets a pole of the loop.
   * - ``tgate_dac``
     - 1
     - 2
     - ``xa_dacp``, ``xa_dacn``, ``xb_dacp``, ``xb_dacn``
     -
     - Conducts only at vrefn (nfet) or vrefp (pfet).
   * - ``tgate_clear``
     - 0.42
     - 0.84
     - ``xa_clr*``, ``xb_clr*``
     -
     - A clear lasts at least one cycle.
   * - ``tgate_short``
     - 4
     - 12
     - ``xrst_o``
     - 4
     - Must remove the residue from the OTA outputs between e2 and e3.
   * - ``tgate_reset``
     - 1
     - 4
     - ``xrst_p``, ``xrst_n``
     -
     - The output short kicks the OTA inputs by about 0.25 V at e2, and they must be back at vrefp by e3.
   * - ``tgate_cmfb``
     - 0.42
     - 0.84
     - ``xcmfb.xg1`` to ``xcmfb.xg8``
     -
     - Refreshes 66 fF in half a cycle.

Drivers
-------

Every driver has a high-Vt pfet, because a driver whose input is high in power-down (the top plates, the
bank clears and the OTA reset) holds its output low through that pfet.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 54

   * - Driver
     - nfet W/L (um)
     - pfet W/L (um)
     - Groups
   * - ``tgate_inv``
     - 0.42/0.15
     - 0.84/0.15
     - top plate, sampling, DAC, clear, CMFB
   * - ``tgate_inv_wide``
     - 1/0.15
     - 2/0.15
     - feedback, output short
   * - ``tgate_inv_reset``
     - 1/0.15
     - 4/0.15
     - OTA input reset
   * - ``tgate_inv_amp``
     - 0.42/1
     - 0.84/0.15
     - amplify

At e3 the OTA input reset opens and an amplify switch closes on the same edge. At vrefp only the pfets
conduct, so the pfet gate edges set the order. The reset driver pulls up fast and the amplify driver pulls
down slowly, so the reset pfets open first and the top plates are never joined to vrefp through the reset.
The output short has its own driver to keep the wide short off the reset's edge. With ``ota_rst`` and
``a_amp`` switching together, ``benches/switch_edges.sp`` must print a positive ``reset_lead_ps`` at every
corner.

Sharing one driver for each control signal took mdac from 251 to 195 MOSFETs. The schematic has 17
drivers in mdac and 2 in the CMFB.

Power-down
----------

In power-down the closed clamps hold the plates and the OTA nets at vcm, vrefp or vss. Every open switch
then either has no voltage across it or has both of its gates reverse-biased by at least 0.4 V, so the
low-Vt devices add little leakage.
``benches/mdac_pd.sp`` holds mdac and bias in power-down with the switch controls in their clkgen states,
supplied from a source of their own, and takes the current into each source over the last microsecond. The
analog share of the power-down budget is 0.4 uA at ff_1v98_85C.

Results
-------

The tables below are rewritten by ``python3 benches/switch_table.py``, which runs the benches through
``benches/switch.toml``.

.. switch tables begin
.. switch tables end
