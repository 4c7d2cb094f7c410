Design failures
===============

Each failure met while the monitor was designed is kept here with its cause and its fix. Unless a
commit is named, the runs were scratch decks of the blocks at the stated corner, or the project's
benches through ``signoff sim`` on the uncommitted circuit of the time, and they are not kept.

Slow branch nodes after a supply step
-------------------------------------

The first core ran 0.5 uA a branch with a 400 um2 pair. A 100 ns step from 1.8 V to 1.5 V reached
RESET_N after 1.93 us at tt and 27 C, and 2.22 us at 105 C, before any deglitch filter was in the
path (step bench with a plain inverter in place of the output block). An AC run put the pole of
the branch difference VA - VB at 372 kHz at 105 C. The pair's gate capacitance on nodes of 50 to
135 kohm caused it, and removing half of the pair alone moved the pole to 922 kHz.

Every core and divider resistor was halved, so each branch runs 1 uA at the trip, and the pair was
reduced to two 25/4 fingers a side (200 um2). The pole moved to 1.56 MHz and in the full run on commit
b56a7e3 the step reached RESET_N in 0.94 to 1.15 us at tt. The quiescent current rose by about
2.6 uA, and the pair's share of the offset sigma by about 40%.

Second-stage offset
-------------------

With a 1/3 pfet_01v8_lvt in stage 2, ok switched 3.5 to 4.9 mV below the crossing of the branch
nodes (DC sweeps of the front end at all three corners). The stage-2 device did not carry the
mirror's current density at the first stage's balance point. A 1/4 device moved the error to within
1 mV at every corner and temperature.

Tilt of the falling trip
------------------------

With R1 at 24 units the falling trip rose by 10 mV from -40 to 65 C at tt, so the ratio
(R1 + 2 R_th) / R2 was too large. R1 was reduced to 23 units, which left a bow of about 5 mV at
both ends, and three small units in the top leg restored the level.

Starved first stage reads as a good rail
----------------------------------------

DC up-sweeps of the front end showed ok high below the trip at low supply: up to 0.75 V at tt and
27 C, 1.05 V at ss and -40 C, 0.90 V at ff and -40 C and 0.55 V at ss and 105 C. When the tail and
mirror starve, the wide pair pulls o1 toward the tail node and stage 2 conducts against a starved
load. The plan expected o1 at the rail in that state. The hold covers this range, and the por bench
prints the margin between the hold release and the highest such supply (row ``hold_margin``).

Short trim steps
----------------

The first divider used pfet_01v8 switches of 10/0.15. The trim bench at tt, on that uncommitted divider, gave 6.8 mV for bit 0 and
14.8 mV for bit 1, and an 11 mV step from code -1 to 0. Each switch leaves about 430 ohm in series when
it shorts its segment, which is a quarter of the 1.8 kohm unit of bit 0. The switches were widened to
40/0.15 (about 110 ohm at tt, and 1.3 Mohm off at ff and 105 C with the 22 mV that the
hysteresis segment puts across it), and the trim bench at tt on commit 2d217fe then gave a step of
8.13 mV with no step more than 0.94 mV from the fitted step.

DC sweeps inside the hysteresis
-------------------------------

The first power-on bench (uncommitted) took the static rising trip from a DC up-sweep and read 1.597 V at
tt, where a slow transient and a plain ngspice run gave 1.629 V. signoff runs ngspice in its HSPICE-compatible
mode, in which the sweep loses convergence at many points, restarts, and can land on the other branch
of the hysteresis loop. The static rising trip is now taken from a transient crossing at 0.05 mV/us,
and the trim search uses transient crossings for the same reason. DC sweeps remain only where there is
a single solution or a hysteresis of a few millivolts (the hold release).

Slow hold after a deep step
---------------------------

In scratch decks of the hold block alone, which are not kept, a detector and two inverters took 1.4 to 2 us to assert after a step from 1.8 V
to 0.8 V at ss and -40 C, because the pull-up of the detector node is a 0.1 uA device. A fast-drop path
was added: a reservoir node (1.8 Mohm and 0.29 pF) keeps the supply of the last half microsecond, and an
lvt pfet with its gate on VDD pulls the detector node up when VDD falls faster than the reservoir by
more than a threshold. It draws no static current and does not move the hold threshold. The planted
fault ``hold_kick_source.patch`` removes this path, and the step bench on a patched copy of commit 2d217fe
then reads 5.5 us for ``response_deep`` at slow_cold and -40 C.

Slow falling input of the Schmitt trigger
-----------------------------------------

In scratch decks of the output block alone, which are not kept, with the RC filter directly on ok, the falling threshold of the Schmitt trigger at ss and -40 C was only
0.2 to 0.3 of the supply, because a falling input must wait for a pfet_01v8 to turn on, and the reset
delay of the output block alone was 390 to 510 ns at 1.71 V. An inverter now drives the filter, so the
filter node rises when the rail is lost and the nfet side of the Schmitt trigger decides the reset edge
near half the supply. The delay fell to 241 ns at slow_cold.

Hold released by a lagging reference on fast ramps
--------------------------------------------------

The first hold that sensed a pfet_01v8_lvt drop in series with an nfet threshold released early on
power-up ramps of a few microseconds, because its 7.2 Mohm reference string lags the rail and the
sense node reads a higher supply than there is (scratch decks of the hold block, not kept). A series
nfet gated by the reference now sits under the detector, so the detector cannot pull its node low
until the reference has settled, and an 8 fF capacitor lifts the detector node with VDD from 0 V.

Filter node pulled toward "good" by the supply
----------------------------------------------

With the presets in place, 5 and 10 us power-up ramps at fast_hot released RESET_N twice, the first
time near 1.0 V (por bench through ``signoff sim`` on the uncommitted circuit). At ff and 105 C the
hold releases at 0.68 to 0.84 V, and the filter capacitor, returned to VSS, held its node low
("rail good") while the rail rose. The capacitor now returns to VDD, so the filter node rises with
the rail and reads "rail low" until the release time has run.

Short deep dip not seen
-----------------------

The first cut of the new hold dropped the reservoir and kick pfet of the earlier hold. A 0.3 us dip
from the corner supply to 0.8 V then left RESET_N high throughout at tt (27 C), fast_hot (-40 and
27 C) and fs_hot (-40 C), because the detector alone takes 0.4 to 0.6 us and the comparator path is
slower still (recovery bench through ``signoff sim`` on the uncommitted circuit). The fast-drop path
was put back. It fires only on drops of about one pfet threshold faster than 0.5 us, so it leaves
the 50 ns dip to 1.5 V alone.

Preset cut short at low supply
------------------------------

With the fast-drop path back, a 0.3 us dip to 1.0 V at fs_hot and -40 C released RESET_N twice, the
first time at 1.35 V on the return edge (recovery bench, same run). The kick held the hold for only
0.2 us, and in that time the pfet_01v8 that presets the filter node, with 1.0 V on its gate at
-40 C, could not lift the node from the -0.3 V to which the falling supply had pushed it. When the
hold ended the Schmitt trigger read "good" at once. The preset device is now a pfet_01v8_lvt of
1/1, which fills the node within 0.15 us at 1.0 V and -40 C, and every dip of the recovery rows then
released exactly once.

Reset slowed by the extracted core
----------------------------------

With the core drawn and extracted, ``make step-worst`` (a part trimmed to a 1.54 V trip, 100 ns step
to 1.5 V at slow_cold) read 2.07 us at 105 C on commit 9b804fe, against 1.52 us on its schematic.
Magic gives o1 25.7 fF of wiring and d1 48.9 fF. Adding these to the schematic one node at a time
showed that o1 alone costs 0.28 us, because in the good state o1 rested on the tail node, 0.65 V below
the switching level of stage 2, and the pair, which sees only a few millivolts at that part, had to
slew it back (scratch copies of the core with added capacitors, not kept). Raising the bias current by
a third saved only 0.19 us. An nfet_01v8_lvt of 4/1 from d1 to o1 now holds o1 within one threshold of
d1, which sits at the switching level, and is off at balance. The falling trips at fast_hot and
slow_cold moved by less than 0.1 mV, and on commit 6531102 the same run reads 1.60 us extracted and
1.32 us on the schematic.

Kick fired by a shallow dip
---------------------------

``make crossings`` on commit 6531102 found RESET_N pulled to 0 V by a 50 ns dip from 1.8 V to 1.5 V at
ff, 105 C with high resistors and capacitors (stretch row dip_rejection). At that corner the
reservoir rests 80 mV below VDD and the lvt kick pfet, 2/0.5, conducted enough at 0.22 V of
source-gate voltage to lift the detector node past the low trip point of the release inverter. The
kick is now 0.5/1, an eighth of the former W/L. With it, the dip bench at ff_passives_high,
fast_hot and ff_hot_low and the 0.3 us dips of the recovery bench at all five corners passed, as did
the step and por benches (scratch copy of the project, not kept).

Model bench slowed by the simulator's compatibility mode
---------------------------------------------------------

The first model bench swept the core input of the comparator block in 0.1 mV steps, 4500 points at
each of nine temperatures. Run by hand it took 7 s, and under ``signoff sim`` 3.5 minutes, so one
corner took 9.5 minutes. The sign-off tool's spice init sets ``ngbehavior=hsa``, and with it every
point of a DC sweep costs milliseconds under the kit's models (the same deck took 3 min 40 s by hand
with that one line added). The comparator is now swept in 2 mV steps, then in 0.1 mV steps over
8 mV about its crossing, and the divider, which is nearly linear, in 5 mV steps. A corner takes about
1.5 minutes and the five corners run side by side.

The divider with a bottom segment for every trim bit has about three times the devices, and its
sweeps then took 51 s of the 147 s of a corner in the clean-clone run of commit f1cda24. Linear
interpolation between 25 mV steps of that run's divider sweeps misses its 5 mV points by at most
1.4 uV at the divider output, so the divider is now swept in 25 mV steps. The model bench at tt then
gave the same model_trip figure (0.882 mV) in 65 s.

Yield record too large to run
-----------------------------

The first yield record placed all thousand model samples on one supply in one deck and wrote every
waveform. Each temperature took 7 minutes and wrote 1.4 GB, because every sample's switching
forced the time step down for all of them. The samples now run 50 to a deck, four decks at a time,
with the output kept at the 2 us print step (``.options interp``), and a corner's three
temperatures take about 40 seconds in all.

Trim drift that moved with the code
-----------------------------------

With the trim segments in the top leg alone, R_th ran from 84.3 to 100.2 kohm over the codes. The
core draws its branch current through R_th, so each code had its own drift over temperature, and the
trim bench on commit 2a120fd read 14.25 to 14.87 mV of trimmed error at the five corners (code 0111
worst), against the 10 mV stretch row. Each trim bit now also switches a bottom segment at the VSS
end of Rb, through an nfet whose gate sees the full supply, and R_th stays at 91.1 to 91.4 kohm over
all codes. A single binary slope in Rb could not hold R_th and keep the 8 mV steps together, because
Rb must fall faster per step at negative codes, so at negative codes each bit shorts further units
through a second nfet on TRIM3. R_th was set at 91.2 kohm rather than at the former code-0 value of
93 kohm, which left code 0 alone drifting 6.1 mV at tt. The trim bench then read 9.09 to 9.61 mV at
the five corners, with steps of 7.0 to 8.9 mV.

Valid supply read at the wrong node
-----------------------------------

The power-on bench took the lowest valid supply from cs against half the supply, on the way up only.
ok is driven through the csn inverter, whose threshold at low supply is far from half the supply, so
the bench read margins that were too large, most of all on the way down. The valid bench now sweeps
the rail down from 1.5 V to 0.3 V and back, reads csn and the branch nodes on both sweeps, and takes
the smaller margin. Its first cut swept down to 0.5 V only, and every run at 105 C failed its own
check that the branch nodes had lost their 4 mV, because they still held it at 0.40 V there. A later
cut started settled at the corner supply, and in the clean-clone run of commit f1cda24 every one of
its 465 runs found that operating point only by gmin stepping and ngspice's transient fallback. The
bench now powers up from 0 V in 5 us, and its runs at tt, fast_hot and sf_cold need neither.

Release during a dip in the release time
----------------------------------------

On a 20 us power-up with a 100 ns fall to 1.5 V arriving 1 to 6 us after the rail passed 1.70 V,
RESET_N rose at 1.50 V in 14 of 180 runs of the race bench on commit 2a120fd (tt at -40 C, fast_hot at
both temperatures, sf_cold). The release time ran out while the comparator was still inside its
response time to the dip. A drop detector now presets the filter node on a fast fall and so restarts
the release time. It is armed only while RESET_N is low. Four further faults were met on the way:

- The deglitch capacitor returned to VDD alone, so a fast fall dragged the filter node down with
  the rail, across the Schmitt trigger's falling threshold, which follows only about 0.46 of the
  rail. A dip up to about 0.5 us before the end of the release time then released RESET_N on the
  edge itself, at 1.51 to 1.55 V. The capacitor is now split 0.21 pF to VDD and 0.31 pF to VSS.
- The first detector ran 25 nA into about 7 fF and took 150 to 200 ns, and its lvt output pfet of
  0.42/0.35 leaked 0.85 uA into the filter node at ff and 105 C. It now runs about eight times the
  current, drawn only while armed, with a 0.2 pF memory capacitor and a regular-threshold output
  pfet.
- A pull-up gated by released weakened itself as the Schmitt trigger began to flip, and in one run
  the flip finished at the dip's floor. It is gated by RESET_N.
- Two units of 1/1 against one unit set the detector's 2:1 ratio, because one 2/1 device against a
  1/1 gives less than 2:1, and a detector stuck at "drop" would hold RESET_N low for good.

The first detector held its memory on 0.2 pF, so it ignored falls slower than about 1 V/us. On
commit 225ece3 ``make race-falls`` found two dips on 1 us falls and two on 3 us falls that released
RESET_N at 1.514 to 1.546 V, because the release time ended before the comparator had responded to
the fall. The memory is now 1 pF, which also restarts the release time on falls of about 0.2 V/us and
faster. Every 1 us fall was then met, and one 3 us fall still released at 1.554 V.

Decision chatter on slow rising crossings
-----------------------------------------

While the trip bench was made cheaper, its rising pass at tt showed cs and ok toggling 15 times with
a period of about 1.7 us before they settled high. uv is still high during the release time, so no
hysteresis acts yet, and the release timer's sink, whose gate sat on the shared nbias, kicked the
comparator's tail through its gate capacitance each time its drain swung. Isolating the sink's gate
in a scratch copy removed the chatter. The sink now takes its gate from its own small mirror of
nbias. A first mirror of 0.42/4 devices with the sink left at 1.25/4 shortened the release time at
tt from 5.22 to 4.40 us, and sizing the mirror's diode instead left the hot corners 20% short, so
the diode matches the input device and the sink is 1.12/4, which gives 5.21 us at tt.

Ripple read as a dip
--------------------

The drop detector of the release race compared the rail with its own recent peak through a 2:1
current ratio. Regulator ripple deeper than about 25 mV fell faster than the memory could follow, so
it read as a dip on every cycle and restarted the release time for good. On the ripple bench with the
circuit of b94829e, 27 of 60 runs on a 1.71 V floor never released RESET_N. A threshold taken from a
drop cannot separate a 200 mV ripple from a 210 mV dip at 1.71 V, so the detector now senses the
rail's level through the core's branch nodes (design review, R22).

Lead that peaked at the ripple frequencies
------------------------------------------

The branch nodes answer a supply step only after 100 to 250 ns, too late for a dip at the end of the
release time, so the detector's b input was first led from the rail through a MIM capacitor with a
resistor to b. AC runs of the detector's inputs put the gain at 2.3 to 2.8 times the DC slope from
3 to 10 MHz, because node a carries its own delayed ripple and the lead added to it. The ripple bench
then missed every run with 200 mV at 3 MHz at the cold corners. Node a now passes through the same
low-pass filter as b, so the two branches' dynamics drop out above the filter's corner and the lead
alone sets the gain there. The gain is 1 to 1.4 times the DC slope at every frequency, and the lead
is sized at 1.35 times at 3 MHz to see a fast dip sooner.

A second fault showed in the same runs: with only b filtered, and b on the output side of the pair,
the output's swing reached the high-impedance input through the gate-drain capacitance and took back
most of the signal. The output side now takes node a, and both inputs sit on 0.8 pF of filter
capacitance, so about 1% of the swing comes back. It still works against each decision and is part of
the detector's delay.

Detector threshold off by the inverter
--------------------------------------

The first detector drove an inverter from the pair's output. Its threshold lay far from the mirror's
balance level, so the detector read a dip 25 to 53 mV above the comparator's rising trip (scratch
ramps at 1 mV/us at the five corners), which would have raised the rising trip. A pfet_01v8_lvt
common source that runs at the mirror's current density now thresholds the output, so it switches
where the output equals the mirror's diode at every corner.

Release time spread over mismatch
---------------------------------

The release timer's sink was a chain of three mirrors from the bias unit, built from 0.42/4 nfets and
1/4 pfet_01v8_lvt devices near moderate inversion. On the release bench with the circuit of b94829e,
30 samples ran 6.10 to 12.25 us at slow_cold and 3.11 to 5.30 us at fs_hot. Larger copies of the same
chain came to about 5% sigma in scratch runs, because the bias unit's own diode, which every copy
mirrors, runs near moderate inversion. The reference is now a resistor string into a diode in strong
inversion, drawn only while RESET_N is low, and the sink mirrors that diode.

Detector leakage with RESET_N high
----------------------------------

With RESET_N high the detector's reference branch is switched off, but its pfet diode floated a
threshold below VDD and fed subthreshold current into the tail's diode, which the 20 times larger
tail copied. The quiescent current at fs_hot and 105 C rose from 11.27 to 11.58 uA. An nfet holds
the tail's gate at VSS once released.

Numerical bump with a loose tolerance
-------------------------------------

While the benches were made cheaper, the whole sign-off run at reltol=1e-3 failed step_held_low_edges
at fs_hot, 27 C, on a 3 us fall to 0.8 V: RESET_N rose to 0.23 V 1.6 us after the reset. The same
deck at reltol=1e-5, 1e-4 and 3e-4, or at 1e-3 with a 5 ns step bound, gave 1 to 3 mV, and
reltol=3e-4 moved a response figure by up to 0.48 us. The step, recovery, race, ripple and release
benches therefore stay at the project's reltol=1e-4, and only the quasi-static sweeps of the trip,
valid and trim benches and the placing sweeps of the power-on bench run at 1e-3.

At 1e-3 those sweeps met the same trouble once the detector was in. In the clean-clone run of commit
ef95001 the trim search at fast_hot failed on code -6 at 0 C: after the slow fall RESET_N and ok rang
by about 10 mV from one 2 us step to the next, and 2.7 us after the fall RESET_N rose to the rail for
5 us. The trapezoidal rule, which does not damp, let the latch's ringing grow. The same deck read one
clean fall at reltol=3e-4, with Gear integration, and with xmu=0.45 or 0.4, which damps the trapezoidal
rule at no cost in time. The quasi-static sweeps run with xmu=0.4, which moved the trip bench's
figures at tt and fs_hot by at most 0.4 mV.

The same run failed the trip bench in one mismatch sample at fs_hot, 27 C: its first pass fell 28 mV
above the trip. While RESET_N was high, the detector's threshold node det_high was left floating once
its load was held off, and the run was numerically ill-conditioned there. An nfet now holds det_high
low once released, and the sample reads within 1.5 mV at reltol=1e-3 and 1e-4.

Narrow strings sized in the wrong model
---------------------------------------

When the blocks were drawn, the 0.35 um strings moved to res_high_po_0p35, the device that Magic
extracts at that width. They were first sized from the kit's ngspice library, in which _0p35 is a
model of its own, 13.6% above the generic device at the same length. The models that the sign-off
simulates take _0p35 as the generic device at w = 0.35 um, so the bias string came out 11.5% low
(2.47 against 2.79 Mohm), the hold's V_hold rose by about 20 mV, and the release timer ran 13% early
(4.35 us at tt on the output block's schematic). Every string was sized again in the simulated
models, where a fold costs about 1 kohm of contact heads, and each folded unit is now within 0.1% of
the unfolded unit it replaces.

Top plates covered in metal 4
-----------------------------

The MIM capacitors were first drawn with metal 4 over the whole top plate. Magic's extraction then
added about 0.2 fF/um2 between the top plate and the bottom plate, 59 fF of wiring on the deglitch
node, and the release at tt took 5.70 us instead of 5.44 us (output configuration, scratch runs).
The top plates are now contacted by a metal 4 strip along one edge (layout/draw.py).

Hold assertion slowed by the detect node's wiring
-------------------------------------------------

With the hold drawn and extracted, the hold block alone asserted 2.31 us after the rail passed V_hold
on a 3 us fall to 0.4 V below it at fs_hot and -40 C, against 0.44 us on its schematic and a limit of
1.5 us (hold_assert, first run of the whole monitor extracted). The pull-up that raises detect carries
a few nanoamperes near V_hold, and the wiring added 5.9 fF from VDD to detect, which drags detect down
with the falling rail, and 4.7 fF from detect to release, which the release inverter turns into Miller
charge. Removing either in the extracted netlist took the delay to 1.6 us, and both to 1.07 us. The
hold's channel tracks are now 1.6 um apart instead of 0.8 um, which took detect to release down to
2.7 fF, and XCdetect is 1 x 1 um instead of 2 x 2 um, because the 6.4 fF of wiring from VDD already
gives most of the lift that the capacitor was sized for. The worst case reads 1.25 us.

Short dip missed after the deglitch node was extracted
------------------------------------------------------

In the same run a 0.3 us dip to 1.2 V at sf_cold and -40 C never reset RESET_N (recovery_releases and
recovery_falls read 0). The comparator read the dip only after the rail had returned and held ok low
for about 200 ns, and the filter node rose to 0.786 V, short of the Schmitt trigger's rising threshold.
The extraction had added 39 fF to the 0.52 pF filter node (16 fF to VSS, 7 fF to VDD), which slowed the
filter by 7%. xcdv and xcdg are now smaller by the wiring to their own supplies, 12.17 and 10.03 um a
side, so the filter node carries its designed capacitance again.

Planted faults that stopped reaching the simulation
---------------------------------------------------

Once every block was drawn, the planted hold fault, a patch of the hold's schematic only, changed
nothing that was simulated, because the rows simulate the extracted layout, and response_deep did not
fail. The patch now makes the same slip in the schematic and in the layout script, which stay LVS
clean together. The planted hysteresis fault was caught at four corners, but at sf_cold and 0 C the
faulty monitor tripped 7 mV above the placing run, inside the 5 mV guard at the top of the trip bench's
slow fall, and the bench gave no figure, which does not count as a failing row. The trip bench now
reads such a trip again on a fast fall from 100 mV above the placed trip.

Detector slowed by its wiring
-----------------------------

With every block extracted, ``make race-edge`` found 97 of 892 dips near the end of the release time
released below 1.56 V, against 8 of 892 with the blocks other than the core from their schematics,
and ``make race-falls`` 4 of 180 against none. The output block's rows ran their nets to a column of
risers at the right edge, so the detector's pair, mirror and threshold stage, placed at the far ends
of their rows, carried 45 to 80 fF on det_out, det_mir, det_high and steady against the 1 to 2 fF
that the schematic had estimated, and the detector decided later. Placing those devices next to the
risers took the nodes to 27 to 56 fF and the misses to 70 of 892 and 4 of 180. Both stand in
signoff/pending. A compact detector is the fix still to be drawn.

Repeated releases on slow power-up ramps
----------------------------------------

On power-up ramps of 2 to 10 ms RESET_N rose up to five times, and with the rail held 2 or 4 mV
above the static rising trip it rose up to 23 times in 150 us, each release followed by a fall about
0.3 us later (the por bench's slow-ramp and held-rail rows on commit 59d39c6, 29 of 45 and 22 of 30
runs). At the release bad falls from VDD to 0 and det_bias collapses as the detector is disarmed.
The drawn output block coupled both onto nbias, 5.3 and 5.4 fF, and the gate of the detector's
reference device xdn sat on nbias as well. nbias dipped by about 16 mV at tt, the first stage's tail
current fell with it, and o1 rose by 150 mV for a few hundred nanoseconds while the mirror's large
gate lagged. ok fell, uv put the hysteresis segment back, which left the comparator only the few
millivolts above the rising trip, and the deglitch filter, just past its threshold, took the release
back. The loop repeated for as long as the rail stayed in the band. The schematic output block has
none of this wiring, and ramps of up to 1 ms cross the band within one release time, so no earlier
row met it. It is the mechanism of the decision chatter of design review R21 once more. The power-up
bench bounded the ramp's step at a 500th of the ramp, 20 us on a 10 ms ramp, which stepped over the
repeated releases: at tt and 27 C the same deck released once with that bound and three or four
times with bounds of 0.5 to 5 us, so the bound is now at most 2 us.

With only the coupling capacitors removed from the extracted netlist, nbias still dipped 6 mV
through xdn's own gate. The detector now takes its reference from the release timer's diode
(timer_ref), which the release switches off anyway, so nbias no longer enters the output block. With
that change alone, held-rail runs at the five corners and -40, 27 and 105 C moved nbias by at most
0.2 mV at the release and o1 by 7 mV, and every run released once.

The same change took about 0.15 pF of gate and wiring off nbias, and the full sign-off run of the
working copy then missed two 0.3 us dips, to 1.2 V at sf_cold and -40 C and to 1.0 V at sf_cold and
27 C (recovery_releases read 0). Both rails lie near the lowest supply at which the comparator is
valid, the hold is too slow for 0.3 us, and the comparator reads the dip only after the rail has
returned, for about 0.1 us. nbias follows the rail through its 2.8 Mohm string, so with less charge
on it the tail current fell further during the dip, and the filter node rose only to 0.70 and
0.61 V, short of the Schmitt trigger's threshold near 0.8 V (0.82 V before). With 0.1, 0.2, 0.5 and
1 pF added on nbias it rose to 0.81, 0.92, 1.05 and 1.16 V at sf_cold and -40 C. The bias block now
holds nbias with a 1 pF MIM capacitor drawn over its string, which also divides any coupling onto
the line by about three.

Drop detector's level above the rising threshold
------------------------------------------------

Once the output block and the bias had changed, the netlist gave other mismatch draws, and one sample
at fast_hot and -40 C made the trip bench give no figure (trip_fall_mismatch and trip_rise_mismatch,
full sign-off run of the working copy that became commit 59ff959). Its rising run ends 60 mV above
the falling trip, and RESET_N had not risen. The comparator read good at 1.600 V, 26 mV above its
falling trip, but the drop detector read a dip up to about 1.634 V and kept the deglitch filter
preset. The detector's level carries an offset of its own, and ``make detector-level`` puts its
difference from the comparator's rising threshold at a mean of 16 to 35 mV with a sigma of 18 mV, so
about one part in nine is released at the detector's level. The spread was there before (30 of 300
runs on the draws of commit 875eb23). The trip bench now reads such a rise again at 1 mV/us, and the
spread stands in signoff/pending as an open item.
