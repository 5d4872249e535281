ORALO datasheet
===============

ORALO is a 2.4 GHz LC oscillator on IHP SG13G2, made for the radio of a wearable health patch. A complementary cross-coupled pair of sg13_lv devices drives the primary of a 1:2 transformer, and the NMOS gates are driven from the secondary. The PMOS gates are coupled from the secondary through MIM capacitors and biased at 0.2 of the pair's supply node (vtop). The gate winding's capacitance is set to 0.84 of the drain winding's, which places the tank's upper resonance at three times the carrier. The third-harmonic current of the pair then flows into the tank's resistance, the drain wave takes the squarish class-F shape, and little of the devices' 1/f noise is converted into close-in phase noise (Chen et al., "Flicker Phase-Noise Reduction Using Gate–Drain Phase Shift in Transformer-Based Oscillators", Sections III and IV). A 4-bit MIM bank tunes coarsely, an accumulation-mode MOS varactor on both windings tunes finely, and an inverter buffer drives 50 fF per side.

At the typical corner the oscillator runs at 2.445 GHz at code 8 with vtune at 0.6 V and draws 2.03 mW from 1.2 V, core and buffer together. The 16 codes and the fine range of vtune cover 2.14 to 2.84 GHz.

Block diagram
-------------

::

                    ibias   code3 code2
                      |       |
    vdd ----------- oralo_bias ------- vtop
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
     - Lumped transformer, LD 4 nH and LG 16 nH differential, k 0.7, Q 10 and 7 at 2.45 GHz, centre taps brought out.
   * - oralo_pair
     - NMOS pair on the gate winding, PMOS pair coupled through 16 x 16 um MIMs and biased from vtop by an rppd divider, about 0.5 kΩ between the centre taps and 1.1 pF from the drain tap to vss. Drawn.
   * - oralo_bias
     - PMOS mirror from the 50 uA reference, head current stepped by code3 and code2, vtop and supply decoupling.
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
     - Bank code, code0 the least significant bit, at vss or vdd levels. A bit at 1 removes its capacitance, so the frequency rises with the code. code3 and code2 also step the head current down.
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

The head current is set by code3 and code2, so each group of four codes has its own swing. By design the head carries 1.46 mA at codes 0 to 3, 1.28 mA at codes 4 to 7, 1.04 mA at codes 8 to 11 and 0.94 mA at codes 12 to 15, which sets about 0.35 V of drain swing per side at the top code of each group.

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

Every row of the specification is listed with its limit, the worst figure over its corners, the corner where that figure occurs, the source of the figure and the run that made it. The runs are described in the table that follows. In the Source column, extracted layout means that the pair, bank and varactor were simulated from netlists extracted from their layouts and the bias, transformer and buffer from their schematics, because those three blocks are not drawn. For that reason the sign-off tool marks these rows "met on the schematic". Rows whose source is the model have no figure yet, because the phase-noise model is not built.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 10 12 18

   * - Row
     - Limit
     - Figure (tt in brackets)
     - Corner
     - Source
     - Run
   * - ``f_lowest_code``, frequency at code 0, vtune 0.6 V
     - at most 2.30 GHz
     - 2.2268 GHz (2.1717)
     - ff_hot
     - extracted layout
     - CI
   * - ``f_mid``, frequency at code 8, vtune 0.6 V, tt only
     - 2.40 to 2.48 GHz
     - 2.4452 GHz
     - tt
     - extracted layout
     - CI
   * - ``f_highest_code``, frequency at code 15, vtune 0.6 V
     - at least 2.60 GHz
     - 2.7741 GHz (2.7880)
     - ss_cold
     - extracted layout
     - CI
   * - ``swing``, least output swing over codes 0, 8 and 15, peak to peak as a share of vdd
     - at least 0.9
     - 1.0246 (1.0440)
     - ss_cold
     - extracted layout
     - CI
   * - ``power``, supply power of core and buffer at code 8, tt only
     - at most 4.8 mW
     - 2.0324 mW
     - tt
     - extracted layout
     - CI
   * - ``pushing``, largest frequency slope against supply at code 8, 1.08 to 1.32 V
     - at most 150 MHz/V
     - 22.04 MHz/V (17.64)
     - ff_cold
     - extracted layout
     - CI
   * - ``pn_1mhz``, phase noise at 1 MHz offset, code 8
     - at most -110 dBc/Hz
     - (figure from the model record, filled when it exists)
     -
     - model
     -
   * - ``flicker_corner``, 1/f\ :sup:`3` corner, code 8
     - at most 400 kHz
     - (figure from the model record, filled when it exists)
     -
     - model
     -
   * - ``model_frequency``, largest error of the model's frequency against the transistors at codes 0, 8 and 15, tt only
     - at most 1 %
     - (figure from the model record, filled when it exists)
     -
     - model
     -
   * - ``pn_1mhz_stretch``, phase noise at 1 MHz offset, code 8, tt only, stretch
     - at most -116 dBc/Hz
     - (figure from the model record, filled when it exists)
     -
     - model
     -
   * - ``flicker_corner_stretch``, 1/f\ :sup:`3` corner, code 8, tt only, stretch
     - at most 150 kHz
     - (figure from the model record, filled when it exists)
     -
     - model
     -
   * - ``startup``, start-up from the supply ramp to within 2 % of the final amplitude, codes 0 and 15
     - at most 200 ns
     - 49.25 ns (46.07)
     - ss_hot
     - extracted layout
     - CI
   * - ``startup_mismatch``, start-up under mismatch, every one of 8 samples at tt
     - at most 200 ns
     - 46.09 ns
     - tt, sample 1
     - extracted layout
     - CI
   * - ``vgs_peak``, largest peak \|Vgs\| or \|Vgd\| of any sg13_lv device, bank switches included, codes 0, 8 and 15
     - at most 1.5 V
     - 1.3301 V (1.2313)
     - ff_hot
     - extracted layout
     - CI
   * - ``vgs_peak_step_tops``, the same at codes 3, 7 and 11
     - at most 1.5 V
     - 1.3302 V (1.2769)
     - ff_hot
     - extracted layout
     - CI
   * - ``common_mode_damping``, drains' common-mode envelope 10 ns after a common-mode kick, as a share of the kick, codes 0 and 15
     - at most 0.5
     - 1.9e-17 (8.0e-28)
     - ss_cold
     - extracted layout
     - CI
   * - ``aux_ratio_low``, least ratio of the upper resonance to the carrier over all 16 codes
     - at least 2.85
     - 2.9228 (2.9540)
     - ss_hot
     - extracted layout
     - CI
   * - ``aux_ratio_high``, largest ratio of the upper resonance to the carrier over all 16 codes
     - at most 3.15
     - 2.9854 (2.9635)
     - ff_cold
     - extracted layout
     - CI
   * - ``aux_ratio_tuned_low``, least ratio over all 16 codes, vtune 0.1 V and 1.0 V
     - at least 2.85
     - 2.9243 (2.9551)
     - ss_hot
     - extracted layout
     - CI
   * - ``aux_ratio_tuned_high``, largest ratio over all 16 codes, vtune 0.1 V and 1.0 V
     - at most 3.15
     - 2.9916 (2.9652)
     - ff_cold
     - extracted layout
     - CI
   * - ``pair_headroom``, head source's Vds at the pair's DC point, code 0 (pair alone)
     - at least 0.15 V
     - not kept in a run record
     - tt, ss_cold, ff_cold
     - extracted layout
     - CI
   * - ``step_ratio``, gate-winding over drain-winding capacitance step of the bank, codes 0 to 15
     - 0.80 to 0.88
     - not kept in a run record
     - tt, ss_cold, ff_cold
     - extracted layout
     - CI
   * - ``varactor_ratio``, gate-group over drain-group capacitance change of the varactor, vtune 0.1 to 1.0 V
     - 0.80 to 0.88
     - not kept in a run record
     - tt, ss_cold, ff_cold
     - extracted layout
     - CI

The last three rows belong to the drawn blocks' own configurations. The CI run judged them, but the run's record keeps only the figures of the oscillator's configuration, so their figures are not given here. The pair's headroom at the crossings is given under Corners and crossings.

.. list-table:: Runs
   :header-rows: 1
   :widths: 14 30 18 20 18

   * - Run
     - Command
     - Finished
     - Work tree
     - Record
   * - CI
     - ``bash .ci/run`` in a fresh clone, then ``make record``
     - 2026-12-23 17:53 UTC
     - commit 5da0036
     - Figures of the last whole run, and the sign-off table of the last whole run
   * - tuning curves
     - ``make tuning-curves``
     - 2026-12-23 20:06 UTC
     - commit 5b07dd7, no changes under circuits or layout
     - Tuning curves
   * - code steps
     - ``make codestep``, tt only
     - 2026-12-23 16:52 UTC
     - commit 7139460, no changes under circuits or layout
     - Code steps in the running oscillator
   * - crossings
     - ``make crossings``
     - 2026-12-23 16:11 UTC
     - commit 6eb04c2, no changes under circuits or layout
     - Crossings
   * - noise sources
     - ``make noise-sources``
     - 2026-12-23 20:15 UTC
     - commit 5b07dd7 with uncommitted changes
     - Noise sources of the unpowered circuit and of the kit's resistors and varicap

Only the varactor's extraction script changed between the commits of the code-step and crossings runs and the CI run, and only a comment in the pair's netlist between the CI run and the tuning-curve run. Every run used one ngspice process on one thread.

Tuning
------

Every code was run at tt at six settings of vtune from 0.1 V to 1.0 V, and codes 7 and 8 also at the other four corners. Each point starts from the powered DC point at its own vtune, and the frequency is the mean over whole periods from 60 ns to 80 ns. The plots are drawn by ``make datasheet`` from the tuning-curve run.

.. image:: datasheet/tuning_tt.png
   :alt: frequency against vtune for codes 0 to 15 at tt

Frequency against vtune for every code at tt, with the nominal vtune of 0.6 V dotted.

.. image:: datasheet/tuning_corners.png
   :alt: frequency against vtune for codes 7 and 8 at the five corners

Frequency against vtune for codes 7 and 8, which straddle the largest bit's step, at every corner.

.. list-table:: Tuning figures
   :header-rows: 1
   :widths: 46 30 24

   * - Figure
     - Value
     - Where
   * - Fine range, f(1.0 V) less f(0.1 V)
     - 59.2 to 118.8 MHz
     - codes 0 to 15, tt
   * - Kvco at 0.6 V
     - 72.2 to 143.3 MHz/V, 105.3 MHz/V at code 8
     - codes 0 to 15, tt
   * - Step between adjacent codes at 0.6 V
     - 26.7 to 58.1 MHz
     - 0 to 1, and 14 to 15, tt
   * - Least overlap of adjacent codes
     - 32.4 MHz
     - codes 3 and 4, tt
   * - Least overlap of codes 7 and 8
     - 26.8 MHz
     - ss_hot
   * - Least fine range of codes 7 and 8
     - 68.2 MHz (code 7), 75.6 MHz (code 8)
     - ss_hot
   * - Largest frequency drift in the measuring window
     - 0.0212 MHz/ns
     - code 15 at 0.1 V, tt

Adjacent codes overlap at every code at tt, so the band has no gap there. The overlap at the other corners was run for codes 7 and 8 only. The frequency still drifts slowly in the window because the swing moves the bank plates after the powered start, and the CI run's tuning bench gives 0.014 to 0.027 MHz/ns over the corners.

Power and swing
---------------

Supply power at code 8 is 2.03 mW at tt and ranges from 1.63 mW (ss_cold) to 2.64 mW (ff_hot) over the corners, core and buffer together (CI run). The output swing is a share of the supply peak to peak, and its least value over codes 0, 8 and 15 is 1.025 at ss_cold. Code 8 has the smallest drain swing of the three, because it is the first code with code3 set.

Phase noise
-----------

Phase noise is estimated by a model from the impulse sensitivity function (ISF) of the fast nodes, obtained from charge kicks in the running oscillator, and from the device noise densities of ``.noise`` along one cycle. The specification judges its rows at code 8, and the model will run codes 0, 8 and 15 at every corner and report the worst.

``make datasheet`` draws two plots from the model's records once they exist. The first is L(f) at code 8 at tt and at the corner with the highest L at 1 MHz, with the limit at 1 MHz marked. The second holds the ISF samples of the drain (dp), the NMOS gate (gp) and the PMOS gate (pgp) at tt, code 8.

L(f): (figure from the model record, filled when it exists)

ISF: (figure from the model record, filled when it exists)

Until the model record exists, ``make datasheet`` draws the other plots and then fails, naming the missing records.

Special cases
-------------

Corners and crossings
~~~~~~~~~~~~~~~~~~~~~

The five corners of the specification fix the supply and the passives to the process. The crossings that they leave out (ff at 1.08 V and 85 °C, ss with bcs passives at both temperatures, ff with wcs passives at both temperatures) were run once outside CI, and every figure held at every crossing. The closest were code 0 at 2.260 GHz (ss with bcs passives, -20 °C) against 2.30 GHz, code 15 at 2.734 GHz (ff with wcs passives, -20 °C) against 2.60 GHz, the least upper-resonance ratio at 2.89 (ff with wcs passives, 85 °C) against 2.85, and the pair's headroom at 0.1565 V (ss with bcs passives, -20 °C) against 0.15 V.

The kit's varicap model holds a well-to-substrate diode whose built-in potential falls below zero above about 50 °C, so every testbench holds that one junction at 27 °C. The diode loads only vtune.

Mismatch
~~~~~~~~

The CI run starts eight mismatch samples at tt, and their start-up times lie between 45.67 and 46.09 ns.

(figure from the model record, filled when it exists)

Code steps
~~~~~~~~~~

A frequency calibration steps the code while the oscillator runs. The code-step testbench steps every code bit at 300 ns with a 100 ps edge through 1 kΩ, at tt only, and runs on for 1.2 us. The least amplitude share is the least half peak-to-peak differential drain voltage in any 0.5 ns window after the step, over its final mean. The settling time is the time after which every 5 ns window stays within 1 MHz of the final frequency.

.. image:: datasheet/codestep.png
   :alt: least amplitude share and settling time of the steps 7 to 8, 8 to 7, 0 to 15 and 15 to 0

Least amplitude share and settling time of each step at tt, shown as bars because the code-step record keeps these figures and no waveforms, with the limits of 0.5 and 1000 ns dashed.

Every step keeps at least half of the final amplitude and settles within 340 ns. The step 8 to 7 keeps only 0.505 of its amplitude. The depth of the dip depends on the carrier's phase at the instant of the step, and each step was run at one phase, so the shares are single samples and not worst cases.

Transformer Q
~~~~~~~~~~~~~

The transformer is a lumped model with Q 10 (drain winding) and 7 (gate winding) at 2.45 GHz and no temperature dependence. The sensitivity run with both Q 20 % lower belongs to the model.

(figure from the model record, filled when it exists)

Varicap noise at the hot corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the supply off, ``.noise`` at one drain reads 34.7 to 60.5 pA/√Hz at ss_hot and ff_hot, against 12.0 to 20.5 pA/√Hz at tt and the cold corners, while the thermal density of the same passive circuit there is 14.2 to 24.8 pA/√Hz (noise-sources run). The excess comes from the two mosvar instances of the varactor's gate group. The kit's card takes their accumulation-layer noise from the zero-bias conductance (RACNOISE 1) and scales its mobility steeply with temperature (STUAC = 40), so at 85 °C they make noise with no loss behind it. With RACNOISE 2 on both varicap groups, ``.noise`` agrees with the thermal density within 1 % at every corner.

The start-up testbench sizes its seeded noise from this ``.noise``, and in the CI run it did not set RACNOISE 2, so its seeds at ss_hot and ff_hot are 2.0 to 3.6 times too large in density and the start-up times there are somewhat optimistic. The phase-noise model must set RACNOISE 2 on both groups, because the varicaps pass through depletion on every cycle.

Known shortfalls
~~~~~~~~~~~~~~~~

No row of the specification that has a figure is missed. The following are open.

* The phase-noise rows and the model's frequency row have no figure, because the model is not built.
* The drains' top rises up to 7.5 mV above vtop at ff_hot (codes 3, 7 and 15) and 1.9 mV at ff_cold (code 15) in the CI run of commit 7139460, so the PMOS is in triode over the top of the wave there. The model must judge its effect on the 1/f\ :sup:`3` corner.
* The MOS shares of the two windings' capacitance differ by 24 to 31 points against a design budget of 3. The upper-resonance rows, which the budget protects, are met at every corner and crossing.
* The transformer and the top-level wiring between the blocks are estimates. The transformer is a lumped model, and each tank net carries an estimated 6 fF of wiring.
* The start-up times at ss_hot and ff_hot are somewhat optimistic, as described under Varicap noise at the hot corners.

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
