crlpf
=====

crlpf is a fourth-order charge-rotating discrete-time IIR low-pass filter on SKY130 at 1.8 V, the baseband channel-select filter of a low-power receiver. A pseudo-differential inverter transconductor integrates the input for one 5 ns phase onto one of six rotating capacitors Cr. Each Cr then shares its charge with the history capacitors CH1 to CH4 in turn, is reset to the common mode in its sixth phase, and integrates again. Every history capacitor therefore shares charge at 200 MS/s with a different Cr, and each stage follows v[n] = a v[n-1] + (1 - a) u[n] with a = CH/(CH + Cr). Four equal stages with CH/Cr = 27.2 put the 3 dB bandwidth at 500 kHz. The principle follows "Analysis and Design of a High-Order Discrete-Time Passive IIR Low-Pass Filter" (Tohidian, Madadi and Staszewski, IEEE Journal of Solid-State Circuits, 2014), Sections III-A to III-E.

```
            +--------------- crlpf_bias (ibias, en, hold) ---------------+
            | vbn vbp            vtail          vcm   vcmref             |
            v                      v             |      |
 inp/inn -->[ crlpf_gm ]--gp/gn-->[ crlpf_rotor x2 ]<->h1..h4<->[ crlpf_history x2 ]--> outp/outn (= h4)
              ^  vcmfb  |sense g, h1 ^ ph0..5, ph0_b..5_b            ^ hold
              |         v            |                               |
            [ crlpf_cmfb ]<-vcmref   [ crlpf_phases ]<--q0..q5, hq-- [ crlpf_logic (SystemVerilog) ]<-- clk, en
                                                                          --> err
```

The CMFB amplifier holds the mean of g and h1 at vcmref. The matrix switches leave charge on every Cr, which sets the histories apart from g by an amount that changes sign across the corners, and sensing h1 as well halves that offset at the outputs.

Every analog block is a hand-written SPICE subcircuit on the kit's devices in `cells/`, and the sequencer is synthesisable SystemVerilog in `rtl/`, run inside ngspice through d_cosim with Icarus. The rotating core, crlpf_rotor, is drawn by `layout/crlpf_rotor.py`, and every whole-filter bench simulates its extraction on both sides. The benches in `benches/` are plain ngspice decks with a Python post each. The step and rejection benches are Python scripts that run two such decks side by side, because the sequencer's d_cosim instance does not survive an ngspice reset. The measurement code they share is in `python/crlpf_measure/`.

The real-number model, `rtl/crlpf_model.sv`, runs the six-capacitor recursion phase by phase in Icarus. Its parameters come from block runs at the same corner: gm and the cubic coefficient from the gm-cell with its bias and CMFB driving two rotating Cr, and the effective Cr and CH1 to CH4 from the extracted rotor and the history block. The Cr in each sharing event is the one that leaves a history capacitor, read from the charge of 24 sharing events, because a Cr keeps only part of the channel charge of the gate that opens it. The model bench gives the 100 kHz HD3, and the step bench runs the same block runs and the model beside the whole-filter step for the bandwidth comparison. The sequencer also goes through the stock OpenROAD flow on sky130hd (`flow/`), and `make -C rtl` synthesizes it into a netlist of the kit's standard cells, which the step bench simulates at tt for the power row.

Pins
----

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, AC coupled inside, driven from a 200 Ohm differential source |
| outp, outn | output | h4 of each side, loaded by the ADC sampling capacitor |
| ibias | input | bias current into the pin, proportional to absolute temperature: 20 uA at 27 C, 15.54 uA at -40 C, 23.86 uA at 85 C |
| clk | input | 200 MHz, CMOS levels |
| en | input | high to run, low for standby. en must stay low until vdd is within its range, because the sequencer has no power-on reset |
| err | output | token lost or doubled, held until en falls |

After en rises, the ring starts on the second clock edge, and the start-up hold lasts 192 clock cycles (960 ns). The filter output is valid once the history capacitors have settled, about 1 us after the hold ends.

Results
-------

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 5294d3b with an empty HOME on 2026-12-21 (the CI run), which ran `signoff run` on both configurations and ended SIGNOFF PASS on each. The whole-filter benches simulate the extracted rotor core on both sides, and every other analog block as its schematic with estimated wire loads, with the sequencer in d_cosim. The start-up bench also ran on six fixed-seed mismatch samples at tt, each stopped after the 2 us reading. The noise figure is an estimate from .noise of the transconductor with its bias and CMFB, plus the kT/C of the reset, the g-side switch opening and the four sharing events computed event by event, because ngspice has no periodic noise analysis. HD3 comes from the model, with its parameters from block runs at the same corner.

| row | limit | tt | other corners | source | status |
|---|---|---|---|---|---|
| step response fit residual (function) | at most 1 % | 0.055 % | 0.053 (ss_cold) to 0.056 % (ff_hot) | extracted core | met |
| 3 dB bandwidth | 450 to 550 kHz | 503.3 kHz | 492.1 (ss_cold) to 514.0 kHz (ff_hot) | extracted core | met |
| in-band gain | 6 to 12 dB | 8.76 dB | 7.65 (ss_hot) to 9.87 dB (ff_cold) | extracted core | met |
| rejection at 6 MHz | at least 50 dB at tt | 55.8 dB | | extracted core | met |
| input noise, 10 to 500 kHz (estimate) | at most 20 nV/rtHz | 12.09 nV/rtHz | 10.69 (ss_cold) to 13.38 nV/rtHz (ff_hot) | extracted core (Cr, CH), schematic gm-cell | met, and the 14 nV/rtHz stretch row too |
| HD3, 100 mVpp at 100 kHz | at most -40 dBc | -76.09 dBc | -80.99 (ff_hot) to -64.26 dBc (ff_cold) | model, on block runs of the schematic gm-cell and the extracted core | met, and the -46 dBc stretch row too |
| supply power, sequencer included | at most 3 mW at tt | 2.910 mW (filter 2.703, sequencer 0.207) | | extracted core, sequencer as standard cells | met |
| CMFB phase margin, from the loop gain | at least 55 degrees | 91.5 degrees (crossover 1.74 MHz) | 87.2 (ff_cold) to 105.1 degrees (ff_hot) | extracted core | met |
| output common mode 2 us after enable | at most 10 mV | 0.01 mV (settled -0.81 mV) | 0.20 (ff_cold) to 4.45 mV (ff_hot) | extracted core | met |
| the same, mismatch at tt | at most 10 mV | | 0.05 to 2.69 mV over six samples | extracted core | met |
| model bandwidth against transistors | at most 4 % | 0.22 % | 0.88 (ff_hot) to 2.11 % (ss_cold) | model against extracted core | met |
| sequencer self-checking bench, bench around the model and reset test | no failure | 0 failures | | Icarus | met |
| flow setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.573 ns setup, 0.122 ns hold | | routed sequencer | met |
| flow violations, routing DRC and antenna | none | 0 | | routed sequencer | met |

The project adds rows for the start-up sequence, the phase drivers and matching. The gate rows compare each transconductor gate, 20 ns after hold falls, with its bias line 900 ns after hold falls. The step bench starts from the settled standby state, the operating point with en low and the sequencer in reset, and applies its step 1.9 us after en rises, so its bandwidth, gain and power are those after a standby exit. At tt it also runs the same step after a cold start, from a supply ramp with every node at 0 V, and compares the two gains. With the 1.5k vcm divider the gain after a cold start reads 0.034 dB above that after a standby exit, against 0.003 dB with the 1.25k divider, and the cause was not run down (design failures, Power margin from a softer vcm divider).

| row | limit | tt | other corners or samples | status |
|---|---|---|---|---|
| gate error when hold falls, cold start | at most 1 mV | 0.07 mV | 0.08 (ss_cold) to 0.13 mV (ss_hot) | met |
| the same, mismatch at tt | at most 1 mV | | 0.004 to 0.26 mV over six samples | met |
| gate error when hold falls, after standby | at most 1 mV | 0.06 mV | 0.09 (ff_cold) to 0.12 mV (ss_hot) | met |
| output common mode 2 us after a standby exit | at most 10 mV | 2.10 mV | 0.12 (ff_cold) to 5.14 mV (ss_cold) | met |
| step gain after standby against a cold start | at most 0.05 dB at tt | 0.034 dB | | met |
| phase overlap at the switch gates | at most 0 ps | 0.0 ps | 0.0 ps at every corner | met |
| non-overlap gap, design budget | 100 to 300 ps | 167 to 168 ps | 112 (ff_hot) to 270 ps (ss_cold) | met |
| phases in ring order | in order | in order | in order at every corner | met |
| gm-cell offset between the sides, mismatch | at most 3 mV | | 0.01 to 0.65 mV over six samples | met |
| gm-cell HD2 between the sides, mismatch | at most -46 dBc | | -91.2 to -79.4 dBc over six samples | met |
| gm-cell gate error when hold falls, gm bench, mismatch | at most 1 mV | | 0.03 to 0.20 mV over six samples | met |
| spread of CH/Cr over one side, mismatch | at most 0.5 % | | 0.065 to 0.154 % over six samples | met |

Supply power is judged with the sequencer from transistors. At tt the step bench runs the sequencer, synthesized for sky130_fd_sc_hd (52 cells, 18 of them flip-flops) and written as a netlist of the kit's standard cells, beside the whole filter. It is clocked and enabled as in the whole filter and drives the phase drivers themselves, on a supply of their own so that their current is not counted twice. power_mw adds its supply power to the filter's over the same 20 rotations before the step. The whole filter keeps the sequencer in d_cosim, which draws nothing from vdd. The vcm divider has a Thevenin resistance of 1.5k and takes about 0.54 mW. The design target of 2.7 mW with the sequencer counted is not met, because each softer divider tried left the CMFB without a crossover at ff_hot (see the design failures, Power margin from a softer vcm divider).

The CMFB's crossover lies between 1.29 MHz (ff_hot) and 2.20 MHz (ff_cold), because the mean it senses includes h1. At ff_hot the lowest loop-gain tone (1.11 MHz) reads +0.59 dB and at ss_hot +1.05 dB (startup runs of 2026-12-21 on the same design, `signoff sim`), so a design change that lowered the loop gain there by more would leave the row without a figure (see the design failures, "CMFB crossover near the lowest tone").

### Model against transistors

The model's bandwidth comes from its own step response through the same stage fit as the whole filter's, with the block figures of the same corner. The CI run read:

| corner | transistor bandwidth | model bandwidth | error | transistor gain | model gain | model HD3 | gm-cell HD3 (block run) |
|---|---|---|---|---|---|---|---|
| tt | 503.25 kHz | 502.14 kHz | 0.22 % | 8.764 dB | 8.767 dB | -76.09 dBc | -75.09 dBc |
| ss_cold | 492.12 kHz | 481.74 kHz | 2.11 % | 7.659 dB | 7.909 dB | -79.38 dBc | -78.25 dBc |
| ss_hot | 497.69 kHz | 491.34 kHz | 1.28 % | 7.646 dB | 7.743 dB | -64.95 dBc | -63.90 dBc |
| ff_cold | 507.84 kHz | 514.06 kHz | 1.22 % | 9.870 dB | 9.795 dB | -64.26 dBc | -63.28 dBc |
| ff_hot | 513.99 kHz | 518.50 kHz | 0.88 % | 9.750 dB | 9.676 dB | -80.99 dBc | -80.04 dBc |

The model leaves out two effects that the transistor stage fit shows. Stage 1 reads 0.96387 at tt against 0.96453 for stages 2 and 3, the leak of the CMFB's sense resistors on h1, and stage 4 reads 0.9643, the ADC load.

The model's HD3 was checked once against the transistors. `make tone` runs the whole filter at tt from the settled standby state with a 100 mVpp differential 100 kHz tone for 14 us, and fits offset, slope and five harmonics to the differential output at the phase ends over one whole period from 4 us (`signoff sim` of the extra configuration, extracted core, 1.25k vcm divider, 2026-12-21, 4,778 CPU-seconds). It read a gain of 8.65 dB at 100 kHz, HD3 of -69.28 dBc and HD2 of -57.99 dBc, with a fit residual of 83 uV rms. The model read -76.13 dBc at tt on the same design that day (-76.09 dBc in the CI run, on the 1.5k divider), so the two figures differ by about 6.8 dB. The mechanism that the model leaves out was not found in this work. The model carries only the gm-cell's cubic term, while the whole filter also has the level dependence of the switches' junction capacitance on every Cr and of the sharing itself. The deck also ran at reltol 1e-3, where the gm-cell block run read HD3 1.0 dB higher than at reltol 1e-4, and the whole filter was not run tighter. HD2 should cancel between two identical sides, and the -58 dBc read here was not explained either. The datasheet will therefore give both HD3 figures, each labelled. Both lie well below the -40 dBc row and the -46 dBc stretch row.

### Changes since the previous CI run

The previous CI run (commit 192c334, 2026-12-21) had a vcm divider of 1.25k Thevenin, no model, no flow and the sequencer's power left out of the power row. The power row now adds the sequencer from transistors, which read 3.014 mW at tt on that design, so the vcm divider went to 1.5k, which brings it to 2.910 mW. Against the previous run, the filter's own power at tt fell from 2.81 to 2.70 mW, the phase margin at ff_hot rose from 101.5 to 105.1 degrees with the crossover down from 1.39 to 1.29 MHz (the lowest loop-gain tone at ff_hot now reads +0.59 dB against +1.03 dB), the output common mode 2 us after enable at ff_hot moved from 4.39 to 4.45 mV, and the gain match after a cold start from 0.003 to 0.034 dB. The bandwidth moved by at most 0.1 kHz, the gain by at most 0.02 dB (ff_cold), and the noise figures not at all. The model bench, the flow bench, the bench around the model and two planted faults (the gm-cell PMOS drawn ten times too wide, caught by hd3, and a token check that sees only neighbouring tokens, caught by logic_bench) are new.

The list of open items, `signoff/pending`, gives every row and part that is not met or not built yet, each with its figure.

Layout
------

`make layout` runs `layout/crlpf_rotor.py`, a klayout.db script, and writes one side's core to `build/layout/crlpf_rotor.gds`. `make picture` draws `doc/crlpf_rotor.png` from it. The 24 Cr units (12.6 by 12.6 um, four per Cr) sit in common centroid inside a ring of 24 dummies whose plates both sit on vss. Each Cr reaches its row of the 6 by 6 transmission-gate matrix on a met4 track between vss shields, through met5 bridges over the other tracks, so every Cr crosses the same tracks and shields. Each gate sits under its own signal line and shields, and the phase lines are ordered so that no two neighbours switch in opposite directions at the same edge. Every device has two fingers, except the NMOS at g, whose four fingers of 12.5 um fill the row's NMOS band and reach right of the signal line's shield. No met3 runs between the capacitor columns, and a vss tie cuts every bottom-plate sheet between rows, because Magic's capm.11 check crashed at random on a sheet edge that ran over all eight rows (no crash in 72 standalone runs of the final GDS).

`signoff run signoff/crlpf_rotor.toml -j 1` (kind analog) checks the core alone: KLayout and Magic DRC, LVS against `cells/crlpf_rotor.spice`, capacitance-only extraction, and the row cr_spread from the bench `rotor_cr`, which reads each Cr and CH from a known charge at the five corners. The limit of 0.5 % is the share of the bandwidth budget left to mismatch.

The drawn core measures 73,465 um2 (from LVS). With the balanced gate (see the design runs below) the core passed DRC, LVS, extraction, its row and its layout fault (SIGNOFF PASS, `signoff run` of commit 424be6d on 2026-12-21), and `rotor_cr` read:

| corner | effective Cr, mean of six | Cr spread | CH1 | CH/Cr |
|---|---|---|---|---|
| tt | 1.770 pF | 0.013 % | 44.33 pF | 25.05 |
| ss_cold | 1.899 pF | 0.046 % | 50.13 pF | 26.39 |
| ss_hot | 1.947 pF | 0.016 % | 50.14 pF | 25.75 |
| ff_cold | 1.599 pF | 0.013 % | 38.89 pF | 24.33 |
| ff_hot | 1.605 pF | 0.011 % | 38.90 pF | 24.23 |

The same bench at tt on six mismatch samples (`signoff sim`, extracted core) read a CH/Cr spread of 0.065 to 0.155 % over one side.

The extraction of that layout (the netlist of `signoff run signoff/crlpf_rotor.toml`) puts 194 fF of wiring on each Cr node, 274 to 277 fF on each ph line, 280 to 283 fF on each ph_b line, 190 fF on g and 167 to 168 fF on h1 to h4 and vcm, against the 30, 30 and 25 fF that the schematic had estimated. The layout with the matrix devices had 203 fF, 273 to 274 fF, 271 to 274 fF, 180 fF and 179 to 180 fF. CH rose from 129 to 135 units to keep the bandwidth centred between ss_cold and ff_hot with the matrix devices, and to 142 units for the balanced gate, whose switch capacitance raised the effective Cr by about 5 %. The rotor_cr table above comes from the run with 135 units.

Design runs outside CI
----------------------

`make linearity` and `make crossed` run benches of `signoff/extra/crlpf_extra.toml`, a configuration that CI does not run, with the drawn rotor. It also holds the whole-filter startup and step benches, for `signoff sim` at its crossings.

`make linearity` judges the transmission-gate matrix at ss_cold, where it is weakest. `switch_levels` sweeps one gate's on-resistance from 0.5 to 1.1 V, and `matrix_step` drives both rotors and histories with the gm-cell's current for a 20 mV and a 150 mV differential input step and fits both responses. Even order cancels between the sides, and a gain change of 0.001 between the two amplitudes stands for about -91 dBc of HD3 at 100 mVpp. The target is a tenth of the gm-cell's own HD3 there, a gain change of 0.0087 dB.

The drawn core carries the balanced gate: pfet_01v8_lvt W = 30 L = 0.35 in all 36 gates of a side, nfet_01v8_lvt W = 30 in 30 of them and W = 50 in the six gates at g. The matrix of the CI run had pfet_01v8 W = 30 L = 0.15 in every gate. Except for switch_levels, which simulates one gate from the schematic devices, the balanced gate figures come from `signoff sim` on 2026-12-21 with the extracted core of commit 424be6d on both sides, and the matrix figures from `make linearity` on 2026-12-20 and from the CI run, also with the extracted core.

| figure | bench, corner | matrix | balanced gate |
|---|---|---|---|
| largest on-resistance, 0.5 to 1.1 V | switch_levels, ss_cold (one schematic gate) | 14.5 kOhm | 704 Ohm, 637 Ohm at g |
| gain, 20 mV step | matrix_step, ss_cold | 8.00 dB | 7.93 dB |
| gain change, 150 mV against 20 mV | matrix_step, ss_cold | -1.22 dB | +0.0076 dB |
| bandwidth change, 150 mV against 20 mV | matrix_step, ss_cold | +13.0 % | +0.40 % |
| output common mode 2 us after enable | startup, tt | +0.13 mV | -3.80 mV |
| the same | startup, ss_cold | -4.68 mV | -8.16 mV |
| the same | startup, ff_hot | +5.34 mV | +4.21 mV |
| CMFB phase margin | startup, tt, ss_cold, ff_hot | 82.1, 66.6, 98.2 degrees | 88.1, 76.8, 101.4 degrees |
| non-overlap gap | phases, ss_cold and ff_cold | 607 and 245 ps | 620 and 250 ps |
| 3 dB bandwidth | step, tt, ss_cold, ff_hot | 519.2, 508.4, 528.8 kHz | 529.2, 513.2, 539.4 kHz |
| the same | step, ss_hot, ff_cold | | 521.6, 532.3 kHz |
| in-band gain | step, tt, ss_hot, ff_cold | 9.01, 7.94, 10.12 dB | 8.85, 7.75, 10.02 dB |
| supply power | step, tt | 2.73 mW | 2.83 mW |
| output common mode 2 us after a standby exit | step, tt | 1.11 mV | 4.99 mV |
| the same | step, ss_cold | 9.79 mV | 14.86 mV |
| the same | step, ss_hot | | 8.03 mV |
| the same | step, ff_cold | 0.21 mV | 3.80 mV |
| the same | step, ff_hot | | 3.71 mV |

The matrix compresses large signals at ss_cold, because its pfet_01v8 is off at mid-rail there and the nfet_01v8_lvt turns off some 80 mV above it. The balanced gate meets the linearity target. With the CMFB of the time, sensing g alone, its output common mode lay 8.16 mV below mid-rail at ss_cold 2 us after enable and 14.86 mV below it 2 us after a standby exit, as the table shows. The CMFB now senses the mean of g and h1, CH has 142 units, standby rests the bias lines on ibias, and the phase driver had 296 transistors, and the figures of that design are those of the CI run under Results. The phase driver has since been replaced by one of 182 transistors, which switches both lines of a phase from the same event and costs less to simulate (see the design failures, Lean phase driver). The causes and the other attempts are in doc/failures.rst (Balanced matrix gate, Balanced gate drawn, Output common mode spread with the balanced gate).

Two more benches of that configuration run through `signoff sim` at any corner. `matrix_offset` reads how far h1 settles above the common mode of g, with an integrator in place of the gm-cell and CMFB that holds the mean of g at vcm, and the phase driver power. `switch_charge` reads the step that one gate leaves on Cr as it opens from a stiff node, and the charge that its gates draw from the phase lines.

`make crossed` runs each block's shortest bench once at three crossings of the specification's ranges: fast transistors at 85 C and 1.62 V (ff_hot_low_supply), slow transistors at -40 C and 1.62 V with low-corner passives (ss_cold_low_passives), and fast transistors at 85 C and 1.98 V with high-corner passives (ff_hot_high_passives). The gm bench carries the bias and CMFB blocks, and the rotor bench carries the history block. It ran on 2026-12-21 on commit da40cb0, with the drawn rotor, and the phases bench ran again at the three crossings with the driver of 182 transistors (commit e74be2f, the design of the CI run).

| bench | figure | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|
| gm | HD3, 100 mVpp at 100 kHz | -76.0 dBc | -71.3 dBc | -75.8 dBc |
| gm | transconductance at the pins | 0.964 mS | 0.944 mS | 0.993 mS |
| gm | output common mode less vcm | -1.3 mV | -0.8 mV | -1.8 mV |
| gm | gate error when hold falls | 0.09 mV | 0.30 mV | 0.36 mV |
| noise | input noise, 10 to 500 kHz (estimate) | 13.4 nV/rtHz | 11.1 nV/rtHz | 12.9 nV/rtHz |
| phases | non-overlap gap | 148 to 149 ps | 268 to 270 ps | 112 to 113 ps |
| phases | overlap | 0 | 0 | 0 |
| phases | driver power, both rotors | 1.40 mW | 1.23 mW | 2.18 mW |
| rotor_cr | Cr spread | 0.011 % | 0.060 % | 0.009 % |
| rotor_cr | effective CH/Cr | 25.46 | 26.09 | 27.19 |

Every block works at the crossings, with no overlap and the phases in order, and the gap lies within its 100 to 300 ps budget at all three. On the design of the previous CI run (commit f6afbdd) the gm bench read a gate error of 1.28 mV at ss_cold_low_passives, because vbp rests on ibias in standby and during the supply ramp and the boost, shortest at low-corner passives, ended before vbp had come down. The vbp boost now has sixteen units instead of eight and a shorter delay (doc/failures.rst, Gate error at the slow, cold, low-passive crossing). The whole filter ran at that crossing too, with the driver of 296 transistors (`signoff sim` of the extra configuration, extracted rotor, 2026-12-21). The startup bench read a gate error of 0.20 mV, an output common mode 3.60 mV off 2 us after enable and a phase margin of 93.0 degrees (crossover 2.10 MHz), and the step bench read 522.6 kHz, 9.16 dB, a standby gate error of 0.04 mV and a common mode 3.97 mV off 2 us after a standby exit. CH/Cr moves with the MIM corner against the wiring, which does not follow it, by -3 % to +4 % around its value at tt.

Simulator tolerances
--------------------

The step and start-up decks run at reltol = 2e-3, vntol = 10 uV, abstol = 0.1 nA and chgtol = 0.1 pC, and the rejection deck at the default reltol of 1e-3, each with KLU and without device bypass, because bypass moved the start-up figures by more than a tenth of their margin in either direction. `make accuracy` runs step and startup at tt and ff_hot at ngspice's default tolerances without bypass, and startup also at reltol 1e-4, and prints each judged figure's move against a tenth of its row's margin. The model's gm-cell block run is at reltol 1e-3 with trtol 50, and an earlier form of the same deck at reltol 1e-4 read HD3 1.0 dB lower and the Cr within 0.05 % (design failures, gm block run too slow), against a tenth of the hd3 row's margin of at least 2.4 dB and of model_agreement's of at least 0.19 %. The sequencer's standard-cell deck runs at the step deck's tolerances and was not compared with tighter runs.

It ran on 2026-12-21 on commit ba67c0e, the design of the CI run below except for the phase driver, which still had 296 transistors (six runs at once, extracted rotor):

| bench | corner | figure | deck | move at default tolerances | move at reltol 1e-4 | a tenth of the margin |
|---|---|---|---|---|---|---|
| step | tt | fit_residual_pct | 0.05538 | +0.000007 | | 0.094 |
| step | tt | bw_khz | 503.85 | +0.05 | | 4.61 |
| step | tt | gain_db | 8.755 | +0.0008 | | 0.275 |
| step | tt | power_mw | 2.914 | -0.0007 | | 0.0086 |
| step | tt | standby_gate_error_mv | 0.0681 | -0.0002 | | 0.093 |
| step | tt | standby_cm_error_mv | 2.257 | -0.052 | | 0.774 |
| step | tt | gain_match_db | 0.00701 | -0.00520 | | 0.0043 |
| step | ff_hot | fit_residual_pct | 0.05599 | -0.000004 | | 0.094 |
| step | ff_hot | bw_khz | 514.4 | -0.04 | | 3.56 |
| step | ff_hot | gain_db | 9.747 | +0.0029 | | 0.225 |
| step | ff_hot | standby_gate_error_mv | 0.1093 | -0.0011 | | 0.089 |
| step | ff_hot | standby_cm_error_mv | 2.641 | +0.081 | | 0.736 |
| startup | tt | pm_deg | 92.97 | -0.56 | -0.56 | 3.80 |
| startup | tt | cm_error_mv | 0.2545 | -0.052 | -0.052 | 0.975 |
| startup | tt | gate_error_mv | 0.0700 | -0.0007 | -0.0008 | 0.093 |
| startup | ff_hot | pm_deg | 102.1 | -0.44 | -0.54 | 4.71 |
| startup | ff_hot | cm_error_mv | 4.403 | +0.078 | +0.084 | 0.560 |
| startup | ff_hot | gate_error_mv | 0.1082 | -0.0027 | -0.0029 | 0.089 |

Every figure moves by less than a tenth of its row's margin except gain_match_db, the difference between the step gain after a standby exit and after a cold start at tt, which moved by 0.0052 dB against 0.0043 dB. The gain after the standby exit moved by +0.0008 dB, and the gain after the cold start by -0.0080 dB. Two more runs of the cold-start deck at tt tightened one group of tolerances each. With reltol 1e-3 and the deck's absolute tolerances the cold-start gain read 8.7644 dB, and with reltol 2e-3 and ngspice's default absolute tolerances it read 8.7617 dB, against 8.7617 dB at the deck's tolerances and 8.7537 dB at the defaults (ngspice on copies of the accuracy run's deck, 2026-12-21). Both step decks at tt also ran once at reltol 1e-4 without bypass (ngspice on copies of the accuracy run's decks, 2026-12-21, 2,555 and 3,067 CPU-seconds). There both gains rose by about 0.02 dB, to 8.7829 dB after the cold start and 8.7739 dB after the standby exit, so gain_match_db read 0.0090 dB, a move of +0.0020 dB against the tenth of 0.0043 dB. At reltol 1e-4 the other step figures at tt moved by +0.019 dB (gain_db), -0.32 kHz (bw_khz), -0.0011 mW (power_mw), -0.0004 mV (standby_gate_error_mv) and -0.055 mV (standby_cm_error_mv), each within a tenth of its margin. The decks' tolerances therefore hold against reltol 1e-4, and gain_match_db misses only against the default tolerances, whose cold-start gain lies 0.029 dB below the reltol 1e-4 value. The miss is an open item (accuracy_gain_match), and these runs were not repeated with the driver of 182 transistors.

The step runs at default tolerances took 555 (tt) and 532 (ff_hot) CPU-seconds per simulated microsecond against 215 and 237 at the decks' tolerances, and the startup runs took 482 and 451 at the defaults and 849 and 880 at reltol 1e-4, against about 215, all with six runs at once. The comparisons of 2026-12-20 (the design before the common-mode changes, schematic rotor) and of the design of commit f6afbdd found every move below a tenth of its margin, with gain_match_db then moving by +0.0044 against 0.0047 dB.

Simulation cost
---------------

The CI run (`.ci/run` on a fresh clone of commit 5294d3b with an empty HOME, 2026-12-21) took 52.0 minutes of wall time and 19,200 CPU-seconds (19,080 user and 121 system) on 8 cores, with nothing else running on the machine, and ended SIGNOFF PASS for crlpf and for crlpf_rotor. The 12,000 CPU-second budget is not met on this machine. As its yardstick, the step bench at tt alone on the machine (`signoff sim`, 2026-12-21, the same design without the model's block runs) took 681 CPU-seconds for the standby deck, 805 for the cold start and 430 for the sequencer, with the three side by side. In the CI run the same standby deck took 839 CPU-seconds.

The previous CI run (commit 192c334) ran on another machine in 10,722 CPU-seconds and 30.5 minutes. The decks that both runs share cost about 1.55 times as much here: the startup bench at the corners 5,119 against 3,323 CPU-seconds, its samples 2,633 against 1,702, and the step decks (five standby runs and the cold start) 5,463 against 3,359. Scaled by that ratio, the CI run would take about 12,400 CPU-seconds on that machine. CPU-seconds below are those that each ngspice process read for itself:

| bench | runs | CPU-seconds |
|---|---|---|
| step, whole filter | 5 corners from the settled standby state (3.46 us) and the cold start at tt (3.55 us) | 5,463 (811 at ss_hot to 1,131 at ff_cold, 959 for the cold start) |
| step, sequencer as standard cells | tt, 1.955 us | 488 |
| step, model block runs | 5 corners | 499 |
| startup | 5 corners, 4.55 us | 5,119 (919 at ss_hot to 1,284 at ff_cold) |
| startup | 6 samples at tt, 2.15 us | 2,633 |
| model | 5 corners, the gm-cell block run (one period of the 100 kHz tone, 10.5 us) and two rotor runs | 506 (92 to 110 a corner) |
| flow | the stock OpenROAD flow on the sequencer, two cores | about 105 in the flow's own steps |
| reject, faults, block benches, noise, logic, pytest, installs and the rotor configuration | | about 4,400, the remainder |

What this work added costs about 2,100 CPU-seconds: the model bench and its fault run at every corner (about 1,000), the model's block runs in the step bench (499), the sequencer (488) and the flow. The gm-cell block run is most of the model's share, 2000 switched phases through the bias block, and at reltol 2e-3 or with 0.2 ns edges its HD3 moved by 15 and 7 dB, more than a tenth of the row's margin (design failures, gm block run too slow). The sequencer run is 391 clock cycles of about 900 transistors, because the power window lies after the 192-cycle hold. The whole-filter transients remain about 70 % of the total.

Tools
-----

The project needs these tools on the machine, where CI finds them: the sign-off command `signoff`, ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus Verilog 13, Yosys with read_slang built in, OpenROAD-flow-scripts under `$FLOW_HOME` (for the sequencer's flow), Magic, Netgen and KLayout (for the drawn core), and the SKY130 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`. Python packages are listed in `requirements.txt`, and `.ci/run` installs them into `build/venv`. The layout script runs with `$PYTHON_EXE` where it is set, and otherwise with the `klayout` package of the venv.

Use
---

| command | what it does |
|---|---|
| `make` | builds the sequencer and the rotor layout, runs the whole filter at typical (step, startup, reject and noise benches) and prints their rows, and exits non-zero if a row has no figure |
| `make test` | runs the measurement tests with pytest, then `signoff run` on each configuration in `signoff/` |
| `make layout`, `make picture` | draws the rotor core into `build/layout/`, and its picture into `doc/` |
| `make accuracy` | reruns step and startup at looser and tighter tolerances and prints the moves |
| `make linearity`, `make crossed`, `make tone` | the design runs outside CI described above |
| `signoff sim signoff/crlpf.toml BENCH --corner tt` | runs one bench at one corner while designing; the block benches are gm, phases and rotor_cr |

`make test` is the test command, and `.ci/run` calls it after installing what it needs.

Documents
---------

- `doc/design_review.rst`: the faults found by reviewing the plan and the first working filter, the change made for each, and the bench or test that covers it.
- `doc/failures.rst`: design failures met while building, with their cause and fix.
