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

Every analog block is a hand-written SPICE subcircuit on the kit's devices in `cells/`, and the sequencer is synthesisable SystemVerilog in `rtl/`, run inside ngspice through d_cosim with Icarus. The benches in `benches/` are plain ngspice decks with a Python post each, and the measurement code they share is in `python/crlpf_measure/`.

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

Every figure below comes from the schematic (no layout is drawn yet) and from one run of `signoff run signoff/crlpf.toml` on 2026-12-20, which simulated each bench at the five corners of the specification and the start-up bench on six fixed-seed mismatch samples at tt. The rejection comes from `signoff sim signoff/crlpf.toml reject --corner tt` on the same day. Every analog block is transistors in these runs, with the sequencer in d_cosim. The noise figure is an estimate from .noise of the transconductor with its bias and CMFB, plus the kT/C of the reset and the four sharing events computed event by event, because ngspice has no periodic noise analysis.

| row | limit | tt | other corners | status |
|---|---|---|---|---|
| step response fit residual (function) | at most 1 % | 0.055 % | 0.035 to 0.057 % | met |
| 3 dB bandwidth | 450 to 550 kHz | 501.7 kHz | 483.2 (ss_cold) to 505.7 kHz (ff_hot) | met |
| in-band gain | 6 to 12 dB | 9.67 dB | 8.57 (ss_hot) to 10.90 dB (ff_cold) | met |
| rejection at 6 MHz | at least 50 dB at tt | 57.7 dB (null run 34.9 dB lower) | | met |
| input noise, 10 to 500 kHz (estimate) | at most 20 nV/rtHz | 12.0 nV/rtHz | 10.6 (ss_cold) to 13.3 nV/rtHz (ff_hot) | met, and the 14 nV/rtHz stretch row too |
| HD3, 100 mVpp at 100 kHz | at most -40 dBc | | | open, the model is not built |
| supply power | at most 3 mW at tt | 1.46 mW | | met |
| CMFB phase margin | at least 55 degrees | 86.9 | 85.2 (ss_cold) to 88.6 (ff_hot) | met |
| output common mode 2 us after enable | at most 10 mV | 3.9 mV | 2.6 (ss_cold) to 9.0 mV (ff_hot) | met |
| the same, mismatch at tt | at most 10 mV | | 5.4 to 10.3 mV over six samples | missed in one sample, open |
| model bandwidth against transistors | at most 4 % | | | open, the model is not built |
| sequencer self-checking bench and reset test | no failure | 0 failures | | met |
| flow slack and violations | no negative slack, no violation | | | open, the flow is not run |

The project adds four rows for the start-up sequence. The gate rows compare each transconductor gate, 20 ns after hold falls, with its bias line once the line has recovered from the boost turning off. The step bench enters standby for 0.5 us after its first step and then repeats the step.

| row | limit | tt | other corners | status |
|---|---|---|---|---|
| gate error when hold falls, cold start | at most 1 mV | 0.10 mV | 0.14 to 0.85 mV (ff_hot) | met |
| gate error when hold falls, after standby | at most 1 mV | 0.38 mV | 0.19 to 0.72 mV (ss_hot) | met |
| output common mode 2 us after a standby exit | at most 10 mV | 5.2 mV | 0.4 (ss_cold) to 10.8 mV (ff_hot) | missed at ff_hot, open |
| step gain after standby against a cold start | at most 0.05 dB at tt | 0.010 dB | | met |

The step bench measures its own processor time (`cpu_s_per_us`). The tt step run took 167 CPU-seconds per simulated microsecond on one thread in a run of its own, with two other simulations on the machine, against a budget of 60. Inside the full sign-off run, with eight simulations on eight cores, the five corners took 186 to 257. That sign-off run took 45 minutes of wall time, with other simulations on the machine. A whole `.ci/run` on a fresh clone with an empty HOME took 34 minutes of wall time and 15,000 CPU-seconds on 8 cores on 2026-12-20, and ended SIGNOFF OPEN.

The output common mode carries a systematic offset of about +7 mV at tt, and at 2 us it is still settling toward it, which is what the two open common-mode rows show. The list of open items, `signoff/pending`, gives every row and part that is not met or not built yet.

Tools
-----

The project needs these tools on the machine, where CI finds them: the sign-off command `signoff`, ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus Verilog 13, and the SKY130 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`. Python packages are listed in `requirements.txt`, and `.ci/run` installs them into `build/venv`.

Use
---

| command | what it does |
|---|---|
| `make` | builds the sequencer and runs the whole filter at typical (step, startup, reject and noise benches), then prints their figures |
| `make test` | runs the measurement tests with pytest, then `signoff run` on each configuration in `signoff/` |
| `signoff sim signoff/crlpf.toml BENCH --corner tt` | runs one bench at one corner while designing |

`make test` is the test command, and `.ci/run` calls it after installing what it needs.

Documents
---------

- `doc/design_review.rst`: the faults found by reviewing the plan, the change made for each, and the bench or test that covers it.
- `doc/failures.rst`: design failures met while building, with their cause and fix.
