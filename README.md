# ORALO

ORALO is a 2.4 GHz LC oscillator for the radio of a wearable health patch, on IHP SG13G2. A complementary cross-coupled pair of sg13_lv devices drives the primary of a 1:2 transformer, and its gates are driven from the secondary. The capacitance ratio X = CG/CD of the two windings places the tank's upper resonance at three times the carrier, so the third-harmonic current of the pair flows into the tank's resistance instead of its capacitance. The drain wave then takes the squarish, symmetric class-F shape, and little of the devices' 1/f noise reaches close-in phase noise (Chen et al., "Flicker Phase-Noise Reduction Using Gate–Drain Phase Shift in Transformer-Based Oscillators", Sections III and IV). A 4-bit cap_cmim bank tunes coarsely, an accumulation-mode MOS varactor on both windings tunes finely, and an inverter buffer drives 50 fF per side.

```
                 ibias   code3 code2
                   |       |
 vdd ----------- oralo_bias ------- vtop
                                     |
                                oralo_pair ------ gp gn ------+
                                 dp    dn                     |
                                  |     |                     |
                         oralo_xfmr  primary LD : secondary LG
                                  |     |                     |
 code0..3 --- oralo_bank ---------+-----+---------------------+
 vtune ------ oralo_varactor -----+-----+---------------------+
                                  |     |
                              oralo_buffer ---- outp, outn (50 fF each)
```

## Results

Every figure below is from the schematic, simulated in ngspice by the whole CI run of 2026-12-23 (runs/figures.md, runs/signoff_table.md). No layout is drawn yet, and the phase-noise model is not built, so no figure comes from an extracted layout or from the model. The corner range covers tt, ss_cold, ss_hot, ff_cold and ff_hot, except where the text says otherwise.

| Row | Limit | tt | Corner range | Status |
|---|---|---|---|---|
| frequency at code 0 | at most 2.30 GHz | 2.173 GHz | 2.119 to 2.229 GHz, ss_cold none | pending: code 0 does not start at ss_cold |
| frequency at code 8 (tt only) | 2.40 to 2.48 GHz | 2.443 GHz | | met |
| frequency at code 15 | at least 2.60 GHz | 2.760 GHz | 2.735 to 2.784 GHz | met |
| output swing, share of vdd | at least 0.9 | 1.043 | 1.023 to 1.035, ss_cold none | pending: ss_cold |
| peak \|Vgs\| or \|Vgd\|, codes 0, 8, 15 | at most 1.5 V | 1.370 V | 1.348 to 1.381 V, ss_cold none | pending: ss_cold |
| peak \|Vgs\| or \|Vgd\|, codes 3, 7, 11 | at most 1.5 V | 1.349 V | 1.269 to 1.416 V, ss_cold none | pending: ss_cold |
| power at code 8 (tt only) | at most 4.8 mW | 1.98 mW | | met |
| start-up, codes 0 and 15 | at most 200 ns | 67.8 ns | 53.2 to 97.3 ns, ss_cold code 0 none | pending: ss_cold |
| start-up under mismatch, 8 samples at tt | at most 200 ns | 65.5 to 70.6 ns | | met |
| supply pushing at code 8 | at most 150 MHz/V | 17.6 MHz/V | 13.2 to 20.9 MHz/V, ss_cold none | pending: ss_cold |
| upper-resonance ratio, least | at least 2.85 | 3.035 | 2.974 to 3.118 | met |
| upper-resonance ratio, largest | at most 3.15 | 3.072 | 2.975 to 3.201 | pending: 3.201 at ff_cold |
| ratio at vtune 0.1 V and 1.0 V, least | at least 2.85 | 3.035 | 2.975 to 3.114 | met |
| ratio at vtune 0.1 V and 1.0 V, largest | at most 3.15 | 3.080 | 2.978 to 3.218 | pending: 3.218 at ff_cold |
| phase noise at 1 MHz, 1/f^3 corner, model frequency | see the specification | | | pending: the model is not built |

At ss_cold (ss, 1.08 V, -20 C) codes 0 to 8 do not start. The pair's NMOS Vgs and PMOS Vsg share the supply through the joined centre taps, and at that corner the two thresholds leave the pair 0.2 mA at its DC point (doc/notes/pair-cold-start.md). Codes 11 and 15 run there. The upper-resonance ratio spreads over the corners because the drain winding is nearly all MIM while the gate winding carries the pair's gate capacitance, so the MIM corner moves X. Both are open and listed in `signoff/pending`.

The tuning bench also prints what the plan asks to watch. At tt the head source keeps at least 0.37 V of Vds (0.24 V at ss_hot), and the pair sees 403 Ω at -20° at three times the carrier at code 8, against the plan's 549 Ω at -10°. The tank bench's carrier at code 8 lies 0.6 % above the running oscillator's at tt (2.457 against 2.443 GHz).

## Blocks

| Cell | Ports | Content |
|---|---|---|
| oralo | vdd vss ibias vtune code0 code1 code2 code3 outp outn | top level, with estimated wire loads on the tank nets |
| oralo_xfmr | dp dn gp gn | lumped transformer, LD 4 nH and LG 16 nH differential, k 0.7, Q 10 and 7 at 2.45 GHz, centre taps joined |
| oralo_pair | dp dn gp gn vtop vss | NMOS and PMOS pairs, each drain driven from the opposite gate |
| oralo_bias | vdd vss ibias code2 code3 vtop | PMOS mirror from the 50 uA reference, head current stepped by code3 and code2, vtop and supply decoupling |
| oralo_bank | dp dn gp gn code0 code1 code2 code3 vdd vss | binary MIM-switch-MIM bits on both windings in the ratio X, the fixed tank capacitance, drivers and plate bias |
| oralo_varactor | dp dn gp gn vtune vss | sg13_hv_svaricap groups on both windings in the ratio X, wells on vtune |
| oralo_buffer | dp dn outp outn vdd vss | per side a MIM coupling capacitor, a self-biased inverter and an output inverter |

A code bit at 1 removes its capacitance, so the frequency rises with the code. vtune is held at 0.6 V by the loop, and its fine range is 0.1 V to 1.0 V. Between those ends the tank bench's matrices give 80.5 MHz at code 8 and tt (a one-off solve outside CI), just under the plan's 82 MHz. The varactor port list carries gp and gn in addition to the drains, because tuning one winding alone pulls the upper resonance off three times the carrier (doc/design_review.rst, case R1).

## Tools and use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest (installed into `build/venv` from PyPI), and the sign-off command `signoff`, which is installed on the machine and judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs the tuning bench at the typical corner and prints the frequency at codes 0, 8 and 15, the output swing and the power |
| `make test` | runs the unit tests, then `signoff run signoff/oralo.toml` whole, and prints `signoff/pending` |

`bash .ci/run` installs what is missing and runs `make test`, as CI does. After a whole run, `make record` writes runs/figures.md (every bench's figures at every corner, and the run times) and runs/signoff_table.md from the run's output.

The phase-noise model, the layouts of the pair, bank and varactor, the datasheet and the planted faults are not built yet. They stand in `signoff/pending` with the rows they will serve.

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| tuning | deck, `benches/tuning.sp` | the whole oscillator at codes 0, 3, 7, 8, 11 and 15 with vtune at 0.6 V. It prints the frequency, output swing, largest \|Vgs\| or \|Vgd\| of every sg13_lv device, power, the head source's least Vds and the drain impedance the pair sees at 3f0 |
| startup | deck, `benches/startup.sp` | codes 0 and 15 from the start of a 10 ns supply ramp, with the tank's thermal noise injected across the drains as a seeded random current, held 50 ps a sample and sized from `.noise` at the code's carrier frequency |
| pushing | deck, `benches/pushing.sp` | code 8 at 1.08, 1.20 and 1.32 V with vtune held at 0.6 V |
| tank | command, `benches/tank.py` | each block driven with the running swings at 2.45 GHz, its fundamental charge turned into the tank's capacitance matrix, and both resonances solved with the transformer's inductance matrix at all 16 codes and three vtune settings |

The `.noise` that sizes the start-up noise runs at the deck's operating point at t = 0, where the supply is still off, so it is the noise of the unpowered circuit. It reads 5.0 to 5.1 pA/√Hz at tt and 14 to 21 pA/√Hz at ss_hot and ff_hot. Why the unpowered circuit is that much noisier when hot was not examined, and a larger injected noise shortens the growth from noise, so the start-up times at the hot corners may be optimistic by a few nanoseconds.

The tuning and pushing decks start the oscillator with a 50 uA, 200 ps current kick across the drains just after the supply ramp, and measure over 130 to 150 ns. The startup deck has no kick and starts from the injected noise alone.

Every bench feeds vdd through 2 Ω and 1 nH, ibias from a 50 uA source with 1 MΩ in parallel, vtune from 0.6 V through a loop-filter impedance, and the codes through 1 kΩ. Each output carries 50 fF. The measurement scripts under `oralo/` and `benches/` are tested under `tests/`.

The kit's varicap model has a well-to-substrate diode whose built-in potential falls below zero above about 50 C, so every bench holds that one junction at 27 C (doc/notes/varactor-well-diode-hot.md).
