# Model runs: make model-null

Written by `tools/record_model.py` on 2026-12-23 22:50 UTC from the run folders of `make model-null`, at commit ec8352b of the work tree. Every figure is an estimate of the phase-noise model on the extracted core (pair, bank and varactor from their layouts), taken without trim.

| Run | Code | L(1 MHz) (dBc/Hz) | 1/f^3 corner (kHz) | f error, codes 0, 8, 15 (%) | drift before kicks (MHz/ns) | Γdc dp | Γrms dp | Γdc gp | Γrms gp | Γdc pgp | Γrms pgp | dp (%) | gp (%) | pgp (%) | PMOS bias (%) | head (%) | vtune wells (%) | Kvco (MHz/V) | df/dI head (MHz/mA) | loop filter L(1 MHz) (dBc/Hz) | null Γdc dp | null Γdc gp | null Γdc pgp |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | -106.5 | 170.4 | 0.817 | -4.72e-05 | 0.0009825 | 0.1034 | -0.01312 | 0.242 | 0.1842 | 0.2346 | 12.45 | 4.577 | 0.3412 | 4.027 | 77.31 | 1.29 | 144.5 | -84.74 | -117.4 | 0.00915 | 0.00887 | 0.00871 |

The f error column holds the largest error of the model's frequency over codes 0, 8 and 15 in that run, whichever code the row models. The shares are of L(1 MHz) and may add to more than 100 %, because the 1/f^3 part is shared out by each node's own weight.
