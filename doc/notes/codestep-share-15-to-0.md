# Code step 15 to 0

The code-step run at tt requires every step to keep at least 0.5 of its final amplitude at each of four step phases. With the 72.2 um / 0.18 um PMOS the step 15 to 0 kept 0.500 to 0.502 at three phases and 0.498 at the 300 ps phase (code-step run of commit 05f08de), where the 52 um / 0.13 um PMOS had kept 0.565 to 0.575.

Cause. When a bit turns on, its switches pass through the partly-on range in which a series switch damps its MIM branch most, and the switch drivers (2 um / 4 um) brought the gates of bit 3 up in about 800 ps. Every bit turning on at once removes half of the tank's amplitude in about 1.5 ns. The gate-side plates falling from half the supply also push the gate winding's common mode down for about 1 ns.

Attempts. The drivers are now 6 um / 12 um, which brings the gates up in about 300 ps. In the full code-step run (commit 0fc122c) the step 15 to 0 keeps 0.512, 0.524, 0.499 and 0.535 at the four phases, so the 200 ps phase still misses by 0.001. With the switches faster than a carrier period the dip depends on the phase, and 3 um / 6 um and 4 um / 8 um drivers only move the worst phase (runs/codestep_attempts.md). Faster plate pull-downs deepen the common-mode push, and slower ones keep the switches partly on for longer, so they stay at 1 um. The miss stays listed in signoff/pending. A fix needs bits that turn on one after another, or plates held nearer ground while off.
