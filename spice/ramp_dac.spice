* ============================================================================
* ramp_dac.spice   10-bit steered DAC of the differential ramp
* ============================================================================

* Every code of the table 12240/N (816, 765, 720, 680) holds 672 LSB, so 42
* of the 51 units never switch and are drawn as the fixed base. The nine
* steered units take the thermometer part of code - 672 and the binary cells
* its low four bits.

.subckt ramp_dac vbn vdig vss unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0
+ lsb3 lsb2 lsb1 lsb0 idac idump

xbase vbn idac idump vdig vss                         ramp_sbase
xu0   vbn unit0 idac idump vdig vss                   ramp_sunit
xu1   vbn unit1 idac idump vdig vss                   ramp_sunit
xu2   vbn unit2 idac idump vdig vss                   ramp_sunit
xu3   vbn unit3 idac idump vdig vss                   ramp_sunit
xu4   vbn unit4 idac idump vdig vss                   ramp_sunit
xu5   vbn unit5 idac idump vdig vss                   ramp_sunit
xu6   vbn unit6 idac idump vdig vss                   ramp_sunit
xu7   vbn unit7 idac idump vdig vss                   ramp_sunit
xu8   vbn unit8 idac idump vdig vss                   ramp_sunit
xbin  vbn lsb3 lsb2 lsb1 lsb0 idac idump vdig vss     ramp_sbinary

.ends ramp_dac
