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
