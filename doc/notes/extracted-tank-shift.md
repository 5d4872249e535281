# Tank frequencies fell 4 to 9 % on the extracted core

When the pair, bank and varactor were first simulated extracted (Magic, capacitance only) in place of their schematics, the tank bench at tt moved from 2.187, 2.450 and 2.780 GHz to 2.107, 2.301 and 2.537 GHz at codes 0, 8 and 15, so f_mid and f_highest_code both failed. The differential capacitances that the tank bench reads show where it came from:

| Block | Drain winding, schematic | Drain winding, extracted | Gate winding, schematic | Gate winding, extracted |
|---|---|---|---|---|
| pair | 11.4 fF | 25.4 fF | 37.4 fF | 42.8 fF |
| varactor at vtune 0.6 V | 48.5 fF | 55.4 fF | 40.7 fF | 44.6 fF |
| bank, code 0 | 299.9 fF | 304.4 fF | 179.7 fF | 194.2 fF |
| bank, code 15 | 171.0 fF | 190.1 fF | 71.5 fF | 99.5 fF |

The pair's drain wiring of its common-centroid layout adds 14 fF. The bank's plates carry wiring and junction capacitance that sit in series with each MIM when its bit is off, so code 15 gains 19 fF on the drain winding and 28 fF on the gate winding, while the steps from code 0 to 15 shrink by 11 % (drain) and 12.5 % (gate). The gate winding gained more than its fixed 40 fF MIM could give back.

The bank was resized with a linear model of the tank bench's matrices and then checked on the extracted tank bench. The fixed gate MIMs were removed, the fixed drain MIMs went from 6.64 um to 5.14 um (134 fF to 81 fF differential), the drain branches were scaled by 1.133 in capacitance and switch width, and the gate branches by 1.19, which raises the bank's gate-to-drain step ratio from 0.83 to 0.875 (its row allows 0.80 to 0.88) and flattens the upper resonance over the codes. The extracted tank bench at tt then reads 2.183, 2.451 and 2.812 GHz at codes 0, 8 and 15, with the ratio of the upper resonance to the carrier between 2.988 and 2.995 over all 16 codes (`signoff sim` of the tank bench at tt on the extracted core, after the resize).
