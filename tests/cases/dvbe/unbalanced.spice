* Stand-in core whose branches never balance
* Without R2, b stays kT/q ln 12 below a at every current.

.model dpair d is=7e-18 n=1 xti=3 eg=1.11

.subckt boora_core VDD VSS vdiv nbias o1 a b
r1a vdiv a 377k
r1b vdiv b 377k
r2 b e12 1m
d1 a VSS dpair
d12 e12 VSS dpair area=12
ro1 o1 VSS 10meg
.ends boora_core

.subckt boora_bias VDD VSS nbias
rb VDD nbias 2.6meg
db nbias VSS dpair
.ends boora_bias
