# Jaspur

Jaspur is a spur-free synchronous buck converter IP, controller and power stage, in IHP SG13G2. It supplies an
on-chip RF power amplifier with 1.5 V at up to 150 mA from a 2.7 to 3.6 V battery rail, from -40 to 125 °C. The
switching period hops once per cycle among 15, 16, 17 and 18 periods of a 256 MHz clock (17.07, 16.00, 15.06
and 14.22 MHz), and the pulse of each cycle is placed at random either in the middle of the cycle (A) or split
across its edges (B). Both positions carry the same duty and volt-second centroid, so the chop spreads the
switching fundamental without moving the output.

The converter is a voltage-mode loop with centre-aligned PWM and VIN feed-forward. The ramp is a differential
triangle, r = ramp_p − ramp_n, made by a switch bridge that commutates a segmented current-steering DAC across a
floating capacitor, so its second half is its first with the two nodes exchanged. The DAC code 12240/N follows
each hop, so the amplitude is the same at every period, and the DAC reference is a continuous-time current
proportional to avdd, so the amplitude follows the battery and the loop gain stays constant. A centring loop holds
the mean of r at zero. The comparator compares vc with a fixed reference on one input pair and ramp_p with
ramp_n on the other, whose gates the chop swaps after precharging them. The driver keeps the high-side conduction
equal to the pwm pulse and adds a low-side notch of one dead-time pair to every cycle that starts fewer than two
pulses, so every cycle holds the same diode time whatever its chop history.

## 1. Block diagram

```
 clk 256 MHz ──► sequencer (SV, 1.2 V) ──unit, lsb, upa, upb──────► ramp ──ramp_p, ramp_n───────────┐
 hop_sel, chop_en, en ─┘   └── pre, chop, notch, run ──► level shifters ─pre, chop─► pwmcomp_diff ◄─┘
                                            └──notch──► driver ◄── pwm ───────────────────┘ ▲ vc
 vref (soft start) ──► erramp + comp3 (type III) ───────────────────────────────────────────┘
        fb ◄──────────────────────────────────────────── vout     driver (dead time, notch)
                                                           │                  │ gp, gn
 battery ── pvdd, avdd                  C 470 nF ◄── L 470 nH ◄── sw ◄── powerstage
```

The inductor, capacitor, load, reference, bias current and clock belong to the testbench. A start from 0 V on
the soft start needs a discharged output. A start into a charged output pulls it below ground, unless the
reference is held at the output's level.

| Cell | Source | Contents |
|---|---|---|
| bias | xschem/bias.sch | mirrors of the 10 µA bench current |
| ramp_diff | spice/ramp_diff.spice, spice/ramp_dac.spice | differential ramp over the leaf cells below, with its wire loads and the two bridge level shifters |
| ramp_ref | xschem/ramp_ref.sch | continuous-time DAC reference from filtered avdd |
| ramp_sbase | xschem/ramp_sbase.sch | the 42 DAC units that every code holds (672 LSB) |
| ramp_sunit | xschem/ramp_sunit.sch | steered DAC unit of 16 LSB, instanced nine times |
| ramp_sbinary | xschem/ramp_sbinary.sch | steered DAC cells of 8, 4, 2 and 1 LSB |
| ramp_bridge | xschem/ramp_bridge.sch | switch bridge across two anti-parallel cap_cmim halves, cascode of the DAC node, bleed |
| ramp_cm | xschem/ramp_cm.sch | stiff common-mode node at 0.378 avdd and the cascode bias |
| ramp_centre | xschem/ramp_centre.sch | centring loop: input and output choppers, sense pair, integrator, correction pair |
| erramp | xschem/erramp.sch | two-stage Miller amplifier with PMOS input |
| comp3 | xschem/comp3.sch | type-III network in rppd and cap_cmim |
| pwmref | xschem/pwmref.sch | comparator reference at half avdd, rppd divider and cap_cmim |
| pwmcomp_diff | xschem/pwmcomp_diff.sch | comparator with a vc pair and a ramp pair, precharged chop swap, output held through each chop edge |
| lvlshift | xschem/lvlshift.sch | 1.2 V to avdd level shifter (pre, chop, notch, run, and the bridge lines inside the ramp) |
| driver | xschem/driver.sch | high side delayed by d on both edges, low side off until td after it, notch of d + td, tapered buffers |
| powerstage | xschem/powerstage.sch | sg13_hv high-side PMOS and low-side NMOS |
| jaspur_analog | spice/jaspur_analog.spice | the analog top, with wire loads between blocks |
| sequencer | rtl/sequencer.sv | LFSR hop and chop, period counter, the bridge's two flip-flops, 10-bit DAC code and its segment lines, pre, notch, run 32 cycles after en with a quarter-cycle first descent |

The differential core is not drawn yet: signoff/ramp.toml judges ramp_diff and fails on its missing layout
(pending ramp_drawn). The single-ended ramp that the analog top used before (spice/ramp.spice over ramp_ref,
ramp_unit, ramp_binary, ramp_steer and ramp_vcen) and its layout script are no part of the product or of CI.

## 2. Results

The table below gives each locked row and the project's own balance rows with their limits and the figures of a
`signoff run` of signoff/jaspur.toml on commit e345a87 with the KLU solver (design notes, section 9.5), which
stopped two runs at tt 3.6 V and led jaspur.toml back to the sparse solver. The whole-circuit and balance rows come
from the schematic netlists and the spur rows from the model, which takes the balance deck's figures at each
corner. doc/datasheet.md, generated by scripts/datasheet.py, holds the full table of the CI run of commit 000281e
(sparse solver), whose figures agree with those below within 0.2 dB on the spur row and a few hundredths of a
percent elsewhere.

| Row | Limit | Figure | Source | State |
|---|---|---|---|---|
| regulation_tt | ≤ 3 % | 0.41 % at tt 3.3 V | converter bench, schematic | met |
| regulation | ≤ 3 % | 0.18 % (ff_hot 2.7 V) to 0.91 % (ss_cold 3.6 V); the run at tt 3.6 V stops (design notes, sections 9.6 and 9.7) | converter bench, schematic | pending |
| ripple | ≤ 10 mV | 5.4 to 9.1 mV over a 3 µs window; over an 8 µs window the ripple misses 10 mV at tt 3.6 V, ff_hot 3.6 V and ss 125 °C 2.7 V (pending ripple_window); the same run stops | converter bench, schematic | pending |
| load_step | ≤ 60 mV | 18.1 to 31.6 mV; the same run stops | converter bench, schematic | pending |
| startup_peak | ≤ 1.6 V | 1.489 to 1.497 V; the run at tt 3.6 V stops | startup bench, schematic | pending |
| phase_margin | ≥ 45° | 57.06 to 65.00° at all 12 points | loop bench, schematic | met |
| ramp_match | ≤ 5 % | 0.041 to 0.254 % | ramp bench, schematic | schematic only; the row asks for the extracted layout (pending ramp_drawn) |
| ramp_match_mismatch | ≤ 5 % | 0.096 to 0.166 %, 20 fixed-seed samples | ramp bench, schematic | schematic only; the row asks for the extracted layout (pending ramp_drawn) |
| efficiency | ≥ 75 % | 83.1 % | power bench, schematic | met |
| controller_current | ≤ 1.2 mA | 0.688 mA (avdd and the sequencer's buffers); 1.021 mA with the routed logic's 0.333 mA | power bench, schematic; flow bench | met |
| spur_suppression | ≥ 20 dB | 20.78 (ff_hot 3.6 V) to 22.09 dB, but the model takes the balance deck's open-loop A − B; in closed loop the converter bench reads −1.7 to −2.0 % | model bench with the balance deck's ramp amplitudes and A − B per N at the corner | missed, pending (spur_closed_loop) |
| model_agreement | ≤ 15 % | not measured: the model bench has no transistor run at 150 mA | model bench | pending |
| ab_balance (own row) | ≤ 0.05 % | −0.14 to −0.21 % | balance deck in the model bench, schematic | missed, pending |
| ab_balance_n (own row) | ≤ 0.1 % | −0.29 to −0.44 % (worst N) | balance deck in the model bench, schematic | missed, pending |
| sequencer_bench, sequencer_reset | 0 | 0 failures, 0 unknown outputs | sequencer bench, Icarus | met |
| flow_violations, setup and hold slack | 0, ≥ 0 ns | 0, 0.399 ns, 0.044 ns | flow bench, stock OpenROAD flow | met |
| ramp layout DRC, LVS | 0 errors, match | no layout of ramp_diff | signoff/ramp.toml | not met for the shipped ramp, which is not drawn (pending ramp_drawn) |

Over a 3 µs window at 150 mA the ripple is within its limit at every point that ran; over an 8 µs window it
misses 10 mV at tt 3.6 V, ff_hot 3.6 V and ss 125 °C 2.7 V, a reading from a run outside the project's benches that no project run has
repeated yet. Every whole-circuit run that stops on the new top
stops in timestep too small; with gear and a 0.25 ns step limit these are the converter and start-up runs at
tt 3.6 V, and the trapezoidal rule with a 0.2 ns step limit moved the stops to other points (design notes,
sections 9.6 and 9.7). The cause is not found. The balance deck still reads A and B pulses 0.14 to 0.21 % of the period apart for the same vc, three to four times
the 0.05 % allowed. The ramp's centring loop has not settled when the chop starts, and the comparator's chop
swap moves more charge joined to the ramp than on its own bench (design notes, sections 8.6, 9.4 and 9.5). The
stretch rows are printed by the model bench and gate nothing: the noise-floor rise from 1 to 10 kHz reads 1.6
to 2.3 dB against 3 dB, and the spur suppression stays below its 25 dB stretch. The figure below shows the
converter bench at tt 3.3 V on commit e345a87 (signoff sim, schematic, KLU): the soft start from 2.2 µs, the
chop from about 6.3 µs and the step to 150 mA at 12 µs.

![Converter at tt, schematic](doc/converter_tt.png)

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

Longer runs are make targets outside CI, each writing its log under build/:

| Command | What it does |
|---|---|
| `make crossed` | the shortest bench of each block at the crossed corners (ss hot, ff cold at 2.7 V, ss with bcs passives, ff with wcs passives), configuration signoff/extra/crossed.toml |
| `make layout` | draws the single-ended ramp core, which the product no longer instances, into build/layout/ramp.gds |
| `make restart` | the whole converter with en dropped and raised again into a charged output, at tt, ss_cold and ff_hot, configuration signoff/extra/restart.toml |
| `make ramp-diff`, `make pwmcomp-diff` | the first cuts of the differential ramp (its DAC at the operating point, then the ramp) and its comparator on their own benches at tt, ss_cold and ff_hot, configurations signoff/extra/ramp_diff.toml and pwmcomp_diff.toml |
| `make balance-diff` | A − B at pwm of the differential ramp and its comparator together, at tt, ss_cold and ff_hot and the 49.8 and 50.2 % clock duty, configuration signoff/extra/balance_diff.toml (about 33 CPU minutes a run) |

`bash .ci/run` is what continuous integration runs: it installs the packages, builds everything, runs `make test`
and then `signoff run` on each configuration in signoff/, and prints signoff/pending.
