# Start-up against the settled amplitude

The start-up bench took its final amplitude from the last 20 ns of a 260 ns run. At ss_hot the head line was still settling there, so start-up was judged against an amplitude about 2.5 % short of the settled one. Against the amplitude after the bypass opens, ss_hot, code 0 started in about 240 to 260 ns, against 200 ns.

## Cause

The start-up latch lets the line go at 70 % of its running current. The line (the head's gate and 150 pF of MIM, about 170 pF) then settles on the feed diode's conductance through the 80 um bypass. At ss_hot that time constant is about 100 ns, and the latch lets go only about 100 ns after the ramp, because its pull-down slews 170 pF. The bias block alone at ss_hot, code 0 (vtop held) was 7.6 % short of its level at 150 ns, 4.8 % at 200 ns and 2.9 % at 250 ns.

## Bench

The start-up bench now runs 600 ns, past the bypass opening at every corner, and takes the final amplitude only when the mean cycle amplitude moves by less than 0.2 % over the run's last 100 ns. With the bias block unchanged, a 400 ns run at ss_hot moved by 0.775 % (code 0) and 0.676 % (code 15) over its last 100 ns, and the start-up row was not measured.

## Fix

A start-up boost joins three more units of feed diode and sink to feed, and closes a second bypass of twice the width, from the supply ramp until about 150 ns after the latch lets go. The time constant falls to about 40 to 50 ns at the ss corners, limited by the two bypasses' resistance at ss_cold. The boost pair balances on its own node, so its join carries only the mismatch current. A boost timer that only the latch empties ends the boost about 250 ns before the bypass opens, and the feed settles the step left by the pair's mismatch (about 0.28 % of head current, one sigma) through the closed bypass.

Three earlier forms were tried on the bias block alone (scratch runs, vtop held, code 0) and not kept:

| Form | Result |
|---|---|
| boost diode and sink switched in their drains onto feed (40 um / 80 um transmission gates) | the switches dropped 127 and 207 mV at ss_hot, so the boosted level sat 1.3 % below the feed's |
| the same with switches 400 to 800 um wide | the floating drains leaked through the open switches, and the head current with the bypass open moved by up to 1.6 % at ff_hot |
| a balanced boost pair joined to the line | the open PMOS join leaked 20 nA into the line at ff_hot, and through 80 kOhm that moved the head current 0.8 % |

Switching the boost diode's gate instead of its drain was also tried. Its 11 pF gate lagged behind a small gate switch, and the charge released when the boost ended, next to the bypass opening, left the head current 24 % low at ss_hot. Wide drain switches released enough channel charge at the same moment to leave it 21 % low at ff_cold. The kept boost therefore ends well before the bypass opens, and its sink turns off about 20 ns after the join.

## Result

In the whole run of commit 59b4f56 start-up takes at most 150.00 ns (ss_hot, code 0), against the amplitude of the last 20 ns of a 600 ns run whose amplitude moves by at most 0.03 % over its last 100 ns, and 68.73 to 70.70 ns over the 8 mismatch samples at tt. The long start-up run of the same commit, against the amplitude after the bypass opens, gives the same figures within 0.7 ns at codes 0 and 15. vgs_peak_startup rises from 1.3910 to 1.4340 V at ss_cold and falls from 1.4265 to 1.4205 V at ff_cold. The bypass-opening shift, the head's noise and the 1/f^3 corner (at most 388.7 kHz) are unchanged within 0.03 % and 0.1 kHz at their worst corners.

After a supply dip that leaves the latch off, the one-shot re-closes the bypass for a shorter window, as before the boost. On the bias block alone at ss_hot, a dip to 0.2 V for 90 ns left the head current 3.6 % low a microsecond later against 2.8 % without the boost, and a dip to 0.35 V left 1.1 % against 0.9 %. A dip to 0 V re-fired the latch without the boost but not with it, and left the head current 1.1 % low against 0.0 %. No bench covers supply dips, and this is not mended here.
