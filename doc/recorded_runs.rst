Recorded runs
=============

Some runs are too long or too specific for CI and are kept as make targets. Their last results are
recorded here with the commit that made them, failures included.

Trip measurement lag
--------------------

``make rate-check`` repeats the trip bench at tt with the crossing rate halved from 0.05 to
0.025 mV/us. On commit b56a7e3 the falling and rising trips at -40, 0, 27, 65 and 105 C agreed with
the rows of the full run to within 0.1 mV, the resolution of the printed figures (for example 1.6010 V
and 1.6009 V falling at 27 C). The lag of the bench is therefore well below 0.5 mV. On commit 6531102,
with the rising ramp started below the falling trip, the release timer and the extracted core, the
half-rate run gave falling trips within 0.1 mV and rising trips within 0.2 mV of the full run of
that commit (1.6002 V and 1.6332 V at 27 C, against 1.6002 V and 1.6333 V).

Step response near the lowest trip
----------------------------------

``make step-worst`` runs the step bench at slow_cold on a part trimmed to code 1000, whose falling trip
lies near 1.54 V, so the pair sees only a few millivolts after the step to 1.5 V. The same bench with
``--schematic`` gives the schematic figure. Delay from the start of the step to RESET_N below 0.2 V:

.. list-table::
   :header-rows: 1

   * - Commit
     - Core
     - -40 C
     - 27 C
     - 105 C
   * - b56a7e3
     - schematic, first release path
     - 1.40 us
     - 1.48 us
     - 1.87 us
   * - 9b804fe
     - schematic
     - 1.27 us
     - 1.30 us
     - 1.52 us
   * - 9b804fe
     - extracted
     - 1.51 us
     - 1.62 us
     - 2.07 us (missed)
   * - 6531102
     - schematic
     - 1.32 us
     - 1.09 us
     - 0.92 us
   * - 6531102
     - extracted
     - 1.60 us
     - 1.45 us
     - 1.26 us
   * - cb70ce2
     - schematic
     - 1.32 us
     - 1.09 us
     - 0.93 us
   * - cb70ce2
     - extracted
     - 1.60 us
     - 1.45 us
     - 1.26 us

On commit 6531102 the same part trimmed to code 1000 at the other corners, with the extracted core,
took at most 1.56 us (sf_cold, -40 C), 1.40 us (tt), 1.14 us (fs_hot) and 1.14 us (fast_hot). No
mismatch sample with a trip near 1.54 V has been run.

Crossing corners
----------------

``make crossings`` runs the trip, por, step, recovery, dip, iq and function benches, with every
temperature and parameter of their rows and no mismatch samples, at slow_cold and at three corners
of benches/crossings.toml that the specification's ranges allow beyond the locked ones: ff at 105 C
and 1.71 V (ff_hot_low), ss at -40 C and 1.71 V with low resistors and capacitors
(ss_passives_low), and ff at 105 C and 1.98 V with high resistors and capacitors
(ff_passives_high). The core is the extracted layout.

On commit 6531102 every row was met at all four corners but the stretch row dip_rejection, which
read 0 V at ff_passives_high and 105 C: the fast-drop path of the hold fired on the 50 ns dip to
1.5 V (doc/failures.rst, "Kick fired by a shallow dip"). On commit cb70ce2, with the weaker kick,
every row was met at all four corners:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
   * - trip_fall
     - 1.5910 V
     - ff_hot_low, -40 C
   * - hysteresis
     - 36.3 mV
     - slow_cold, 105 C, code 0111
   * - trip_rise
     - 1.6385 V
     - slow_cold, 65 C
   * - por_hold
     - 0.41 mV
     - ff_hot_low, 1 ms ramp, -40 C
   * - por_releases, por_stalled
     - 1 and 0 in every run
     -
   * - por_release_after_trip
     - 8.1 mV
     - ff_hot_low, 1 ms ramp, 27 C
   * - hold_margin
     - 181 mV
     - ff_passives_high, 27 C
   * - response
     - 1.09 us
     - slow_cold, -40 C
   * - response_deep
     - 0.95 us
     - slow_cold, 1.45 V, -40 C
   * - response_edges
     - 0.93 us
     - ff_passives_high, 1 us fall to 1.0 V, 27 C
   * - recovery_releases, recovery_in_band
     - 1 and 0 in every run
     -
   * - recovery_release_level
     - 1.7098 V
     - ff_hot_low
   * - dip_rejection (stretch)
     - 1.4999 V
     - ss_passives_low, 105 C
   * - quiescent
     - 9.09 uA
     - ff_hot_low
   * - function
     - 1 in every run
     -

Schematic against extracted core
--------------------------------

The rows that the specification holds on the extracted core were also run with ``--schematic`` on
commit cb70ce2 (``signoff sim signoff/boora.toml trip`` and ``step --at low=1.5 --at edge=100n``).
The schematic core carries no estimated wire loads any more, so the difference is the whole of the
extracted capacitance. The extracted figures are those of the run in the Results section of the
README.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic core
     - Extracted core
   * - trip_fall, five corners, -40 to 105 C
     - 1.5910 to 1.6040 V
     - 1.5910 to 1.6040 V
   * - trip_fall_mismatch, mean +/- 3 sigma of 30 samples
     - 1.5637 to 1.6303 V
     - 1.5640 to 1.6356 V
   * - response, 100 ns step to 1.5 V
     - 0.53 to 0.94 us
     - 0.65 to 1.09 us

Schematic against extracted monitor
-----------------------------------

The clean-clone run of commit ad3b369 simulated the core extracted and the other blocks as
schematics with estimated wire loads; those of commits 1e97710 and 5d44cc3 simulate every block
extracted. The rows that moved most, worst cases of each run (5d44cc3 where the two differ):

.. list-table::
   :header-rows: 1

   * - Row
     - ad3b369
     - 1e97710
     - Cause
   * - hold_assert, hold block alone
     - 0.61 us
     - 1.25 us
     - wiring of the detect node to VDD, release and the reservoir (failures, "Hold assertion
       slowed by the detect node's wiring")
   * - response_edges, from the rail passing 1.54 V
     - 0.82 us
     - 1.44 us
     - the same slower hold, on falls to 0.8 V at slow_cold and -40 C
   * - response, 100 ns step to 1.5 V
     - 0.95 us
     - 1.08 us
     - the extracted capacitance of the blocks together; with one block extracted at a time, in its
       own configuration, the worst response reads 0.78 us (bias), 0.88 us (stage 2) and 0.82 us
       (output)
   * - por_hold_fast, 1 us ramps
     - 0.04 mV
     - 31 mV (1e97710), 29 mV
     - not run down; the extracted output block couples RESET_N to bad (9.1 fF) and det_ref
       (7.3 fF), which rise with the rail while xnh is still weak, and a 2 x 2 um XCdetect read
       29 mV, so the hold's capacitor is not the cause
   * - release time at tt (release bench, nominal)
     - 4.92 us
     - 5.49 us (1e97710), 5.42 us
     - the output block's wiring; its own configuration read 4.89 us on the schematic and 5.44 us
       extracted before the filter capacitors were trimmed, and rail_low carries 23 fF
   * - ripple_release_mismatch, slowest
     - 7.11 us
     - 7.73 us (1e97710), 7.32 us
     - the longer release time
   * - trip_fall_mismatch, low end
     - 1.5684 V
     - 1.5653 V
     - resampled mismatch of the drawn fingers and folds
   * - hold_margin, worst
     - 185.4 mV
     - 184.7 mV
     - none of note; the folded strings keep their resistance

The falling trip over the corners (1.5922 to 1.6035 V against 1.5920 to 1.6034 V), the quiescent
current (8.214 against 8.215 uA) and the model's trip error (1.20 against 1.35 mV) hardly moved.

Model fit
---------

``make model-fit`` runs the model bench at the five corners with the extracted core. On commit
29edbe0 the model's falling trip lay within 0.775 (fs_hot), 0.868 (slow_cold), 0.944 (fast_hot),
0.978 (tt) and 1.001 mV (sf_cold) of the transistors', the same figures as the model_trip row of
the full run on commit 4c09c66. The fits left residuals of at most 0.04 mV on the falling trip,
0.01 mV on the hysteresis and 2.2 mV on the hold threshold, and 0.06 us on the step delays.
The fitted parameters of every corner are printed in the bench's log (build/model-fit).

Trip against supply ramp rate
-----------------------------

``make ramp-rate`` on commit 7621939, with the fit above, wrote build/records/ramp_rate.csv: the
model at 12 rates from 1 V/s to 1 V/us and the transistors at 18, 60 and 180 V/ms, at every corner.
The per-corner table is in the Supply ramp rate section of the datasheet. The transistors keep the
falling trip within 1.60 V +/- 60 mV at 18 V/ms at every corner (1.568 V at sf_cold) and miss it at
60 V/ms at every corner (1.518 V at sf_cold). At tt they read 1.577, 1.535 and 1.446 V on 100, 30 and
10 us falls from 1.8 V to 0 V.

The model misses the transistors on fast ramps: it reads 7.4 to 11.0 mV high at 18 V/ms, 16 to
20 mV high at 60 V/ms and 16 to 26 mV high at 180 V/ms, the worst at slow_cold. Its response is
fitted to supply steps, and the first stage slews more slowly at the small overdrive of a ramp. On
slow ramps (1 to 100 V/s) its falling trip moves by less than 1 mV.

Model yield
-----------

``make yield`` on commit 7621939 drew 1000 parts at each corner from the sample sigma of the mismatch
runs of the full run on commit 4c09c66 (trip 9.96 to 10.30 mV, hysteresis 0.29 to 0.30 mV, hold
23.7 to 31.9 mV) and ran each on a 1 ms and a 10 us power-up and on the trip bench's crossings at
-40, 27 and 105 C. Every part at every corner met the falling trip, rising trip, hysteresis and
power-up hold limits (build/records/yield.csv). A first cut drew the hysteresis sigma as the
difference of the rising and falling trips' sigmas from values.csv, 2.4 mV, and 1.6% of the tt parts
then missed the 40 mV bound at 105 C. The sigma of the samples' own hysteresis is 0.29 mV, and the
record now reads it from the samples' logs.

dVBE of the core's PNPs
-----------------------

``make dvbe`` on commit 29edbe0 measured the PTAT slope of Q1 against the twelve at the balance of the
branches: 217.09 to 217.47 uV/C over the five corners, an implied ratio of 12.42 to 12.47 and 65.0 mV
of dVBE at 27 C. The per-corner table is in the PNP pair section of the datasheet.

Bench cost against the figures
------------------------------

The trip, por, recovery, step and trim benches were made cheaper where their time went: the slow
crossings, and the spans swept slowly far from a crossing. The trip and por benches now place each
crossing with a pass at 1 mV/us and cross it at 0.05 mV/us only over 35 mV around the placed value,
the power-up ramp of por runs with a time step bound of a two-thousandth of the ramp (at least
50 ns), the dips and steps of recovery, step and dip start at 60 us instead of after a long settling
time, and the trim search walks from the code that the nominal 8 mV step predicts to the two codes
that bracket the target instead of sweeping every code. Each bench was run at tt on commit aa47230
and on the same circuit with the new bench (commit 2a120fd) with ``signoff sim`` on the same
8-core machine, which was shared with other runs, so the CPU times are a guide only:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at tt, before
     - CPU at tt, after
     - Largest change of a figure
   * - por (21 runs)
     - 443 s
     - 112 s
     - static rising trip 0.1 mV; release margin 0.05 mV on 1 to 10 us ramps, 0.67 mV on the 1 ms ramp
   * - trip
     - not kept
     - 10 to 20% less
     - 0.2 mV (0.085 mV from the 5 us time step bound alone)
   * - recovery
     - 166 s
     - 121 s
     - none in the printed digits
   * - step
     - not kept
     - not kept
     - 3 ns of delay
   * - trim
     - 157 s
     - 129 s
     - 0.121 mV of any trip
   * - trim_part (3 samples)
     - 148 s
     - 43 s
     - same codes, errors within 0.07 mV

The release margin of the 1 ms ramp is the one figure that moved by more than 0.5 mV. On that ramp
the same bench gives 10.8 to 12.0 mV with the time step bound alone set between 0.25 and 2 us, so
the figure carries about 1 mV of numerical spread, and the row it feeds (por_release_after_trip,
at least 0 mV) is met by about 10 mV.

A ``reset`` in an ngspice control block reads the netlist and the kit's models again, about 0.3 s
each time. The trip, por and hold benches and the trim search now rewrite their supply source and
TRIM resistors with ``alter`` and keep the parsed circuit. With the circuit of commit f1cda24 at tt,
against the same benches with ``reset``:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU with reset
     - CPU with alter
     - Largest change of a figure
   * - trip (110 runs with the mismatch samples)
     - 302 s
     - 271 s
     - 0.06 mV
   * - por (21 runs)
     - 51 s
     - 44 s
     - static rising trip 0.1 mV, release margin 0.38 mV (1 ms ramp)
   * - trim
     - 111 s
     - 99 s
     - 0.03 mV
   * - hold (24 runs)
     - not kept
     - 18 s
     - none in the printed digits

The detector and the resistor-set timer of commit ef95001 made every run of the circuit slower (the
recovery bench's runs by about 15%), and the ripple, release and por_hold_fast_mismatch rows added
240 runs. The quasi-static sweeps and the windows around their crossings paid for them:

- The slow passes of the trip, valid and trim benches and the placing passes of por run at
  reltol=1e-3. The sign-off run of the circuit of b94829e at 1e-3 put every trip within 0.3 mV of
  the run at the project's 1e-4, the hysteresis within 0.5 mV, the hold margins within 5 mV (sigma
  1.5 to 1.7 mV) and the trimmed errors within 0.12 mV. The same whole run failed
  step_held_low_edges on a numerical bump (failures, "Numerical bump with a loose tolerance"), so the
  step, recovery, race, ripple and release benches stay at 1e-4.
- Every crossing of the sign-off run of the new circuit lay much nearer its placing pass than the
  windows allowed. The trip bench's slow fall lay 1.8 mV below to 3.6 mV above the placed trip, and
  its window is now 12 mV above to 6 mV below it instead of 25 and 10. Its slow rise runs from 5 to
  60 mV above the falling trip just measured instead of from 10 mV below it to 60 mV above, and
  fails with a message on a hysteresis under 10 mV. The por bench's static trip lay 0.9 mV below to
  9.4 mV above its placing pass, and its window is 18 mV below to 4 mV above instead of 25 and 10.
  The trim search's slow fall lay 0.3 mV above to 2.3 mV below its fast pass, and its window is
  10 mV above to 6 mV below instead of 25 and 10.
- The power-up ramp of por is bounded at a two-thousandth of the ramp and 0.2 us at least instead of
  50 ns, and the recovery bench's step is bounded at 0.5 us instead of 0.2 us, as in the step bench.
- The model bench sweeps the comparator in 10, 1 and 0.1 mV steps instead of 2 and 0.1 mV, and sets
  the divider's load with ``alter`` on each source instead of a parameter and a ``reset``.

At tt, with ``signoff sim`` on the new circuit: the trip bench's falling trips moved by at most
0.06 mV, its rising trips by 0.22 mV and its hysteresis by 0.32 mV; the por bench's release margins
by 0.2 mV and its other figures not in their printed digits; the recovery bench's figures not at
all; model_trip from 1.035 to 1.039 mV (tt) and from 0.908 to 0.891 mV (slow_cold). The benches' runs
took, in minutes of one core under the full load of the 8-core machine, in a sign-off run of
commit b94829e (``make signoff`` in a working copy) and in the clean-clone run of commit ad3b369: trip
30.0 and 18.5, por 20.5 (390 runs) and 17.3 (450), valid 13.8 and 8.9, recovery 11.5 and 10.7, trim
11.5 and 6.6, trim_part 9.9 and 6.9, model 6.9 and 4.2, step 5.3 and 6.1, race 3.7 and 4.0, and the new
ripple and release benches 5.0 and 1.2. The run of commit b94829e took 138.9 CPU-minutes for
``make signoff`` alone on this machine.

Cost of the extracted monitor
-----------------------------

With every block drawn and extracted the sign-off cost grew by more than the extraction of the core
had. ``make signoff`` in a working copy of commit e1561d5, the first with every block's layout key,
took 24 min 44 s and 187.6 CPU-minutes (185.0 user, 2.7 sys) on the 8-core machine, against 108.8
CPU-minutes for the whole ``.ci/run`` of commit 1ae2f2f. The benches' runs took, in minutes of one
core: trip 35.2 (550 runs), por 31.4 (450), recovery 16.6 (405), valid 14.2 (465), trim 12.4 (5),
trim_part 12.3 (50), step 9.1 (255), model 8.2 (5), ripple 7.6 (120) and race 6.1 (180). The same
run failed four rows and both planted circuit faults (failures, "Hold assertion slowed by the detect
node's wiring", "Short dip missed after the deglitch node was extracted" and "Planted faults that
stopped reaching the simulation").

The step bench at tt and 27 C took 2.63 s on the extracted monitor and 1.74 s with every block from
its schematic: 0.85 against 0.59 s before the transient and 1.65 against 1.10 s in it, for nearly the
same number of time points. Two causes were measured in scratch copies of that run.

- Magic gives 1493 capacitors, 1099 of them between two signal nets. Split into two capacitors to
  VSS each, they cost 24% less time a point, so about a quarter of the transient is the coupling.
- Each MOS instance takes about 3.6 ms to set up, because the kit's binned models are built inside
  every instance's subcircuit. The drawn fingers and dummies had added 17 instances to the
  schematics' 99, and merging the parallel fingers of the extracted netlist cut the run by 13%.

The cost was then cut at these causes, and by bench steps that ran slower than their figures need:

- Every configuration solves with KLU instead of the default sparse solver. On the trip bench at tt
  and fs_hot (220 runs) it took 11.3 instead of 13.2 CPU-minutes, with every figure within 0.25 mV;
  on the power-on bench at tt 7.1 instead of 7.3.
- The divider's pfet switches are drawn as two fingers of 20 um instead of four of 10 um, the
  detector's tail as two of 20 um instead of four of 10 um, xnh as one finger and the detector pair
  as two fingers a side (ABBA) instead of four, 13 instances fewer.
- The trip bench's rising run is slow only from 15 to 45 mV of hysteresis and runs at 1 mV/us
  below and above it, 625 us of ramp instead of 1100 us. Every hysteresis of the sign-off lies
  between 24 and 35 mV.
- The power-up ramp of the por bench is bounded at a five-hundredth of the ramp instead of a
  two-thousandth, which matters on the 1 ms ramps only. A 1 ms run took 2.51 s instead of 4.07 s,
  and its release margin moved by 0.04 mV.
- The model fit sweeps its divider in 75 mV steps instead of 25 mV (model_trip moved by 0.014 mV at
  tt and not at sf_cold).
- The planted hold fault is judged on response_edges (90 runs) instead of response_deep (150).

``make signoff`` then took 19 min 49 s and 150.4 CPU-minutes (KLU, the divider's and the tail's
fingers and the trip bench's rising run), and 19 min 14 s and 145.1 CPU-minutes in a working copy of
commit c734b46 (the rest but the model fit's step). Both ended SIGNOFF PASS on every configuration.
The clean-clone runs of the CI time table below are the sign-offs of record. The last two differ
by 5.1 CPU-minutes, of which the reordered detector row can account for little, so the budget of 150
CPU-minutes is met with a margin of only a few percent. The next cuts would be at the same causes:
the coupling capacitance of the long channel tracks, and the MOS instances of fingers and dummies.

Release race
------------

The race bench powers the rail up in 20 us to the corner supply and drops it in 100 ns to 1.5 V,
held 0.5, 1.5 or 3 us, arriving 1 to 6 us after the rail passes 1.70 V, at every corner at -40 and
105 C (180 runs). With the race bench of commit f1cda24 on the output block of commit 2a120fd,
RESET_N rose with the rail at 1.50 V in 14 runs: tt at -40 C with the dip 5 us after 1.70 V (all
three dwells), fast_hot with the dip after 3 us (all dwells, both temperatures), and sf_cold with
the dip after 6 us (all dwells at 105 C, the 1.5 and 3 us dwells at -40 C). In every one the dip then
asserted RESET_N again. With the drop detector, in the clean-clone runs of commits 225ece3 (0.2 pF
detector memory) and c5e081d (1 pF), the lowest supply at any release was 1.7099 V (slow_cold,
105 C) and RESET_N ended high in all 180 runs. With the level detector, in the clean-clone run of
commit ad3b369, it was 1.7099 V (slow_cold, 105 C) again, and RESET_N ended high in all 180 runs.

Dips at the end of the release time
-----------------------------------

The race bench's rows place a 100 ns dip to 1.5 V in 1 us steps after the rail passes 1.70 V. A dip
that arrives just as the release time ends races the drop detector, which needs tens of nanoseconds
to preset the filter on the 0.21 V fall of the 1.71 V corners. ``make race-edge`` sweeps the arrival
in 50 ns steps from 1 to 8 us at slow_cold and sf_cold, at -40 and 105 C, with a 1.5 us dwell, finds
where the number of releases changes and sweeps 2 ns steps around it. Runs that released RESET_N
below 1.56 V before the dip asserted it again:

.. list-table::
   :header-rows: 1

   * - Corner
     - Commit f1cda24, 0.2 pF memory
     - Commit c5e081d, 1 pF memory
     - Commit ad3b369, level detector
   * - slow_cold, -40 C
     - 0 of 223, lowest 1.5624 V
     - 1 of 223, lowest 1.5222 V at 7700 ns
     - 0 of 223, lowest 1.6195 V
   * - slow_cold, 105 C
     - 1 of 223, lowest 1.5087 V at 7030 ns
     - 0 of 223, lowest 1.5738 V
     - 2 of 223, lowest 1.5183 V at 6340 ns
   * - sf_cold, -40 C
     - 0 of 223, lowest 1.5884 V
     - 0 of 223, lowest 1.5751 V
     - 0 of 223, lowest 1.5654 V
   * - sf_cold, 105 C
     - 2 of 223, lowest 1.5393 V at 6434 ns
     - 0 of 223, lowest 1.5662 V
     - 6 of 223, lowest 1.4999 V at 5940 ns

RESET_N ended high in every run. The third column is the third attempt. The level detector that
replaced the peak memory (design review, R22) sees a fall only once the rail is about 15 mV below
the rising trip and decides 20 to 40 ns later, while a 100 ns fall from 1.71 V passes 1.56 V about
24 ns after that level. A dip that starts 4 to 12 ns before the end of the release time at 105 C
therefore still releases RESET_N during the fall, 8 of 892 runs in all. A faster
threshold would have to sit nearer 1.71 V, where ripple on a rail inside the operating range reaches,
and the peak memory that caught these dips held RESET_N low for good on such rails. The misses stand in
``signoff/pending`` as out of reach, with the second attempt's 1 of 892 as the best figure.

On the extracted monitor the window is wider. The extraction put 45 to 80 fF of wiring on each of
the detector's internal nodes (det_out, det_mir, det_high and steady), where the schematic had
estimated 1 to 2 fF, and the detector decides later. ``make race-edge`` on the layout of
commit 1e97710 found 97 of 892 runs below 1.56 V (18 at slow_cold and -40 C, 22 at slow_cold and 105 C, 22 at sf_cold and
-40 C, 35 at sf_cold and 105 C), lowest 1.4999 V. Commit 87951b1 placed the pair, the mirror and
the threshold devices next to their risers, which took those nodes to 27 to 56 fF, and found 70 of
892 (15, 17, 17 and 21), lowest 1.4999 V, in windows of about 30 to 42 ns. RESET_N fell again and
ended high in every run. A compact detector, drawn with the pair, mirror and threshold stage side by
side, is the next step. Commit 59ff959 biases the detector from the release timer's reference at
the current it had from nbias, and found 73 of 892 (14, 19, 17 and 23), lowest 1.4999 V, in windows
of 28, 38, 34 and 46 ns.

Dips on slower falls during the release time
--------------------------------------------

The race rows use a 100 ns fall. ``make race-falls`` runs the race bench with 0.3, 1 and 3 us falls
to 1.5 V held 1.5 us, arriving 1 to 6 us after the rail passes 1.70 V, at every corner at -40 and
105 C (180 runs). With the 0.2 pF detector memory of commit 225ece3, two 1 us falls released RESET_N
below 1.56 V (1.514 V at fs_hot, 105 C and 1.534 V at tt, 105 C) and two 3 us falls did (lowest
1.546 V at tt, -40 C), because that detector ignores falls slower than about 1 V/us and the release
time ended before the comparator had responded. With the 1 pF memory of commit c5e081d every 0.3 and
1 us fall was met (lowest release 1.640 V, during the fall and before the dip), and one 3 us fall
released at 1.554 V (sf_cold, -40 C, dip 5 us after 1.70 V). With the level detector of commit
ad3b369 (the third attempt) no run released below 1.56 V: the lowest release was 1.578 V (tt, -40 C,
a 1 us fall 4 us after 1.70 V), during the fall, and RESET_N ended high in every run, and the open
item was closed.

With every block extracted the detector decides later, and the item is open again. On the layout of commit
1e97710 4 of 180 runs released below 1.56 V (lowest 1.5073 V at tt, 105 C, a 1 us fall 4 us after
1.70 V), and on commit 87951b1, with the detector's devices placed next to their risers, 4 of 180
(lowest 1.5075 V, the same case, then 1.5103 V at fs_hot, -40 C, 1.5146 V at sf_cold, -40 C and
1.5523 V at tt, -40 C on a 3 us fall). RESET_N fell again and ended high in every run. On commit 59ff959
4 of 180 again (lowest 1.4999 V at fs_hot, -40 C, a 1 us fall 3 us after 1.70 V, then 1.5001 V at
tt, 105 C, 1.5078 V at sf_cold, -40 C and 1.5504 V at tt, -40 C on a 3 us fall).

Rippling rail
-------------

The ripple bench powers the rail up in 20 us from 0 V to a rail of 1.71 V to 1.71 V + pp, with the
ripple present from the start, and runs for 80 us. The rows ask for exactly one release within 15 us
of the rail first passing 1.70 V and no fall after it. The same bench and rows were run once on the
circuit of b94829e (the peak-memory detector), in a scratch copy with ``signoff sim``, and are part
of every sign-off run since:

.. list-table::
   :header-rows: 1

   * - Case
     - Circuit of b94829e
     - Commit ad3b369 (sign-off run in .ci/run)
   * - 100 and 200 mV at 0.3, 1 and 3 MHz, five corners, -40 and 105 C (60 runs)
     - 27 never released in 80 us (26 of the 30 with 200 mV, and slow_cold at -40 C with 100 mV at
       1 MHz); the slowest of the others 13.15 us
     - all released once, 1.57 to 7.02 us, slowest at slow_cold, -40 C, 200 mV at 3 MHz
   * - 100 mV at 1 MHz, 30 mismatch samples at slow_cold and sf_cold (60 runs)
     - 28 never released, 4 released after 15.6 to 38.6 us
     - all released once, 5.53 to 7.11 us

Release time over mismatch
--------------------------

The release bench holds the rail at 1.5 V, steps it in 100 ns to the corner supply at 50 us and
measures the release from the start of the step, with 30 mismatch samples. On the circuit of
b94829e (scratch copy, ``signoff sim``) and in the sign-off runs of commits ad3b369 and 59ff959 in
``.ci/run``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Circuit of b94829e
     - Commit ad3b369
     - Commit 59ff959
   * - slow_cold
     - 6.10 to 12.25 us, mean 8.42 us, sigma 18.0%
     - 7.30 to 8.05 us, mean 7.58 us, sigma 2.2%
     - 7.96 to 8.29 us, mean 8.16 us, sigma 1.0%
   * - fs_hot
     - 3.11 to 5.30 us, mean 4.00 us, sigma 13.3%
     - 3.82 to 4.17 us, mean 4.00 us, sigma 2.7%
     - 4.28 to 4.87 us, mean 4.47 us, sigma 3.7%

The row ``release_spread`` holds sigma over mean at 5% or less at both corners.

Release after a long idle
-------------------------

``make idle`` runs the recovery bench with a 10 us dip to 1.5 V that starts 60 us or 1 ms after
power-up, at every corner at -40 and 105 C, with a return to the corner supply and to 1.55 and
1.615 V. On commit ad3b369 the release after 1 ms came 0.43 us sooner to 0.14 us later than after
60 us (fast_hot, -40 C, 2.86 against 3.29 us; fs_hot, 105 C, 3.78 against 3.64 us), every run
released exactly once after a return to the corner supply and never after a return into the band,
and RESET_N ended at the level the return called for. The detector holds no memory of the rail, so
nothing stale is left after a long idle.

Slow power-up ramps and a held rail
-----------------------------------

The rows por_releases_slow, por_falls_slow and por_end_level_slow run the power-up bench on 2, 5
and 10 ms ramps, and por_held_releases, por_held_falls and por_held_end_level hold the rail 2 or
4 mV above the static rising trip of the same run for 150 us, at every corner and at -40, 27 and
105 C. The ramp's step is bounded at a 500th of the ramp, from 0.2 to 2 us, because a bound of
20 us on a 10 ms ramp stepped over repeated releases that bounds of 0.5 to 5 us all showed (design
failures, "Repeated releases on slow power-up ramps"). In the sign-off run of commit 59ff959 every
one of the 75 runs released RESET_N once, never let it fall again and ended with it high. The runs
took 6.9 CPU-minutes by their own times, 4.9 for the ramps and 2.0 for the held rail.

Drop detector's level in mismatch
---------------------------------

The drop detector reads a dip while the rail is below its level, and its level should lie below the
comparator's rising threshold, so that the comparator alone sets the release. ``make
detector-level`` runs benches/level.sp in 30 mismatch samples at every corner at -40 and 105 C:
RESET_N is asserted by a dip to 1.42 V, the rail then rises at 0.2 mV/us from 1.55 V to 1.70 V, and
the figure is the supply where ok rises less the supply where the detector stops reading a dip.
On the working copy that became commit 59ff959 the difference averaged 15.6 to 35.1 mV over the
samples of each corner and temperature (larger at 105 C), with a sigma of 18.0 to 18.5 mV, and 35 of
300 runs were negative, five at every corner at -40 C and two at 105 C, by up to 33.8 mV (fast_hot,
-40 C, sample 13). A scratch copy of the deck that read both crossings at 0.8 V instead of half the supply (not kept)
gave on commit 875eb23, whose netlist gives other mismatch draws, a sigma of 12.8 to 15.0 mV and 30
of 300 negative runs, by up to 13.5 mV.
The detector's pair, mirror and threshold stage have an offset of their own of about 1 mV at the
pair, which the branch nodes' gain of about 14 turns into the spread at the rail, and it is
independent of the comparator's. A negative part is released only where the detector stops reading
a dip. The trip bench reads it as hysteresis: sample 13 at fast_hot and -40 C gave 64.0 mV, which
the trip bench reads on its second, 1 mV/us rising run. The spread stands in ``signoff/pending`` as
an open item.

CI time
-------

CI must stay within 150 CPU-minutes (user plus sys) and 30 minutes on 8 cores now that every block
is extracted (it was 120 CPU-minutes and 20 minutes while only the core was). Each figure below is ``time .ci/run`` on a clean clone
with an empty HOME on an 8-core machine. The rows from b94829e on ran on a machine of the same kind
on which b94829e itself took 138.9 CPU-minutes for ``make signoff`` alone, about a fifth more than its
record above, so the same work reads differently on different machines of the kind.

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall
     - User plus sys
     - Verdict
   * - aa47230
     - 26 min 42 s
     - 194 CPU-minutes
     - SIGNOFF PASS on both configurations
   * - f1cda24
     - 17 min 48 s
     - 125.9 CPU-minutes (122.5 user, 3.4 sys), over the budget
     - SIGNOFF PASS on both configurations
   * - 225ece3
     - 15 min 48 s
     - 116.9 CPU-minutes (113.6 user, 3.3 sys)
     - SIGNOFF PASS on both configurations
   * - c5e081d
     - 15 min 3 s
     - 111.5 CPU-minutes (108.3 user, 3.2 sys)
     - SIGNOFF PASS on both configurations
   * - 274a16c (documents only since c5e081d)
     - 15 min 28 s
     - 113.4 CPU-minutes (110.2 user, 3.2 sys)
     - SIGNOFF PASS on both configurations
   * - f9109ae (the trim deck's first ramp written from its alter points; all 4682 figures equal
       to those of c5e081d)
     - 15 min 53 s
     - 117.1 CPU-minutes (113.8 user, 3.3 sys)
     - SIGNOFF PASS on both configurations
   * - b94829e, ``make signoff`` in a working copy on the machine of the rows below (no venv
       or pytest)
     - 18 min 21 s
     - 138.9 CPU-minutes (136.9 user, 2.0 sys)
     - SIGNOFF PASS on both configurations
   * - ef95001 (dip detector, resistor-set timer, the ripple, release and por_hold_fast_mismatch
       rows, the cheaper benches)
     - 13 min 57 s
     - 104.9 CPU-minutes (102.9 user, 2.0 sys)
     - SIGNOFF FAIL: trim at fast_hot and one trip sample at fs_hot (failures, "Numerical bump with
       a loose tolerance")
   * - edd0e92 (det_high held, xmu=0.4)
     - 14 min 15 s
     - 107.6 CPU-minutes (105.5 user, 2.1 sys)
     - SIGNOFF FAIL: the planted fault hysteresis_from_ok gave no model_trip, because the faulted
       monitor did not fall within the trip bench's new slow window
   * - ad3b369 (a fast tail below the trip bench's slow fall)
     - 14 min 12 s
     - 107.3 CPU-minutes (105.3 user, 2.0 sys)
     - SIGNOFF PASS on both configurations
   * - 1ae2f2f (documents and an unused bench parameter only since ad3b369; all 4864 figures
       equal to those of ad3b369)
     - 14 min 27 s
     - 108.8 CPU-minutes (106.7 user, 2.1 sys)
     - SIGNOFF PASS on both configurations
   * - e1561d5, every block extracted, ``make signoff`` in a working copy (no venv or pytest)
     - 24 min 44 s
     - 187.6 CPU-minutes (185.0 user, 2.7 sys), over the budget
     - SIGNOFF FAIL on boora: four rows and both planted circuit faults ("Cost of the extracted
       monitor"); PASS on the six block configurations
   * - working copy after e1561d5 with KLU, fewer fingers and the shorter rising run, ``make signoff``
     - 19 min 49 s
     - 150.4 CPU-minutes (147.9 user, 2.5 sys)
     - SIGNOFF PASS on all seven configurations
   * - c734b46, ``make signoff`` in a working copy
     - 19 min 14 s
     - 145.1 CPU-minutes (142.7 user, 2.4 sys)
     - SIGNOFF PASS on all seven configurations
   * - 1e97710 (the model fit's divider in 75 mV steps)
     - 19 min 13 s
     - 142.7 CPU-minutes (140.3 user, 2.4 sys)
     - SIGNOFF PASS on all seven configurations
   * - 5d44cc3 (the detector's devices next to their risers; GDS of the other blocks equal to
       those of 1e97710)
     - 19 min 45 s
     - 147.8 CPU-minutes (145.4 user, 2.4 sys)
     - SIGNOFF PASS on all seven configurations
   * - 875eb23 (documents and a step's name only since 5d44cc3), ``make signoff`` in a worktree
       beside the project on the machine of the rows below, where the lock is not compared (no venv
       or pytest)
     - 23 min 37 s
     - 173.1 CPU-minutes (167.7 user, 5.4 sys), over the budget on this machine
     - SIGNOFF PASS on all seven configurations
   * - working copy before 59ff959 with the detector's reference device 1.2 um wide, ``make
       signoff``
     - 24 min 52 s
     - 187.0 CPU-minutes (181.1 user, 5.9 sys), over the budget
     - SIGNOFF PASS on all seven configurations
   * - 59ff959 (the slow-ramp and held-rail rows, the detector biased from the timer, 1 pF on nbias)
     - 23 min 48 s
     - 176.5 CPU-minutes (170.9 user, 5.6 sys), over the budget
     - SIGNOFF PASS on all seven configurations

The last three rows ran on one machine, which read 173.1 CPU-minutes for the sign-off alone of a
commit whose whole ``.ci/run`` had taken 147.8 on the machine of the rows above it, and which gave
187.0 and 176.5 for two runs of nearly the same work. The runs' own times put the new rows of
commit 59ff959 at 6.9 CPU-minutes, so its ``.ci/run`` would take about 155 CPU-minutes on the
machine of the budget. The overrun stands in ``signoff/pending``.

In the run of commit f1cda24 the benches' runs took, in minutes of one core under the full load of
the machine: trip 24.9 (550 runs), por 17.3 (390), model 12.2 (5), valid 10.0 (465), recovery 9.5
(405), trim_part 8.7 (50), trim 8.1 (5), step 4.7 (255), race 3.1 (180), hold 1.4 (120), dvbe 1.4
(5) and function, dip and iq 1.4 together. The planted faults re-ran the model bench at every corner
and the response_deep row. The model bench then swept its divider in 25 mV steps, which cut a
corner from 147 s to 65 s with the same figure (failures, "Model bench slowed by the simulator's
compatibility mode").
