# Output swing misses at the slow-transistor, fast-passive crossing

Run once outside CI at ss transistors with bcs resistors and capacitors, 1.08 V and -20 C (runs/crossings.md), the least output swing over codes 0, 8 and 15 is 0.882 of vdd, against 0.9 for the swing row. The least swing is at code 8 (0.952 V peak to peak), not at code 15: code 8 is the first code of the reduced head current (code3 set), so its drain swing is the smallest that the buffer sees, and the self-biased first inverter has too little gain left at slow transistors and -20 C to restore the full output at 2.5 GHz. The same code gives 0.978 V at ss_cold, so that corner holds with 0.906.

The fix is a buffer with more gain in its first stage, or a smaller current step at code3, and both move the tank load, the upper-resonance ratio and the power. It was not made before this landing, and the case stands in the pending list.
