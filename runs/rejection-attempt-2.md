# Rejection, attempt 2: sizing with the switch as the clock path drives it

Attempt 1 (runs/il-attempt-1.md) predicted 26.9 dB of rejection at tt and 22.9 dB with the ss_hot switch. The transistor filter bench gave less:

| corner | il_600 (dB) | il_1000 (dB) | rejection (dB) | run |
|---|---|---|---|---|
| tt | 4.38 | 4.93 | 21.53 | `signoff sim signoff/dawnotch.toml filter --corner tt` |
| ss_hot | 4.02 | 4.36 | 18.16 | `signoff sim signoff/dawnotch.toml filter --corner ss_hot` |

The ideal-switch solve reproduces the tt figures (4.92 dB at the LO, 21.9 dB at the deepest point) with an effective switch resistance of 4.0 ohm and a conduction gap of 25 ps, which the finite edges of the switch gates and the threshold gap of the clock path leave.

## Method

`python3 -m dawnotch.sizing --switch-width-um 200 --rsw-ohm 4.0 --gap-ps 25 --seed 3 --generations 30 --start design/network.toml --out build/network-attempt2.toml` searched again from the values of attempt 1, with that resistance and gap, and 5.8 ohm at ss_hot. The penalties are those of attempt 1 (rejection of 23 dB or more, width of 11 to 22 MHz, zero near LO + 60 MHz).

## Figures it predicts

| range | R_sw (ohm) | loss at LO (dB) | peak loss (dB) | peak (MHz) | BW (MHz) | 3-dB band (MHz) | rejection (dB) | zeros (MHz from LO) |
|---|---|---|---|---|---|---|---|---|
| hi | 4.00 | 7.36 | 6.16 | -3 | 11 | -10 to +1 | 24.6 | -108.6, +59.7, +4653.2 |
| hi | 5.80 | 7.07 | 5.81 | -3 | 11 | -10 to +1 | 22.0 | -108.6, +59.7, +4653.2 |
| lo | 4.00 | 3.74 | 3.01 | -2 | 11 | -9 to +2 | 21.8 | -92.2, +48.1, +1889.5 |
| lo | 5.80 | 3.60 | 2.89 | -2 | 11 | -9 to +2 | 18.8 | -92.2, +48.1, +1889.5 |

## Result

With this switch and gap, 22 dB of rejection at ss_hot costs 7.4 dB of loss at a 1.0 GHz LO, so no coupling meets both rows. The design keeps the values of attempt 1, which meet the loss rows with 1.6 dB to spare at tt.
A third attempt must lower the switch resistance at ss_hot and the gap together: wider switches with a predriver sized for them (the drive power is already 10.4 mW against a 9.0 mW budget, with 3.3 mW left under the 16 mW row), or a gate drive that shortens the time between half supply and the threshold.
