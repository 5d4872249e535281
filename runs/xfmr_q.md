# Model runs: make xfmr-q

Written by `tools/record_model.py` on 2026-12-23 21:26 UTC from the run folders of `make xfmr-q`, at commit f6ab1f3 of the work tree. Every figure is an estimate of the phase-noise model on the extracted core (pair, bank and varactor from their layouts), taken without trim.

Both transformer windings at 20 % lower Q (tools/xfmr_low_q.patch, applied to a copy of the project), ss_hot, code 0. The start-up bench on the same copy printed: row startup, met on the schematic: 122.22 ns (at most 200) at ss_hot 

| Run | Code | L(1 MHz) (dBc/Hz) | 1/f^3 corner (kHz) | f error, codes 0, 8, 15 (%) | drift before kicks (MHz/ns) | Γdc dp | Γrms dp | Γdc gp | Γrms gp | Γdc pgp | Γrms pgp | dp (%) | gp (%) | pgp (%) | PMOS bias (%) | head (%) | vtune wells (%) | Kvco (MHz/V) | df/dI head (MHz/mA) | loop filter L(1 MHz) (dBc/Hz) | null Γdc dp | null Γdc gp | null Γdc pgp |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | -114.46 | 59.5 | 1.145 |  | 0.00366866 | 0.0584207 | -0.0148626 | 0.153385 | 0.190342 | 0.208778 | 22.8217 | 20.653 | 1.06733 | 45.0552 | 8.05631 | 2.34644 | 67.83 | -7.66026 | -123.21 |  |  |  |

The f error column holds the largest error over codes 0, 8 and 15 where the run compared all three (the typical corner and runs at other codes), and the error at code 8 alone elsewhere.
