# dawnotch

dawnotch is a blocker-tolerant RF input filter IP for a multi-band cellular receiver on IHP SG13G2.
It passes a 10 to 25 MHz channel at the LO and places a transmission zero 40 to 80 MHz above it, where a strong adjacent signal is expected.
Two top-C coupled 4-path switched-RC resonators sit in parallel with an off-chip inductor Lp, and the main and the Lp paths cancel at the zeros.
The signal path is passive, and only the clock path draws current.
RANGE selects an LO of 0.4 to 0.8 GHz (low) or 0.8 to 1.2 GHz (high).

```
 CKP,CKN (2xLO) --> clkbuf --CK,CKB--> divider --I,Q--> phasegen --P0..P3--> predrv --G0..G3--+
 EN -----------------^                              ^ EN                                        |
                                                                   +------------ core ---------v----+
 RFIN --+-- Cc1 --+-- Cc --+-- Cc2 --+-- RFOUT                      | 8 final inverters, bank1 at N1, |
        |         N1       N2        |                              | bank2 at N2, 4 x C_B each       |
        |        (coupling, RANGE)   |                              +---------------------------------+
        +------------- Lp (off-chip, Q 20) -------+
```

## Results

Figures of the schematic (sg13_lv transistors with junction areas and estimated wire loads), from `signoff sim signoff/dawnotch.toml BENCH --corner CORNER` on the first commit, unless the row says otherwise. The core is not drawn yet, so no figure is from an extracted layout.

| Row | Limit | Figure | Corners run | Source |
|---|---|---|---|---|
| il_600, loss at a 0.6 GHz LO | 6.5 dB at most | 4.38 dB (tt), 4.02 dB (ss_hot) | tt, ss_hot | filter bench, schematic |
| il_1000, loss at a 1.0 GHz LO | 6.5 dB at most | 4.93 dB (tt), 4.36 dB (ss_hot); the tb bench gives 4.80 dB (ss_cold) and 5.39 dB (ff_hot) | all four | filter and tb benches, schematic |
| rejection at the deepest point, LO + 64.5 MHz | 22 dB at least | 21.5 dB (tt), 18.2 dB (ss_hot), unmet | tt, ss_hot | filter bench, schematic |
| function, LO over LO + 60 MHz | 15 dB at least | 21.3 dB (tt, `make tb`), 15.97 dB (ss_cold), 22.44 dB (ff_hot) | tt, ss_cold, ff_hot | tb bench, schematic |
| gain_drop, -5 dBm blocker at LO + 60 MHz | 1 dB at most | -0.80 dB (ss_cold), -0.01 dB (ff_hot); a negative drop is a gain rise | ss_cold, ff_hot | tb bench, schematic |
| nf, at a 1.0 GHz LO | 8 dB at most | 2.78 dB, an estimate | tt | noise bench, .noise of the schematic folded by the equivalent network |
| power, at a 1.2 GHz LO | 16 mW at most | 12.68 mW | tt | power bench, schematic |
| startup | 20 ns at most | 2 to 4 ns | all four | phases bench, schematic |
| phase_order | 0 | 0 of 16 power-up states fail | all four | phases bench, schematic |
| phase_gap_mismatch, half supply | 0 ps at least | 10.9 ps least of 8 samples | tt | phases bench, schematic |
| clkbuf_stability | 45 deg at least | 79 to 88 deg | all four | clkbuf_loop bench, schematic |
| zero window over both ranges (own rows) | 40 to 80 MHz | +7.5 to +126.5 MHz, unmet | typical | zeros bench, equivalent network |
| bw_600, bw_1000, model_gap, lower_zero | | not measured: the model is not built | | |

The whole run is `signoff run signoff/dawnotch.toml`, which CI makes on every landing. Every unmet row and every part not built yet stands in `signoff/pending` with its reason.

## Getting started

You need the tools of this machine (ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11) and `signoff`, the sign-off command that this project is judged by.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

Simulate the whole filter as transistors at the typical corner, with two tones through a 50 ohm source into a 50 ohm load:

    make tb LO=1.0e9 RANGE=hi TONES=1.0e9:-30,1.06e9:-30

Run the tests:

    make test

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN, RFOUT | analog | 50 ohm ports, 0 V DC, Lp connects them off-chip |
| CKP, CKN | input | differential 2xLO clock, AC coupled, 50 ohm source |
| RANGE | input | high selects the 0.8 to 1.2 GHz range |
| EN | input | low stops the clock buffer and holds every switch off |
| VDD, VSS | supply | 1.08 to 1.32 V |

Lp is 27.7 nH with a Q of 20 at the LO, one value for both ranges (design/network.toml).

## Blocks

Each block is a hand-written SPICE subcircuit in `spice/`, on sg13_lv devices.

| Block | Contents |
|---|---|
| clkbuf | two AC-coupled, resistor-self-biased inverter buffers |
| latch, divider | two static latches in a ring, I and Q at the LO |
| phasegen | four static AND gates, the 25 % phases P0 to P3 |
| predrv | tapered inverter chain, one per phase |
| core | eight final inverters and two banks |
| bank | four 200 um switches, each to C_B of two MIM units and four pMOS capacitors (153.7 pF) |
| coupling | Cc1, Cc and Cc2 with low-range sections, range switches and DC bias |
| dawnotch | top level |

## Commands

| Command | What it does |
|---|---|
| `make tb LO=... RANGE=lo\|hi TONES=f:dBm,...` | whole filter as transistors at tt, pairs of 250 ns runs with inverted stimulus, each tone fitted over the last 50 LO periods |
| `make zeros RANGE=lo\|hi` | zeros of the sixth-order polynomial of the equivalent network |
| `make sizing` | searches C_B, the coupling and Lp and rewrites design/network.toml |
| `make test` | unit and known-answer tests |
| `signoff run signoff/dawnotch.toml` | every row at the corners tt, ss_hot, ss_cold and ff_hot |

The harmonic-transfer model, the drawn core, the control logic and the datasheet are not built yet. `signoff/pending` lists them with every row that is not met.
