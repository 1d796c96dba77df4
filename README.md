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

Figures of the schematic (sg13_lv transistors with junction areas and estimated wire loads), from the signoff run of commit 37565e1 in a clean clone (`.ci/run`). The core is not drawn yet, so no figure is from an extracted layout.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| il_600, loss at a 0.6 GHz LO (dB) | 6.5 at most | 4.38 | 4.02 | 3.79 | 4.98 | filter |
| il_1000, loss at a 1.0 GHz LO (dB) | 6.5 at most | 4.93 | 4.37 | 4.02 | 5.44 | filter |
| rejection at LO + 64.5 MHz (dB) | 22 at least | 21.26 | 17.96 | 16.59 | 22.29 | filter, unmet |
| function, LO over LO + 60 MHz (dB) | 15 at least | 21.23 | 17.93 | 16.56 | 22.30 | tb |
| gain_drop, -5 dBm blocker at LO + 60 MHz (dB) | 1 at most | -0.01 | -0.02 | -0.01 | -0.01 | tb |
| nf at a 1.0 GHz LO (dB), an estimate | 8 at most | 2.78 | | | | noise |
| power at a 1.2 GHz LO (mW) | 16 at most | 12.69 | | | | power |
| startup (ns) | 20 at most | 2 | 3 | 4 | 2 | phases |
| phase_order, failing power-up states | 0 | 0 | 0 | 0 | 0 | phases |
| gap at the switch threshold (ps) | 0 at least | 5.67 | 3.12 | 20.89 | 3.40 | phases |
| phase_gap_mismatch, half supply, least of 8 samples (ps) | 0 at least | 10.91 | | | | phases |
| clkbuf_stability (deg) | 45 at least | 79.2 | 86.1 | 87.9 | 79.4 | clkbuf_loop |
| iip3, stretch (dBm) | 15 at least | 29.0 | | | | iip3 |
| upper zero at the range ends, own rows (MHz from the LO) | 40 to 80 | +7.5 to +126.5 | | | | zeros, unmet |

A negative gain drop is a gain rise of the wanted tone under the blocker.
The noise figure folds the path noise through the equivalent network, which shows 1.2 dB less loss than the transistors, so it reads low by about that much.
bw_600, bw_1000, model_gap and lower_zero wait for the harmonic-transfer model. Every unmet row and every part not built yet stands in `signoff/pending` with its reason.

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
