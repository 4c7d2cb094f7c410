Recorded runs
=============

Some runs are too long or too specific for CI and are kept as make targets. Their last results are
recorded here with the commit that made them.

Trip measurement lag
--------------------

``make rate-check`` repeats the trip bench at tt with the crossing rate halved from 0.05 to
0.025 mV/us. On commit b56a7e3 the falling and rising trips at -40, 0, 27, 65 and 105 C agreed with
the rows of the full run to within 0.1 mV, the resolution of the printed figures (for example 1.6010 V
and 1.6009 V falling at 27 C). The lag of the bench is therefore well below 0.5 mV.

Step response near the lowest trip
----------------------------------

``make step-worst`` runs the step bench at slow_cold on a part trimmed to code 1000, whose falling trip
lies near 1.54 V, so the pair sees only a few millivolts after the step to 1.5 V. On commit b56a7e3
RESET_N fell below 0.2 V after 1.40 us at -40 C, 1.48 us at 27 C and 1.87 us at 105 C, against the
2 us limit. The margin at 105 C is small, and a mismatch sample with the same trip has not been run.
