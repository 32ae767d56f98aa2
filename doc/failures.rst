Design failures
===============

Each failure met while the first whole circuit was brought up, with its cause and the fix
taken. Figures are from ``signoff sim`` or hand runs of the project benches at the corner
named.

Switched sink fought its own inverter
-------------------------------------

The first TRTE high side drove MN from a current-starved inverter whose input was the
high comparator node. Near the threshold that node sat at mid-rail, where the inverter's
NMOS pull-down and the 8 uA starved source were both on. MN's current collapsed after a
short pulse, the 20 uA gate pull-up stayed on for 2.5 us and carried the pass gate to
within 0.1 V of VIN. VOUT then fell through the band and the low side had to pull the gate
back. Release recovery was 4.8 us at tt and VIN 1.8 V, and 5.3 us at VIN 3.3 V.

Fix: the excess copy current above the threshold flows in a PMOS diode and is mirrored,
so both the pull-up and MN's drive are proportional to the overshoot and let go as VOUT
returns.

TRTE loop oscillated when forced on
-----------------------------------

With the pass device held off and 100 uA pushed into vout, the switched design had two
integrating nodes in its loop (the comparator node and vout). Tian's method gave a
negative phase margin and the transient showed a 280 mV limit cycle.

Fix: MN is driven from a comparator of its own whose node is loaded by a diode, so vout
is the only slow node of that loop. The gain from the excess copy to MN is 480. With the
pull-up and MN on one diode node, the pull-up mirror loaded the node and the margin fell
to 38 degrees. Both are now on separate nodes. The forced-on bench pushes 50 uA, because
the copy saturates at twice its balanced value and MN can then sink only about 100 uA in
steady state. At 100 uA the copy saturated, VOUT ran up to 1.6 V and the run measured a
ramp, not the loop.

Thresholds moved with VIN
-------------------------

The pbias generator in fs_bias is a five-unit NMOS mirror into the PMOS diode. Its drain
followed VIN, and DIBL raised every pbias current by 12% from VIN 1.6 to 3.3 V, so the
high threshold moved towards 1.7 times the balanced copy at 3.3 V. Release recovery at
ss_hot reached 4.8 us at VIN 3.3 V against 2.1 us at 1.6 V.

Fix: a cascode on the mirror, with its gate set by a long diode that a 4 MOhm rhigh
feeds from vin. The threshold now moves 3.4% over the VIN range.

Operating point lost with the first cascode
-------------------------------------------

The first cascode took its gate from a long diode in series with the leak stack of the
ready detector. Newton iteration then failed on every AC and DC bench, and ngspice fell
back to its 10 us transient operating point, which stopped with the bias still off and
VOUT at 0 V. A longer transient operating point failed at VIN 3.3 V with 'timestep too
small'.

Fix: the cascode gate has a branch of its own fed by a resistor, and Newton iteration
converges at every corner and VIN.

MN leaked through its gate mirror
---------------------------------

At ff_hot the leakage of the PMOS that feeds MN's gate diode was multiplied by 40 in MN.
MN drew 11 to 29 nA at rest over the mismatch samples, against the 10 nA row.

Fix: one nbias unit (100 nA) pulls MN's gate node down, so the leakage never reaches the
diode. MN now draws 0.07 nA at ff_hot.

VOUT followed a VIN ramp while disabled
---------------------------------------

With en tied to vin, VIN ramped to 3.3 V in 10 us and the bias absent, VOUT rose to
0.71 V. The 30 pF of fs_comp couple the pass gate, which the disable pull-up drags up
with VIN, into VOUT, and only the 1.8 MOhm divider discharged it.

Fix: fs_trte holds VOUT at vss while disabled, and the gate pull-up in fs_ota is ten times
stronger. VOUT still reaches 0.13 to 0.21 V over the corners near VIN 0.65 V, before the
enable logic has enough supply to hold anything, and that row is pending. A larger discharge
switch made it worse, because its gate load kept disable from following VIN.

Switched sources kicked the bias lines
--------------------------------------

Built from forty long bias units, the switched pull-up moved pbias by 50 mV when it
fired, and MN peaked 80% above its settled current.

Fix: the switched sources are short devices, pbias has 1.9 pF of MIM to vin, and the
20 uA pull-down is split into a drain-switched and a source-switched half whose kicks on
nbias cancel.

Ready detector lifted by the VIN ramp
-------------------------------------

A long NMOS with its gate at vin, used as the floor of the ready node, lifted that node
through its channel charge while VIN ramped, and enable rose before ibias existed.

Fix: the floor is mirrored from a long PMOS stack with its gate at vss, and an NMOS
capacitor holds the ready node to vss.

Time step collapsed at the enable edge
--------------------------------------

Under gear integration about a quarter of the ss_cold static runs stopped with 'timestep
too small' a few tens of nanoseconds after en rose.

Fix: the configuration's simulator options add chgtol=1e-16. Every static run now
completes at every corner.

VOUT followed a VIN step
------------------------

A VIN step from 1.8 to 3.3 V in 1 us at 1 mA lifted VOUT by 641 mV at tt, and the step
back dropped it by 717 mV (``signoff sim signoff/funnel_sink.toml line --corner tt``).
Above the loop's crossover the pass gate is held by the 30 pF of fs_comp to VOUT and
only by the pass device's own gate capacitance to VIN, so VSG moves with VIN. Moving the
gate with VIN at 1.5 V/us takes about 45 uA, and each window source gave 20 uA.

Fix: a VIN edge boost in fs_trte. A diode-biased node held by 1.9 pF of MIM to vss
carries C dVIN/dt on a rise, which adds up to about 48 uA to the pull-up limit, and on a
fall a comparator device discharges it into a diode that sinks 16 times that current from
the gate. Both are off at rest. The line step now gives 238 mV up and 194 mV down at tt
on the schematic.

Stronger window sources at all times
------------------------------------

The first repairs raised the window's sources permanently. A pull-up limit of 60 or 80 uA
took the gate 0.25 V past its light-load level on a load release, VOUT sagged to 1.1 V,
the low side fired and the output rang, so release recovery rose from 1.3 us to 3.9 and
7.3 us (tt, VIN 1.8 V). A 60 uA pull-down passed the load step at the four corners, but
it set the two sides of the window against each other. At ss_cold, 10 uA and one mismatch
seed VOUT cycled between 1.11 and 1.34 V for the whole static run, the start-up peaked at
1.27 V at ff_hot, and one seed took 7 us to recover from the release at tt. Its three
times wider switches also loaded the low comparator node, which rose more slowly, so the
undershoot grew at every corner.

Fix: both sources keep 20 uA at rest with their first switch sizes, and only the VIN edge
boost adds current while VIN moves.

Fall boost answered late at ss_cold
-----------------------------------

The first fall path had its comparator's gate on pbias, which left it 0.15 to 0.2 V
below its threshold at rest. At ss_cold VIN had fallen 0.6 V before it conducted, the
gate lagged meanwhile, and VOUT fell 373 to 399 mV against the 350 mV row.

Fix: the comparator's gate sits one diode below a copy of the edge diode, so it carries
50 nA at rest, and a 100 nA nbias unit absorbs that current before the fall diode sees
any. The fall is now 192 to 216 mV on the schematic over the corners.

Edge boost lengthened the release
---------------------------------

At rest XMUE adds 1.6 uA to the pull-up limit. With XMUS still at 20 uA the gate rose
further after a load release, VOUT dipped 0.8 mV outside the 1% band, and release
recovery went from 1.34 to 2.45 us at tt.

Fix: XMUS is 28 um, so the two give about 19 uA at rest, and release recovery is 1.37 us
on the schematic.

Edge node floated while disabled
--------------------------------

The edge diode's bias comes from nbias, which is held at vss while disabled, so the edge
node had only leakage paths to either rail. The first operating point then failed with
'timestep too small' in 17 of 96 static runs at ss_cold, and at VIN 3.3 V on every run
with fs_trte extracted.

Fix: a hold pulls the edge node to vin and another the fall node to vss while disabled.

Edge boost spent by a VIN fall
------------------------------

On a fall the edge node was left 0.75 V above VIN, held by its capacitor and discharged
only by the 100 nA of its bias. The boost was then missing for about 25 us, and a rise
10 us after a dip overshot by 433 mV at tt.

Fix: the fall comparator discharges the node at C dVIN/dt. The line bench rises again
10 us after its fall, and that rise is held to the same rows.

VOUT overshot at start-up
-------------------------

With the reference present before enable, the low side saw no copy current at start-up
and pulled the gate down until VOUT had passed its target. VOUT peaked at 1.38 V at tt,
VIN 3.3 V and 1 mA, above the 1.236 V edge of the band.

Fix: fs_softstart filters the reference into the OTA through 2 MOhm and 1.5 pF and holds
the filter empty while disabled, so VOUT approaches 1.2 V from below with a time constant
of about 3 us. A first filter of 6 us left the OTA's input pair below its input range
for 17 us at ss_cold, the window then cycled between its two sides, and VOUT had not
settled to 1 mV when the step bench's up-step came at 40 us.

With 3 us the OTA still sits below its input range for the first few microseconds at
ss_cold, so VOUT jumps to about 1.12 V when the bias arrives and then follows the filter
from below. The step and line benches start their steps at 80 and 100 us, after the
slowest start-up has settled to 1 mV.

Line excursions read after their peaks
--------------------------------------

The line measure searched for each VOUT extreme from VIN's 50% point. On a 1 us edge VOUT
peaks about 0.2 us after the foot of the edge, before that point, so the measure read a
later and smaller excursion. At tt it gave +150 mV on the rise and -101 mV on the fall
where VOUT reached +241 and -279 mV, and the line rows of the earlier sign-off run were
low by as much.

Fix: each extreme is searched from the foot of its edge, and a test puts the extremes
0.3 us after the feet. The line rows are still met (307 mV at ss_hot on the fall, in a
hand run of the line bench at the corners, against 350 mV).

Model comparators fitted at the wrong overdrive
-----------------------------------------------

The first fit stepped the TRTE input of the edge deck to the largest copy current in the
whole OTA table, 6.7 uA at VIN 1.8 V, which the copy reaches only with the pass gate near
a rail. The comparator lags came out short, and the model's release recovery at tt was
7.3% off for that reason rather than by its equations.

Fix: the step goes to the copy at the top of the vfb sweep with the gate at its
light-load voltage (about 2 uA), or to 1.25 times a threshold that the copy cannot reach.
The error at tt is now 12.3%, against the 15% row.

Light load read as the up-step
------------------------------

The model's transistor runs of the grid steps keep the step bench's start, where the load
ramps from zero to its light value after start-up. With a light load of 1 mA that ramp
was more than 1% of the step, so the step measure took it for the up-step and read the
start-up as the light-load value.

Fix: the model reads the transistor record from 60 us on, after the light load has
ramped in. The specification's step reads the same figures as before.

High threshold fault ended in an error at ff_hot
------------------------------------------------

With the sink comparator's threshold at 3 times the balanced copy, the release at
ff_hot and VIN 1.8 V had not recovered to 1% by the end of the step bench's record, 28 us
after the release. That run gave no figure, and the faults check counts an error as no
catch, although the row failed with figures at the other three corners.

Cause: a longer record does not help. Run to 400 us (`signoff sim ... step --corner ff_hot`
on a copy with the fault's patch), VOUT never settles: with MN silent the pull-up and the
OTA take turns, and VOUT swings from 1.07 to 1.31 V with a period of 3.48 us for as long as
the record runs.

Fix: the step measure gives a release that has not settled by the end of the record as a
lower bound, the time from the peak to the record's last microsecond, with a note that
says so, when the record runs at least 20 us past the peak (four times the
specification's 5 us, so the bound can only miss). A shorter record still gives no
figure. With the fault, ff_hot now reads 26.6 us, a miss, in that run.

Layout builds side by side
--------------------------

The faults check builds the copies of the planted faults at once, each with `make
layout`. In one CI run the feedforward-cap copy's build stopped with an error, and that
fault counted as not caught. Three draws started together here failed in three of nine
tries: the kit's PCell library writes preprocessed copies of its modules under fixed
names in the temporary folder and deletes them after loading, so one draw deleted the
files of another.

Fix: draw.py gives the kit a temporary folder of its own for each draw. Fifteen draws,
three at a time, then all passed.

VOUT rose above the band on a slow VIN ramp
-------------------------------------------

With en tied to vin, reference and bias present and VIN ramped from 0 to 3.3 V in 100 us
at 1 mA, VOUT peaked at 1.286 V at ff_hot and 1.242 V at ss_hot, against 1.236 V. Two
causes were read off the waveforms (``signoff sim signoff/funnel_sink.toml vin_ramp
--corner ff_hot`` and ``--corner ss_hot``, with the gate, vref_soft and vfb saved):

- At ff_hot the soft start was over (time constant 3 us) while VIN still left the loop in
  dropout. The gate sat at vss, and when VIN gave headroom VOUT followed it past 1.2 V
  until the OTA and the window's pull-up took the gate back: the 1.286 V peak at 40 us.
- At every corner, while VIN rises at 33 mV/us, the gate must rise with it, and the OTA
  charges the gate's 30 pF to VOUT with about 1 uA. It draws that current from an input
  offset: vfb stood 35 mV above vref_soft at ss_hot and 28 mV at ff_hot for the whole
  ramp, so VOUT stood at 1.242 and 1.233 V.

Attempts, each run at ss_hot and ff_hot with ``--samples 0``:

1. The soft start's capacitor from 1.5 to 4 pF (time constant 8 us). The dropout peak went:
   ff_hot 1.2327 V, met. ss_hot 1.239 V, still missed, as the OTA's offset remained.
2. With it, 1 pF from vin to vfb, injecting C dVIN/dt into the divider's 250 kOhm, and
   5.4 pF across the divider's top unit so that the divider stays 5/6 at every frequency.
   Ramp 1.227 V at both corners, phase margin unchanged (63.3 deg at ff_hot, 10 uA, 3.3 V),
   but the divider then held a sixth of each VIN step for 1.65 us: line rise recovery
   8.26 us at ss_hot against 5 us. With half of both (0.5 and 2.7 pF): 1.2332 V, and line
   fall recovery 5.80 us, still missed.
3. The 1 pF from vin to vfb alone. Ramp 1.227 V and every line row better (229.5, 285.9 and
   229.8 mV, recoveries 4.17 us at ss_hot), but the pole it leaves at vfb, near 580 kHz,
   slowed the load step: undershoot 344.7 mV at ss_hot (350 mV row), release 2.43 us at
   tt (the model's error rose to 25.8% against 15%), TRTE loop phase margin 45.07 deg at
   ff_hot (45 deg row), and 49.1 deg on the main loop at ss_cold.

Fix: the offset is taken out of the reference, outside the loop. In fs_softstart a
0.16 pF capacitor from vin feeds a diode, and its 1:1 mirror draws about 5 nA out of
vref_soft through the filter's 2 MOhm while VIN rises at 33 mV/us, lowering the target by
about 10 mV. A series NMOS at a tenth of an nbias unit caps that current at about 10 nA,
so a VIN step of 1.5 V in 1 us moves vref_soft by under 3 mV. With attempt 1 kept, the
ramp peaks at 1.2213 V (tt), 1.2027 (ss_cold), 1.226 (ss_hot) and 1.2259 (ff_hot). The
line rows at ss_hot read 260.8, 306.7 and 260.9 mV with recoveries of 3.76, 3.31 and
3.85 us, and the release at tt 1.65 us (model error 9.3%). The cost is the slower soft
start: start-up at ss_cold, 10 mA and VIN 3.3 V takes 74.0 us instead of about 42 us,
against the 100 us row and over the plan's 50 us target.

Load step before the slower start-up had settled
------------------------------------------------

With the soft start at 8 us, the model bench at ss_cold stopped on its transistor step:
VOUT still moved 1.576 mV in the microsecond before the up-step at 80 us, more than the
step measure's 1 mV, so the light-load value was not settled and no figure came out
(``make model-grid``). Start-up at ss_cold had grown to about 74 us.

Fix: the step bench raises the load at 130 us and releases it at 151 us, with the record
to 180 us, so the release keeps its 29 us of record. The step at ss_cold then reads
(``signoff sim signoff/funnel_sink.toml step --corner ss_cold --at vdd=1.8``) an
undershoot of 230.9 mV and a release of 1.95 us, and the model bench there gives an error
of 5.1%.

Operating point lost with the VIN ramp compensation
---------------------------------------------------

The first CI run with the VIN ramp compensation gave no value for 3 of 384 static runs
(ss_cold, VIN 3.3 V, one mismatch seed at every load) and for the tied-enable run at
ff_hot: the disabled operating point did not converge, every node reading NaN, and a
transient stopped with 'timestep too small'. While disabled, nbias is cut, so the
mirror's output node (lim) and its diode node (ramp) were held by leakage alone. Taking
out any one of the capacitor, the mirror or the limiter made the failing seeds converge
(ngspice run by hand on the decks signoff wrote), which points at those free nodes rather
than at one device.

Fix: two switches on disable hold lim and ramp at vss while disabled, beside the other
holds of the design. The failing seeds then converged.

VOUT above the band on VIN ramps of other lengths
-------------------------------------------------

With en tied to vin and VIN ramped to 3.3 V in 10 us to 1 ms (factors of 2 apart, 1 mA),
VOUT peaked at 1.2504 V for a 40 us ramp, 1.2545 V for 160 us and 1.247 V for 320 us at
ff_hot, against 1.236 V, and at up to 1.2291 V at the other corners (``signoff sim
signoff/funnel_sink.toml vin_ramp --corner ff_hot`` with every ramp time). The waveforms
showed two causes:

- On a 40 us ramp the gate must rise at 82 mV/us against the 30 pF of fs_comp, about
  2.5 uA, and the OTA gave it only from an input offset. vfb stood 42 mV above vref_soft
  for the whole ramp, where the window's high side begins to pull the gate up, and the
  ramp compensation of fs_softstart was capped at 10 nA (20 mV).
- On the 160 us and 320 us ramps enable rose near VIN 0.75 V and the soft start was over
  at VIN 1.25 V, while the loop was still in dropout with the gate at its low limit. When
  VIN gave headroom, VOUT followed it until the OTA had slewed the gate back.

Attempts, each at ff_hot or ss_hot on the schematic:

1. A VIN slope feedforward onto the gate in fs_trte, in three forms. A node of its own
   (1.9 pF, a tenth of an nbias unit) mirrored 16 times met the 40 us ramp (1.2022 V), but
   its current decayed with a time constant of about 8 us after a line step, and that tail
   on the gate is an offset: line rise recovery 9.9 us at ss_hot. Biased by one nbias unit,
   a VIN fall left the node above VIN for about 20 us and the line bench ended outside 1%.
   The edge node of the VIN edge boost mirrored 8 times met the ramps and the line rows,
   but its 1.2 uA of rest current depends on VIN, and DC supply rejection at ss_hot fell
   from 60.6 to 29.3 dB.
2. An undervoltage lockout in fs_bias (a divider of rhigh units compared with vref, start
   above VIN 1.35 V), so that the soft start begins with headroom. The 160 and 320 us ramps
   then peaked at 1.2022 V at ff_hot. But with it the operating point failed in 2 to 26 of
   the 32 loop runs, depending on where its hysteresis was taken from, and ngspice stopped
   with 'timestep too small' at the trip point on some ramps. A shunt of 1 TOhm on every
   node (rshunt) brought the loop runs back but raised the disabled VIN current at ss_cold
   to 3.27 uA and lost the dropout sweep there. A lockout without hysteresis failed the same
   way. The lockout was taken out.
3. Kept: the ramp compensation's capacitor from 0.16 to 0.35 pF and its cap from 10 to
   20 nA, so that the target is lowered by up to 40 mV while VIN rises. The 40 us ramp
   peaks at 1.2226 V at ff_hot, and a VIN step of 1.5 V in 1 us moves vref_soft by about
   5 mV. The dropout exit of the slower ramps is not mended by it.

The row stays open with the figures of the last CI run in the pending list.

Limit's operating point lost with the ceiling at the drain
----------------------------------------------------------

The first fs_limit placed the pull-up's ceiling device between the wide pull-up mirror and
the pass gate, so that the ceiling would not take headroom from the mirror's source. Out of
limit both devices were off and the node between them was held by leakage alone. The load
sweep at tt and VIN 3.3 V then stopped at its first point: gmin and source stepping failed
and the transient operating point ended with 'timestep too small'. The same sweep without
fs_limit converged.

Fix: the ceiling device sits at the source, as in fs_trte's pull-up, and holds the node at
vin out of limit. Its drop in limit costs some gain, so the mirror is 40 excess diodes
wide, for a gain of 21 to 22 at every corner (``signoff sim signoff/funnel_sink.toml
limit_block --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.6,3.3 --samples 0``).

Limit moved with VIN through the threshold leg
----------------------------------------------

With the ceiling moved, the limit at tt and VIN 3.3 V was 18.4 mA, and VOUT began to fall
near 16.5 mA. The threshold leg's NMOS had its drain on the excess node, one diode below
VIN, and at the same sensed current it carried 7.5% more than its share at VIN 1.8 V and
18% more at 3.3 V (operating points at 15 mA, ngspice run by hand on the deck that signoff
wrote).

Fix: a cascode XMNC with its gate on the sense drain holds the leg's drain near 0.4 V at
every VIN. Its gate cannot go on vout, because vout is near vss in a short and the leg
would stop (the planted fault cascode_on_vout). The limit at the 10% fall point is now
20.9 to 21.8 mA over the four corners at VIN 1.6 and 3.3 V (``signoff sim
signoff/funnel_sink.toml limit --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.6,3.3
--samples 0``).

Load sweep lost deep in limit at ss_cold
----------------------------------------

The load sweep from 120 Ohm down to 1 Ohm stopped at ss_cold and VIN 3.3 V near 21 Ohm,
with VOUT already collapsed, at 'timestep too small' on the bias node. The 10% fall point
lies near 50 Ohm.

Fix: the sweep ends at 30 Ohm, in limit at every corner, and the current into 1 Ohm and
0.1 Ohm comes from an operating point of its own (limit_op), which converges at every
corner.

Relaxation cycle with no load
-----------------------------

With no load beyond the divider (0.67 uA), VOUT ran in a relaxation cycle of about 20 us
at VIN 3.3 V, 198 mV peak to peak at tt and 205 mV at ss_cold (``signoff sim
signoff/funnel_sink.toml no_load --corner tt,ss_cold --samples 0 --at vdd=3.3``). The
window's low side and MN fired in turn. The loop bench with the load source set to zero
gave the cause. The phase margin falls with the load current, and at tt and VIN 3.3 V it
was -14.5 deg at no load, 12.3 deg at 1 uA, 26.2 deg at 2 uA, 35.7 deg at 3 uA and
48.5 deg at 5 uA. The linear loop is unstable and the window's thresholds bound the swing.

Fix: a rhigh resistor in fs_softstart from vout to vss sets the lightest load the loop
ever sees. At 240 kOhm (about 5 uA) the phase margin at no load was 43.9 deg at worst
(ss_cold, VIN 3.3 V, where the sheet resistance is highest), but over 16 seeds at that
corner two still cycled, 292 mV peak to peak (``signoff sim signoff/funnel_sink.toml
no_load``). At 200 kOhm (about 6 uA at tt) the phase margin at no load is 49.5 deg at
ss_cold and VIN 3.3 V, and 75.6 deg at 10 uA (``signoff sim signoff/funnel_sink.toml loop
--corner ss_cold --samples 0 --at vdd=3.3 --at iload=0,10u``), and the 32 seeds at ss_cold
and tt, VIN 3.3 V, read a ripple of at most 0.05 mV (``signoff sim
signoff/funnel_sink.toml no_load --corner ss_cold,tt --at vdd=3.3``). The cost is ground
current: 15.87 uA at tt, VIN 3.0 V and 10 uA of load, up from 9.59 uA, against 16 uA
(``signoff sim signoff/funnel_sink.toml static --corner tt --at vdd=3.0 --at iload=10u``).

A sink of 50 nbias units was tried first (46.5 deg at worst, 14.41 uA). With it the
tied-enable run at tt stopped at 8.2 us with 'timestep too small' at node vref, and so did
the resistor at 227 kOhm at ss_cold and at 233 kOhm at tt. In that bench the reference is
held at exactly 0 V for its first 30 us, and the same run completes when the reference
starts at 1 mV instead, so the stop comes from the reference filter's rhigh at zero bias
and not from the added load. Any change of the netlist can move it onto another corner.

Start-up fell back before reaching the band
-------------------------------------------

The static bench's largest fall of VOUT between en and VOUT first reaching 1.164 V is
84 to 290 mV over the static rows' 384 runs, against 10 mV (``signoff sim
signoff/funnel_sink.toml static -j 2 --samples 16``). Saved waveforms at tt show two
causes:

- When disable falls, the edge node of the VIN edge boost is released from vin while its
  rest level is about 0.6 V lower. The fall comparator takes this for a VIN fall, and for
  about 1.5 us the fall mirror pulls the gate down by 0.35 V. VOUT is free by then, so the
  gate couples through the 30 pF of fs_comp into the 100 pF output and VOUT dips to
  -77 mV at 10 uA of load (-7 mV at 10 mA), also with the low side held off.
- While vref_soft is below the OTA's input range, the tail has no headroom and the copy
  reads under half its balanced value. The low side pulls the gate down, VOUT jumps to
  0.8 to 0.9 V, and the window then holds VOUT near the level where the copy crosses half
  its balanced value. At VIN 3.3 V and 10 uA MN fires three times, and VOUT falls by up to
  240 mV before vref_soft enters the input range near 0.75 V.

Attempts, each an ideal source in a copy of the static bench, at tt with ``--samples 0``:

1. The low side held off by an ideal source until 40 us. The release dip of the edge
   boost remained (77 mV at 10 uA) and the gate did not move until vref_soft passed about
   0.6 V.
2. The filter held at 0.75 V instead of vss while disabled, so the soft start begins
   inside the input range. The ripple is gone and VOUT reaches 1.164 V about 35 us after
   en instead of 50 us, but the low side still fires at release because VOUT starts at 0 V.
   The fall was 35 to 45 mV at 10 mA (VOUT overshoots the target by that much when the
   low side lets go) and 83 mV at 10 uA (the release dip).
3. The filter held at 0.6 V. Falls of 41 to 93 mV, VOUT at 1.164 V 40 us after en.

Attempts in the circuit. Unless named otherwise the figures are from ``signoff sim
signoff/funnel_sink.toml static --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.6,3.3 --at
iload=10u,1m,10m --samples 0 --schematic -j 3``:

4. A latch in fs_trte (wait) holds lo and fall at vss from release, and a third of an
   input mirror unit on trte_in clears it. While fall is held, XMF takes the edge node
   down to its rest level into the hold, so the release dip is gone. The latch cleared too
   early, though. While VOUT rose, XCT of fs_comp put about 60 nA into trte_in, which
   cleared wait with VOUT at 0.65 V. The low side then fired, VOUT ran to 1.19 V and fell
   back by 65 mV (the static deck run by hand at tt, VIN 3.3 V and 10 uA, with the fs_trte
   nodes saved).
5. The clear compared with a threshold. XMWT (one pbias unit) feeds wait against XMWC (two
   thirds of an input unit), so wait falls at 0.75 of the balanced copy, and XMWG then cuts
   XMWT, so the latch draws no current at rest. The falls at 1 and 10 mA were 0.3 to 3.4 mV,
   but at 10 uA they were still 34 to 92 mV. VOUT now went below vss. Until the gate has
   fallen from vin to the pass device's threshold no current flows, and through the 30 pF of
   fs_comp that fall pulled the free output 65 mV below vss at tt, VIN 3.3 V.
6. VOUT held at vss in fs_limit (XMVH) until a replica of the pass device at the gate's VSG
   (XMGR) outruns half an nbias unit, which is about 75 uA in the pass device. Falls of 0.3
   to 1.6 mV at every corner, VIN and load, and start-up in 71 to 74 us at ss_cold, because
   vref_soft still spent about a time constant below the OTA's input range. The hold was a
   latch, though, and at an operating point with the pass device held off the held state is
   a solution too. Six of the eight trte_loop runs came up with VOUT at vss (``signoff sim
   signoff/funnel_sink.toml trte_loop loop --corner tt,ss_cold,ss_hot,ff_hot --samples 0``).
   The hold is now a timer. XMGT (50 nA from pbias) charges gatelow on 1.9 pF in 30 us or
   more, and XMGR charges it at once when the pass device conducts. With 12.5 nA on 0.5 pF
   the operating point of trte_loop at ss_cold and VIN 1.6 V did not converge (gmin and
   source stepping failed, and the fallback transient left VOUT at vss).
7. A start boost: 0.7 of the filter capacitor switched from vss to vref on release, so
   vref_soft steps to 0.7 V. Start-up at ss_cold took 52 to 55 us, but the 100 us VIN ramp
   at ff_hot peaked at 1.239 V (1.217 V before, ``signoff sim signoff/funnel_sink.toml
   vin_ramp --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --schematic``). At ff_hot the
   release comes at VIN 0.75 V, and the step put the loop in dropout until VIN reached about
   1.3 V. With 0.6 of the capacitor the ramp peaked at 1.220 V. The switch was not sound,
   however. A PMOS with its well at vref stopped the tied_enable run at ss_cold ('timestep
   too small' at vref while vref is still 0 V), with its well at vin it stayed off at VIN
   3.3 V, and a transmission gate lost part of the step to the filter's discharge device
   while disable fell.
8. The filter held at 0.7 of vref while disabled, by XRD (4.7 MOhm rhigh) against XR, in
   place of the discharge to vss. Opening one switch on release has no race, and the ratio
   of two rhigh resistors holds over the corners. On the extracted core the 100 us ramp at
   ff_hot peaks at 1.226 V (``signoff sim signoff/funnel_sink.toml vin_ramp no_load
   tied_enable disabled --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 3``). The ramp
   rates at ff_hot got worse, 1.241 V at 40 us and 1.264 V at 160 us against 1.236 V and
   1.250 V before on the schematic, so ``vin_ramp_rates`` stays missed.

Attempts 5, 6 and 8 together mended the row on the extracted core. The largest fall was
0.25 to 1.33 mV at the four corners, both VIN and the three loads (``signoff sim
signoff/funnel_sink.toml static --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.6,3.3 --at
iload=10u,1m,10m --samples 0 -j 3``), and 0.25 to 0.79 mV over 16 seeds at ss_cold. Start-up
took 28.0 to 59.6 us without mismatch and up to 64.2 us over the seeds at ss_cold, where the
filter's time constant is about 16 us. Ground current stayed at 15.87 uA, because every new
hold draws no current at rest. The hold in fs_trte is a latch, and the fs_trte block bench,
whose threshold ramp starts from an operating point at 0.2 uA of copy, found it set and read a
low threshold of 0.21, so that ramp had to begin at the balanced copy.

The candidate is not kept, for three findings:

- The line fall at ss_cold rose from 287.9 to 361.0 mV against 350 mV (``signoff sim
  signoff/funnel_sink.toml line --corner ss_cold`` on both revisions). Its cause was not
  found.
- Over 16 seeds at ss_cold, seed 6 at VIN 3.3 V lost its disabled operating point at every
  load ('timestep too small' in the transient operating point), the symptom of the section on
  the split mirrors below. Without the candidate the same seeds converge.
- The VIN ramps at ff_hot peaked higher, 1.241 V at 40 us and 1.264 V at 160 us.

The row stays open. A start-up without a fall needs the low side and the fall path held
until the OTA has control, and VOUT held at vss until the pass device conducts, as in the
candidate, with a hold that neither loads the fall path on a VIN step nor adds a state that
Newton iteration can find while disabled.

Model error with the minimum load in Rdiv
-----------------------------------------

With the minimum-load resistor (240 kOhm then) the transistors' release at tt shortened
from 1.65 to 1.60 us. Adding the resistor to the model's Rdiv (fs_softstart in the
passives deck) lengthened the model's release from 1.80 to 1.89 us, and the recovery error
rose to 18.2% against 15% (``signoff sim signoff/funnel_sink.toml model --corner tt``).

The passives deck keeps measuring the divider alone, so the model leaves out the 6 uA of
the resistor, and the error is 12.7%. Why the model's release slows with more load is
still open.

Operating point lost after the mirrors were split
-------------------------------------------------

With XM3 to XM5 and XMI0 to XMI3 split into fingers, 3 of 384 static runs gave no value
(ss_cold, VIN 3.3 V, seed 5 at every load), with the same symptom as above: the disabled
operating point did not converge, every node read NaN and the transient stopped with
'timestep too small' (``signoff sim signoff/funnel_sink.toml static --corner
tt,ss_cold,ss_hot,ff_hot -j 2``). The same 16 seeds converge before the split
(``--corner ss_cold --at vdd=3.3 --at iload=10u``). The split devices draw mismatch values
of their own, and the fs_ota and fs_trte nodes carry more wiring, so either may have moved
the disabled state out of reach of Newton iteration. Another draw of 16 seeds at the same
condition (``--seed 2``) converges at every seed.

With the minimum load at 200 kOhm the same 48 runs at ss_cold and VIN 3.3 V converge at
every seed, seed 5 included (``signoff sim signoff/funnel_sink.toml static --corner ss_cold
--at vdd=3.3 -j 2``). The resistor gives vout a path to vss while disabled, which may be
what Newton iteration was missing, but we have not shown that, so the cause is still open
and a later netlist change can bring the failure back.

Loop operating point lost with the limit's pull-up
--------------------------------------------------

With fs_limit in the loop bench, the operating point at ss_cold, VIN 1.6 V and 10 mA
failed: dynamic and true gmin stepping and source stepping all failed, and the fallback
left VOUT at -1.38 V, so the loop rows had no value there (``signoff sim
signoff/funnel_sink.toml loop --corner ss_cold --at vdd=1.6 --at iload=10m``). The same run
before fs_limit converged. A DC sweep of the load from zero in the same deck reaches the
regulated point (VOUT 1.198 V, gate 0.554 V, the sense drain 17 mV above VOUT), so the
point exists and Newton iteration does not find it from its start. Taking out the pull-up
XMPU, or the servo device XMC, made it converge. Nodesets on VOUT, the gate and the limit's
nodes, more gmin and source steps, a larger gmin and looser tolerances did not.

Fix: the loop deck sets a shunt of 1 TOhm on every node (rshunt), with which the run
converges. Over the 32 loop runs at the four corners the phase margins moved by under
0.01 deg against the runs that converged without it (``signoff sim
signoff/funnel_sink.toml loop --corner tt,ss_cold,ss_hot,ff_hot -j 4``).

Rise recovery held by the loop's bandwidth
------------------------------------------

The mean of rise and release recovery misses its 2 us stretch row at three corners, and the
rise is the larger half at every corner. The table gives the step at VIN 1.8 V for the
design and for the two attempts that came closest (``signoff sim signoff/funnel_sink.toml
step --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.8 --samples 0``), as undershoot in mV,
then rise, release and their mean in us:

.. list-table::
   :header-rows: 1

   * - design
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - as drawn
     - 261.6, 2.68, 1.64, 2.16
     - 228.3, 2.76, 1.99, 2.38
     - 312.0, 2.56, 2.44, 2.50
     - 288.7, 2.56, 1.19, 1.88
   * - XMI2 at 14:15 (attempt 7)
     - 258.8, 2.56, 1.63, 2.09
     - 225.6, 2.68, 1.99, 2.33
     - 309.1, 2.23, 2.44, 2.33
     - 285.6, 2.41, 1.19, 1.80
   * - with Cff_t at 1 pF (attempt 8)
     - 250.9, 2.79, 1.33, 2.06
     - 218.3, 2.79, 1.75, 2.27
     - 301.0, 2.67, 2.09, 2.38
     - 276.9, 2.70, 1.04, 1.87

The ss_hot waveform shows where the time goes. VOUT falls to 0.893 V 0.2 us into the
up-ramp, and the low side brings it back to 1.2 V as the ramp ends. The low side then lets
go with the gate at 0.8295 V, 0.4 mV above its settled level at 10 mA (0.8291 V). That
leaves the pass device about 20 uA short, and VOUT falls again to 1.174 V, 22 mV under its
final 1.196 V and outside the 1% band. From there the OTA moves VOUT against the 30 pF of
Cc and Cff_g between gate and vout, which takes 1.3 us. The figure behaves like a cliff. A gate
that stops a few tenths of a millivolt lower leaves VOUT inside the band, and the rise then
ends with the ramp.

Attempts, each at ss_hot with ``--samples 0`` unless stated:

1. XMT2 from 0.5 to 0.75 uA (threshold at 0.75 times the balanced copy). Undershoot
   285.3 mV, rise 1.22 us, mean 1.83 us. But the low branch carries its threshold current
   at rest, and the ground current at tt rose to 16.107 uA against 16 uA (``signoff sim
   signoff/funnel_sink.toml static --corner tt --at vdd=3.0 --at iload=10u --samples 0``).
   Rejected.
2. The OTA's input pair from W/L 10 to 40 (40 um in 8 fingers), for about a quarter more
   gm at the same 4 uA. Rise 1.68 us, release 2.22 us, mean 1.95 us, undershoot 314.1 mV.
   The no-load phase margin at ss_cold and VIN 3.3 V fell from 49.5 to 39.6 deg (``signoff
   sim signoff/funnel_sink.toml loop --corner ss_cold --at vdd=3.3 --at iload=0
   --samples 0``). Rejected.
3. The same 0.75 threshold without the current, with XMI2 at 2:3 of the diode. Undershoot
   295.3 mV, rise 1.57 us, mean 2.00 us. Together with the lower high thresholds of the
   next section (attempt 2 there) the mean was 1.16, 1.84, 1.94 and 0.68 us at tt,
   ss_cold, ss_hot and ff_hot. XMI2 at 4:5 (threshold 0.625) gave a rise of 1.15 us at
   ss_hot but 2.40 us at ss_cold. Rejected, because the low threshold must stay within 20%
   of 0.5 times the balanced copy (the trte_threshold_low rows).
4. Cff_g from 13 to 11 units. Rise 3.05 us, undershoot 314.1 mV. Rejected.
5. Cff_t from 0.5 to 0.25 pF. Rise 2.28 us, but undershoot 324.4 mV, 12 mV of margin lost.
   Rejected.
6. XMLWB from 4 to 2 um, for less capacitance on the low comparator node. Undershoot
   309.7 mV, rise 2.61 us, mean 2.52 us. Rz from 20 to 30 kOhm gave a rise of 3.62 us and
   a release of 3.08 us. Both rejected.
7. XMI2 at 14:15 (threshold about 0.54), the most that seemed to fit the row. The mean fell
   by 0.05 to 0.17 us at every corner (table above), and the extracted fs_trte alone
   read a low threshold of 0.534 to 0.553 over the corners (``signoff run
   signoff/core.toml``). Over 16 seeds, however, it reached 0.6025 at ff_hot and VIN 3.3 V
   against 0.6 (``signoff sim signoff/funnel_sink.toml trte_block --corner ff_hot,ss_hot
   --at vdd=3.3``). Rejected. Scaled back to 1:1 the same seed would read about 0.562, so
   the row leaves XMI2 no useful room.
8. Cff_t from 0.5 to 1 pF with attempt 7. Undershoot 10 to 12 mV lower at every corner and
   release 0.15 to 0.35 us shorter, but the rise 0.1 to 0.2 us longer. The copy rises
   sooner as VOUT recovers, so the low side lets go earlier (gate at 0.8297 V) and the dip
   is deeper. The loop kept 49.4 deg at no load (ss_cold, VIN 3.3 V), the TRTE loop
   75.4 deg and 12.3 dB at worst, and core.toml passed. The model's release at tt was
   1.64 us against the transistors' 1.33 us, an error of 23.1% against the 15% row
   (``signoff sim signoff/funnel_sink.toml model --corner tt``). Rejected.

Nothing is kept. The rest of the rise is the OTA's time through 30 pF, and more gm or less
capacitance costs either ground current or the no-load phase margin. A tail current that
grows with the load would speed the loop at 10 mA alone, but the copy is a quarter of the
tail, so the window would have to be scaled with it.

While checking attempt 8 we ran the feedforward_cap fault (Cff_g units 10 um wide) on the
unchanged design. Its undershoot is 279.4, 239.7, 337.4 and 312.2 mV at tt, ss_cold,
ss_hot and ff_hot, all under the 350 mV row, so the undershoot row no longer catches it
(``signoff sim signoff/funnel_sink.toml step --corner tt,ss_cold,ss_hot,ff_hot --at
vdd=1.8 --samples 0`` on a copy with the fault's patch). The fault is left as it is.

Release over mismatch at ss_hot
-------------------------------

Over 16 seeds at ss_hot and VIN 1.8 V the release recovers in 1.68 to 3.08 us, with
undershoot from 305.7 to 318.3 mV (``signoff sim signoff/funnel_sink.toml step --corner
ss_hot --at vdd=1.8``). In the slow seeds MN lets go 5 to 6% above the target, and the pass
device, whose gate Cff_g holds at 0.8 of VOUT's fall, still sources about the light load.
VOUT then stands still until the OTA has raised the gate by some 20 mV, which takes about
1 us.

Attempts, at ss_hot with ``--samples 0`` unless stated:

1. XMT3 alone from 1.5 to 1.25 times the balanced copy. Release 4.71 us. MN now fires below
   the pull-up's threshold. Once the pull-up lets go, MN sinks the 30 uA that the pass device
   still sources, and VOUT stands at 1.25 V for 3 us. Rejected, and XMT3 must never be set
   below XMT1.
2. XMT1 and XMT3 both at 1.25 times. Release 2.29 us, overshoot 145 mV instead of 189 mV.
   At 1.275 times (10.2 um in 3.4 um fingers, on the layout grid) with XMI2 at 2:3 the
   release was 2.31 us. Rejected, because the high threshold of 1.5 times is part of the
   specification and its rows allow 1.2 to 1.8 times, while its spread over 16 seeds is
   about 0.25 times the balanced copy.
3. Cff_g from 13 to 11 units. Release 2.33 us, but rise 3.05 us. With attempt 2 the release
   was 2.30 us against 2.27 us without, so the gain is noise. Rejected.
4. The OTA's input pair at W/L 40 (attempt 2 of the section above). Release 2.22 us, and
   39.6 deg of no-load phase margin. Rejected.
5. Cff_t at 1 pF with XMI2 at 14:15 (attempt 8 of the section above). The nominal release
   at ss_hot is 2.09 us, and over the 16 seeds 1.46 to 3.02 us, with undershoot from 295.0
   to 307.2 mV (the same command). The worst seed barely moves. In it (sample 13) MN lets go
   at VOUT 1.276 V, and VOUT stays there for 0.8 us while the pass device sources the light
   load, which Cff_t cannot reach. Rejected for the model's error and XMI2's threshold.

Nothing is kept. The 16 seeds already recover within 3.5 us, and the slowest part of the
worst seed is the OTA raising the gate between the window's high threshold and balance.

Operating points into 1 Ohm lost over mismatch
----------------------------------------------

In the CI run after the minimum load and the split mirrors went in, 11 of the 128
operating points into 1 Ohm gave no value, all at VIN 3.3 V (seven seeds at tt, four at
ss_cold, and ss_cold without mismatch): gmin and source stepping failed, and the transient
fallback stopped with 'timestep too small'. The same deck converged at every corner and
seed when fs_limit was new. With the shunt of the loop deck above (1 TOhm on every node) the
failing runs converge in about 2 s each, and a run that converged without it moved by
0.005 mA (ff_hot, VIN 3.3 V, seed 5, ngspice run by hand on the deck that signoff wrote).
The 128 runs then read 19.2 to 26.5 mA (``signoff sim signoff/funnel_sink.toml limit_op
--corner tt,ss_cold,ss_hot,ff_hot -j 8``).

A one-unit tap for the pass-current floor
-----------------------------------------

The floor first read the pass current through one unit of fs_limit's sense mirror, about
7 nA at its threshold, into a floor diode of 1/6000 of the sink. The block bench gave a
gain of about 1 where 6 was meant, because the narrow diode units in weak inversion conduct
far more than their W/L share at nA. The tap now takes all five units (1/200 of the pass
current, about 40 nA at the threshold), and the block bench gives K of 5.2 to 6.9 at the
corners (``signoff sim signoff/funnel_sink.toml floor_block``).

The clamp at first sat on the sink's source. Its cascode then degenerated the sink at every
current and cut the gain by a further half. The clamp device now sits on the drain side.

The floor's own loop and the no-load phase margin
-------------------------------------------------

With no capacitor on the floor diode, K times the floor's pole came near the main loop's
crossover, and the no-load phase margin was 30.5 to 47.5 deg over the corners at VIN 1.8
and 3.3 V. XCF (4 pF) took the worst corner to 45.1 deg (ff_hot), 8 pF to 46.7 deg and
16 pF to 47.7 deg. The rest of the loss was the lower pass current at no load, so the
threshold source was widened by a tenth and then a further tenth (I_T from about 7 to
about 8 uA), which gave 51.1 deg at ff_hot with 8 pF (``signoff sim
signoff/funnel_sink.toml loop --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.8,3.3 --at
iload=0,2u,5u``). A wider and longer threshold device (2.4 um by 32 um) did not narrow
the threshold's spread over 16 seeds (0.67 against 0.76 uA at tt) and lowered its mean to
7.2 uA, so it was not kept.

The floor's sink at light load over mismatch
--------------------------------------------

At 10 uA of load the floor sank up to 257.5 nA at ss_cold and VIN 3.3 V (seed 3, static
bench, mean over its last 50 us) and up to 65.8 nA at tt. These are not settled values.
The floor is at its clamp through start-up, and once the pass current is above I_T, tap
falls only at (I_pass - I_T)/200 into XCF, so a seed whose I_T lies within 1 uA of the pass
current takes hundreds of microseconds to let go. At tt the block bench puts I_T at most
at 10.0 uA over 16 seeds, where the settled sink at 10.67 uA is under 0.1 nA.

The spread of I_T (sigma 0.78 uA at tt and 0.89 uA at ss_cold, VIN 3.3 V, block bench by
hand over seeds 1 to 16) was split by runs with mismatch on one group of devices alone:
fs_bias's nbias diode XMNDIODE 0.63 uA, its XMNPBIAS 0.28 uA, fs_pass's sense finger
0.39 uA, fs_limit's XMD and XMF 0.34 uA, XMT 0.11 uA and the pbias diode 0.11 uA. Only
XMT lies in fs_floor, so no size in this cell narrows the spread.

XCF was halved to 4 pF, which halves the time the sink takes to let go. At tt the
sink is now 9.2 nA at worst (``signoff sim signoff/funnel_sink.toml static --corner tt
--samples 16 --at vdd=3.3 --at iload=10u``), and the no-load phase margin at ff_hot is
50.2 to 53.3 deg (``loop --corner ff_hot --at vdd=1.8,3.3 --at iload=0,2u,5u``). At
ss_cold and VIN 1.6 V the sink is 23.7 nA at worst. At ss_cold and VIN 3.3 V four seeds (3, 9, 12, 15) still sink 120 to 156 nA, because there
I_T lies at the pass current itself. On seed 3 the pass device carries 10.71 uA with
144 nA sunk at 300 us, and tap still falls by only 0.1 mV/us. The divider draws about
0.55 uA at wcs resistance, so the pass current at 10 uA of load is lower there than at tt.
The 4 pF were not kept, because the step from no load to 10 mA of the release bench then
undershot by 350.8 mV at ss_hot against 350 mV, where 8 pF gave 346.5 mV in the CI run of
b185d90 (``signoff sim signoff/funnel_sink.toml release_zero --corner ss_hot``). XCF is at
8 pF again.

Two sizes of fs_bias's nbias diode were tried by hand and not kept. A single 4 um by 8 um
device is no unit copy of the 1 um by 2 um nbias units and took the ground current at
ss_cold from 9.25 to 7.71 uA. A stack of 16 units (four in series, four in parallel)
narrowed sigma at tt to 0.65 uA but raised the nominal I_T from 8.30 to 8.70 uA, and the
mean at ss_cold, VIN 3.3 V, to 9.93 uA, so more seeds reached the pass current. Narrowing
the spread needs the nbias reference and XMNPBIAS sized in fs_bias with every nbias
current kept, and then the sense mirror's XMD and XMF in fs_limit.

A weak preset left the release to no load slow
----------------------------------------------

The first preset copied MN's gate one to one into a single unit device. In a release from
1 mA to no load MN's gate rises only to 0.6 to 0.75 V, the preset charged the floor diode to
0.38 V, where the sink is a few tens of nA, and VOUT drifted down on the divider alone:
22.4 us at tt. The preset's input device is now five units wide and its mirror 1:20, which
charges XCF within about 0.5 us. A preset of half that strength gave 7.8 us at ss_hot, and
no preset left VOUT unsettled after 45 us (runs by hand on the deck of the release bench).

The preset kicked the bias
--------------------------

With XMC's gate on nbias, the preset's swing of the clamp node coupled through XMC's gate
capacitance and pulled nbias down by about 15 mV for 1 us in every release. The
specification's release at tt fell from 1.62 to 1.38 us, which the model cannot follow, and
its error rose to 44%. A filter of 1 MOhm and 4 pF on XMC's gate took the release at tt to
1.75 us and the model's error to 13.1%, but the 4 pF drew its charge from the 100 nA bias at
enable and held the ready detector back: the tied-enable start-up at ss_cold took 153.6 us.
The filter was taken out, and XMC is at 1 um instead of 2 um, with 40% of the gate area (the
1 um device carries less, so it has 200 nbias units of W/L for a clamp near 10.6 uA). The
model's error is 14.3% and the tied-enable start-up 72.8 us at ss_cold (``signoff sim
signoff/funnel_sink.toml model --corner tt`` and ``tied_enable``). XMS was widened by an
eighth at the same time, because the shorter clamp device cut K at ss_cold to 4.7.

The preset's input device first had ten units, whose gate load on MN's gate slowed MN's
turn-off in the model's edge deck, and the model's error was 15.4%. With five units and a
1:20 mirror it is within the row.

A 1 mA load before start-up
---------------------------

The first release bench switched 1 mA on at 11 us, before the slowest start-up had ended.
At ss_cold the current source pulled VOUT to about -0.7 V, the regulator never started, and
the release read 0 us. The load now ramps in at 100 us, and the measure asks for VOUT to be
settled before each release.

Operating points of the loop bench
----------------------------------

With the floor in place the loop bench's operating point failed at some points: gmin
stepping, source stepping and the transient fallback all stopped, the sparse solver with
NaN on the floor's nodes. With KLU and shunts on every node from 100 GOhm to 1 TOhm (six
values tried on the final cells, and the sparse solver with 1 TOhm) each setting missed four
to eight of the 56 points of the loop rows, a different few for each, and never none of the
32 points of the specification's rows. Some points converged on false solutions, at VOUT
0.6 to 0.95 V where KCL does not hold at the soft start's mirror, or below ground, where the
substrate diodes on vout carry part of the 10 mA current-sink load. The bench rejects both
by its check on VOUT. Nodesets on vout, vfb and vref_soft did not help, and neither did a
transient operating point, which with VIN at its full value at t = 0 stops on the charge of
the capacitors to vin, or a tighter voltage tolerance. The bench uses KLU with 300 GOhm,
which missed the fewest of the specification's points. The points it misses stand in
``signoff/pending``. KLU with no shunt, which finds the disabled operating points of the
static benches, found the point at ss_cold, 10 uA and VIN 3.3 V (68.9 deg) but lost four
others at tt (100 uA at VIN 3.3 V by NaN, no load at VIN 1.8 V on a false solution at VOUT
0.19 V), and a transient operating point of 400 us from VIN at its full value stopped with
'timestep too small' at ss_cold, 100 uA and VIN 3.3 V, with or without a ramp of the
supplies (``signoff sim signoff/funnel_sink.toml loop`` at tt, ss_hot and ss_cold).

Two measures that could not judge their faults
-----------------------------------------------

In the CI run of b185d90 the planted fault floor_preset_off left VOUT outside its band at
the end of every 100 us at no load, and the release measure then gave no value instead of a
miss, so the fault counted as not caught. The measure now gives the time from the peak to
the end of the window as a lower bound, which on that run's records reads 59.7 to 100.0 us
at the four corners. In the same run the model's fit stopped at ss_cold, because it asked
the floor's downward block sweep for a pass current that rises at every point, which the
pA of leakage near VSG 0 do not. The fit now sorts the sweep by pass current, and
``signoff sim signoff/funnel_sink.toml model --corner ss_cold`` reads a high threshold of
1.496 and a recovery error of 5.4%. The whole CI was not run again after these two fixes.

The model's fault went unjudged at ff_hot
-----------------------------------------

In the CI run of aee20f8 the planted fault high_threshold_model was caught at three corners
and not judged at ff_hot. There the fault's high threshold leaves the transistor step's VOUT
moving 215 mV in the microsecond before the up-step, the step measure refused the waveform,
and the model command stopped with no figures at all, although the threshold ratio comes from
the block runs alone. The command now prints the model's figures and the fitted ratios first,
and leaves out only the transistor figures and the model's error when the transistor step
can't be read, so the rows that use those have no value and fail. With the fault applied to
a copy, ``signoff sim signoff/funnel_sink.toml model --corner ff_hot`` reads a high
threshold of 2.99 (row 1.2 to 1.8) and no value for the model's error.

Disabled operating point lost without the minimum load
-------------------------------------------------------

With XRBL gone, seeds 4 and 5 at ss_cold and VIN 3.3 V lost their disabled operating point
in the static, no-load, limit and disabled benches: gmin stepping, source stepping and the
transient fallback all ended with every node at NaN. The same deck converged with a shunt of
1 TOhm on every node, and comparing its solution with one at 1 POhm shows the nodes that only
leakage defines while disabled. These are the middle nodes of stacks whose devices are all
off, and no latch: in fs_bias the NAND's pull-down node and the cascode and leak switches'
nodes, in fs_ota the tail, and in fs_trte the pull-down, starve and edge nodes. Their values
do not matter while disabled, and at -40 C their leakage is too small for the sparse solver's
pivots. KLU finds the operating point of both seeds by dynamic gmin stepping, with no shunt,
and gives the same figures as before at the other seeds (257.559 nA of floor sink at seed 3
with either solver). The static, no-load, limit, disabled and tied-enable benches now use
KLU. No resistor that conducts while disabled was added, because XMOD already holds vout at
vss while disabled, and the nodes at fault are inside the drawn fs_ota and fs_trte. Runs:
``signoff sim signoff/funnel_sink.toml disabled --corner ss_cold`` (16 of 16 seeds),
``static --corner ss_cold --at vdd=3.3`` (48 of 48), ``no_load --corner ss_cold --at
vdd=3.3`` (16 of 16) and ``limit --corner ss_cold --at vdd=3.3`` (21.81 mA).

Hold of the soft start on a slow VIN ramp
-----------------------------------------

On the 160 us ramp at ff_hot the filter ran only 25 to 62 mV ahead of vfb while VIN held
the loop in dropout, with the pass gate at its low limit. A hold that keeps vref_soft at
least 100 mV above vfb therefore never acts there. Hand runs of the vin_ramp deck with
behavioural holds (160 us ramp, ff_hot) gave:

- a hold to vfb + 100 mV after 10 us of lag: 1.2482 V, against 1.2505 V without a hold;
- a hold to vfb + 30 mV: 1.2342 V;
- the filter frozen after 10 us of lag and freed once vfb caught up: 1.2339 V.

In all three the gate was still at its low limit when VIN gave headroom, and VOUT followed
VIN while the OTA slewed the gate up. The hold therefore detects dropout directly (XMDP, the
gate more than a PMOS threshold below vout) and pulls vref_soft to about 30 mV under vfb.

Its first cut acted whenever dropout had lasted 9 us, and was not kept. In sustained
dropout it held the gate near vout minus a PMOS threshold instead of at its low limit, and
the dropout at 10 mA grew from 177.1 to 197.0 mV at ss_hot and from 142.7 to 182.2 mV at
ff_hot (``signoff sim signoff/funnel_sink.toml dropout``). It also gave Newton iteration a
DC state with VOUT near 0.75 V, the gate low and the hold on, which the loop bench found at
ss_hot and VIN 1.8 V at no load, 5 uA and 10 uA. A pair of 1:12 in place of 1:4 gave
213.5 mV of dropout at ss_hot.

The second cut (fs_hold) acted only while VIN rose. XMRS copies the current of the ramp
compensation's capacitor XCR 40 times against a pull-up of about 25 nA, and its output
(still) empties the timer unless VIN rises. In DC no current flows in XCR, so the hold
was meant to carry no current in any operating point, and the dropout was back at
177.06 mV at ss_hot and 142.66 mV at ff_hot. Attempts on the way:

- The hold's 0.6 uA as a 40:1 copy of XCR's current: 1.2429 V on the 160 us ramp. The
  current grows only as ramp climbs, and the copy's gate slowed ramp itself.
- The rising gate with the 9 us timer: 1.2498 V on the 160 us ramp. still falls only once
  ramp has followed VIN up by about 0.3 V, and the timer then ended after the dropout exit.
  The timer was then 3 us.
- The timer's switch between vin and its current source: the node between them rested on
  leakage while the switch was open, and the loop bench lost its point at tt, 10 uA, VIN
  3.3 V. The source was put above the switch.
- A pull-up of 12 nA on still held the hold to the 1 ms ramp (1.2041 V at 680 us and 1 ms),
  but with a gain of 40 on a node near vss in DC gmin stepping failed at four more loop
  points at tt. 25 nA was used.

The hold first sat inside fs_softstart. There its devices came before those of every later
block in the netlist and drew the seeds that those blocks' devices had drawn, so every row
over 16 seeds would have moved. It was then made its own cell, instanced last, so that the
seeds of the other blocks stayed as they were.

With fs_hold the ramps a factor 1.5 apart peak at ff_hot as follows, against the figures
without it (``signoff sim signoff/funnel_sink.toml vin_ramp --corner ff_hot``):

======  ================  ===========
Ramp    With fs_hold (V)  Without (V)
======  ================  ===========
32 us   1.2174            1.2175
46 us   1.2402            1.2402
68 us   1.2268            1.2268
100 us  1.2171            1.2171
150 us  1.2184            1.2453
220 us  1.2079            1.2538
320 us  1.2059            1.2441
460 us  1.2047            1.2346
680 us  1.2264            1.2263
1 ms    1.2200            1.2200
======  ================  ===========

The 10, 15 and 22 us ramps read 1.2010 V with and without it. The detector stays dark on the
46 us ramp, where the loop follows the ramp about 57 mV ahead of the target at the end of
the ramp compensation's range, so that ramp still misses the 1.236 V row. On the 680 us and
1 ms ramps still does not fall, and the peaks are those without a hold, within the row.

The second cut was not kept either. In the CI run of 032e0fb the dropout bench's DC sweep
at tt lost its operating point (gmin and source stepping and the transient fallback
failed), where the same sweep without fs_hold converges and reads 145.1 mV. Run by hand
with KLU, and with the 10 mA load as a source that fades to zero below 0.1 V so that no
solution below ground is left, the sweep at tt jumps at VIN 1.356 V to a state with VOUT
0.48 V, vref_soft 0.20 V and the hold's timer empty, and reads 193.2 mV of dropout. What
holds the filter down in that state was not found, so fs_hold was taken out again. The other corners read as
before (148.3, 177.1 and 142.7 mV at ss_cold, ss_hot and ff_hot).

Restart of the soft start after a short (failed attempt)
--------------------------------------------------------

A 0.1 Ohm short holds vfb near vss while the filter stands at 1.0 V. On the short's removal
VOUT rises before the OTA has slewed the gate up from its limit point (2.29 V at ff_hot,
VIN 3.3 V) to its regulated point (2.97 V), so VOUT peaks at 1.3546 V and is within 1% again
after 2.689 us (``signoff sim signoff/funnel_sink.toml limit_short --corner ff_hot --at
vdd=3.3``).

The planned restart sinks about 0.6 uA from the filter once vfb has lagged it for about
10 us, so that vref_soft rests at least 100 mV above vfb. Once VOUT has caught up the hold
lets go and the filter rises with its 8 us time constant. It was tried first as a
behavioural current source on vref_soft in a hand run of the limit_short deck at ff_hot, VIN
3.3 V, with the short moved to 60 to 121 us and the 40 Ohm load to 160 us. The source sank
0.6 uA from 70 us (9 us into the short) while vfb stayed under 0.5 V, fading over 10 mV
around vfb + 100 mV.

=====================================  =========  =============  ===============
Hold on vref_soft                      Peak (V)   Recovery (us)  Short ripple
=====================================  =========  =============  ===============
None                                   1.3545     2.65           below 1 uV
0.6 uA sink to vfb + 100 mV            1.2031     27.5           below 1 uV
Follower, 0.6 uA sink, 0.6 uA source   1.2043     19.4           below 1 uV
Follower, 0.6 uA sink, 2 uA source     1.2307     9.9            below 1 uV
=====================================  =========  =============  ===============

Recovery is counted from the start of the removal to VOUT within 1% for good, as in the
short_removal_recovery row (10 us). The peak is met with margin by the sink alone, but the
filter then restarts from about 0.13 V, and reaching 1% of vref through an 8 us time
constant takes about 27 us. The row allows a restart from no lower than about 0.965 V, and a
peak under 1.236 V needs the OTA to turn the gate up at least 150 mV of VOUT before its
regulated value, so a restart through the filter alone can't meet both rows. The followers
hold vref_soft at vfb + 100 mV in both directions (20 uS) while vfb is under 0.9 V, so the
filter follows VOUT up as fast as the loop recovers. With a 2 uA source both rows are met
at ff_hot, VIN 3.3 V, with 5 mV and 0.1 us of margin, but the same deck at VIN 1.6 V peaks
at 1.2052 V and recovers only after 15.0 us.

No transistor hold was drawn and fs_hold is unchanged. A restart that meets both rows needs a
filter that is pulled up by several uA while the hold follows VOUT, or a shorter time
constant for the restart alone, and either must be checked against the start-up and VIN
ramp rows first.

A ramp of the family without a value
------------------------------------

With the ramps a factor 1.5 apart, the 15 us ramp at tt stopped in the CI run of b92f3a2
with 'timestep too small' at node ibias, 11.9 us into the run, so vin_ramp_rates has no
value there and stands open. The same deck run by hand with KLU ends and peaks at 1.2008 V.
KLU was not put in the vin_ramp bench, because the other 51 ramps of the family were not
run again with it.

Start-up at light load
----------------------

Looking over the start-up waveforms of that run showed two things that no row holds. At
the release VOUT dips below ground before the pass device conducts (73.6 to 121.7 mV at
10 uA of load), and at 10 uA of load the jump overshoots the soft-start target so that MN
fires once, with a peak of up to 80.5 uA, which presets the floor to its clamp. At 1 mA and
10 mA MN stays under 0.4 uA and the dip is under 44 mV. Neither was traced to its cause or
mended. They are described in the datasheet's section on start-up.
