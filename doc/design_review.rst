Design review
=============

The plan was reviewed twice before any circuit existed, each time by reading and hand calculation against the specification, with no circuit simulation. The first round found findings 1 to 10, and the plan was fixed for them. The second round found cases R1 to R3. R1 and R2 were then worked through with the first circuits, and R3 waits for the model. Every test or run named below exists in the project unless it is listed as pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - At the lower class-F root (X = 0.074) the drain capacitance shunts the upper mode, and the drains see 29 to 39 Ω at -41° at 3f0, so the third-harmonic current still flows into capacitance.
     - serious
     - The upper root, X ≈ 0.84, where the drains see about 550 Ω at -10° at 3f0.
     - rows aux_ratio_low and aux_ratio_high (tank bench); the tuning bench prints z3_phase and z3_mag at each code
   * - 2
     - An .ac of the live circuit cannot find the upper resonance, because the pair's gain at its DC point moves both poles (a 5 mS pair reads the ratio as 3.25, 10 mS as 3.82).
     - serious
     - The tank bench drives each block with the running swings, takes the fundamental charge of every port and solves the capacitance matrix with the transformer's inductance matrix. The pair's matrix comes from two drives, so Cgd between the windings is kept.
     - tank bench; tests/test_tank.py (ideal tank read as 3.00 ± 0.01) and tests/test_tank_bench.py (a known bridge capacitance recovered from two drives)
   * - 3
     - The pair's Cgd (about 16 fF per gate node) bridges the windings, raises ωH/ω0 by 3 to 5 % and moves a two-capacitor model's frequency by about 1 %.
     - serious
     - X is centred with the real pair in the tank bench, whose matrix carries the bridge. The model row waits for the model.
     - aux rows; model_frequency (pending)
   * - 4
     - An off bank switch with plates returned to vdd sees up to 2.08 V across gate and drain; with plates returned to ground the gate-side junctions forward-bias on every negative peak.
     - serious
     - Off plates are held near 0.6 V through rhigh, on plates near 0 V.
     - row vgs_peak, which covers every sg13_lv device with bank switches included
   * - 5
     - With Q set by series resistance the drain impedance rises with frequency (301, 374 and 475 Ω), so a fixed current overstresses the pair at code 15.
     - serious
     - The head current is stepped by code3 and code2. Start-up at code 0 on ss_hot takes 97 ns.
     - rows vgs_peak and vgs_peak_step_tops; startup at codes 0 and 15
   * - 6
     - The head source has 0.06 to 0.18 V of Vds on the slow corners and leaves saturation.
     - serious
     - A long-L head and a pair wide enough to keep vtop low. The head's Vdsat is 0.14 to 0.15 V at tt, not 0.1 V, because a head sized for 0.1 V could not settle within 60 ns on the 50 uA diode. At ss_cold the pair cannot carry the head current at its DC point at all, and codes 0 to 8 do not start (doc/notes/pair-cold-start.md).
     - head_vds_min_v printed by the tuning bench at every corner; row pushing
   * - 7
     - The head source's noise reaches the tank unfiltered, and a filter slow enough for the flicker band breaks start-up.
     - serious
     - To be counted in the model, with an ISF at vtop.
     - pending with the model (flicker_corner, pn_1mhz)
   * - 8
     - 129 separate injection runs would cost about 16 CPU-minutes a corner.
     - serious
     - One transient per injection node in the model. The CPU time of each bench is recorded.
     - runs/cpu_time.md; the model's own time is pending with the model
   * - 9
     - The pushing bench with vtune at vdd/2 adds about 50 MHz/V.
     - minor
     - vtune is held at a fixed 0.6 V through a loop-filter impedance in every bench.
     - row pushing
   * - 10
     - The lumped transformer has no temperature dependence.
     - minor
     - None in the design, because the specification defines the transformer by its Q alone. A sensitivity run with both Q 20 % lower waits for the model.
     - pending with the model
   * - R1
     - The varactor on the drain winding alone has little leverage, and tuning towards either end of vtune pulls the upper resonance off 3f0 (ratios of 2.84 and 3.23 at the ends of the fine range on a lumped tank).
     - serious
     - The case held. Solved on the tank bench's block matrices at tt and code 8 (a one-off run outside CI), a drain-only varactor needs 205 fF per node of swing for the same 80.5 MHz range, and the ratio then runs from 2.90 to 3.26 between the ends of vtune. The varactor is split between both windings in the ratio X, with ports gp and gn added, and the same solve gives 3.048 to 3.054. Its gate group is sized on large-signal capacitance, because the gate swing averages the C-V curve over a wider range.
     - rows aux_ratio_tuned_low and aux_ratio_tuned_high (tank bench, vtune 0.1 V and 1.0 V, all 16 codes)
   * - R2
     - The head current depends on code3 and code2 only, so the top code of each current step has up to 10 % more swing than the codes 0, 8 and 15 that the vgs_peak row measures.
     - serious
     - The case held. With the first step currents the tuning bench at tt gave 1.38 V at code 3 against 1.30 V at code 0, and 1.33 V at code 11 against 1.23 V at code 8. The tuning bench now also runs codes 3, 7 and 11, and the step currents are set for 0.35 V of drain swing at the top code of each step.
     - row vgs_peak_step_tops
   * - R3
     - Phase noise and the 1/f^3 corner are judged at code 8 only, where the PMOS-to-NMOS ratio nulls the ISF's DC term.
     - serious
     - The model, when it is built, runs at codes 0, 8 and 15 at each corner and reports the worst to the existing rows.
     - pending with the model
