Crossings of the ranges
=======================

The locked corners pair slow transistors with slow passives at VIN 1.6 V and fast
transistors with fast passives at VIN 3.3 V. The specification's ranges also allow the
crossings of those choices, so every block bench is run once at four more corners, outside
CI. Each crossing moves one range of a locked corner to its other end.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - temperature
     - VIN
     - rhigh, rppd and MIM
     - crossed from
   * - ss_cold_3v3
     - ss
     - -40 C
     - 3.3 V
     - wcs
     - ss_cold, VIN at the top of its range
   * - ff_hot_1v6
     - ff
     - 85 C
     - 1.6 V
     - bcs
     - ff_hot, VIN at the bottom of its range
   * - ss_hot_bcs
     - ss
     - 85 C
     - 1.6 V
     - bcs
     - ss_hot, passives against the transistors
   * - ff_hot_wcs
     - ff
     - 85 C
     - 3.3 V
     - wcs
     - ff_hot, passives against the transistors

Slow and cold at VIN 1.6 V is the locked ss_cold corner, where CI already runs every block
bench.

Running them
------------

The crossings live in ``crossings/funnel_sink.toml``, which includes
``signoff/funnel_sink.toml`` and adds the four corners. It is kept outside ``signoff/`` so
that ``make signoff`` does not run it. ``make crossings`` draws the core and runs::

   signoff sim crossings/funnel_sink.toml bias_block ota_block trte_block comp_block \
     --corner ss_cold_3v3,ff_hot_1v6,ss_hot_bcs,ff_hot_wcs --samples 0 -j 2 --out build/crossings

The figures below came from that ``signoff sim`` command, run on the drawn core already in
``build/layout``. fs_ota, fs_trte and fs_comp were the extracted core (capacitance only), and
fs_bias, fs_pass and fs_divider were schematics. Every run is nominal, because
``--samples 0`` leaves the sampled rows out. The whole set took 62 s on two cores.

Each bench keeps the conditions of its rows:

- fs_bias's bench runs at the corner's VIN.
- fs_ota's bench runs at VIN 1.3 V with 10 uA and 1 mA of load, as its rows do.
- fs_trte's bench runs at the corner's VIN. Its rows are sampled, so they are not judged
  here, and their limits are listed beside the figures instead.
- fs_comp holds no supply. Its Cc ratio is printed by a stretch row of the crossings
  configuration and is judged by ``miller_cap`` in ``signoff/core.toml``.

Results
-------

No block stopped working and no row was missed at any crossing.

.. list-table:: fs_bias (bias_block)
   :header-rows: 1

   * - figure
     - limit
     - ss_cold_3v3
     - ff_hot_1v6
     - ss_hot_bcs
     - ff_hot_wcs
   * - enable with ibias absent (V)
     - <= 0.1
     - 5.7e-05
     - 4.2e-05
     - 4.3e-05
     - 6.0e-05
   * - enable before ibias, en tied to vin (V)
     - <= 0.1
     - 0.024
     - 0.018
     - 0.030
     - 0.019
   * - en to disable low (us)
     -
     - 14.4
     - 10.8
     - 12.1
     - 11.9
   * - VIN current, enabled (uA)
     -
     - 1.35
     - 1.06
     - 1.02
     - 1.44

.. list-table:: fs_ota (ota_block), VIN 1.3 V, 10 uA and then 1 mA in each cell
   :header-rows: 1

   * - figure
     - limit
     - ss_cold_3v3
     - ff_hot_1v6
     - ss_hot_bcs
     - ff_hot_wcs
   * - gate-side VDS - VDSAT (mV)
     - >= 50
     - 362 and 179
     - 488 and 232
     - 448 and 185
     - 490 and 232
   * - diode-side VDS - VDSAT (mV)
     - >= 50
     - 71.0 and 72.9
     - 89.0 and 91.4
     - 60.3 and 62.7
     - 89.0 and 91.4
   * - tail VDS - VDSAT (mV)
     - >= 50
     - 117 and 115
     - 225 and 222
     - 147 and 145
     - 225 and 222
   * - open-loop gain (dB)
     - >= 36
     - 39.1 and 37.1
     - 39.3 and 38.5
     - 39.9 and 37.7
     - 39.3 and 38.5

.. list-table:: fs_trte (trte_block), at the corner's VIN
   :header-rows: 1

   * - figure
     - limit
     - ss_cold_3v3
     - ff_hot_1v6
     - ss_hot_bcs
     - ff_hot_wcs
   * - high threshold over the balanced copy
     - 1.2 to 1.8
     - 1.534
     - 1.528
     - 1.533
     - 1.526
   * - low threshold over the balanced copy
     - 0.4 to 0.6
     - 0.504
     - 0.508
     - 0.508
     - 0.510
   * - MN peak current (uA)
     - <= 600
     - 225
     - 206
     - 204
     - 215
   * - MN current at rest (nA)
     - <= 3
     - 5.0e-05
     - 0.070
     - 0.0098
     - 0.070
   * - gate pull-up (uA)
     -
     - 18.8
     - 18.8
     - 17.8
     - 19.4
   * - gate pull-down (uA)
     -
     - 21.0
     - 19.1
     - 18.6
     - 21.8
   * - MN turn-on (ns)
     -
     - 144
     - 152
     - 164
     - 149
   * - MN turn-off (ns)
     -
     - 187
     - 205
     - 218
     - 205

.. list-table:: fs_comp (comp_block)
   :header-rows: 1

   * - figure
     - limit
     - ss_cold_3v3
     - ff_hot_1v6
     - ss_hot_bcs
     - ff_hot_wcs
   * - Cc over its design value
     - 0.9 to 1.1
     - 1.001
     - 1.002
     - 1.002
     - 1.001
   * - Cc (pF)
     -
     - 13.42
     - 11.00
     - 11.00
     - 13.43
   * - Rz (kOhm)
     -
     - 21.7
     - 18.1
     - 18.1
     - 22.1

The least margin is on the diode-side input device of fs_ota at ss_hot_bcs, 60.3 mV
against 50 mV. That device's drain sits one PMOS diode below VIN, so its headroom follows
the load's VSG and not the passives, and it is 60.3 mV at the locked ss_hot corner too.
