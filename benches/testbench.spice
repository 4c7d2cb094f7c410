* BOORA testbench around the monitor

* supply through 1 ohm from the bench source at node sup
rsup sup VDD 1

* TRIM from the code, each pin through 1 kohm to the rail or to ground
.param t0 = {trim - 2 * floor(trim / 2)}
.param t1 = {floor(trim / 2) - 2 * floor(trim / 4)}
.param t2 = {floor(trim / 4) - 2 * floor(trim / 8)}
.param t3 = {floor(trim / 8) - 2 * floor(trim / 16)}
rt0u VDD TRIM0 {1k + (1 - t0) * 1T}
rt0d TRIM0 0 {1k + t0 * 1T}
rt1u VDD TRIM1 {1k + (1 - t1) * 1T}
rt1d TRIM1 0 {1k + t1 * 1T}
rt2u VDD TRIM2 {1k + (1 - t2) * 1T}
rt2d TRIM2 0 {1k + t2 * 1T}
rt3u VDD TRIM3 {1k + (1 - t3) * 1T}
rt3d TRIM3 0 {1k + t3 * 1T}

xdut VDD 0 TRIM3 TRIM2 TRIM1 TRIM0 RESET_N boora

* RESET_N load: one buffer input and routing
xload RESET_N 0 0 VDD VDD load_out sky130_fd_sc_hd__buf_4
cload RESET_N 0 0.5p
