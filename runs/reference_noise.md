# Model runs: make reference-noise

Written by `tools/record_model.py` on 2026-12-25 00:19 UTC from the run folders of `make reference-noise`, at commit c598d59 of the work tree. Every figure is an estimate of the phase-noise model on the extracted core (pair, bank and varactor from their layouts), taken without trim.

The first row is the model at ff_hot, code 15, as it stands; the second adds a white noise of 13.35 pA/√Hz in the reference current at ibias to the head path, through the reference's gain into the head (read from the vtop .noise with the reference as its input). 13.35 pA/√Hz is the least reference_noise_half_db_pa that the whole signoff run printed over codes 0, 8 and 15 and the five corners (ff_hot, code 15). With code 15 alone the slow nodes' densities are taken at code 15's DC point, not code 8's as in the whole run, so the first row differs slightly from the whole run's.

| Run | Code | L(1 MHz) (dBc/Hz) | 1/f^3 corner (kHz) | f error, codes 0, 8, 15 (%) | drift before kicks (MHz/ns) | Γdc dp | Γrms dp | Γdc gp | Γrms gp | Γdc pgp | Γrms pgp | dp (%) | gp (%) | pgp (%) | PMOS bias (%) | head (%) | vtune wells (%) | Kvco (MHz/V) | df/dI head at 1 MHz (MHz/mA) | df/dI head settled (MHz/mA) | head slow τ (ns) | loop filter L(1 MHz) (dBc/Hz) | null Γdc dp | null Γdc gp | null Γdc pgp |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 15 | -111.6 | 121.2 | 0.492 | -4.459e-05 | -0.004371 | 0.1022 | 0.0007595 | 0.2351 | 0.6132 | 0.6202 | 38.32 | 12.76 | 0.9394 | 24.15 | 19.24 | 4.591 | 144.3 | -81.2 | -81.7 | 80 | -116.7 |  |  |  |
| ff_hot | 15 | -111.1 | 106.9 | 0.492 | -4.459e-05 | -0.004371 | 0.1022 | 0.0007595 | 0.2351 | 0.6132 | 0.6202 | 34.24 | 11.4 | 0.8393 | 21.57 | 27.85 | 4.101 | 144.3 | -81.2 | -81.7 | 80 | -116.7 |  |  |  |

The f error column holds the largest error of the model's frequency over codes 0, 8 and 15 in that run, whichever code the row models. The shares are of L(1 MHz) and may add to more than 100 %, because the 1/f^3 part is shared out by each node's own weight.

## Phase noise at 1 MHz by device group

Each group's share of L(1 MHz). The Lorentzian is shared out in proportion to each group's phase diffusion and the 1/f^3 part by each group's own weight, so the shares of a row add up to 100 %. The PMOS bias is the pair's divider and gate resistors, the head is every device of the bias block, and the pair's other parts are the centre taps' damping resistor and the MIMs' series resistance.

| Run | Code | L(1 MHz) (dBc/Hz) | transformer (%) | pair NMOS (%) | pair PMOS (%) | PMOS bias (%) | pair, other (%) | head (%) | bank (%) | varactor (%) | buffer (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 15 | -111.6 | 11.1 | 6.98 | 32.6 | 24.8 | 0.0628 | 19.2 | 0.139 | 4.88 | 0.163 |
| ff_hot | 15 | -111.1 | 9.9 | 6.24 | 29.1 | 22.2 | 0.0561 | 27.8 | 0.124 | 4.36 | 0.146 |
