# dawnotch

dawnotch is a blocker-tolerant RF input filter IP for a multi-band cellular receiver on IHP SG13G2.
It passes a 10 to 25 MHz channel at the LO and places a transmission zero 40 to 80 MHz above it, where a strong adjacent signal is expected.
Two top-C coupled 4-path switched-RC resonators sit in parallel with an off-chip inductor Lp, and the main and the Lp paths cancel at the zeros.
The signal path is passive, and only the clock path draws current.
RANGE selects an LO of 0.4 to 0.8 GHz (low) or 0.8 to 1.2 GHz (high), and the 4-bit sub-band code BAND selects the coupling within the range, so that the zero follows the LO.

```
 CKP,CKN (2xLO) --> clkbuf --CK,CKB--> divider --I,Q--> phasegen --P0..P3--> predrv --G0..G3--+
 EN -----------------^                              ^ EN                                        |
                                                                   +------------ core ---------v----+
 RFIN --+-- Cc1 --+-- Cc --+-- Cc2 --+-- RFOUT                      | 8 final inverters, bank1 at N1, |
        |         N1       N2        |                              | bank2 at N2, 4 x C_B each       |
        |   (coupling, RANGE, BAND)  |                              +---------------------------------+
        +------------- Lp (off-chip, Q 20) -------+
```

## Results

Figures from the CI run of commit aa4cc01 in a clean clone (`.ci/run`). The core (two banks, the eight final inverters and the decoupling) is drawn, and the whole-filter benches simulate its extracted netlist, with each group of fingers merged into one instance with m and C_B quasi-static, fed through the stated package (see Supply). The clock path and the coupling are schematics with junction areas and estimated wire loads. Every whole-filter run starts from the DC operating point with the divider's latches held in one legal state. The model rows come from the harmonic-transfer model with its elements from block simulations at each corner, C_B's channel resistance included. The datasheet (doc/datasheet.md) gives every row with its source and run.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| il_600, loss at a 0.6 GHz LO (dB) | 6.5 at most | 4.97 | 5.20 | 5.02 | 5.22 | filter |
| il_1000, loss at a 1.0 GHz LO (dB) | 6.5 at most | 5.77 | 5.48 | 5.52 | 6.07 | filter |
| rejection at the model's deepest point (dB) | 22 at least | 20.29 | 17.55 | 18.94 | 19.84 | filter, unmet |
| model_gap_600 (dB) | 0.7 at most | 0.03 | 0.12 | 0.13 | 0.05 | filter |
| model_gap_1000 (dB) | 0.7 at most | 0.06 | 0.18 | 0.20 | 0.04 | filter |
| bw_600, 3-dB bandwidth at 0.6 GHz (MHz) | 10 to 25 | 10.82 | 10.91 | 10.85 | 10.75 | model |
| bw_1000, 3-dB bandwidth at 1.0 GHz (MHz) | 10 to 25 | 12.30 | 12.19 | 12.11 | 12.26 | model |
| channel at 0.6 GHz, worst loss over LO +- 5 MHz (dB) | 6.5 at most | 9.44 | 9.37 | 9.21 | 10.03 | model, unmet |
| channel at 1.0 GHz, worst loss over LO +- 5 MHz (dB) | 6.5 at most | 10.81 | 10.18 | 10.23 | 11.54 | model, unmet |
| function, LO over LO + 60 MHz (dB) | 15 at least | 19.88 | 17.33 | 18.93 | 18.96 | tb |
| gain_drop, -5 dBm blocker at LO + 60 MHz (dB) | 1 at most | -0.06 | -0.03 | -0.04 | -0.15 | tb |
| nf at a 1.0 GHz LO (dB), an estimate | 8 at most | 3.97 | | | | noise (core) |
| power at a 1.2 GHz LO (mW) | 16 at most | 13.17 | | | | power |
| startup (ns) | 20 at most | 3 | 3 | 5 | 2 | phases |
| phase_order, failing power-up states | 0 | 0 | 0 | 0 | 0 | phases |
| gap at the switch threshold (ps) | 0 at least | 13.66 | 8.90 | 10.09 | 20.30 | phases |
| gap at the switch threshold, least of 8 samples (ps) | 0 at least | 5.33 | | | | phases |
| phase_gap_mismatch, half supply, least of 8 samples (ps) | 0 at least | 18.84 | | | | phases |
| upper zero over every sub-band, least and greatest (MHz from the LO) | 40 to 80 | 47.7 to 64.7 | 48.6 to 78.4 | 53.3 to 76.0 | 36.8 to 51.2 | zeros, unmet at ff_hot |
| coupling load at N1 and N2 (pF, mS) | 0.35, 0.1 at most | 0.455, 0.066 | 0.468, 0.064 | 0.463, 0.050 | 0.451, 0.067 | coupling_load, capacitance unmet |
| clkbuf_stability, phase margin of the bias loop (deg) | 45 at least | 79.2 | 86.1 | 87.9 | 79.4 | clkbuf_loop |
| merge_gate_c and merge_node_c, merged core against the extracted fingers (%) | 1 at most | 0, 0 | 0, 0 | 0, 0 | 0, 0 | fingers (core) |
| logic_bench failures, logic_reset unknown outputs | 0 | 0, 0 | | | | logic |
| flow violations, slow and fast slack (ns) | 0, 0 at least | 0, 0.316, 0.133 | | | | flow |
| iip3, stretch, -4 dBm tones (dBm) | 15 at least | 30.63 | | | | iip3 |
| lower_zero, stretch (dB) | 15 at least | 21.38 | | | | model |

A negative gain drop is a gain rise of the wanted tone under the blocker.
The channel rows are the design's own: LO - 5 to LO + 5 MHz inside the 3-dB band with 6.5 dB of loss or less. The passband peaks below the LO, so both rows are missed; runs/rejection-attempt-4.md and runs/rejection-attempt-5.md show that the upper zero's window binds them.
The zero window is missed by the low range at ff_hot, at a 0.4 GHz LO.
The rejection row is out of reach in this network (runs/rejection-attempt-5.md): ss_hot loses to its switch, a switch wide enough to win the depth back breaks il_1000 at ff_hot through its drain capacitance at N1 and N2, and its drive chain breaks the power row first.
The core configuration ended SIGNOFF PASS (DRC, LVS, the noise figure, the merge rows and its via fault) and the filter configuration SIGNOFF OPEN. All four planted faults were caught. Every unmet row and budget stands in `signoff/pending` with its reason.

The supply power grows almost in proportion to the LO: 4.47, 6.66 and 8.85 mW at 0.4, 0.6 and 0.8 GHz in the low range, and 8.85, 11.02 and 13.16 mW at 0.8, 1.0 and 1.2 GHz in the high range (`make power-sweep` at tt, commit 1d9316d, runs/power-lo.md). The power bench gives 13.17 mW at 1.2 GHz, of which the clock path takes 2.30 mW and the drive chain 10.82 mW (`signoff sim signoff/dawnotch.toml power --corner tt`, commit 6343ca7).

## Getting started

You need the tools of this machine (ngspice 45, Magic, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11) and `signoff`, the sign-off command that this project is judged by.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.
Both commands below install the Python packages they need.

Simulate the whole filter as transistors at the typical corner, with two tones through a 50 ohm source into a 50 ohm load:

    make tb LO=1.0e9 RANGE=hi TONES=1.0e9:-30,1.06e9:-30

The run draws and extracts the core first (`make core-netlist`), so it simulates the same extracted core as the results table. `CORE=schematic` simulates the schematic core in its place.
It prints one line for each tone, in the form

    tone FREQUENCY MHz: source POWER dBm, S21 GAIN dB at PHASE deg, output POWER dBm

S21 is the transducer gain at the tone's own frequency, fitted over the last 50 LO periods, and the output is the power delivered into the 50 ohm load. The selectivity is the difference of the two S21 figures. The last line gives the CPU time of the longest run and the folder that holds the decks and logs.

Run the tests:

    make test

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN, RFOUT | analog | 50 ohm ports, 0 V DC, Lp connects them off-chip |
| CKP, CKN | input | differential 2xLO clock, AC coupled, 50 ohm source |
| RANGE | input | high selects the 0.8 to 1.2 GHz range |
| BAND0 to BAND3 | input | sub-band code, BAND0 the least significant bit, static while the filter runs |
| EN | input | low stops the clock buffer and holds every switch off |
| READY | input | ready of ctrl; low ties the Cc range section to RANGE, so that it reaches its bias before ready is asserted |
| VDD, VSS | supply | 1.08 to 1.32 V |

Lp is 27.7 nH with a Q of 20 at the LO, one value for every range and code (design/network.toml).

## Supply

C_B returns its signal current through VDD, so the supply is part of the stopband, and the IP is specified in a package of four supply and four ground bond wires of 1 nH and 0.1 ohm each.
The bond loop (0.5 nH) and the 200 pF of on-chip decoupling resonate near 500 MHz, inside the low range's LO span.
To damp that resonance each bank's half of the decoupling at each row end reaches VSS through its own rsil resistor. With the top-metal supply straps from the pins and the decoupling's own wiring in series, each row end gives 1.58 ohm, so both together give about half of sqrt(L/C) of the loop.
If you change the package or the decoupling, keep the total series resistance near 0.5 x sqrt(L_loop / C_dec), where L_loop is the bond inductance divided by the supply pins plus that divided by the ground pins, and C_dec is the whole decoupling. Each of k equal decoupling units then takes k times that resistance, counted with the supply straps, the drawn wiring and the poly gates that `make layout` reports.

The whole-filter benches feed the IP through this package, since the drawn core contains the snubber resistors. The extraction is capacitance only, so the benches see the four rsil resistors alone, 0.31 ohm for the whole decoupling against 0.79 ohm on chip.
Set `DAWNOTCH_SUPPLY=package` or `DAWNOTCH_SUPPLY=pad` in the environment of a bench or `signoff sim` run to choose the feed. runs/supply.md compares the two.

## Sub-bands

Code 0 switches in every BAND section and serves the lowest LO of its range.
The table gives the LO span of every code (design/bands.toml, written by `make bands`), and `make zeros RANGE=lo BAND=3` prints the zeros of one code at both ends of its span.

| BAND | low range (MHz) | high range (MHz) |
|---|---|---|
| 0 | 400.0 to 407.5 | 800.0 to 832.4 |
| 1 | 407.5 to 419.5 | 832.4 to 848.2 |
| 2 | 419.5 to 432.6 | 848.2 to 864.9 |
| 3 | 432.6 to 447.0 | 864.9 to 882.6 |
| 4 | 447.0 to 462.7 | 882.6 to 901.4 |
| 5 | 462.7 to 480.4 | 901.4 to 921.2 |
| 6 | 480.4 to 500.1 | 921.2 to 942.3 |
| 7 | 500.1 to 522.3 | 942.3 to 964.4 |
| 8 | 522.3 to 547.2 | 964.4 to 987.3 |
| 9 | 547.2 to 576.2 | 987.3 to 1012.5 |
| 10 | 576.2 to 609.7 | 1012.5 to 1039.4 |
| 11 | 609.7 to 648.9 | 1039.4 to 1067.9 |
| 12 | 648.9 to 694.9 | 1067.9 to 1098.4 |
| 13 | 694.9 to 750.8 | 1098.4 to 1130.7 |
| 14 | 750.8 to 800.0 | 1130.7 to 1165.1 |
| 15 | 800.0 only | 1165.1 to 1200.0 |

## Blocks

Each block is a hand-written SPICE subcircuit in `spice/`, on sg13_lv devices.

| Block | Contents |
|---|---|
| clkbuf | two AC-coupled, resistor-self-biased inverter buffers |
| latch, divider | two static latches in a ring, I and Q at the LO |
| phasegen | four static AND gates, the 25 % phases P0 to P3 |
| predrv | one per phase: an inverter, a stage that holds the rising edge on an RC that follows the switch threshold, and a 29.5/44 um last stage |
| core | eight final inverters and two banks, drawn (layout/core.tcl) |
| bank | four 200 um switches, each to C_B of pMOS capacitors (12,297.6 um by 1 um in 288 fingers, 154 pF and 0.19 ohm at the LO at tt) |
| coupling | Cc1, Cc and Cc2 with RANGE sections and binary BAND sections of Cc1 and Cc2, section switches on the port side (the Cc range section's between its two halves), section nodes biased to the select that is high while they are off, a tie of the Cc range section to RANGE while READY is low, DC bias |
| dawnotch | top level |

The drawn core measures 2129.3 by 134.0 um (0.285 mm2), with about 200 pF of decoupling at the ends of the bank rows, each bank's half of a row end behind its own snubber resistor. VDD and VSS are strapped on TopMetal1 and TopMetal2 from their pins on TopMetal2 at the core's middle to the decoupling. The MIM of the IP is the coupling's 166,199 um2 and the 200 um2 of the clock buffer's two coupling capacitors, 166,399 um2 against the 174,800 um2 of MIM.gR.

![core layout](doc/layout-core.png)

## Control logic

ctrl (rtl/ctrl.sv) is synthesisable SystemVerilog on the kit's standard cells.
It brings RANGE, BAND and EN into the 50 MHz configuration clock through two-flop synchronisers and asserts ready once the synchronised settings have been still for 16 cycles (320 ns) with en_q high.
Any change of a synchronised input restarts the count, so ready is low while en_q is low and for 16 cycles after a change of range or band.
ready also drives READY of the filter, which uses those 16 cycles to bring the Cc range section to its bias (doc/failures/range-section-settling.md).
The active-low reset is asynchronous and clears every register.

| Port | Direction | Function |
|---|---|---|
| clk | input | 50 MHz configuration clock |
| rst_n | input | asynchronous reset, active low |
| range, band[3:0], en | input | asynchronous settings |
| range_q, band_q[3:0], en_q | output | settings after the synchronisers, two cycles later |
| ready | output | en_q high and the 16-cycle count done |

The testbench (rtl/ctrl_tb.sv) changes every input bit in turn and checks the synchroniser latency, the 16 low cycles of ready, a restart during settling and ready low while en is low.
The reset test (rtl/ctrl_reset_tb.sv) counts X and Z on the outputs and outputs left set, under reset with unknown inputs and for 40 cycles after it.
The flow bench runs the stock OpenROAD flow with flow/ctrl/config.mk and then times the routed netlist with OpenSTA at the slow and the fast corner, one at a time, with the flow's SPEF and a 5 % derate.

| Figure | Value | Run |
|---|---|---|
| failures | 0 | `signoff sim signoff/dawnotch.toml logic --corner tt` |
| unknown_outputs | 0 | same run |
| violations (detailed-route DRC and antenna) | 0 | `signoff sim signoff/dawnotch.toml flow --corner tt` |
| slack_slow_ns (hold, band_meta to band_q) | 0.316 | same run |
| slack_fast_ns (hold, band_meta to band_q) | 0.133 | same run |

The flow bench took 108 CPU s in that run. With the planted fault (tests/faults/ctrl_range.patch) applied to a copy, the logic bench reported 389 failures.

## Commands

| Command | What it does |
|---|---|
| `make tb LO=... RANGE=lo\|hi TONES=f:dBm,... [CORE=schematic]` | whole filter as transistors at tt with the extracted core, pairs of 150 ns runs with inverted stimulus, each tone fitted over the last 50 LO periods |
| `make zeros RANGE=lo\|hi [BAND=n]` | zeros of the sixth-order polynomial, at the reference LO or at both ends of one code's span; the upper zero, the lowest above the LO, is the one held 40 to 80 MHz above it |
| `make sizing [OUT=file]` | the third attempt's ideal-switch search of C_B, the coupling and Lp at every corner of design/switch.toml, written to build/sizing/network.toml unless OUT names a file |
| `make search FOLDERS="..."` | the sizing search on the harmonic-transfer model, from the parameter files of model bench runs (one folder a corner), printed only |
| `make bands` | designs the sub-band sections and writes design/bands.toml |
| `make layout` | draws the core in Magic (build/layout/core.gds) and prints its area and wiring resistance |
| `make core-netlist` | extracts the core with signoff and merges its parallel fingers (build/layout/core_merged.spice) |
| `make extract` | DRC and LVS of the drawn core, then the extracted core's one-bank loss at tt |
| `make layout-picture` | draws the core and writes doc/layout-core.png |
| `make power-sweep` | whole filter at tt with the extracted core at six LOs, writing runs/power-lo.md and doc/power-lo.png |
| `make model-sweep [CORNER=tt]` | the model at both ends of every sub-band at every corner (or the named ones), writing runs/model-sweep.md and the datasheet's responses and notch map (84 CPU minutes at commit 9ba14bb, after `make core-netlist`) |
| `make iip3` | the ramped two-tone pair at every corner and three input powers, writing runs/iip3.md (89 CPU minutes at the 8 ps step limit at commit 0e8f63f, after `make core-netlist`) |
| `make band-change CHANGES="hi:15-lo:15 ..." [CORNER=tt]` | the blocker run from the coupling's state when ready is asserted after each change of RANGE and BAND, at every corner or the named ones, with its results in build/band_change (after `make core-netlist`; recorded in runs/band-change.md) |
| `make test` | unit and known-answer tests |
| `make logic` | the control logic's testbench and reset test in Icarus (build/logic) |
| `make flow` | the control logic through the stock OpenROAD flow, timed at the slow and fast corners (build/flow) |
| `signoff run signoff/dawnotch.toml` | every row at the corners tt, ss_hot, ss_cold and ff_hot |
| `signoff run signoff/core.toml` | DRC, LVS and the noise figure of the drawn core, and its merged netlist against the extracted fingers |

The harmonic-transfer model (dawnotch/model.py) solves the whole filter over 40 harmonics of the LO. The model bench and the filter bench give it its elements from their own block simulations at each corner (dawnotch/blocks.py), and the noise bench folds the measured path noise through it. `signoff/pending` lists every row that is not met.
