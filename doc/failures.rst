Design failures
===============

Each entry gives what failed while the first circuits were built, its cause and the fix. Figures come from schematic simulations through ``signoff sim`` at the corner named.

Transconductor, bias and CMFB
-----------------------------

OTA load out of headroom (tt)
   The first OTA load (PMOS 4/8) needed about 1.7 V of Vsg at 7 uA, so the operating point put vcmfb at 0.1 V with both inputs in triode. The load is now 64/4.

vbp moved when hold fell (tt)
   vbp moved 15 mV as the boost turned off. The main PMOS diode sat behind a header switch that dropped 12 mV, while the boost fingers sat on vdd. Every PMOS finger now sits on vdd and is switched at its drain.

Gate left off its bias (ss_cold)
   A gm-cell gate was 34 mV from its bias when hold fell, because a standard NMOS bypass barely conducts with its source at 0.7 V and its gate at 1.62 V. The bypass is now an nfet_01v8_lvt of W = 10 um.

vbn moved when hold fell (ss_cold)
   vbn moved 9 mV. The drain switch of the boosted PMOS source fingers dropped about 0.4 V and starved them. The drain switches are now nfet_01v8_lvt of W = 20 um.

CMFB out of range (ss_cold)
   A standard-threshold CM-control PMOS needed vcmfb at 0.35 V, below what the OTA could reach (about 0.29 V floor with margin). The CM-control PMOS and the OTA load are now pfet_01v8_lvt.

vcm stepped at hold fall (ss_cold)
   The enable switches of the weak and strong vcm dividers had mismatched on-resistance, which put the divider 1.8 mV off vcmref and made vcm step 2 mV when hold fell. Switches at mid-rail were too resistive at ss_cold (about 1 kOhm at 0.81 V). The rail switches are now four times wider, the start-up divider is the weak one scaled by 20, and each PMOS switch is 4.2 times wider than its NMOS.

Slow common-mode recovery after standby (ss_cold)
   On a standby exit, vcm was 4 mV off when hold fell, because the OTA walked back from its limit at 0.6 V/us. The OTA tail current is boosted five times while hold is high, which leaves 1.2 mV.

RB noise over budget (ff_hot)
   RB noise read 5.9 nV/rtHz, over its 5.5 nV/rtHz budget. RB is now 0.35/3300 um, which gives 5.3 nV/rtHz.

Common mode still moving at 2 us (tt)
   When hold fell, the end of the OTA tail boost and the dip of vbp through the vbp-fed tail source hit the OTA together. vcmref and the sense node jumped by 82 and 124 mV, the common mode of g fell by up to 31.5 mV, and the keepers released h1 to h4 at the same instant, so the dip travelled down the chain and the output was still swinging at 2 us. The OTA tail is now biased from the bench-current diode through a switch that carries no current and runs at five times ibias at all times, and the keepers let go about 300 ns after hold falls. The common mode of g now moves by less than 8 mV and is back within 150 ns.

Ramped tail boost (tt)
   A 300 kOhm and 1 pF ramp on the tail-boost switch stretched the dip of g to -22.8 mV 100 ns after hold fell. The ramp was dropped together with the boost.

Soft vcm (tt)
   Reset charge of both rotors through the 5 kOhm divider held vcm about 6 mV high, reached with a 0.8 us time constant after hold fell. The divider is now four of the old ones in parallel, 1.25 kOhm Thevenin, at about 0.5 mW more.

Output common mode above g (tt, ff_hot)
   A diagnostic run read -13.0 mV left on Cr by every matrix switch opening, so each Cr reaches g below it, the ramp on g ends about 8.6 mV above its mean, and each hop from h1 to h4 adds about 0.35 mV. The output settled 7 mV above the common mode of g at tt and 12 mV at ff_hot. vcmref is now set 0.4 % low (top resistor l = 508 against 500).

CMFB phase margin of 32.6 degrees (tt)
   Tones injected at vcmfb read a crossover of 1.48 MHz and 32.6 degrees of margin, where the damping of a second-order fit had been mapped to 86.9 degrees. With Cc at 2.5 pF the pole of Rz with about 1.5 pF of trim gates nearly cancelled the Rz Cc zero. Cc is now 10 pF, and the fivefold OTA tail keeps the crossover near 3 MHz (with Cc at 10 pF and a 1x tail the crossover fell below 1.1 MHz and g was still 3.8 mV off at 2.1 us).

Output common mode spread with the balanced gate (ss_cold, ff_hot)
   With the balanced gate drawn, the histories settle from about 0.1 mV below the common mode of g at ss_cold to 12 mV above it at ff_hot (startup, extracted core, settled figures against the vcmref of the time), and one fixed vcmref cannot centre that spread (see Balanced gate drawn, output common mode at ss_cold). The CMFB now senses the mean of g and h1 with equal weights, so the loop takes out about half of the offset that the switches leave between g and h1, and vcmref is set 0.2 % low (top resistor l = 504 against 500). A first trial sensed the outputs (h4) instead of h1. It read -4.27 mV at ss_cold, but at ff_hot the return ratio stayed below 1 from 1.11 to 10 MHz, because the four poles of the filter turn the output path against the path through g near 1.1 MHz. The path through h1 has one pole of the filter near 1.15 MHz. With the driver of the CI run and Cc of 10 pF, startup read -4.67 mV at ss_cold, -1.38 mV at tt, -2.24 mV at ss_hot and +3.62 mV at ff_hot, with 89.8, 92.2, 98.9 and 101.8 degrees of phase margin (``signoff sim``, extracted balanced core, 2026-12-21, before the standby change).

CMFB crossover near the lowest tone (ss_hot)
   Sensing h1 halves the gain of the path through g, so the crossover fell from about 3 MHz to between 1.4 and 2.3 MHz with Cc of 10 pF. With the driver of the third gap attempt it read 1.16 MHz at ss_hot, where the lowest loop-gain tone (1.11 MHz) read 0.18 dB. Cc was lowered to 7.4 pF (61 by 61 um), which moves the Rz Cc zero from 0.43 to 0.58 MHz, but the tone at 1.11 MHz rose by only 0.13 dB at ss_hot and 0.35 dB at ss_cold (startup, ``signoff sim``, extracted core, 2026-12-21), so near 1.1 MHz the loop gain is not set by Cc. The crossover at ss_hot now reads 1.18 MHz with 104 degrees of margin. It is not fixed: a crossover below the lowest tone would leave the post without a figure, and the row would fail as not measured. A tone plan that reaches lower, or more transconductance in the OTA, would give room.

Power margin from a softer vcm divider (ff_hot)
   With the sequencer counted, the step bench read 3.014 mW at tt (2.807 mW for the filter, 0.207 mW for the sequencer), and the 1.25k vcm divider takes 0.65 mW of it. Three attempts raised the divider's Thevenin resistance to bring the total under 2.7 mW. Figures are from ``signoff sim`` (extracted core, 2026-12-21). The sequencer's 0.207 mW is added to each filter power, and the 1.25k divider's figures are those of the CI run, and at ff_hot those of a startup run of the same day:

   ============================  ==============  ==============  ==============  ==============
   figure                        1.25k, 160 pF   5k, 40 pF       5k, 160 pF      2.5k, 160 pF
   ============================  ==============  ==============  ==============  ==============
   power_mw, step, tt            3.014           2.543           2.543           2.700
   standby_cm_error_mv, tt       2.10            2.18            2.13            2.11
   cm_error_mv, startup, tt      0.06            0.40            0.21
   pm_deg, startup, tt           90.8            91.7            94.4
   loop at 1.11 MHz, ff_hot      +1.03 dB        -2.64 dB        -2.76 dB        -0.92 dB
   vcmfb at 2 us, ff_hot         1.435 V         1.452 V         1.452 V         1.444 V
   ============================  ==============  ==============  ==============  ==============

   The divider's resistors were w = 1.41 and 2.82 against 5.64 (l = 43.2), and its enable switches were scaled with them. At tt the bandwidth, gain and fit residual moved by less than 0.02 kHz, 0.001 dB and 0.0001 %, and the step's standby run took 204,327 to 206,261 Newton iterations against 205,720. At ff_hot, however, the return ratio of the common-mode loop fell below 1 at the lowest tone, so the startup post found no crossover, and cm_settling, gate_settling and cmfb_phase_margin had no figure there. The output common mode 2 us after enable read +4.39, +4.39 and +4.64 mV against +4.39 mV (from the raw files, with the post's own function), so the output itself hardly moved.

   The Cr that are reset act as a conductance of about 0.64 mS from the level they carry to vcm at ff_hot. The 1.25k divider then holds vcm about 56 % of the way to its own level, 5k only 24 % and 2.5k 38 %, so with a softer divider vcm sits nearer the histories, above mid-rail there, each Cr starts higher, and the CMFB asks less current of its trim transistors. vcmfb rose by 17 and 9 mV. In weak inversion at 85 C such a rise cuts a transistor's transconductance by about a third and a fifth, close to the 3.7 and 2.0 dB lost, which suggests that the trim transistors (pfet_01v8_lvt 32/4) run near weak inversion at ff_hot. The decoupling makes no difference, because the loss follows the divider's resistance at DC. The 2.5k divider also left the total at 2.700 mW, with no margin to the target. None of the three was taken.

   The divider taken is 1.5k Thevenin (w = 4.7, enable switches W = 226 and 54), which holds vcm about 51 % of the way to its own level and takes 0.54 mW. It brings the power row under its 3 mW, but not under 2.7 mW. The figures below are from ``signoff sim`` of 2026-12-21 (extracted core). Those of the 1.25k divider follow in parentheses, from the CI run, and at ff_hot from the startup run of the same day above. The step bench read at tt a filter power of 2.703 mW (2.807 in the same day's run), 2.910 mW with the sequencer, 503.25 kHz, 8.764 dB and standby_cm_error_mv 2.10 (2.10), and at ss_cold 492.12 kHz (492.2), 7.659 dB and standby_cm_error_mv 5.14 (5.08). The startup bench read:

   ========  ================  =================  ==================  ==========  ===========
   corner    loop at 1.11 MHz  crossover          phase margin        cm_error    gate error
   ========  ================  =================  ==================  ==========  ===========
   tt        +2.29 dB          1.74 MHz (1.76)    91.5 deg (90.8)     0.01 mV     0.07 mV
   ss_cold   +4.23 dB          1.98 MHz           90.0 deg            3.28 mV     0.08 mV
   ss_hot    +1.05 dB (+0.90)  1.32 MHz (1.30)    101.1 deg (101.4)   0.53 mV     0.13 mV
   ff_hot    +0.59 dB (+1.03)  1.29 MHz (1.39)    105.1 deg (101.5)   4.45 mV     0.10 mV
   ========  ================  =================  ==================  ==========  ===========

   The gm bench at tt read a gate error of 0.073 mV, as before, and ff_cold was not run. The phases bench holds no crlpf_bias, so the phase rows do not change. The step's standby run at tt took 204,234 Newton iterations over 54,383 time points against 205,720 over 54,379.

   The 1.5k divider costs the gain match after a cold start part of its margin. The step bench at tt read a gain of 8.7640 dB after a standby exit and 8.7981 dB after a cold start, so gain_match_db rose from 0.0032 to 0.0341 dB against its 0.05 dB row (``signoff sim`` of step at tt, 2026-12-21, against the same bench on the 1.25k divider that day). The standby gain did not move. The cold-start gain did, presumably because vcm, fed through 1.5k once the start-up divider turns off, has not settled as far 2 us after the enable. The mechanism was not run down further.

Voltage injection alone misread the loop (tt)
   The OTA output impedance is 0.2 to 2.7 times the impedance of the trim gates at vcmfb, so -vy/vx alone misread the magnitude of the loop gain by up to 10 dB. The loop-gain measurement combines a series voltage and a shunt current injection (Middlebrook's double injection).

Single boost devices (tt)
   One nfet of W = 270 in place of nine W = 30 boost fingers carries 0.3 % more current per unit width, which moved vbp by 2.1 mV between boosted and running bias and gave a 2.23 mV gate error. Each boost group is now one instance of nine units (m and mult), which simulates as one device and keeps the ratio at 9.000.

Gate error under mismatch (tt, mismatch)
   The gm-cell gates take the bias lines while boosted and keep that value when the bypass opens, and the boosted line differs from the running one by the mismatch between the single bias device and its nine-unit boost group. Over the six start-up samples the gate error reads up to 2.10 mV against 1 mV (vbn 2.26 mV high in sample 6). In a trial, seven running units beside three boost units at the same boosted current read 0.11 to 0.53 mV over the same samples, but their running current adds 0.35 mW (2.37 against 2.03 mW at tt before the rotor was drawn), which would bring the 2.65 mW of the drawn filter to about 3.0 mW against the 3 mW row. The CI run read 1.20, 1.13, 0.12, 1.40, 0.70 and 1.94 mV (startup bench, extracted rotor). The trial was not taken, and the two attempts below follow.

Gate error under mismatch, first attempt: late bypass release (tt, mismatch)
   The boost ended at hold fall, and an RC delay in crlpf_gm held the RB bypass closed for about 620 ns more (780 ns at ss_cold), so that the gates followed the lines to their running value. To settle the lines in that time, vbp ran on two units, the vbn sources took their gate from a light copy of vbp (vbpsrc), and each boost group was switched at its gate as well as its drain. The gm bench (schematic, each gate read 880 ns after hold falls) read 0.18, 0.09, 0.04, 0.10, 0.16 and 0.12 mV over its six samples and 0.09 to 0.19 mV at the five corners. The attempt was dropped before any whole-filter run, because the closed bypass shorts the input onto the bias lines. A 50 mV differential step 32 ns after hold falls, as the rejection bench applies it, reached the gm-cell gates as 0.0 mV, against 48.2 mV with the bypass opening at hold fall (gm bench fixture, schematic, tt). The filter would ignore its input for 620 ns after the hold.

Boost groups kicked the loaded lines (tt)
   With the gates still on the lines when a boost group turned off, a group switched at its drain alone drew charge from the line as its drain collapsed, and the sink group kicked ibias by 38 mV. With the boost ending 570 ns before hold fall, vbn fell 9 mV within 3 ns and was still 3.4 mV below its running value 560 ns later (gm bench fixture, schematic, tt, sample 3). Each group now loses its gate together with its drain, and its drain switch is W = 5 instead of 20, because that switch's channel charge also lands on the line. The gates were first parked at the rail that turns a group off, but then the next boost shared their charge the wrong way: at ff_cold the source group's gates pulled vbpsrc up and held vbn 220 mV low for 150 ns. They are now parked at the rail that turns the group on, with its drain open.

Gate error under mismatch, second attempt: early end of the line boost (tt, mismatch)
   The boost groups stop about 525 ns after en rises at tt, set by an RC delay in crlpf_bias (370 ns at ff_cold to 740 ns at ss_hot in the gm bench), while the strong vcm divider still runs until hold falls. The gates stay on the lines, follow them to their running value, and are released at hold fall as before, so the input reaches them as before. vbp runs on two units and vbpsrc as in the first attempt, and the RB bypass switches are W = 4 instead of 10, which halved the error that their channel charge leaves on the gates (0.10 against 0.19 mV at tt, gm bench fixture). The startup bench (extracted rotor) read 0.38, 0.24, 0.11, 0.08, 0.17 and 0.20 mV over the six samples at tt, 0.09 mV at tt, 0.19 mV at ss_cold, 0.28 mV at ss_hot, 0.17 mV at ff_cold and 0.18 mV at ff_hot. The gm bench (schematic) read 0.07 to 0.25 mV over its six samples and 0.10 to 0.28 mV at the five corners. Against the design before (the CI run at tt and ff_hot, the same bench at the other corners), the output common mode at 2 us moved by at most 0.7 mV (ff_cold, +0.48 to -0.22 mV) and the phase margin by at most 0.6 degrees, while the gate error at ss_cold and ss_hot rose from 0.09 and 0.14 mV to 0.19 and 0.28 mV, because the lines have the least time there to settle after the boost. The two new running units raise the supply power at tt from 2.65 to 2.73 mW (step bench, extracted rotor). In sample 6 the post stopped at the loop-gain fit, whose lowest tone read a return ratio of 0.947 at 1.11 MHz while the output common mode was still moving from -3.2 to -2.2 mV, so neither sample row has a value for that run. Its gate error of 0.20 mV was read from the run's raw file with the post's own function. The mismatch samples of the startup bench now stop after the 2 us reading and fit no loop gain, because the loop-gain rows are judged at the corners, and the CI run of 2026-12-21 read 0.08 to 0.38 mV over the six samples, 0.20 mV in sample 6. The loop gain under mismatch is therefore not measured.

Common mode after a standby exit at ss_cold (ss_cold)
   With the boost ending before hold falls, the output common mode 2 us after a standby exit read 9.79 mV at ss_cold in the CI run of 2026-12-21, against 6.95 mV in the run before, and 1.11 against 0.29 mV at tt. The row of 10 mV holds, but with less than the 2 mV of margin that the design aims for. A diagnostic pair of step runs at ss_cold on 2026-12-21 (``signoff sim`` of the step bench, extracted rotor, the design before the boost change against the design of the CI run) put the cause in the common-mode loop's recovery after standby, not in the bias lines. In both designs vbn, vbp and the gm-cell gates are within 0.3 mV of their final values 0.9 us after the exit. The common mode of g, however, sits 19 to 22 mV below mid-rail from 0.9 to 1.3 us after the exit, against 15 to 18 mV before, and the output common mode 2 us after the exit reads -9.8 against -7.0 mV. After the cold start the two designs agree within 0.4 mV. The same runs read the step gain after standby 0.184 dB away from the cold start at ss_cold, against 0.075 dB before. That row is judged at tt alone (0.007 dB), but at ss_cold the filter is still recovering when the second step comes.

Standby exit from gates at vss (ss_cold)
   A step run at ss_cold with the nodes of the common-mode loop saved (a copy of the step deck, extracted rotor, design of the CI run of 2026-12-21) compared the standby exit with the cold start. vbn and vbp were parked at vss in standby, and hold is high in standby, so the closed RB bypass took every gm-cell gate to vss too. Each coupling capacitor then held the whole input common mode, 0.84 V against 0.11 V (NMOS) and 0.48 V (PMOS) when running. A cold start never reaches that state, because the input common-mode ramp lifts the lines and gates through Cc to about 0.46 V before en rises. The weak parks had also pulled the gates of the NMOS boost groups to vdd during standby, so when the next boost started, the sink group held vbp at 0.11 to 0.15 V for about 200 ns while vbn was still rising from 0 V. The PMOS half of the gm-cell ran far ahead of the NMOS half, and the common mode of g stood more than 100 mV above mid-rail for 300 ns (0.49 V at most). The OTA sat at its upper limit for 455 ns and took its compensation node to 1.28 V against about 0.80 V when running. That node still read 1.20 V when hold fell, against 0.92 V after the cold start, and walked back over more than a microsecond, because the trim PMOS barely conducts in that range. The common mode of g was 21.5 mV below mid-rail when hold fell, against 13.6 mV after the cold start.

   vbn and vbp now rest on ibias in standby (0.59 V at ss_cold with the lines on it), which stays biased, and the gm-cell gates follow them. The gates of the two NMOS boost groups rest on ibias as well, and their parking devices to vdd are cut off while en is low. At ss_cold the common mode of g now stays more than 100 mV above mid-rail for 45 ns after the exit instead of 300 ns, and the compensation node reads 0.81 V when hold falls. The cold start changes too, because the parks now hold the lines near 0.75 V during the supply ramp. Figures of the step bench (extracted rotor), before from the CI run of 2026-12-21 and after from ``signoff sim`` runs of 2026-12-21 (at ss_cold the step deck and its copy with more nodes saved read the same):

   =========================  =================  ================  =================
   figure                     ss_cold            tt                ss_hot
   =========================  =================  ================  =================
   standby_cm_error_mv        9.79 to 2.50       1.11 to 0.83      4.43 to 0.43
   gain_match_db              0.184 to 0.030     0.0074 to 0.0140  0.0271 to 0.0096
   standby_gate_error_mv      0.358 to 0.172     0.105 to 0.096    0.307 to 0.286
   gain_db                    8.154 to 8.168     9.007 to 9.046    7.943 to 7.946
   bw_khz                     508.4 to 508.2     519.2 to 518.9    510.4 to 510.4
   power_mw                   2.044 to 2.044     2.730 to 2.730    2.216 to 2.217
   =========================  =================  ================  =================

   The cold-start gain at tt rose by 0.039 dB with the gm-cell gates within 0.02 mV of their earlier values 1 us after hold falls, so gain_match_db at tt moved from 0.0074 to 0.0140 dB, against its 0.05 dB row. The startup bench at ss_cold read cm_offset_mv -4.27 against -4.68, the gate error 0.133 against 0.188 mV and a phase margin of 65.9 against 66.6 degrees (crossover 3.97 against 3.94 MHz). At tt it read +0.41 against -0.13 mV, 0.089 against 0.095 mV and 82.3 against 82.1 degrees. At ss_hot it read -1.28 against -1.76 mV, 0.274 against 0.284 mV and 85.1 against 84.8 degrees. At ff_hot the output common mode peaks near the 2 us reading after either start (about +5.7 mV, against +4.7 mV from 3 us on in the step bench), and the standby exit now reaches that peak as the cold start does, so the step bench read 5.71 against 4.86 mV after standby and the startup bench 5.74 against 5.34 mV, with the phase margin at 98.1 against 98.2 degrees. The other ff_hot step figures moved by at most 0.01 mV (gate error 0.183 against 0.192 mV) and 0.0002 dB. At ff_cold the step bench read standby_cm_error_mv 0.78 against 0.21, gain_match_db 0.024 against 0.008 (a row judged at tt alone) and standby_gate_error_mv 0.089 against 0.104, with gain, bandwidth and power within 0.004 dB, 0.02 kHz and 0.001 mW. The change leaves the cost alone: the step at ff_cold took 705,193 Newton iterations over 114,805 time points, against 705,639 over 114,891 in the CI run.

Standby exit, attempt not taken: RB bypass open in standby (ss_cold)
   With the boost gates resting on ibias as above but vbn and vbp still parked at vss, the RB bypass was opened whenever en is low (a NAND of hold and en in crlpf_gm), so the gates kept their charge through RB Cc in standby. The step bench at ss_cold (copy of the deck with more nodes saved, extracted rotor) read standby_cm_error_mv 3.22, gain_match_db 0.0152 and standby_gate_error_mv 0.197. The gates decay toward vss through RB Cc, with a time constant of over 100 us, so after a long standby the exit would start from the old state again. Parking the lines on ibias holds the gates near their running value for any length of standby, and it was taken instead.

Gate error at the slow, cold, low-passive crossing (ss_cold_low_passives)
   ``make crossed`` on commit f6afbdd read a gm-cell gate error of 1.28 mV when hold falls in the gm bench at ss_cold_low_passives, against the 1 mV of the gate rows, where the design of the previous CI run read 0.35 mV. The same bench read 0.34 mV with the standby parking of that design (vbn and vbp to vss, the vcmref trim of now), 1.28 mV with the CMFB's Cc back at 10 pF, and 0.39 mV at ss_cold (``signoff sim`` of the extra configuration, 2026-12-21).

   A copy of the gm bench with the bias nodes saved showed the cause. vbp rests on ibias in standby and during the supply ramp, 0.72 V at that crossing against its running value of 0.33 V, so the boost has to pull it down. The sink side of the vbp boost carries a fixed eight units of current, while the PMOS diodes that pulled vbp up from vss had a large Vsg to work with. The boost ended 372 ns after en rose, because the RC delay follows the low-corner resistor and capacitor, with vbp still 18 mV above its running value. The two running units then needed about 215 ns per e-fold, which left the PMOS gates 1.28 mV off when hold fell.

   Sixteen units per vbp boost group instead of eight, and a boost delay resistor of 557k (l = 600) instead of 715k, fix it. A longer delay alone (l = 900, eight units) read 0.47 mV at the crossing but 0.78 mV at ff_hot_high_passives, where a longer boost leaves the lines less time to recover before hold falls, and sixteen units with the old delay read 0.86 mV there for the same reason. Figures of the gm bench (schematic, ``signoff sim`` of a copy of the run deck, 2026-12-21):

   =====================  ======  ==============  =================
   corner                 before  16 units, 557k  16 units, 715k
   =====================  ======  ==============  =================
   tt                     0.085   0.073           0.090
   ss_cold                0.390   0.066           0.166
   ff_cold                0.102   0.102           0.105
   ss_hot                 0.268   0.137           0.276
   ff_hot                 0.136   0.111           0.164
   ss_cold_low_passives   1.279   0.299           0.015
   ff_hot_low_supply      0.118   0.092           0.130
   ff_hot_high_passives   0.421   0.362           0.858
   =====================  ======  ==============  =================

   The boost now ends 290 ns (ff_cold, ss_cold_low_passives) to 580 ns (ss_hot) after en rises. With the change, the whole filter at the crossing (startup bench of the extra configuration, extracted rotor, ``signoff sim`` of 2026-12-21) read a gate error of 0.20 mV, cm_error_mv 3.60 and a phase margin of 93.0 degrees. The step bench of that time (cold start, then standby) read at ss_cold a standby gate error of 0.114 mV and standby_cm_error_mv 3.22 (3.07 before), at ff_hot 0.106 mV and 3.93 mV (3.88 before), and at ff_hot_high_passives 0.358 mV and 3.29 mV. The startup bench read gate errors of 0.078 mV at ss_cold and 0.165 mV at ss_hot.

Rotor, history and phase drivers
--------------------------------

Switch on-resistance (ss_cold)
   A transmission gate of W = 12 um measured 1080 Ohm at mid-rail (0.81 V). With body effect the PMOS threshold is 1.04 V, so the PMOS is off there, and the nfet_01v8_lvt threshold is 0.74 V. The gates are now W = 30 um, which gives 428 Ohm at ss_cold and 99 Ohm at tt, at the cost of about 0.9 pF on each phase line.

Cr larger than drawn (tt)
   With 0.40 pF units, Cr came out at 2.00 pF, because the twelve 30 um switches on each Cr node add about 0.39 pF. The units are now 12.6 by 12.6 um, and CH rose from 112 to 129 units to keep CH/Cr at 27.1 with the parasitics.

Phase gap too long (tt)
   The first phase driver had five gate levels between q(k) and the line, and its last inverter drove a 0.9 pF line at a fanout of about 25, which gave a 540 ps gap. Shared line sensors, a rest signal computed ahead of the edge and a NOR3 and NAND3 pair driving 30/60 um buffers bring it to 252 ps. The gap at ss_cold was still 409 ps against the 300 ps budget, and the driver that meets it is in the entries below (Non-overlap gap at ss_cold, driver attempts, and Third gap attempt taken).

Matrix switch off above mid-rail (ss_cold)
   At ss_cold the pfet_01v8 of each transmission gate is off at mid-rail and the nfet_01v8_lvt has about 30 mV of overdrive, so the gate's resistance rises from 356 Ohm at 0.80 V to 4.4 kOhm at 0.90 V and 14 kOhm at 1.0 V. A current-driven rotor bench at ss_cold, on the schematic rotor before it was drawn, read 1.28 dB less gain and 13 % more bandwidth for a 150 mV differential input step than for a 20 mV step (1.22 dB and 13.0 % on the drawn rotor). With pfet_01v8_lvt of W = 60 L = 0.35 the same bench read 0.003 dB and 0.03 %, and with W = 45 the gate stays under 510 Ohm from 0.5 to 1.1 V. With W = 45 the lvt PMOS dominates the charge that each gate leaves on Cr as it opens, and the output common mode 2 us after enable moved to +8.0 mV at tt and +30.0 mV at ff_hot, against -0.1 and +6.0 mV with pfet_01v8. The matrix is back on pfet_01v8 W = 30, and the compression at ss_cold is an open item until the two channel charges are balanced or the signal common mode is lowered.

Balanced matrix gate (ss_cold, tt, ff_hot)
   The p line of each phase rises before its n line falls, so the PMOS half of every gate opens first. From h1 to h4 and vcm, which are stiff, the PMOS channel charge then leaves through the NMOS, and Cr keeps only the NMOS share. At g, a small node, most of the PMOS charge stays on Cr and is carried to h1, where it lifts the histories above the common mode of g that the CMFB holds. Balancing the charge that a gate leaves on Cr as it opens from a stiff node therefore does not centre the output. With both halves opened together (bench switch_charge, tt), the matrix gate leaves -9.9 mV, the W = 45 trial -1.8 mV and pfet_01v8_lvt W = 30 L = 0.35 -6.0 mV, yet the offset of h1 over the mean of g (bench matrix_offset, schematic rotor, an integrator in place of the gm-cell and CMFB) reads 12.9, 23.9 and 19.7 mV for the three, and 20.6, 53.1 and 41.2 mV at ff_hot. Against the startup runs of the matrix and of the W = 45 trial, the output common mode moves by about 0.74 times the change of that offset.

   The trial gate keeps pfet_01v8_lvt W = 30 L = 0.35 in all 36 gates and widens the nfet_01v8_lvt of the six gates at g to W = 50, so that the extra NMOS charge takes back about as much as the PMOS leaves at g. Its figures come from the schematic rotor with the trial devices, and the matrix figures from the schematic rotor with its present devices unless named otherwise:

   ======================================  ===========================  ======================  ======================
   figure                                  bench, corner                matrix                  balanced gate
   ======================================  ===========================  ======================  ======================
   gain change, 150 mV against 20 mV       matrix_step, ss_cold         1.332 dB                0.0040 dB
   bandwidth change, 150 mV against 20 mV  matrix_step, ss_cold         +13.8 %                 +0.19 %
   largest on-resistance, 0.5 to 1.1 V     switch_levels, ss_cold       14.5 kOhm               704 Ohm, 637 Ohm at g
   h1 over the mean of g                   matrix_offset, tt            12.9 mV                 7.0 mV
   the same                                matrix_offset, ff_hot        20.6 mV                 20.0 mV
   the same                                matrix_offset, ss_cold       7.3 mV                  1.0 mV
   output common mode 2 us after enable    startup, tt                  0.23 mV, CI run         -4.06 mV
   the same                                startup, ff_hot              5.78 mV, CI run         +5.98 mV
   CMFB phase margin                       startup, tt and ff_hot       82.7, 98.4 deg, CI run  89.0, 98.3 deg
   gate charge on each ph line             switch_charge, tt            568 fC                  632 fC (+11 %)
   gate charge on each ph_b line           switch_charge, tt            401 fC                  595 fC (+48 %)
   phase driver power, both rotors         matrix_offset, tt            0.835 mW                0.928 mW
   ======================================  ===========================  ======================  ======================

   The CI run figures are those of the extracted core. The drawn rotor adds about 270 fF of wiring to each phase line, so the line loads rise by about 6 % (ph) and 22 % (ph_b) there, and the supply power at tt would rise by about 0.09 mW from 2.65 mW (estimate, not simulated). The phases bench at ff_cold on the trial rotor, with its reference PMOS changed to pfet_01v8_lvt for that run, read no overlap and a 168 ps gap. On the schematic rotor the gate met the linearity target and held the output common mode at tt and ff_hot with 4 mV of margin or more, but startup was not run at ss_cold, where matrix_offset put the output about 4.7 mV lower than with the matrix. The drawn gate is the next entry.

Balanced gate drawn, output common mode at ss_cold (ss_cold, tt, ff_hot)
   The drawn core carries the balanced gate of the entry above. Every pfet_01v8_lvt has two fingers of 15 um, and the nfet_01v8_lvt at g has four fingers of 12.5 um, which fit the row's NMOS band. Its two further fingers lie right of the signal line's shield, so every column widened from 16.1 to 17.41 um and the core from 70,696 to 73,465 um2. Each Cr has exactly one gate at g, so every Cr sees the same load from the phase line of the same role, and the extraction puts 0.30 fF more between each Cr and the phase line of its own g slot than between it and the other ph lines (1.15 against 0.85 fF). The core passed ``signoff run signoff/crlpf_rotor.toml -j 1`` at the first attempt. The figures below come from ``signoff sim`` on 2026-12-21 with the extracted core on both sides, and the matrix figures from the CI run of 2026-12-21 and ``make linearity`` of 2026-12-20, also extracted:

   ======================================  ===========================  ======================  ======================
   figure                                  bench, corner                matrix                  balanced gate
   ======================================  ===========================  ======================  ======================
   gain change, 150 mV against 20 mV       matrix_step, ss_cold         -1.22 dB                +0.0076 dB
   bandwidth change, 150 mV against 20 mV  matrix_step, ss_cold         +13.0 %                 +0.40 %
   output common mode 2 us after enable    startup, tt                  +0.13 mV                -3.80 mV
   the same                                startup, ss_cold             -4.68 mV                -8.16 mV
   the same                                startup, ff_hot              +5.34 mV                +4.21 mV
   settled output common mode              startup, tt                  +1.05 mV                -2.97 mV
   the same                                startup, ss_cold, ff_hot                             -6.56, +4.40 mV
   CMFB phase margin                       startup, tt                  82.1 deg                88.1 deg
   the same                                startup, ss_cold, ff_hot     66.6, 98.2 deg          76.8, 101.4 deg
   gate error when hold falls              startup, tt, ss_cold         0.09, 0.19 mV           0.10, 0.19 mV
   the same                                startup, ff_hot              0.18 mV                 0.18 mV
   non-overlap gap, overlap                phases, ss_cold              607 ps, 0 ps            620 ps, 0 ps
   the same                                phases, ff_cold              245 ps, 0 ps            250 ps, 0 ps
   effective Cr, CH/Cr                     rotor_cr, tt                 1.683 pF, 26.34         1.770 pF, 25.05
   CH/Cr spread, six mismatch samples      rotor_cr, tt                 0.093 to 0.154 %        0.065 to 0.155 %
   3 dB bandwidth                          step, tt, ss_cold            519.2, 508.4 kHz        529.2, 513.2 kHz
   the same                                step, ff_hot                 528.8 kHz               539.4 kHz
   the same                                step, ss_hot, ff_cold                                521.6, 532.3 kHz
   supply power                            step, tt                     2.73 mW                 2.83 mW
   common mode 2 us after a standby exit   step, tt                     1.11 mV                 4.99 mV
   the same                                step, ss_cold                9.79 mV                 14.86 mV
   the same                                step, ss_hot                                         8.03 mV
   the same                                step, ff_cold                0.21 mV                 3.80 mV
   the same                                step, ff_hot                                         3.71 mV
   ======================================  ===========================  ======================  ======================

   The linearity target of 0.0087 dB is met. The output common mode at ss_cold, however, lies 8.16 mV below mid-rail, beyond the 8 mV that keeps the design's 2 mV of margin under the 10 mV row, so the attempt does not close ``matrix_linearity``. The cause is the offset of the output over g, which spans 11 mV across the corners. Read from the startup runs' raw files over one rotation 2 us after enable, the output sits 1.5 mV below the common mode of g at ss_cold (g at -6.7 mV) and 9.5 mV above it at ff_hot (g at -5.3 mV), and vcmref, set 0.4 % low for the matrix offset of about +4.5 mV, centres neither corner. At ss_cold the wider NMOS at g takes back more charge than the lvt PMOS leaves there, as matrix_offset had shown on the schematic rotor (1.0 against 7.3 mV). After a standby exit the same offset adds to the slow recovery of g described under Common mode after a standby exit at ss_cold: at ss_cold g sits 19.7 mV below mid-rail 1.3 us after the exit and 11.1 mV below it 2 us after, while the output reads -14.86 mV, so the locked row standby_cm_settling (10 mV) fails at ss_cold with the core as drawn. The switch capacitance of the gate raised the effective Cr by 5.2 % at tt, and CH was not changed for it, so the bandwidth rose by 5 to 11 kHz and reads 539.4 kHz at ff_hot against the 550 kHz limit. The in-band gain fell from 9.01 to 8.85 dB at tt from 7.94 to 7.75 dB at ss_hot and from 10.12 to 10.02 dB at ff_cold, and reads 7.81 dB at ss_cold. At ss_hot the common mode after a standby exit reads 8.03 mV, within its row but also beyond the design's 8 mV.

Non-overlap gap at ss_cold, driver attempts (ss_cold, ff_cold, tt, ff_hot, ss_hot)
   The gap reads 607 ps at ss_cold against the 300 ps budget (phases, CI run). At ss_cold the n switch conducts from 1.45 V of 1.62 V, so each ph line falls through that level at the start of its edge and the next line must rise to 0.9 vdd, and both edges lie in the gap together with the NOR3's PMOS stack and two inverters. pfet_01v8 gives 0.87 mA per 10 um at ss_cold against 3.59 mA for nfet_01v8 and 4.30 mA for nfet_01v8_lvt (operating point at Vgs = vdd and Vds = vdd/2), so the rising ph line and the PMOS stack set the gap there. The phases post prints the edge relation of each phase as pair_skew_off_ps and pair_skew_on_ps, the p-line crossing less the n-line crossing at the switch levels (median over the edges), and the same at mid-rail. On the matrix core the driver of the CI run reads -231 and +42 ps at tt, -196 and +47 ps at ff_hot, -169 and +22 ps at ff_cold and -338 and +68 ps at ss_hot, so its p half opens first and closes last. At ss_cold its p level lies below ground, and at mid-rail it reads -204 and +41 ps.

   The first attempt widened the present topology (ph line inverter 40/90 um, predriver NMOS 12 um, NOR3 PMOS 16 um). Runs of the phases deck stopped at 90 ns (ngspice on the netlists of ``signoff sim``, extracted core with the matrix devices) read 281 ps at tt and 487 ps at ss_cold, 1.59 mW at tt, and a turn-off skew of -392 ps at tt. The second attempt drove the ph pull-up (120 um) straight from an lvt NAND3 of the previous phase's sensor and pulled ph down from rest through a slow inverter, with split gates on both lines. The same runs read 200, 325 and 138 ps at tt, ss_cold and ff_cold and 1.54 mW, and the n line left its switch level slowly at ss_cold, because its pull-down gate followed the slow node. Neither closed the row.

   The third attempt (commit 58cdfdf, 296 transistors) keeps the NAND3 pull-up of 150 um and pulls ph down (nfet_01v8_lvt W = 50) only once its own ph_b is high, sensed by an lvt NMOS in a NAND2 with rest_b. ph_b is pulled down from a NOR2 of the pull-up gate and rest_b. Its figures come from ``signoff sim`` of phases and startup on 2026-12-21 (extracted core on both sides, the balanced core of commit 424be6d). For the driver of the CI run, the phase figures on the matrix core come from ``signoff sim`` as well (ss_hot from an ngspice run of the same netlists), those on the balanced core from ngspice runs of the netlists of the third attempt's runs with the driver swapped, and its startup figures from the entry above:

   ======================================  ===========================  ======================  ======================
   figure                                  bench, corner                driver of the CI run    third attempt
   ======================================  ===========================  ======================  ======================
   largest gap, matrix core                phases, tt, ss_cold          357, 607 ps             173, 276 ps
   the same                                phases, ss_hot, ff_cold      502, 246 ps             251, 120 ps
   the same                                phases, ff_hot               252 ps                  124 ps
   largest gap, balanced core              phases, tt, ss_cold          364, 620 ps             177, 283 ps
   the same                                phases, ss_hot, ff_cold      513, 252 ps             257, 122 ps
   the same                                phases, ff_hot               257 ps                  125 ps
   turn-off, turn-on skew, balanced core   phases, tt                   -222, +50 ps            -253, +66 ps
   the same                                phases, ff_hot               -178, +51 ps            -157, +39 ps
   the same                                phases, ss_hot               -331, +83 ps            -384, +111 ps
   the same                                phases, ff_cold              -159, +24 ps            -167, +42 ps
   the same at mid-rail                    phases, ss_cold              -199, +41 ps            -201, +42 ps
   driver power, matrix core               phases, tt                   1.547 mW                1.624 mW
   output common mode 2 us after enable    startup, tt, balanced core   -3.80 mV                -4.00 mV
   the same                                startup, ff_hot              +4.21 mV                +4.80 mV
   the same                                startup, ss_cold             -8.16 mV                -9.33 mV
   CMFB phase margin                       startup, tt, ff_hot          88.1, 101.4 deg         92.1, 104.3 deg
   the same                                startup, ss_cold             76.8 deg                no fit
   ======================================  ===========================  ======================  ======================

   No overlap came at any corner, the phases fired in order, and the gate error when hold falls read 0.10, 0.19 and 0.18 mV at tt, ss_cold and ff_hot. At ss_cold the post's crossover fit failed. The return ratio read 0.748 at 1.11 MHz and 1.284 at 2.22 MHz while the output common mode was still moving from -9.33 mV at 2 us to -7.90 mV settled. The attempt was therefore not kept, and the driver of the CI run is back in place. On the matrix core the same driver read -1.01, -4.96 and +4.35 mV at tt, ss_cold and ff_hot against +0.13, -4.68 and +5.34 mV in the CI run, with 87.6, 74.6 and 102.9 degrees of phase margin against 82.1, 66.6 and 98.2 (startup, ``signoff sim`` of commit 58cdfdf), so the fit fails only with the balanced gate. Its edge relation also differs from the driver of the CI run by more than 20 ps at tt and ss_hot, because the n line now follows its own p line, whose crossing of the p level moves with the PMOS threshold across the corners. At the pfet_01v8_lvt level of the drawn matrix at ss_cold (0.17 V), its p half turned on 30 ps after the n half and off 367 ps before it, where that of the driver of the CI run turns on 57 ps before it and off 230 ps before it (same runs, balanced core), which may be where the common mode at ss_cold moved. The phases bench still takes its p level from a pfet_01v8 reference device. The startup runs at tt and ff_hot took 169 and 155 CPU-seconds per simulated microsecond with two runs at once, and the one at ss_cold 907 CPU-seconds, so the cost was not judged.

Third gap attempt taken (all corners)
   With the CMFB sensing g and h1 and Cc of 7.4 pF (entries above), the driver of the third attempt is back in place. The phases bench now takes its p level from a pfet_01v8_lvt W = 30 L = 0.35 reference, the device of the drawn matrix (see Phases bench read the p level of the old matrix PMOS). On the balanced core it reads the gaps and edge relations below (phases, ``signoff sim`` of 2026-12-21, extracted core) and no overlap, with the phases in order, at every corner:

   ==========  ==============  ===============================  ================
   corner      gap             turn-off, turn-on skew           driver power
   ==========  ==============  ===============================  ================
   tt          175 to 177 ps   -185, +29 ps                     1.73 mW
   ss_cold     280 to 283 ps   -367, +30 ps                     1.31 mW
   ss_hot      255 to 257 ps   -275, +37 ps                     1.40 mW
   ff_cold     121 to 122 ps   -125, +22 ps                     2.09 mW
   ff_hot      124 to 125 ps   -115, +20 ps                     2.33 mW
   ==========  ==============  ===============================  ================

   The startup bench on the same design (``signoff sim``, extracted balanced core, CMFB sensing g and h1, Cc of 7.4 pF, 2026-12-21) read an output common mode 2 us after enable of -0.22 mV at tt, -3.12 mV at ss_cold, -0.49 mV at ss_hot, -0.42 mV at ff_cold and +4.42 mV at ff_hot, with 93.1, 90.8, 104.1, 85.6 and 102.3 degrees of phase margin (crossover 1.72, 1.99, 1.18, 2.16 and 1.33 MHz) and a gate error of 0.17 mV or less at tt, ss_cold, ff_cold and ff_hot and 0.28 mV at ss_hot. The figures of the CI run are in the README.

Lean phase driver (all corners)
   The driver of the third attempt made up about half of the cost of every whole-filter transient. The first 1.3 us of the step deck at tt, from a settled standby state with the trapezoidal rule, took 82,750 Newton iterations and 21,820 time points with it, and 41,296 and 12,421 with ideal phase lines (profiling runs of the deck in ngspice, 2026-12-21). In the first of these runs 59 % of the accepted time points fall between 0.3 and 1.7 ns after each clock edge, where the driver's internal nodes switch one after another and ph_b of the phase going off rises over about 400 ps through its 30 um PMOS.

   The driver taken has 29 transistors a phase, 182 with the hold buffers. One NAND5 of q and the off sensors of the next four phases, and one inverter after it, form rest_b and rest. They replace the on_b inverter and ok gate of each phase, the NAND3, NAND2 and NOR2 of the rest logic and the inverters for rest_b, rest_d and keep. The phase before is sensed on its n line alone, through its off inverter, because its own driver pulls ph down only after ph_b has risen. The ph pull-up gate is a NAND2 of off_prev and rest instead of a NAND3, and ph_b is pulled down by a stack of two nfet_01v8_lvt W = 30 on the same two signals, so both lines start from one event and the NOR2 that drove the ph_b pull-down is gone. The stack is sized so that the two lines cross their switch levels within 15 ps of each other at every corner. rest also drives the ph_b pull-up, which the stack releases on the same edge. Turn-off is unchanged (ph_b first, then ph through the drop NAND2 and inverter). The off inverter's PMOS is 24 um instead of 16 um, which brought the gap at ss_cold from 294 to 269 ps. The phases bench read (``signoff sim`` of 2026-12-21, extracted core):

   =====================  ==============  =======  =====  =========================  ======================
   corner                 gap             overlap  order  turn-off, turn-on skew     driver power
   =====================  ==============  =======  =====  =========================  ======================
   tt                     167 to 168 ps   0 ps     yes    -189, -0.5 ps              1.62 mW (1.73 mW)
   ss_cold                268 to 270 ps   0 ps     yes    -384, -3.7 ps              1.23 mW (1.31 mW)
   ss_hot                 241 to 242 ps   0 ps     yes    -284, +4.9 ps              1.31 mW (1.40 mW)
   ff_cold                116 to 117 ps   0 ps     yes    -126, -0.8 ps              1.96 mW (2.09 mW)
   ff_hot                 112 to 113 ps   0 ps     yes    -116, -5.4 ps              2.18 mW (2.33 mW)
   ff_hot_low_supply      148 to 149 ps   0 ps     yes    -159, -14.7 ps             1.40 mW (1.50 mW)
   ss_cold_low_passives   268 to 270 ps   0 ps     yes    -383, -3.7 ps              1.23 mW (1.31 mW)
   ff_hot_high_passives   112 to 113 ps   0 ps     yes    -116, -5.4 ps              2.18 mW (2.33 mW)
   =====================  ==============  =======  =====  =========================  ======================

   The driver power of the third attempt is given in parentheses, from the entry above at the five corners and from runs of the same bench with that driver at the crossings. The turn-off skew grew from -367 to -384 ps at ss_cold and by 9 ps or less elsewhere. hold and hold_b follow hq by the same 137 to 149 ps and 201 to 225 ps at tt as before (phases, tt, both drivers).

   On the 1.3 us step deck above, run side by side with a copy that keeps the driver of the third attempt (ngspice, 2026-12-21), the taken driver needed 73,589 Newton iterations against 82,750, 19,920 time points against 21,820 and 185 against 240 CPU-seconds. The phases bench at tt took 63.7 against 91.7 CPU-seconds (ngspice on the two netlists of ``signoff sim``, side by side). The cut of 11 % in iterations is well short of the 35 % that had been estimated as the driver's share of the way to the 9,000 CPU-second target of the CI. The CI run that followed (commit 192c334) took 10,722 CPU-seconds. The attempts below that drove the ph_b lines faster, or loaded the lines with wider stacks, raised the driver power above the 1.73 mW of the third attempt at tt.

   With the taken driver, startup at ff_hot read an output common mode of +4.39 mV 2 us after enable, 101.5 degrees of phase margin and a gate error of 0.10 mV, against +4.42 mV, 102.3 degrees and 0.17 mV or less in the entry above. step at ff_hot read a common mode of 2.65 mV 2 us after a standby exit, 514.0 kHz, 9.75 dB and 3.80 mW, against 2.64 mV, 514.4 kHz, 9.75 dB and 3.95 mW with the driver of the third attempt (``signoff sim`` of both, 2026-12-21, extracted core).

   Attempts not taken, all on the phases deck at tt (ngspice on the netlist of ``signoff sim`` with the driver swapped, extracted core) unless named otherwise, and on the 1.3 us step deck above:

   - The NAND5 and one inverter in place of the rest logic, with the NAND3, the NOR2 for ph_b and the drop path kept (34 transistors a phase): gap 188 ps, 1.73 mW, skews -186 and +26 ps, 79,508 iterations and 21,433 time points. Removing internal nodes alone hardly moved the cost.
   - The same with the ph_b pull-up at 60 and 80 um, to shorten its 400 ps rise: gap 204 and 198 ps, 2.03 and 2.22 mW.
   - The same with a NAND2 in place of the NAND3: gap 172 ps, 1.67 mW, skews -182 and +28 ps, 77,317 iterations.
   - Both pull-downs as stacks gated by the other line of the phase (ph for ph_b, ph_b for ph), with the NAND3: gap 234 ps, 72,443 iterations and 19,821 time points, but 1.87 mW from the line loads, and the p line turned on 69 ps after the n line.
   - The ph pull-down as a stack on ph_b and rest_b, without the drop path: gap 246 ps and 1.86 mW, because ph followed the slow rise of ph_b.
   - The taken design with stacks of W = 40 and the 16 um sensor: gap 169 ps, turn-on skew -16 ps. With W = 30 and the 16 um sensor the gap read 181 ps at tt and 293 to 295 ps at ss_cold (``signoff sim``), 7 ps inside the budget, and the step deck took 72,653 iterations. With W = 35 and the 24 um sensor it read 106 ps at ff_hot and 110 ps at ff_cold (``signoff sim``), too close to the 100 ps floor.

Bandwidth raised by the balanced gate (tt, ff_hot)
   The switch capacitance of the balanced gate raised the effective Cr by 5.2 % at tt (rotor_cr, 1.683 to 1.770 pF), and the bandwidth to 529.2 kHz at tt and 539.4 kHz at ff_hot against the 550 kHz limit (see Balanced gate drawn). CH rose from 135 to 142 units, which brings CH/Cr back to about 26.3 at tt. The step bench then read 505.8 kHz at tt, 498.3 kHz at ss_hot and 515.6 kHz at ff_hot (``signoff sim``, extracted core, driver of the CI run, Cc of 10 pF, 2026-12-21).

Lower signal common mode (ss_cold)
   With the matrix devices, a gate reads 356 Ohm at 0.80 V, 533 Ohm at 0.82 V and 846 Ohm at 0.84 V at ss_cold (switch_levels), and the histories swing about 0.2 V either side of vcm for a 150 mV step (matrix_step). vcm at 0.375 vdd (0.61 V at ss_cold) would keep the histories below 0.82 V. The gm bench at ss_cold, with the vcm, start-up, keeper and vcmref dividers scaled to 0.375 vdd for that run, put 14 mV across the OTA tail against its 96 mV saturation voltage, so the tail current fell from 66.9 to 17.4 uA and the gm of the input pair from 0.334 to 0.147 mS. At mid-rail the tail already sits at its edge (95 mV across). matrix_step at ss_cold with vcm at 0.375 vdd still read a gain change of 0.0161 dB and +0.18 %, because g ramps to 0.95 V, where the gate at g no longer conducts. The common mode stays at mid-rail. Lowering it would take an OTA with a PMOS input pair and a start-up post that reads the output against the lowered level, and it would still leave the gate at g short of the target.

Extraction lowered CH/Cr (tt)
   The drawn rotor puts about 200 fF of wiring on each Cr node, 270 fF on each phase line and 180 fF on each signal net, against estimates of 30, 30 and 25 fF. The extracted CH/Cr fell by about 5 %. CH rose from 129 to 135 units, which centres the bandwidth between ss_cold and ff_hot by the settling seen at those corners before.

Extracted device count (layout)
   Twelve fingers of 2.5 um per device gave 864 MOSFETs for the two rotors in the extracted netlist against 144 in the schematic. Each device now has two fingers, except the NMOS at g of the balanced gate, which has four (312 MOSFETs for the two rotors).

Latch-up spacing with long fingers (layout)
   With 15 um fingers the middle of a diffusion lay more than 15 um from a tap (LU.2, LU.3), and with the 22.5 um fingers of a trial lvt PMOS again (LU.3). A p-tap and an n-tap sit in the gap between the NMOS and PMOS rows, and fingers longer than 20 um get an n-tap beside them, merged with the row's taps.

Coupling between Cr tracks and signal lines (layout)
   Adjacent Cr tracks coupled 38 fF (2.3 % of Cr), and the g line coupled 25 fF to ph5_b and 14 fF to ph1, which kicked g by about 65 mV at the slot edges. Every Cr track and every signal line runs between vss shields, each gate sits under its own signal line, and the phase lines are ordered so that no two neighbours switch in opposite directions at the same edge. Each Cr now carries within 0.1 fF of the others.

Magic DRC crash (layout)
   Magic 8.3.629 segfaulted at random in its capm.11 check, in about one run in six. The middle bottom-plate sheet's channel-side edge was one tile over all eight rows, and the check read back a rectangle with an unset top. A vss tie (via3 with a met4 pad) in every row gap of every sheet cuts the sheets row by row. With the Cr tracks and their shields on met4 and met5 bridges, no crash came in 72 standalone runs of the final GDS.

Sequencer
---------

Wrapper listed as a leaf cell
   With crlpf_logic listed among the signoff cells, its file was read without substituting $ROOT and ngspice could not open the compiled design. The wrapper is included by the decks only.

Enable racing the clock
   The benches first raised en about 50 ps after a clock edge, so a small shift in loading could move the release, and every later instant, by one period. en now rises mid-phase (102.5 ns).

Power row without the sequencer (tt)
   In the whole-filter decks the sequencer runs in d_cosim and draws nothing from vdd, and its output bridges charge the phase drivers' inputs from an ideal source, so the step bench's supply power of 2.81 mW at tt left the sequencer out. An estimate from the kit's typical Liberty put it at about 0.25 mW, which would take the filter over the 3 mW row. The sequencer is now synthesised to the kit's standard cells, and at tt the step bench runs that netlist beside the whole filter, from the same clock and enable, with the real phase drivers on a supply of their own as its load. Its power over the same 20 rotations is added to the filter's.

Standard-cell sequencer run over its budget (tt)
   The sequencer's deck runs from the enable through the 192 cycles of the hold to the end of the power window, 391 clock cycles, and each cycle takes about 33 time points of some 900 transistors (the cells and the 182 of the phase drivers that load them). Beside the step's standby run at tt it took 74,902 Newton iterations over 12,810 time points and 510 CPU-seconds, against a budget of about 40 CPU-seconds per corner (``signoff sim`` of the step bench, 2026-12-21). On 400 ns runs of the same deck, reltol = 5e-3 cut the time points by about a tenth, and the input devices of the drivers in place of the whole drivers cut the time by less than a tenth. The deck runs at tt alone, where the power row is judged, so the step bench prints power_mw at tt and filter_power_mw at every corner.

Device bypass broke the standard-cell sequencer (tt)
   With ``.options bypass=1`` the sequencer's transistor deck raised err 250 ns after the enable and dropped hq at 940 ns instead of 1020 ns, 16 clock cycles early, while its power in the window read within 0.1 % of the run with bypass off. The deck keeps bypass off, and the bench checks that q steps round the ring with hq and err low over the power window before it reads the power.

Benches
-------

Whole-filter transient too slow (tt)
   The first step run took 415 CPU-seconds per simulated microsecond, seven times its budget of 60, because every phase takes about 125 time points with about four Newton iterations on some 500 transistors. The transient decks now use KLU with device bypass, reltol = 2e-3, vntol = 1e-5 V, abstol = 1e-10 A and chgtol = 1e-13 C, which gives 167 CPU-seconds per microsecond. The fit residual read 0.054 % before and 0.055 % after, although the core was also resized between the two runs. The rejection deck keeps the default reltol of 1e-3, because its tone is only 0.3 mV at the output.

Rejection run too slow at reltol 1e-4 (tt)
   One 3.6 us transient of the rejection deck ran for more than 40 minutes at reltol 1e-4 without finishing. The deck now runs at the default reltol with vntol = 10 uV, and the null run checks the floor that this leaves.

Null run lost after a reset (tt)
   The first rejection deck ran the tone, then set the tone to zero, reset and ran again. The d_cosim instance of the sequencer does not survive an ngspice reset ("mismatched XSPICE/co-simulator input counts"), and two d_cosim instances with Icarus cannot share one ngspice process either. The rejection bench is now a command that runs the tone and the null transients as two ngspice processes on the corner's header and netlist.

Lean phase drivers moved the output common mode (ff_hot)
   Drivers with one NAND2 per phase on the previous phase's p line (140 transistors instead of 308) cut the tt step from 197 to 111 CPU-seconds per microsecond, but the n and p halves of each gate then opened 60 to 110 ps apart, and the output common mode at ff_hot went from +8 to -11.3 mV. The drivers were reverted. A lean driver must switch both lines of a phase together.

ADC track switches off at ss_cold (ss_cold)
   The W = 1 kit transmission gate of the ADC load was 387 kOhm at mid-rail at ss_cold, a 39 ns time constant against the 20 ns track window. The track switch is now nfet_01v8_lvt W = 2 with pfet_01v8_lvt W = 2 L = 0.35 (8.9 kOhm at ss_cold).

Phases bench read the p level of the old matrix PMOS (all corners)
   The phases bench sets the turn-off level of the p switches from a reference device at mid-rail. After the matrix took pfet_01v8_lvt W = 30 L = 0.35, the reference stayed pfet_01v8, so the overlap, gap and skew figures were read against a threshold some 0.3 V away from that of the drawn switch (at ss_cold the p level read below ground). The reference is now the drawn device.

Phases bench too slow (ss_cold)
   A 10 ps time step forced 22,000 time points at ss_cold (4 min 42 s). The deck runs at 20 ps over 170 ns, which moved the gap by 0.5 ps at ff_cold and 3 to 5 ps at ss_cold.

Matrix tone at tight tolerances did not finish (ss_cold)
   A 100 kHz tone into the rotors and histories at reltol 1e-5, meant to read the matrix's HD3 directly, stopped on a time step too small at 1.86 us after 62 CPU-minutes of a 12 us record. The matrix is judged instead by the gain and bandwidth of two step amplitudes at the default tolerances, where even order cancels and a gain change of 0.001 stands for about -91 dBc of HD3.

Keeper delay broke the rotor benches (all corners)
   The rotor bench held hold low only from 0.5 to 20.5 ns, and with the keepers now releasing 300 ns after hold falls the history was read with its keepers still on, and at ff_cold the operating point failed on the keeper delay line. The bench now starts with hold low, and the matrix step bench steps at 500 ns, once the keepers have let go.

Bench run cut at 30 minutes
   The first step and rejection runs hit the default 30-minute limit of a signoff run. Each whole-filter bench now sets its own limit in minutes.

Gate error read on the hold edge (tt)
   The first start-up post read each gm-cell gate against its bias at the instant hold crosses vdd/2 and found 2.05 mV. That instant catches the feedthrough of the hold edge and the 70 mV dip of vbn when the boost turns off, both of which pass. The post now reads each gate 20 ns after the fall, when the gate is isolated, against its bias line 900 ns after the fall, which is the error that RB must remove later (0.18 mV).

Real-number model
-----------------

Model bandwidth high with the Cr seen from g (tt, ff_hot)
   With the effective Cr of rotor_cr in every sharing event, the model read 516.2 kHz at tt, 490.3 kHz at ss_cold and 533.2 kHz at ff_hot, 2.6 % above, 0.4 % below and 3.7 % above the step of the extracted core. rotor_cr reads the Cr from g with the g gate conducting, so its channel counts in full, while a Cr that leaves a history capacitor keeps only part of the channel charge of the gate that opens. The share block run reads the Cr as it leaves a history from the charge of 24 sharing events on both sides, 1.721 pF at tt against 1.770 pF from g (1.866 against 1.900 pF at ss_cold, 1.560 against 1.606 pF at ff_hot), and the model's stages now share with it. The model then read 502.1, 481.7 and 518.5 kHz against 503.3, 492.2 and 514.0 kHz from the step (step bench, ``signoff sim``, extracted core, 2026-12-21), 0.2, 2.1 and 0.9 % apart, and 491.3 and 514.1 kHz at ss_hot and ff_cold against 497.7 and 507.8 kHz, 1.3 and 1.2 % apart. The step's own stage fit shows what the model still leaves out. Stage 1 reads 0.96387 at tt against 0.96453 for stages 2 and 3, the leak of the CMFB's sense resistors on h1, and stage 4 reads 0.9643, the ADC load on the output. At ss_cold stages 2 and 3 read 0.96530 against the model's 0.96581.

gm block run too slow (tt)
   The first gm-cell block run, at reltol 1e-4 with a 50 ps step limit, took 1,005 CPU-seconds for 10.5 us. At reltol 1e-3 with trtol 50 and no step limit within a phase it takes 55 to 96, depending on what else the machine runs, and the Cr readings move by less than 0.05 % over the first 1.5 us. HD3 read -75.1 dBc, against -76.1 dBc in the run at reltol 1e-4, whose g node carried four off gates where the deck now has their estimated capacitance. At reltol 2e-3 HD3 read -90.1 dBc with the sign of the cubic term turned, so the deck stays at 1e-3. Phase edges of 0.2 ns in place of 0.1 ns saved 24 % of the time but moved HD3 from -75.1 to -68.1 dBc, so the edges stay at 0.1 ns.

Smooth phase edges misread the Cr (tt)
   Phases made by a behavioural source as a steep sigmoid of a sine, without breakpoints, cut the time points by more than half, but the Cr readings at the end of integration moved by up to 18 % against the pulse sources. The deck keeps pulse sources through 200 Ohm.

Faults that the common-mode loop absorbed (tt, ss_cold)
   Four slips in the gm-cell left HD3 below -40 dBc because the trim of the CMFB took up most of the change, and the Cr is reset every phase, so g stays clear of the rails: both PMOS gate resistors on vbn (HD3 -85.5 dBc at tt, -67.4 dBc at ss_cold), both NMOS gate resistors on vbp (-57.1 and -75.4 dBc), the NMOS ten times too wide (-45.9 dBc at tt, -49.1 at ss_cold, -46.4 at ff_hot) and the NMOS at L = 0.35 um (-66.0 and -51.6 dBc). The trim can only add PMOS current, so the PMOS drawn ten times too wide outruns it, each Cr ends its phase within 50 mV of vdd, and HD3 reads -36.4 dBc at tt and -27.8 dBc at ss_cold. That slip is the circuit fault of the hd3 row.
