# Model runs: make xfmr-q

Written by `tools/record_model.py` on 2026-12-24 22:59 UTC from the run folders of `make xfmr-q`, at commit 0fc122c of the work tree. Every figure is an estimate of the phase-noise model on the extracted core (pair, bank and varactor from their layouts), taken without trim.

Both transformer windings at 20 % lower Q (tools/xfmr_low_q.patch, applied to a copy of the project), ss_hot, code 0. The start-up bench on the same copy printed: row startup, met on the schematic: 84.32 ns (at most 200) at ss_hot 

| Run | Code | L(1 MHz) (dBc/Hz) | 1/f^3 corner (kHz) | f error, codes 0, 8, 15 (%) | drift before kicks (MHz/ns) | Γdc dp | Γrms dp | Γdc gp | Γrms gp | Γdc pgp | Γrms pgp | dp (%) | gp (%) | pgp (%) | PMOS bias (%) | head (%) | vtune wells (%) | Kvco (MHz/V) | df/dI head at 1 MHz (MHz/mA) | df/dI head settled (MHz/mA) | head slow τ (ns) | loop filter L(1 MHz) (dBc/Hz) | null Γdc dp | null Γdc gp | null Γdc pgp |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | -113.3 | 12.54 | 1.221 | 0.0003153 | 0.0001304 | 0.0502 | 0.005946 | 0.1604 | 0.3543 | 0.3702 | 6.142 | 27.51 | 2.167 | 62.19 | 0.1468 | 1.842 | 68.72 | -5.541 | -5.434 | 15.84 | -123.1 |  |  |  |

The f error column holds the largest error of the model's frequency over codes 0, 8 and 15 in that run, whichever code the row models. The shares are of L(1 MHz) and may add to more than 100 %, because the 1/f^3 part is shared out by each node's own weight.

## Phase noise at 1 MHz by device group

Each group's share of L(1 MHz). The Lorentzian is shared out in proportion to each group's phase diffusion and the 1/f^3 part by each group's own weight, so the shares of a row add up to 100 %. The PMOS bias is the pair's divider and gate resistors, the head is every device of the bias block, and the pair's other parts are the centre taps' damping resistor and the MIMs' series resistance.

| Run | Code | L(1 MHz) (dBc/Hz) | transformer (%) | pair NMOS (%) | pair PMOS (%) | PMOS bias (%) | pair, other (%) | head (%) | bank (%) | varactor (%) | buffer (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | -113.3 | 16.2 | 3.33 | 13 | 63.8 | 0.212 | 0.147 | 1.18 | 2.06 | 0.0587 |
