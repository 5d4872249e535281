# Model runs: make model-null

Written by `tools/record_model.py` on 2026-12-24 22:25 UTC from the run folders of `make model-null`, at commit 7971eaa of the work tree. Every figure is an estimate of the phase-noise model on the extracted core (pair, bank and varactor from their layouts), taken without trim.

| Run | Code | L(1 MHz) (dBc/Hz) | 1/f^3 corner (kHz) | f error, codes 0, 8, 15 (%) | drift before kicks (MHz/ns) | Γdc dp | Γrms dp | Γdc gp | Γrms gp | Γdc pgp | Γrms pgp | dp (%) | gp (%) | pgp (%) | PMOS bias (%) | head (%) | vtune wells (%) | Kvco (MHz/V) | df/dI head at 1 MHz (MHz/mA) | df/dI head settled (MHz/mA) | head slow τ (ns) | loop filter L(1 MHz) (dBc/Hz) | null Γdc dp | null Γdc gp | null Γdc pgp |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | -112.5 | 106 | 0.565 | -0.0001424 | 0.0002442 | 0.09166 | 0.01598 | 0.2419 | 0.5766 | 0.5906 | 26.52 | 16.32 | 1.416 | 31.12 | 20 | 4.631 | 136.3 | -87.92 | -88.01 | 21.89 | -117.9 | 0.00766 | 0.00861 | 0.00746 |

The f error column holds the largest error of the model's frequency over codes 0, 8 and 15 in that run, whichever code the row models. The shares are of L(1 MHz) and may add to more than 100 %, because the 1/f^3 part is shared out by each node's own weight.

## Phase noise at 1 MHz by device group

Each group's share of L(1 MHz). The Lorentzian is shared out in proportion to each group's phase diffusion and the 1/f^3 part by each group's own weight, so the shares of a row add up to 100 %. The PMOS bias is the pair's divider and gate resistors, the head is every device of the bias block, and the pair's other parts are the centre taps' damping resistor and the MIMs' series resistance.

| Run | Code | L(1 MHz) (dBc/Hz) | transformer (%) | pair NMOS (%) | pair PMOS (%) | PMOS bias (%) | pair, other (%) | head (%) | bank (%) | varactor (%) | buffer (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | -112.5 | 12.6 | 5.71 | 24.1 | 32.2 | 0.119 | 20 | 0.113 | 5.01 | 0.144 |
