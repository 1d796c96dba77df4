# Loss at a 1.0 GHz LO in the model

The harmonic-transfer model with the block simulations of the model bench at tt (`signoff sim signoff/dawnotch.toml model --corner tt` on the tree of commit 83edd69) gives 6.86 dB at the LO against 6.73 dB from the transistors (filter bench, same corner).
Its passband peaks 3.1 MHz below the LO at 5.69 dB of loss, so the LO sits on the upper skirt and loses 1.2 dB to the peak.

The model was then solved with one element changed at a time, outside the benches, to see what moves the loss at the LO.

| change | loss at the LO (dB) | peak (MHz from the LO) | 3-dB band (MHz from the LO) | deepest point (MHz) | rejection (dB) |
|---|---|---|---|---|---|
| none | 6.86 | -3.12 | -11.7 to +2.1 | +48.1 | 21.7 |
| Cc x 0.8 | 7.39 | -3.38 | -12.1 to +1.8 | +40.1 | 22.5 |
| Cc x 1.2 | 6.52 | -3.12 | -11.3 to +2.3 | +55.1 | 21.2 |
| Cc1 x 0.9 | 6.96 | -3.38 | -11.8 to +2.0 | +44.6 | 21.9 |
| Cc1 x 1.1 | 6.79 | -3.12 | -11.6 to +2.2 | +51.9 | 21.7 |
| Cc2 x 0.9 | 6.98 | -3.38 | -11.8 to +2.0 | +44.4 | 21.9 |
| Cc2 x 1.1 | 6.77 | -3.12 | -11.6 to +2.2 | +52.1 | 21.7 |
| Lp x 0.95 | 6.91 | -3.12 | -11.8 to +2.1 | +45.4 | 21.9 |
| Lp x 1.05 | 6.82 | -3.12 | -11.6 to +2.1 | +50.9 | 21.7 |

The peak stays 3.1 to 3.4 MHz below the LO for every change, so the coupling and Lp trade the loss at the LO against the rejection but do not centre the passband.
Only a larger Cc brings the loss near 6.5 dB, and it moves the deepest point and the upper zero of every sub-band, which the zero window and the sub-band design would have to follow.
No sizing was changed on this result.
