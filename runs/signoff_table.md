# Sign-off table of the last whole run

Copied by `make record` from build/signoff/oralo/spec/table.md, which the last whole `signoff run signoff/oralo.toml` wrote.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| start-up time from the supply ramp to within 2% of the final amplitude, lowest and highest codes | at most 200 |  | ns |  |  |  | not measured |
| start-up time under mismatch, every sample | at most 200 | 70.64 | ns | tt sample 1 | 65.46 | 70.64 | met on the schematic |
| frequency at code 0, vtune at 0.6 V | at most 2.3 |  | GHz |  |  |  | not measured |
| frequency at code 15, vtune at 0.6 V | at least 2.6 | 2.7349 | GHz | ss_cold | 2.7349 | 2.7839 | met on the schematic |
| frequency at code 8, vtune at 0.6 V | at least 2.4, at most 2.48 | 2.4427 | GHz | tt | 2.4427 | 2.4427 | met on the schematic |
| least output swing over codes 0, 8 and 15, peak to peak as a share of the supply | at least 0.9 |  |  |  |  |  | not measured |
| largest peak \|Vgs\| or \|Vgd\| of any sg13_lv device, bank switches included, over codes 0, 8 and 15 | at most 1.5 |  | V |  |  |  | not measured |
| supply power of core and buffer at code 8 | at most 4.8 | 1.9826 | mW | tt | 1.9826 | 1.9826 | met on the schematic |
| largest frequency slope against supply at code 8, vtune held at 0.6 V | at most 150 |  | MHz/V |  |  |  | not measured |
| least ratio of the upper tank resonance to the carrier over all 16 codes | at least 2.85 | 2.9737 |  | ss_hot | 2.9737 | 3.1179 | met on the schematic |
| largest ratio of the upper tank resonance to the carrier over all 16 codes | at most 3.15 | 3.2014 |  | ff_cold | 2.9753 | 3.2014 | missed on the schematic |
| phase noise at 1 MHz offset, code 8, estimated from the ISF and .noise densities | at most -110 |  | dBc/Hz |  |  |  | not measured |
| 1/f^3 corner, code 8, estimated from the ISF's DC term | at most 400 |  | kHz |  |  |  | not measured |
| largest error of the model's frequency against the transistors at codes 0, 8 and 15 | at most 1 |  | % |  |  |  | not measured |
| phase noise at 1 MHz offset, code 8 | at most -116 |  | dBc/Hz |  |  |  | not measured (stretch) |
| 1/f^3 corner, code 8 | at most 150 |  | kHz |  |  |  | not measured (stretch) |
| largest peak \|Vgs\| or \|Vgd\| of any sg13_lv device at codes 3, 7 and 11, the largest-swing code of each head-current step | at most 1.5 |  | V |  |  |  | not measured |
| least ratio of the upper tank resonance to the carrier over all 16 codes with vtune at 0.1 V and at 1.0 V | at least 2.85 | 2.9752 |  | ss_hot | 2.9752 | 3.1143 | met on the schematic |
| largest ratio of the upper tank resonance to the carrier over all 16 codes with vtune at 0.1 V and at 1.0 V | at most 3.15 | 3.2181 |  | ff_cold | 2.9779 | 3.2181 | missed on the schematic |
