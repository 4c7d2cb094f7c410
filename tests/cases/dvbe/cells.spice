* Stand-in core and bias for the dVBE tests
* Ideal diodes carry the pair, so dVBE at the balance is exactly kT/q ln 12.

.model dpair d is=7e-18 n=1 xti=3 eg=1.11

.subckt boora_core VDD VSS vdiv nbias o1 a b
r1a vdiv a 377k
r1b vdiv b 377k
r2 b e12 65.6k
d1 a VSS dpair
d12 e12 VSS dpair area=12
ro1 o1 VSS 10meg
.ends boora_core

.subckt boora_bias VDD VSS nbias
rb VDD nbias 2.6meg
db nbias VSS dpair
.ends boora_bias
