* BOORA top level

.subckt boora VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 RESET_N
xdivider VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 uv vdiv boora_divider
xcore VDD VSS vdiv nbias o1 a b boora_core
xbias VDD VSS nbias boora_bias
xstage2 VDD VSS o1 nbias hold released ok uv boora_stage2
xhold VDD VSS hold boora_hold
xoutput VDD VSS ok hold released a b RESET_N boora_output
.ends boora
