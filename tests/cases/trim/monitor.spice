* Behavioural monitor for the trim search tests
.subckt boora VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 RESET_N

* pin code, two's complement
Bcode code VSS V = -8*(v(TRIM3,VSS) > 0.5*v(VDD,VSS) ? 1 : 0) + 4*(v(TRIM2,VSS) > 0.5*v(VDD,VSS) ? 1 : 0)
+ + 2*(v(TRIM1,VSS) > 0.5*v(VDD,VSS) ? 1 : 0) + (v(TRIM0,VSS) > 0.5*v(VDD,VSS) ? 1 : 0)

* rising trip with a bow and a code-dependent tilt over temperature
Brise rise VSS V = 1.652056 + 8m*v(code) - 1u*(temper - 27)*(temper - 27) + 10u*v(code)*(temper - 27)

* Hysteresis of 30 mV by positive feedback from RESET_N. The upper branch folds 28.556 mV below the
* rising trip, and that fold is the falling trip the search must find. The feedback passes a 1 us RC,
* because a loop with no delay stops the transient at the fold.
Breset RESET_N VSS V = v(VDD,VSS)*0.5*(1 + tanh((v(VDD,VSS) - v(rise) + 30m*v(feedback,VSS)/max(v(VDD,VSS), 0.1))/0.5m))
Rfeedback RESET_N feedback 1k
Cfeedback feedback VSS 1n
.ends boora
