Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification and by
hand calculation with the kit's model files. A second reading of the revised plan added three cases
(R1 to R3). Each finding below is listed with the case that fails, its severity, the fix that was
built and the row or run that covers it. The rows are those of ``signoff/boora.toml`` and the locked
limits that it includes.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 26 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - RESET_N polarity inverted
     - At 1.8 V the rail is good, so uv is low. A non-inverting RC, an inverting Schmitt trigger
       and an output inverter then hold RESET_N low at the nominal supply and release it during a
       brown-out.
     - serious
     - ok is high for a good rail, and the path from ok to RESET_N does not invert overall.
     - ``function_typical`` and ``function`` check the RESET_N level in every state of the
       sequence, not only its edges.
   * - 2
     - Unsafe low-supply state and no room for the hold
     - With pfet_01v8 in the mirror and stage 2, the comparator is valid only from 1.42 to 1.60 V at
       ss and -40 C, and a starved core reads as a good rail. No hold threshold fits between that
       and 1.45 V.
     - serious
     - Mirror and stage 2 in pfet_01v8_lvt. The hold releases at least 100 mV above the lowest
       supply at which the comparator is valid, and at most 1.45 V. The por bench prints both. The
       built core does not fully meet the plan's fail-safe rule: below about 1.05 V at ss and
       -40 C a starved first stage lets ok read high, and only the hold keeps RESET_N low there.
     - ``por_hold``, ``por_hold_mismatch`` and the project row ``hold_margin``.
   * - 3
     - Reset after the step is slew-limited
     - Trip at 1.54 V and a step to 1.5 V leave 2.8 mV on the pair. A supply-following bias gives
       0.3 to 0.4 uA of tail at 1.5 V, so the first stage takes 1.1 to 2 us and the total is
       2.2 to 3.1 us.
     - serious
     - Tail of at least 1 uA at 1.5 V at ss and -40 C, small stage-2 device, first stage budgeted
       as C dV / (I tanh(Vid / 2 n VT)).
     - ``response``; a step run on the sample nearest a 1.54 V trip at slow_cold is a recorded
       make target.
   * - 4
     - Trip bench measures the comparator's lag
     - At 1 mV/us the pair input moves 70 uV/us and the falling trip reads 4 to 9 mV low.
     - serious
     - Each trip is crossed at 0.05 mV/us after a fast approach, from 1.85 V down to 1.42 V and
       back.
     - ``trip_fall``, ``trip_rise``, ``hysteresis``; ``make rate-check`` repeats the trip bench at
       half the rate.
   * - 5
     - Power-up window ends at the first RESET_N rise
     - If the hold releases at 1.36 V before uv is valid, RESET_N rises there and the window closes
       early, so ``por_hold`` passes in the very case it exists for.
     - serious
     - The window ends at the static rising trip from a DC up-sweep of the same deck and sample,
       and RESET_N must rise exactly once, after the rail has passed that trip.
     - ``por_hold``, ``por_hold_mismatch`` and the project rows ``por_releases``,
       ``por_releases_mismatch`` and ``por_release_after_trip``.
   * - 6
     - Bottom-leg trim is nonlinear and moves the hysteresis
     - Trim segments in the bottom leg give steps of 5.0 to 9.2 mV, and a 30 mV hysteresis
       segment gives 42.7 mV at 0111 and 21.4 mV at 1000.
     - serious
     - Trim and hysteresis segments at the top of Rt, each shorted by a pfet switch.
     - ``hysteresis`` at codes 0, 8 and 7; the trim bench prints the step, the range and the
       largest step error.
   * - 7
     - Offset budget undercounts the mirror
     - Kit matching gives 0.69 mV of sigma for a 300 um2 pair and a 200 um2 mirror, not the
       budgeted value.
     - minor
     - Pair and mirror sized from the kit's matching coefficients. The pair was later reduced to
       200 um2 for speed (see the failure notes), and the mismatch rows carry the result.
     - ``trip_fall_mismatch``, ``trip_rise_mismatch``.
   * - 8
     - Divider current underestimated
     - R_th of 100 kohm needs 5.1 uA in the top leg alone.
     - minor
     - Every core resistor was scaled together, which keeps the offset gain. The built core runs
       1 uA a branch for speed (see the failure notes), so the divider and branches take 5.2 uA.
     - ``quiescent``.
   * - R1
     - A fast, deep brown-out starves the core and nothing bounds the hold's assertion time
     - At ss and -40 C the rail steps from 1.8 V to 0.8 V in 100 ns. The bias and stage 2 starve,
       ok stays high, and a pull-up of several megohms on holdn takes microseconds, so RESET_N can
       stay high throughout.
     - serious
     - The hold asserts within 1 us of such a step. The step bench also steps to 0.8, 1.0 and
       1.2 V, and the function bench holds 0.8 V for 2 us and requires a reset within 2 us.
     - project row ``response_deep``; ``function_typical`` and ``function``.
   * - R2
     - No configuration judges the extracted core
     - Wiring capacitance or unequal wiring resistance in the drawn core can move the response or
       the trip, while every schematic row still passes.
     - serious
     - A configuration of kind analog for boora_core that runs ``trip_fall``,
       ``trip_fall_mismatch`` and ``response`` on the whole monitor with the extracted core. It
       comes with the drawn core, which is not built yet.
     - Listed in ``signoff/pending`` until the layout exists.
   * - R3
     - The trim bench never measures the drift of the codes that real parts need
     - A part whose untrimmed trip is 1.544 V needs code 0111. Its residual is about 21 mV, but the
       bench sweeps temperature only at the best code of the nominal part, near code 0.
     - serious
     - The trim bench sweeps every code over temperature, takes each code's drift from its own
       27 C trip, adds the half step and the 2 mV offset drift of the budget, and reports the worst
       code as ``trim.error_mv``.
     - ``trip_trimmed``, ``trip_trimmed_stretch``.

Review of the first built circuit
---------------------------------

The first built circuit was reviewed by simulating cases on its schematic and by reading its
netlists against the revised release scheme. The skewed corners sf_cold and fs_hot were added to the
locked corners, and every row without a corner list of its own runs there too. The findings and the
rows that now cover them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 26 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4
     - A deep brown-out releases RESET_N twice, or below the trip
     - Dips from 1.8 V to 0.8, 1.0 or 1.2 V for 0.3, 2 or 10 us released, fell and released again in
       9 of 27 cases, and a return to 1.55 V released.
     - serious
     - While the hold is asserted, stage 2 holds ok low and uv high, and the output block presets
       its filter node and Schmitt trigger to "rail low". The release waits for ok to read good for
       the release time (a starved sink discharges the filter node), while the assertion still goes
       through the 440 kohm string. A fast-drop path in the hold asserts it on steps of about 1 V, so
       a 0.3 us dip also completes the preset.
     - ``recovery_releases``, ``recovery_release_level``, ``recovery_in_band``.
   * - R5
     - A fast power-up releases RESET_N below the trip
     - Ramps of 1 to 5 us released at 1.22 to 1.54 V, because o1 read good while the branch nodes
       said low.
     - serious
     - The same preset and release time.
     - ``por_releases`` and ``por_release_after_trip`` on 1, 3, 5 and 10 us and 1 ms ramps,
       ``por_hold_fast``, and ``por_stalled`` on a 3 us ramp that stops at 1.5 V.
   * - R6
     - The hold followed the nfet, the comparator's validity the pfet
     - At sf and -40 C the hold released at 1.193 V while ok read good up to 1.185 V.
     - serious
     - The hold senses one pfet_01v8_lvt drop in series with the threshold of an nfet_01v8, and
       the por bench takes the lowest valid supply from the raw stage-2 node ``cs``.
     - ``hold_margin`` and ``hold_margin_mismatch`` at all five corners, ``response_deep`` at
       0.8 V and 1.0 to 1.45 V.
   * - R7
     - Falls with 0.5 to 3 us edges escaped both hold paths
     - A 1 us fall to 0.8 or 1.0 V at sf_cold left RESET_N high 3.2 us after the rail passed 1.54 V.
     - serious
     - The detector's pull-up follows VDD through its own gate capacitance, so it keeps pulling the
       detector node up while the rail falls, and the detector alone asserts the hold.
     - ``response_edges`` (1 and 3 us falls to 0.8, 1.0 and 1.2 V, timed from the rail passing
       1.54 V).
   * - R8
     - The comparator kept its state through the hold
     - A dip to 0.8 V returning to 1.615 V released RESET_N, because uv stayed low and the
       threshold was the falling trip.
     - serious
     - uv is high while the hold is asserted and stays high until the output has released, so a
       release needs the comparator to switch at the rising trip.
     - ``recovery_in_band`` (returns to 1.55 and 1.615 V).
   * - R9
     - The trip bench misread rising trips below 1.56 V
     - The slow rising ramp started at 1.56 V, so code 1000 read 27.9 mV of hysteresis at fast_hot.
     - moderate
     - The rising ramp starts 10 mV below the falling trip measured in the same run, and the run
       fails when either crossing lies on its fast approach.
     - ``hysteresis``, ``trip_rise``, ``trip_rise_mismatch``.
   * - R10
     - ``trip_trimmed`` printed a projection
     - The figure was the drift of code 0111 plus a fixed 2 mV allowance.
     - moderate
     - The fixed allowance is gone. The trim_part bench trims each mismatch sample at 27 C and
       measures its own error over -40 to 105 C.
     - ``trip_trimmed``, ``trip_trimmed_samples`` (10 samples at each of the five corners).
   * - R11
     - Resistor widths outside the characterised set
     - res_high_po at 1 and 2 um in the core and divider.
     - minor
     - 1.41 um units of 70 um and 2.85 um units of 14.5 um, with the ratios kept.
     - The drawn core, its LVS in ``signoff/boora_core.toml``.
   * - R12
     - ``holdn`` was high while the hold was asserted
     - A misleading name.
     - minor
     - Renamed ``hold`` (high while asserted).
     - Reading.
   * - R13
     - TRIM has no default
     - Undriven pins leave the switch gates floating.
     - minor
     - The README and the port table say that every TRIM pin must be driven to a rail.
     - Reading.

Review of the drawn core and the model
--------------------------------------

The monitor was reviewed again after its core was drawn and its model fitted, by reading the
netlists, benches and layout script and by simulating suspected cases. No wrong RESET_N was found
in the rows. The findings are blind spots of the benches, figures that no kept run made, the end
codes of the trimmed window and one release race (R20), which was found by a case simulated beside
the project.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 26 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The power-up, recovery and step benches counted only rising edges of RESET_N and never judged
       its final level
     - A release followed by RESET_N falling again and staying low passed por_releases, por_hold and
       recovery_releases, and a second release during a held brown-out passed the response rows.
     - serious
     - The benches count falls as well as rises from the rail passing 0.8 V (or from the start of
       the dip) and print RESET_N's last sample. The step bench prints how long RESET_N stays below
       0.2 V after the step.
     - Project rows ``por_falls``, ``por_falls_mismatch``, ``por_end_level``,
       ``por_end_level_mismatch``, ``por_stalled_end``, ``step_held_low``,
       ``step_held_low_deep``, ``step_held_low_edges``, ``recovery_falls``,
       ``recovery_end_level``, ``recovery_in_band_falls`` and ``recovery_in_band_end``.
   * - R15
     - V_valid was read from cs against half the supply, and only on the way up
     - ok is driven through the csn inverter, whose threshold at low supply is far from half the
       supply. Downward margins of 186 mV (sf_cold, 105 C) and 195 mV (fast_hot, 27 C) lay below
       the smallest reported 201 mV.
     - serious
     - The valid bench sweeps the rail from 1.5 V down to 0.3 V and back at 1 mV/us. V_valid is the
       higher of the level where the branch nodes are 4 mV apart and the highest supply at which
       csn reads good, read on each sweep, and the figure is the smaller of the two margins. The
       plan's further condition, that the comparator settles within 2 us of a step at V_valid, is
       not measured by this bench.
     - ``hold_margin``, ``hold_margin_mismatch``
   * - R16
     - The mismatch rows of the hold ran only at each corner's own temperature
     - The smallest nominal margins lie at fast_hot, 27 C and sf_cold, 105 C.
     - moderate
     - The valid bench takes about 1 s a run, so the mismatch row runs 30 samples at every corner
       at -40, 27 and 105 C.
     - ``hold_margin_mismatch``
   * - R17
     - dvbe_ratio could not catch a one-unit error of the PNP array
     - Eleven units read 11.37 to 11.42 and thirteen 13.47 to 13.53, both inside the former 11 to
       14 window.
     - moderate
     - Bounds of 11.9 and 12.95, about halfway to each, shown on copies with one unit moved
       (PNP pair section of the datasheet).
     - ``dvbe_ratio``
   * - R18
     - Figures that no kept run made
     - The hold's own assertion time and its exception came from scratch decks, and the quiescent
       current was simulated at tt only.
     - moderate
     - A bench of the hold block alone (hold), and the iq bench at every corner and -40, 27 and
       105 C. The datasheet takes its worst current from that row.
     - ``hold_assert``, ``quiescent_corners``
   * - R19
     - The trimmed window misses its stretch row at the end codes
     - trip_trimmed_stretch read 14.25 to 14.87 mV at the five corners, code 0111 worst, because
       R_th ran from 84.3 to 100.2 kohm over the codes and each code drifted with its own R_th.
     - moderate
     - Each trim bit switches a top segment and a matching bottom segment at the VSS end of Rb,
       with a steeper bottom slope at negative codes, so R_th stays at 91.1 to 91.4 kohm over all
       codes. This was the second of three attempts at the stretch row.
     - ``trip_trimmed_stretch``, ``trip_trimmed_samples``; the attempts stand in signoff/pending.
   * - R20
     - A dip during the release time released RESET_N at the dip's level
     - On a 20 us power-up, a 100 ns fall to 1.5 V held 0.5, 1.5 or 3 us and arriving 1 to 6 us
       after the rail passes 1.70 V released RESET_N at 1.50 V in 14 of 180 runs, where the
       release time ended before the comparator had seen the dip. A second cause was the deglitch
       capacitor, returned to VDD only: a fast fall dragged the filter node across the Schmitt
       trigger's falling threshold, which follows only about 0.46 of the rail.
     - serious
     - A drop detector in the output block (a pfet_01v8_lvt diode holding its gate on a 1 pF MIM
       capacitor, mirrored 2:1 against its own sink) presets the filter node and so restarts the
       release time. Its bias flows only while RESET_N is low and its pull-up is gated by RESET_N,
       so the dip rejection after the release is unchanged. The deglitch capacitor is split 0.21 pF
       to VDD and 0.31 pF to VSS, with the same total. Dips that arrive within a few nanoseconds of
       the end of the release time and dips on 0.3 to 3 us falls are recorded by ``make race-edge`` and
       ``make race-falls``, and their remaining misses stand in signoff/pending. This detector read
       ripple as a dip and was replaced under R22.
     - Project rows ``race_release_level`` and ``race_end_level``.
   * - R21
     - The decision chattered on slow rising crossings
     - On slow rising crossings, while uv was still high in the release time, cs and ok toggled
       15 times with a period of about 1.7 us. The release timer's sink had its gate on the shared
       nbias, and each swing of its drain kicked the comparator's tail. Found while the trip bench
       was made cheaper.
     - moderate
     - The sink takes its gate from its own small mirror of nbias, and ok now rises once. The
       rising pass of the trip bench at tt, 27 C needs 725 time points instead of 1241, and the
       rising trip moved 0.4 to 0.6 mV lower.
     - ``trip_rise``, ``hysteresis`` and the time points of the trip bench (recorded runs).

Two minor points were read in the drawn core, each computed at under 0.2 mV of trip. The R1a and
R1b interleave was antisymmetric, with centroids 2.3 um apart, and four of the twelve Q12 units sat on
the array's edge with no dummy beyond them. Both were mended when the core moved to the shared drawing
steps. R1a and R1b now split only the units at distances 1, 2 and 4 from R2, which puts their
centroids 0.09 um apart, and a dummy beyond each edge unit makes the PNP array a cross of 29 cells.

Review of the release detector
------------------------------

The monitor was reviewed once more after the drop detector of R20 landed, by simulating cases at the
five corners and at crossings of process and passives, and by reading the netlists and benches. The
dip during the release time released at 1.7099 V or above in all 180 runs, but the detector read
regulator ripple as a dip.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 26 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - Ripple kept RESET_N low for good
     - A 20 us power-up to a rail of 1.71 V to 1.71 V + pp, with the ripple present from the start.
       On the ripple bench with the circuit of b94829e, 27 of 60 runs at the five corners (100 and
       200 mV at 0.3, 1 and 3 MHz, -40 and 105 C) never released RESET_N in the 80 us run, 26 of
       the 30 with 200 mV among them. Of 60 mismatch samples with 100 mV at 1 MHz at slow_cold and
       sf_cold, 28 never released and 4 released only after 15.6 to 38.6 us. The detector compared
       the rail with its own recent peak through a 2:1 current ratio, about 20 to 30 mV, so ripple
       of more than that read as a dip on every cycle.
     - serious
     - The peak detector is replaced by a second input stage on the core's branch nodes a and b,
       biased only while RESET_N is low. It reads a dip only when the rail is below a level about
       15 mV under the rising trip. Both inputs are low-pass filtered with the same 0.26 us and the b
       input is led from the rail through a MIM capacitor, so the stage sees the rail's own level
       with 1 to 1.4 times the DC slope at every frequency. Ripple then counts only as deep as it
       is, and a 1.71 V floor stays about 90 mV above the level. The race rows stay met, and their
       finer records (third attempt) are in the recorded runs.
     - ``ripple_release``, ``ripple_release_mismatch``; ``race_release_level``, ``race_end_level``
   * - R23
     - The detector's threshold was a bare current ratio of 1 um2 devices
     - At slow_cold, 200 samples with the detector armed at 1.5 V rested 22.9 to 708 mV below VDD,
       and one fired eleven times on 20 mV of 2 MHz ripple (simulated beside the project).
     - serious
     - The threshold is the bandgap level of the branch nodes with a designed offset of 1.2 mV at
       the pair (58 against 60 um of width). The pair is 116 um2 a side and the pfet_01v8_lvt
       mirror 36 um2 in strong inversion, 0.74 mV sigma in DC sweeps of the output block (not
       kept). One common-source stage at the mirror's current density gives the logic threshold.
     - ``ripple_release_mismatch`` at slow_cold and sf_cold
   * - R24
     - The release time spread 3:1 over mismatch
     - Over 200 samples the release time ran 4.41 to 12.79 us at slow_cold and 1.48 to 4.55 us at
       fs_hot. On the release bench with the circuit of b94829e, 30 samples ran 6.10 to 12.25 us
       (sigma 18%) at slow_cold and 3.11 to 5.30 us (13%) at fs_hot. Every mirror from the bias unit
       runs near moderate inversion.
     - moderate
     - The timer's reference is a 1.3 Mohm res_high_po string into an nfet_01v8_lvt diode, drawn
       only while RESET_N is low, and the sink mirrors the diode in strong inversion at 0.27 V of
       overdrive. A keeper holds rail_low down once the reference is off.
     - ``release_spread`` (sigma over mean at most 5%), ``por_hold_fast_mismatch``
   * - R25
     - The detector woke with a stale memory
     - Once armed after a long time with RESET_N high, the memory read a drop until it had fallen
       about 0.45 V.
     - minor
     - The new detector holds no memory of the rail. Its inputs always follow the branch nodes, and
       its output is held at "good" while it is disarmed.
     - ``make idle`` (recorded runs)
   * - R26
     - Release switching kicked the comparator's bias
     - Ramps of 2 to 10 ms and a rail 2 to 4 mV above the rising trip released RESET_N up to 23
       times
     - serious
     - Detector biased from the timer, 1 pF on nbias
     - ``por_releases_slow``, ``por_held_releases``
