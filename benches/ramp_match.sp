ramp match testbench: differential ramp from power-up, amplitude per period
* ==============================================================================
* ramp_match.sp   differential ramp amplitude of each period
* ==============================================================================

.param trise  = 50n

* ------------------------------------------------------------------------------
* Supplies from 0 V through the package, bias cell
* ------------------------------------------------------------------------------

Vbat  bat  0 pwl(0 0 {trise} {vdd})
Rbat  bat  avdd_l 0.2
Lbat  avdd_l avdd 1n
Cavdd avdd 0 200p
Vlog  log  0 pwl(0 0 {trise} {vdig})
Rlog  log  vdig_l 0.2
Llog  vdig_l vdig 1n
Cvdig vdig 0 200p

* The comparator load runs from its own rail, so i(vbat) is the ramp's alone.
Vaux  aux  0 pwl(0 0 {trise} {vdd})
* signoff/ramp.toml does not list the bias cell, so the deck brings its netlist;
* where the configuration lists it, signoff drops this copy.
.include $ROOT/build/xschem/bias.spice
Iibias aux ibias 10u
xbias avdd 0 ibias ibp aux ibp_comp bias

* ------------------------------------------------------------------------------
* Sequencer outputs: generated PWL through 500 ohm into kit buffers at vdig
* ------------------------------------------------------------------------------

* The stimulus holds the bridge lines, run, the DAC lines with their 500 ohm
* and buf_1 cells, and tstop. Run rises a quarter period into the first cycle
* after 1 us, and ramp_match_post.py judges the cycles from 1.2 us after run
* (the reason stands in ramp_match_stim.py), at least six of every period.
.include $ROOT/benches/ramp_match_stim.inc
.csparam tstop = {tstop}

Rupa   upa_a  upa_i  500
Rupb   upb_a  upb_i  500
Rrun   run_a  run_i  500
Xbupa  upa    upa_i  vdig 0 sg13g2_buf_2
Xbupb  upb    upb_i  vdig 0 sg13g2_buf_2
Xbrun  run_lv run_i  vdig 0 sg13g2_buf_1

xls_run avdd vdig 0 run_lv run lvlshift
xw_run  run 0 cparasitic c=60f

* ------------------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------------------

.include $ROOT/spice/ramp_dac.spice
.include $ROOT/spice/ramp_diff.spice

Xdut avdd vdig 0 ibp run upa upb
+ unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1 unit0 lsb3 lsb2 lsb1 lsb0 ramp_p ramp_n ramp_diff

xw_rp ramp_p 0 cparasitic c=30f
xw_rn ramp_n 0 cparasitic c=30f

* ------------------------------------------------------------------------------
* Comparator load on the ramp
* ------------------------------------------------------------------------------

* The devices of pwmcomp_diff that reach ramp_p and ramp_n, at its sizes and
* bias: the ramp pair behind its gate switches (chop low, switches of the A
* gate on ramp_p and of the B gate on ramp_n closed, the crossed ones open),
* the vc pair sharing its loads at vc = vrefc, and both precharge followers.
.subckt ramp_load avdd vss ibp vrefc ramp_p ramp_n
XMB    ibp ibp avdd avdd sg13_hv_pmos w=4u l=1u ng=1 m=1
XMNB   nb ibp avdd avdd sg13_hv_pmos w=4u l=1u ng=1 m=1
XMND   nb nb vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMT1   t1 nb vss vss sg13_hv_nmos w=2u l=1u ng=1 m=6
XMT2   t2 nb vss vss sg13_hv_nmos w=2u l=1u ng=1 m=6
XMTP   tp nb vss vss sg13_hv_nmos w=2u l=1u ng=1 m=2
XMTN   tn nb vss vss sg13_hv_nmos w=2u l=1u ng=1 m=2

* first stage
XM1A   x vrefc t1 vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM1B   y vrefc t1 vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM2A   y g2a t2 vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM2B   x g2b t2 vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XRX    avdd x vss rppd w=0.5u l=50u m=1 b=0
XRY    avdd y vss rppd w=0.5u l=50u m=1 b=0

* gate switches
XMSAPN g2a avdd ramp_p vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMSAPP g2a vss ramp_p avdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XMSBNN g2b avdd ramp_n vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMSBNP g2b vss ramp_n avdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XMSANN g2a vss ramp_n vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMSANP g2a avdd ramp_n avdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XMSBPN g2b vss ramp_p vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMSBPP g2b avdd ramp_p avdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1

* precharge followers
XMBP1  ap ramp_p tp vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMBP2  bufp bufp tp vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMBP3  ap ap avdd avdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XMBP4  bufp ap avdd avdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XCBP   bufp vss cap_cmim w=5.8u l=5.8u m=1
XMBN1  an ramp_n tn vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMBN2  bufn bufn tn vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMBN3  an an avdd avdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XMBN4  bufn an avdd avdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XCBN   bufn vss cap_cmim w=5.8u l=5.8u m=1

* its own wire estimates on these nodes
XC1    x vss cparasitic C=5f
XC2    y vss cparasitic C=5f
XC4    g2a vss cparasitic C=2f
XC5    g2b vss cparasitic C=2f
XC6    bufp vss cparasitic C=4f
XC7    bufn vss cparasitic C=4f
XC8    ramp_p vss cparasitic C=5f
XC9    ramp_n vss cparasitic C=5f
XC17   nb vss cparasitic C=10f
.ends ramp_load

Vrefc  vrefc_a 0 pwl(0 0 {trise} {vdd/2})
Rrefc  vrefc_a vrefc 10k
Xload  aux 0 ibp_comp vrefc ramp_p ramp_n ramp_load

* ------------------------------------------------------------------------------
* Run and waveforms
* ------------------------------------------------------------------------------

.control
save v(ramp_p) v(ramp_n) v(upa) v(run) i(vbat)
* Steps of at most 0.25 ns, as in the whole-circuit decks: PSP103 is
* evaluated at the last iterate after a rejected step, so a longer step that
* lands on an edge can end in a NaN. At tt a 0.1 ns limit read every swing
* within 0.15 mV of this one.
tran 1n $&tstop 0 0.25n uic
rusage trantime tranpoints
wrdata ramp_match.txt v(ramp_p) v(ramp_n) v(upa) v(run) i(vbat)
.endc
.end
