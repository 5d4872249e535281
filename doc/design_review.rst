Design review
=============

The plan was reviewed twice before any circuit existed, each time by reading and hand calculation against the specification, with no circuit simulation. The first round found findings 1 to 10, and the plan was fixed for them. The second round found cases R1 to R3. R1 and R2 were then worked through with the first circuits, and R3 with the model. After the first circuit, the revised pair bias was reviewed (R2-1 to R2-5, with M1 to M6 found by running the landed project), and the concrete bias network and common-mode damping were reviewed once more before they were built (R3-1 to R3-7). The bank resize for the extracted core and the plate pull-downs were reviewed before they were built (R4-1). With the model built, the filtered head line was reviewed as a plan (R5-1 to R5-5, with M7 to M9 found by running the landed project), and the concrete filter, which the head's gate current forced away from that plan, was reviewed before it was built (R6-1 to R6-7, with M10 measured on the first trial and M11 in the whole run that followed). Every test or run named below exists in the project unless it is listed as pending.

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
     - rows aux_ratio_low and aux_ratio_high (tank bench); the tuning bench printed the drain impedance at 3f0 from the pair's channel currents while the pair was simulated as a schematic, and no longer does, because the extracted pair's devices carry no names to read
   * - 2
     - An .ac of the live circuit cannot find the upper resonance, because the pair's gain at its DC point moves both poles (a 5 mS pair reads the ratio as 3.25, 10 mS as 3.82).
     - serious
     - The tank bench drives each block with the running swings, takes the fundamental charge of every port and solves the capacitance matrix with the transformer's inductance matrix. The pair's matrix comes from two drives, so Cgd between the windings is kept.
     - tank bench; tests/test_tank.py (ideal tank read as 3.00 ± 0.01) and tests/test_tank_bench.py (a known bridge capacitance recovered from two drives)
   * - 3
     - The pair's Cgd (about 16 fF per gate node) bridges the windings, raises ωH/ω0 by 3 to 5 % and moves a two-capacitor model's frequency by about 1 %.
     - serious
     - X is centred with the real pair in the tank bench, whose matrix carries the bridge. The model's own frequency comes from the same block simulations, with the bridge, at codes 0, 8 and 15.
     - aux rows; model_frequency (model bench, 0.75 % at tt, CI run of commit 1265507)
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
     - The model counts the head as a slow node: a 50 uA step at vtop in the kick run gives df/dI (-48 MHz/mA at tt), and the head's current noise comes from .noise with vtop held. The head's noise then made 83 % of the level at 1 MHz, so the mirror's channel length went from 0.5 to 2 um (doc/notes/head-mirror-noise.md). A slower filter was not tried, because it breaks start-up.
     - rows flicker_corner and pn_1mhz (model bench, which prints df_di_head_mhz_per_ma and share_vtop_pct); runs/model_attempts.md
   * - 8
     - 129 separate injection runs would cost about 16 CPU-minutes a corner.
     - serious
     - One transient carries all 48 kicks (16 at each fast node) and the slow-node steps, and needs no reference run, because the phase steps are read against the run's own crossings. The .noise runs at 16 operating points are separate and cheap.
     - runs/cpu_time.md (the model bench's CPU time at each corner of the CI run)
   * - 9
     - The pushing bench with vtune at vdd/2 adds about 50 MHz/V.
     - minor
     - vtune is held at a fixed 0.6 V through a loop-filter impedance in every bench.
     - row pushing
   * - 10
     - The lumped transformer has no temperature dependence.
     - minor
     - None in the design, because the specification defines the transformer by its Q alone. A sensitivity run with both Q 20 % lower is recorded for the datasheet.
     - ``make xfmr-q``, recorded in runs/xfmr_q.md (model and start-up at ss_hot, code 0)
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
     - The model bench runs codes 8, 0 and 15 at every corner, and its rows take the worst code.
     - runs/model.md

Revised pair bias
-----------------

At ss_cold codes 0 to 8 of the first circuit did not start, because the joined centre taps put the NMOS Vgs and the PMOS Vsg in series across vtop. The PMOS gates are now coupled from the gate winding through MIM and biased from vtop. The review of that plan worked by reading and hand calculation, and M1 to M6 were measured on the landed first circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R2-1
     - At ss_cold, code 0, no single DC-point headroom rule can be met while the pair carries the head current.
     - serious
     - The rule is split. At the DC point the head keeps at least 0.15 V of Vds with a bias fraction of 0.2 (0.167 V at ss_cold, code 0). In oscillation vtop less the drains' common mode and vtop less the drains' top are printed at every code.
     - tuning bench figures dc_pair_code0_ma, dc_head_vds_code0_v, vtop_minus_cm_codeN_v and vtop_minus_drain_top_codeN_v; row pair_headroom of the pair's own configuration; rows startup and startup_mismatch
   * - R2-2
     - A 10 uA divider gives the PMOS gates a time constant of 19 to 32 ns, so the pair starts starved.
     - serious
     - About 40 uA in a 20 kΩ and 5 kΩ rppd divider, 8.5 kΩ to each gate.
     - rows startup (ss_cold, code 0: 124 ns on the schematic) and startup_mismatch
   * - R2-3
     - A kick train misreads the slow nodes (bias tap, vtop, vtune).
     - serious
     - The PMOS bias and the head enter the model through current steps in the kick run, read as settled frequency changes with a single pole fitted, and vtune through Kvco from two runs 50 mV apart. Their densities come from .noise. The PMOS gate's kicks keep only their fast part, since its slow part is the bias node's.
     - tests/test_isf.py (a node with a known 10 ns pole is read within 3 %, where a 4 ns wait reads a third of it); the model bench prints kvco_mhz_per_v, df_dv_pmos_bias_mhz_per_v and loop_filter_pn_1mhz_dbc
   * - R2-4
     - The bank plates drift after the supply ramp, so a frequency window and the model's kicks see a moving carrier.
     - serious
     - The tuning and pushing benches start from the powered DC point, where the plates and the PMOS bias begin at their DC values, and print their drift. The swing still moves the plates (R3-2).
     - drift_codeN_mhz_per_ns and drift_max_mhz_per_ns (tuning), drift_supplyN_mhz_per_ns (pushing); the model bench presets the plates, wells and bias nodes from a short run, waits 90 ns, prints model_drift_mhz_per_ns and stops if it is not below 0.001 MHz/ns after a second, longer wait; ``make model-null`` records the zero-charge kicks at code 15 in runs/model_null.md
   * - R2-5
     - The model's run costs more than its CPU budget.
     - minor
     - The model starts from the powered DC point with its nodes preset and one start kick, keeps the slow nodes out of the kick train, and runs 16 kicks a node 3 ns apart.
     - runs/cpu_time.md (the model bench's CPU time at each corner)
   * - M1
     - ``make sim`` printed nothing, because it parsed the first line of ``signoff sim``, which is cut after 20 figures.
     - serious
     - ``make sim`` reads the row lines of ``signoff sim`` through tools/sim_figures.py.
     - tests/test_sim_figures.py on a saved ``signoff sim`` output; ``make sim`` in a clean clone
   * - M2
     - The start-up bench's .noise reads about three times more at the hot corners, for a reason not found.
     - serious
     - The excess comes from the varicap's accumulation-layer noise, which the kit's model takes from the zero-bias conductance with a mobility exponent of 40 in temperature. The benches that use .noise set racnoise 2 on both varicap groups, which brings .noise within 0.2 pA/√Hz (1.4 %) of 4kT Re(Y) at every corner (doc/notes/varicap-noise-hot.md). The rhigh and rppd resistors make thermal and flicker noise in .noise.
     - ``make noise-sources``, recorded in runs/noise_sources.md
   * - M3
     - A code step while the oscillator runs let the plates half-conduct and dropped or stopped the oscillation.
     - serious
     - A code-step bench records the least amplitude and the frequency settling of the steps 7 to 8, 8 to 7, 0 to 15 and 15 to 0. An NMOS pull-down on every bank plate, gated by its bit's switch node, grounds the plates as a bit turns on (R4-1). The switch drivers are 6 um / 12 um, so a switch passes its lossy partly-on range quickly. The step 15 to 0, which turns every bit on at once, still keeps only 0.499 of the final amplitude at one of four phases, a miss listed in the pending list with three recorded attempts (runs/codestep_attempts.md); every other step keeps at least 0.528.
     - ``make codestep``, recorded in runs/codestep.md
   * - M4
     - The tuning deck saved every node.
     - minor
     - The decks save only the nodes that their measurements read.
     - runs/cpu_time.md
   * - M5
     - The raw ISF is flat over the bottom of the drain wave but not over the top, where the PMOS conducts.
     - serious
     - The tuning bench prints the drain's rise-to-fall slew ratio and the shares of a period near its top and bottom at codes 0, 8 and 15. The capacitor on the drain tap (R3-1) was chosen with them in view.
     - slew_ratio_codeN, top_flat_codeN and bottom_flat_codeN (tuning); row flicker_corner (model bench, which prints Γdc and Γrms at dp, gp and the PMOS gate); tests/test_isf.py (a sine and a symmetric square give no DC term, edge asymmetry gives its DC term with the right sign in both orders)
   * - M6
     - With the centre taps joined, the drains' common mode rings at about 9 GHz whenever the differential mode is small.
     - serious
     - The centre taps are brought out of the transformer (ports ctd and ctg) and joined through about 0.5 kΩ of rppd in the pair, with 1.1 pF of MIM from the drain tap to vss. The start-up bench seeds both modes with independent noise at each drain.
     - row common_mode_damping at every corner; fault joined_centre_taps, which must fail that row

Bias network and common-mode damping
------------------------------------

The concrete circuit was then reviewed before it was built, with one-off simulations of a trial netlist. The reviewer had the specification, the plan and the trial, and no part in the design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R3-1
     - Without a differential seed the differential mode still grows from the circuit's numerical asymmetry, and its 2f0 ripple on the drains' common mode (155 to 261 mV peak to peak at code 15) would read as an undamped common mode.
     - serious
     - The common-mode figure is fitted to the envelope only while the differential swing stays below a tenth of the kicked envelope. The 2f0 ripple itself came from the damping resistor, which left the drain tap floating at 2f0 and skewed each drain's edges (slew ratio 1.58 at tt, code 8). A 1.1 pF MIM from the drain tap to vss returns it, and the ratio is 0.92 with equal flats.
     - row common_mode_damping; tests of the fit on a known decay, a growing ring and a growing differential mode with its ripple; fault joined_centre_taps
   * - R3-2
     - Starting from the powered DC point does not settle the plates, because the swing moves them (about 120 ns). The carrier still drifts 0.01 MHz/ns, which the model's kicks cannot accept.
     - serious for the model, minor for the frequency rows
     - The drift is printed (0.015 to 0.04 MHz/ns at 60 to 80 ns on the schematic). The model presets the drains and gates at their running common mode and the plates at their DC bias, so the swing finds the plates where they settle, and waits 90 ns: the drift before its kicks was 0.0002 to 0.0008 MHz/ns in the CI run of commit 1265507.
     - drift figures of the tuning and pushing benches; model_drift_mhz_per_ns (model bench)
   * - R3-3
     - The drains' top reached vtop at ff_cold and ff_hot, code 15, with the taps apart and no drain-tap capacitor.
     - serious
     - With the drain-tap capacitor the drains' top stays below vtop at four corners, but at ff_hot it rises 2.3 to 2.7 mV above it at codes 3, 7 and 15 (CI run of commit b879829). The drains are voltage-limited at the top of the wave at the fast corners. With the 2 um mirror it rises 0.4 and 4.9 mV above vtop at ff_hot, codes 7 and 15 (CI run of commit 1265507), and with the filtered head line up to 8.3 mV (whole run of commit cce51ec). With the 0.18 um PMOS and the windings at 0.935 of their inductance the drains' top stays at least 8.9 mV below vtop at every corner, codes 7, 11 and 15 (whole run of commit 05f08de), and the budget is met.
     - vtop_minus_drain_top_codeN_v (tuning); row flicker_corner (at most 317 kHz over codes 0, 8 and 15 at the five corners, CI run of commit 1265507)
   * - R3-4
     - The bias network's thermal noise, with about 150 MHz/V from the PMOS gates, is about -116 dBc/Hz at 1 MHz by itself.
     - serious
     - The model counts the divider and both gate resistors through the PMOS gates' common mode, stepped in the kick run (about 100 MHz/V). The bias network makes 4 to 23 % of the level at 1 MHz over codes and corners, about -120 dBc/Hz alone at tt, code 8 (CI run of commit 1265507).
     - pn_1mhz (model bench, share_bias_pct)
   * - R3-5
     - The MOS shares of CD and CG cannot be brought within 3 points without breaking the frequency rows, and about 30 % of the ff_cold shift of the upper-resonance ratio does not follow the MIM corner.
     - serious
     - The budget is missed and listed in the pending list. The upper-resonance rows are held directly, and the tank bench prints the shares.
     - rows aux_ratio_low, aux_ratio_high, aux_ratio_tuned_low and aux_ratio_tuned_high; mos_share figures of the tank bench
   * - R3-6
     - The PMOS gates' time constant was 11.3 ns at the ss corners, because vtop follows the gates through the head and bootstraps the divider.
     - minor
     - 8.5 kΩ to each gate instead of 10 kΩ.
     - rows startup and startup_mismatch
   * - R3-7
     - Separating the taps moves the carrier by -0.23 % (tt, code 8), which the tank bench, with its taps on a fixed source, cannot see.
     - minor
     - Counted against the model row. In the CI run of commit 1265507 the model's frequency is 0.75 % above the transistors' at code 0, 0.16 % at code 8 and 0.27 % at code 15 at tt.
     - model_frequency (model bench)

Bank resize for the extracted core and plate pull-downs
-------------------------------------------------------

Simulated extracted, the drawn blocks lowered the tank by 4 to 9 % (doc/notes/extracted-tank-shift.md). A resize of the bank from a linear model of the tank bench, and an NMOS pull-down on every bank plate gated by its bit's switch node (a new bias path, for the code-step dips), were reviewed before they were built. The reviewer had the specification, the plan and the landed circuits, no part in the design, and ran one-off simulations of copies: the extracted tank bench at the five corners with the planned sizes, the bank alone with and without the pull-downs at codes 0, 7, 8 and 15, a 15 to 0 step of the bank at ff_cold at four step phases, and the whole oscillator stepped 7 to 8 and 0 to 15 at tt at four phases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R4-1
     - The planned sizes put code 8 at 2.4865 GHz on the extracted tank bench at tt, and about 2.480 GHz on the tuning bench with the pull-downs, against 2.40 to 2.48 GHz. Removing the fixed gate MIM row took about 49 fF of differential gate capacitance, where the linear model assumed 40 fF.
     - serious
     - The bank was sized on the extracted tank bench, not on the linear model. The fixed drain MIMs are 5.30 um and the gate branches 1.03 times the drain branches' scaling, which keeps the bank's step ratio away from its 0.88 ceiling with the pull-downs in place (the reviewer measured +0.008 from the pull-downs).
     - f_mid (tuning, extracted, tt); tank_f8_ghz; step_ratio in the bank's own configuration; aux_ratio_tuned_high at ff_cold

Found sound in the same review: the pull-downs move the upper-resonance ratio by less than 0.001, add 1.0 fF on each winding at code 15 (about 8 MHz at code 15), raise the off-state Q slightly and leak about 2 nA at ff_hot. At ff_cold the plates swing from -0.115 to 1.457 V with or without them, also through a 15 to 0 step at four phases, so no junction conducts and no device sees more than 1.5 V. Bits that turn off re-bias their plates as before, and the pull-down never conducts against a closed switch. In the whole oscillator at tt, with the pull-downs, the amplitude kept at least 0.75 of its final value on 0 to 15 and 0.77 on 7 to 8 over four step phases, where one phase without them gave 0.57 and 0.49.

Filtered head line
------------------

With the corners closed and the model built, phase noise at 1 MHz stayed missed (about -106.5 dBc/Hz at code 15, tt, model), about three quarters of it the head current's noise through the frequency's sensitivity to that current. The plan filters the head's gate line from the mirror's diode with high-ohmic poly, bypasses the filter from the supply ramp and after every code edge with a one-shot, and moves the code steps to head segments whose drains are steered into vtop or a dump node. The reviewer had the specification, the plan, the landed bias block and the measured figures, no part in the design, and worked by reading and hand calculation. M7 to M9 came from running the landed project in a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R5-1
     - A code step 7 to 8 steers a segment's drain from vtop towards vss. Its gate-drain overlap puts about 108 fC on the line, so the head current moves 2 to 9 % and the carrier is still 2 to 4.6 MHz off after 1 us, which a 1.2 us code-step run reads as settled.
     - serious
     - Each edge of any code bit re-closes the bypass for about 450 ns (a one-shot timed from a copy of the reference), and each steered drain goes to a dump node held near vtop's level by rppd. The code-step run reads the head current 1 us after the step against the DC point at the new code (at most 0.2 %) and the least amplitude share at four step phases of each step (at least 0.5). With the 0.18 um PMOS and the 6 um / 12 um bank drivers the step 15 to 0 keeps 0.499 at one phase, a miss listed in the pending list (code-step run of commit 0fc122c), and every head current is within 0.120 % of its DC point.
     - make codestep (runs/codestep.md, tt only)
   * - R5-2
     - With 15 dB on the diode side, code 15 at ff_hot reaches only -110.3 to -110.5 dBc/Hz, and rhigh at ff_hot is 0.66 of its tt value.
     - serious
     - At least 20 dB on the diode side at 1 MHz at every corner, with R at that corner's value, and the head's output noise at 1 MHz within 30 pA/√Hz. The tank bench prints each block's share of df/dA; the attempts to lower df/dI are recorded whether kept or not.
     - rows head_filter_loss and head_noise (bias bench, every corner); pn_1mhz (model); runs/df_da_attempts.md
   * - R5-3
     - A pole of a few kHz with R in the hundreds of kΩ needs 60 to 100 pF, and the bypassed line then settles three to five times slower; a latch that senses the diode side trips while the line lags.
     - serious
     - The head's gate current overturned the plan's R and C (R6, M10): the line carries about 95 pF. A current gain of six ahead of the filter keeps the bypassed line fast, the latch senses the line against a copy of the reference and kicks the line itself.
     - rows startup and startup_mismatch; make startup-long (runs/startup_long.md)
   * - R5-4
     - 1 mV of leakage offset across R at ff_hot moves the head current 0.8 to 1.4 % when the bypass opens, and it builds over tens of us, after every bench has stopped.
     - serious
     - Two DC points of the bias block with the bypass forced open and closed, at codes 0 and 15, with equal NMOS and PMOS halves in the bypass.
     - row head_filter_shift (bias bench, every corner)
   * - R5-5
     - A 1 MHz modulation inside CI costs about 28 CPU-minutes a corner, and a start-up long enough to see the bypass open would grow 1.5 to 2.5 times.
     - moderate
     - The model reads df/dI from a settled step with its settling time printed, checked once against a 1 MHz modulation outside CI; the bypass opening is shown by the DC comparison and by one long start-up run a corner outside CI.
     - make df-di-check (runs/df_di_check.md); make startup-long (runs/startup_long.md)
   * - M7
     - The model read the head's sensitivity 10 ns after a 50 uA step: -85 and -48 MHz/mA at codes 15 and 8, where a 1 MHz modulation gives -97 and -55, so the head path was about 1.1 dB optimistic.
     - serious
     - As R5-5.
     - make df-di-check (runs/df_di_check.md); model rows
   * - M8
     - `make sim` printed "(met, schematic, tt)" for figures of the partly extracted core.
     - minor
     - The printed source names the blocks that the configuration simulates extracted, read from its cells.
     - tests/test_sim_figures.py; `make sim` in a clean clone
   * - M9
     - The faults stage took 13.3 minutes of the clean-clone CI, most of it one single-threaded model rerun, while seven cores stood idle.
     - moderate
     - The model bench runs its codes as parallel one-thread ngspice processes.
     - runs/cpu_time.md

Gate current of the head and the gain stage
-------------------------------------------

The first bias block drawn to the plan (rhigh of 0.5 MΩ at tt, the head's own 20 pF) moved the head current 1.8 % at tt and 2.7 % at ff_hot when the bypass opened (M10), so R fell to about 40 kΩ and the line's capacitance rose to about 95 pF, and a current gain ahead of the filter was added to keep the bypassed line fast (doc/notes/head-gate-current.md). That change of a bias path was reviewed before it was built, with the specification, the plan, the landed block and a description of the change with a gain of four, 62 kΩ and 60 pF. The reviewer had no part in the design and worked by reading and hand calculation. The block as built differs from the reviewed description where the findings and the trial runs led: a gain of six, 40 kΩ and 95 pF, wider switches, and a latch that compares the line with the reference.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - M10
     - The head (2568 um² of sg13_lv_pmos gate) leaks 4.5 nA into its gate at tt and 11.6 nA at ff_hot. Across the plan's R that moves the head current 1.8 to 2.7 % when the bypass opens, against 0.5 %. Shorter devices leak less but their own flicker noise rises, and a thick-oxide head has 34 to 58 pA/√Hz of its own noise.
     - serious
     - R of about 40 kΩ at tt, 2 um devices, and 75 pF of MIM returned to vdd beside the head's gate.
     - row head_filter_shift (bias bench); doc/notes/head-gate-current.md
   * - R6-1
     - After a code edge the bypass pulls the line to the feed level, and on opening the line relaxes by the gate-current offset with RC of 2 to 4 us, so 0.2 to 0.25 % of head current is left 1 us after the step at the ff corners.
     - moderate
     - R of 40 kΩ instead of 62 kΩ and 95 pF instead of 60 pF, so the open-to-closed shift is at most 0.23 % (ff_cold) and what is left at 1 us is smaller still. The code-step run reads it at tt only; the ff corners are not run.
     - make codestep (runs/codestep.md, tt); row head_filter_shift
   * - R6-2
     - At ss_cold the latch could let go before the gain stage sinks its current, the line then drifts back 30 to 50 mV and settles at about 190 to 210 ns.
     - serious
     - The kick acts on the line itself, and the latch compares a copy of the line's current with a copy of the reference diode at 0.7, so it lets go only once the line is near its level; the kick is 3 um wide for ss_cold.
     - rows startup and startup_mismatch; make startup-long
   * - R6-3
     - The gain stage raises the diode side's noise 5.4 dB before the filter and was left out of the 30 pA/√Hz budget.
     - moderate
     - The bias bench's .noise counts every device of the block, the gain stage included.
     - row head_noise (bias bench, every corner)
   * - R6-4
     - The bypass's two halves do not share conduction: at ss_cold only the NMOS conducts, and 20 um gives 100 to 250 Ω against 0.2/gm of the feed diode.
     - moderate
     - Both halves 80 um. The residual charge of the half that conducts is counted in the code-step run's head current.
     - make codestep; rows startup and head_filter_shift
   * - R6-5
     - Steering switches of 48 and 96 um drop about 16 mV at ss_cold and leave the steered segments 0.149 V of Vds.
     - minor
     - 80 and 136 um. The tuning bench reads the head's least Vds at the segments' own drains.
     - tuning bench's head_vds_min_v; tests/test_oscillator.py
   * - R6-6
     - Codes 8 to 11 carry 22.4 units, and code 11's drain top was not printed.
     - minor
     - The tuning bench prints vtop less the drains' top at every code it runs, code 11 included.
     - tuning bench's vtop_minus_drain_top_code11_v
   * - R6-7
     - Several stated figures were optimistic (the bypassed time constant, the ff_hot shift and resistor noise, the one-shot's window at ff_hot).
     - minor
     - The figures are taken from the benches, not restated by hand. The one-shot charges from a copy of the reference, so its window is 430 to 510 ns at the five corners (bias block alone, 10 ns ramp).
     - bias bench; make startup-long

   * - M11
     - The filter lowers the white phase noise by 3 to 4 dB and the 1/f^3 level by only about 2 dB, so the 1/f^3 corner, where the two meet, rises from 151 to 317 kHz to 381 to 716 kHz (whole run of commit 29f6a14), against 400 kHz at every corner. A run at ff_cold with each device group's part of the corner printed puts 93 % of it on the pair's PMOS flicker noise.
     - serious
     - Two changes of the drawn pair were tried first (runs/model_attempts.md, Attempts on the pair). A 0.2 um PMOS took its part of the corner from 374 to 80 kHz on the schematic pair but moved the carrier 5 to 7 % down, and was not kept. The 14 um coupling MIMs left the corner at 386.5 to 686.6 kHz (whole run of commit cce51ec). The PMOS's channel length was then run from 0.13 to 0.26 um with both windings scaled to hold the carrier (runs/model_attempts.md, Attempts on the PMOS channel length). The pair is now 72.2 um / 0.18 um with both windings at 0.935 of their inductance, and the corner is 126.4 to 339.4 kHz over the corners and codes, met at every corner (whole run of commit 05f08de). Longer channels raise the PMOS bias resistors' noise and the model's frequency error.
     - flicker_corner (model); runs/model.md; runs/model_attempts.md
   * - M12
     - Between the line filter's pole and 1 MHz the head's noise rises as 1/f²; read as a spectrum, the corner was 490 kHz.
     - serious
     - Slow nodes read from 1 kHz; filter 80 kΩ, 150 pF of MIM.
     - flicker_corner; tests/test_phase_noise.py
   * - M13
     - Gate peaks were read from the DC point only; from the supply ramp the latch's overshoot took an NMOS gate to 1.53 V at ff_cold.
     - moderate
     - The 170 pF line halves the latch's slew; 1.43 V.
     - vgs_peak_startup (start-up bench)
   * - M14
     - Start-up at ss_hot took 250 ns against settled amplitude. The boost's review found its mismatch step inside a 400 ns run's drift window, and diodes joined without sink after dips.
     - serious
     - Boost, 600 ns run, sink-gated joins.
     - startup rows

Found sound in the same review: the gate current's shift within 0.5 % at every corner, the filter's loss, the gain stage's headroom at ss_cold (about 0.85 V needed), its supply dependence (about 4 MHz/V of pushing), the mismatch of the added mirrors (about 0.35 to 0.5 % sigma), the latch and one-shot on 10 ns and 1 ms supply ramps with no stuck state, the steering switches' leakage and edge overlap, and the CI time. The review also found the 1/f^3 corner improving, from the head's own 1/f part; the whole run showed the opposite (M11), because the white floor fell further. The 1 ms ramp was checked by hand only; no bench runs it.

