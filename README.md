crlpf
=====

crlpf is a fourth-order charge-rotating discrete-time IIR low-pass filter on SKY130 at 1.8 V, the baseband channel-select filter of a low-power receiver. A pseudo-differential inverter transconductor integrates the input for one 5 ns phase onto one of six rotating capacitors Cr. Each Cr then shares its charge with the history capacitors CH1 to CH4 in turn, is reset to the common mode in its sixth phase, and integrates again. Every history capacitor therefore shares charge at 200 MS/s with a different Cr, and each stage follows v[n] = a v[n-1] + (1 - a) u[n] with a = CH/(CH + Cr). Four equal stages with CH/Cr = 27.2 put the 3 dB bandwidth at 500 kHz. The principle follows "Analysis and Design of a High-Order Discrete-Time Passive IIR Low-Pass Filter" (Tohidian, Madadi and Staszewski, IEEE Journal of Solid-State Circuits, 2014), Sections III-A to III-E.

```
            +--------------- crlpf_bias (ibias, en, hold) ---------------+
            | vbn vbp            vtail          vcm   vcmref             |
            v                      v             |      |
 inp/inn -->[ crlpf_gm ]--gp/gn-->[ crlpf_rotor x2 ]<->h1..h4<->[ crlpf_history x2 ]--> outp/outn (= h4)
              ^  vcmfb  |sense       ^ ph0..5, ph0_b..5_b            ^ hold
              |         v            |                               |
            [ crlpf_cmfb ]<-vcmref   [ crlpf_phases ]<--q0..q5, hq-- [ crlpf_logic (SystemVerilog) ]<-- clk, en
                                                                          --> err
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices in `cells/`, and the sequencer is synthesisable SystemVerilog in `rtl/`, run inside ngspice through d_cosim with Icarus. The rotating core, crlpf_rotor, is drawn by `layout/crlpf_rotor.py`, and every whole-filter bench simulates its extraction on both sides. The benches in `benches/` are plain ngspice decks with a Python post each, and the measurement code they share is in `python/crlpf_measure/`.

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

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 66645ba with an empty HOME on 2026-12-21 (the CI run), which ran `signoff run` on both configurations. The drawn core has since taken the balanced matrix gate, and only the benches named in the design runs outside CI have run with it. With it the step bench misses the row for the common mode after a standby exit at ss_cold (14.86 mV). The whole-filter benches simulate the extracted rotor core on both sides, and every other analog block as its schematic with estimated wire loads, with the sequencer in d_cosim. The start-up bench also ran on six fixed-seed mismatch samples at tt, each stopped after the 2 us reading. The noise figure is an estimate from .noise of the transconductor with its bias and CMFB, plus the kT/C of the reset, the g-side switch opening and the four sharing events computed event by event, because ngspice has no periodic noise analysis.

| row | limit | tt | other corners | source | status |
|---|---|---|---|---|---|
| step response fit residual (function) | at most 1 % | 0.059 % | 0.056 (ss_cold) to 0.059 % (ff_hot) | extracted core | met |
| 3 dB bandwidth | 450 to 550 kHz | 519.2 kHz | 508.4 (ss_cold) to 528.8 kHz (ff_hot) | extracted core | met |
| in-band gain | 6 to 12 dB | 9.01 dB | 7.94 (ss_hot) to 10.12 dB (ff_cold) | extracted core | met |
| rejection at 6 MHz | at least 50 dB at tt | 54.8 dB (null run 40.4 dB lower) | | extracted core | met |
| input noise, 10 to 500 kHz (estimate) | at most 20 nV/rtHz | 12.05 nV/rtHz | 10.7 (ss_cold) to 13.4 nV/rtHz (ff_hot) | extracted core (Cr, CH), schematic gm-cell | met, and the 14 nV/rtHz stretch row too |
| HD3, 100 mVpp at 100 kHz | at most -40 dBc | | | | open, the model is not built |
| supply power | at most 3 mW at tt | 2.73 mW | | extracted core | met |
| CMFB phase margin, from the loop gain | at least 55 degrees | 82.1 degrees (crossover 3.10 MHz) | 66.6 (ss_cold) to 98.2 degrees (ff_hot) | extracted core | met |
| output common mode 2 us after enable | at most 10 mV | 0.13 mV (settled 1.05 mV) | 0.22 (ff_cold) to 5.34 mV (ff_hot) | extracted core | met |
| the same, mismatch at tt | at most 10 mV | | 0.31 to 3.19 mV over six samples | extracted core | met |
| model bandwidth against transistors | at most 4 % | | | | open, the model is not built |
| sequencer self-checking bench and reset test | no failure | 0 failures | | Icarus | met |
| flow slack and violations | no negative slack, no violation | | | | open, the flow is not run |


The project adds rows for the start-up sequence, the phase drivers and matching. The gate rows compare each transconductor gate, 20 ns after hold falls, with its bias line 900 ns after hold falls. The step bench enters standby for 0.5 us after its first step and then repeats the step.

| row | limit | tt | other corners or samples | status |
|---|---|---|---|---|
| gate error when hold falls, cold start | at most 1 mV | 0.09 mV | 0.17 (ff_cold) to 0.28 mV (ss_hot) | met |
| the same, mismatch at tt | at most 1 mV | | 0.08 to 0.38 mV over six samples | met |
| gate error when hold falls, after standby | at most 1 mV | 0.10 mV | 0.10 (ff_cold) to 0.36 mV (ss_cold) | met |
| output common mode 2 us after a standby exit | at most 10 mV | 1.11 mV | 0.21 (ff_cold) to 9.79 mV (ss_cold) | met, with 0.2 mV to spare at ss_cold, 2.50 mV there since the standby change below |
| step gain after standby against a cold start | at most 0.05 dB at tt | 0.007 dB | | met |
| phase overlap at the switch gates | at most 0 ps | 0.0 ps | 0.0 ps at every corner | met |
| non-overlap gap, design budget | 100 to 300 ps | 357 ps | 245 (ff_cold) to 607 ps (ss_cold) | missed above 300 ps, open |
| phases in ring order | in order | in order | in order at every corner | met |
| gm-cell offset between the sides, mismatch | at most 3 mV | | 0.10 to 0.53 mV over six samples | met |
| gm-cell HD2 between the sides, mismatch | at most -46 dBc | | -92.0 to -78.9 dBc over six samples | met |
| gm-cell gate error when hold falls, gm bench, mismatch | at most 1 mV | | 0.07 to 0.25 mV over six samples | met |
| spread of CH/Cr over one side, mismatch | at most 0.5 % | | 0.093 to 0.154 % over six samples | met |

The bias boost groups stop about 525 ns after en rises at tt, before hold falls, so that the gm-cell gates follow vbn and vbp to their running value and keep it when hold falls (see the design failures, "Gate error under mismatch"). That closed the gate error under mismatch, at 0.08 mW more supply power, but the common mode 2 us after a standby exit rose at ss_cold from 6.95 mV in the previous CI run to 9.79 mV in the CI run, which left less than the 2 mV of margin that the design aims for.

Standby then parked vbn and vbp at vss, and the closed RB bypass took every gm-cell gate there too, while the gates of the NMOS boost groups were parked at vdd. On the next exit the PMOS half of the gm-cell ran far ahead of the NMOS half, g stood well above mid-rail for 300 ns, and the CMFB amplifier sat at its limit and ended the hold away from its running point. In standby vbn, vbp and those boost gates now rest on ibias, which stays biased (see the design failures, "Standby exit from gates at vss"). The table compares the CI run with runs of the step and startup benches through `signoff sim` on 2026-12-21, extracted rotor, on the changed bias. The cold start changes a little too, because the lines now sit near 0.75 V when en rises.

| figure | bench | ss_cold, CI run | ss_cold, changed | tt, CI run | tt, changed | ss_hot, CI run | ss_hot, changed |
|---|---|---|---|---|---|---|---|
| output common mode 2 us after a standby exit | step | 9.79 mV | 2.50 mV | 1.11 mV | 0.83 mV | 4.43 mV | 0.43 mV |
| step gain after standby against a cold start | step | 0.184 dB | 0.030 dB | 0.0074 dB | 0.0140 dB | 0.027 dB | 0.0096 dB |
| gate error when hold falls, after standby | step | 0.36 mV | 0.17 mV | 0.10 mV | 0.10 mV | 0.31 mV | 0.29 mV |
| in-band gain | step | 8.154 dB | 8.168 dB | 9.007 dB | 9.046 dB | 7.943 dB | 7.946 dB |
| 3 dB bandwidth | step | 508.4 kHz | 508.2 kHz | 519.2 kHz | 518.9 kHz | 510.4 kHz | 510.4 kHz |
| supply power | step | 2.04 mW | 2.04 mW | 2.73 mW | 2.73 mW | 2.22 mW | 2.22 mW |
| output common mode 2 us after enable | startup | -4.68 mV | -4.27 mV | -0.13 mV | +0.41 mV | -1.76 mV | -1.28 mV |
| gate error when hold falls, cold start | startup | 0.19 mV | 0.13 mV | 0.09 mV | 0.09 mV | 0.28 mV | 0.27 mV |
| CMFB phase margin | startup | 66.6 deg | 65.9 deg | 82.1 deg | 82.3 deg | 84.8 deg | 85.1 deg |

At ss_cold the step bench and a copy of it that saves more nodes read the same figures. At ff_cold the step bench read 0.78 mV after standby against 0.21 mV in the CI run, and a gain match of 0.024 against 0.008 dB, a row judged at tt alone. At ff_hot it read 5.71 against 4.86 mV, and the startup bench 5.74 against 5.34 mV with a phase margin of 98.1 against 98.2 degrees, because the standby exit and the cold start now both reach the peak of the ff_hot common mode near 2 us (+4.7 mV from 3 us on). Gain, bandwidth and power moved by at most 0.004 dB, 0.02 kHz and 0.001 mW at both ff corners. Every corner now reads 5.71 mV or less 2 us after a standby exit, against the 8 mV that leaves the design its 2 mV of margin.

Supply power is 2.73 mW at tt from the transistors, with the sequencer in d_cosim. The sequencer adds about 0.25 mW by estimate, not simulated: 18 flip-flops at 0.041 pJ of clock energy each (sky130_fd_sc_hd__dfrtp_1 at tt, from the kit's Liberty) at 200 MHz is 0.15 mW, and the clock pins with an estimated 100 fF of clock wiring add about 0.1 mW.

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

The extraction of that layout (the netlist of `signoff run signoff/crlpf_rotor.toml`) puts 194 fF of wiring on each Cr node, 274 to 277 fF on each ph line, 280 to 283 fF on each ph_b line, 190 fF on g and 167 to 168 fF on h1 to h4 and vcm, against the 30, 30 and 25 fF that the schematic had estimated. The layout with the matrix devices had 203 fF, 273 to 274 fF, 271 to 274 fF, 180 fF and 179 to 180 fF. CH rose from 129 to 135 units to keep the bandwidth centred between ss_cold and ff_hot with the matrix devices, and it was not changed for the balanced gate, whose switch capacitance lowers CH/Cr by about 5 %.

Design runs outside CI
----------------------

`make linearity` and `make crossed` run benches of `signoff/extra/crlpf_extra.toml`, a configuration that CI does not run, with the drawn rotor.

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

The matrix compresses large signals at ss_cold, because its pfet_01v8 is off at mid-rail there and the nfet_01v8_lvt turns off some 80 mV above it. The balanced gate meets the linearity target. Its output common mode at ss_cold, however, lies 8.16 mV below mid-rail 2 us after enable, beyond the 8 mV that keeps the design's 2 mV of margin under the 10 mV row, and 14.86 mV below it 2 us after a standby exit. With the core as drawn the locked row standby_cm_settling therefore fails at ss_cold, and the item `matrix_linearity` stays open. The cause and the other attempts are in doc/failures.rst (Balanced matrix gate, Balanced gate drawn). No other whole-filter bench has run with the balanced gate unless named there.

Two more benches of that configuration run through `signoff sim` at any corner. `matrix_offset` reads how far h1 settles above the common mode of g, with an integrator in place of the gm-cell and CMFB that holds the mean of g at vcm, and the phase driver power. `switch_charge` reads the step that one gate leaves on Cr as it opens from a stiff node, and the charge that its gates draw from the phase lines.

`make crossed` runs each block's shortest bench once at three crossings of the specification's ranges: fast transistors at 85 C and 1.62 V (ff_hot_low_supply), slow transistors at -40 C and 1.62 V with low-corner passives (ss_cold_low_passives), and fast transistors at 85 C and 1.98 V with high-corner passives (ff_hot_high_passives). The gm bench carries the bias and CMFB blocks, and the rotor bench carries the history block. It ran once on 2026-12-20, on the design of the CI run below, with the drawn rotor and its matrix devices.

| bench | figure | ff_hot_low_supply | ss_cold_low_passives | ff_hot_high_passives |
|---|---|---|---|---|
| gm | HD3, 100 mVpp at 100 kHz | -76.0 dBc | -71.3 dBc | -75.8 dBc |
| gm | transconductance at the pins | 0.964 mS | 0.944 mS | 0.993 mS |
| gm | output common mode less vcm | -2.5 mV | -2.0 mV | -3.0 mV |
| gm | gate error when hold falls (after the bias change) | 0.13 mV | 0.35 mV | 0.42 mV |
| noise | input noise, 10 to 500 kHz (estimate) | 13.4 nV/rtHz | 11.1 nV/rtHz | 12.9 nV/rtHz |
| phases | non-overlap gap | 347 ps | 607 ps | 251 ps |
| phases | overlap | 0 | 0 | 0 |
| phases | driver power, both rotors | 1.30 mW | 1.21 mW | 2.00 mW |
| rotor_cr | Cr spread | 0.021 % | 0.094 % | 0.014 % |
| rotor_cr | effective CH/Cr | 25.56 | 25.53 | 27.02 |

The gm and noise benches ran again at the three crossings on 2026-12-21, on the design of the CI run with the bias boost ending before hold falls. Their HD3, transconductance, output common mode and noise moved by at most 0.05 dB, 0.001 mS, 0.02 mV and 0.05 nV/rtHz against the rounded figures of the table, and the gate error row was added from that run. Every block works at the crossings, with no overlap and the phases in order. The non-overlap gap exceeds its 300 ps design budget at ss_cold_low_passives and ff_hot_low_supply, as it does at ss_cold and ss_hot, and the row phase_gap_max stays open with these figures. CH/Cr moves with the MIM corner against the wiring, which does not follow it, by -3 % to +3 % around its 26.34 at tt.

Simulator tolerances
--------------------

Every whole-filter deck runs at reltol = 2e-3, vntol = 10 uV, abstol = 0.1 nA and chgtol = 0.1 pC with KLU and without device bypass, because bypass moved the start-up figures by more than a tenth of their margin in either direction. `make accuracy` runs step and startup at tt and ff_hot at ngspice's default tolerances without bypass, and startup also at reltol 1e-4, and prints each judged figure's move against a tenth of its row's margin. It ran once, on 2026-12-20, on the design before the common-mode changes, with the schematic rotor and a leaner phase driver that was reverted afterwards. It was not rerun on the final design.

| bench | corner | figure | deck | move at default tolerances | move at reltol 1e-4 | a tenth of the margin |
|---|---|---|---|---|---|---|
| step | tt | fit_residual_pct | 0.06094 | +0.00012 | | 0.094 |
| step | tt | bw_khz | 501.1 | +0.245 | | 4.89 |
| step | tt | gain_db | 9.716 | +0.0167 | | 0.228 |
| step | tt | power_mw | 1.371 | -0.003 | | 0.163 |
| step | tt | standby_gate_error_mv | 0.1853 | -0.0009 | | 0.081 |
| step | tt | standby_cm_error_mv | 3.267 | -0.166 | | 0.673 |
| step | tt | gain_match_db | 0.002762 | +0.00438 | | 0.00472 |
| step | ff_hot | bw_khz | 508.9 | +0.57 | | 4.11 |
| step | ff_hot | gain_db | 10.78 | -0.024 | | 0.122 |
| step | ff_hot | standby_gate_error_mv | 0.266 | -0.002 | | 0.073 |
| startup | tt | pm_deg | 87.85 | -2.24 | -2.25 | 3.28 |
| startup | tt | cm_error_mv | 3.105 | -0.155 | -0.145 | 0.69 |
| startup | tt | gate_error_mv | 0.1843 | -0.0007 | -0.0008 | 0.082 |
| startup | ff_hot | pm_deg | 88.56 | -2.53 | -2.55 | 3.36 |
| startup | ff_hot | gate_error_mv | 0.2653 | -0.0012 | -0.0012 | 0.073 |

Every move stays below a tenth of its row's margin, so the decks keep their tolerances. gain_match_db has the least room. The common-mode figures at ff_hot of that design (11.3 mV) had no margin to compare with and moved by +0.05 mV (default) and +0.10 mV (reltol 1e-4).

Simulation cost
---------------

The CI run (`.ci/run` on a fresh clone of commit 66645ba with an empty HOME, 2026-12-21) took 47 minutes of wall time and 16,465 CPU-seconds (16,371 user and 95 system) on 8 cores, and ended SIGNOFF OPEN for crlpf and SIGNOFF PASS for crlpf_rotor. One or two design simulations outside CI shared the machine during it. The previous CI run (2026-12-20) took 82 minutes and 30,010 CPU-seconds, with two to four other simulations on the machine for its first 40 minutes. The 9,000 CPU-second target is not met. The cost is in the whole-filter transients, which ran at 150 to 320 CPU-seconds per simulated microsecond:

| bench | runs | simulated per run | CPU-seconds |
|---|---|---|---|
| step | 5 corners | 7.46 us | 6,860 (2,096 at ff_cold, 1,153 to 1,225 at the others) |
| startup | 5 corners | 4.55 us | 4,709 (698 at tt, 1,466 at ff_cold) |
| startup | 6 samples at tt | 2.15 us | 2,526 |
| reject (tt, tone and null, 3.61 us each), faults, block benches, noise, logic, pytest, installs and the rotor configuration | | | 2,369, the remainder |

The mismatch samples of the start-up bench now stop after the 2 us reading, because the loop-gain rows are judged at the corners alone, which saved some 14 us of simulated time. The step bench still simulates the 2 us start-up at each corner again, because the locked rows read the step and the start-up from two benches. The longest single run is the step at ff_cold. At ff_cold every time point needs about 6.1 Newton iterations against 3.7 at tt, from the supply ramp on, while the phases bench (drivers, rotors and histories alone) needs 2.8 against 2.6, so the extra iterations lie in the bias, transconductor and CMFB at -40 C (runs of the first 0.25, 0.5, 0.8 and 1.2 us of the step deck at tt and ff_cold, 2026-12-21). The bias, transconductor and CMFB alone, with a 1.4 kOhm and 1.7 pF load to vcm on each output in place of the rotors, took 2.04 iterations per time point at both corners (a scratch deck at fixed 20 ps steps over the first 0.6 us, 2026-12-21), so the extra iterations appear only with the rotors and histories attached. The standby parking change leaves the count alone (705,193 iterations over 114,805 time points in the step at ff_cold, against 705,639 over 114,891 in the CI run). The phase driver, with 308 of the filter's some 500 transistors, is the largest block, and a leaner driver that switches both lines of a phase together is the next saving.

Tools
-----

The project needs these tools on the machine, where CI finds them: the sign-off command `signoff`, ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus Verilog 13, Magic, Netgen and KLayout (for the drawn core), and the SKY130 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`. Python packages are listed in `requirements.txt`, and `.ci/run` installs them into `build/venv`. The layout script runs with `$PYTHON_EXE` where it is set, and otherwise with the `klayout` package of the venv.

Use
---

| command | what it does |
|---|---|
| `make` | builds the sequencer and runs the whole filter at typical (step, startup, reject and noise benches), then prints their figures |
| `make test` | runs the measurement tests with pytest, then `signoff run` on each configuration in `signoff/` |
| `make layout`, `make picture` | draws the rotor core into `build/layout/`, and its picture into `doc/` |
| `make accuracy` | reruns step and startup at looser and tighter tolerances and prints the moves |
| `make linearity`, `make crossed` | the design runs outside CI described above |
| `signoff sim signoff/crlpf.toml BENCH --corner tt` | runs one bench at one corner while designing; the block benches are gm, phases and rotor_cr |

`make test` is the test command, and `.ci/run` calls it after installing what it needs.

Documents
---------

- `doc/design_review.rst`: the faults found by reviewing the plan and the first working filter, the change made for each, and the bench or test that covers it.
- `doc/failures.rst`: design failures met while building, with their cause and fix.
