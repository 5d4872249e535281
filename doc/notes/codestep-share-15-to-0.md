# Code step 15 to 0 with the 0.18 um PMOS

The code-step run at tt requires every step to keep at least 0.5 of its final amplitude at each of four step phases. With the 52 um / 0.13 um PMOS the step 15 to 0 kept 0.565 to 0.575 (code-step run of commit cce51ec). With the 72.2 um / 0.18 um PMOS and the windings at 0.935 of their inductance it keeps 0.500 to 0.502 at three phases and 0.498 at the 300 ps phase (code-step run of commit 05f08de), so the requirement is missed there by 0.002. The other three steps meet it at every phase (least 0.514, step 8 to 7), the head current is within 0.120 % of its new DC point 1 us after every step, and the step settles in 5 ns.

The cause has not been looked into yet. The miss is listed in signoff/pending as codestep-share.
