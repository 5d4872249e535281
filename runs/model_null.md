# Model runs: make model-null

Written by `tools/record_model.py` on 2026-12-23 21:24 UTC from the run folders of `make model-null`, at commit f6ab1f3 of the work tree. Every figure is an estimate of the phase-noise model on the extracted core (pair, bank and varactor from their layouts), taken without trim.

| Run | Code | L(1 MHz) (dBc/Hz) | 1/f^3 corner (kHz) | f error, codes 0, 8, 15 (%) | drift before kicks (MHz/ns) | Γdc dp | Γrms dp | Γdc gp | Γrms gp | Γdc pgp | Γrms pgp | dp (%) | gp (%) | pgp (%) | PMOS bias (%) | head (%) | vtune wells (%) | Kvco (MHz/V) | df/dI head (MHz/mA) | loop filter L(1 MHz) (dBc/Hz) | null Γdc dp | null Γdc gp | null Γdc pgp |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | -106.54 | 151.3 | 0.817 |  | 0.010076 | 0.103489 | -0.011054 | 0.239887 | 0.16849 | 0.222069 | 11.1642 | 4.48639 | 0.343879 | 4.09434 | 78.6002 | 1.31096 | 144.48 | -84.7509 | -117.41 | 0.01818 | 0.00887 | 0.00871 |

The f error column holds the largest error over codes 0, 8 and 15 where the run compared all three (the typical corner and runs at other codes), and the error at code 8 alone elsewhere.
