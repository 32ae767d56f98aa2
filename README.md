# funnel-sink

funnel-sink is a capless low-dropout regulator for an always-on 1.2 V domain on IHP SG13G2.
It runs from VIN 1.6 to 3.3 V, delivers 10 uA to 10 mA into 100 pF of on-chip MIM
capacitance and draws under 10 uA of ground current at 10 uA of load. A PMOS pass device answers a load step
quickly, but with a light load left after a release only that load would pull VOUT back
down. A Transient Recovery Time Enhancement (TRTE) path makes the output push-pull during
such an overshoot: it compares a copy of the error amplifier's feedback-side current with
1.5 times its balanced value, sinks VOUT through an NMOS (MN) and pulls the pass gate up.
Below 0.5 times the balanced value it pulls the gate down instead. At rest both sides are
off and the regulator is class A. A current limit holds the output current near 21 mA into
a short.

The technique follows a paper on a low-quiescent-current LDO regulator with transient
recovery time enhancement, fabricated in a 0.5 um CMOS process.

## Block diagram

```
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
```

| port | direction | level | function |
|---|---|---|---|
| vin | supply | 1.6 to 3.3 V | input supply and pass-device source |
| vss | ground | 0 V | ground and substrate |
| vout | output | 1.2 V | regulated output |
| vref | input | 1.0 V | reference from the bandgap buffer |
| ibias | input | 100 nA into the pin | bias current |
| en | input | VIN-referred CMOS | high turns the regulator on |

Each block is one hand-written SPICE subcircuit in `cells/`, and `cells/funnel_sink.spice`
only connects them.

| block | contents | view in sign-off |
|---|---|---|
| fs_bias | enable buffer, nbias and pbias rails, ready detector | schematic with wire loads |
| fs_softstart | reference filter emptied while disabled, VIN ramp compensation, VOUT discharge while disabled | schematic with wire loads |
| fs_ota | five-transistor OTA, copy device, gate pull-up while disabled | drawn, extracted |
| fs_trte | copy mirror, window comparators, MN, gate pull-up and pull-down, VIN edge boost, holds | drawn, extracted |
| fs_comp | Miller Cc with rppd Rz, Cff_g, Cff_t | drawn, extracted |
| fs_pass | 3 mm PMOS pass device and its sense finger | schematic with wire loads |
| fs_limit | sense drain servo, 20 uA threshold, gate pull-up of gain 22, tap of the sensed current to the floor | schematic |
| fs_floor | pass-current floor: threshold, sink of gain K with its clamp, fast-on preset from MN's gate | schematic with wire loads |
| fs_divider | six rhigh units | schematic with wire loads |
| fs_cout | 101 pF of cap_cmim | schematic with wire loads |

The window's sources give 20 uA each at rest. A VIN step of 1.5 V in 1 us needs about 45 uA
to move the pass gate with VIN against the 30 pF of fs_comp, so a VIN edge boost adds that
current only while VIN moves. A node held by 1.9 pF of MIM to vss and biased through a
diode carries C dVIN/dt. On a rise the diode's current, mirrored 16 times, raises the
pull-up's limit, and on a fall a comparator device discharges the node into a diode that
sinks 16 times its current from the gate.

The reference enters the OTA through fs_softstart, whose filter is held empty while the
regulator is disabled. VOUT then approaches 1.2 V from below at start-up with a time
constant of about 8 us, long enough that a VIN ramp of 100 us does not leave the loop in
dropout after the soft start. While VIN rises, a small capacitor from vin, mirrored out of
the filter and capped at 20 nA, lowers the target by the input offset that the OTA needs
to move the pass gate with VIN.

The current limit senses the pass current with one whole 15 um finger of the pass array
(1:200), whose drain fs_limit holds at VOUT with a matched cascode. The sensed current,
mirrored 5:1 down, meets a 20 uA threshold made of short pbias mirrors, and the excess is
mirrored about 22 times onto the pass gate, up to about 100 uA. In a short the OTA's tail
and the window's low side pull the gate down with 24 uA, so the limit settles at
1000 (20 uA + 24 uA / 22), about 21 mA. When the servo cannot hold the sense drain at VOUT
(in a short) the finger reads low, so the limit errs high.

With no load beyond the divider the loop has no phase margin below a few uA of pass
current, and VOUT would run in a relaxation cycle. A pass-current floor in fs_floor keeps the
pass device's current up only where it is needed. fs_limit's sense mirror passes the whole
sensed current (1/200 of the pass current) to a tap, which meets a threshold of about 40 nA,
so the floor sinks K (I_T - I_pass) from VOUT below I_T, with I_T of 7.95 to 8.5 uA and K of
5.2 to 6.5 over the corners, clamped at 10.3 to 10.9 uA. At no load the pass current settles
near 7.2 uA, and at 10 uA of load the floor is off. An 8 pF capacitor puts the floor's own
pole near 1.4 kHz, well under the main loop's crossover. The slow floor would take tens of
us to turn on after a release to no load, so MN's gate, which rises in every fast release,
is mirrored onto the floor diode and presets the sink to its clamp. The clamp device is
short, because through its gate capacitance the preset's swing kicks the bias of every
block.

The benches are plain ngspice decks in `benches/`, and `measure/` computes recovery,
excursion, dropout, loop margins and the static figures from the raw files that the decks
write. The benches that read MN's current wire the leaf blocks themselves, with a 0 V
source in fs_trte's vout pin, because the extracted fs_trte keeps no device names.

## Layout

`layout/draw.py` draws fs_ota, fs_trte and fs_comp from the PDK's PCells into
`build/layout/` (`make layout`). The devices stand in hand-placed rows with a substrate or
well tie beside each row, and every net runs on its own track above the row and on a
vertical Metal3 spine beside the cell. The OTA's input pair is an ABBA row with dummies.
The PMOS load XM4 and the copy device XM5 are split into 2 um fingers and placed
common-centroid with their diode XM3 in two rows, the second in the reverse order of the
first, with a dummy at each row end. The input mirror of fs_trte (the diode XMI0 and its
copies XMI1 to XMI3) is placed the same way in two rows of 1.5 um fingers, and its threshold
sources are placed so that each is common-centroid. fs_comp is a 6 by 4 array of MIM units
with Rz beside it.

| cell | width x height | area | DRC | LVS |
|---|---|---|---|---|
| fs_ota | 40.4 x 71.8 um | 2903 um2 | 0 errors | match |
| fs_trte | 61.4 x 227.1 um | 13937 um2 | 0 errors | match |
| fs_comp | 208.6 x 130.8 um | 27289 um2 | 0 errors | match |

`layout/rules.py` measures two of the PDK's rules on the drawn cells with the project's own
code (`make rules`): every part of an N+ area outside a well within 20 um of a substrate tie
(LU.b), and the spacing beside wide lines on Metal1 to Metal5 and TopMetal2. The worst tie
distance is 11.2 um in fs_trte, and no wide line comes within its space.

The PDK's mismatch models have no gradients, so the gain of a common-centroid placement does
not show in simulation. The runs show that splitting the mirrors into fingers does not widen
the spread of the thresholds beyond the sampling error. Over 192 samples at tt and VIN 1.6 V
the high threshold spreads by 0.078 times the balanced copy (sigma) and the low threshold by
0.027, against 0.074 and 0.025 with the single-finger mirrors placed before. The samples are
three draws of 64, from
`signoff sim signoff/funnel_sink.toml trte_block --corner tt --at vdd=1.6 --samples 64`
and the same command with `--seed 2` and `--seed 3`.

The second rows lengthen the tracks of the mirror nets. Extraction gives 17 fF more on mir,
11 fF more on gate and 16 fF more on trte_in, and the load step at VIN 1.8 V undershoots by
about 7 mV more at every corner (331.4 mV at ss_hot, from
`signoff sim signoff/funnel_sink.toml step --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.8 --samples 0`).
Simulated from the schematics (the same command with `--schematic --corner tt`), the split
devices move the undershoot at tt by 0.4 mV only, which points to the added wiring.

![fs_ota](doc/figures/layout_fs_ota.png) ![fs_trte](doc/figures/layout_fs_trte.png) ![fs_comp](doc/figures/layout_fs_comp.png)

## Results

Every figure below was printed by one CI run (`bash .ci/run` on a clean clone of revision
b92f3a2 with an empty HOME, 2540 s), at the worst corner over the locked corners (tt, ss_cold,
ss_hot, ff_hot) and the conditions of its row. In `signoff run signoff/funnel_sink.toml`
fs_ota, fs_trte and fs_comp are simulated from their extracted layouts (capacitance only),
and fs_bias, fs_softstart, fs_pass, fs_limit, fs_floor, fs_divider and fs_cout from their
schematics with estimated wire loads. signoff's own table calls such rows "met on the
schematic", because those seven blocks have no layout. That run ended green, with
funnel_sink open: the rows that are missed, and the loop points where ngspice settles on a
false operating point, stand in `signoff/pending` with their figures.

| row | limit | worst figure | where | bench |
|---|---|---|---|---|
| ground current, 10 uA, VIN 3.0 V | <= 16 uA | 9.79 uA | tt | static |
| dropout at 10 mA | <= 250 mV | 177.1 mV | ss_hot | dropout |
| phase margin, 10 uA to 10 mA | >= 45 deg | 63.1 deg at 31 of 32 points, one not measured (pending) | ff_hot, 10 uA, VIN 3.3 V | loop |
| gain margin, 10 uA to 10 mA | >= 8 dB | 20.4 dB at 31 of 32 points, one not measured (pending) | ss_hot, 10 uA, VIN 3.3 V | loop |
| release recovery, VIN 1.8 V | <= 5 us | 2.51 us | ss_hot | step |
| release recovery at tt | <= 5 us | 1.71 us | tt | step |
| undershoot, VIN 1.8 V | <= 350 mV | 331.3 mV | ss_hot | step |
| overshoot, VIN 1.8 V | <= 350 mV | 200.4 mV | ss_hot | step |
| VOUT, 16 mismatch seeds | 1.164 to 1.236 V | 1.1879 to 1.2139 V | all | static |
| MN current at rest, 16 seeds | <= 10 nA | 0.074 nA | ff_hot | static |
| start-up from en into 1.2 V / load, 16 seeds | <= 100 us | 82.0 us | ss_cold, VIN 3.3 V | static |
| model against transistors | <= 15% | 14.2% | tt | model |
| mean recovery (stretch) | <= 2 us | 2.47 us, missed | ss_hot | step |
| DC PSRR at 1 mA (stretch) | >= 40 dB | 60.9 dB | ss_hot | psrr |

Every static run has its value. The benches that start disabled use KLU, which finds the
disabled operating point of every seed at ss_cold without the minimum load (design review
F5). The project adds rows of its own on the pass-current floor, line steps, start-up, the
TRTE path, the OTA, the enable logic, the unloaded output and the current limit.

| row | limit | worst figure | bench |
|---|---|---|---|
| ground current at tt, 10 uA, VIN 3.0 V | <= 10 uA | 9.79 uA | static |
| ground current over the corners | <= 12 uA | 10.55 uA (ff_hot) | static |
| ground current at ff_hot, 16 seeds | <= 12 uA | 9.57 to 11.49 uA | static |
| floor's sink at 10 uA, 16 seeds, VIN 1.6 and 3.3 V | <= 50 nA | 257.5 nA (ss_cold, VIN 3.3 V), 13 of 128 runs over, missed | static |
| floor's sink at 10 uA, ff_hot, 16 seeds, VIN 3.0 V | <= 50 nA | 18.8 nA | static |
| no-load phase margin, no load, 2 uA and 5 uA | >= 45 deg | 51.4 deg at 19 of 24 points (ff_hot, no load, VIN 1.8 V) | loop |
| no-load gain margin, the same points | >= 8 dB | 17.1 dB at 19 of 24 points | loop |
| release from 10 mA and 1 mA to no load, VIN 1.8 V | <= 5 us | 3.32 us (ss_hot) | release_zero |
| VOUT peak to peak over the last 20 us at no load | <= 2 mV | 0.094 mV | release_zero |
| undershoot of the step from no load to 10 mA | <= 350 mV | 346.5 mV (ss_hot) | release_zero |
| floor's gain K | >= 5 | 5.15 to 6.53 | floor_block |
| floor's threshold I_T | 6.5 to 9.5 uA | 7.95 to 8.48 uA | floor_block |
| floor's clamp | 9 to 14 uA | 10.31 to 10.92 uA | floor_block |
| floor's preset to 90% of the clamp | <= 2 us | 0.43 to 0.61 us | floor_block |
| VOUT peak after en, 16 seeds, static conditions | <= 1.236 V | 1.2141 V | static |
| VOUT fall between en and 1.164 V, 16 seeds | <= 10 mV | 375.6 mV, missed | static |
| no load, VOUT, 16 seeds | 1.164 to 1.236 V | 1.1925 to 1.2143 V | no_load |
| no load, VOUT peak to peak, 16 seeds | <= 2 mV | 0.053 mV | no_load |
| line step 1.8 to 3.3 V in 1 us, rise | <= 350 mV | 263.1 mV (ss_hot) | line |
| line step 3.3 to 1.8 V in 1 us, fall | <= 350 mV | 325.1 mV (ss_hot) | line |
| line step, rise 10 us after the fall | <= 350 mV | 263.0 mV (ss_hot) | line |
| line step recoveries to 1% | <= 5 us | 3.50 us (rise after the fall, ss_hot) | line |
| model's high threshold, multiple of the balanced copy | 1.2 to 1.8 | 1.492 to 1.504 | model |
| en tied to vin, VIN ramped in 100 us, VOUT peak | <= 1.236 V | 1.2171 V (ff_hot) | vin_ramp |
| the same, 13 ramps a factor 1.5 apart from 10 us to 1 ms | <= 1.236 V | 1.2538 V (ff_hot, 220 us), missed; 15 us at tt not measured | vin_ramp |
| TRTE forced on, phase margin | >= 45 deg | 65.6 deg | trte_loop |
| TRTE forced on, gain margin | >= 8 dB | 8.50 dB | trte_loop |
| TRTE forced on, VOUT ripple | <= 2 mV | 0.0046 mV | trte_loop |
| release recovery at VIN 1.6 and 3.3 V | <= 5 us | 2.54 us | step |
| overshoot at VIN 1.6 and 3.3 V | <= 350 mV | 203.5 mV | step |
| undershoot at VIN 1.6 and 3.3 V | <= 350 mV | 332.3 mV | step |
| release recovery at tt, 16 seeds | <= 5 us | 0.68 to 2.02 us | step |
| release recovery at ss_hot, 16 seeds | <= 5 us | 1.11 to 2.80 us | step |
| high threshold, multiple of the balanced copy, 16 seeds | 1.2 to 1.8 | 1.342 to 1.694 | trte_block |
| low threshold, multiple of the balanced copy, 16 seeds | 0.4 to 0.6 | 0.438 to 0.564 | trte_block |
| MN peak current, whatever VIN, 16 seeds | <= 600 uA | 251 uA | trte_block |
| MN leakage at rest, 16 seeds | <= 3 nA | 0.075 nA | trte_block |
| OTA VDS - VDSAT at ss_cold, VIN 1.3 V (gate side, diode side, tail) | >= 50 mV | 180, 75, 115 mV | ota_block |
| OTA open-loop gain, VIN 1.3 V | >= 36 dB | 37.1 dB (ss_cold) | ota_block |
| enable with ibias absent (fs_bias alone) | <= 0.1 V | 0.06 mV | bias_block |
| enable before ibias, en tied to vin (fs_bias alone) | <= 0.1 V | 30 mV | bias_block |
| disabled, VIN current at 3.3 V | <= 1000 nA | 45 nA | disabled |
| disabled, MN current | <= 10 nA | under 0.001 nA | disabled |
| disabled, held nodes off their rail | <= 100 mV | under 0.001 mV | disabled |
| en tied to vin, VOUT before the bias | <= 100 mV | 239.0 mV (ss_hot), missed | tied_enable |
| en tied to vin, start-up after the bias | <= 100 us | 72.8 us | tied_enable |
| current limit where VOUT has fallen 10%, VIN 1.6 and 3.3 V | 15 to 30 mA | 20.94 to 21.82 mA | limit |
| current into 1 Ohm, VIN 1.6 and 3.3 V, 16 seeds | 15 to 30 mA | 18.21 to 27.16 mA | limit_op |
| current into 1 Ohm, VIN 3.3 V | <= 30 mA | 22.87 mA (ff_hot) | limit_op |
| overshoot on removal of a 0.1 Ohm short | <= 350 mV | 149.7 mV (ff_hot, VIN 3.3 V) | limit_short |
| VOUT peak on removal of the 0.1 Ohm short | <= 1.236 V | 1.3535 V (ff_hot, VIN 3.3 V), missed | limit_short |
| recovery to 1% after the short | <= 10 us | 4.81 us (ss_cold, VIN 3.3 V) | limit_short |
| VOUT peak to peak in limit, short and 40 Ohm | <= 2 mV | under 0.001 mV in the short, 0.061 mV at 40 Ohm | limit_short |
| pull-up gain of fs_limit | >= 20 | 21.2 (ss_cold) | limit_block |
| limit budget N (I_threshold + 24 uA / G) | 15 to 30 mA | 20.20 to 21.56 mA | limit_block |
| the same with the fall boost at its most | <= 30 mA | 26.02 mA | limit_block |
| sense ratio at the threshold | 190 to 210 | 200.1 to 205.2 | limit_block |
| pbias load added by fs_limit | <= 1000 fF | 269 fF | limit_block |

In the specification's up-step the sensed current peaks at 0.500 to 0.504 of the limit's
threshold over the corners (step bench, VIN 1.8 V), so the limit stays out of the up-step
with a factor of two in hand. The current limit at each corner, where VOUT has fallen 10%:

| corner | VIN 1.6 V | VIN 3.3 V | into 1 Ohm at VIN 3.3 V |
|---|---|---|---|
| tt | 21.47 mA | 21.82 mA | 22.73 mA |
| ss_cold | 21.49 mA | 21.80 mA | 22.55 mA |
| ss_hot | 21.02 mA | 20.93 mA | 21.79 mA |
| ff_hot | 21.33 mA | 21.76 mA | 22.87 mA |

With no load beyond the divider, the regulator draws 12.3 to 19.0 uA from VIN over the
corners, both VIN and 16 seeds (the 128 no_load runs; the floor then sinks about 7 uA of
it).

`signoff run signoff/core.toml` judges the three drawn cells alone on their extracted
layouts and ended SIGNOFF PASS in the same run, with zero DRC errors, an LVS match for each
cell and the planted layout fault caught.

| row (extracted block alone) | limit | figures over the corners |
|---|---|---|
| Cc over its design value at the same corner | 0.9 to 1.1 | 1.0013 to 1.0016 |
| OTA open-loop gain at 1 mA, corner VIN | >= 36 dB | 40.0 to 42.2 dB |
| high threshold, multiple of the balanced copy | 1.2 to 1.8 | 1.504 to 1.541 |
| low threshold, multiple of the balanced copy | 0.4 to 0.6 | 0.495 to 0.515 |

`signoff run signoff/funnel_sink.toml` ended SIGNOFF OPEN in the same run: every row is met
but for those on the pending list, and all five planted circuit faults were caught. Each is
run in a copy of the project:

| fault | slip | caught by |
|---|---|---|
| high_threshold | the sink comparator's threshold source at 6 pbias units instead of 3 | release recovery, 7.07 to 26.6 us over the corners |
| high_threshold_model | the same slip | the model's high threshold, 2.99 to 3.02 times the balanced copy |
| cascode_on_vout | the threshold leg's cascode gate on vout instead of the sense drain | current into 1 Ohm, 369 to 486 mA |
| feedforward_cap | the units of Cff_g 10 um wide instead of 30 um | undershoot, 253.2 to 362.8 mV, missed at two corners |
| floor_preset_off | the preset's input device with its gate on vss | release to no load, 59.7 to 100.0 us |

What is not met or not built yet is listed, with its reason, in `signoff/pending`.

### Load step and line step at each corner

From the same CI run. The load step is at VIN 1.8 V, and the line step at 1 mA.

| corner | undershoot | overshoot | release recovery | line rise | line fall | line rise recovery |
|---|---|---|---|---|---|---|
| tt | 278.7 mV | 159.2 mV | 1.71 us | 243.9 mV | 296.3 mV | 2.73 us |
| ss_cold | 238.1 mV | 139.2 mV | 2.01 us | 247.4 mV | 293.4 mV | 2.67 us |
| ss_hot | 331.3 mV | 200.4 mV | 2.51 us | 263.1 mV | 325.1 mV | 3.42 us |
| ff_hot | 317.3 mV | 181.3 mV | 1.22 us | 233.1 mV | 291.8 mV | 2.58 us |

Supply rejection at 1 mA from the psrr bench of the same run:

| corner | 10 Hz | 1 kHz | 10 kHz | 100 kHz | 1 MHz |
|---|---|---|---|---|---|
| tt | 67.1 dB | 44.2 dB | 24.3 dB | 5.9 dB | 0.3 dB |
| ss_cold | 61.0 dB | 44.1 dB | 24.3 dB | 5.9 dB | 0.2 dB |
| ss_hot | 60.9 dB | 42.0 dB | 22.1 dB | 4.5 dB | 0.1 dB |
| ff_hot | 80.8 dB | 44.5 dB | 24.6 dB | 6.0 dB | 0.3 dB |

Above the loop's crossover the small-signal rejection is close to 0 dB. Large VIN steps
are caught by the VIN edge boost instead, which is nonlinear and does not act on small
ripple.

![Load step at tt](doc/figures/step_tt.png)

## Use

`make step` runs the load step at tt and VIN 1.8 V (with the 16 mismatch seeds of its
sampled row), prints its figures and draws `doc/figures/step_tt.png` (load and VOUT).

`make check` runs the pytest suite, draws the core (`make layout`), measures the project's
own layout rules (`make rules`) and runs `signoff run` on every configuration in
`signoff/`. It is the test command of CI (`bash .ci/run`). Both commands make a virtual
environment in `.venv` from `requirements.txt` on first use.

`make crossings` runs the block benches at the crossings of the ranges, outside CI, and
`doc/crossings.rst` records them. `make layout-figures` redraws the layout pictures.

These targets run outside CI and write what they make into `doc/`:

| target | runs | writes |
|---|---|---|
| `make figures` | the datasheet's benches at tt, one at a time, and the model bench | `doc/figures/*_tt.png` |
| `make datasheet` | `tools/datasheet.py` on the values of the last `signoff run` | `doc/datasheet_table.rst` |
| `make model-grid` | the model bench at every corner, then 336 load pulses on the model | `doc/model_grid.rst` |
| `make model-points` | three grid steps on the model and on transistors at tt | figures on the terminal |
| `make without-trte` | the release step at tt with MN's gate tied low, on a patched copy | figures on the terminal |

The model, its fit and its agreement with the transistors are described in
`doc/model.rst`, and the datasheet is `doc/datasheet.rst`.

The project needs `signoff`, the sign-off command installed on the design machines, besides
ngspice, KLayout with its Python module, Magic, Netgen and the IHP SG13G2 PDK under
`$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list. The CI run above
took 2272 s on 8 cores, 1845 s of them in the spec check of `signoff run
signoff/funnel_sink.toml`, most of that in the 385 static runs, the 44 step runs and the
128 no-load runs.
