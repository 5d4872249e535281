# Noise sources of the unpowered circuit and of the kit's resistors and varicap

Written by `tools/record_noise_sources.py` (`make noise-sources`) from the runs of `signoff sim tools/noise_sources.toml noise_sources` and `signoff sim tools/noise_sources.toml noise_devices`, which finished at 2026-12-25 01:09 UTC. When this record was written, the work tree stood at commit ef9141a with no changes to the circuits, layouts or these decks. The pair, bank and varactor are simulated from their extracted netlists.

## Unpowered circuit at one drain

The circuit stands at the start-up bench's operating point at t = 0, with the supply off, and a current source at dp is the noise input. Densities are in pA/√Hz at the code's carrier (2.20 GHz at code 0, 2.75 GHz at code 15). The .noise column is what the start-up bench sizes its seed from, the racnoise 2 column is the same run with both varicap groups' accumulation-layer noise taken from their bias-dependent conductance, and 4kT Re(Y) is the thermal density that the passive circuit's own admittance at dp gives. tt_hot is the typical process at 85 C.

| Corner | Temperature | Code | .noise | racnoise 2 | 4kT Re(Y) | Largest shares of the noise power | Same, with racnoise 2 |
|---|---|---|---|---|---|---|---|
| tt | 27 C | 0 | 17.6 | 17.5 | 17.6 | xxfmr.rdp 38 %, xpair.x83.nr1 25 %, xvaractor.xrwd.nr1 11 % | xxfmr.rdp 38 %, xpair.x83.nr1 25 %, xvaractor.xrwd.nr1 11 % |
| tt | 27 C | 15 | 15.1 | 14.7 | 14.8 | xxfmr.rgn 31 %, xxfmr.rgp 28 %, xxfmr.rdp 15 % | xxfmr.rgn 33 %, xxfmr.rgp 30 %, xxfmr.rdp 16 % |
| tt_hot | 85 C | 0 | 37.6 | 19.3 | 19.4 | xvaractor.xvarg.nmvcap2 41 %, xvaractor.xvarg.nmvcap1 27 %, xxfmr.rdp 10 % | xxfmr.rdp 38 %, xpair.x83.nr1 25 %, xvaractor.xrwd.nr1 11 % |
| tt_hot | 85 C | 15 | 56.5 | 16.0 | 16.0 | xvaractor.xvarg.nmvcap2 47 %, xvaractor.xvarg.nmvcap1 42 %, xxfmr.rgn 3 % | xxfmr.rgn 33 %, xxfmr.rgp 30 %, xxfmr.rdp 16 % |
| ss_cold | -20 C | 0 | 18.8 | 18.8 | 19.0 | xxfmr.rdp 41 %, xpair.x83.nr1 22 %, xvaractor.xrwd.nr1 10 % | xxfmr.rdp 41 %, xpair.x83.nr1 22 %, xvaractor.xrwd.nr1 10 % |
| ss_cold | -20 C | 15 | 12.5 | 12.5 | 12.5 | xxfmr.rgn 34 %, xxfmr.rgp 32 %, xxfmr.rdp 15 % | xxfmr.rgn 34 %, xxfmr.rgp 32 %, xxfmr.rdp 15 % |
| ss_hot | 85 C | 0 | 44.9 | 22.7 | 22.8 | xvaractor.xvarg.nmvcap2 41 %, xvaractor.xvarg.nmvcap1 28 %, xxfmr.rdp 11 % | xxfmr.rdp 41 %, xpair.x83.nr1 22 %, xvaractor.xrwd.nr1 10 % |
| ss_hot | 85 C | 15 | 51.4 | 14.8 | 14.8 | xvaractor.xvarg.nmvcap2 46 %, xvaractor.xvarg.nmvcap1 42 %, xxfmr.rgn 3 % | xxfmr.rgn 34 %, xxfmr.rgp 32 %, xxfmr.rdp 15 % |
| ff_cold | -20 C | 0 | 13.8 | 13.8 | 14.0 | xxfmr.rdp 34 %, xpair.x83.nr1 29 %, xvaractor.xrwd.nr1 13 % | xxfmr.rdp 34 %, xpair.x83.nr1 29 %, xvaractor.xrwd.nr1 13 % |
| ff_cold | -20 C | 15 | 15.1 | 15.1 | 15.1 | xxfmr.rgn 31 %, xxfmr.rgp 28 %, xxfmr.rdp 17 % | xxfmr.rgn 31 %, xxfmr.rgp 28 %, xxfmr.rdp 17 % |
| ff_hot | 85 C | 0 | 31.8 | 16.6 | 16.8 | xvaractor.xvarg.nmvcap2 41 %, xvaractor.xvarg.nmvcap1 24 %, xxfmr.rdp 9 % | xxfmr.rdp 34 %, xpair.x83.nr1 29 %, xvaractor.xrwd.nr1 13 % |
| ff_hot | 85 C | 15 | 63.3 | 17.8 | 17.8 | xvaractor.xvarg.nmvcap2 47 %, xvaractor.xvarg.nmvcap1 41 %, xvaractor.xvard.nmvcap2 3 % | xxfmr.rgn 31 %, xxfmr.rgp 28 %, xxfmr.rdp 17 % |

## Resistors alone

One rhigh of the bank's plate feeds (w 0.5 um, l 92 um) carries 4 uA and one rppd of the pair's divider (w 0.5 um, l 38.4 um) carries 32 uA, each fed from an ideal current source. The ratios are the .noise current density over the thermal density 4kT/R at the resistor's DC resistance. The flicker corner is where the excess over 4kT/R, extrapolated from 1 kHz and 1 MHz, equals 4kT/R, at that current.

| Corner | Temperature | Resistor | R | 4kT/R | Ratio at 1 kHz | Ratio at 1 MHz | Ratio at 1 GHz | Flicker corner |
|---|---|---|---|---|---|---|---|---|
| tt | 27 C | rhigh | 298.2 kΩ | 0.236 pA/√Hz | 3.894 | 1.0132 | 1.0183 | 18.5 kHz (slope 0.91) |
| tt | 27 C | rppd | 19.6 kΩ | 0.919 pA/√Hz | 3.122 | 1.0045 | 1.0001 | 8.8 kHz (slope 1.00) |
| tt_hot | 85 C | rhigh | 260.5 kΩ | 0.276 pA/√Hz | 3.372 | 1.0097 | 1.0140 | 13.1 kHz (slope 0.91) |
| tt_hot | 85 C | rppd | 19.9 kΩ | 0.998 pA/√Hz | 2.901 | 1.0038 | 1.0001 | 7.5 kHz (slope 1.00) |
| ss_cold | -20 C | rhigh | 414.7 kΩ | 0.184 pA/√Hz | 4.936 | 1.0217 | 1.0281 | 32.1 kHz (slope 0.91) |
| ss_cold | -20 C | rppd | 21.4 kΩ | 0.807 pA/√Hz | 3.512 | 1.0058 | 1.0001 | 11.4 kHz (slope 1.00) |
| ss_hot | 85 C | rhigh | 325.6 kΩ | 0.246 pA/√Hz | 3.737 | 1.0121 | 1.0174 | 16.8 kHz (slope 0.91) |
| ss_hot | 85 C | rppd | 21.8 kΩ | 0.952 pA/√Hz | 3.027 | 1.0042 | 1.0001 | 8.2 kHz (slope 1.00) |
| ff_cold | -20 C | rhigh | 249.0 kΩ | 0.237 pA/√Hz | 3.875 | 1.0131 | 1.0170 | 18.3 kHz (slope 0.91) |
| ff_cold | -20 C | rppd | 17.6 kΩ | 0.892 pA/√Hz | 3.203 | 1.0047 | 1.0001 | 9.3 kHz (slope 1.00) |
| ff_hot | 85 C | rhigh | 195.5 kΩ | 0.318 pA/√Hz | 2.963 | 1.0073 | 1.0105 | 9.6 kHz (slope 0.91) |
| ff_hot | 85 C | rppd | 17.9 kΩ | 1.052 pA/√Hz | 2.770 | 1.0034 | 1.0001 | 6.7 kHz (slope 1.00) |

## Varicap gate group alone

One sg13_hv_svaricap of the gate group (w 9.74 um, l 0.72 um, Nx 3) has its well at 0.6 V and both gates at the stated share of vdd, and one gate is the noise input at 2.2 GHz. Densities are in fA/√Hz.

| Corner | Temperature | Gates, share of vdd | .noise | racnoise 2 | 4kT Re(Y) | .noise over 4kT Re(Y) |
|---|---|---|---|---|---|---|
| tt | 27 C | 0 % | 704 | 281 | 870 | 0.81 |
| tt | 27 C | 25 % | 894 | 342 | 1071 | 0.83 |
| tt | 27 C | 50 % | 1107 | 418 | 1314 | 0.84 |
| tt | 27 C | 75 % | 1207 | 464 | 1463 | 0.82 |
| tt | 27 C | 100 % | 1229 | 488 | 1541 | 0.80 |
| tt_hot | 85 C | 0 % | 10232 | 304 | 953 | 10.74 |
| tt_hot | 85 C | 25 % | 4777 | 355 | 1162 | 4.11 |
| tt_hot | 85 C | 50 % | 1846 | 420 | 1405 | 1.31 |
| tt_hot | 85 C | 75 % | 1040 | 464 | 1563 | 0.67 |
| tt_hot | 85 C | 100 % | 773 | 489 | 1652 | 0.47 |
| ss_cold | -20 C | 0 % | 265 | 254 | 787 | 0.34 |
| ss_cold | -20 C | 25 % | 316 | 302 | 942 | 0.34 |
| ss_cold | -20 C | 50 % | 385 | 367 | 1151 | 0.33 |
| ss_cold | -20 C | 75 % | 432 | 410 | 1289 | 0.34 |
| ss_cold | -20 C | 100 % | 458 | 434 | 1364 | 0.34 |
| ss_hot | 85 C | 0 % | 10000 | 300 | 941 | 10.63 |
| ss_hot | 85 C | 25 % | 5202 | 342 | 1115 | 4.67 |
| ss_hot | 85 C | 50 % | 2157 | 398 | 1325 | 1.63 |
| ss_hot | 85 C | 75 % | 1186 | 440 | 1477 | 0.80 |
| ss_hot | 85 C | 100 % | 843 | 466 | 1571 | 0.54 |
| ff_cold | -20 C | 0 % | 271 | 260 | 807 | 0.34 |
| ff_cold | -20 C | 25 % | 346 | 330 | 1033 | 0.33 |
| ff_cold | -20 C | 50 % | 437 | 415 | 1302 | 0.34 |
| ff_cold | -20 C | 75 % | 483 | 458 | 1438 | 0.34 |
| ff_cold | -20 C | 100 % | 504 | 478 | 1500 | 0.34 |
| ff_hot | 85 C | 0 % | 10476 | 308 | 965 | 10.85 |
| ff_hot | 85 C | 25 % | 4371 | 369 | 1214 | 3.60 |
| ff_hot | 85 C | 50 % | 1605 | 444 | 1490 | 1.08 |
| ff_hot | 85 C | 75 % | 939 | 489 | 1651 | 0.57 |
| ff_hot | 85 C | 100 % | 730 | 514 | 1735 | 0.42 |
