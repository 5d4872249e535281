# The head's noise below the offset and the 1/f^3 corner

The model read the head current's noise at the 1 MHz offset alone and carried it below the offset as white plus 1/f, flicker-named generators as 1/f and every other one as flat. Its comment held that a node behind a filter has no white floor and a 1/f slope below the offset. That is not so for this head. Its gate line is filtered from the feed diode by an RC whose pole lay near 42 kHz (40 kOhm, 95 pF), and between the pole and 1 MHz the filter resistor's thermal noise and the feed's noise reach the head falling as 1/f^2. The bias bench's second bias block at ff_cold, code 0 (bypass open, vtop held) gave 24.7 pA/rtHz at 1 MHz, 60.2 at 316 kHz and 183 at 100 kHz, 137 of which came from the filter resistor, where the model's extension gave 27.1 and 33.5.

## Fix in the model

Each slow node (the head into a held vtop, the PMOS bias and both varactor wells) is read by `.noise` at ten points a decade from 1 kHz to 1 MHz. Its sensitivity at each frequency comes from its fitted settling. Each node adds |K(f)|^2 S(f) / (2 f^2) to L(f), and its white floor, its generators not named as flicker at 1 MHz, counts in the white diffusion. The corner is read on L(f) itself, at the highest frequency where the part above the Lorentzian reaches the Lorentzian. A unit test runs a white source behind one RC pole and checks the corner against its closed form. With the circuit unchanged, ff_cold then gave 490 kHz at code 0, 421.3 kHz at code 15 and 389.6 kHz at code 8 against 400 kHz, with the head's part of the corner alone at 312 to 330 kHz (`signoff sim signoff/oralo.toml model --corner ff_cold`, commit 8e303d1).

## Fix in the circuit

Above the pole the resistor's noise reaches the head as 4kT / (R (2 pi f C)^2) and the feed's as 1 / (2 pi f R C)^2, so both fall with R and with C.

- R is bounded by the head's gate current, which flows through it: at 80 kOhm the head current moves by 0.44 % at ff_cold when the bypass opens, against 0.5 % allowed.
- C is bounded by start-up: while the bypass is closed the line settles on the feed diode, and the start-up latch pulls the line down. With 80 kOhm, start-up at ss_cold took 144.3 ns with 150 pF of MIM (161.6 ns at worst over 8 mismatch samples), 176.9 ns with 180 pF and 200.7 ns with 225 pF.
- With 80 kOhm and 150 pF the bias bench gives 77.9 pA/rtHz at 100 kHz and 18.9 at 1 MHz (ff_cold, code 0). On the model at ff_cold the corner is 388.6 kHz at code 0 and 381.7 kHz with 180 pF (scratch copies at commit 8e303d1). The head's own part of it falls to 140 kHz, and the pair's PMOS flicker (317 kHz) now sets most of it. What remains of the head's noise below 1 MHz is mostly its own flicker noise, which the filter cannot remove.

The bias block keeps 80 kOhm and 150 pF (commit 3e95832).
