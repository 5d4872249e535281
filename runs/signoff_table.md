# Sign-off table of the last whole run

Copied by `make record` from build/signoff/oralo/spec/table.md, which the last whole `signoff run signoff/oralo.toml` wrote.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| start-up time from the supply ramp to within 2% of the final amplitude, lowest and highest codes | at most 200 | 150.05 | ns | ss_cold | 78.25 | 150.05 | met on the schematic |
| start-up time under mismatch, every sample | at most 200 | 122.8 | ns | tt sample 6 | 107.4 | 122.8 | met on the schematic |
| frequency at code 0, vtune at 0.6 V | at most 2.3 | 2.2418 | GHz | ff_hot | 2.1311 | 2.2418 | met on the schematic |
| frequency at code 15, vtune at 0.6 V | at least 2.6 | 2.7494 | GHz | ss_hot | 2.7494 | 2.7781 | met on the schematic |
| frequency at code 8, vtune at 0.6 V | at least 2.4, at most 2.48 | 2.4418 | GHz | tt | 2.4418 | 2.4418 | met on the schematic |
| least output swing over codes 0, 8 and 15, peak to peak as a share of the supply | at least 0.9 | 1.0001 |  | ss_cold | 1.0001 | 1.041 | met on the schematic |
| largest peak \|Vgs\| or \|Vgd\| of any sg13_lv device, bank switches included, over codes 0, 8 and 15 | at most 1.5 | 1.3305 | V | ff_cold | 1.1059 | 1.3305 | met on the schematic |
| supply power of core and buffer at code 8 | at most 4.8 | 2.9919 | mW | tt | 2.9919 | 2.9919 | met on the schematic |
| largest frequency slope against supply at code 8, vtune held at 0.6 V | at most 150 | 30.68 | MHz/V | ff_cold | 15.07 | 30.68 | met on the schematic |
| least ratio of the upper tank resonance to the carrier over all 16 codes | at least 2.85 | 2.9832 |  | ss_hot | 2.9832 | 3.0306 | met on the schematic |
| largest ratio of the upper tank resonance to the carrier over all 16 codes | at most 3.15 | 3.0608 |  | ff_cold | 2.989 | 3.0608 | met on the schematic |
| phase noise at 1 MHz offset, code 8, estimated from the ISF and .noise densities | at most -110 | -111.72 | dBc/Hz | ff_hot | -112.78 | -111.72 | met on the schematic |
| 1/f^3 corner, code 8, estimated from the ISF's DC term | at most 400 | 336.8 | kHz | ff_cold | 145.8 | 336.8 | met on the schematic |
| largest error of the model's frequency against the transistors at codes 0, 8 and 15 | at most 1 | 0.512 | % | tt | 0.512 | 0.512 | met on the schematic |
| phase noise at 1 MHz offset, code 8 | at most -116 | -112.02 | dBc/Hz | tt | -112.02 | -112.02 | missed on the schematic (stretch) |
| 1/f^3 corner, code 8 | at most 150 | 177.1 | kHz | tt | 177.1 | 177.1 | missed on the schematic (stretch) |
| largest peak \|Vgs\| or \|Vgd\| of any sg13_lv device at codes 3, 7 and 11, the largest-swing code of each head-current step | at most 1.5 | 1.3338 | V | ff_cold | 1.1079 | 1.3338 | met on the schematic |
| largest factor by which the drains' common-mode envelope changes over 10 ns after a common-mode kick with no differential seed, codes 0 and 15 | at most 0.5 | 2.61e-23 |  | tt | 3.474e-29 | 5.121e-18 | met on the schematic |
| least ratio of the upper tank resonance to the carrier over all 16 codes with vtune at 0.1 V and at 1.0 V | at least 2.85 | 2.984 |  | ss_hot | 2.984 | 3.0295 | met on the schematic |
| largest ratio of the upper tank resonance to the carrier over all 16 codes with vtune at 0.1 V and at 1.0 V | at most 3.15 | 3.0698 |  | ff_cold | 2.9926 | 3.0698 | met on the schematic |
| largest change of the head current when the line filter's bypass opens, DC points at codes 0 and 15 | at most 0.5 | 0.22355 | % | ff_cold | 0.080073 | 0.22355 | met on the schematic |
| largest output noise of the head into a held vtop at 1 MHz, bypass open, codes 0 and 15 | at most 30 | 27.457 | pA/rtHz | ff_hot | 19.073 | 27.457 | met on the schematic |
| least loss of the head line's filter at 1 MHz from the feed diode to the head's gate, bypass open, codes 0 and 15 | at least 20 | 23.245 | dB | ff_hot | 23.245 | 30.738 | met on the schematic |
