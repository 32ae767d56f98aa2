Regulator model
===============

The Python model in ``model/`` describes the regulator by its node equations and by the
currents of its blocks, tabulated from ngspice runs of the blocks at one corner. It gives
the static errors, the large-signal response to any load step at any VIN from 1.6 to
3.3 V, and the same with MN's gate tied low. It is used for records too long for CI (the
load-step grids) and is compared with the transistors on the release recovery.

Equations
---------

The states are VOUT, the pass gate, the node between Rz and Cc, and the input current of
each TRTE comparator as that comparator sees it. With the pass gate g, the Rz-Cc node z
and VOUT o, charge is conserved at the three nodes:

.. code-block:: text

   (Cgs + Cg + Cgd + Cff) dg/dt - (Cgd + Cff) do/dt = Iota(vfb, VSG) + Iwin(up, low, VSG) - (g - z)/Rz
   Cc dz/dt - Cc do/dt = (g - z)/Rz
   (Cout + Cgd + Cff + Cc + Cft) do/dt - (Cgd + Cff) dg/dt - Cc dz/dt = Ipass(VSG, VSD) - Iload - o/Rdiv - Imn(sink) - Ifloor

with vfb = beta o. The TRTE input is the OTA's copy plus the charge that Cff_t injects,
Iin = Icopy(vfb, VSG) + Cft do/dt. Each comparator follows it through a first-order lag,
d(up)/dt = (Iin - up)/tau, with its own time constant for turning on and for turning off.
The window's gate current is split at the middle of the window, so the pull-up sees only
the high comparator's input and the pull-down only the low one's. MN's current is the
sink comparator's input through the MN law of fs_trte.

The pass-current floor is one more state. It follows its law through the floor's own pole,
d(Ifloor)/dt = (min(max(K (I_T - Ipass), 0), Iclamp) - Ifloor)/tau_floor, and while MN
carries more than 1 uA its preset drives it to the clamp with the preset's short time
constant instead.

Parameters
----------

``python3 -m model bench`` is the command bench ``model`` of signoff/funnel_sink.toml. It
runs the decks of ``model/decks`` on the blocks that signoff netlisted for the corner
(``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so fs_ota, fs_trte and fs_comp are their
extracted layouts), writes the fit to ``parameters.json`` in its run folder, reads it
back, and stops with an error if any run fails.

.. list-table::
   :header-rows: 1

   * - Deck
     - Blocks
     - Gives
   * - pass.sp
     - fs_pass
     - Ipass over VSG 0 to 1.6 V and VSD 0 to 2.1 V; Cgs + Cgd and Cgd at 100 kHz over VSG
   * - ota.sp
     - fs_bias, fs_ota, a replica of the TRTE input diode
     - Iota and Icopy over vfb 0.7 to 1.3 V and VSG, at VIN 1.6, 1.8, 2.5 and 3.3 V
   * - trte.sp
     - fs_bias, fs_trte
     - window gate current and Imn over Iin 0 to 4 uA and VSG, at the same VIN
   * - trte_edges.sp
     - fs_bias, fs_trte, fs_floor on MN's gate
     - half-way times of MN, the pull-up and the pull-down after steps of Iin, hence the six lags
   * - passives.sp
     - fs_comp, fs_cout, fs_divider
     - Cc, Cff_g and Rz (10 kHz and 100 MHz), Cft, the gate's parasitic capacitance, Cout, Rdiv, beta
   * - benches/blocks/fs_floor.sp
     - fs_bias, fs_pass, fs_limit, fs_floor
     - K, I_T and the clamp from the floor's sweep, and the preset's time to 90% of the clamp, read by the floor's measure
   * - floor_pole.sp
     - fs_bias, fs_pass, fs_limit, fs_floor
     - tau_floor, from the floor's sink over the pass current in a small-signal run at the no-load point

The bench then runs the step bench of the locked rows (benches/step.sp, 10 uA to 10 mA and
back with 1 us edges) on the same netlist, reads both waveforms with the step measure of
the locked rows, and prints the model's and the transistors' figures, the recovery error
and the model's recovery with MN's gate tied low. When the transistors' VOUT has not settled by the end
of the step's record, the step measure gives their release only as a lower bound, and the
bench then prints no recovery error. The thresholds it prints are the input
currents at which MN carries 1 uA and the pull-down 1 uA, over the copy at 1 mA.

Agreement with the transistors
------------------------------

Specification step, from ``make model-grid`` (``signoff sim signoff/funnel_sink.toml model
--corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/model``), VIN at the corner's vdd:

.. list-table::
   :header-rows: 1

   * - corner (VIN)
     - release, model (us)
     - release, transistors (us)
     - error (%)
     - overshoot, model / transistors (mV)
     - undershoot, model / transistors (mV)
   * - tt (1.8 V)
     - 1.80
     - 1.58
     - 13.9
     - 152 / 142
     - 211 / 271
   * - ss_cold (1.6 V)
     - 2.04
     - 1.94
     - 5.1
     - 135 / 125
     - 175 / 232
   * - ss_hot (1.6 V)
     - 2.81
     - 2.39
     - 17.4
     - 196 / 189
     - 256 / 324
   * - ff_hot (3.3 V)
     - 2.00
     - 1.46
     - 37.0
     - 164 / 161
     - 243 / 306

The locked row model_recovery holds the error at tt to 15%. Three steps of the grid, away
from the specification's step, were run on transistors at tt by ``make model-points``
(``signoff sim model/points.toml model_points --corner tt``), which fits the model in the
same run:

.. list-table::
   :header-rows: 1

   * - VIN, step
     - release, model / transistors (us)
     - error (%)
     - overshoot, model / transistors (mV)
     - undershoot, model / transistors (mV)
   * - 3.3 V, 10 uA to 1 mA
     - 1.87 / 1.51
     - 24.0
     - 88 / 124
     - 122 / 141
   * - 1.6 V, 100 uA to 3 mA
     - 2.05 / 1.71
     - 19.4
     - 87 / 113
     - 105 / 125
   * - 2.5 V, 1 mA to 10 mA
     - 2.53 / 2.10
     - 20.4
     - 88 / 112
     - 99 / 128

The model is slow on the release by 5 to 24% at the specification's step and the three
grid steps, except at ff_hot and VIN 3.3 V (37%), and it gives 13 to 30% less undershoot
everywhere. Each comparator's lag is fitted at one overdrive (the copy's largest value at
the typical gate voltage), while the comparator nodes of the transistors slew faster at a
larger one, and the OTA has no internal pole in the model. The grid's undershoots are
therefore no margin against the 350 mV row, and its release recoveries are on the slow
side where they were compared.

Grids
-----

``make model-grid`` pulses every pair of the loads 10 uA, 30 uA, 100 uA, 300 uA, 1 mA,
3 mA and 10 mA, light to heavy and back with 1 us edges, at VIN 1.6, 1.8, 2.5 and 3.3 V and
at each corner: 336 pulses, recorded with the static errors in ``doc/model_grid.rst``.
No pulse missed a limit of the step rows (350 mV, 350 mV, 5 us). The worst were a release
of 3.14 us (ss_hot, VIN 1.6 V, 100 uA to 10 mA), an overshoot of 196 mV and an undershoot
of 256 mV (both ss_hot, VIN 1.6 V, 10 uA to 10 mA). The model puts the systematic offset at 1.1 to 1.3 mV at the
feedback node, the load regulation from 10 uA to 10 mA at 3.7 to 6.6 mV and the line
regulation within 0.51 mV/V. Mismatch is not modelled.

What TRTE buys
--------------

At tt, VIN 1.8 V, release from 10 mA to 10 uA in 1 us:

.. list-table::
   :header-rows: 1

   * - run
     - release with TRTE (us)
     - release with MN's gate tied low (us)
   * - model (``make model-grid``, tt)
     - 1.80
     - 5.19
   * - transistors (``make without-trte``, patches/no_sink.patch on a copy, drawn and extracted)
     - 1.58
     - 7.91

The window's pull-up still acts in both runs without the sink. On the transistors the
overshoot grew from 142 to 242 mV and the undershoot did not change (271 mV). The model
recovers sooner than the transistors without the sink because its pull-up lets go as the
copy falls, while the divider's 0.67 uA and the light load alone discharge Cout.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - caught by
   * - high_threshold, high_threshold_model
     - XMT3, the sink comparator's threshold source, drawn at 6 pbias units (3 times the
       balanced copy) instead of 3
     - release_recovery (8.25 us at tt, 6.90 ss_cold, 8.39 ss_hot; at ff_hot VOUT swings
       from 1.07 to 1.31 V for the rest of the record, read as a lower bound of 26.6 us)
       and model_high_threshold (2.97 at tt and at ff_hot)
   * - feedforward_cap
     - the units of Cff_g drawn 10 um wide instead of 30 um (Cff_g at a third)
     - undershoot at ss_hot (357.2 mV against 350)

With the high threshold fault the model bench at tt fitted a high threshold of
2.97 times the balanced copy and printed a release of 5.26 us on the model and
8.25 us on the transistors, against 1.80 and 1.58 us without it (``signoff sim signoff/funnel_sink.toml model --corner tt`` on a patched copy).
At ff_hot the same bench on the patched copy (``signoff sim signoff/funnel_sink.toml model
--corner ff_hot``) fitted 2.97 again; its transistor step did not settle, so that run
gives the transistor release only as a lower bound (26.6 us) and prints no model error.

Cc at a third of its value, the first candidate for the second fault, fails no row. The
loop bench at every corner, load and VIN gave a phase margin of at least 53.2 degrees
(ff_hot, 3.3 V, 10 uA) and a gain margin of at least 17.3 dB, because Cff_g keeps 18 pF
between gate and VOUT. fs_pass with one of its four blocks left out gave a dropout of at
most 228 mV at ss_hot, also within the 250 mV row. Cff_g at a third is caught with 7 mV
to spare at one corner only.
