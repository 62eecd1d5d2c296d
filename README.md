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

RESULTS_TABLE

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
