BOORA datasheet
===============

BOORA is a brown-out and power-on reset monitor for a 1.8 V core rail on SKY130. It holds RESET_N
low while the rail is below a falling trip of 1.60 V and releases it about 29 mV higher, exactly
once, after every power-up and every dip of the sign-off benches. The trip is set by a bandgap
comparator that senses the divided rail directly: two res_high_po branches feed grounded-base
pnp_05v5 transistors in a 1:12 ratio, so the branch nodes cross where the divided rail equals VBE
plus the resistor-scaled dVBE. An nfet_01v8_lvt pair resolves the crossing, a 4-bit trim moves the
trip in 8 mV steps, and a segment of the divider that is switched in while the rail reads low sets
the hysteresis. A MOS-threshold hold keeps RESET_N low from 0.8 V until the comparator is valid, and
an RC deglitch with a release timer and a Schmitt trigger drives the output. While RESET_N is low, a
dip detector on the comparator's branch nodes restarts the release time whenever the rail is below a
level on average 16 to 35 mV under the rising trip, so a dip during the release time is not let
through, and ripple on a rail that stays inside the operating range is not taken for a dip. A dip
that starts within about 28 to 46 ns of the end of the release time can still release RESET_N during
its fall, and the comparator then asserts it again (recorded runs, "Dips at the end of the release
time"). The detector's own offset puts its level above the comparator's rising threshold in about
one part in nine, which is then released at the detector's level, up to 34 mV higher (recorded runs,
"Drop detector's level in mismatch").

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - Monitored rail, which also powers the monitor
   * - VSS
     - ground
     - Substrate and ground
   * - TRIM3 to TRIM0
     - input
     - Two's-complement trip trim, 8 mV a code, 0000 untrimmed; CMOS levels of VDD, every pin driven
   * - RESET_N
     - output
     - Active-low reset, push-pull from VDD, low from VDD = 0.8 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
   * - Supply in operation
     - 1.71
     - 1.80
     - 1.98
     - V
   * - Supply during power-up and brown-out
     - 0
     -
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - Source resistance of each TRIM pin, driven to VDD or VSS
     -
     -
     - 1
     - kohm
   * - Load on RESET_N
     -
     - 0.5
     -
     - pF

Electrical characteristics
--------------------------

The figures below come from ``signoff run signoff/boora.toml`` in ``.ci/run`` on a clean clone of
commit 59ff959 (build/signoff/boora, values.csv and table.md), unless the Source column names another
bench of the same run or a record. Every block is simulated as its drawn layout extracted with its
capacitance (shown as "extracted"), and the wires between the blocks are not drawn yet. Min and Max are the extremes over the five corners (tt; ss, 1.71 V; ff, 1.98 V;
sf, 1.71 V; fs, 1.98 V, with the resistor and capacitor corners that go with them) and over -40, 0,
27, 65 and 105 C where the row sweeps temperature. Typical is tt at 27 C. Mismatch figures are over
30 fixed-seed samples at each corner. TRIM is 0000 unless stated.

.. list-table::
   :header-rows: 1
   :widths: 30 28 8 8 8 6 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Falling trip
     - every corner and temperature
     - 1.592
     - 1.600
     - 1.603
     - V
     - extracted
   * - Falling trip, mean -/+ 3 sigma of mismatch
     - -40, 27 and 105 C
     - 1.564
     -
     - 1.633
     - V
     - extracted
   * - Rising trip
     - every corner and temperature
     - 1.619
     - 1.629
     - 1.634
     - V
     - extracted
   * - Rising trip, mean + 3 sigma of mismatch
     - -40, 27 and 105 C
     -
     -
     - 1.664
     - V
     - extracted
   * - Hysteresis
     - codes 0000, 1000 and 0111
     - 24.9
     - 29.3
     - 34.1
     - mV
     - extracted
   * - Trim step
     - least-squares slope over the 16 codes at 27 C
     - 7.99
     - 8.01
     - 8.05
     - mV
     - extracted (trim bench)
   * - Trim range
     - code 1000 to code 0111 at 27 C
     - 119.4
     - 119.8
     - 120.3
     - mV
     - extracted (trim bench)
   * - Error after one trim at 27 C
     - worst code, its drift over -40 to 105 C plus half a step
     -
     -
     - 9.6
     - mV
     - extracted (trim bench)
   * - Error after one trim at 27 C, mismatch samples
     - 10 samples a corner, each trimmed to its nearest code
     - 2.7
     -
     - 10.1
     - mV
     - extracted (trim_part bench)
   * - Reset delay
     - 100 ns step from 1.8 V to 1.5 V, to RESET_N below 0.2 V
     - 0.73
     - 0.88
     - 1.08
     - us
     - extracted
   * - Reset delay, deep steps
     - 100 ns step from 1.8 V to 0.8 to 1.45 V
     - 0.09
     -
     - 1.02
     - us
     - extracted
   * - Reset delay on slow falls
     - 1 and 3 us falls to 0.8, 1.0 and 1.2 V, from the rail passing 1.54 V
     - 0.47
     -
     - 1.44
     - us
     - extracted
   * - RESET_N held low after a brown-out
     - every step and fall above, RESET_N below 0.2 V
     - 57.9
     -
     -
     - us
     - extracted (end of the run)
   * - Release above the static rising trip
     - power-up ramps of 1, 3, 5 and 10 us and 1 ms
     - 10.8
     -
     -
     - mV
     - extracted
   * - Supply at release after a dip
     - dips to 0.8, 1.0 and 1.2 V for 0.3, 2 and 10 us
     - 1.710
     -
     -
     - V
     - extracted
   * - Supply at release, dip during the release time
     - 100 ns fall to 1.5 V, 1 to 6 us after the rail passes 1.70 V
     - 1.710
     -
     -
     - V
     - extracted (race bench)
   * - Release time
     - 100 ns step from 1.5 V to the corner supply, to RESET_N rising; every corner, and 30 samples
       at slow_cold and fs_hot
     - 3.94
     - 5.54
     - 8.29
     - us
     - extracted (release bench)
   * - Release time, sigma over mean of mismatch
     - 30 samples at slow_cold and at fs_hot
     -
     -
     - 3.7
     - %
     - extracted (release_spread)
   * - Release on a rail with ripple, from the rail first passing 1.70 V
     - 20 us power-up to a rail of 1.71 V to 1.71 V + pp, 100 and 200 mV at 0.3, 1 and 3 MHz;
       and 100 mV at 1 MHz in 30 samples at slow_cold and sf_cold
     - 1.83
     -
     - 7.44
     - us
     - extracted (ripple bench)
   * - Supply current during reset
     - rail held at 1.5 V, RESET_N low, every corner; and 30 samples at slow_cold and fs_hot
     - 21.4
     - 25.1
     - 30.0
     - uA
     - extracted (release bench)
   * - RESET_N from 0.8 V to the rising trip
     - 10 us and 1 ms ramps, and 5 us ramps at fs_hot and slow_cold, every mismatch sample
     -
     -
     - 25
     - mV
     - extracted
   * - Hold above the lowest valid supply
     - falling and rising sweeps, every corner
     - 184.6
     -
     -
     - mV
     - extracted (valid bench)
   * - Hold above the lowest valid supply, mismatch
     - every sample at -40, 27 and 105 C
     - 125.1
     -
     -
     - mV
     - extracted (valid bench)
   * - Hold assertion, hold block alone
     - 0.1 to 3 us falls to 0.1 and 0.4 V below V_hold
     -
     -
     - 1.25
     - us
     - hold bench
   * - Lowest RESET_N during a 50 ns dip to 1.5 V
     - -40, 27 and 105 C
     - 1.500
     -
     -
     - V
     - extracted
   * - Quiescent current
     - 1.8 V, tt, 27 C
     -
     - 8.22
     -
     - uA
     - extracted
   * - Quiescent current
     - every corner and -40, 27 and 105 C
     - 6.62
     -
     - 11.22
     - uA
     - extracted (quiescent_corners)
   * - Model falling trip against the transistors
     - -40, 0, 27, 65 and 105 C at every corner
     -
     -
     - 1.35
     - mV
     - model bench

RESET_N rose exactly once on every power-up ramp (1, 3, 5 and 10 us and 1, 2, 5 and 10 ms from
0 V), with the rail held 2 or 4 mV above the static rising trip for 150 us, and after every dip of
the recovery bench, at every corner and temperature, and on the 10 us and 1 ms ramps in every
mismatch sample, and it never fell again and was high at the end of each run. It did not rise
on a 3 us ramp that stopped at 1.5 V, nor after a dip that returned to 1.55 V or 1.615 V, and was low
at the end of those runs. On a power-up with a 100 ns dip to 1.5 V during the release time it rose
only above 1.70 V and ended high in all 180 runs. On a rail of 1.71 V to 1.91 V with ripple of 0.3 to
3 MHz it rose exactly once and never fell again, at every corner and in every mismatch sample run.
The release time at tt, 27 C and the figures of the other corners without mismatch are those of
``signoff sim signoff/boora.toml release --corner tt,slow_cold,fast_hot,sf_cold,fs_hot --samples 0``
on commit 59ff959: 5.54 us at tt, 8.16 us at slow_cold, 3.94 us at fast_hot, 7.56 us at sf_cold and
4.34 us at fs_hot, with 25.1, 24.0, 26.8, 23.9 and 25.5 uA drawn during reset. The detector and the
timer's reference draw no current once RESET_N is high. The hold asserts between 0.65 V (fs, 105 C) and
1.36 V (sf, -40 C) in the valid runs.

Quiescent current at the corner supply, from the quiescent_corners row of the same run:

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12

   * - Corner
     - -40 C (uA)
     - 27 C (uA)
     - 105 C (uA)
   * - tt, 1.8 V
     - 8.02
     - 8.22
     - 8.36
   * - slow_cold (ss, 1.71 V)
     - 6.62
     - 6.81
     - 6.94
   * - fast_hot (ff, 1.98 V)
     - 10.59
     - 10.78
     - 10.99
   * - sf_cold (sf, 1.71 V)
     - 6.63
     - 6.82
     - 6.95
   * - fs_hot (fs, 1.98 V)
     - 10.61
     - 10.83
     - 11.22

Trim
----

TRIM is a two's-complement code with TRIM3 as the sign bit. Each code moves the falling trip by about
8 mV. Each bit switches a segment at the top of the divider and a matching one at its bottom, so the
divider's source resistance stays at 91.1 to 91.4 kohm over the codes and every code drifts by about
the same amount over temperature. The hysteresis follows the bottom leg, and at codes 1000 and 0111 it lies within 2.8 mV of that at code
0000. The falling trips below are those
of the trim bench at tt and 27 C in the run above (extracted). At the other corners each code
lies within 4 mV of these values. To trim a part, measure its falling trip at 27 C with TRIM at
0000 and choose the code whose shift brings it nearest 1.60 V.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 16

   * - TRIM3 to TRIM0
     - Code
     - Falling trip (V)
     - Shift (mV)
   * - 1000
     - -8
     - 1.5352
     - -64.7
   * - 1001
     - -7
     - 1.5423
     - -57.6
   * - 1010
     - -6
     - 1.5500
     - -49.9
   * - 1011
     - -5
     - 1.5576
     - -42.3
   * - 1100
     - -4
     - 1.5664
     - -33.5
   * - 1101
     - -3
     - 1.5745
     - -25.4
   * - 1110
     - -2
     - 1.5834
     - -16.5
   * - 1111
     - -1
     - 1.5921
     - -7.8
   * - 0000
     - 0
     - 1.5999
     - +0.0
   * - 0001
     - 1
     - 1.6070
     - +7.1
   * - 0010
     - 2
     - 1.6146
     - +14.7
   * - 0011
     - 3
     - 1.6220
     - +22.1
   * - 0100
     - 4
     - 1.6305
     - +30.6
   * - 0101
     - 5
     - 1.6383
     - +38.4
   * - 0110
     - 6
     - 1.6468
     - +46.9
   * - 0111
     - 7
     - 1.6550
     - +55.1

PNP pair
--------

The dVBE bench (``python3 -m boora.dvbe``) holds the core at the balance of its branch nodes, where
Q1 and the twelve carry the same current, at eight temperatures from -40 to 105 C, and fits dVBE
against absolute temperature. ``make dvbe`` on commit 29edbe0 gave, with the extracted core:

.. list-table::
   :header-rows: 1
   :widths: 16 18 14 18

   * - Corner
     - Slope (uV/C)
     - Implied ratio
     - dVBE at 27 C (mV)
   * - tt
     - 217.27
     - 12.445
     - 65.045
   * - slow_cold
     - 217.09
     - 12.419
     - 65.079
   * - fast_hot
     - 217.47
     - 12.474
     - 65.014
   * - sf_cold
     - 217.12
     - 12.424
     - 65.026
   * - fs_hot
     - 217.47
     - 12.473
     - 65.039

An ideal 12:1 pair gives 214.1 uV/C (k/q ln 12), which the measurement code recovers from a synthetic
pair in its tests. The kit's PNP model adds about 3 uV/C. Scratch decks of the pair with the model's
parameters removed one at a time (not kept) traced most of it to the reverse Early voltage
(VAR = 4.3 V): Q1 sits 65 mV higher in VBE than the twelve and loses about 1.8% more collector current,
so the pair reads as a ratio of about 12.4.

One unit more or less moves the ratio by about one. The same bench on copies of commit aa47230 with
one Q12 unit drawn as a dummy read 11.37 to 11.42 at the five corners (209.5 to 209.9 uV/C), and with
a rim dummy drawn as a thirteenth unit 13.47 to 13.53 (224.1 to 224.5 uV/C). The row dvbe_ratio
holds the implied ratio between 11.9 and 12.95 at every corner, about halfway to each, so an array
with one unit wired wrongly fails it.

Model
-----

model/boora.va is the Verilog-A model of the monitor, compiled by ``make model`` with OpenVAF. The
falling trip at TRIM = 0000 is a cubic in T - 27 C, each code adds the trim step, and the hysteresis
is a quadratic in T - 27 C. The hysteresis is added by a continuous latch. The margin of the supply
over the trip passes through a first-order lag, a steep tanh of the lagged margin gives the "low"
level, and "low" adds the hysteresis to the trip, so the loop is bistable without an event. Four
equal lags in series stand in for the fixed delay, with separate assertion and release delays, and
RESET_N is low below the hold threshold, a cubic in T - 27 C.

The model bench fits every parameter at each corner from runs of the leaf blocks. The comparator
block (core, bias and stage 2) is swept at its input to find where stage 2 switches and what current
the core draws there. The divider is swept with that current as its load, at every code and with the
hysteresis segment in. The hold runs alone on a 1 mV/us ramp, and the decision and output path runs
after supply steps with overdrives of 20, 60 and 200 mV. The fit for tt, from ``make model-fit`` on
commit 29edbe0:

.. list-table::
   :header-rows: 1
   :widths: 20 16 12 40

   * - Parameter
     - Value
     - Unit
     - Meaning
   * - trip_27
     - 1.6007
     - V
     - Falling trip at 27 C and TRIM = 0000
   * - trip_tc1, trip_tc2, trip_tc3
     - 2.52e-5, -9.15e-7, 5.95e-10
     - V/C^n
     - Temperature coefficients about 27 C
   * - trim_step
     - 8.08
     - mV
     - Shift of the falling trip per code
   * - hyst_27
     - 32.26
     - mV
     - Hysteresis at 27 C
   * - lag, delay_assert
     - 0.44, 0.35
     - us
     - First-order lag of the margin, and assertion delay
   * - delay_release
     - 5.55
     - us
     - Release delay
   * - hold_27
     - 1.037
     - V
     - Hold threshold at 27 C (0.89 V at fs and 1.17 V at sf)

The model's falling trip agrees with the transistors' within 0.78 to 1.00 mV at every corner
(row model_trip, worst of -40, 0, 27, 65 and 105 C), and reads high by that amount at every
temperature. Its hysteresis is about 1 mV lower than the trip bench measures. The model has no
supply current, no noise and no behaviour below 0.8 V other than a low RESET_N.

Supply ramp rate
^^^^^^^^^^^^^^^^

``make ramp-rate`` on commit 7621939 ran the model at every corner on falls from 1.8 V to 0 V and
rises from 0 V to 1.8 V at rates from 1 mV/ms to 1 V/us, and the transistors at 18, 60 and 180 V/ms
(falls of 100, 30 and 10 us). The falling trip is the supply where RESET_N passes half of it. The
trip stays within 1.60 V +/- 60 mV on falls up to 18 V/ms (a 100 us fall from 1.8 V to 0 V) at every
corner on the transistors, which read 1.568 to 1.577 V there. At 60 V/ms every corner is below
1.54 V on the transistors (1.518 to 1.538 V). The model puts the limit at 30 V/ms at slow_cold and
sf_cold and at 60 V/ms at the other corners, but it reads 7 to 26 mV above the transistors at these
rates. The step fit gives 0.79 us of lag and delay at tt, while the transistors' trips at the three
rates imply 1.30, 1.08 and 0.86 us, because the first stage slews more slowly at the small overdrive
of a ramp than after a step.
From 30 V/ms up, the model releases RESET_N only after the rail has reached 1.8 V.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - 18 V/ms model
     - 18 V/ms transistors
     - 60 V/ms model
     - 60 V/ms transistors
     - 180 V/ms model
     - 180 V/ms transistors
   * - tt
     - 1.587
     - 1.577
     - 1.553
     - 1.535
     - 1.461
     - 1.445
   * - slow_cold
     - 1.580
     - 1.572
     - 1.536
     - 1.520
     - 1.421
     - 1.395
   * - fast_hot
     - 1.583
     - 1.572
     - 1.557
     - 1.538
     - 1.484
     - 1.468
   * - sf_cold
     - 1.575
     - 1.568
     - 1.534
     - 1.518
     - 1.422
     - 1.399
   * - fs_hot
     - 1.586
     - 1.575
     - 1.558
     - 1.538
     - 1.480
     - 1.464

.. image:: ramp_rate.png
   :alt: Falling and rising trip against supply ramp rate, model and transistors

Yield
^^^^^

``make yield`` on commit 7621939 drew 1000 parts at each corner. Each part shifts the model's trip,
hysteresis and hold threshold by a normal draw whose sigma is that of the 30 mismatch samples of the
full run on commit 4c09c66: 9.96 to 10.30 mV for the falling trip (the widest of -40, 27 and 105 C), 0.29 to 0.30 mV
for the hysteresis and 23.7 to 31.9 mV for the hold. Every part was run on a 1 ms and a 10 us
power-up and on the trip bench's 0.05 mV/us crossings at -40, 27 and 105 C. All 1000 parts at every
corner met the falling trip (1.54 to 1.66 V), the rising trip (at most 1.71 V), the hysteresis (20 to
40 mV) and the power-up hold (RESET_N at most 0.2 V from 0.8 V to the rising trip), so the share of
failing parts is below about 0.3% at 95% confidence at each corner. Note that the model's power-up
hold cannot fail while its hold threshold lies below its rising trip, because it has no comparator
that is invalid at low supply. The transistor rows por_hold_mismatch and hold_margin_mismatch cover
that case.

Plots
-----

The plots are made by ``make plots`` (doc/plots.py) from the full run on commit 4c09c66, the records of commit 7621939
and the waveform bench (benches/wave.sp at tt). The sign-off tool labels a run with any schematic
block "schematic", so the title of the first plot says so although its core is extracted. The
plots predate the divider of commit f1cda24, whose trim bits also switch bottom segments, and the
output block's dip detector and release timer, and the drawing of every block, so they show the trim
steps, hysteresis and drift of the former divider on the schematics. The tables above are from the
newer run. The layout picture is written by ``klayout -zz -r layout/plot.py`` from the GDS of commit
59ff959 and shows, from left to right, the core, divider, bias, stage 2, hold and output.

.. image:: trip_temperature.png
   :alt: Falling and rising trip against temperature at every corner

.. image:: trim.png
   :alt: Falling trip against trim code at 27 C

.. image:: waveforms.png
   :alt: VDD and RESET_N through a 100 us power-up and a dip to 1.45 V

.. image:: layout.png
   :alt: Layout of the six blocks


Connecting BOORA
----------------

Connect VDD to the monitored rail itself, with no filter between them, because the monitor must see
every dip that the logic sees. RESET_N drives CMOS inputs on the same rail (the benches load it with a
sky130_fd_sc_hd__buf_4 input and 0.5 pF). It is low from VDD = 0.8 V; below that the output is
undefined, as every CMOS output is.

Drive TRIM3 to TRIM0 from fuses or from a register that RESET_N does not clear. A code that changed
at the release could pull the trip above the rail and start a reset loop. Every TRIM pin must be at
VDD or VSS, because the pins have no internal default and a floating pin leaves a trim switch half on.
Leave TRIM at 0000 in an untrimmed part.

The monitor draws 8.2 uA from VDD at 1.8 V (tt, 27 C, rail good), and 21 to 30 uA while it holds
RESET_N low above about 1.5 V. It needs no reference, bias or enable.

What was not verified
---------------------

- Every block is drawn and extracted with its capacitance, but the blocks are not yet placed in a
  top cell. The wires between them, and their coupling, are not in any figure, and no LVS of the
  whole monitor has been run.
- Wire resistance is not extracted (capacitance only).
- Noise was not simulated. ngspice's devices are silent in transient, so the trip figures carry no
  noise, and no noise analysis of the comparator was made.
- Mismatch was run with 30 fixed-seed samples a corner on the trip, power-up and hold rows, and 10 on
  the trimmed error. No mismatch sample was run at the crossing corners of benches/crossings.toml, nor
  with a trip trimmed near 1.54 V in the step response. The crossing corners were last run before the
  dip detector and the resistor-set release timer, and not since.
- Ripple was run at 0.3, 1 and 3 MHz and 100 and 200 mV on a 1.71 V floor, and in mismatch only at
  100 mV and 1 MHz at slow_cold and sf_cold. Ripple up to 10 MHz was run only in scratch decks, not kept.
- A 100 ns dip that starts within about 28 to 46 ns of the end of the release time releases RESET_N
  below 1.56 V in 73 of 892 runs of ``make race-edge``, and a dip on a 1 or 3 us fall in 4 of 180
  runs of ``make race-falls``, RESET_N falling again and ending high in each (recorded runs).
- In 35 of 300 mismatch runs of ``make detector-level`` the drop detector read a dip above the
  comparator's rising threshold, by up to 33.8 mV, and such a part is released at the detector's
  level (recorded runs).
- The slow-ramp and held-rail rows run without mismatch samples.
- Supply ramps were run from 0 V to the corner supply in 1 us to 10 ms, and falls in 100 ns to 3 us.
  Slower or faster rails were run on the model only, and on the transistors at three rates.
- The TRIM inputs were driven only at the rails, through 1 kohm.
- Aging, latch-up, ESD and substrate noise from neighbouring circuits were not studied.
