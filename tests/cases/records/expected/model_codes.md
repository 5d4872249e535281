# Model runs: make model-codes

Written by `tools/record_model.py` on 2026-12-23 04:30 UTC from the run folders of `make model-codes`, at commit unknown of the work tree. Every figure is an estimate of the phase-noise model on the extracted core (pair, bank and varactor from their layouts), taken without trim.

| Run | Code | L(1 MHz) (dBc/Hz) | 1/f^3 corner (kHz) | f error, codes 0, 8, 15 (%) | drift before kicks (MHz/ns) | Γdc dp | Γrms dp | Γdc gp | Γrms gp | Γdc pgp | Γrms pgp | dp (%) | gp (%) | pgp (%) | PMOS bias (%) | head (%) | vtune wells (%) | Kvco (MHz/V) | df/dI head at 1 MHz (MHz/mA) | df/dI head settled (MHz/mA) | head slow τ (ns) | head noise at 1 MHz (pA/rtHz) | at 100 kHz (pA/rtHz) | loop filter L(1 MHz) (dBc/Hz) | null Γdc dp | null Γdc gp | null Γdc pgp |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | -110.1 | 150 | 0.8 |  | -0.0031 |  |  |  |  |  |  |  |  |  | 59.6 |  | 72.56 |  |  |  |  |  | -123.4 | 0.004 |  |  |
| tt | 15 | -106.5 | 200 | 0.8 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |

## Failed runs

- ROOT/build/signoff/model/spec/model/ss_cold: ROOT/build/signoff/model/spec/model/ss_cold/command.log holds no model figures (the run failed: 'model bench failed: the kicks cannot be told apart\n')

The f error column holds the largest error of the model's frequency over codes 0, 8 and 15 in that run, whichever code the row models. The shares are of L(1 MHz) and may add to more than 100 %, because each node's part above the Lorentzian is its own. The corner is read on L(f) itself, with each slow node's spectrum from 1 kHz to 1 MHz.
