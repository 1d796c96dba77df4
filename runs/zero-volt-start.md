# Start of the whole-filter runs at ss_cold

The decks are the filter bench's 1.0 GHz pair at ss_cold from the clean-clone CI run of commit a1ca925 (build/signoff/dawnotch/spec/filter/ss_cold/hi/hi_plus and hi_minus of that clone, tones at the LO and at LO + 59.625 MHz, -30 dBm each), run by hand with ngspice in copies that differ from them only as the table says. The loss is taken from half the difference of the pair, fitted at the LO over the last 50 ns. The phase column gives where, within each LO period, the gate of switch 0 of bank 1 rises, read at the end of a 14 ns run of the same deck (for the start as in CI, at the end of the 150 ns run).

| Start | Divider latches | Phase of s1_0 (ns after each whole ns) | Loss at the LO (dB) |
|---|---|---|---|
| 0 V, as in CI | free | 0.055 | 4.36 |
| 0 V | xl1 a low, xl2 a high | 0.559 | 5.62 |
| DC operating point | xl1 a low, xl2 a low | 0.554 | 5.53 |
| DC operating point | xl1 a high, xl2 a low | 0.058 | 5.52 |

The model at the same corner gave 5.31 dB in that CI run, and its own gate run (quiet ports, 12 ns, the same 0 V start) put the gate of s1_0 at 0.554 ns. In the 150 ns run with the CI start, the off sections' nodes of the coupling sat at 0.32 V (p1c0), 0.05 V (p1c3), 0.07 V (p1r and p2r) and 0.02 V (p0a, p0b) between 140 and 150 ns, against a least off-node voltage of 1.08 V at ss_cold in the coupling_load bench; at tt the same nodes sat at 0.03 to 0.51 V. At tt the 0 V start puts the same gate at 0.805 ns, and the operating-point start with xl1 a high at 0.809 ns.
