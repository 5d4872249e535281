# Model runs: make xfmr-q

Written by `tools/record_model.py` on 2026-12-23 22:51 UTC from the run folders of `make xfmr-q`, at commit ec8352b of the work tree. Every figure is an estimate of the phase-noise model on the extracted core (pair, bank and varactor from their layouts), taken without trim.

Both transformer windings at 20 % lower Q (tools/xfmr_low_q.patch, applied to a copy of the project), ss_hot, code 0. The start-up bench on the same copy printed: row startup, met on the schematic: 122.22 ns (at most 200) at ss_hot 

| Run | Code | L(1 MHz) (dBc/Hz) | 1/f^3 corner (kHz) | f error, codes 0, 8, 15 (%) | drift before kicks (MHz/ns) | Γdc dp | Γrms dp | Γdc gp | Γrms gp | Γdc pgp | Γrms pgp | dp (%) | gp (%) | pgp (%) | PMOS bias (%) | head (%) | vtune wells (%) | Kvco (MHz/V) | df/dI head (MHz/mA) | loop filter L(1 MHz) (dBc/Hz) | null Γdc dp | null Γdc gp | null Γdc pgp |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | -114.4 | 84.92 | 1.145 | 0.0003656 | 0.0009282 | 0.0585 | -0.01262 | 0.1538 | 0.1902 | 0.2089 | 24.14 | 20.5 | 1.061 | 44.09 | 7.907 | 2.295 | 67.83 | -7.674 | -123.2 |  |  |  |

The f error column holds the largest error of the model's frequency over codes 0, 8 and 15 in that run, whichever code the row models. The shares are of L(1 MHz) and may add to more than 100 %, because the 1/f^3 part is shared out by each node's own weight.
