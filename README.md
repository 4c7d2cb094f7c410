# BOORA

BOORA is a brown-out and power-on reset monitor for the 1.8 V core rail of an optical-link transceiver,
built on SKY130. It holds RESET_N low while the rail is below a falling trip of 1.60 V and releases it
about 29 mV higher. The trip is set by a bandgap comparator that senses the divided rail directly: two
res_high_po branches feed grounded-base pnp_05v5 transistors in a 1:12 ratio, and an nfet_01v8_lvt pair
resolves the difference of the branch nodes. There is no separate reference that must start first. A
MOS-threshold hold keeps RESET_N low from 0.8 V until the comparator is valid, and an RC deglitch with a
Schmitt trigger drives the output. BOORA has no logic, so there is no OpenROAD flow and no logic fault.

The datasheet is doc/datasheet.rst: ports, operating conditions, the electrical characteristics of the
last run, the trim table, the model and how to connect the monitor.

```
             TRIM[3:0]
                 |
 VDD --+---------v--+ vdiv +--------------+ a, b +-----------+ o1 +---------+ ok +---------------+
       |  divider   |----->| branch R and |----->| LVT pair, |--->| stage 2 |--->| RC deglitch,  |--> RESET_N
       | trim, hyst |      | 1:12 PNP     |      | LVT mirror|    | PMOS CS |    | release timer,|
       +-----^------+      +--------------+      +-----^-----+    +--^---^--+    | Schmitt, drive|
             | uv (rail below the trip, or not yet released)  tail |     |   |     +---^-------^---+
             +-----------------------------------------------------|-----+   |         |       |
                                                  +----------------+----+    +---------+ hold  | released
                                                  | bias                |    | MOS-Vth hold    |
                                                  +---------------------+    +-----------------+
```

The branch nodes a and b also feed the dip detector in the output block, which is armed only while
RESET_N is low.

## Release

RESET_N is asserted within 2 us of the rail falling below the trip, and released only after the
comparator has read a good rail for a release time of a few microseconds. While the hold is asserted
(supply below V_hold, which lies between 0.65 V at fs_hot and 105 C and 1.36 V at sf_cold and -40 C in
the valid runs of the Results section), stage 2 holds ok low and uv high, and the output block presets
its filter node and Schmitt trigger to "rail low". A release therefore needs the comparator to switch
actively at the rising trip. RESET_N rises exactly once, with the rail above the rising trip, after
every power-up and brown-out of the benches, except a dip that arrives at the end of the release time
(below). This includes power-up ramps of 2 to 10 ms and a rail held 2 or 4 mV above the rising trip,
where the comparator decides with a margin of a few millivolts. Nothing that switches at the release is
connected to the comparator's bias line nbias, which also carries 1 pF, so the release cannot starve the
first stage and undo its own decision. A rail that returns inside the hysteresis band (for example to
1.615 V) is not released. The hold senses a pfet_01v8_lvt drop in series with an nfet_01v8 threshold, so
it follows both device types, as the comparator's lowest valid supply does. Where V_hold lies below
0.8 V, the comparator is valid from about 0.4 V and keeps RESET_N low by itself. A fast-drop path asserts
the hold at once on steps of about 1 V. On slower falls the hold block alone asserts within 1.5 us of
the rail passing V_hold (the hold bench and the hold_assert row), and the comparator, which is valid
down to V_hold with margin, asserts RESET_N first on falls that end above it.

A dip that arrives while the release time is running restarts it. The comparator sees a 100 ns dip only
after its response time, so a second input stage on the core's branch nodes, biased from the release
timer's reference only while RESET_N is low, presets the deglitch filter while the rail is below a level
on average 16 to 35 mV under the rising trip. Its inputs are low-pass filtered and its b input is led
from the rail, so it sees the rail's own level at every frequency. Regulator ripple on a rail that stays
above 1.71 V therefore never reads as a dip, and a fast fall is seen as it arrives. The release time is
set by a resistor reference and a strong-inversion mirror, and spreads by a few percent over mismatch.
During reset the monitor draws 21 to 30 uA (datasheet), and after the release the detector and the
timer's reference draw no current, so dips are left to the comparator and the deglitch filter as before.
A 100 ns dip that starts within about 28 to 46 ns of the end of the release time can still release
RESET_N during the fall, which the comparator asserts again within its response time. These cases are
recorded by `make race-edge` and `make race-falls` (73 of 892 and 4 of 180 runs below 1.56 V on the
extracted monitor, 8 of 892 and 0 of 180 while only the core was extracted), and the misses stand in
`signoff/pending` with their figures.

The detector's level has its own offset, independent of the comparator's, and the two spread against
each other by a sigma of 18 mV at the rail. In 35 of 300 mismatch runs of `make detector-level` the
detector still read a dip above the comparator's rising threshold, by up to 34 mV, and such a part is
released at the detector's level instead, which the trip bench reads as a larger hysteresis. This stands
in `signoff/pending` as an open item.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | Monitored 1.8 V rail, which also powers the monitor (0 to 1.98 V) |
| VSS | ground | Substrate and ground |
| TRIM3 to TRIM0 | input | Two's-complement trip trim, 8 mV a step, 0000 untrimmed; CMOS levels of VDD, held static, every pin driven |
| RESET_N | output | Active-low reset, push-pull from VDD, valid from VDD = 0.8 V |

TRIM moves the falling trip by 8 mV a code, from -64 mV (1000) to +56 mV (0111). Every TRIM pin must be
driven to VDD or VSS, because the pins have no internal default and a floating pin leaves a trim switch
half on. TRIM must come from fuses or a register that RESET_N does not clear, because a code that
changes at the release can pull the trip above the rail and start a reset loop.

## Layout

Every block is drawn by a short klayout.db script in layout/, and the scripts share the drawing steps
of layout/draw.py (rectangles, vias, tap rings, labels, met2 channels, res_high_po units and folded
strings, MIM capacitors and transistors). `make layout` writes each block to build/layout/. Each block
has a configuration of its own, `signoff/boora_BLOCK.toml`, which runs DRC (KLayout and Magic), LVS
(netgen) and extraction with capacitance, and one row on the monitor with that block drawn and
extracted and the other blocks simulated from their schematics, which no longer carry estimated wire
loads. In `signoff/boora.toml` every block is drawn and extracted, so every row there simulates the
whole monitor from its layout. The blocks are not yet placed in a top cell, so the wires between
them are not extracted.

| Block | Size (um) | Area (um2) | Drawn for matching | Row of its own configuration |
|---|---|---|---|---|
| core | 126.5 x 137.8 | 17428 | R1a and R1b interleaved about R2, centroids 0.09 um apart, a dummy at each end; Q1 in the middle of twelve Q12, each with a dummy beyond it; pair as dummy, A, B, B, A, dummy | falling trip (locked) |
| divider | 166.1 x 140.1 | 23267 | Rt's and Rb's 1.41 um units in one row on a common centroid, a dummy at each end; the 2.85 um trim and hysteresis units in one ring with dummies, each switch beside its segment | falling trip |
| bias | 50.9 x 79.1 | 4022 | one folded string, with the 1 pF capacitor on nbias drawn over it | response |
| stage 2 | 27.2 x 29.9 | 814 | none needed | response |
| hold | 97.0 x 117.9 | 11441 | stack pfet and detect nfet side by side across one well edge; reference and reservoir strings folded in one ring | hold margin |
| output | 117.8 x 244.5 | 28808 | detector pair as ABBA fingers with end dummies, mirror side by side, xra and xrb folded side by side between dummies; the driver on supply risers of its own; supplies on the bottom plates of the MIM capacitors | response |
| sum | | 85780 | | |

The MIM capacitors (3.4 pF in all) and the narrow res_high_po strings (about 14 Mohm) take most of the
area. Magic extracts res_high_po by its width as the kit's _0p35, _1p41 and _2p85 devices, which the
simulated models take as the generic device at that width. A narrow unit is drawn as several folds
that LVS joins in series, and each fold adds about 1 kohm of contact heads, so the folded units are
slightly shorter than the unfolded ones were.

![Layout of the six blocks](doc/layout.png)

The picture shows, from left to right, the core, divider, bias, stage 2, hold and output, and is
written by `klayout -zz -r layout/plot.py` from the GDS files.

## Results

The table below is copied from `build/signoff/boora/spec/table.md` of `signoff run signoff/boora.toml`
in `.ci/run` on a clean clone of commit 59ff959 with an empty HOME, which ended SIGNOFF PASS on every
configuration. Every block is simulated as its drawn layout extracted by Magic with its
capacitance, and so is the benches' load, the kit's sky130_fd_sc_hd__buf_4. The Where column names
the corner, temperature and other conditions of the worst case. The model row compares the
Verilog-A model, fitted from the blocks, with the transistors. The stretch rows are met. Both planted
circuit faults were caught in the same run. `signoff/pending` holds four open items of the
project's own, which no row of the sign-off judges: dips that arrive near the end of the release
time on two kinds of fall and the spread of the drop detector's level (see Release), and the CPU
time of CI (see Using it).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Falling trip, untrimmed, every corner and temperature | at least 1.54, at most 1.66 | 1.592 | V | fast_hot temp=-40 | 1.592 | 1.6034 | met |
| Falling trip, untrimmed, mean +/- 3 sample sigma of mismatch | at least 1.54, at most 1.66 | 1.564 | V | fast_hot temp=-40, 3sigma of 30 samples | 1.564 | 1.6332 | met |
| Falling trip after one 27 C trim, worst error from 1.60 V over -40 to 105 C | at most 20 | 9.5982 | mV | sf_cold | 9.1242 | 9.5982 | met |
| Trimmed window of +/-10 mV | at most 10 | 9.5982 | mV | sf_cold | 9.1242 | 9.5982 | met (stretch) |
| Hysteresis, rising minus falling trip, untrimmed and at both end codes | at least 20, at most 40 | 24.892 | mV | fs_hot temp=-40 trim=8 | 24.892 | 34.095 | met |
| Rising trip stays below the 1.71 V operating minimum | at most 1.71 | 1.6338 | V | slow_cold temp=65 | 1.6194 | 1.6338 | met |
| Rising trip, mean + 3 sample sigma of mismatch | at most 1.71 | 1.6638 | V | slow_cold temp=27, 3sigma of 30 samples | 1.5939 | 1.6638 | met |
| Highest RESET_N while the supply ramps from 0.8 V to the rising trip | at most 0.2 | 0.00017284 | V | slow_cold ramp=1m temp=105 | 2.0253e-06 | 0.00017284 | met |
| Highest RESET_N from 0.8 V to the rising trip, in every mismatch sample | at most 0.2 | 0.00018147 | V | tt ramp=1m sample 18 | 1.1224e-06 | 0.00018147 | met |
| Reset after a 100 ns step from 1.8 V to 1.5 V | at most 2 | 1.0799 | us | slow_cold temp=-40 | 0.73368 | 1.0799 | met |
| Lowest RESET_N during a 50 ns dip from 1.8 V to 1.5 V | at least 0.9 | 1.4999 | V | fast_hot temp=105 | 1.4999 | 1.5 | met (stretch) |
| Quiescent current at 1.8 V, typical | at most 10 | 8.2152 | uA | tt | 8.2152 | 8.2152 | met |
| Power-up, brown-out, recovery and power-down sequence, typical corner | at least 1 | 1 |  | tt | 1 | 1 | met |
| Power-up, brown-out, recovery and power-down sequence, every corner | at least 1 | 1 |  | tt temp=-40 | 1 | 1 | met |
| Model falling trip against the transistors | at most 5 | 1.353 | mV | fast_hot | 1.034 | 1.353 | met |
| RESET_N rises exactly once on a power-up ramp from 0.8 V | at least 1, at most 1 | 1 |  | tt ramp=1u temp=-40 | 1 | 1 | met |
| RESET_N rises exactly once on a power-up ramp, in every mismatch sample | at least 1, at most 1 | 1 |  | tt ramp=10u sample 1 | 1 | 1 | met |
| RESET_N never falls after the rail passes 0.8 V on a power-up ramp | at most 0 | 0 |  | tt ramp=1u temp=-40 | 0 | 0 | met |
| RESET_N never falls after the rail passes 0.8 V on a power-up ramp, in every mismatch sample | at most 0 | 0 |  | tt ramp=10u sample 1 | 0 | 0 | met |
| RESET_N high at the end of a power-up ramp to the corner supply | at least 1.6 | 1.71 | V | sf_cold ramp=3u temp=105 | 1.71 | 1.98 | met |
| RESET_N high at the end of a power-up ramp, in every mismatch sample | at least 1.6 | 1.71 | V | slow_cold ramp=10u sample 1 | 1.71 | 1.98 | met |
| Highest RESET_N from 0.8 V to the rising trip on 1, 3 and 5 us power-up ramps | at most 0.2 | 0.028173 | V | slow_cold ramp=1u temp=-40 | 4.0099e-05 | 0.028173 | met |
| Highest RESET_N from 0.8 V to the rising trip on a 5 us power-up ramp, in every mismatch sample | at most 0.2 | 0.024886 | V | slow_cold ramp=5u sample 27 | 6.4504e-05 | 0.024886 | met |
| Supply at the RESET_N release above the static rising trip | at least 0 | 10.828 | mV | fast_hot ramp=1m temp=27 | 10.828 | 361 | met |
| No release on a 3 us power-up ramp that stops at 1.5 V | at most 0 | 0 |  | tt ramp=3u stop=1.5 temp=-40 | 0 | 0 | met |
| RESET_N low at the end of a 3 us power-up ramp that stops at 1.5 V | at most 0.2 | 5.8601e-09 | V | fs_hot ramp=3u stop=1.5 temp=105 | -1.2894e-09 | 5.8601e-09 | met |
| RESET_N rises exactly once on 2, 5 and 10 ms power-up ramps | at least 1, at most 1 | 1 |  | tt ramp=2m temp=-40 | 1 | 1 | met |
| RESET_N never falls after the rail passes 0.8 V on 2, 5 and 10 ms power-up ramps | at most 0 | 0 |  | tt ramp=2m temp=-40 | 0 | 0 | met |
| RESET_N high at the end of 2, 5 and 10 ms power-up ramps | at least 1.6 | 1.71 | V | slow_cold ramp=2m temp=-40 | 1.71 | 1.98 | met |
| RESET_N rises exactly once with the rail held 2 or 4 mV above the static rising trip for 150 us | at least 1, at most 1 | 1 |  | tt above=2m dwell=150u ramp=10u temp=-40 | 1 | 1 | met |
| RESET_N never falls with the rail held 2 or 4 mV above the static rising trip for 150 us | at most 0 | 0 |  | tt above=2m dwell=150u ramp=10u temp=-40 | 0 | 0 | met |
| RESET_N high at the end of 150 us with the rail held 2 or 4 mV above the static rising trip | at least 1.6 | 1.6209 | V | fast_hot above=2m dwell=150u ramp=10u temp=-40 | 1.6209 | 1.6374 | met |
| Hold release and assertion above the lowest supply at which csn decides correctly, the smaller of the falling and rising sweeps | at least 100 | 184.64 | mV | sf_cold temp=105 | 184.64 | 310.48 | met |
| Hold release and assertion above the lowest valid supply, in every mismatch sample | at least 100 | 125.08 | mV | sf_cold temp=105 sample 23 | 125.08 | 540.1 | met |
| Hold block alone asserted within 1.5 us of the rail passing V_hold, on 0.1 to 3 us falls to 0.1 and 0.4 V below it | at most 1.5 | 1.2529 | us | fs_hot depth=0.4 edge=3u temp=-40 | 0 | 1.2529 | met |
| RESET_N stays below 0.2 V after a 100 ns step from 1.8 V to 1.5 V | at least 50 | 58.92 | us | slow_cold temp=-40 | 58.92 | 59.266 | met |
| Reset after a 100 ns step from 1.8 V to 0.8 to 1.45 V | at most 2 | 1.0176 | us | fs_hot low=1.0 temp=-40 | 0.08918 | 1.0176 | met |
| RESET_N stays below 0.2 V after a 100 ns step from 1.8 V to 0.8 to 1.45 V | at least 50 | 58.982 | us | fs_hot low=1.0 temp=-40 | 58.982 | 59.911 | met |
| Reset within 2 us of the rail passing 1.54 V on 1 and 3 us falls to 0.8, 1.0 and 1.2 V | at most 2 | 1.4384 | us | slow_cold edge=1u low=0.8 temp=-40 | 0.46937 | 1.4384 | met |
| RESET_N stays below 0.2 V after 1 and 3 us falls to 0.8, 1.0 and 1.2 V | at least 50 | 57.862 | us | slow_cold edge=3u low=1.2 temp=-40 | 57.862 | 59.095 | met |
| RESET_N rises exactly once after a dip to 0.8, 1.0 or 1.2 V for 0.3, 2 or 10 us | at least 1, at most 1 | 1 |  | tt dwell=0.3u low=0.8 temp=-40 | 1 | 1 | met |
| RESET_N falls exactly once from the start of a dip to 0.8, 1.0 or 1.2 V for 0.3, 2 or 10 us | at least 1, at most 1 | 1 |  | tt dwell=0.3u low=0.8 temp=-40 | 1 | 1 | met |
| RESET_N high at the end of a run after a dip and a return to the corner supply | at least 1.6 | 1.71 | V | slow_cold dwell=0.3u low=1.0 temp=105 | 1.71 | 1.98 | met |
| Lowest supply at a release after a dip | at least 1.56 | 1.7099 | V | slow_cold dwell=10u low=1.2 temp=105 | 1.7099 | 1.98 | met |
| No release after a dip that returns to 1.55 V or 1.615 V, below the rising trip | at most 0 | 0 |  | tt back=1.55 dwell=0.3u low=0.8 temp=-40 | 0 | 0 | met |
| RESET_N falls exactly once on a dip that returns to 1.55 V or 1.615 V | at least 1, at most 1 | 1 |  | tt back=1.55 dwell=0.3u low=0.8 temp=-40 | 1 | 1 | met |
| RESET_N low at the end of a run after a dip that returns to 1.55 V or 1.615 V | at most 0.2 | 3.8481e-06 | V | slow_cold back=1.615 dwell=0.3u low=1.0 temp=105 | -3.2855e-06 | 3.8481e-06 | met |
| Lowest supply at a release, on a 20 us power-up with a 100 ns fall to 1.5 V held 0.5 to 3 us, 1 to 6 us after the rail passes 1.70 V | at least 1.56 | 1.7099 | V | slow_cold after=1u dwell=0.5u temp=105 | 1.7099 | 1.9799 | met |
| RESET_N high at the end of a power-up with a dip during the release time | at least 1.6 | 1.71 | V | slow_cold after=3u dwell=0.5u temp=105 | 1.71 | 1.98 | met |
| RESET_N rises exactly once, within 15 us of the rail first passing 1.70 V, and never falls, on a 20 us power-up to a rail of 1.71 V to 1.71 V + pp with pp of ripple at 0.3 to 3 MHz | at most 15 | 7.4418 | us | slow_cold freq=3meg pp=0.2 temp=-40 | 1.8292 | 7.4418 | met |
| RESET_N rises exactly once, within 15 us of the rail first passing 1.70 V, and never falls, with 100 mV of 1 MHz ripple, in every mismatch sample | at most 15 | 7.3098 | us | slow_cold freq=1meg pp=0.1 sample 27 | 6.077 | 7.3098 | met |
| Release time after a step from 1.5 V to the corner supply, sigma over mean of the mismatch samples | at most 0.05 | 0.037065 |  | fs_hot, sigma/mean of 30 samples | 0.010088 | 0.037065 | met |
| Quiescent current at the corner supply, every corner and temperature | at most 12 | 11.224 | uA | fs_hot temp=105 | 6.6176 | 11.224 | met |
| Falling trip of a mismatch sample after its own 27 C trim, worst error from 1.60 V over -40 to 105 C | at most 20 | 10.051 | mV | fs_hot sample 10 | 2.7105 | 10.051 | met |
| Emitter ratio implied by the PTAT slope of the core's PNPs at the balance of the branches, -40 to 105 C | at least 11.9, at most 12.95 | 12.474 |  | fast_hot | 12.419 | 12.474 | met |

Each block's own configuration, in the same run, passes DRC (KLayout and Magic), LVS (netgen) and
its row on the monitor with that block extracted and the others from their schematics, at three
corners and -40, 27 and 105 C, and ends SIGNOFF PASS. The core's configuration also caught its planted
layout fault.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Falling trip, untrimmed, on the monitor with its drawn and extracted core | at least 1.54, at most 1.66 | 1.5922 | V | fast_hot temp=-40 | 1.5922 | 1.6036 | met |
| Falling trip, untrimmed, on the monitor with its drawn and extracted divider | at least 1.54, at most 1.66 | 1.5923 | V | fast_hot temp=-40 | 1.5923 | 1.6036 | met |
| Response to a supply step through the trip, on the monitor with its drawn and extracted bias | at most 2 | 0.7946 | us | slow_cold temp=-40 | 0.5048 | 0.7946 | met |
| Response to a supply step through the trip, on the monitor with its drawn and extracted second stage | at most 2 | 0.89497 | us | slow_cold temp=-40 | 0.57708 | 0.89497 | met |
| Hold release and assertion above the lowest valid supply, on the monitor with its drawn and extracted hold | at least 100 | 190.13 | mV | fast_hot temp=27 | 190.13 | 318.59 | met |
| Reset after a 100 ns step from 1.8 V to 1.5 V, on the monitor with its drawn and extracted output | at most 2 | 0.83763 | us | slow_cold temp=-40 | 0.53158 | 0.83763 | met |

Drawing the blocks moved these figures most. The schematic column is the clean-clone run of commit
ad3b369, with the core extracted and the other blocks as schematics with estimated wire loads, and
the extracted column the run above.

| Row | Schematic (ad3b369) | Extracted (5d44cc3) | Unit |
|---|---|---|---|
| trip_fall, five corners, -40 to 105 C | 1.5922 to 1.6035 | 1.5920 to 1.6034 | V |
| trip_fall_mismatch, mean +/- 3 sigma | 1.5684 to 1.6323 | 1.5653 to 1.6317 | V |
| response, 100 ns step to 1.5 V | 0.606 to 0.954 | 0.704 to 1.081 | us |
| hold_margin, worst | 185.4 | 184.7 | mV |
| ripple_release, release from 1.70 V | 1.57 to 7.02 | 1.86 to 7.41 | us |
| quiescent, tt, 1.8 V | 8.214 | 8.215 | uA |

The response is slower by the extracted capacitance of the blocks together. The hold block alone
now asserts in up to 1.25 us (0.61 us before), because the wiring of its detect node couples it to
the falling rail and to its own buffer, and the release comes about a tenth later, with the wiring
of the output block (doc/failures.rst and doc/recorded_runs.rst give the runs and the other moves).

## Using it

You need ngspice 45, OpenVAF (for the Verilog-A model), the sky130A PDK under `$PDK_ROOT`, Python 3
with numpy, scipy, pytest and the klayout package (matplotlib for the plots), Magic and netgen (for
every block's DRC, LVS and extraction), and the `signoff` tool,
which runs every bench over the corners and mismatch samples and judges each figure against the locked
limits. Only a run whose last line is `SIGNOFF PASS` is signed off. While items that the sign-off
judges stand in `signoff/pending`, a clean run ends `SIGNOFF OPEN`. Items of the project's own, such
as the release race of the Release section, are printed by `make test` and judged by no row.

Simulate the whole monitor at the typical corner (power-up, brown-outs, recovery and power-down):

    make typical

Run the tests (pytest, then the model and the layout of every block, then `signoff run` on every configuration
in `signoff/`, then the open items):

    make test

`.ci/run` took 23 min 48 s on 8 cores and 176.5 CPU-minutes (user plus sys) in the run above, most of it
in the mismatch samples of the trip, power-on and valid benches. CI may take 150 CPU-minutes, a budget
set on a machine on which the whole `.ci/run` of commit 875eb23 took 147.8; on the machine of the run
above, `make signoff` alone of that commit took 173.1. The rows of 2, 5 and 10 ms ramps and of the held
rail add 6.9 CPU-minutes by their runs' own times, about 155 on the machine of the budget, which stands
in `signoff/pending`. `make sim BENCH=step CORNER=slow_cold` runs one bench at one corner. Longer or
narrower runs are kept outside the tests, and their last results are in doc/recorded_runs.rst:
`make rate-check` repeats the trip bench at half the crossing rate, `make race-edge` sweeps the arrival of a
dip across the end of the release time in 2 ns steps, `make race-falls` runs dips during the release
time on 0.3, 1 and 3 us falls, `make idle` runs a dip that comes 1 ms after power-up against one after
60 us, `make detector-level` compares the drop detector's level with the comparator's rising threshold
in mismatch samples, `make step-worst` runs the step bench on a part trimmed to a 1.54 V trip at
slow_cold, and `make crossings` runs the benches at the crossings of process, supply, temperature and
passives that lie beyond the locked corners (benches/crossings.toml). `make ramp-rate` and `make yield`
run the model over supply ramp rates and over a thousand drawn parts, `make dvbe` measures the PTAT
slope of the core's own PNPs, and `make plots` redraws the datasheet's plots from a run. `.ci/run`
installs the packages and runs `make test`.

## Model

model/boora.va is a Verilog-A model of the whole monitor, compiled by OpenVAF. It has no events: the
falling trip is a cubic in temperature about 27 C plus the trim step times the code, the hysteresis
is added by a continuous latch (the lagged supply margin sets a "low" level, and "low" adds the
hysteresis to the trip), the response is a first-order lag of the margin followed by a delay of four
equal lags, slower to release than to assert, and RESET_N is held low below the hold threshold. The
model bench (`python3 -m boora.model`) fits its parameters at each corner from runs of the leaf
blocks, never from the whole monitor: the comparator's crossing at the core input and its input
current over temperature, the divider's trip under that current for every code and with the
hysteresis segment in, the hold's release on a 1 mV/us ramp, and the assertion and release delays of
the decision and output path after supply steps. It then runs the trip bench's supply sweep on the
model and on the transistors at -40, 0, 27, 65 and 105 C and prints the largest difference of the
falling trips as `model.trip_error_mv`.

## Layout of the project

| Folder | Content |
|---|---|
| ip/ | One SPICE subcircuit a block, and the top level ip/boora.spice |
| benches/ | ngspice testbenches (trip, por, step, recovery, dip, race, valid, hold, iq, function, level), the common testbench parts, the crossing corners and the configuration of the detector's level in mismatch |
| boora/ | The trim search (trim and trim_part benches), the model fit (model bench), the dVBE measurement (dvbe bench), the model's long records and the fine sweep of dips at the end of the release time |
| model/ | The Verilog-A model, compiled by `make model` into build/model/boora.osdi |
| layout/ | The klayout.db script of each block, their shared drawing steps (draw.py) and the script of their picture |
| signoff/ | The sign-off configurations of the monitor and of each drawn block, the locked limits and the list of open items |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | The datasheet and its plots with their script, the design review, the design failures and the recorded runs |
