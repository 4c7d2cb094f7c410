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
