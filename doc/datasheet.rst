funnel-sink capless 1.2 V LDO
=============================

funnel-sink is a capless low-dropout regulator for an always-on 1.2 V domain on IHP
SG13G2. It regulates 1.2 V from VIN 1.6 to 3.3 V for loads from 10 uA to 10 mA, with
100 pF of MIM capacitance on chip and no external capacitor. A PMOS pass device sources
load steps quickly. After a load release only the light load would pull VOUT back down,
so a Transient Recovery Time Enhancement (TRTE) path sinks the overshoot through an NMOS
(MN) and pulls the pass gate up. At rest the TRTE path is off and the regulator is
class A.

Features
--------

- 1.2 V from VIN 1.6 to 3.3 V, 10 uA to 10 mA, with no trim
- 100 pF of cap_cmim on chip (fs_cout holds 101 pF), no external capacitor
- Ground current under 10 uA at 10 uA load at tt
- Release recovery within 5 us for a 10 mA to 10 uA step with 1 us edges
- TRTE window at 0.5 and 1.5 times the balanced copy current, off at every static load
- VIN edge boost, which moves the pass gate with VIN during fast line steps
- Reference soft start, so VOUT approaches 1.2 V from below
- Output current limit near 21 mA, held into a short of 0.1 Ohm
- Stable with no load, through a pass-current floor that sinks only while the pass current
  is below about 8 uA, and off at 10 uA of load
- Enable pin referred to VIN, every internal node held at a rail while disabled
- sg13_hv MOS, rhigh, rppd and cap_cmim only, every device with a gate swing to VIN at its
  rated length

Block diagram
-------------

::

     vin ──┬──────────────────────────────────────────────────────┐
           │                                                      │
     en ──► fs_bias ── nbias, pbias, enable/disable ──► all blocks│
    ibias ─►                                                      │
                                                                  ▼
    vref ──► fs_softstart ── vref_soft ──► fs_ota (+) ── gate ──► fs_pass ──┬──► vout
             (2 MOhm, 4 pF)     vfb ──► fs_ota (-)    ▲  ▲  ▲                │
                                         │ copy       │  │  fs_limit         │
                                         │            │  │ window and        │
                                         ▼            │  │ VIN edge boost    │
                       fs_trte: window at 0.5x and 1.5x of the copy, MN ◄────┤
                                         ▲ trte_in                           │
                                         └── fs_comp: Cc + Rz, Cff_g, Cff_t ◄┤
                                                                             │
                        vfb ◄── fs_divider (six rhigh units) ◄───────────────┤
         fs_limit tap, MN's gate ──► fs_floor (sink below I_T) ◄─────────────┤
                                fs_cout (101 pF of cap_cmim) ◄───────────────┘

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Block
     - Contents
     - Netlist in signoff
   * - fs_bias
     - enable buffer, nbias and pbias rails, ready detector
     - schematic with estimated wire loads
   * - fs_softstart
     - reference filter emptied while disabled, VIN ramp compensation, VOUT discharge while
       disabled
     - schematic with estimated wire loads
   * - fs_ota
     - five-transistor OTA with a 4 uA tail, copy device, gate pull-up while disabled
     - extracted layout (capacitance)
   * - fs_trte
     - copy mirror, window comparators, MN, gate pull-up and pull-down, VIN edge boost,
       disable holds
     - extracted layout (capacitance)
   * - fs_comp
     - Miller Cc with an rppd Rz, Cff_g from vout to the gate, Cff_t from vout to trte_in
     - extracted layout (capacitance)
   * - fs_pass
     - PMOS pass device
     - schematic with estimated wire loads
   * - fs_divider
     - six rhigh units, ratio 5/6
     - schematic with estimated wire loads
   * - fs_cout
     - 101 pF of cap_cmim
     - schematic with estimated wire loads
   * - fs_limit
     - sense drain servo, 20 uA threshold, gate pull-up of gain 22, tap of the sensed current
       to the floor
     - schematic
   * - fs_floor
     - pass-current floor: threshold, sink of gain K with its clamp, fast-on preset from
       MN's gate
     - schematic with estimated wire loads

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 20 58

   * - Pin
     - Direction
     - Range
     - Description
   * - vin
     - supply
     - 1.6 to 3.3 V
     - Input supply and source of the pass device.
   * - vss
     - ground
     - 0 V
     - Ground and substrate.
   * - vout
     - output
     - 1.2 V, 10 uA to 10 mA
     - Regulated output with 101 pF on chip. It is held at vss while the regulator is
       disabled.
   * - vref
     - input
     - 1.0 V
     - Reference from a bandgap buffer. The testbenches drive it through 10 kOhm with 1 pF
       to vss. It enters the OTA through the 2 MOhm and 4 pF soft-start filter and draws
       no DC current while enabled. While disabled the filter is emptied, so the pin sees
       2 MOhm to vss.
   * - ibias
     - input
     - 100 nA into the pin
     - Bias current into an NMOS diode in fs_bias, from which every nbias and pbias current
       is mirrored. The testbenches use a current source with 1 GOhm and 0.5 pF in
       parallel. While disabled the pin is pulled to vss.
   * - en
     - input
     - 0 V or VIN
     - High enables the regulator. The input is a CMOS buffer supplied from vin, so its
       levels are referred to VIN. The testbenches drive it through 1 kOhm with a 100 ns
       edge.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VIN
     - 1.6
     - 1.8
     - 3.3
     - V
   * - Load current
     - 0.01
     -
     - 10
     - mA
   * - Output capacitance, on chip only
     -
     - 100
     -
     - pF
   * - Temperature
     - \-40
     - 27
     - 85
     - C
   * - vref
     -
     - 1.0
     -
     - V
   * - ibias
     -
     - 100
     -
     - nA

Every row is judged at the locked corners below. A row that names its own VIN takes it in
place of the corner's, and the dropout and line benches sweep or step VIN themselves.
Rows over mismatch add 16 fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 16 44

   * - Corner
     - MOS
     - VIN
     - Temperature
     - rhigh, rppd and MIM
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.6 V
     - \-40 C
     - wcs (high sheet resistance and capacitance)
   * - ss_hot
     - ss
     - 1.6 V
     - 85 C
     - wcs
   * - ff_hot
     - ff
     - 3.3 V
     - 85 C
     - bcs (low sheet resistance and capacitance)

Electrical characteristics
--------------------------

The table is generated by ``tools/datasheet.py`` from the values that ``signoff run
signoff/funnel_sink.toml`` writes, and it names its run at its head. Every row is
simulated on transistors with the kit's models. fs_ota, fs_trte and fs_comp enter from
their extracted layouts and the other five blocks from their schematics, so signoff's own
table reports these rows as met on the schematic. Locked rows are the specification's,
project rows are the project's own checks, and stretch rows gate nothing.

.. include:: datasheet_table.rst

Typical performance curves
--------------------------

.. figure:: figures/step_tt.png
   :width: 80%

   Load step from 10 uA to 10 mA and back with 1 us edges, tt, VIN 1.8 V (load and
   VOUT). The image names the run that made it.

.. figure:: figures/line_tt.png
   :width: 80%

   Line step of VIN from 1.8 to 3.3 V in 1 us and back, tt, 1 mA. The image names the run
   that made it.

.. figure:: figures/psrr_tt.png
   :width: 80%

   Supply rejection against frequency, tt, 1 mA. The image names the run that made it.

.. figure:: figures/dropout_tt.png
   :width: 80%

   VOUT against VIN near dropout, tt, 10 mA. The image names the run that made it.

.. figure:: figures/loop_tt.png
   :width: 80%

   Loop gain and phase by Tian's method, tt. The image names the run that made it.

.. figure:: figures/startup_tt.png
   :width: 80%

   Start-up after en rises, tt. The image names the run that made it.

.. figure:: figures/limit_tt.png
   :width: 80%

   Output current and VOUT against load resistance, tt, VIN 1.6, 1.8 and 3.3 V, with
   10 uA of further load. The image names the run that made it.

.. figure:: figures/ground_tt.png
   :width: 80%

   Ground current and the floor's sink against load from no load to 10 mA, tt, VIN 3.0 V.
   The floor's sink fades out near 7 uA of load. The image names the run that made it.

.. figure:: figures/noise_tt.png
   :width: 80%

   Output noise density, tt. The image names the run that made it.

.. figure:: figures/model_vs_transistors_tt.png
   :width: 80%

   Release recovery of the Python model against the transistors, tt. The image names the
   run that made it.

.. figure:: figures/layout_fs_ota.png
   :width: 40%

   Layout of fs_ota. The image names the run that drew it.

.. figure:: figures/layout_fs_trte.png
   :width: 40%

   Layout of fs_trte. The image names the run that drew it.

.. figure:: figures/layout_fs_comp.png
   :width: 60%

   Layout of fs_comp. The image names the run that drew it.

TRTE principle
--------------

The technique follows the paper on a low-quiescent-current LDO regulator with transient
recovery time enhancement, Section II. There a copy of the error amplifier's current on
the feedback side is compared with a fixed reference current, and an NMOS at the output
sinks VOUT while the copy exceeds it. funnel-sink adds a second threshold below the
balanced copy and lets both sides act on the pass gate as well. The recovery time is defined as in Section III of
the same paper, from the VOUT peak to within 1% of the final value.

In funnel-sink the feedback input vfb sits on the diode side of the OTA, so a rise of VOUT
raises the diode-side current. A copy device shares the diode's gate and delivers a
ratioed image of that current, about 1 uA when the loop is balanced. The copy flows into
an NMOS diode at trte_in, whose mirror has three outputs. Each output meets a PMOS
threshold source taken from pbias:

- the high comparator node at 1.5 times the balanced copy, which drives the gate pull-up
- the sink comparator node, also at 1.5 times, which drives MN
- the low comparator node at 0.5 times, which drives the gate pull-down

At rest the two high nodes sit near vin and the low node near vss, so MN and both gate
sources are off and the regulator is class A.

When the load is released, VOUT overshoots and the copy rises above 1.5 times its
balanced value. The excess current flows in a PMOS diode on each high node and is
mirrored. On the sink side it sets MN's gate through a diode, so MN's current is
proportional to the excess copy. A starved source of 8 uA, which MN mirrors 40 times,
bounds that current whatever VIN is. On the pull-up side it is mirrored 400 times onto the pass gate, up to a limit of
about 19 uA at rest, and cuts the pass device. Both let go as VOUT returns into the
window, so the gate is not carried past its light-load level. Cff_t injects C dV/dt of
VOUT into trte_in, so a fast overshoot raises the copy before the OTA has steered.

When a load step pulls VOUT down, the copy falls below 0.5 times its balanced value and
the low node rises. A 20 uA source then pulls the pass gate down and helps the
slew-limited OTA through the undershoot. The window's sources act on the gate only and
never on the copy, so they cannot hold themselves on.

A VIN step of 1.5 V in 1 us needs about 45 uA to move the pass gate with VIN against the
30 pF of fs_comp. The VIN edge boost adds this current only while VIN moves. A node held by
1.9 pF of MIM to vss carries C dVIN/dt. On a rise 16 times that current is added to the
pull-up limit, and on a fall 16 times it is sunk from the gate.

Enable and start-up
-------------------

While en is low, fs_bias cuts nbias and pbias, fs_ota pulls the pass gate to vin, the
soft-start filter and VOUT are held at vss, and fs_trte holds each comparator node at its
rail. VIN then draws leakage only. When en rises, enable is asserted once pbias carries
about 60% of its current, and the hold switches release. The reference reaches the OTA
through the soft-start filter with a time constant of about 8 us, so VOUT approaches
1.2 V from below. The time constant is long enough that, with en tied to vin, a VIN ramp
of 100 us does not leave the loop in dropout after the soft start. While VIN rises, the
pass gate must rise with it, and the OTA needs an input offset to drive it; a capacitor
from vin whose current is mirrored out of the filter (at most 10 nA) lowers the target by
about as much, so VOUT stays in its band during the ramp.

When the hold switches release, VOUT and vfb are near 0 V, the OTA's tail has no headroom
and the copy reads below half its balanced value, so the window's low side pulls the gate
down. VOUT jumps to about 0.8 V (tt, 1 mA, VIN 1.8 V), ahead of the soft-start target.
While vfb sits near 0.6 V the tail has only just enough headroom: the copy crosses the low
threshold back and forth, the low side toggles, and VOUT ripples by about 45 mV around
0.75 V for some 8 us, until the target passes it and VOUT follows the target. MN stays off
throughout (under 0.02 uA). The start-up rows hold the time to the band and the peak, not
this ripple. (Read from ``signoff sim signoff/funnel_sink.toml static --corner tt --at
vdd=1.8 --at iload=1m`` with the gate, vref_soft, vfb and the window's nodes saved.)

At light load the start-up looks different in two ways, read from the static runs of the
CI run of b92f3a2 (384 runs over mismatch, with MN's current and VOUT saved):

- At the release VOUT dips below ground before the pass device conducts, by 73.6 to
  121.7 mV at 10 uA of load, 24.8 to 43.4 mV at 1 mA and under 8 mV at 10 mA. The gate
  falls from vin at that moment, and its coupling through Cff_g is the likely cause, which
  was not traced further.
- At 10 uA of load the jump overshoots the soft-start target enough that MN fires once,
  with a peak of 1.2 to 80.5 uA, and its gate presets the floor to its clamp. At 1 mA and
  10 mA MN stays under 0.4 uA.

No row holds either, and neither was seen to disturb the start-up time or peak.

The start-up figures hold into a resistive load (1.2 V / load in the static bench), or into
any load that draws no current with VOUT at vss. While the regulator is disabled,
fs_softstart's discharge switch holds VOUT at vss, and an ideal current sink that is on
before en pulls VOUT below vss through that switch and the junctions on vout. Into such a
sink the regulator failed to start at ss_cold, VIN 1.6 V on some mismatch samples. No load
on the chip can draw current with VOUT below vss.

Current limit
-------------

One whole 15 um finger of the pass array (1:200) shares the pass device's gate and source.
fs_limit holds its drain at VOUT with a servo and a matched cascode, so that the finger
sees the same VSD as the array. The sensed current is mirrored 5:1 down onto a threshold
of 20 uA made of pbias units, and the excess above it is mirrored about 22 times onto the
pass gate through a ceiling of about 100 uA. Out of limit every node of fs_limit sits at a
rail and the pull-up is off.

In limit the pull-up must overcome whatever pulls the gate down. In a short the OTA's tail
and the window's low side give 24 uA, so the limit settles near 200 x 5 x (20 uA + 24 uA /
22) = 21 mA. Before VOUT has fallen far enough to start the low side, only the OTA's tail
pulls the gate down, and the limit is near 20.2 mA. VOUT therefore steps down by some
60 mV at about 20 mA, where the low side switches in, and then falls with the load
resistance while the current rises slowly to 22 mA (curve above). When the servo cannot
hold the sense drain at VOUT, as in a short, the finger reads low, so the limit errs high. On removal of a short VOUT overshoots and
recovers through the loop, without a new soft start.

Known limitations
-----------------

The figures below are from the signoff run signoff/funnel_sink.toml in the CI run of
revision b92f3a2. Every open row stands in signoff's pending list of the project.

- With en tied to vin and VIN ramped from 0 V, VOUT rises before the bias arrives. It
  reached 169.4 to 239.0 mV over the corners against the 100 mV row. The pass device
  conducts near VIN 0.65 V, before the enable logic has the supply to hold its gate. A
  stronger gate pull-up, a capacitor from vin to disable and larger discharge switches
  were tried and recorded without success. Only the case with en tied to vin was run.
- Between en and VOUT first reaching 1.164 V, VOUT falls back by 104.7 to 375.6 mV over the
  static conditions (row of 10 mV). The release of the VIN edge boost and the window's low
  side, which fires while the soft start is below the OTA's input range, cause it (see
  Enable and start-up).
- With en tied to vin, VOUT peaks at up to 1.2538 V on a VIN ramp of 220 us at ff_hot,
  against 1.236 V, and the 46, 150 and 320 us ramps at ff_hot are over too. On the slow
  ramps the soft start ends while VIN still holds the loop in dropout. Ramps of 100 us peak
  at 1.2171 V at worst. The 15 us ramp at tt has no value, because ngspice stopped on its
  time step.
- On removal of a 0.1 Ohm short VOUT recovers through the loop rather than through a new
  soft start, and peaks at up to 1.3535 V (ff_hot, VIN 3.3 V) with 149.7 mV of overshoot.
  An overload that leaves VOUT partly up in current limit, near 1.0 V, peaks far higher on
  its removal than a short does, well above 1.236 V. No row holds that case.
- Start-up from en into 1.2 V / load takes up to 82.0 us (ss_cold, VIN 3.3 V, 10 mA). Enable
  and start-up gives the case of an ideal current sink that is on before en.
- The model's release recovery is within 14.2% of the transistors at tt in the same run.
  The model grid in the model notes, from an earlier revision, found it 17 to 37% slow at
  ss_hot and ff_hot.
- The mean of rise and release recovery reached 2.47 us at ss_hot against the 2 us
  stretch row.
- The pass-current floor's sink at 10 uA of load reached 257.5 nA (ss_cold, VIN 3.3 V, one
  of 16 seeds) against 50 nA, and 13 of 128 runs are over it, because the floor's threshold
  spreads by about 0.8 uA over mismatch. It then adds to the ground current, which over 16
  seeds at ff_hot and VIN 3.0 V is 9.57 to 11.49 uA.
- The loop bench misses one point of the specification's rows (ss_cold, 10 uA, VIN 3.3 V)
  and five of the no-load rows, where ngspice settles its operating point on a false
  solution or finds none.
- At 10 mA the sensed current (50 uA) and its two copies in fs_limit add about 70 uA to the
  ground current, which reaches 84.4 uA over the static runs.
- fs_bias, fs_softstart, fs_pass, fs_limit, fs_floor, fs_divider and fs_cout have no layout. Their
  wiring is an estimate, which matters most for the pass device and the output capacitor.
- Small-signal supply rejection falls to close to 0 dB above the loop's crossover. The
  psrr bench of the same run printed 0.26 dB at 1 MHz at tt. Large VIN steps are caught by
  the VIN edge boost, which does not act on small ripple.
- No row judges output noise, the en switching threshold or the voltage at the ibias pin.
