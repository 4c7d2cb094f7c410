# BOORA

BOORA is a brown-out and power-on reset monitor for the 1.8 V core rail of an optical-link transceiver,
built on SKY130. It holds RESET_N low while the rail is below a falling trip of 1.60 V and releases it
about 30 mV higher. The trip is set by a bandgap comparator that senses the divided rail directly: two
res_high_po branches feed grounded-base pnp_05v5 transistors in a 1:12 ratio, and an nfet_01v8_lvt pair
resolves the difference of the branch nodes. There is no separate reference that must start first. A
MOS-threshold hold keeps RESET_N low from 0.8 V until the comparator is valid, and an RC deglitch with a
Schmitt trigger drives the output.

```
             TRIM[3:0]
                 |
 VDD --+---------v--+ vdiv +--------------+ a, b +-----------+ o1 +---------+ ok +---------------+
       |  divider   |----->| branch R and |----->| LVT pair, |--->| stage 2 |--->| RC deglitch,  |--> RESET_N
       | trim, hyst |      | 1:12 PNP     |      | LVT mirror|    | PMOS CS |    | Schmitt, drive|
       +-----^------+      +--------------+      +-----^-----+    +----^----+    +-------^-------+
             | uv (rail below the trip)             tail |          load |              | holdn
             +--------------------------------------------------------------+   +------+------+
                                                  +----+---------------+----+   | MOS-Vth hold|
                                                  | bias                    |   +-------------+
                                                  +-------------------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | Monitored 1.8 V rail, which also powers the monitor (0 to 1.98 V) |
| VSS | ground | Substrate and ground |
| TRIM3 to TRIM0 | input | Two's-complement trip trim, 8 mV a step, 0000 untrimmed; CMOS levels of VDD, held static |
| RESET_N | output | Active-low reset, push-pull from VDD, valid from VDD = 0.8 V |

TRIM moves the falling trip by 8 mV a code, from -64 mV (1000) to +56 mV (0111). TRIM must come from
fuses or a register that RESET_N does not clear, because a code that changes at the release can pull
the trip above the rail and start a reset loop.

## Results

RESULTS_TABLE

## Using it

You need ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and the
`signoff` tool, which runs every bench over the corners and mismatch samples and judges each figure
against the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand
in `signoff/pending`, a clean run ends `SIGNOFF OPEN`.

Simulate the whole monitor at the typical corner (power-up, brown-outs, recovery and power-down):

    make typical

Run the tests (pytest, then `signoff run` on every configuration in `signoff/`, then the open items):

    make test

`make sim BENCH=step CORNER=slow_cold` runs one bench at one corner. `make rate-check` repeats the
trip bench at half the crossing rate, and `make step-worst` runs the step bench on a part trimmed to a
1.54 V trip at slow_cold. `.ci/run` installs the packages and runs `make test`.

## Layout of the project

| Folder | Content |
|---|---|
| ip/ | One SPICE subcircuit a block, and the top level ip/boora.spice |
| benches/ | ngspice testbenches (trip, por, step, dip, iq, function) and the common testbench parts |
| boora/ | The trim search, run by signoff as the trim bench |
| signoff/ | The sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | The design review and the design failures |
