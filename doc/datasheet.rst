ORALO datasheet
===============

ORALO is a 2.4 GHz LC oscillator on IHP SG13G2, made for the radio of a wearable health patch. A complementary cross-coupled pair of sg13_lv devices drives the primary of a 1:2 transformer, and the NMOS gates are driven from the secondary. The PMOS gates are coupled from the secondary through MIM capacitors and biased at 0.2 of the pair's supply node (vtop). The gate winding's capacitance is set to 0.84 of the drain winding's, which places the tank's upper resonance at three times the carrier. The third-harmonic current of the pair then flows into the tank's resistance, the drain wave takes the squarish class-F shape, and little of the devices' 1/f noise is converted into close-in phase noise (Chen et al., "Flicker Phase-Noise Reduction Using Gate–Drain Phase Shift in Transformer-Based Oscillators", Sections III and IV). A 4-bit MIM bank tunes coarsely, an accumulation-mode MOS varactor on both windings tunes finely, and an inverter buffer drives 50 fF per side.

At the typical corner the oscillator runs at 2.4419 GHz at code 8 with vtune at 0.6 V and draws 2.99 mW from 1.2 V, core, bias and buffer together (whole run). The 16 codes and the fine range of vtune cover 2.1555 to 2.8161 GHz at tt (tuning-curve run). At tt the phase-noise model estimates -114.0 dBc/Hz at 1 MHz for code 8 and -112.2 dBc/Hz for code 15 (whole run). The phase-noise row of the specification is met at every corner, with -112.12 dBc/Hz at worst (ff_hot, code 15), and so is the 1/f\ :sup:`3` corner row, with 388.7 kHz at worst (ff_cold, code 0).

Block diagram
-------------

::

                    ibias   code0..3
                      |       |
    vdd ----------- oralo_bias ------- vtop
      feed diode x6 -- R 80k --+-- head segments (18.9, 3.5 and 6.8 units,
      bypass, one-shot         |   the last two steered by code2 and code3
      on ramp and code edges  170 pF to vdd   into vtop or a dump node)
                                        |
             ctd -- rdamp -- ctg   oralo_pair: NMOS gates on gp gn,
             |                      PMOS gates through MIM from gp gn,
            1.1 pF                  biased at 0.2 vtop through rppd
             |                         dp  dn        gp  gn
    oralo_xfmr: drain winding LD (tap ctd) : gate winding LG (tap ctg)
                                       |   |         |   |
    code0..3 --- oralo_bank -----------+---+---------+---+
    vtune ------ oralo_varactor -------+---+---------+---+
                                       |   |
                                   oralo_buffer ---- outp, outn (50 fF each)

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Content
   * - oralo_xfmr
     - Lumped transformer, LD 3.74 nH and LG 14.96 nH differential, k 0.7, Q 10 and 7 at 2.45 GHz, centre taps brought out.
   * - oralo_pair
     - NMOS pair (18 um / 0.13 um) on the gate winding, PMOS pair (72.2 um / 0.18 um) coupled through 14 x 14 um MIMs and biased from vtop by an rppd divider, about 0.5 kΩ between the centre taps and 1.1 pF from the drain tap to vss. Drawn.
   * - oralo_bias
     - The 50 uA reference diode, a current gain of six into a feed diode, and the head's gate line filtered from the feed by 80 kΩ of rhigh and 170 pF returned to vdd (the head's own gate and 150 pF of MIM), a pole near 12 kHz at tt. A transmission gate bypasses the filter from the supply ramp and for about 450 ns after every edge of any code bit, timed by a one-shot that charges from a copy of the reference. The head is three segments on the line (18.9, 3.5 and 6.8 units of 50 uA); code2 and code3 steer the last two into a dump node held near vtop's level instead of vtop. A start-up latch compares a copy of the line's current with a copy of the reference and pulls the line down until it is near its level. From the supply ramp until about 150 ns after the latch lets go, a start-up boost joins three more units of feed diode and sink to the feed and closes a second bypass of twice the width, so the line settles with a time constant of about 40 to 50 ns instead of about 100 ns at the ss corners. The boost pair balances on its own node, and a boost timer that only the latch empties ends it about 250 ns before the bypass opens, so code edges never restart it. Every PMOS of the mirror is 2 um long for the head's own flicker noise.
   * - oralo_bank
     - Binary MIM-switch-MIM bits on both windings in the windings' capacitance ratio, fixed drain capacitance, switch drivers, plate bias, and a pull-down on every plate that grounds it as its bit turns on. Drawn.
   * - oralo_varactor
     - sg13_hv_svaricap groups on both windings in the same ratio, wells on vtune. Drawn.
   * - oralo_buffer
     - Per side a MIM coupling capacitor, a self-biased inverter and an output inverter.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - Core, bias and buffer supply.
   * - vss
     - ground
     - Ground and substrate.
   * - ibias
     - input
     - Reference current. The pin is the gate and drain of a PMOS diode to vdd, and an external source sinks 50 uA from it.
   * - vtune
     - input
     - Fine tuning from the PLL's loop filter. It drives only the varicap wells.
   * - code0 to code3
     - input
     - Bank code, code0 the least significant bit, at vss or vdd levels. A bit at 1 removes its capacitance, so the frequency rises with the code. code3 and code2 also steer head segments away from vtop, and an edge of any bit closes the head filter's bypass for about 450 ns.
   * - outp, outn
     - output
     - Buffered differential carrier.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 10 20

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply vdd
     - 1.08
     - 1.20
     - 1.32
     - V
     -
   * - Temperature
     - -20
     - 27
     - 85
     - °C
     -
   * - Reference current sunk from ibias
     -
     - 50
     -
     - uA
     - 1 MΩ source resistance in the testbenches
   * - vtune
     - 0.1
     - 0.6
     - 1.0
     - V
     - 0.6 V held by the loop
   * - Load on outp and on outn
     -
     - 50
     -
     - fF
     - each side
   * - Bank code
     - 0
     -
     - 15
     -
     - code 8 at the band centre

The head current into vtop is set by code3 and code2, so each group of four codes has its own swing. By design the head feeds 1.46 mA into vtop at codes 0 to 3, 1.28 mA at codes 4 to 7, 1.12 mA at codes 8 to 11 and 0.94 mA at codes 12 to 15, which sets about 0.35 V of drain swing per side at codes 3, 7 and 15. The segments that are steered away still draw their current into the dump nodes, so the supply current does not change with the code, and the diode side of the mirror never sees a code step.

The corners of the specification are listed below. Every figure in this datasheet that gives a worst case is the worst over these five.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 38

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors and HBTs
   * - tt
     - tt
     - 1.20 V
     - 27 °C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - -20 °C
     - wcs
   * - ss_hot
     - ss
     - 1.08 V
     - 85 °C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - -20 °C
     - bcs
   * - ff_hot
     - ff
     - 1.32 V
     - 85 °C
     - bcs

Specification
-------------

Every row of the specification is listed with its limit, the worst figure over its corners, the corner (and for the model's rows the code) where that figure occurs, the source of the figure, its status and the run that made it. The runs are described in the table that follows. In the Source column, extracted layout means that the pair, bank and varactor were simulated from netlists extracted from their layouts and the bias, transformer and buffer from their schematics, because those three blocks are not drawn. For that reason the sign-off tool marks these rows "met on the schematic". Model means an estimate of the phase-noise model on the same extracted core, taken without trim. The model runs codes 8, 0 and 15 at every corner, and each of its rows takes the worst of the three codes, although the sign-off table names code 8 in these rows. The Corner column gives the code that set the figure. The stretch rows gate nothing. In the whole run the oscillator's configuration met its 22 gated rows and ended SIGNOFF OPEN on the planted fault ``joined_centre_taps`` alone, which is a listed miss (Known shortfalls). The pair, bank and varactor configurations ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 28 13 15 11 10 12 11

   * - Row
     - Limit
     - Figure (tt in brackets)
     - Corner
     - Source
     - Status
     - Run
   * - ``f_lowest_code``, frequency at code 0, vtune 0.6 V
     - at most 2.30 GHz
     - 2.2419 GHz (2.1870)
     - ff_hot
     - extracted layout
     - met
     - whole
   * - ``f_mid``, frequency at code 8, vtune 0.6 V, tt only
     - 2.40 to 2.48 GHz
     - 2.4419 GHz
     - tt
     - extracted layout
     - met
     - whole
   * - ``f_highest_code``, frequency at code 15, vtune 0.6 V
     - at least 2.60 GHz
     - 2.7496 GHz (2.7648)
     - ss_hot
     - extracted layout
     - met
     - whole
   * - ``swing``, least output swing over codes 0, 8 and 15, peak to peak as a share of vdd
     - at least 0.9
     - 0.9981 (1.0409)
     - ss_cold
     - extracted layout
     - met
     - whole
   * - ``power``, supply power of core and buffer at code 8, tt only
     - at most 4.8 mW
     - 2.9873 mW
     - tt
     - extracted layout
     - met
     - whole
   * - ``pushing``, largest frequency slope against supply at code 8, 1.08 to 1.32 V
     - at most 150 MHz/V
     - 30.72 MHz/V (24.34)
     - ff_cold
     - extracted layout
     - met
     - whole
   * - ``pn_1mhz``, phase noise at 1 MHz offset, worst of codes 8, 0 and 15
     - at most -110 dBc/Hz
     - -112.12 dBc/Hz (-112.23)
     - ff_hot, code 15 (tt: code 15)
     - model
     - met
     - whole
   * - ``flicker_corner``, 1/f\ :sup:`3` corner, worst of codes 8, 0 and 15
     - at most 400 kHz
     - 388.7 kHz (220.0)
     - ff_cold, code 0 (tt: code 15)
     - model
     - met
     - whole
   * - ``model_frequency``, largest error of the model's frequency against the transistors at codes 0, 8 and 15, tt only
     - at most 1 %
     - 0.509 %
     - tt, codes 0, 8 and 15
     - model
     - met
     - whole
   * - ``pn_1mhz_stretch``, phase noise at 1 MHz offset, worst of codes 8, 0 and 15, tt only, stretch
     - at most -116 dBc/Hz
     - -112.23 dBc/Hz
     - tt, code 15
     - model
     - missed (stretch)
     - whole
   * - ``flicker_corner_stretch``, 1/f\ :sup:`3` corner, worst of codes 8, 0 and 15, tt only, stretch
     - at most 150 kHz
     - 220.0 kHz
     - tt, code 15
     - model
     - missed (stretch)
     - whole
   * - ``startup``, start-up from the supply ramp to within 2 % of the final amplitude, codes 0 and 15
     - at most 200 ns
     - 150.00 ns (69.40)
     - ss_hot, code 0
     - extracted layout
     - met
     - whole
   * - ``startup_mismatch``, start-up under mismatch, every one of 8 samples at tt, codes 0 and 15
     - at most 200 ns
     - 70.70 ns
     - tt, sample 5
     - extracted layout
     - met
     - whole
   * - ``vgs_peak``, largest peak \|Vgs\| or \|Vgd\| of any sg13_lv device, bank switches included, codes 0, 8 and 15
     - at most 1.5 V
     - 1.3305 V (1.2114)
     - ff_cold
     - extracted layout
     - met
     - whole
   * - ``vgs_peak_step_tops``, the same at codes 3, 7 and 11
     - at most 1.5 V
     - 1.3337 V (1.2149)
     - ff_cold
     - extracted layout
     - met
     - whole
   * - ``vgs_peak_startup``, the same over the whole start-up run from the supply ramp, codes 0 and 15
     - at most 1.5 V
     - 1.4340 V (1.3531)
     - ss_cold, code 15
     - extracted layout
     - met
     - whole
   * - ``common_mode_damping``, drains' common-mode envelope 10 ns after a common-mode kick, as a share of the kick, codes 0 and 15
     - at most 0.5
     - 5.6e-18 (1.3e-23)
     - ss_cold
     - extracted layout
     - met
     - whole
   * - ``aux_ratio_low``, least ratio of the upper resonance to the carrier over all 16 codes
     - at least 2.85
     - 2.9832 (3.0084)
     - ss_hot
     - extracted layout
     - met
     - whole
   * - ``aux_ratio_high``, largest ratio of the upper resonance to the carrier over all 16 codes
     - at most 3.15
     - 3.0608 (3.0267)
     - ff_cold
     - extracted layout
     - met
     - whole
   * - ``aux_ratio_tuned_low``, least ratio over all 16 codes, vtune 0.1 V and 1.0 V
     - at least 2.85
     - 2.9840 (3.0085)
     - ss_hot
     - extracted layout
     - met
     - whole
   * - ``aux_ratio_tuned_high``, largest ratio over all 16 codes, vtune 0.1 V and 1.0 V
     - at most 3.15
     - 3.0698 (3.0328)
     - ff_cold
     - extracted layout
     - met
     - whole
   * - ``head_filter_shift``, largest change of the head current when the line filter's bypass opens, DC points at codes 0 and 15
     - at most 0.5 %
     - 0.4434 % (0.3062)
     - ff_cold
     - bias bench
     - met
     - whole
   * - ``head_noise``, largest output noise of the head into a held vtop at 1 MHz, bypass open, codes 0 and 15
     - at most 30 pA/√Hz
     - 20.37 pA/√Hz (18.59)
     - ff_hot
     - bias bench
     - met
     - whole
   * - ``head_filter_loss``, least loss of the line filter at 1 MHz from the feed diode to the head's gate, bypass open, codes 0 and 15
     - at least 20 dB
     - 33.63 dB (37.06)
     - ff_hot
     - bias bench
     - met
     - whole
   * - ``pair_headroom``, head source's Vds at the pair's DC point, code 0 (pair alone)
     - at least 0.15 V
     - not kept in a run record
     - tt, ss_cold, ff_cold
     - extracted layout
     - judged in the whole run
     - whole
   * - ``step_ratio``, gate-winding over drain-winding capacitance step of the bank, codes 0 to 15
     - 0.80 to 0.88
     - not kept in a run record
     - tt, ss_cold, ff_cold
     - extracted layout
     - judged in the whole run
     - whole
   * - ``varactor_ratio``, gate-group over drain-group capacitance change of the varactor, vtune 0.1 to 1.0 V
     - 0.80 to 0.88
     - not kept in a run record
     - tt, ss_cold, ff_cold
     - extracted layout
     - judged in the whole run
     - whole

Bias bench means the bias bench's second bias block, a schematic, simulated beside the oscillator with its vtop held at the oscillator's DC level. The last three rows belong to the drawn blocks' own configurations. The whole run judged them, but its record keeps only the figures of the oscillator's configuration, so their figures are not given here. In the oscillator's own configuration the head source's Vds at the DC point, code 0, is 0.201 V at ss_cold, 0.385 V at tt and 0.544 V at ff_cold, and its least Vds in oscillation is 0.2969 V at ss_hot and 0.3005 V at ss_cold (whole run). The pair's headroom at the crossings is given under Corners and crossings.

The rows ``vgs_peak`` and ``vgs_peak_step_tops`` are read in the running oscillator, and ``vgs_peak_startup`` over the start-up from the supply ramp. There the start-up latch pulls the head's line a little past its level before it lets go, so vtop and the swing overshoot. At ss_cold, code 15, vtop peaks at 0.957 V against 0.690 V running and the differential drain amplitude at 0.736 V against 0.587 V, and the pair's NMOS x11 reaches 1.4340 V 101.3 ns after the ramp's start (whole run). At ff_cold, code 0, vtop peaks at 1.026 V and the same device reaches 1.4205 V. The whole run gives 1.2270 to 1.4340 V over the five corners (1.3531 V at tt) and 1.3472 to 1.3646 V over the 8 mismatch samples at tt. The latch changes that were tried are in Gate peak during start-up.

Of the planted faults, ``gate_winding_inductance``, ``head_mirror_doubled`` and ``bypass_gates_swapped`` failed their rows in the whole run, and ``joined_centre_taps`` passed the common-mode row and stays a listed miss (Known shortfalls).

.. list-table:: Runs
   :header-rows: 1
   :widths: 14 30 16 22 18

   * - Run
     - Command
     - Finished
     - Work tree and bias block
     - Record
   * - whole
     - ``make signoff`` (``signoff run signoff/oralo.toml`` with the three drawn blocks' configurations), then ``make record``
     - 2026-12-25 18:17 UTC, records 18:23 UTC. ``make signoff`` started at 17:31 UTC and took 318.3 CPU-minutes (19099 s of user and system time) and 45.9 minutes of wall time (2751 s), with no other run on the 8 cores until its last two minutes.
     - commit 59b4f56, head line filtered by 80 kΩ and 150 pF of MIM with the start-up boost, 0.18 um PMOS, 14 x 14 um coupling MIMs, 6 um / 12 um bank drivers, model with the slow nodes' spectra, start-up runs of 600 ns
     - Figures of the last whole run, Sign-off table of the last whole run, Model runs: signoff run signoff/oralo.toml
   * - whole run of commit 893c955
     - ``make signoff``, then ``make record``
     - 2026-12-24 23:58 UTC, records 2026-12-25 00:10 UTC. ``make signoff`` took 256.0 CPU-minutes (15359 s of user and system time) and 41.1 minutes of wall time (2469 s), with no other run on the 8 cores (CPU time record).
     - commit 893c955, head line filtered by 40 kΩ and 75 pF of MIM, 0.18 um PMOS, 14 x 14 um coupling MIMs, 6 um / 12 um bank drivers, earlier model
     - Figures of the last whole run and Model runs: signoff run signoff/oralo.toml, as committed in c3ab3a3
   * - tuning curves
     - ``make tuning-curves``
     - 2026-12-24 18:56 UTC
     - commit 05f08de, head line filtered by 40 kΩ and 75 pF of MIM, 0.18 um PMOS, 14 x 14 um coupling MIMs
     - Tuning curves
   * - code steps
     - ``make codestep``, tt only
     - 2026-12-24 23:09 UTC
     - commit 0fc122c, head line filtered by 40 kΩ and 75 pF of MIM, 0.18 um PMOS, 14 x 14 um coupling MIMs, 6 um / 12 um bank drivers
     - Code steps in the running oscillator
   * - code-step attempts
     - ``benches/codestep.sp`` cut to 40 ns after the step 15 to 0, on scratch copies with the bank changed, tt
     - 2026-12-24 23:29 UTC
     - commit 965b81a and 0fc122c with the pull-downs or drivers changed, 0.18 um PMOS, 14 x 14 um coupling MIMs
     - Attempts on the amplitude dip of the code step 15 to 0
   * - long start-up
     - ``make startup-long``, codes 0 and 15
     - 2026-12-25 18:36 UTC
     - commit 59b4f56 in a fresh clone, head line filtered by 80 kΩ and 150 pF of MIM with the start-up boost, 0.18 um PMOS, 14 x 14 um coupling MIMs, 6 um / 12 um bank drivers
     - Start-up through the opening of the head filter's bypass
   * - reference noise
     - ``make reference-noise``, ff_hot, code 15
     - 2026-12-25 00:19 UTC
     - commit c598d59, head line filtered by 40 kΩ and 75 pF of MIM, 0.18 um PMOS, 14 x 14 um coupling MIMs, 6 um / 12 um bank drivers
     - Model runs: make reference-noise
   * - noise sources
     - ``make noise-sources``
     - 2026-12-25 01:09 UTC
     - commit ef9141a, head line filtered by 40 kΩ and 75 pF of MIM, 0.18 um PMOS, 14 x 14 um coupling MIMs, 6 um / 12 um bank drivers
     - Noise sources of the unpowered circuit and of the kit's resistors and varicap
   * - df/dI check
     - ``make df-di-check``, tt, codes 8 and 15
     - 2026-12-24 18:50 UTC
     - commit 05f08de, head line filtered by 40 kΩ and 75 pF of MIM, 0.18 um PMOS, 14 x 14 um coupling MIMs
     - Head-current sensitivity against a 1 MHz modulation
   * - df/dA
     - the whole run's tank bench for the shares, and block runs of four attempts
     - 2026-12-24 23:58 UTC (shares), 03:36 UTC (attempts)
     - commit 893c955 (shares) and commit 93b4efa, earlier bias block, 0.13 um PMOS, 16 x 16 um coupling MIMs (attempts)
     - Attempts on the frequency's sensitivity to the swing
   * - zero-charge kicks
     - ``make model-null``, tt, code 15
     - 2026-12-24 22:25 UTC
     - commit 7971eaa, head line filtered by 40 kΩ and 75 pF of MIM, 0.18 um PMOS, 14 x 14 um coupling MIMs
     - Model runs: make model-null
   * - transformer Q
     - ``make xfmr-q``, ss_hot, code 0
     - 2026-12-24 22:59 UTC
     - commit 0fc122c with both windings' Q lowered, head line filtered by 40 kΩ and 75 pF of MIM, 0.18 um PMOS, 14 x 14 um coupling MIMs, 6 um / 12 um bank drivers
     - Model runs: make xfmr-q
   * - mismatch
     - ``make mismatch-startup`` (ss_cold), ``make mismatch-tank`` and ``make mismatch-model`` (tt)
     - 2026-12-24 23:26, 22:12 and 22:52 UTC
     - commit 08c202e, head line filtered by 40 kΩ and 75 pF of MIM, 0.18 um PMOS, 14 x 14 um coupling MIMs, 2 um / 4 um bank drivers
     - Mismatch samples
   * - earlier whole run
     - ``bash .ci/run`` in a fresh clone, then ``make record``
     - 2026-12-23 22:40 UTC
     - commit 1265507, earlier bias block, 0.13 um PMOS, 16 x 16 um coupling MIMs
     - Model runs: signoff run signoff/oralo.toml, as committed in 6def070
   * - crossings
     - ``make crossings``
     - 2026-12-24 22:09 UTC
     - commit 08c202e, head line filtered by 40 kΩ and 75 pF of MIM, 0.18 um PMOS, 14 x 14 um coupling MIMs
     - Crossings

The earlier bias block, up to commit 97919fe, fed the head's gate straight from the 50 uA reference diode through a mirror of 2 um devices, with no filter on the line. The filtered head line (commit 479713d and later) filtered it by 40 kΩ and about 95 pF (75 pF of MIM) up to commit 8e303d1, and by 80 kΩ and about 170 pF (150 pF of MIM) from commit 3e95832. Commit 59b4f56 added the start-up boost, the block described under Blocks, which is off once the oscillator runs. Between the whole runs of commits 3e95832 and 59b4f56 the start-up times fell (from 188.38 to 150.00 ns at worst), and every other figure of the run records moved by at most 0.03 dB at the phase-noise rows, 0.1 kHz at the worst 1/f\ :sup:`3` corner, 4.9 kHz at any code's and corner's (ff_hot, code 8) and 0.03 % of the head current at the bypass opening. Commit 8e303d1 also changed the phase-noise model, which now reads the slow nodes as spectra below the offset and the 1/f\ :sup:`3` corner on L(f) (see Model). Only the whole run and the long start-up run have the start-up boost, and only the whole run has the new model. Every other run in the table was made before commit 3e95832, on the 40 kΩ filter or the earlier bias block, and those that run the model used it as it was before commit 8e303d1. None has been repeated with the new filter or the new model, and their sections say so where the difference matters. Runs on the earlier bias block are given where no later run exists. The earlier whole run is used only to compare the phase noise of the two bias blocks. The pair's PMOS was coupled through 16 x 16 um MIMs from the first drawn pair (commit b879829) up to commit 32390ab and is coupled through 14 x 14 um MIMs from commit cce51ec. The PMOS itself was 52 um / 0.13 um (26 fingers of 2 um) up to commit ebfa567 and is 72.2 um / 0.18 um (38 fingers of 1.9 um) from commit 05f08de, which also set both transformer windings to 0.935 of their earlier inductance to hold the carrier. Of the runs above, the two whole runs and the tuning-curve, code-step, long start-up, reference-noise, df/dI check, noise-source, zero-charge kick, crossing, mismatch and transformer-Q runs were made with the 0.18 um PMOS and the 14 um coupling. The others ran with the 0.13 um PMOS, the earlier windings and the 16 um coupling, and have not been repeated with the 0.18 um PMOS. The bank's switch drivers were widened from 2 um / 4 um to 6 um / 12 um at commit e40e223. The two whole runs and the code-step, long start-up, transformer-Q, reference-noise and noise-source runs have the wider drivers, and the other runs the earlier ones. The drivers set how fast a bit switches, and the larger drawn bank moved the code-step run's final carriers by 0 to 2 MHz. Between the whole run of commit 05f08de, which had the earlier drivers, and the whole run of commit 893c955, which had the wider ones (both on the 40 kΩ filter with the earlier model), the carriers fell by 1.2 MHz at code 8 and by 1.9 to 2.1 MHz at code 15, and code 0 moved by 0.1 MHz or less. Between the same two runs the model's level at code 15 rose by 0.6 dB at tt and 0.7 dB at ff_cold (and by -0.1 to 0.3 dB at the other corners), with the drain node's ISF rms at tt, code 15 up from 0.092 to 0.112, while codes 0 and 8 at tt moved by 0.1 dB or less. So large a change at one code is not what a faster switch gate would give, and its cause has not been looked into. The whole run of commit 05f08de is quoted only beside the mismatch runs and the earlier reference-noise run, which had the same drivers, and the whole run of commit 893c955 only beside the runs made on the 40 kΩ filter with the earlier model. The whole run of commit cce51ec (0.13 um PMOS, 14 um coupling), whose records were replaced by later whole runs, is quoted only where the two PMOS lengths are compared. Every run used one ngspice process on one thread.

Tuning
------

Every code was run at tt at six settings of vtune from 0.1 V to 1.0 V, and codes 7 and 8 also at the other four corners. Each point starts from the powered DC point at its own vtune, and the frequency is the mean over whole periods from 60 ns to 80 ns. The plots are drawn by ``make datasheet`` from the tuning-curve run.

.. image:: datasheet/tuning_tt.png
   :alt: frequency against vtune for codes 0 to 15 at tt

Frequency against vtune for every code at tt, with the nominal vtune of 0.6 V dotted (tuning-curve run).

.. image:: datasheet/tuning_corners.png
   :alt: frequency against vtune for codes 7 and 8 at the five corners

Frequency against vtune for codes 7 and 8, which straddle the largest bit's step, at every corner (tuning-curve run).

.. list-table:: Tuning figures (tuning-curve run)
   :header-rows: 1
   :widths: 46 30 24

   * - Figure
     - Value
     - Where
   * - Band, f(0.1 V) of code 0 to f(1.0 V) of code 15
     - 2.1555 to 2.8161 GHz
     - tt
   * - Fine range, f(1.0 V) less f(0.1 V)
     - 57.8 to 111.2 MHz
     - codes 0 to 15, tt
   * - Kvco at 0.6 V
     - 71.1 to 135.1 MHz/V, 98.9 MHz/V at code 8
     - codes 0 to 15, tt
   * - Step between adjacent codes at 0.6 V
     - 25.7 to 58.2 MHz
     - 0 to 1, and 11 to 12, tt
   * - Least overlap of adjacent codes
     - 32.1 MHz
     - codes 3 and 4, tt
   * - Least overlap of codes 7 and 8
     - 30.0 MHz
     - ss_hot
   * - Least fine range of codes 7 and 8
     - 66.5 MHz (code 7), 72.0 MHz (code 8)
     - ss_hot
   * - Largest frequency drift in the measuring window
     - 0.0218 MHz/ns
     - code 15 at 0.65 V, tt

Adjacent codes overlap at every code at tt, so the band has no gap there. The overlap at the other corners was run for codes 7 and 8 only. The frequency still drifts slowly in the window because the swing moves the bank plates after the powered start, and the whole run's tuning bench gives 0.0146 to 0.0264 MHz/ns over the corners.

Power and swing
---------------

Supply power at code 8 is 2.99 mW at tt and ranges from 2.40 mW (ss_cold) to 3.76 mW (ff_hot) over the corners, core, bias and buffer together (whole run). The earlier bias block drew 2.02 mW at tt (earlier whole run). The output swing is a share of the supply peak to peak, and its least value over codes 0, 8 and 15 is 0.998 at ss_cold (whole run).

The design keeps the drains' top below vtop in oscillation, and it stays below at every corner. The tuning bench reads the margin at the largest-swing code of each head step (codes 7, 11 and 15), where it is at least 25.1 mV at tt and 9.2 mV at ff_hot, code 15, the least (whole run). With the 0.13 um PMOS the drains' top rose up to 8.3 mV above vtop at ff_hot (whole run of commit cce51ec).

Phase noise
-----------

All figures in this section are estimates of the phase-noise model on the extracted core, taken without trim. None is a measurement or a transient noise simulation.

Model
~~~~~

The model works on the running oscillator at one corner and one code, with vtune at 0.6 V (a second short run at 0.65 V gives Kvco). A transient is started from the running common mode and bias, and once the carrier drifts by less than 0.001 MHz/ns, small charge kicks are placed on the drain (dp), the NMOS gate (gp) and the PMOS gate (pgp) at 16 phases each. The lasting phase step of each kick, found by one least-squares fit of the run's zero crossings, gives the impulse sensitivity function (ISF) Γ of each node as a Fourier series. ``.noise`` at 16 points along one cycle gives every device's noise density into each fast node at the carrier and at two low octaves, from which the white and 1/f parts are separated, and the white densities weighted by the ISF give the phase diffusion D.

The slow nodes are the head's current into a held vtop, the pair's PMOS bias and the two varactor wells. Each is read by ``.noise`` at ten points a decade from 1 kHz to 1 MHz, the head with every device of the bias block counted, so its noise is taken behind the line filter. The head and the PMOS bias enter through their frequency sensitivities K(f). A current step into vtop and then into the PMOS bias is followed for 80 and 40 ns, the frequency after each step is fitted with two exponentials, and K(f) is taken from the fit at each frequency. The wells enter through Kvco. Each slow node adds \|K(f)\|\ :sup:`2` S(f) / (2 f\ :sup:`2`) to L(f), where S(f) is its noise density, and its white floor (its generators not named as flicker, read at 1 MHz) counts in D. L(f) is the Lorentzian of D plus the rest, which is the fast nodes' 1/f\ :sup:`3` part and each slow node's spectrum above its floor. The 1/f\ :sup:`3` corner is read on L(f) itself, at the highest frequency where the rest reaches the Lorentzian. Above 1 MHz the rest is taken to fall as 1/f\ :sup:`3`. The model's unit tests include a white source behind one RC pole in ngspice, whose corner is checked against its closed form.

The fit's sensitivity at 1 MHz and the settled sensitivity of the head are both printed. In the whole run they agree within 1.2 % at every corner and code but ss_cold, code 0, where the fit gives -27.73 MHz/mA at 1 MHz against -20.38 MHz/mA settled, and the head's part of the level there is taken from the fit. At ff_cold and ff_hot, code 15 the fit's slow time constant reaches the 80 ns length of the step. The same ``.noise`` run at vtop gives the current gain from ibias to the head. The level at 1 MHz is also split by device group (transformer, pair NMOS, pair PMOS, PMOS bias, the pair's other parts, head, bank, varactor and buffer), with the Lorentzian shared in proportion to each group's diffusion and the rest by each group's own, so the groups add up to the total. The model's own frequency comes from the tank bench's block simulations with the transformer's inductance matrix and is compared with the transistors at codes 0, 8 and 15. Both varicap groups use RACNOISE 2 (see Varicap noise at the hot corners).

The bench runs codes 8, 0 and 15 at every corner, and the specification's rows take the worst code.

Phase noise per code and corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Phase noise at 1 MHz and 1/f\ :sup:`3` corner (whole run)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - L(1 MHz), code 8 (dBc/Hz)
     - code 0
     - code 15
     - Corner, code 8 (kHz)
     - code 0
     - code 15
   * - tt
     - -114.0
     - -115.4
     - -112.2
     - 195.7
     - 208.9
     - 220.0
   * - ss_cold
     - -115.4
     - -116.6
     - -112.9
     - 74.2
     - 69.3
     - 199.4
   * - ss_hot
     - -113.8
     - -115.2
     - -112.2
     - 82.1
     - 66.7
     - 178.6
   * - ff_cold
     - -114.3
     - -114.9
     - -112.5
     - 255.6
     - 388.7
     - 272.7
   * - ff_hot
     - -113.2
     - -114.1
     - -112.1
     - 211.2
     - 295.1
     - 199.0

Code 15 is the worst code for the level at 1 MHz at every corner. It meets the limit at every corner, with 2.12 dB to spare at ff_hot (-112.12 dBc/Hz), and the other corners give -112.18 to -112.91 dBc/Hz, so the design budget of -111 dBc/Hz is met as well. Codes 8 and 0 meet the limit with 3.2 dB to spare or more. The 1/f\ :sup:`3` corner is worst at code 15 at tt, ss_cold and ss_hot and at code 0 at ff_cold and ff_hot, and it stays below 400 kHz at every corner and code, with 388.7 kHz at worst (ff_cold, code 0, whole run), 11.3 kHz inside the limit. At tt, codes 0 and 15 give 208.9 and 220.0 kHz.

With the 16 um coupling MIMs the gate node's ISF read a DC term of -0.213 at ff_cold, code 15, where every other corner and code read 0.016 or less in size, and the fit of its kicks ended with the amplitude recovery at its 3 ns bound (whole run of commit 29f6a14). That estimate, -109.85 dBc/Hz, was suspect and was the only one that missed ``pn_1mhz``. With the 14 um coupling and the 0.18 um PMOS the gate node reads 0.004 there, in line with the 0.001 to 0.024 in size of the other corners and codes, and its recovery is 0.10 ns (whole run). In the whole run the PMOS gate node's recovery reaches the 3 ns bound at all three codes at tt, ss_cold and ss_hot and at codes 0 and 15 at ff_cold and ff_hot. That node carries 0.4 to 1.7 % of the level.

.. image:: datasheet/phase_noise.png
   :alt: L(f) at code 8 at tt and at the worst code and corner

L(f) at code 8 at tt and at the worst code and corner at 1 MHz (code 15 at ff_hot, -112.12 dBc/Hz), with the limit at 1 MHz marked (whole run). Above 1 MHz the part of L(f) above the Lorentzian is taken to fall as 1/f\ :sup:`3`.

Head path
~~~~~~~~~

The head current's noise reaches the phase through the frequency's sensitivity to the head current (df/dI), mostly through the amplitude. The line filter (80 kΩ and about 170 pF) has its pole near 12 kHz at tt. Above the pole the filter resistor's thermal noise and the feed's noise reach the head falling as 1/f\ :sup:`2`, so the head's noise rises below the offset and adds to the 1/f\ :sup:`3` corner. A larger resistor or capacitance lowers that noise, but the resistor is bounded by the head's gate current, which flows through it and shifts the head current when the bypass opens (``head_filter_shift``), and the capacitance by start-up (``startup``). The runs that set the two values are described in The head's noise below the offset and the 1/f\ :sup:`3` corner. The table gives df/dI at 1 MHz and the head group's part of L(1 MHz), with its share, for every code and corner.

.. list-table:: Head path at 1 MHz (whole run)
   :header-rows: 1
   :widths: 13 12 12 12 17 17 17

   * - Corner
     - df/dI, code 8 (MHz/mA)
     - code 0
     - code 15
     - Head part of L(1 MHz), code 8 (dBc/Hz)
     - code 0
     - code 15
   * - tt
     - -50.2
     - -31.2
     - -88.0
     - -124.8 (8.3 %)
     - -127.7 (5.9 %)
     - -120.6 (14.4 %)
   * - ss_cold
     - -38.4
     - -27.7
     - -91.3
     - -127.7 (5.9 %)
     - -129.4 (5.3 %)
     - -120.9 (15.9 %)
   * - ss_hot
     - -34.1
     - -18.1
     - -79.9
     - -128.1 (3.7 %)
     - -132.5 (1.9 %)
     - -121.5 (11.8 %)
   * - ff_cold
     - -60.4
     - -40.6
     - -92.4
     - -123.1 (13.2 %)
     - -125.3 (9.1 %)
     - -120.2 (17.2 %)
   * - ff_hot
     - -52.6
     - -34.8
     - -81.6
     - -123.6 (9.1 %)
     - -126.0 (6.4 %)
     - -120.6 (14.1 %)

With the filtered line the head's part at code 15 is -120.2 to -121.5 dBc/Hz (whole run), against -106.7 to -108.7 dBc/Hz with the earlier bias block (earlier whole run), and the head makes 1.9 to 17.2 % of the level over the three codes and five corners (whole run). The bias bench gives the head's output noise into a held vtop at 1 MHz, with the bypass open, as 17.1 to 20.4 pA/√Hz over codes 0 and 15 and the five corners (13.8 to 16.1 pA/√Hz at code 15), the line filter's loss at 1 MHz as 33.6 to 38.9 dB, and the change of the head current when the bypass opens as 0.191 to 0.443 % (whole run). Below the offset the model's ``.noise`` at vtop gives 34.2 to 87.8 pA/√Hz at 100 kHz over the three codes and five corners, the most at ff_hot, code 0 (whole run).

.. list-table:: Bias bench at codes 0 and 15 (whole run)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Head current change when the bypass opens (%)
     - Head noise at 1 MHz, worst of codes 0 and 15 (pA/√Hz)
     - Head noise at 1 MHz, code 15 (pA/√Hz)
     - Filter loss at 1 MHz (dB)
   * - tt
     - 0.306
     - 18.59
     - 14.89
     - 37.06
   * - ss_cold
     - 0.191
     - 17.10
     - 13.85
     - 38.88
   * - ss_hot
     - 0.191
     - 18.45
     - 14.88
     - 38.45
   * - ff_cold
     - 0.443
     - 18.87
     - 14.97
     - 35.08
   * - ff_hot
     - 0.305
     - 20.37
     - 16.12
     - 33.63

The model's df/dI was checked against a 1 MHz modulation of the running oscillator (df/dI check run), on the 40 kΩ filter with the model as it was before commit 8e303d1. A 30 uA sinusoid pulled from vtop at tt gave -48.67 MHz/mA at code 8 and -88.63 MHz/mA at code 15, and the model's fit gave -50.21 and -87.92 MHz/mA, within 3.2 % of the modulation. An earlier check on the earlier bias block agreed within 2.8 %. The check covers 1 MHz only. Below 1 MHz the model's sensitivity comes from the fitted settling alone and has not been checked by a modulation, and the check has not been repeated with the 80 kΩ filter.

Reference noise
~~~~~~~~~~~~~~~

The reference current enters the head through the gain stage and the line filter. The model prints, for each code, the current gain from ibias to the head at 1 MHz and the noise density at ibias that would raise L(1 MHz) by 0.5 dB. These figures are printed in the whole run's model output and are not kept in its model record.

.. list-table:: Reference noise at ibias that costs 0.5 dB at 1 MHz (whole run)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Code 8 (pA/√Hz)
     - code 0
     - code 15
     - Gain to the head at 1 MHz, code 8
     - code 0
     - code 15
   * - tt
     - 83.6
     - 87.0
     - 68.9
     - 0.24
     - 0.31
     - 0.20
   * - ss_cold
     - 146.2
     - 136.1
     - 96.9
     - 0.15
     - 0.19
     - 0.13
   * - ss_hot
     - 155.3
     - 193.8
     - 95.1
     - 0.19
     - 0.24
     - 0.16
   * - ff_cold
     - 49.0
     - 52.2
     - 46.6
     - 0.32
     - 0.42
     - 0.27
   * - ff_hot
     - 50.4
     - 53.1
     - 43.8
     - 0.41
     - 0.53
     - 0.34

In the whole run the least is 43.9 pA/√Hz, at ff_hot, code 15. The gain to the head at 1 MHz is 0.13 to 0.53 over the codes and corners, against 0.45 to 1.83 on the 40 kΩ filter (whole run of commit 893c955), so the level at ibias that costs 0.5 dB is higher. No run with that noise added has been made on the 80 kΩ filter, so the 43.9 pA/√Hz is the model's own figure and has not been checked as the earlier level was.

The reference-noise run (commit c598d59) was made on the 40 kΩ filter with the model as it was before commit 8e303d1, at 13.35 pA/√Hz, the least level that the whole run of commit 893c955 printed (ff_hot, code 15). It modelled ff_hot, code 15 alone, without and with a white noise of that density at ibias. It gave -111.62 dBc/Hz at 1 MHz without it and -111.13 dBc/Hz with it, a cost of 0.49 dB, and the head's share rose from 19.2 to 27.8 % while the 1/f\ :sup:`3` corner fell from 121.2 to 106.9 kHz, because the white part rose. That run used code 15's own Kvco (144.3 MHz/V) and slow-node densities, where the whole run of commit 893c955 used code 8's (Kvco 106.5 MHz/V) and gave -111.72 dBc/Hz. On that filter and model a reference source with at most 13.35 pA/√Hz of white noise at 1 MHz therefore cost at most about 0.5 dB at every corner and code. The run at commit 05f08de, with the earlier bank drivers, found the same at ff_cold, code 15 with 13.10 pA/√Hz (0.49 dB). Neither run has been repeated with the 80 kΩ filter.

1/f\ :sup:`3` corner
~~~~~~~~~~~~~~~~~~~~

With the 0.13 um PMOS the filter lowered the white part of L(1 MHz) more than the 1/f\ :sup:`3` part, so the corner, where the two meet, moved up from 151 to 317 kHz (earlier whole run) to 148.8 to 686.6 kHz over the three codes and five corners, and the 1/f\ :sup:`3` corner row was missed at four corners (whole run of commit cce51ec). Most of it was the pair's PMOS flicker noise, 645 of the 686.6 kHz at ff_cold, code 0 (Attempts on the phase-noise rows, section Attempts on the PMOS channel length). With the 0.18 um PMOS and the 80 kΩ filter the corner is 66.7 to 388.7 kHz, below 400 kHz at every corner and code (whole run). The table splits each level at 1 MHz into its white part, the Lorentzian of the diffusion D that the model prints for each code, and the rest above it, which is L(1 MHz) less the Lorentzian. It gives them for the filtered line with the 0.18 um PMOS and the 14 um coupling MIMs (whole run) and, in brackets, for the earlier bias block with the 0.13 um PMOS and the 16 um coupling MIMs (earlier whole run). The earlier whole run's model took the rest as a 1/f\ :sup:`3` part alone, so its two parts follow from its level and corner.

.. list-table:: Part above the Lorentzian and white part of L(1 MHz), filtered line and 0.18 um PMOS, whole run (earlier bias block in brackets)
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Corner
     - Part above the Lorentzian, code 8 (dBc/Hz)
     - code 0
     - code 15
     - White part, code 8 (dBc/Hz)
     - code 0
     - code 15
   * - tt
     - -122.5 (-118.4)
     - -123.6 (-117.5)
     - -120.5 (-114.8)
     - -114.6 (-110.7)
     - -116.2 (-112.4)
     - -112.9 (-107.2)
   * - ss_cold
     - -130.3 (-120.9)
     - -130.3 (-121.7)
     - -121.4 (-114.6)
     - -115.5 (-113.1)
     - -116.8 (-115.0)
     - -113.6 (-108.0)
   * - ss_hot
     - -126.5 (-120.7)
     - -128.9 (-120.9)
     - -121.1 (-115.8)
     - -114.1 (-112.4)
     - -115.4 (-114.6)
     - -112.8 (-108.0)
   * - ff_cold
     - -122.2 (-116.9)
     - -120.8 (-115.6)
     - -120.2 (-114.2)
     - -115.1 (-109.3)
     - -116.2 (-110.5)
     - -113.3 (-106.5)
   * - ff_hot
     - -122.2 (-116.6)
     - -121.0 (-115.3)
     - -121.7 (-114.3)
     - -113.8 (-108.9)
     - -115.1 (-110.3)
     - -112.6 (-106.5)

Against the earlier bias block the white part fell by 0.8 to 6.8 dB (4.8 to 6.8 dB at code 15), the part above the Lorentzian by 4.1 to 9.4 dB and the level itself by 1.5 to 6.7 dB. The two runs' models read the head below the offset differently, so the parts above the Lorentzian do not compare exactly. Between the whole runs of commits cce51ec (0.13 um PMOS) and 893c955 (0.18 um PMOS), both on the 40 kΩ filter with the earlier model, the 1/f\ :sup:`3` part fell by 2.3 to 6.8 dB, while the white part rose by 0.3 to 2.1 dB, because the longer gate makes the frequency follow the PMOS gate bias more and the noise of the PMOS bias resistors counts for more. The level at 1 MHz fell by up to 0.7 dB at the fast corners, except at ff_cold, code 15, where it rose by 0.1 dB, and rose by 0.4 to 1.6 dB at the slow corners, where the PMOS bias leads.

The model's group split of the level at 1 MHz puts 25.3 to 56.9 % of it on the PMOS bias (the pair's divider and gate resistors), the largest group at every corner and code but code 15 at tt, ff_cold and ff_hot and code 0 at ff_cold and ff_hot, where the pair's PMOS leads with 34.8, 37.8, 34.7, 40.8 and 39.4 % (whole run). The pair's PMOS makes 13.0 to 40.8 % of the level, where with the 0.13 um PMOS it was the largest group at every corner and code but two. The same run prints each device group's own corner, where that group's part above the Lorentzian alone would meet the Lorentzian of the whole D, which its model record does not keep. At ff_cold, code 0, where the corner is highest, the pair's PMOS alone gives 316.5 kHz, the head 139.7 kHz and the pair's NMOS 19.4 kHz. Because the corner is read on L(f), these do not add up to the 388.7 kHz of the whole.

.. list-table:: Device groups' shares of L(1 MHz) at code 15 (whole run)
   :header-rows: 1
   :widths: 12 11 10 10 10 10 9 9 10 9

   * - Corner
     - Transformer (%)
     - Pair NMOS (%)
     - Pair PMOS (%)
     - PMOS bias (%)
     - Pair, other (%)
     - Head (%)
     - Bank (%)
     - Varactor (%)
     - Buffer (%)
   * - tt
     - 11.1
     - 7.2
     - 34.8
     - 29.5
     - 0.1
     - 14.4
     - 0.1
     - 2.6
     - 0.2
   * - ss_cold
     - 10.9
     - 7.8
     - 26.6
     - 36.0
     - 0.1
     - 15.9
     - 0.1
     - 2.6
     - 0.1
   * - ss_hot
     - 13.3
     - 8.1
     - 25.9
     - 37.8
     - 0.1
     - 11.8
     - 0.1
     - 2.7
     - 0.1
   * - ff_cold
     - 10.2
     - 6.6
     - 37.8
     - 25.3
     - 0.1
     - 17.2
     - 0.1
     - 2.6
     - 0.2
   * - ff_hot
     - 12.4
     - 7.8
     - 34.7
     - 27.6
     - 0.1
     - 14.1
     - 0.2
     - 3.1
     - 0.2

Two changes of the drawn pair were tried first against the PMOS's part of the phase noise, each on a copy of the project at commit 32390ab at ff_cold, code 15 (Attempts on the phase-noise rows, section Attempts on the pair). A 0.2 um PMOS at 1.5 times the width took the PMOS's part of the corner from 374 to 80 kHz on the schematic pair, but the level at 1 MHz stayed at -110.66 dBc/Hz because the PMOS bias group's noise grew by 5 dB, and the carrier fell by 5 to 7 %, so it was not kept. The coupling MIMs form a divider with the PMOS gate capacitance, so smaller MIMs put less of the gate winding's swing on the PMOS gates. With 12 um the schematic pair gave -111.5 dBc/Hz and 265 kHz, but the extracted pair gave -107.88 dBc/Hz and 1214 kHz from a fit at its bounds, an estimate taken as suspect. With 14 um the extracted pair gave -112.13 dBc/Hz and 415.2 kHz, against -109.85 dBc/Hz and 716.0 kHz for the extracted 16 um pair, and its coupling is the one now drawn. Run on the same copy at all five corners, the 14 um pair moved the level at 1 MHz by 0.3 dB or less at four corners, so the gain at ff_cold came mostly from the gate node's fit no longer falling on its bound, and the 1/f\ :sup:`3` corner stayed near where it was.

The PMOS channel length was then varied on the schematic pair in a copy of the project at commit ebfa567, with the width scaled to keep W/L and both windings' inductance scaled by one factor to hold the carrier (Attempts on the phase-noise rows, section Attempts on the PMOS channel length). At ff_cold the PMOS's part of the corner fell from 771 kHz at 0.13 um to 164 kHz at 0.18 um, 117 kHz at 0.2 um and 29 to 47 kHz at 0.26 um. The longer gate raised the PMOS bias group's noise by 4 to 10 dB, and the model's frequency moved away from the transistors' as the PMOS took a larger share of the tank capacitance, to 0.95 % at ff_cold at 0.2 um and 1.3 to 1.5 % at 0.26 um. Halving the length of the gate and divider resistors lowered that group by 1 to 2 dB but took the frequency error past 1 % at ff_cold. With 0.92 of the windings' inductance the 0.18 um PMOS gave -111.04 dBc/Hz and 192.2 kHz at ff_cold, with a frequency error of 0.764 %. It was drawn with 38 fingers of 1.9 um, so that each of the pair's four PMOS groups has an odd finger count, because a 40-finger row failed metal4 spacing beside the vtop strap. The windings were then set to 0.935 of their inductance, which brought code 8 at tt from 2.4631 GHz towards the middle of its band, and that pair is the one now drawn.

Impulse sensitivity
~~~~~~~~~~~~~~~~~~~

.. image:: datasheet/isf.png
   :alt: ISF samples of dp, gp and pgp at tt, code 8

ISF samples of the drain (dp), the NMOS gate (gp) and the PMOS gate (pgp) at tt, code 8, normalized to each node's charge swing q_max. The points are the kicks' own figures (whole run).

.. list-table:: ISF DC and rms terms at code 8 (whole run)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Γdc dp
     - Γrms dp
     - Γdc gp
     - Γrms gp
     - Γdc pgp
     - Γrms pgp
   * - tt
     - -0.0004
     - 0.083
     - 0.0050
     - 0.209
     - 0.510
     - 0.520
   * - ss_cold
     - 0.0060
     - 0.063
     - 0.0095
     - 0.194
     - 0.428
     - 0.433
   * - ss_hot
     - 0.0021
     - 0.067
     - 0.0089
     - 0.185
     - 0.418
     - 0.426
   * - ff_cold
     - -0.0024
     - 0.087
     - 0.0067
     - 0.221
     - 0.330
     - 0.339
   * - ff_hot
     - -0.0031
     - 0.080
     - -0.0012
     - 0.218
     - 0.290
     - 0.302

The resolution of the DC terms is given by a run with zero-charge kicks on the filtered head line with the 0.18 um PMOS and the 14 um coupling MIMs (zero-charge kick run of commit 7971eaa, tt, code 15). There the fit reads \|Γdc\| of 0.0077 at dp, 0.0086 at gp and 0.0075 at pgp where the true value is zero, against 0.0092, 0.0089 and 0.0087 on the earlier bias block with the 0.13 um PMOS. The DC terms of dp (at most 0.008 in magnitude at any corner and code) and of gp (0.001 to 0.024 in magnitude) are therefore within a few times the fit's own error and are not taken as resolved (whole run). The PMOS gate's DC term (0.29 to 0.67) stands clear of it. The gate's -0.213 at ff_cold, code 15 belonged to the 16 um pair and is discussed above.

Noise shares and slow nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The shares are of L(1 MHz) by node and may add to more than 100 %, because each node's part above the Lorentzian is its own. With the 0.18 um PMOS the PMOS bias carries the largest share at code 8 at every corner, 32.9 to 56.0 %, and the drain node (dp) comes close to it at ff_cold and ff_hot with 33.5 and 32.9 % (whole run). With the 0.13 um PMOS the drain node led at every corner (whole run of commit cce51ec).

.. list-table:: Shares of L(1 MHz) and slow-node figures at code 8 (whole run)
   :header-rows: 1
   :widths: 12 9 9 9 10 9 10 10 11 11

   * - Corner
     - Head (%)
     - dp (%)
     - gp (%)
     - PMOS bias (%)
     - pgp (%)
     - vtune wells (%)
     - Kvco (MHz/V)
     - df/dI head (MHz/mA)
     - Loop filter L(1 MHz) (dBc/Hz)
   * - tt
     - 8.3
     - 33.6
     - 14.2
     - 39.3
     - 1.2
     - 3.4
     - 100.39
     - -50.2
     - -124.54
   * - ss_cold
     - 5.9
     - 8.3
     - 25.1
     - 56.0
     - 0.7
     - 4.0
     - 95.83
     - -38.4
     - -125.68
   * - ss_hot
     - 3.7
     - 22.3
     - 16.3
     - 53.1
     - 0.9
     - 3.5
     - 89.70
     - -34.1
     - -124.75
   * - ff_cold
     - 13.2
     - 33.5
     - 15.7
     - 33.5
     - 0.7
     - 3.5
     - 110.49
     - -60.4
     - -124.45
   * - ff_hot
     - 9.1
     - 32.9
     - 20.5
     - 32.9
     - 1.1
     - 3.6
     - 106.49
     - -52.6
     - -123.26

At code 15 the tank holds the least fixed capacitance, df/dI rises to -79.9 to -92.4 MHz/mA and the head's share to 11.8 to 17.2 % (whole run). The loop-filter column is the phase noise that the bench's own loop filter on vtune (10 kΩ into 20 pF) adds through Kvco, and the model prints it with code 8's Kvco.

The tank bench splits the carrier's change with the drain amplitude among the blocks, from a second run of each block at a swing 4 % larger. At code 15 the carrier falls by 1.12 to 1.80 MHz per 10 mV of drain amplitude over the five corners (1.42 at tt), and the pair carries 113 to 129 % of it and the varactor -12 to -20 % (whole run). At tt, codes 0 and 8 give 0.80 and 1.14 MHz, the buffer -6.7 to 0.4 % and the bank at most -1 % (df/dA run). The df/dA run was made on the earlier bias block with the 0.13 um PMOS and the 16 um coupling MIMs, and it has not been repeated with the 14 um coupling or the 0.18 um PMOS. The pair's capacitance is what follows the swing, and the varactor already works against it. Four attempts to lower df/dA, three on the varactor's bias point and one on the pair's PMOS bias, were recorded in the df/dA run and none was kept (Known shortfalls).

Special cases
-------------

Corners and crossings
~~~~~~~~~~~~~~~~~~~~~

The five corners of the specification fix the supply and the passives to the process. The crossings that they leave out (ff at 1.08 V and 85 °C, ss with bcs passives at both temperatures, ff with wcs passives at both temperatures) were run once outside CI on the filtered head line with the 0.18 um PMOS and the 14 um coupling MIMs (crossings run of commit 08c202e), and every figure held at every crossing. The closest were the swing ratio at 0.964 (ss with bcs passives, -20 °C) against 0.9, code 0 at 2.275 GHz (ss with bcs passives, -20 °C) against 2.30 GHz, code 15 at 2.709 GHz (ff with wcs passives, -20 °C) against 2.60 GHz, the least upper-resonance ratio at 2.975 (ff with wcs passives, 85 °C) against 2.85, and the pair's headroom at 0.190 V (ss with bcs passives, -20 °C) against 0.15 V. Start-up took at most 139.3 ns (ss with bcs passives, -20 °C) against 200 ns. The bank's switch drivers were widened after this run (commit e40e223, see Code steps). They set only how fast a bit switches, and the crossings were not rerun for them. The crossings were run on the 40 kΩ filter and have not been repeated with the 80 kΩ filter. Between the whole runs of commits 893c955 and 3e95832, whose circuits differ in the line filter alone, start-up at ss_hot, code 0 went from 78.25 to 188.38 ns, and the start-up boost brought it to 150.00 ns (whole run), so the start-up figure at the crossings is not known for the present bias block.

The kit's varicap model holds a well-to-substrate diode whose built-in potential falls below zero above about 50 °C, so every testbench holds that one junction at 27 °C. The diode loads only vtune.

Mismatch
~~~~~~~~

Every sample draws each device's deviation from the kit's mismatch sections with its own fixed seed. The start-up row under mismatch at tt is from the whole run. The other samples are from the mismatch run of commit 08c202e, on the 40 kΩ filter with the 0.18 um PMOS, the 14 um coupling MIMs and the bank's earlier 2 um / 4 um switch drivers, which switch only on a code step. Every sample of a part simulated the same extracted cells. The model samples modelled code 8 alone, with the model as it was before commit 8e303d1, and their nominal figures (-113.93 dBc/Hz, 140.3 kHz) are code 8's in the whole run of commit 05f08de, which had the same drivers. The mismatch run has not been repeated with the 80 kΩ filter or the new model.

.. list-table:: Mismatch samples
   :header-rows: 1
   :widths: 34 12 14 20 20

   * - Figure
     - Samples
     - Nominal
     - Mean (standard deviation)
     - Least to largest
   * - Start-up at tt, codes 0 and 15 (whole run)
     - 8
     -
     -
     - 68.73 to 70.70 ns
   * - Start-up at ss_cold, code 0 (mismatch run)
     - 32
     - 150.05 ns
     - 149.54 ns (6.39)
     - 134.67 to 162.52 ns
   * - Least upper-resonance ratio at tt, vtune 0.6 V (mismatch run)
     - 32
     - 3.0084
     - 3.0081 (0.0014)
     - 3.0055 to 3.0111
   * - Largest upper-resonance ratio at tt, vtune 0.6 V
     - 32
     - 3.0268
     - 3.0264 (0.0020)
     - 3.0225 to 3.0306
   * - Least ratio at tt, vtune 0.1 V and 1.0 V
     - 32
     - 3.0085
     - 3.0081 (0.0015)
     - 3.0054 to 3.0112
   * - Largest ratio at tt, vtune 0.1 V and 1.0 V
     - 32
     - 3.0329
     - 3.0326 (0.0020)
     - 3.0288 to 3.0368
   * - Gap between the windings' MOS shares at tt
     - 32
     - 22.16 points
     - 22.14 (0.11)
     - 21.96 to 22.35 points
   * - Model L(1 MHz) at tt, code 8 (mismatch run)
     - 8
     - -113.93 dBc/Hz
     - -113.94 dBc/Hz (0.100)
     - -114.08 to -113.81 dBc/Hz
   * - Model 1/f\ :sup:`3` corner at tt, code 8
     - 8
     - 140.3 kHz
     - 136.4 kHz (22.4)
     - 104.7 to 162.2 kHz
   * - Model frequency error at tt
     - 8
     - 0.565 %
     - 0.590 % (0.057)
     - 0.502 to 0.653 %

Every sample meets every row that names its figure. On the 40 kΩ filter the start-up time at ss_cold, then the slowest corner, spread by 28 ns under mismatch and stayed at least 37 ns inside the 200 ns limit (mismatch run). The 32 samples at ss_cold have not been rerun with the 80 kΩ filter or the start-up boost. With both, eight samples each at ss_hot and ss_cold (`signoff sim signoff/oralo.toml startup --corner ss_hot` and `--corner ss_cold` on scratch copies of commit 59b4f56, codes 0 and 15, 600 ns runs) started in 142.88 to 154.73 ns at ss_hot and 120.08 to 141.19 ns at ss_cold, against 150.00 and 129.52 ns without mismatch, and their amplitude moved by at most 0.037 % over the last 100 ns. Their largest gate voltage over start-up was 1.2232 to 1.2353 V at ss_hot and 1.4264 to 1.4435 V at ss_cold. On the earlier bias block with the 0.13 um PMOS start-up spread from 29.5 to 93.8 ns. The tank's ratios and the MOS-share gap move by less than 0.01 and 0.4 points. The model samples spread by 0.27 dB at 1 MHz and 58 kHz in the corner at tt, code 8. The mirrors added by the filtered line (gain stage, latch and one-shot copies) and the start-up boost are among the sampled devices.

Code steps
~~~~~~~~~~

A frequency calibration steps the code while the oscillator runs. The code-step testbench starts the oscillator from its powered DC point at the first code, steps every code bit with a 100 ps edge through 1 kΩ at 300 ns plus 0, 100, 200 or 300 ps (four phases of the carrier), and runs on for 1.05 us after the step, at tt only. The least amplitude share is the least half peak-to-peak differential drain voltage in any 0.5 ns window after the step, over its final mean. The head current error is the head's current 1 us after the step, taken from its Vsg, against the DC point at the new code. The settling time is the time after which every 5 ns window stays within 1 MHz of the final frequency.

.. list-table::
   :header-rows: 1

   * - Step
     - Least amplitude share over the four phases (at least 0.5)
     - Largest head current error (at most 0.2 %)
     - Settling time (at most 1000 ns)
     - Final carrier
   * - 7 to 8
     - 0.651
     - 0.117 %
     - 275 ns
     - 2.4431 GHz
   * - 8 to 7
     - 0.528
     - 0.118 %
     - 105 ns
     - 2.4024 GHz
   * - 0 to 15
     - 0.729
     - 0.114 %
     - 340 ns
     - 2.7669 GHz
   * - 15 to 0
     - 0.499
     - 0.120 %
     - 5 ns
     - 2.1871 GHz

.. image:: datasheet/codestep.png
   :alt: least amplitude share and settling time of the steps 7 to 8, 8 to 7, 0 to 15 and 15 to 0

Least amplitude share and settling time of each step at tt, shown as bars because the code-step record keeps these figures and no waveforms, with the limits dashed (code-step run).

The step 15 to 0 misses the amplitude requirement at one phase. Its least amplitude share is 0.499 with the step at 200 ps, against at least 0.5, and 0.512 to 0.535 at the other three phases (code-step run). Every bit turns on at once, and as each switch passes through its partly-on range it damps its MIM branch, while the gate-side plates falling from half the supply push the gate winding's common mode down for about 1 ns. Together they take about half of the amplitude, which regrows within 3 ns. The bank's switch drivers were widened from 2 um / 4 um to 6 um / 12 um for this (commit e40e223), which lifted the worst phase from 0.498 to 0.499 and the mean over the four phases from 0.500 to 0.518. Drivers of 3 um / 6 um and 4 um / 8 um only moved the dip from one phase to another (code-step attempts). Every other step meets every requirement at every phase. The step 8 to 7 keeps 0.528 to 0.534 of its final value over the four phases. The head current is within 0.120 % of its new DC point 1 us after every step. The final carrier is the same at the four phases, and so is the settling time.

Bypass timing at start-up
~~~~~~~~~~~~~~~~~~~~~~~~~

The one-shot keeps the filter's bypass closed from the supply ramp, so the line settles through the bypass during start-up and is filtered once the oscillator runs. The start-up boost ends about 150 ns after the start-up latch lets go, and the feed settles the line alone through the bypass for the 250 ns or so before it opens. The long start-up run repeats the start-up bench at codes 0 and 15 for 900 ns from the 10 ns supply ramp, so that the bypass opens well inside the run, and reads the amplitude as half the peak-to-peak differential drain voltage in 0.5 ns windows.

.. list-table:: Start-up through the opening of the bypass (long start-up run)
   :header-rows: 1
   :widths: 12 8 14 16 16 12 22

   * - Corner
     - Code
     - Bypass opens (ns)
     - Amplitude in the 50 ns before (V)
     - Amplitude in the last 100 ns (V)
     - Change (%)
     - Start-up against the last 20 ns (ns)
   * - tt
     - 0
     - 481
     - 0.5577
     - 0.5576
     - -0.03
     - 69.3
   * - tt
     - 15
     - 480
     - 0.5756
     - 0.5754
     - -0.02
     - 69.4
   * - ss_cold
     - 0
     - 544
     - 0.5383
     - 0.5382
     - -0.02
     - 127.3
   * - ss_cold
     - 15
     - 543
     - 0.5869
     - 0.5869
     - -0.01
     - 130.2
   * - ss_hot
     - 0
     - 528
     - 0.5063
     - 0.5062
     - -0.01
     - 150.0
   * - ss_hot
     - 15
     - 528
     - 0.5683
     - 0.5682
     - -0.02
     - 145.9
   * - ff_cold
     - 0
     - 443
     - 0.5916
     - 0.5911
     - -0.08
     - 59.5
   * - ff_cold
     - 15
     - 442
     - 0.5826
     - 0.5822
     - -0.08
     - 57.2
   * - ff_hot
     - 0
     - 451
     - 0.5544
     - 0.5538
     - -0.09
     - 50.1
   * - ff_hot
     - 15
     - 451
     - 0.5506
     - 0.5501
     - -0.09
     - 48.8

The bypass opens 442 to 544 ns after the start of the ramp, well after the oscillator has started, and the amplitude moves by at most 0.09 % when it opens (ff_hot). The start-up time taken against the amplitude after the opening, with the start-up row's 2 % tolerance, is 48.8 to 150.0 ns against 200 ns, and within 0.7 ns of the start-up bench's own figures in the whole run (48.79 to 150.00 ns), which take the final amplitude from the last 20 ns of a 600 ns run. The long run was made at commit 59b4f56, on the 80 kΩ filter with the start-up boost. On the 40 kΩ filter without the boost (long start-up run of commit 05f08de, code 15 only, its record as committed in fca491d) the bypass opened at 428 to 509 ns and the amplitude moved by up to 0.16 %.

Transformer Q
~~~~~~~~~~~~~

The transformer is a lumped model with Q 10 (drain winding) and 7 (gate winding) at 2.45 GHz and no temperature dependence, and each tank net carries an estimated 6 fF of wiring. Both are estimates. The transformer-Q run lowers both Q by 20 % on a copy of the project and runs the model at ss_hot, code 0, and the start-up bench at ss_hot, codes 0 and 15. It was made at commit 0fc122c, on the filtered head line with the 0.18 um PMOS, the windings at 0.935 of their earlier inductance, the 14 um coupling MIMs and the 6 um / 12 um bank drivers. It is compared with the whole run of commit 893c955, whose circuits, benches and model are the same (commits 0fc122c and 893c955 differ in records, documents and a record writer only). Neither was made with the 80 kΩ filter or the model of commit 8e303d1, and the transformer-Q run has not been repeated with them.

.. list-table:: Both windings at 20 % lower Q, ss_hot, code 0
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Lower Q (transformer-Q run)
     - Nominal Q (whole run of commit 893c955)
     - Limit
   * - L(1 MHz)
     - -113.3 dBc/Hz
     - -115.2 dBc/Hz
     - at most -110 dBc/Hz
   * - 1/f\ :sup:`3` corner
     - 12.5 kHz
     - 47.0 kHz
     - at most 400 kHz
   * - Head share of L(1 MHz)
     - 0.15 %
     - 2.44 %
     -
   * - df/dI head, settled
     - -5.43 MHz/mA
     - -18.14 MHz/mA
     -
   * - Model frequency error, codes 0, 8 and 15
     - 1.221 %
     - 0.684 %
     - at most 1 % (tt only)
   * - Start-up, larger of codes 0 and 15
     - 84.32 ns
     - 78.25 ns
     - at most 200 ns

With both Q 20 % lower the level at 1 MHz rises by 1.9 dB and stays 3.3 dB inside the limit, and start-up takes 6.1 ns longer and stays inside 200 ns. The 1/f\ :sup:`3` corner falls to about a quarter and df/dI to less than a third, and the head's share of the level falls from 2.44 to 0.15 %. The model's frequency moves further from the transistors', from 0.684 to 1.221 %. The row that limits it to 1 % is judged at tt only, but the lower-Q estimates carry the larger error.

The transformer-Q run modelled code 0 alone, so its slow nodes' densities are taken at code 0's DC point rather than code 8's as in the whole run of commit 893c955, and its Kvco is code 0's own (68.7 MHz/V against 89.6 MHz/V at code 8). The head and vtune figures of the two columns therefore do not compare exactly. Code 15, the worst code for the level at 1 MHz at every corner (-112.18 dBc/Hz at ss_hot in the whole run), and the other corners were not run with lower Q, so no margin against lower Q is given for them.

Varicap noise at the hot corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the supply off and the kit's default noise setting, ``.noise`` at one drain reads 31.8 to 63.3 pA/√Hz at ss_hot and ff_hot, against 12.5 to 18.8 pA/√Hz at tt and the cold corners, while the thermal density of the same passive circuit there is 14.8 to 22.8 pA/√Hz (noise-sources run of commit ef9141a, with the 0.18 um PMOS, the 14 um coupling MIMs and the 6 um / 12 um bank drivers). The excess comes from the two mosvar instances of the varactor's gate group. The kit's card takes their accumulation-layer noise from the zero-bias conductance (RACNOISE 1) and scales its mobility steeply with temperature (STUAC = 40), so at 85 °C they make noise with no loss behind it. With RACNOISE 2 on both varicap groups, ``.noise`` agrees with the thermal density within 0.2 pA/√Hz (1.4 %) at every corner.

Every bench that uses ``.noise`` (start-up, phase-noise model and noise sources) sets RACNOISE 2 on both groups. The start-up figures therefore use seeds of the right density at every corner, and the model's densities hold while the varicaps pass through depletion on each cycle.

Known shortfalls
~~~~~~~~~~~~~~~~

The sign-off's list of unmet items holds the following.

* The design aim of about -60 MHz/mA or less for df/dI at code 15 is missed. The model reads -79.97 to -92.82 MHz/mA there from settled steps (whole run). Three attempts on the varactor's bias point and one on the pair's bias fraction were not kept (df/dA run), because the one that reached -54 MHz/mA needs a supply in the varactor block and was not drawn.
* The design budget of at most about 30 pF on the head's line is missed. The line carries about 170 pF (the head's gate and 150 pF of MIM), because the head's gate current through a filter resistor in the MΩ range moved the head current 1.8 to 2.7 % when the bypass opened, so the resistor is 80 kΩ and the capacitance makes up the time constant that the 1/f\ :sup:`3` corner needs (see Head path). The line's settling after the start-up latch lets go is shortened by the start-up boost, and start-up stays within 150.00 ns, and within 70.70 ns under mismatch at tt (whole run).
* The design budget of MOS shares of the two windings' capacitance, equal within 3 points, is missed. The gap is 20.1 to 25.0 points over the corners (22.1 at tt, whole run). Closing it by moving capacitance between MIM and MOS takes code 15 below 2.60 GHz and code 8 out of its band. The upper-resonance rows that the budget protects are met at every corner.
* The design's 30 minutes of CI on 8 cores is missed. The CI run (``bash .ci/run``) in a fresh clone of commit ef9141a, with no other load, took 41.3 minutes of wall time and 250.1 CPU-minutes, against the budget of 150 CPU-minutes, that of commit 6640df7, with 600 ns start-up runs, 56.8 minutes and 409.4 CPU-minutes, and that of commit 08c202e, before the bank's drivers were widened, 34.8 minutes (CPU time record). The ``make signoff`` of the whole run of commit 893c955, which covers the layouts, the four configurations and the planted faults but not the unit tests, took 41.1 minutes of wall time and 256.0 CPU-minutes with no other load, with 1720 s in the oscillator's spec stage and 706 s in its faults stage (CPU time record). The ``make signoff`` of the whole run took 45.9 minutes of wall time and 318.3 CPU-minutes, with 2233 s in the oscillator's spec stage and 478 s in its faults stage, and no other run beside it until its last two minutes. Its start-up runs, now 600 ns long so that the amplitude is judged once the line has settled, took 790 to 902 s a corner and 658 to 804 s a mismatch sample, the longest benches, and the model bench 663 to 714 s a corner. At about 240 to 320 CPU-minutes the run needs 30 minutes of all 8 cores even if perfectly packed, so the aim needs less CPU time.
* The code-step run's least amplitude share of at least 0.5 is missed by the step 15 to 0 at one phase, which keeps 0.499 (Code steps). Three attempts on the bank's plate pull-downs and switch drivers moved the dip between phases without lifting it clear of 0.5 (code-step attempts).
* A planted fault with the centre taps joined at the top level is not caught. The common-mode envelope still falls to between 3e-7 and 5e-5 of the kick within 10 ns at the five corners (fault run of the whole run), because the bank's plate pull-downs ground the plates of every bit that is on and the MIMs then damp the windings' common mode. Without the pull-downs the same fault gives 732 at tt. The fault on the gate winding's inductance, which the tank bench catches, stands beside it.

The design budget of -111 dBc/Hz at 1 MHz and the design's rule that the drains' top stays below vtop, both missed with the 0.13 um PMOS, are met in the whole run, with -112.12 dBc/Hz at worst (ff_hot, code 15) and at least 9.2 mV between vtop and the drains' top (see Phase noise per code and corner and Power and swing).


Layout
------

The pair, bank and varactor are drawn from the kit's device generators by Magic scripts and extracted for simulation. The plots are made by ``make plots``.

.. image:: layout/oralo_pair.png
   :alt: layout of oralo_pair
   :width: 480px

Layout of oralo_pair, the cross-coupled pair with its coupling MIMs, bias divider and centre-tap damping.

.. image:: layout/oralo_bank.png
   :alt: layout of oralo_bank
   :width: 320px

Layout of oralo_bank, the 4-bit MIM-switch-MIM bank for both windings.

.. image:: layout/oralo_varactor.png
   :alt: layout of oralo_varactor
   :width: 480px

Layout of oralo_varactor, the drain and gate varicap groups.
