# Code step 15 to 0

The code-step run at tt requires every step to keep at least 0.5 of its final amplitude at each of four step phases. With the 72.2 um / 0.18 um PMOS the step 15 to 0 kept 0.500 to 0.502 at three phases and 0.498 at the 300 ps phase (code-step run of commit 05f08de), where the 52 um / 0.13 um PMOS had kept 0.565 to 0.575.

Cause. When a bit turns on, its switches pass through the partly-on range in which a series switch damps its MIM branch most, and the switch drivers (2 um / 4 um) brought the gates of bit 3 up in about 800 ps. Every bit turning on at once removes half of the tank's amplitude in about 1.5 ns. The gate-side plates falling from half the supply also push the gate winding's common mode down for about 1 ns.

Fix. The drivers are 6 um / 12 um, which brings the gates up in about 300 ps. On the extracted core the short step run at the 300 ps phase went from 0.498 to 0.535 (runs/codestep_attempts.md). Faster plate pull-downs were tried and deepen the common-mode push, so they stay at 1 um.
