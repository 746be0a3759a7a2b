* ============================================================================
* converter_harness.spice   Battery, sequencer, filter and bias for Jaspur
* ============================================================================

.include spice/jaspur_analog.spice
.include spice/sequencer_io.spice

* The deck that includes this sets the parameters rst_n_at, en_at, hop1, hop0
* and chop_on, drives vref and the load, and sets its own initial state.

* ----------------------------------------------------------------------------
* Battery and logic supply
* ----------------------------------------------------------------------------

* Supplies rise in 2 ns because every deck starts from rest with uic
vbat    bat     0       pwl(0 0 2n {vdd})
rbat    bat     bat_in  20m
vi_pvdd bat_in  pvdd    0
vi_avdd bat_in  avdd_f  0
ravdd   avdd_f  avdd    1
cavdd   avdd    0       2n
cpvdd   pvdd    0       10n
vdigs   dig     0       pwl(0 0 2n {vdig})
vi_vdig dig     vdig    0

* ----------------------------------------------------------------------------
* Bias current
* ----------------------------------------------------------------------------

ibias avdd ibias 10u

* ----------------------------------------------------------------------------
* Sequencer, co-simulated with its 256 MHz clock
* ----------------------------------------------------------------------------

vrst   rst_a   0 pwl(0 0 {rst_n_at} 0 {rst_n_at + 0.2n} {vdig})
ven    en_a    0 pwl(0 0 {en_at} 0 {en_at + 0.2n} {vdig})
vhop1  hop1_a  0 {hop1 * vdig}
vhop0  hop0_a  0 {hop0 * vdig}
vchop  chop_a  0 {chop_on * vdig}

a_in  [rst_a en_a hop1_a hop0_a chop_a] [d_rst d_en d_hop1 d_hop0 d_chopen] in_bridge
.model in_bridge adc_bridge in_low=0.4 in_high=0.8 rise_delay=1p fall_delay=1p

a_seq [d_rst d_en d_hop1 d_hop0 d_chopen]
+     [q_code7 q_code6 q_code5 q_code4 q_code3 q_code2 q_code1 q_code0
+      q_up q_sc2 q_sc1 q_chop q_run] sequencer_model
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

* Flip-flop outputs, 80 ps edges, into the kit output buffers
a_out [q_code7 q_code6 q_code5 q_code4 q_code3 q_code2 q_code1 q_code0
+      q_up q_sc1 q_sc2 q_chop q_run]
+     [f_code7 f_code6 f_code5 f_code4 f_code3 f_code2 f_code1 f_code0
+      f_up f_sc1 f_sc2 f_chop f_run] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdig} t_rise=80p t_fall=80p

xio vdig 0
+   f_code7 f_code6 f_code5 f_code4 f_code3 f_code2 f_code1 f_code0
+   f_up f_sc1 f_sc2 f_chop f_run
+   code7 code6 code5 code4 code3 code2 code1 code0 up sc1 sc2 chop run
+   sequencer_io

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------

xdut pvdd avdd vdig 0 sw vout vref_in ibias
+    code7 code6 code5 code4 code3 code2 code1 code0 up sc1 sc2 chop run
+    jaspur_analog

* ----------------------------------------------------------------------------
* Controller state at rest
* ----------------------------------------------------------------------------

* The decks start from rest with uic. The ramp's reference and hold nodes are
* set near their settled levels, because their filters take several
* microseconds to charge from 0 V and the converter is enabled only once
* the controller has settled.
.ic v(xdut.xramp.vx)=0.72 v(xdut.xramp.vflt)=0.72 v(xdut.xramp.vbn)=0.72 v(xdut.xramp.vcomp)=0.72
.ic v(xdut.xramp.vg)={0.1*vdd} v(xdut.xramp.vtop)={0.53*vdd} v(xdut.xramp.vcref)={0.378*vdd}
.ic v(xdut.xramp.vref)={0.1*vdd} v(xdut.vcen)={0.378*vdd} v(xdut.ramp)={0.53*vdd}
.ic v(xdut.xramp.vgp)={vdd-0.95} v(xdut.xramp.sc_lb)=0 v(xdut.xramp.sc_la)={vdd}

* ----------------------------------------------------------------------------
* Output filter
* ----------------------------------------------------------------------------

* 470 nH with 0.15 ohm DCR and Q = 30 at 16 MHz, 470 nF with 20 mohm ESR
lout  sw    lx    470n
rqout sw    lx    1.417k
rdcr  lx    vout  0.15
resr  vout  vcap  20m
cout  vcap  0     470n
