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

RESULTS_TABLE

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

A code bit at 1 removes its capacitance, so the frequency rises with the code. vtune is held at 0.6 V by the loop, and its fine range is 0.1 V to 1.0 V. The varactor port list carries gp and gn in addition to the drains, because tuning one winding alone pulls the upper resonance off three times the carrier (doc/design_review.rst, case R1).

## Tools and use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest (installed into `build/venv` from PyPI), and the sign-off command `signoff`, which is installed on the machine and judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | runs the tuning bench at the typical corner and prints the frequency at codes 0, 8 and 15, the output swing and the power |
| `make test` | runs the unit tests, then `signoff run signoff/oralo.toml` whole, and prints `signoff/pending` |

`bash .ci/run` installs what is missing and runs `make test`, as CI does.

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| tuning | deck, `benches/tuning.sp` | the whole oscillator at codes 0, 3, 7, 8, 11 and 15 with vtune at 0.6 V. It prints the frequency, output swing, largest \|Vgs\| or \|Vgd\| of every sg13_lv device, power, the head source's least Vds and the drain impedance the pair sees at 3f0 |
| startup | deck, `benches/startup.sp` | codes 0 and 15 from the start of a 10 ns supply ramp, with the tank's thermal noise injected as a seeded random current sized from `.noise` of the passive tank |
| pushing | deck, `benches/pushing.sp` | code 8 at 1.08, 1.20 and 1.32 V with vtune held at 0.6 V |
| tank | command, `benches/tank.py` | each block driven with the running swings at 2.45 GHz, its fundamental charge turned into the tank's capacitance matrix, and both resonances solved with the transformer's inductance matrix at all 16 codes and three vtune settings |

Every bench feeds vdd through 2 Ω and 1 nH, ibias from a 50 uA source with 1 MΩ in parallel, vtune from 0.6 V through a loop-filter impedance, and the codes through 1 kΩ. Each output carries 50 fF. The measurement scripts under `oralo/` and `benches/` are tested under `tests/`.

The kit's varicap model has a well-to-substrate diode whose built-in potential falls below zero above about 50 C, so every bench holds that one junction at 27 C (doc/notes/varactor-well-diode-hot.md).
