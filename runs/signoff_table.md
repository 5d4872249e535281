# Sign-off table of the last whole run

Copied by `make record` from build/signoff/oralo/spec/table.md, which the last whole `signoff run signoff/oralo.toml` wrote.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| start-up time from the supply ramp to within 2% of the final amplitude, lowest and highest codes | at most 200 | 123.94 | ns | ss_cold | 39.53 | 123.94 | met on the schematic |
| start-up time under mismatch, every sample | at most 200 | 41.09 | ns | tt sample 1 | 40.6 | 41.09 | met on the schematic |
| frequency at code 0, vtune at 0.6 V | at most 2.3 | 2.2313 | GHz | ff_hot | 2.1142 | 2.2313 | met on the schematic |
| frequency at code 15, vtune at 0.6 V | at least 2.6 | 2.7447 | GHz | ss_cold | 2.7447 | 2.8086 | met on the schematic |
| frequency at code 8, vtune at 0.6 V | at least 2.4, at most 2.48 | 2.4484 | GHz | tt | 2.4484 | 2.4484 | met on the schematic |
| least output swing over codes 0, 8 and 15, peak to peak as a share of the supply | at least 0.9 | 0.9057 |  | ss_cold | 0.9057 | 1.0391 | met on the schematic |
| largest peak \|Vgs\| or \|Vgd\| of any sg13_lv device, bank switches included, over codes 0, 8 and 15 | at most 1.5 | 1.4212 | V | ff_cold | 1.2353 | 1.4212 | met on the schematic |
| supply power of core and buffer at code 8 | at most 4.8 | 1.9951 | mW | tt | 1.9951 | 1.9951 | met on the schematic |
| largest frequency slope against supply at code 8, vtune held at 0.6 V | at most 150 | 17.14 | MHz/V | ff_cold | 6.09 | 17.14 | met on the schematic |
| least ratio of the upper tank resonance to the carrier over all 16 codes | at least 2.85 | 2.9576 |  | ss_hot | 2.9576 | 3.0187 | met on the schematic |
| largest ratio of the upper tank resonance to the carrier over all 16 codes | at most 3.15 | 3.0547 |  | ff_cold | 2.9607 | 3.0547 | met on the schematic |
| phase noise at 1 MHz offset, code 8, estimated from the ISF and .noise densities | at most -110 |  | dBc/Hz |  |  |  | not measured |
| 1/f^3 corner, code 8, estimated from the ISF's DC term | at most 400 |  | kHz |  |  |  | not measured |
| largest error of the model's frequency against the transistors at codes 0, 8 and 15 | at most 1 |  | % |  |  |  | not measured |
| phase noise at 1 MHz offset, code 8 | at most -116 |  | dBc/Hz |  |  |  | not measured (stretch) |
| 1/f^3 corner, code 8 | at most 150 |  | kHz |  |  |  | not measured (stretch) |
| largest peak \|Vgs\| or \|Vgd\| of any sg13_lv device at codes 3, 7 and 11, the largest-swing code of each head-current step | at most 1.5 | 1.4208 | V | ff_cold | 1.2603 | 1.4208 | met on the schematic |
| largest factor by which the drains' common-mode envelope changes over 10 ns after a common-mode kick with no differential seed, codes 0 and 15 | at most 0.5 | 4.908e-17 |  | tt | 2.761e-27 | 4.908e-17 | met on the schematic |
| least ratio of the upper tank resonance to the carrier over all 16 codes with vtune at 0.1 V and at 1.0 V | at least 2.85 | 2.9592 |  | ss_hot | 2.9592 | 3.0179 | met on the schematic |
| largest ratio of the upper tank resonance to the carrier over all 16 codes with vtune at 0.1 V and at 1.0 V | at most 3.15 | 3.0644 |  | ff_cold | 2.9623 | 3.0644 | met on the schematic |
