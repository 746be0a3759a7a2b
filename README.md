# Jaspur

Jaspur is a spur-free synchronous buck converter IP, controller and power stage, in IHP SG13G2. It supplies an
on-chip RF power amplifier with 1.5 V at up to 150 mA from a 2.7 to 3.6 V battery rail, from -40 to 125 °C. The
switching period hops once per cycle among 15, 16, 17 and 18 periods of a 256 MHz clock (17.07, 16.00, 15.06
and 14.22 MHz), and the pulse of each cycle is placed at random either in the middle of the cycle (A) or split
across its edges (B). Both positions carry the same duty and volt-second centroid, so the chop spreads the
switching fundamental without moving the output.

The converter is a voltage-mode loop with centre-aligned PWM and VIN feed-forward. The ramp is a triangle whose
slope is set by a segmented current-steering DAC whose code follows each hop, so the ramp amplitude stays the
same at every period.

## 1. Block diagram

```
 clk 256 MHz ──► sequencer (SV, 1.2 V) ──code[7:0], up, sc──────► ramp ──ramp, vcen──┐
 hop_sel, chop_en, en ─┘   └── chop, run ──► level shifters ─chop─► pwmcomp ◄────────┘
                                                                      ▲ vc    │ pwm
 vref (soft start) ──► erramp + comp3 (type III) ─────────────────────┘       ▼
        fb ◄──────────────────────────────────────────── vout         driver (dead time)
                                                           │                  │ gp, gn
 battery ── pvdd, avdd                  C 470 nF ◄── L 470 nH ◄── sw ◄── powerstage
```

The inductor, capacitor, load, reference, bias current and clock belong to the testbench.

| Cell | Source | Contents |
|---|---|---|
| bias | xschem/bias.sch | mirrors of the 10 µA bench current |
| ramp | xschem/ramp.sch | 19-cell DAC, switched-capacitor reference from avdd, 2.4 pF ramp capacitor, top restore, vcen samplers |
| erramp | xschem/erramp.sch | two-stage Miller amplifier with PMOS input |
| comp3 | xschem/comp3.sch | type-III network in rppd and cap_cmim |
| pwmcomp | xschem/pwmcomp.sch | continuous-time comparator with the A/B gate swap |
| lvlshift | xschem/lvlshift.sch | 1.2 V to avdd level shifter |
| driver | xschem/driver.sch | non-overlap logic, dead time, tapered buffers |
| powerstage | xschem/powerstage.sch | sg13_hv high-side PMOS and low-side NMOS |
| jaspur_analog | spice/jaspur_analog.spice | the analog top, with wire loads between blocks |
| sequencer | rtl/sequencer.sv | LFSR hop and chop, period counter, ramp turn, DAC code |

## 2. Results

RESULTS_TABLE

## 3. Tools

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with the XSPICE
d_cosim model and Icarus Verilog's libvvp, Icarus Verilog 13, xschem, Yosys and the OpenROAD flow scripts, and the
IHP SG13G2 PDK under `$PDK_ROOT`. Python packages are listed in requirements.txt. Only a `signoff run` whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

## 4. Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | netlists the cells, compiles the sequencer, runs the whole converter at the typical corner, prints its figures and writes build/converter_tt.png (Vout and the switching node) |
| `make test` | runs the project's own tests (measurement scripts, spectrum code, model) and the sequencer bench |

`bash .ci/run` is what continuous integration runs: it installs the packages, builds everything, runs `make test`
and then `signoff run` on each configuration in signoff/, and prints signoff/pending.
