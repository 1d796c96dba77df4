# One bank at ss_hot: switch charge-sharing loss

Run: `signoff sim signoff/dawnotch.toml bank_loss --corner ss_hot` (bench benches/bank_loss.sp with benches/bank_loss_post.py), ss, 1.08 V, 85 C, wcs passives.

One bank sits across a 50 ohm through line. Its gates are driven by pulses of about 30 ps edges through 20 ohm, each high for a quarter period less a gap of about 10 ps, at a 1.0 GHz LO. A tone at the LO is fitted over the last 50 periods of 150 ns runs, as half the difference of a pair with inverted stimulus.

| figure | value |
|---|---|
| loss of the through line at the LO with the bank across it | 1.56 dB |
| extra loss for 1 pF more at N | 0.49 dB |

The second figure is the charge-sharing term of R3: every phase change recharges the node capacitance from one storage node to the next through the switch. The N1 of the filter carries about 1 pF (switch drains, range-switch parasitics, wiring), which is counted in the sizing.
