# Sign-off table of the last whole run

Copied by `make record` from build/signoff/oralo/spec/table.md, which the last whole `signoff run signoff/oralo.toml` wrote.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| start-up time from the supply ramp to within 2% of the final amplitude, lowest and highest codes | at most 200 | 150 | ns | ss_hot | 50.09 | 150 | met on the schematic |
| start-up time under mismatch, every sample | at most 200 | 70.7 | ns | tt sample 5 | 68.73 | 70.7 | met on the schematic |
| frequency at code 0, vtune at 0.6 V | at most 2.3 | 2.2419 | GHz | ff_hot | 2.1312 | 2.2419 | met on the schematic |
| frequency at code 15, vtune at 0.6 V | at least 2.6 | 2.7496 | GHz | ss_hot | 2.7496 | 2.7783 | met on the schematic |
| frequency at code 8, vtune at 0.6 V | at least 2.4, at most 2.48 | 2.4419 | GHz | tt | 2.4419 | 2.4419 | met on the schematic |
| least output swing over codes 0, 8 and 15, peak to peak as a share of the supply | at least 0.9 | 0.9981 |  | ss_cold | 0.9981 | 1.0409 | met on the schematic |
| largest peak \|Vgs\| or \|Vgd\| of any sg13_lv device, bank switches included, over codes 0, 8 and 15 | at most 1.5 | 1.3305 | V | ff_cold | 1.1043 | 1.3305 | met on the schematic |
| supply power of core and buffer at code 8 | at most 4.8 | 2.9873 | mW | tt | 2.9873 | 2.9873 | met on the schematic |
| largest frequency slope against supply at code 8, vtune held at 0.6 V | at most 150 | 30.72 | MHz/V | ff_cold | 15.04 | 30.72 | met on the schematic |
| least ratio of the upper tank resonance to the carrier over all 16 codes | at least 2.85 | 2.9832 |  | ss_hot | 2.9832 | 3.0306 | met on the schematic |
| largest ratio of the upper tank resonance to the carrier over all 16 codes | at most 3.15 | 3.0608 |  | ff_cold | 2.989 | 3.0608 | met on the schematic |
| phase noise at 1 MHz offset, code 8, estimated from the ISF and .noise densities | at most -110 | -112.12 | dBc/Hz | ff_hot | -112.91 | -112.12 | met on the schematic |
| 1/f^3 corner, code 8, estimated from the ISF's DC term | at most 400 | 388.7 | kHz | ff_cold | 178.6 | 388.7 | met on the schematic |
| largest error of the model's frequency against the transistors at codes 0, 8 and 15 | at most 1 | 0.509 | % | tt | 0.509 | 0.509 | met on the schematic |
| phase noise at 1 MHz offset, code 8 | at most -116 | -112.23 | dBc/Hz | tt | -112.23 | -112.23 | missed on the schematic (stretch) |
| 1/f^3 corner, code 8 | at most 150 | 220 | kHz | tt | 220 | 220 | missed on the schematic (stretch) |
| largest peak \|Vgs\| or \|Vgd\| of any sg13_lv device at codes 3, 7 and 11, the largest-swing code of each head-current step | at most 1.5 | 1.3337 | V | ff_cold | 1.1052 | 1.3337 | met on the schematic |
| largest \|Vgs\| or \|Vgd\| of any sg13_lv device over the whole start-up run from the supply ramp, codes 0 and 15 | at most 1.5 | 1.434 | V | ss_cold | 1.227 | 1.434 | met on the schematic |
| largest factor by which the drains' common-mode envelope changes over 10 ns after a common-mode kick with no differential seed, codes 0 and 15 | at most 0.5 | 1.314e-23 |  | tt | 1.527e-29 | 5.593e-18 | met on the schematic |
| least ratio of the upper tank resonance to the carrier over all 16 codes with vtune at 0.1 V and at 1.0 V | at least 2.85 | 2.984 |  | ss_hot | 2.984 | 3.0295 | met on the schematic |
| largest ratio of the upper tank resonance to the carrier over all 16 codes with vtune at 0.1 V and at 1.0 V | at most 3.15 | 3.0698 |  | ff_cold | 2.9926 | 3.0698 | met on the schematic |
| largest change of the head current when the line filter's bypass opens, DC points at codes 0 and 15 | at most 0.5 | 0.44336 | % | ff_cold | 0.19122 | 0.44336 | met on the schematic |
| largest output noise of the head into a held vtop at 1 MHz, bypass open, codes 0 and 15 | at most 30 | 20.369 | pA/rtHz | ff_hot | 17.099 | 20.369 | met on the schematic |
| least loss of the head line's filter at 1 MHz from the feed diode to the head's gate, bypass open, codes 0 and 15 | at least 20 | 33.633 | dB | ff_hot | 33.633 | 38.884 | met on the schematic |
