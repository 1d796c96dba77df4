# Insertion loss, attempt 1: sizing of C_B, the coupling and Lp

This is the first recorded attempt at the rows il_600 and il_1000 (6.5 dB at most at the LO, every corner).

## Method

The coupling capacitors, C_B, the switch width and Lp were sized by `python3 -m dawnotch.sizing --switch-width-um 200 --seed 2`, which also wrote design/network.toml.
The search (differential evolution, seed 2, 70 generations) minimises the worse of three losses at the LO: the high range at the typical switch resistance, the high range with the switch 1.45 times as resistive (ss_hot), and the low range.
Each candidate is solved twice:

- the equivalent network, a nodal solve with each bank as a tank of C_p = (pi^2/4) C_B at the LO, the switch resistance in series and a harmonic shunt of 4.28 (50 ohm + R_sw) across it, Cc1 loading, Cc, the node capacitance and Lp of Q 20 at the LO;
- the exact periodic steady state of the same network with four ideal switches of resistance R_sw conducting a quarter period each (`network.s21_switched`), which the search uses because the equivalent network proved 1.5 to 2 dB optimistic.

Penalties hold the 3-dB width between 11 and 22 MHz, the rejection 40 to 80 MHz above the LO at 23 dB or more, and the upper zero of the polynomial within 10 MHz of LO + 60 MHz.
The node capacitance is 0.25 pF of wiring, 0.64 fF per um of switch drain for four switches, and 0.3 pF more in the high range for the off range switches.

## Figures it predicts

Exact switched solve, from the same run:

| range | R_sw (ohm) | loss at LO (dB) | peak loss (dB) | peak (MHz) | BW (MHz) | 3-dB band (MHz) | rejection (dB) | zeros (MHz from LO) |
|---|---|---|---|---|---|---|---|---|
| hi | 3.13 | 5.48 | 4.45 | -3 | 12 | -10 to +2 | 26.9 | -111.5, +67.4, +4374.0 |
| hi | 4.54 | 5.21 | 4.20 | -3 | 12 | -10 to +2 | 22.9 | -111.5, +67.4, +4374.0 |
| lo | 3.13 | 3.87 | 3.16 | -2 | 11 | -9 to +2 | 25.7 | -92.8, +44.8, +1904.5 |
| lo | 4.54 | 3.71 | 3.01 | -2 | 10 | -8 to +2 | 22.0 | -92.8, +44.8, +1904.5 |

The equivalent network with the same values gives 3.73 dB at the LO (peak 2.06 dB at -3 MHz, 11 MHz wide, 28.3 dB rejection) in the high range and 2.94 dB in the low range.

## Sized values

| element | high range | low range |
|---|---|---|
| C_B per path | 150.9 pF (built as 153.7 pF: two 75 um MIM units and four pMOS capacitors) | same |
| Cc1 | 23.6 pF | 30.8 pF |
| Cc | 11.4 pF | 31.1 pF |
| Cc2 | 18.3 pF | 25.6 pF |
| Lp | 27.7 nH, Q 20 at the LO | same |
| switch | 200 um / 0.13 um, 3.1 ohm | same |

## What the search showed

Earlier searches of the same kind, run by hand and not kept, had C_B fixed at 28, 45, 80, 120 and 160 pF or free, and the switch width fixed or free. They showed the following, without figures that this record can stand behind.

- Within the MIM limit alone (C_B about 28 pF a path) no design met the width, the rejection and 6.5 dB together. With C_B free, the least loss lay near 120 to 150 pF: a larger C_B narrows the passband below 11 MHz because the 50 ohm ports cannot load the tank any harder.
- Cc1 and Cc2 grow until N1 and N2 are nearly tied to the ports, and Cc is large, so the passband is mostly the even mode. The LO stays on the upper skirt: the 3-dB band ends 2 MHz above the LO in both ranges.
- The loss rises with the node capacitance and falls with a conduction gap, while the rejection falls with the switch resistance and with a gap. A switch of 200 um keeps the rejection above 22 dB at the ss_hot resistance.
- One Lp serves both ranges, so the low range places its zero at LO + 45 MHz rather than + 60 MHz.
