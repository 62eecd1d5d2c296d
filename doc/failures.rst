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

Sequencer
---------

Wrapper listed as a leaf cell
   With crlpf_logic listed among the signoff cells, its file was read without substituting $ROOT and ngspice could not open the compiled design. The wrapper is included by the decks only.

Enable racing the clock
   The benches first raised en about 50 ps after a clock edge, so a small shift in loading could move the release, and every later instant, by one period. en now rises mid-phase (102.5 ns).
