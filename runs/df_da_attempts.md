# Attempts on the frequency's sensitivity to the swing

The tank bench drives every block a second time with the drain and gate swings 4 % larger (14 mV more drain amplitude) and gives the carrier's change with the drain amplitude (df/dA) at codes 0, 8 and 15. Each block's share is the carrier shift that its own raised matrix gives on the nominal tank, over the sum of those shifts, so the shares add up to 100 % and a negative share works against the others. The wire loads are linear, so the loads' share is the buffer's.

## Shares of the committed design

From `signoff sim signoff/oralo.toml tank --corner CORNER` at each corner, on commit 93b4efa (2026-12-24, 03:29 to 03:33 UTC). df/dA is in MHz per 10 mV of drain amplitude (peak, per side).

| Corner | Code | df/dA | Pair | Bank | Varactor | Buffer |
|---|---|---|---|---|---|---|
| tt | 0 | -0.803 | 118.4 % | 0.0 % | -15.0 % | -3.4 % |
| tt | 8 | -1.140 | 118.6 % | -0.3 % | -14.8 % | -3.4 % |
| tt | 15 | -1.723 | 118.7 % | -0.7 % | -14.5 % | -3.5 % |
| ss_cold | 15 | -1.966 | 113.2 % | -1.0 % | -12.6 % | 0.4 % |
| ss_hot | 15 | -1.562 | 115.5 % | -0.4 % | -14.7 % | -0.4 % |
| ff_cold | 15 | -2.024 | 119.8 % | -0.6 % | -13.4 % | -5.9 % |
| ff_hot | 15 | -1.604 | 122.5 % | -0.3 % | -15.5 % | -6.7 % |

The pair carries all of df/dA and more, at every code and corner. The varactor already works against it, and the bank and buffer hardly take part. The pair's drain term grows 6 % for the 4 % larger swing (50.73 to 53.75 fF per node at tt) while its gate term does not move, so most of the pair's share is its drain capacitance. The shares at codes 0 and 8 at the other corners are within 1.5 points of code 15's. The bench took 49.1 s of CPU at tt against 41.0 s before (20 % more).

## Shares with the 0.18 um PMOS

From the tank bench of the whole run of commit 05f08de (`make signoff` in the work tree, 2026-12-24, 17:15 to 17:50 UTC), with the 72.2 um / 0.18 um PMOS and the windings at 0.935 of their earlier inductance. df/dA is in MHz per 10 mV of drain amplitude.

| Corner | Code | df/dA | Pair | Bank | Varactor | Buffer |
|---|---|---|---|---|---|---|
| tt | 0 | -0.706 | 119.9 % | 0.0 % | -16.2 % | -3.7 % |
| tt | 8 | -0.977 | 120.1 % | -0.4 % | -16.0 % | -3.7 % |
| tt | 15 | -1.424 | 120.3 % | -0.7 % | -15.8 % | -3.8 % |
| ss_cold | 15 | -1.807 | 112.9 % | -0.9 % | -12.3 % | 0.4 % |
| ss_hot | 15 | -1.311 | 116.5 % | -0.4 % | -15.7 % | -0.4 % |
| ff_cold | 15 | -1.597 | 122.7 % | -0.7 % | -15.4 % | -6.7 % |
| ff_hot | 15 | -1.120 | 129.1 % | -0.4 % | -20.1 % | -8.6 % |

df/dA at code 15 is 17 % lower at tt than with the 0.13 um PMOS (-1.424 against -1.723), and the pair still carries all of it. The attempts below were made on commit 93b4efa, with the 0.13 um PMOS.

## Attempt 1: the varactor's bias point, moved with vtune

No circuit change. The varactor block was simulated at several vtune settings with the bench's own drives and decks (nominal swing, swing 4 % larger, and vtune 10 mV lower, which stands for the tank nets' common mode 10 mV higher), and each result was placed in the tank with the pair, bank and buffer of the tt run above. A lower vtune raises the varicap's gate-to-well voltage, so it stands for a bias point moved toward accumulation. The two settings below 0 V are simulation points only, with the well diode held at 27 C as in every bench. df/dVcm is the carrier's change with the common mode of the tank nets through the varactor alone. These block runs, and the settled ones of attempts 2 and 3 (150 periods instead of 12, the last 4 measured), were made with the tank bench's own functions from a Python session on 2026-12-24 between 03:14 and 03:36 UTC, not through `signoff sim`.

| vtune | Gate to well at rest | df/dA, code 15 | Varactor share, code 15 | df/dVcm, code 15 | Carrier, code 15 |
|---|---|---|---|---|---|
| -0.16 V | 0.60 V | -1.212 | -63.0 % | -74.2 MHz/V | 2.747 GHz |
| -0.06 V | 0.50 V | -1.132 | -74.8 % | -86.9 MHz/V | 2.755 GHz |
| 0.1 V | 0.34 V | -1.034 | -78.2 % | -98.9 MHz/V | 2.737 GHz |
| 0.3 V | 0.14 V | -1.202 | -57.2 % | -120.6 MHz/V | 2.759 GHz |
| 0.6 V (design) | -0.16 V | -1.723 | -14.5 % | -142.6 MHz/V | 2.799 GHz |
| 0.8 V | -0.36 V | -2.147 | 5.2 % | -143.1 MHz/V | 2.828 GHz |
| 1.0 V | -0.56 V | -2.493 | 15.9 % | -131.5 MHz/V | 2.856 GHz |

Moving the bias point 0.3 to 0.5 V toward accumulation lowers df/dA by about 40 % and the common-mode term by about 30 %, because the varicap's large-signal capacitance then falls with the swing while the pair's rises. Splitting the groups at 0.6 V showed that the gate group holds 13.3 of the 14.5 points and 114 of the 143 MHz/V, which fits its swing of 0.92 V against 0.35 V on the drains.

vtune is held at 0.6 V by the loop, so the bias point can only move inside the block. The model bench was run once at vtune 0.1 V on a copy of the project (`signoff sim tools/model_runs.toml model -D part=vt01 -D args="--codes 15" --corner tt` with the model's vtune set to 0.1 V) and stopped with "the carrier still drifts 0.14417 MHz/ns before the kicks", so this attempt has no df/dI of its own.

## Attempt 2: varicap gates coupled through MIM, wells on vss

The gates of both groups were coupled from the tank nets through MIM (23 um square on the drains, 21 um on the gates), biased from vtune through rppd (w 0.5 um, l 30 um), and the wells were tied to vss through the existing 3 um rppd. The gate-to-well voltage at rest is then vtune itself (0.6 V), and the drains' common mode no longer reaches the varicaps. Schematic only, with the same varicaps as the drawn block. The model bench ran on a copy of the project with this schematic in place of the extracted varactor (`signoff sim tools/model_runs.toml model -D part=acsame -D args="--codes 15" --corner tt`), beside the unchanged project (`-D part=base15`), on 2026-12-24 at 03:19 to 03:23 UTC.

| Model at tt, code 15 | Design | Attempt 2 |
|---|---|---|
| carrier of the transistors | 2.7918 GHz | 2.7788 GHz |
| df/dI of the head | -84.7 MHz/mA | -57.4 MHz/mA |
| L at 1 MHz | -106.5 dBc/Hz | -108.9 dBc/Hz |
| head's share at 1 MHz | 77.3 % | 62.1 % |
| Kvco | 144.5 MHz/V | -49.2 MHz/V |
| model frequency against the transistors | 0.82 % | 1.17 % |

df/dI meets the aim, but the fine range falls to about a third, because at 0.6 V the varicaps sit on the flat part of their C-V curve. The tank bench's block runs, with the coupled nodes settled, give a fine range (the carrier's change from vtune 0.1 V to 1.0 V) of 26 MHz at code 0 and 55 MHz at code 15 (59 and 119 MHz in the design), so code 0 would no longer overlap code 1 (26.7 MHz apart, runs/tuning_curves.md). The model-frequency row also misses, because the tank bench's 12-period block runs do not settle the coupled nodes (doc/notes/varactor-coupled-bias.md). Not kept.

A larger version of the same circuit (Nx 11 and 5) gave -46.5 MHz/mA and -110.1 dBc/Hz at code 15 (`-D part=acvar`), but its added capacitance took code 15 to 2.611 GHz and code 8 to 2.320 GHz, out of their rows. Not kept.

## Attempt 3: coupled gates, wells at 0.3 V

As attempt 2, with the wells held at 0.3 V by an ideal source inside the block, so that the gate-to-well voltage at rest is 0.3 V, near the steepest part of the curve. Schematic only, on a copy of the project (`-D part=acwell15`, `-D part=acwell0`, `-D part=acwell8` at tt and `-D part=acwell15ffh` at ff_hot, 2026-12-24 from 03:24 UTC).

| Model | Code | Carrier | df/dI | L at 1 MHz | 1/f^3 corner | Kvco | Design, df/dI and L |
|---|---|---|---|---|---|---|---|
| tt | 15 | 2.7979 GHz | -53.7 MHz/mA | -109.2 dBc/Hz | 202 kHz | -90.5 MHz/V | -84.7 MHz/mA, -106.5 dBc/Hz (part base15 above) |
| tt | 0 | 2.1771 GHz | -21.7 MHz/mA | -112.7 dBc/Hz | 343 kHz | -43.3 MHz/V | -30.2 MHz/mA, -111.2 dBc/Hz (runs/model.md) |
| tt | 8 | 2.4496 GHz | -32.3 MHz/mA | -111.9 dBc/Hz | 188 kHz | -60.2 MHz/V | -48.1 MHz/mA, -110.0 dBc/Hz (runs/model.md) |
| ff_hot | 15 | 2.8128 GHz | -54.3 MHz/mA | -108.6 dBc/Hz | 145 kHz | -89.2 MHz/V | -85.3 MHz/mA, -105.8 dBc/Hz (runs/model_codes.md at commit 6def070) |

With the coupled nodes settled, the tank bench gives df/dA of -1.392 MHz per 10 mV at code 15 (19 % below the design), a varactor share of -41.9 %, and a fine range of 38, 54 and 80 MHz at codes 0, 8 and 15, against steps of 26.7 to 55 MHz between codes. The model-frequency row still reads 1.06 to 1.24 %, from the unsettled block runs. Code 15 gains 2.7 to 2.8 dB at tt and ff_hot, and the level at ff_hot (-108.6 dBc/Hz) still misses the -110 dBc/Hz row, so the filter of the head's gate line is still needed beside this lever. The 0.3 V needs a supply in the varactor block, which has none, so this attempt is not kept. It was not drawn, and DRC, LVS, the tuning bench and the start-up bench were not run on it.

## Attempt 4: the pair's PMOS bias, block simulation only

The pair's schematic was simulated in the tank bench's pair deck with the bias divider set to 0.1, 0.2 (design) and 0.3 of vtop (rppd lengths 43.2 and 4.8 um, 38.4 and 9.6 um, 33.6 and 14.4 um), at the nominal swing and 4 % above it, and placed in the tank with the bank, varactor and buffer of the tt run, the bank taking up the change in the pair's mean capacitance. Run with the tank bench's functions from a Python session on 2026-12-24 at 03:38 UTC, not through `signoff sim`.

| Pair | Drain term per node | Its growth for 4 % more swing | df/dA, code 0 | df/dA, code 15 | Pair's share, code 15 |
|---|---|---|---|---|---|
| drawn (extracted), 0.2 of vtop | 50.7 fF | +3.02 fF | -0.803 | -1.723 | 119 % |
| schematic, 0.1 of vtop | 46.5 fF | +3.55 fF | -0.825 | -1.775 | 118 % |
| schematic, 0.2 of vtop | 22.8 fF | +3.34 fF | -0.871 | -1.867 | 117 % |
| schematic, 0.3 of vtop | 0.6 fF | +2.99 fF | -0.915 | -1.950 | 117 % |

The PMOS bias moves the pair's drain term by tens of femtofarads through the phase of the devices' current, but its growth with the swing by only 0.5 fF, so df/dA stays within 10 % of the design. The growth was not split further among the devices' channel and junction capacitances. The device sizes that would move it also set the ISF's DC term and the start-up, so no change to the pair was made.
