# Model runs: make reference-noise

Written by `tools/record_model.py` on 2026-12-24 18:17 UTC from the run folders of `make reference-noise`, at commit 05f08de of the work tree. Every figure is an estimate of the phase-noise model on the extracted core (pair, bank and varactor from their layouts), taken without trim.

The first row is the model at ff_cold, code 15, as it stands; the second adds a white noise of 13.10 pA/√Hz in the reference current at ibias to the head path, through the reference's gain into the head (read from the vtop .noise with the reference as its input). 13.10 pA/√Hz is the least reference_noise_half_db_pa that the whole signoff run printed over codes 0, 8 and 15 and the five corners (ff_cold, code 15). With code 15 alone the slow nodes' densities are taken at code 15's DC point, not code 8's as in the whole run, so the first row differs slightly from the whole run's.

| Run | Code | L(1 MHz) (dBc/Hz) | 1/f^3 corner (kHz) | f error, codes 0, 8, 15 (%) | drift before kicks (MHz/ns) | Γdc dp | Γrms dp | Γdc gp | Γrms gp | Γdc pgp | Γrms pgp | dp (%) | gp (%) | pgp (%) | PMOS bias (%) | head (%) | vtune wells (%) | Kvco (MHz/V) | df/dI head at 1 MHz (MHz/mA) | df/dI head settled (MHz/mA) | head slow τ (ns) | loop filter L(1 MHz) (dBc/Hz) | null Γdc dp | null Γdc gp | null Γdc pgp |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 15 | -112.7 | 120.1 | 0.478 | 0.0003756 | -0.001177 | 0.09953 | 0.01093 | 0.2344 | 0.6697 | 0.6806 | 28.05 | 13.37 | 1.245 | 26.68 | 26.23 | 4.428 | 149 | -92.14 | -92.57 | 80 | -117.9 |  |  |  |
| ff_cold | 15 | -112.2 | 105.9 | 0.478 | 0.0003756 | -0.001177 | 0.09953 | 0.01093 | 0.2344 | 0.6697 | 0.6806 | 25.06 | 11.94 | 1.112 | 23.83 | 34.1 | 3.955 | 149 | -92.14 | -92.57 | 80 | -117.9 |  |  |  |

The f error column holds the largest error of the model's frequency over codes 0, 8 and 15 in that run, whichever code the row models. The shares are of L(1 MHz) and may add to more than 100 %, because the 1/f^3 part is shared out by each node's own weight.

## Phase noise at 1 MHz by device group

Each group's share of L(1 MHz). The Lorentzian is shared out in proportion to each group's phase diffusion and the 1/f^3 part by each group's own weight, so the shares of a row add up to 100 %. The PMOS bias is the pair's divider and gate resistors, the head is every device of the bias block, and the pair's other parts are the centre taps' damping resistor and the MIMs' series resistance.

| Run | Code | L(1 MHz) (dBc/Hz) | transformer (%) | pair NMOS (%) | pair PMOS (%) | PMOS bias (%) | pair, other (%) | head (%) | bank (%) | varactor (%) | buffer (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 15 | -112.7 | 11.1 | 5.48 | 24.5 | 27.6 | 0.0855 | 26.2 | 0.105 | 4.75 | 0.113 |
| ff_cold | 15 | -112.2 | 9.9 | 4.9 | 21.9 | 24.7 | 0.0764 | 34.1 | 0.0939 | 4.24 | 0.101 |
