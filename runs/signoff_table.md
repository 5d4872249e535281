# Sign-off table of the last whole run

Copied by `make record` from build/signoff/oralo/spec/table.md, which the last whole `signoff run signoff/oralo.toml` wrote.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| start-up time from the supply ramp to within 2% of the final amplitude, lowest and highest codes | at most 200 | 49.25 | ns | ss_hot | 45.2 | 49.25 | met on the schematic |
| start-up time under mismatch, every sample | at most 200 | 46.09 | ns | tt sample 1 | 45.67 | 46.09 | met on the schematic |
| frequency at code 0, vtune at 0.6 V | at most 2.3 | 2.2268 | GHz | ff_hot | 2.1179 | 2.2268 | met on the schematic |
| frequency at code 15, vtune at 0.6 V | at least 2.6 | 2.7741 | GHz | ss_cold | 2.7741 | 2.8019 | met on the schematic |
| frequency at code 8, vtune at 0.6 V | at least 2.4, at most 2.48 | 2.4452 | GHz | tt | 2.4452 | 2.4452 | met on the schematic |
| least output swing over codes 0, 8 and 15, peak to peak as a share of the supply | at least 0.9 | 1.0246 |  | ss_cold | 1.0246 | 1.044 | met on the schematic |
| largest peak \|Vgs\| or \|Vgd\| of any sg13_lv device, bank switches included, over codes 0, 8 and 15 | at most 1.5 | 1.3301 | V | ff_hot | 1.2313 | 1.3301 | met on the schematic |
| supply power of core and buffer at code 8 | at most 4.8 | 2.0324 | mW | tt | 2.0324 | 2.0324 | met on the schematic |
| largest frequency slope against supply at code 8, vtune held at 0.6 V | at most 150 | 22.04 | MHz/V | ff_cold | 11.67 | 22.04 | met on the schematic |
| least ratio of the upper tank resonance to the carrier over all 16 codes | at least 2.85 | 2.9228 |  | ss_hot | 2.9228 | 2.9787 | met on the schematic |
| largest ratio of the upper tank resonance to the carrier over all 16 codes | at most 3.15 | 2.9854 |  | ff_cold | 2.945 | 2.9854 | met on the schematic |
| phase noise at 1 MHz offset, code 8, estimated from the ISF and .noise densities | at most -110 |  | dBc/Hz |  |  |  | not measured |
| 1/f^3 corner, code 8, estimated from the ISF's DC term | at most 400 |  | kHz |  |  |  | not measured |
| largest error of the model's frequency against the transistors at codes 0, 8 and 15 | at most 1 |  | % |  |  |  | not measured |
| phase noise at 1 MHz offset, code 8 | at most -116 |  | dBc/Hz |  |  |  | not measured (stretch) |
| 1/f^3 corner, code 8 | at most 150 |  | kHz |  |  |  | not measured (stretch) |
| largest peak \|Vgs\| or \|Vgd\| of any sg13_lv device at codes 3, 7 and 11, the largest-swing code of each head-current step | at most 1.5 | 1.3302 | V | ff_hot | 1.2558 | 1.3302 | met on the schematic |
| largest factor by which the drains' common-mode envelope changes over 10 ns after a common-mode kick with no differential seed, codes 0 and 15 | at most 0.5 | 8.045e-28 |  | tt | 1.161e-32 | 1.904e-17 | met on the schematic |
| least ratio of the upper tank resonance to the carrier over all 16 codes with vtune at 0.1 V and at 1.0 V | at least 2.85 | 2.9243 |  | ss_hot | 2.9243 | 2.9786 | met on the schematic |
| largest ratio of the upper tank resonance to the carrier over all 16 codes with vtune at 0.1 V and at 1.0 V | at most 3.15 | 2.9916 |  | ff_cold | 2.947 | 2.9916 | met on the schematic |
