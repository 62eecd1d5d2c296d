Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no simulation. A second reading of the plan added two start-up cases (S1 and S2). Each row gives the failing case, its severity, the change made, and the bench or test that covers it now. Rows whose test needs the slow, fast and mismatch corners are run at every corner by ``signoff run`` already, but the corners are not yet closed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - On enable, the 20 uA bias diode charges about 41 pF of coupling and gate capacitance. vbn reaches only 0.31 V when hold falls, after which the gates settle through RB Cc of 170 us, so the gm-cell is nearly off at the step. An operating point with en high would hide this.
     - fatal
     - Nine boost diode fingers at the same Vgs carry nine times the current while en and hold are high. Source switches cut the gm-cell in standby. hold lasts 960 ns. Every whole-filter bench starts from a 100 ns supply ramp with every node at 0 V (``uic``).
     - ``startup`` prints the largest gate-to-bias error left when hold falls (row ``gate_settling``, 1 mV). ``step`` compares the step gain after a cold start with the gain after a standby exit (row ``standby_gain_match``, 0.05 dB at tt).
   * - 2
     - A gm-cell NMOS of W/L = 20 at L = 1 um gives about 20.6 nV/rtHz of flicker noise alone.
     - fatal as sized
     - NMOS gate area of at least 250 um2 (72/3.5), Cc raised to 40 pF.
     - ``gm`` prints per-device noise with the NMOS flicker term. ``noise`` gives the noise row.
   * - 3
     - At a constant bias current, gm moves +1.65 dB at -40 C and -1.15 dB at 85 C. With the MIM corner, ff_cold reaches 12.0 to 12.3 dB at a nominal 9.1 dB.
     - serious
     - The bench current is proportional to absolute temperature (corner parameter ibias). Nominal gain 9.0 dB. CH is drawn from the Cr unit.
     - Row ``gain`` at every corner from ``step``.
   * - 4
     - The rule that phase k rises once phase k-1 and its complement have fallen never holds, because ph(k-1)_b rises as phase k-1 ends. The ring stalls after phase 0 or overlaps.
     - fatal as written
     - ph(k) rises, and ph(k)_b falls, only after ph(k-1) has fallen and ph(k-1)_b has risen past turn-off at the far-end gates, and only while every other phase is off.
     - ``phases`` with both rotors and histories as the load, including a token reload and en falling mid-phase, prints the gap and any overlap. No overlap at tt, ss_cold and ff_cold. The gap is 173 ps at ff_cold, but 409 ps at ss_cold against the 300 ps budget, which is listed as open.
   * - 5
     - The 6 MHz tone at the output is about 0.35 mV. The step's tail leaks 7.5 mV into a DFT bin, and the tone lies below reltol times the signal.
     - serious (measurement)
     - Joint least-squares fit of offset, slope and the 6 MHz sine over three whole periods, starting 2 us after the tone, on the output sampled at every phase end. A null run with the tone off runs beside the tone run. The plan asked for reltol 1e-5, but one transient of 3.6 us took more than 40 minutes even at reltol 1e-4. The deck uses the default reltol of 1e-3 with vntol of 10 uV, about 30 dB below the 0.3 mV tone, and the null run shows the numerical floor that results.
     - ``tests/test_reject.py`` on the ideal four-stage recursion (step alone below -70 dB, tone alone 58.0 dB). ``reject`` stops with an error unless the null run reads at least 20 dB lower.
   * - 6
     - Reset charge of both sides flows into vcm, so the common-mode load per side is 1.4 kOhm + 2 Z_vcm. A loop set on 1.4 kOhm alone loses about 19 degrees at a 10 MHz crossover.
     - serious
     - Loop designed against 1.4 kOhm + 2 Z_vcm with a crossover near 2 MHz. 160 pF of vcm decoupling.
     - Row ``cmfb_phase_margin`` from ``startup`` (second-order fit of a common-mode step on the rotating load).
   * - 7
     - From a cold ramp, the keepers tie 405 pF to vcm. Through 5 kOhm the history nodes reach only 0.25 V at hold fall, and the output common mode is 16 mV or more off at 2 us.
     - serious
     - A 250 Ohm divider switched on while en and hold are high. A weak keeper divider holds vcm in standby.
     - Rows ``cm_settling`` and ``cm_settling_mismatch`` from ``startup``.
   * - 8
     - The sensed mean lies halfway up each integration ramp, so the output error is 1.12 (Vos + dvcmref) - 0.12 dvcm. A 5 mV OTA offset alone gives 5.6 mV.
     - minor
     - Budget of 7 mV at 3 sigma. OTA input pair of 80 um2 and loads of 256 um2, vcmref resistors of 705 um2 each.
     - Row ``cm_settling_mismatch`` (six fixed-seed samples at tt).
   * - 9
     - 60 CPU-seconds per simulated microsecond is a central estimate. At 75 the 30-minute aim of CI is missed.
     - minor
     - The rate is measured on every tt step run and recorded.
     - ``step`` prints ``cpu_s_per_us``. The README records it and the CI wall time.
   * - 10
     - Adding five events of kT/Cr overstates the noise, because the first three sharing events largely cancel.
     - minor
     - kT/C is computed event by event through the recursion, with charge conservation at each switch opening.
     - ``tests/test_noise.py`` compares it with a fixed-seed Monte Carlo of six rotating capacitors.
   * - 11
     - RB noise is largest at ff_hot, where RB is lowest.
     - minor
     - Cc of 40 pF and RB of at least 2.1 MOhm at res low.
     - Row ``noise`` at ff_hot.
   * - S1
     - vdd and en rise together. The sequencer's only reset is en low, and on silicon its flops can wake with the hold counter finished, so hold never asserts and the gates settle through RB Cc. The d_cosim logic needs no supply and reads the foot of the en ramp as a clean reset, so a bench would pass.
     - serious
     - en must stay low until vdd is within range (pin table of the datasheet). Every whole-filter bench ramps vdd with en low and raises en after the ramp.
     - The benches' enable waveform. No power-on reset is built, so a supply ramp with en high remains outside the operating conditions.
   * - S2
     - Enable from standby at ss_cold. If vbp rests near vdd in standby, the boosted mirror needs well over the 960 ns hold to pull it and the PMOS gates down, and the common mode fails at 2 us.
     - serious
     - In standby, vbp, vbn and every gm-cell gate are parked at vss with the PMOS diode and source switches off, so a standby exit starts like a cold ramp.
     - ``step`` enters standby for 0.5 us after the first step and prints the gate error at the next hold fall and the common mode 2 us after the second enable (rows ``standby_gate_settling`` and ``standby_cm_settling``, every corner).
