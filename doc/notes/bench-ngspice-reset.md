# Bench set-up lost on ngspice reset

Two bench faults came from ngspice's `reset`. A `save` of the pair's `ids` vectors placed before the first `reset` was dropped, so the raw files had no device currents and the tuning post script failed. An `alter` of the varicap diode temperature placed before `reset` was undone, so hot corners still aborted. Both are now issued after each `reset` in the decks.

The start-up deck also indexed `inoise_spectrum[0]` after a one-point `.noise`, where the vector is a scalar, so the noise current came out empty and the run started with no noise. It now reads the scalar.
