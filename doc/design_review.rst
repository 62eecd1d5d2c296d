Design review
=============

The plan was reviewed before design work by reading and hand calculation, with no simulation. A second reading of the plan added two start-up cases (S1 and S2). Each row gives the failing case, its severity, the change made, and the bench or test that covers it now. Rows whose test needs the slow, fast and mismatch corners are run at every corner and sample by ``signoff run``.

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
     - Boost groups at the same Vgs carry four (vbp) and nine (vbn) times the running current from en rising until about 525 ns later at tt. The gm-cell gates then stay on the lines until hold falls, so they follow the lines to their running value and not to the boosted one, which differs by the mismatch between the running and boost groups. Source switches cut the gm-cell in standby. hold lasts 960 ns. Every whole-filter bench starts from a 100 ns supply ramp with every node at 0 V (``uic``).
     - ``startup`` prints the largest gate-to-bias error left when hold falls (rows ``gate_settling`` at every corner and ``gate_settling_mismatch`` on six samples, 1 mV), and ``gm`` prints the same error for the gm-cell with its bias alone (row ``gm_gate_settling_mismatch``). ``step`` compares the step gain after a cold start with the gain after a standby exit (row ``standby_gain_match``, 0.05 dB at tt).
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
     - ph(k) rises, and ph(k)_b falls, only after ph(k-1) has fallen past turn-off at the far-end gates, and only while the n line of every other phase is low. The driver of each phase lets its ph fall only after its ph_b has risen, so a low n line means that the p line is off as well.
     - ``phases`` with both rotors and histories as the load, including a token reload and en falling mid-phase, prints the gap, any overlap and the edge skew of each phase, with the p level taken from the drawn matrix PMOS. Rows ``phase_overlap``, ``phase_gap_min`` and ``phase_gap_max`` at every corner; the gap reads 112 ps at ff_hot to 270 ps at ss_cold with the driver of 182 transistors (``signoff sim``, extracted core, 2026-12-21).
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
     - In standby, vbp and vbn rest on ibias, which stays biased, with the PMOS diode and source switches off, and every gm-cell gate follows them through the closed bypass. The gates of the NMOS boost groups rest on ibias too. Parked at vss, as first built, the gates left each coupling capacitor with the whole input common mode, and the common mode 2 us after a standby exit read 9.79 mV at ss_cold in the CI run of 2026-12-21. It now reads 2.50 mV there (step bench through ``signoff sim``, extracted rotor, see the design failures, "Standby exit from gates at vss").
     - ``step`` starts from the settled standby state (the operating point with en low, the sequencer in reset) and prints the gate error when hold falls and the common mode 2 us after en rises (rows ``standby_gate_settling`` and ``standby_cm_settling``, every corner). The vbp boost has sixteen units, so vbp comes down from its rest on ibias in time at slow, cold transistors with low-corner passives (``make crossed`` and the whole-filter start-up at ss_cold_low_passives, recorded in the README).

Review of the first working filter
----------------------------------

The first working filter was read block by block, with its waveforms read at the phase ends. Each row gives the failing case, the change made and the run or test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - When hold falls, the common mode of g dips about 22 mV as the boost and the RB bypass turn off, and the output common mode swings from -6 to +8 mV before it settles, so the 2 us reading is a point on that swing.
     - serious
     - The OTA tail is biased from the bench-current diode, runs at five times ibias at all times, and has no boost to end. The keepers let go about 300 ns after hold falls. The dip is now below 8 mV and gone within 150 ns.
     - Rows ``cm_settling``, ``cm_settling_mismatch`` (``startup``) and ``standby_cm_settling`` (``step``) at every corner and sample. ``doc/cm_startup.png`` (made by ``doc/plot_cm.py``) plots the output common mode against time at tt and ff_hot.
   * - R2
     - The output common mode settles 4.5 mV above that of g, which the CMFB senses. A diagnostic run read -13.0 mV left on Cr at every switch opening and vcm held about 6 mV high by reset charge through its 5 kOhm divider.
     - serious
     - vcm divider of 1.25 kOhm Thevenin. With the balanced matrix gate the offset of the histories over g spans about 12 mV across the corners, so the CMFB now senses the mean of g and h1, which halves it, and vcmref is set 0.2 % low.
     - ``startup`` prints the settled offset (``cm_settled_mv``) beside the 2 us error. Rows ``cm_settling``, ``cm_settling_mismatch`` and ``standby_cm_settling``.
   * - R3
     - Device bypass moved the start-up figures by more than a tenth of their margin, in either direction.
     - serious
     - Every whole-filter deck runs without device bypass. ``make accuracy`` runs step and startup at tt and ff_hot at ngspice's default tolerances without bypass, and startup also at reltol 1e-4, and prints each figure's move against a tenth of its row's margin.
     - ``make accuracy``, recorded in the README, where every figure held except ``gain_match_db`` (open item). ``tests/test_accuracy.py`` tests its comparison.
   * - R4
     - The phase margin was mapped from the damping of a second-order fit, which cannot see the crossover. Measured through the switching circuit, the loop had 32.6 degrees at tt.
     - serious
     - Cc of 10 pF (7.4 pF since the CMFB senses h1 too) and a fivefold OTA tail. The margin comes from the loop gain, read from series and shunt tones at vcmfb after the start-up reading, combined by double injection. With h1 sensed, the crossover at ss_hot lies at 1.18 MHz, just above the lowest tone of 1.11 MHz.
     - Row ``cmfb_phase_margin`` at every corner from ``startup``. ``tests/test_cmfb.py`` checks the measurement on a known two-pole loop with its poles in both orders.
   * - R5
     - At ss_cold the matrix pfet_01v8 is off at mid-rail and the nfet_01v8_lvt goes off some 80 mV above it. A 150 mV differential step read 1.22 dB less gain and 13.0 % more bandwidth than a 20 mV step (``make linearity`` on the drawn rotor; 1.28 dB on the schematic rotor before).
     - serious
     - The drawn core carries a balanced gate, pfet_01v8_lvt W = 30 L = 0.35 in every gate and nfet_01v8_lvt W = 50 at g, which reads a gain change of +0.0076 dB and +0.40 % (matrix_step, ss_cold, extracted rotor) against the target of 0.0087 dB. Its channel charge sets the histories apart from g by an amount that changes sign across the corners, which the CMFB's sensing of h1 (R2) brings back within the common-mode rows.
     - ``make linearity`` (switch resistance against level and the two-step-amplitude rotor bench at ss_cold), recorded in the README, and the common-mode rows at every corner.
   * - R6
     - The whole CI took 15,000 CPU-seconds with about half of the benches, and each whole-filter run repeats the start-up.
     - serious (verification)
     - Boost groups simulate as single instances, the step deck writes its vectors once, the phases deck runs at a 20 ps step, and the start-up bench's mismatch samples stop after the 2 us reading. The step bench starts from the settled standby state, the operating point with en low, and simulates the cold start beside it only at tt for the gain match, so each corner's cold start is simulated once, in the startup bench. A lean phase driver was tried and reverted, the driver of 296 transistors replaced that of 308, and one of 182 transistors replaced that in turn (see the design failures, Lean phase driver). The CI run of 2026-12-21 on commit 192c334 took 10,722 CPU-seconds and 30.5 minutes on 8 cores, against 18,368 before, so the 9,000 CPU-second target is still not met.
     - CPU-seconds and wall time of the whole CI in the README, with where the CPU goes.
   * - R7
     - A model bench would repeat the whole-filter step at each corner only to compare bandwidth.
     - budget
     - The row ``model_agreement`` reads ``step.model_bw_error_pct``, from the model run beside the step.
     - The locked row. The model is not built yet and the row stays open.
   * - L1
     - The ADC load's W = 1 track switches are below threshold at mid-rail at ss_cold.
     - minor
     - nfet_01v8_lvt W = 2 with pfet_01v8_lvt W = 2 L = 0.35, 8.9 kOhm at ss_cold.
     - Every whole-filter bench at ss_cold.
   * - L2
     - The noise estimate leaves out the kT/C of the g-side switch opening.
     - minor
     - The opening is computed as a sharing event with the g node's own capacitance (gm-cell output and rotor, about 0.57 pF at tt). Its charge stays in the chain, so in band it adds less than 0.1 %.
     - ``tests/test_noise.py`` compares the computation with a fixed-seed Monte Carlo with and without the g node. Row ``noise``.
   * - L3
     - The power row leaves out the sequencer, which runs in d_cosim.
     - minor
     - Raised again as R8 below, where the sequencer's share is simulated from transistors.
     - Row ``power``, see R8.
   * - C1
     - A change after the review of the first working filter: the CMFB senses the mean of g and h1, so one pole of the filter (near 1.15 MHz) lies inside the common-mode loop, and the path through g has half its former gain. At ss_hot the crossover falls to 1.18 MHz, 0.3 dB above the lowest loop-gain tone, and a crossover below that tone would leave the row without a figure. The case was worked through with startup runs at every corner (design failures, "CMFB crossover near the lowest tone"), not by a separate reading of the plan.
     - serious (verification)
     - Not fixed. The margin itself reads 85 degrees or more at every corner.
     - Row ``cmfb_phase_margin`` at every corner, which fails if the crossover leaves the tone plan.

Review of the filter at its corners, with the rotor drawn
---------------------------------------------------------

The design with the rotor drawn and extracted was read block by block against the specification, with its README, its signoff configurations and its open items, by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R8
     - The power row read 2.81 mW at tt from the filter's supply current with the sequencer in d_cosim, which draws nothing from vdd and charges the phase drivers' inputs from its output bridges. An estimate of the sequencer from the kit's Liberty data (0.25 mW) put the IP at about 3.06 mW, over the 3 mW limit, while the row printed as met.
     - serious
     - ``make -C rtl`` synthesizes the sequencer for sky130_fd_sc_hd with yosys and writes it as a netlist of the kit's standard cells, with each cell's pins placed by name from its .subckt line. The step bench simulates it at tt beside the whole filter, from the fixture's clock and enable into the phase drivers on a supply of their own, and adds its supply power over the same 20 rotations (0.207 mW). The vcm divider went from 1.25k to 1.5k Thevenin, which brings power_mw to 2.910 mW (``signoff sim`` of step at tt, 2026-12-21). The design target of 2.7 mW is not met, because three softer dividers left the CMFB without a crossover at ff_hot (design failures, Power margin from a softer vcm divider).
     - Row ``power`` from ``step.power_mw``, printed with ``filter_power_mw`` and ``logic_power_mw``. ``tests/test_logic_netlist.py`` catches a swapped pin in the netlist writer.
