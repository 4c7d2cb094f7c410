BOORA datasheet
===============

BOORA is a brown-out and power-on reset monitor for a 1.8 V core rail on SKY130. It holds RESET_N
low while the rail is below a falling trip of 1.60 V and releases it about 33 mV higher, exactly once,
after every power-up and every dip. The trip is set by a bandgap comparator that senses the divided
rail directly: two res_high_po branches feed grounded-base pnp_05v5 transistors in a 1:12 ratio,
so the branch nodes cross where the divided rail equals VBE plus the resistor-scaled dVBE. An
nfet_01v8_lvt pair resolves the crossing, a 4-bit trim moves the trip in 8 mV steps, and a segment of
the divider that is switched in while the rail reads low sets the hysteresis. A MOS-threshold hold
keeps RESET_N low from 0.8 V until the comparator is valid, and an RC deglitch with a release timer
and a Schmitt trigger drives the output.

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

@@CHARACTERISTICS@@
