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

Rotor, history and phase drivers
--------------------------------

Switch on-resistance (ss_cold)
   A transmission gate of W = 12 um measured 1080 Ohm at mid-rail (0.81 V). With body effect the PMOS threshold is 1.04 V, so the PMOS is off there, and the nfet_01v8_lvt threshold is 0.74 V. The gates are now W = 30 um, which gives 428 Ohm at ss_cold and 99 Ohm at tt, at the cost of about 0.9 pF on each phase line.

Cr larger than drawn (tt)
   With 0.40 pF units, Cr came out at 2.00 pF, because the twelve 30 um switches on each Cr node add about 0.39 pF. The units are now 12.6 by 12.6 um, and CH rose from 112 to 129 units to keep CH/Cr at 27.1 with the parasitics.

Phase gap too long (tt)
   The first phase driver had five gate levels between q(k) and the line, and its last inverter drove a 0.9 pF line at a fanout of about 25, which gave a 540 ps gap. Shared line sensors, a rest signal computed ahead of the edge and a NOR3 and NAND3 pair driving 30/60 um buffers bring it to 252 ps. The gap at ss_cold is still 409 ps against the 300 ps budget (see the open items).

Sequencer
---------

Wrapper listed as a leaf cell
   With crlpf_logic listed among the signoff cells, its file was read without substituting $ROOT and ngspice could not open the compiled design. The wrapper is included by the decks only.

Enable racing the clock
   The benches first raised en about 50 ps after a clock edge, so a small shift in loading could move the release, and every later instant, by one period. en now rises mid-phase (102.5 ns).

Benches
-------

Whole-filter transient too slow (tt)
   The first step run took 415 CPU-seconds per simulated microsecond, seven times its budget of 60, because every phase takes about 125 time points with about four Newton iterations on some 500 transistors. The transient decks now use KLU with device bypass, reltol = 2e-3, vntol = 1e-5 V, abstol = 1e-10 A and chgtol = 1e-13 C, which gives 167 CPU-seconds per microsecond. The fit residual read 0.054 % before and 0.055 % after, although the core was also resized between the two runs. The rejection deck keeps the default reltol of 1e-3, because its tone is only 0.3 mV at the output.

Rejection run too slow at reltol 1e-4 (tt)
   One 3.6 us transient of the rejection deck ran for more than 40 minutes at reltol 1e-4 without finishing. The deck now runs at the default reltol with vntol = 10 uV, and the null run checks the floor that this leaves.

Null run lost after a reset (tt)
   The first rejection deck ran the tone, then set the tone to zero, reset and ran again. The d_cosim instance of the sequencer does not survive an ngspice reset ("mismatched XSPICE/co-simulator input counts"), and two d_cosim instances with Icarus cannot share one ngspice process either. The rejection bench is now a command that runs the tone and the null transients as two ngspice processes on the corner's header and netlist.

Bench run cut at 30 minutes
   The first step and rejection runs hit the default 30-minute limit of a signoff run. Each whole-filter bench now sets its own limit in minutes.

Gate error read on the hold edge (tt)
   The first start-up post read each gm-cell gate against its bias at the instant hold crosses vdd/2 and found 2.05 mV. That instant catches the feedthrough of the hold edge and the 70 mV dip of vbn when the boost turns off, both of which pass. The post now reads each gate 20 ns after the fall, when the gate is isolated, against its bias line 900 ns after the fall, which is the error that RB must remove later (0.18 mV).
