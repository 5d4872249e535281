# Sign-off table of the last whole run

Copied by `make record` from build/signoff/oralo/spec/table.md, which the last whole `signoff run signoff/oralo.toml` wrote.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| start-up time from the supply ramp to within 2% of the final amplitude, lowest and highest codes | at most 200 | 129.09 | ns | ss_cold | 116.55 | 129.09 | met on the schematic |
| start-up time under mismatch, every sample | at most 200 | 121.45 | ns | tt sample 7 | 109.1 | 121.45 | met on the schematic |
| frequency at code 0, vtune at 0.6 V | at most 2.3 | 2.2284 | GHz | ff_hot | 2.1171 | 2.2284 | met on the schematic |
| frequency at code 15, vtune at 0.6 V | at least 2.6 | 2.7727 | GHz | ss_cold | 2.7727 | 2.8049 | met on the schematic |
| frequency at code 8, vtune at 0.6 V | at least 2.4, at most 2.48 | 2.4458 | GHz | tt | 2.4458 | 2.4458 | met on the schematic |
| least output swing over codes 0, 8 and 15, peak to peak as a share of the supply | at least 0.9 | 1.0247 |  | ff_hot | 1.0247 | 1.0437 | met on the schematic |
| largest peak \|Vgs\| or \|Vgd\| of any sg13_lv device, bank switches included, over codes 0, 8 and 15 | at most 1.5 | 1.3296 | V | ff_hot | 1.2223 | 1.3296 | met on the schematic |
| supply power of core and buffer at code 8 | at most 4.8 | 2.0186 | mW | tt | 2.0186 | 2.0186 | met on the schematic |
| largest frequency slope against supply at code 8, vtune held at 0.6 V | at most 150 | 14.73 | MHz/V | ff_cold | 8.63 | 14.73 | met on the schematic |
| least ratio of the upper tank resonance to the carrier over all 16 codes | at least 2.85 | 2.9228 |  | ss_hot | 2.9228 | 2.9787 | met on the schematic |
| largest ratio of the upper tank resonance to the carrier over all 16 codes | at most 3.15 | 2.9854 |  | ff_cold | 2.945 | 2.9854 | met on the schematic |
| phase noise at 1 MHz offset, code 8, estimated from the ISF and .noise densities | at most -110 | -105.83 | dBc/Hz | ff_hot | -107.35 | -105.83 | missed on the schematic |
| 1/f^3 corner, code 8, estimated from the ISF's DC term | at most 400 | 316.7 | kHz | ff_hot | 218.8 | 316.7 | met on the schematic |
| largest error of the model's frequency against the transistors at codes 0, 8 and 15 | at most 1 | 0.747 | % | tt | 0.747 | 0.747 | met on the schematic |
| phase noise at 1 MHz offset, code 8 | at most -116 | -106.5 | dBc/Hz | tt | -106.5 | -106.5 | missed on the schematic (stretch) |
| 1/f^3 corner, code 8 | at most 150 | 304.5 | kHz | tt | 304.5 | 304.5 | missed on the schematic (stretch) |
| largest peak \|Vgs\| or \|Vgd\| of any sg13_lv device at codes 3, 7 and 11, the largest-swing code of each head-current step | at most 1.5 | 1.3299 | V | ff_cold | 1.2757 | 1.3299 | met on the schematic |
| largest factor by which the drains' common-mode envelope changes over 10 ns after a common-mode kick with no differential seed, codes 0 and 15 | at most 0.5 | 1.725e-16 |  | ss_cold | 2.104e-30 | 1.725e-16 | met on the schematic |
| least ratio of the upper tank resonance to the carrier over all 16 codes with vtune at 0.1 V and at 1.0 V | at least 2.85 | 2.9243 |  | ss_hot | 2.9243 | 2.9786 | met on the schematic |
| largest ratio of the upper tank resonance to the carrier over all 16 codes with vtune at 0.1 V and at 1.0 V | at most 3.15 | 2.9916 |  | ff_cold | 2.947 | 2.9916 | met on the schematic |
