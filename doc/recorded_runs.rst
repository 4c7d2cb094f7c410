Recorded runs
=============

Some runs are too long or too specific for CI and are kept as make targets. Their last results are
recorded here with the commit that made them, failures included.

Trip measurement lag
--------------------

``make rate-check`` repeats the trip bench at tt with the crossing rate halved from 0.05 to
0.025 mV/us. On commit b56a7e3 the falling and rising trips at -40, 0, 27, 65 and 105 C agreed with
the rows of the full run to within 0.1 mV, the resolution of the printed figures (for example 1.6010 V
and 1.6009 V falling at 27 C). The lag of the bench is therefore well below 0.5 mV. The run has not
been repeated since the rising ramp started below the falling trip and the release timer was added.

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

On commit 6531102 the same part trimmed to code 1000 at the other corners, with the extracted core,
took at most 1.56 us (sf_cold, -40 C), 1.40 us (tt), 1.14 us (fs_hot) and 1.14 us (fast_hot). No
mismatch sample with a trip near 1.54 V has been run.
