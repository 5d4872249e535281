# Attempts on the phase-noise rows

Each attempt changed the channel length of the bias block's mirror (reference diode, the two code segments, the sense device and the head source, widths unchanged) and ran the model bench through `signoff sim` on a copy of the project at commit 5b07dd7 with the change, on 2026-12-23 between 20:10 and 20:55 UTC. The start-up bench ran on the same copies at ss_cold. Figures are the model's estimates on the extracted core at code 8, taken without trim. The runs before the first attempt used an earlier state of benches/model.py (the same equations, with the varicap noise setting of doc/notes/varicap-noise-hot.md not yet applied, which matters only above 50 C, and a kick window that later failed at ss_cold); the runs at 2 and 3 um used the committed bench.

| Mirror length | Corner | L at 1 MHz (dBc/Hz) | 1/f^3 corner (kHz) | Head share at 1 MHz | df/dI of the head (MHz/mA) | Start-up at ss_cold |
|---|---|---|---|---|---|---|
| 0.5 um (before) | tt | -107.11 | 548.4 | 83 % | -49.2 | 48.4 ns (CI run of 5da0036) |
| 1 um (attempt 1) | tt | -109.10 | 255.4 | 74 % | -46.6 | 72.5 ns |
| 2 um (attempt 2) | tt | -110.10 | 151.5 | 67 % | -48.2 | 129.1 ns |
| 2 um | ss_cold | -112.44 | 148.0 | | | |
| 2 um | ss_hot | -111.89 | 132.4 | | | |
| 2 um | ff_cold | -108.65 | 155.4 | | | |
| 2 um | ff_hot | -108.34 | 147.4 | 68 % | -56.5 | |
| 3 um (attempt 3) | ff_hot | -108.82 | 126.7 | 64 % | -57.8 | 160.1 ns |

The 2 um mirror is kept. At 3 um the level at 1 MHz gains only 0.5 dB at ff_hot, because the diode's channel noise, which falls only with the square root of the length, then dominates the head's noise, while start-up at ss_cold grows to 160 ns of the 200 ns allowed. At the fast corners the row pn_1mhz stays missed by 1.3 to 1.7 dB. What is left is the frequency's sensitivity to the head current (-48 to -57 MHz/mA), about four fifths of it through the amplitude and one fifth through the drains' common mode on the varactor (doc/notes/head-mirror-noise.md). Lowering it, or filtering the mirror with a start-up bypass, changes the bias architecture and needs its own review.

## Attempts on the pair

After the head's line was filtered, the whole run of commit 29f6a14 put most of the phase noise and of the 1/f^3 corner on the pair's PMOS, and gave -109.85 dBc/Hz at ff_cold, code 15 (runs/model.md of that run), with the gate node's kick train reading an ISF DC term of -0.21 there. Each attempt below changed the drawn pair in a copy of the project at commit 32390ab and ran the model bench through `signoff sim tools/model_runs.toml model -D "args=--codes 15" --corner ff_cold`, on 2026-12-24 between 06:26 and 07:35 UTC. "Schematic" means the pair ran from circuits/oralo_pair.sp (its cell entry removed from the copy's tool configuration), "extracted" that the copy's layout script was changed to match and the pair ran from its extraction, as in CI. The PMOS group's part is the part of the corner that the model's device-group split puts on the pair's PMOS.

| Pair | View | L(1 MHz) at ff_cold, code 15 (dBc/Hz) | 1/f^3 corner (kHz) | PMOS group's part (kHz) | f error, codes 0, 8, 15 (%) | What else moved |
|---|---|---|---|---|---|---|
| 52 um / 0.13 um PMOS, 16 um coupling (as built) | schematic | -110.68 | 423.4 | 374 | | PMOS bias group -119.4 dBc/Hz, head -117.1 |
| 80 um / 0.2 um PMOS, 40 fingers, 16 um coupling (attempt 1) | schematic | -110.66 | 111.7 | 80 | 0.975 | carrier 5 to 7 % lower at codes 0, 8 and 15 (2.141, 2.370, 2.651 GHz against 2.244, 2.509, 2.840); the PMOS bias group rose to -114.2 dBc/Hz, 44.5 % of the level |
| 80 um / 0.2 um PMOS, 24 um coupling (attempt 1, second point) | schematic | -108.91 | 83.3 | | 1.26 | fails the model's frequency row |
| 52 um / 0.13 um PMOS, 12 um coupling (attempt 2) | schematic | -111.5 | 265 | 217 | | carrier 0.8 % higher |
| 12 um coupling (attempt 2) | extracted | -107.88 | 1214 | | | drain node's ISF DC term -0.068 and gate node's recovery at the fit's 3 ns bound: estimate suspect |
| 16 um coupling (as built) | extracted | -109.85 | 716.0 | 672 | 0.749 | whole run of commit 29f6a14 |
| 14 um coupling (attempt 3) | extracted | -112.13 | 415.2 | 362 | 0.73 | carrier at codes 0 and 8 2.234 and 2.491 GHz |

Attempt 1 lengthened the PMOS to 0.2 um at 1.5 times the width, which takes its flicker part of the corner from 374 to 80 kHz but not the level at 1 MHz: the larger gate raises the frequency's sensitivity to the PMOS gate bias, so the divider and gate resistors' noise (the PMOS bias group) grows by 5 dB, and the larger drain and gate capacitance takes the carrier 5 to 7 % down, which would put code 8 out of its band at tt and code 15 under 2.60 GHz at ss_cold unless the transformer is redrawn. It was not kept. Attempt 2 and 3 changed only the coupling MIMs, which with the PMOS gate capacitance divide the gate winding's swing onto the PMOS gates. With the 12 um MIM the resistor's metal5 strap no longer reached the plate's lower edge in the layout script, which gained a strap along that edge; a 10 um MIM shorts the pbias, vss and vtop wiring under the plates and was not run.

The 14 um coupling was then run at all five corners, codes 0, 8 and 15, in the same copy (`signoff sim signoff/oralo.toml model -j 5`, finished 2026-12-24 07:35 UTC, 80.8 CPU-minutes and 11.8 minutes of wall time beside the reference-noise run):

| Corner | L(1 MHz), worst code (dBc/Hz) | with 16 um, whole run of commit 29f6a14 | 1/f^3 corner, worst code (kHz) | with 16 um |
|---|---|---|---|---|
| tt | -112.08 (code 15) | -112.2 | 511.0 (code 8) | 568.7 |
| ss_cold | -113.16 (code 15) | -113.2 | 472.6 (code 15) | 437.1 |
| ss_hot | -112.58 (code 15) | -112.5 | 386.5 (code 15) | 381.3 |
| ff_cold | -112.22 (code 15) | -109.9 | 686.6 (code 0) | 716.0 |
| ff_hot | -110.99 (code 15) | -111.3 | 518.5 (code 0) | 607.5 |

At four corners the level at 1 MHz moved by 0.3 dB or less. At ff_cold, code 15 the gate node's ISF DC term reads -0.021, in line with the other corners, where the 16 um pair read -0.21, so the 2.4 dB there is mostly the fit of that node no longer falling on its bound, not a lower noise. The PMOS gate node's recovery reaches the fit's 3 ns bound at ff_cold and ff_hot, code 0 and 15, with both sizes; that node carries about 1 % of the level. The 14 um coupling is kept: pn_1mhz is met at every corner by the model's estimate, and the 1/f^3 corner stays missed. The whole run of the project with it is runs/model.md.

## Attempts on the PMOS channel length

With the 14 um coupling the 1/f^3 corner stayed missed at four corners, with the pair's PMOS flicker noise making 645 of the 686.6 kHz at ff_cold, code 0 (whole run of commit cce51ec). The first attempt on the pair had shown that a longer PMOS takes that part down but the carrier with it. Each run below changed the pair in circuits/oralo_pair.sp (width scaled with the length, 2 um or 1.9 um fingers, source and drain areas for the generator's 0.38 um contact columns) and both transformer windings' inductance and series resistance by one factor (Q and coupling unchanged), in a copy of the project at commit ebfa567 with the pair's cell entry removed from tools/core.toml, so the pair ran from its schematic. Each ran `signoff sim tools/model_runs.toml model -D "args=--codes 0 8 15" --corner CORNER` on 2026-12-24 between 16:15 and 16:54 UTC. The columns are the worst of codes 0, 8 and 15; the PMOS part is the device-group split's part of the corner at the worst code, and the PMOS bias level is that group's own L(1 MHz) at its worst code.

| PMOS (W / L, fingers) | Coupling | Windings | Gate and divider resistors | Corner | L(1 MHz) (dBc/Hz) | 1/f^3 corner (kHz) | PMOS part (kHz) | PMOS bias (dBc/Hz) | f error (%) | f at codes 0, 8, 15 (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| 52 um / 0.13 um, 26 (as built) | 14 um | 1.00 | as built | ff_cold | -110.63 (code 15) | 821.8 (code 0) | 771.4 | -120.0 | 0.663 | 2.2515, 2.5182, 2.8525 |
| 80 um / 0.2 um, 40 | 14 um | 0.90 | as built | ff_cold | -111.18 (code 15) | 139.2 (code 0) | 117.4 | -115.1 | 0.946 | 2.2804, 2.5283, 2.8305 |
| 80 um / 0.2 um, 40 | 14 um | 0.90 | as built | tt | -110.44 (code 15) | 113.8 (code 15) | 77.0 | -113.9 | 0.663 | 2.2256, 2.4889, 2.8217 |
| 80 um / 0.2 um, 40 | 17 um | 0.88 | as built | ff_cold | -110.32 (code 15) | 109.4 (code 0) | 90.4 | -113.4 | 1.156 | 2.2790, 2.5218, 2.8159 |
| 80 um / 0.2 um, 40 | 14 um | 0.90 | half length | ff_cold | -112.04 (code 15) | 223.9 (code 0) | 185.2 | -117.1 | 1.250 | 2.2860, 2.5351, 2.8402 |
| 104 um / 0.26 um, 52 | 17 um | 0.84 | as built | ff_cold | -108.34 (code 15) | 43.6 (code 0) | 28.9 | -110.0 | 1.544 | 2.2449, 2.4671, 2.7311 |
| 104 um / 0.26 um, 52 | 14 um | 0.86 | as built | ff_cold | -110.08 (code 15) | 60.9 (code 0) | 46.9 | -112.4 | 1.304 | 2.2648, 2.4967, 2.7751 |
| 72 um / 0.18 um, 36 | 14 um | 0.92 | as built | ff_cold | -111.04 (code 15) | 192.2 (code 0) | 163.5 | -116.3 | 0.764 | 2.2807, 2.5342, 2.8455 |
| 72 um / 0.18 um, 36 | 14 um | 0.92 | as built | tt | -111.32 (code 15) | 130.3 (code 15) | 87.5 | -115.4 | 0.470 | 2.2266, 2.4959, 2.8387 |
| 72 um / 0.18 um, 36 | 14 um | 0.92 | half length | ff_cold | -111.04 (code 15) | 323.1 (code 0) | 279.7 | -118.1 | 1.087 | 2.2871, 2.5419, 2.8565 |

The PMOS part of the corner falls with the channel length, from 771 kHz at 0.13 um to 164 kHz at 0.18 um, 117 kHz at 0.2 um and 29 to 47 kHz at 0.26 um, but the longer gate makes the frequency follow the PMOS gate bias more, so the divider and gate resistors' noise rises by 4 to 10 dB, and the model's frequency moves away from the transistors' (the frequency row's limit is 1 % at typical) as the PMOS's share of the tank capacitance grows. Halving the resistors' length takes that group down by 1 to 2 dB but moves the model's frequency error past 1 % at ff_cold. The 0.18 um PMOS with 0.92 of the windings' inductance keeps the frequency error at 0.47 % at tt and the level at 1 MHz where it was, and takes the corner to 192 kHz at ff_cold on the schematic pair. It was drawn with 38 fingers of 1.9 um (72.2 um), so that each of the four groups has an odd count and a source column sits next to the vtop strap on the axis (a 40-finger row put a drain's metal4 0.05 um from it and failed metal4 spacing); `signoff run signoff/oralo_pair.toml` then gave SIGNOFF PASS.

The drawn pair ran extracted through `signoff sim signoff/oralo.toml model --corner CORNER` (codes 8, 0 and 15), first in the work tree with 0.92 of the windings' inductance (2026-12-24, 16:56 to 17:05 UTC), then in a copy of it with 0.935, which brings code 8 at tt from 2.4631 GHz (tuning bench, 0.92) towards the middle of its band (17:08 to 17:15 UTC). In the same copy the start-up bench at ss_cold gave 150.05 ns.

| Windings | Corner | L(1 MHz), worst code (dBc/Hz) | 1/f^3 corner, worst code (kHz) | f error (%) |
|---|---|---|---|---|
| 0.92 | tt | -112.61 | 176.9 | 0.498 |
| 0.92 | ff_cold | -112.55 | 225.7 | 0.493 |
| 0.92 | ff_hot | -111.61 | 209.6 | 0.504 |
| 0.935 | tt | -112.63 | 176.5 | 0.513 |
| 0.935 | ff_hot | -111.80 | 247.2 | 0.500 |

The 0.18 um PMOS with 0.935 of the windings' inductance is kept. Its whole run is runs/model.md.
