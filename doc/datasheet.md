# dawnotch datasheet

dawnotch is a blocker-tolerant RF input filter IP on IHP SG13G2 for a multi-band cellular receiver.
It passes the channel at the LO and places a transmission zero 40 to 80 MHz above it, where a strong adjacent signal is expected.
Two 4-path switched-RC resonators at nodes N1 and N2 are coupled by capacitors (Cc1 from RFIN to N1, Cc from N1 to N2, Cc2 from N2 to RFOUT), and an off-chip inductor Lp joins RFIN to RFOUT.
The main path and the Lp path cancel at the zeros, so the zero follows the LO as the clock moves.
The signal path is passive, and only the clock path draws current.

```
 CKP,CKN (2xLO) --> clkbuf --CK,CKB--> divider --I,Q--> phasegen --P0..P3--> predrv --G0..G3--+
 EN -----------------^                              ^ EN                                        |
                                                                   +------------ core ---------v----+
 RFIN --+-- Cc1 --+-- Cc --+-- Cc2 --+-- RFOUT                      | 8 final inverters, bank1 at N1, |
        |         N1       N2        |                              | bank2 at N2, 4 x C_B each       |
        |   (coupling, RANGE, BAND)  |                              +---------------------------------+
        +------------- Lp (off-chip, Q 20) -------+
```

The clock buffer squares the differential 2xLO clock, the divider makes I and Q at the LO, and four AND gates form the 25 % phases that drive the eight switches of the two banks.
Each bank has four 200 um nMOS switches, each into a storage capacitor C_B of pMOS capacitors with 1 um channels (154 pF and 0.19 ohm at the LO a path at tt).
The banks and their final inverters form the drawn core; the clock path and the coupling are schematics.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN, RFOUT | analog | 50 ohm ports at 0 V DC, joined off-chip by Lp |
| CKP, CKN | input | differential clock at twice the LO, AC coupled, 50 ohm source |
| RANGE | input | high selects the 0.8 to 1.2 GHz range, low the 0.4 to 0.8 GHz range |
| BAND0 to BAND3 | input | sub-band code, BAND0 the least significant bit |
| EN | input | low stops the clock buffer and holds every switch off |
| READY | input | ready of the control logic; low while the filter settles after a change |
| VDD, VSS | supply | core supply and ground |

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V (1.2 V typical) |
| Temperature | -40 to 85 C |
| LO | 0.4 to 0.8 GHz (RANGE low), 0.8 to 1.2 GHz (RANGE high) |
| Clock | sine at twice the LO, 0.6 V amplitude on each side through 50 ohm (the testbench's source) |
| Lp | 27.7 nH with a Q of 20 at the LO, one value for every range and code |
| RANGE, BAND | static while the filter runs |

Nothing is trimmed.
The benches feed the IP through the stated package, four supply and four ground bond wires of 1 nH and 0.1 ohm each.
The bond loop and the 200 pF of on-chip decoupling ring near 500 MHz, and an rsil in series with each 50 pF quarter of the decoupling damps that ring, together with the supply straps and the drawn wiring (runs/supply.md).
Every whole-filter run starts from the DC operating point with the divider's latches held in one legal state.
The figures below are taken at four corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C), with the kit's worst-case passives at the slow corners and best-case passives at ff_hot.

## Choosing RANGE and BAND

You set RANGE for the range that holds your LO and BAND for the sub-band that holds it.
Code 0 switches in every BAND section and serves the lowest LO of its range.
An LO on the edge between two codes is served by the higher code.
The spans come from design/bands.toml, which `make bands` writes, and `make zeros RANGE=lo BAND=3` prints the zeros of one code at both ends of its span.

| BAND | RANGE low (MHz) | RANGE high (MHz) |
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

After a change of RANGE, BAND or EN, wait for ready from the control logic (see Control logic) before you use the output.
Connect ready to READY of the filter. While it is low, the filter ties the Cc range section to RANGE, which the section's own bias resistors would take about 10 us to do.

## Performance

Every figure names its source and the run that made it.
"Extracted" means the whole filter as transistors with the drawn core simulated from its extracted netlist (capacitance only) and the clock path and the coupling as schematics with junction areas and estimated wire loads.
"Schematic" means the clock path as schematic, loaded by the extracted core.
"Model" means the harmonic-transfer model with its elements from block simulations at the corner (see Responses).

| Run | Command | Corners | Commit |
|---|---|---|---|
| CI aa4cc01 | `bash .ci/run` in a clean clone, which runs `signoff run` on every configuration | tt, ss_hot, ss_cold, ff_hot | aa4cc01 |
| power bench | `signoff sim signoff/dawnotch.toml power --corner tt`, outside CI | tt | 6343ca7 |
| power sweep | `make power-sweep`, outside CI | tt | 1d9316d |
| iip3 run | `make iip3`, outside CI, on the former coupling, drive chain and core | every corner | b5d481e |

### Rows of the specification

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| il_600, loss at a 0.6 GHz LO, RANGE low (dB) | 6.5 at most | 4.97 | 5.20 | 5.02 | 5.22 | extracted | met |
| il_1000, loss at a 1.0 GHz LO, RANGE high (dB) | 6.5 at most | 5.77 | 5.48 | 5.52 | 6.07 | extracted | met |
| rejection, at the model's deepest point 40 to 80 MHz above a 1.0 GHz LO (dB) | 22 at least | 20.29 | 17.55 | 18.94 | 19.84 | extracted, tone placed by the model (+51.4, +53.6, +59.6 and +40.1 MHz) | unmet at every corner |
| model_gap_600, model loss against the transistors at 0.6 GHz (dB) | 0.7 at most | 0.03 | 0.12 | 0.13 | 0.05 | model against extracted | met |
| model_gap_1000, model loss against the transistors at 1.0 GHz (dB) | 0.7 at most | 0.06 | 0.18 | 0.20 | 0.04 | model against extracted | met |
| bw_600, 3-dB bandwidth at a 0.6 GHz LO (MHz) | 10 to 25 | 10.82 | 10.91 | 10.85 | 10.75 | model | met |
| bw_1000, 3-dB bandwidth at a 1.0 GHz LO (MHz) | 10 to 25 | 12.30 | 12.19 | 12.11 | 12.26 | model | met |
| channel_loss_600, worst loss from LO - 5 to LO + 5 MHz at 0.6 GHz (dB) | 6.5 at most | 9.44 | 9.37 | 9.21 | 10.03 | model | unmet |
| channel_band_600, worst drop below the peak over the same span (dB) | 3 at most | 4.94 | 4.67 | 4.71 | 5.24 | model | unmet |
| channel_loss_1000, worst loss from LO - 5 to LO + 5 MHz at 1.0 GHz (dB) | 6.5 at most | 10.81 | 10.18 | 10.23 | 11.54 | model | unmet |
| channel_band_1000, worst drop below the peak over the same span (dB) | 3 at most | 6.01 | 5.69 | 5.73 | 6.45 | model | unmet |
| nf at a 1.0 GHz LO (dB), an estimate | 8 at most, tt | 3.97 | | | | extracted core, .noise with each path held on, folded through the model | met |
| gain_drop, -5 dBm blocker at LO + 60 MHz, 1.0 GHz LO (dB) | 1 at most | -0.06 | -0.03 | -0.04 | -0.15 | extracted | met |
| power at a 1.2 GHz LO, clock buffer included (mW) | 16 at most, tt | 13.17 | | | | extracted (clock path 2.30 and drive chain 10.82 by the power bench at commit 6343ca7) | met |
| function_tt, gain at the LO over LO + 60 MHz, 1.0 GHz LO (dB) | 15 at least, tt | 19.88 | | | | extracted | met |
| function, the same at every corner (dB) | 15 at least | 19.88 | 17.33 | 18.93 | 18.96 | extracted | met |
| startup, supply ramp to four correct phases (ns) | 20 at most | 3 | 3 | 5 | 2 | schematic clock path, extracted core | met |
| phase_order, failing power-up states of the divider | 0 | 0 | 0 | 0 | 0 | the same | met |
| clkbuf_stability, phase margin of the bias loop (deg) | 45 at least | 79.2 | 86.1 | 87.9 | 79.4 | schematic | met |
| phase_gap_mismatch, least gap at half supply, 8 samples (ps) | 0 at least | 18.84 | | | | schematic clock path, extracted core | met |
| logic_bench, failures of the control-logic testbench | 0 | 0 | | | | RTL in Icarus | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | | RTL in Icarus | met |
| flow_violations, detailed-route DRC and antenna | 0 | 0 | | | | routed control logic | met |
| slack_slow, slow corner with 5 % derate (ns) | 0 at least | 0.316 | | | | routed control logic with its SPEF | met |
| slack_fast, fast corner with 5 % derate (ns) | 0 at least | 0.133 | | | | routed control logic with its SPEF | met |
| iip3, stretch, tones of -4 dBm at LO + 40 and LO + 80 MHz, 1.0 GHz LO (dBm) | 15 at least, tt | 30.63 | | | | extracted | met |
| lower_zero, stretch, rejection at the lower zero, 1.0 GHz LO (dB) | 15 at least, tt | 21.38 | | | | model | met |

Every figure of this table comes from the CI run of commit aa4cc01, except the drive-chain split of the power row.
The corner columns hold the figure at each corner, and a row set at tt alone has only its tt figure.
The channel rows are the design's own: LO - 5 to LO + 5 MHz must lie inside the 3-dB band with 6.5 dB of loss or less throughout.
A negative gain drop is a rise of the wanted tone under the blocker.
The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient.
The bench measures each path's noise with the path held on and the coupling's excess noise with .noise, and folds them through the harmonic-transfer model at LO - 1 and LO + 1 MHz, taking the worse. The model carries C_B's channel resistance, measured on a non-quasi-static copy of one C_B, with its noise. It was 3.77 dB on the former finger merge, which gave the switches and C_B too little capacitance, and the rise was not analysed further. It was not checked against an independent noise calculation of this build.
The iip3 figure at tt is the short pair of the CI bench. `make iip3` was not run on this build, so runs/iip3.md holds the former build's figures at every corner.

### Rows of the zero window, the coupling load and the clock phases

These rows hold the design's own budgets at every corner, in the CI run of commit aa4cc01.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| zero_window_low, least offset of the upper zero over every sub-band (MHz) | 40 at least | 47.7 | 48.6 | 53.3 | 36.8 | sixth-order polynomial with C_B and the coupling from block simulations | unmet at ff_hot |
| zero_window_high, greatest offset of the upper zero (MHz) | 80 at most | 64.7 | 78.4 | 76.0 | 51.2 | the same | met |
| coupling_c_n1 and coupling_c_n2, capacitance that the coupling adds at N1 and N2 (pF) | 0.35 at most | 0.455, 0.452 | 0.468, 0.463 | 0.463, 0.459 | 0.451, 0.448 | schematic coupling, worst code of either range | unmet |
| coupling_g_n1 and coupling_g_n2, conductance that it adds (mS) | 0.1 at most | 0.066, 0.066 | 0.064, 0.064 | 0.050, 0.050 | 0.067, 0.066 | the same | met |
| coupling_off_node, least DC voltage of an off section node (V) | 0.6 at least | 1.199 | 1.079 | 1.080 | 1.277 | the same | met |
| phase_gap_threshold, least gap where each switch gate crosses its corner's threshold (ps) | 0 at least | 13.66 | 8.90 | 10.09 | 20.30 | schematic clock path, extracted core | met |
| phase_gap_threshold_mismatch, the same at tt, 8 samples (ps) | 0 at least | 5.33 | | | | the same | met |

### Drawn core

| Figure | Limit | Value | Source | Run |
|---|---|---|---|---|
| DRC (the kit's rules) | no violation | no violation | drawn layout | CI aa4cc01 |
| LVS against spice/core.sp and spice/bank.sp | match | match | drawn layout | CI aa4cc01 |
| core.area_um2 | 0.3 mm2 (budget) | 285,243 um2 | drawn layout | CI aa4cc01 |
| nf (as above) | 8 dB at most, tt | 3.97 dB | extracted core, folded through the model | CI aa4cc01 |
| merge_gate_c and merge_node_c, merged core against the extracted fingers (%) | 1 at most, every corner | 0 and 0 | extracted core, fingers bench | CI aa4cc01 |

The core configuration ended SIGNOFF PASS in that run.
As signoff notes, its DRC ran no antenna rules and no density rules, which run only on cells marked for them.

### Planted faults

| Fault | Caught by | Run |
|---|---|---|
| phasegen with one AND input swapped (tests/faults/phasegen_swap.patch) | phase_order | CI aa4cc01 |
| RANGE synchroniser output inverted in ctrl (tests/faults/ctrl_range.patch) | logic_bench | CI aa4cc01 |
| a via left out between a final inverter and its switch gate (tests/faults/core_via.patch) | LVS of the core | CI aa4cc01 |
| the whole of C_B at a quarter of its value, a quarter of the pMOS capacitor units (tests/faults/cb_quarter.patch) | bw_1000 | CI aa4cc01 |

## Open items

The following rows and budgets are not met, and each stands in signoff/pending with its reason and the run of its figure.

- rejection is missed at every corner after five recorded attempts (runs/rejection-attempt-5.md and the four before it), and the fifth shows it out of reach in this network. ss_hot loses 2.8 dB against tt to its switch. A switch wide enough to win that back puts enough drain capacitance at N1 and N2 to break il_1000 at ff_hot, and its drive chain breaks the power row first.
- The channel rule is missed at both LOs and every corner. The searches of the fourth and fifth attempts meet it on the model only when the upper zero is let go (5.84 dB worst), and hold it at 9.72 dB at best with the zero in its window, so the zero window binds it.
- zero_window_low is missed at ff_hot in the low range (36.8 MHz at a 0.4 GHz LO). The MIM corners alone spread the upper zero there by a factor of about 2.2, wider than the window, so no code can hold it without trimming. The high range holds the window at every corner.
- The coupling adds 0.45 to 0.47 pF at N1 and N2 against 0.35 pF, the 0.15 pF wire estimate included. A smaller switch budget makes the sub-band coupling need more MIM than MIM.gR allows.
- The whole-filter benches simulate C_B quasi-static, because signoff's rewrite of the core netlist drops the non-quasi-static model without the card's gate resistance. The block simulations measure C_B's 0.19 to 0.24 ohm on a copy of one C_B, so the model, the filter bench's model figures and the noise figure see it.
- The storage paths have 0.20 to 1.79 ohm of wiring against 0.1 ohm, and the switch paths 0.102 to 0.109 ohm.
- The two tones of the iip3 bench are ramped up over 125 ns. At tt and ff_hot the product at -16 dBm lies on a numerical floor (runs/iip3.md).
- The gap at half supply is 12.4 to 40.6 ps against 5 to 12 ps, and at a 0.6 GHz LO the gap at the threshold is -0.7 to 1.9 ps at the slow corners.
- The drive chain takes 10.82 mW at a 1.2 GHz LO, 2.17 times the gate-charging floor against 1.3. The power row itself is met.

## Power against the LO

Only the clock path draws current, so the supply power grows almost in proportion to the LO.
The sweep below runs the whole filter at tt with the extracted core and the BAND code that holds each LO, and averages the supply power over whole LO periods from 20 to 60 ns.
Both ends of the range boundary (0.8 GHz in the low range at BAND 15 and in the high range at BAND 0) draw the same power, because the coupling draws no supply current beyond leakage.

| LO (GHz) | RANGE | BAND | Power (mW) |
|---|---|---|---|
| 0.4 | low | 0 | 4.47 |
| 0.6 | low | 10 | 6.66 |
| 0.8 | low | 15 | 8.85 |
| 0.8 | high | 0 | 8.85 |
| 1.0 | high | 9 | 11.02 |
| 1.2 | high | 15 | 13.16 |

These figures come from `make power-sweep` at commit 1d9316d (tt, extracted core, supply through the package), which also writes runs/power-lo.md and the plot.
The specification limits the power only at 1.2 GHz (16 mW at most, tt).

![Supply power against the LO at tt](power-lo.png)

## Responses

The responses and the notch map come from the harmonic-transfer model (dawnotch/model.py).
It solves the whole filter over 40 harmonics of the LO (up to 40 GHz below a 1 GHz LO), with each switch a conductance that varies over the period, each storage node its C_B with the channel resistance in series and its hold conductance, the coupling and the node loads as a linear network, and Lp with its Q.
The model bench and the filter bench take these elements from their own short simulations at each corner: the eight switch gates from a transient of the whole filter, the switch conductance against its gate from a DC sweep, C_B and its hold conductance at a storage node of the extracted core, the core's load at N1 and N2, and the coupling's admittance at the LO for the RANGE and BAND in use.
Its loss at the LO stays within 0.25 dB of the transistors' at every corner (model_gap_600 and model_gap_1000), and every figure is solved again at twice the harmonics, which must move it by 0.05 dB or less in the passband and 0.2 dB or less in the stopband.

![Response at a 0.6 GHz LO](response-600.png)

![Response at a 1.0 GHz LO](response-1000.png)

The passband peaks below the LO.
At a 1.0 GHz LO its 3-dB band runs from about LO - 9.8 to LO + 2.4 MHz at tt, and at 0.6 GHz from LO - 7.6 to LO + 3.2 MHz, so the upper half of a 10 MHz channel falls on the skirt.

`make model-sweep` solves both ends of every sub-band of both ranges at every corner, and runs/model-sweep.md lists every setting with its misses.
The figures below come from its run at commit 9ba14bb.

| Corner | RANGE | Loss at the LO (dB) | 3-dB bandwidth (MHz) | Deepest point (MHz above the LO) | Rejection there (dB) |
|---|---|---|---|---|---|
| tt | low | 4.73 to 5.11 | 10.8 to 11.0 | +50.9 to +63.9 | 23.0 to 26.8 |
| tt | high | 5.22 to 5.60 | 12.0 to 12.5 | +46.4 to +57.6 | 18.6 to 23.5 |
| ss_hot | low | 4.87 to 5.23 | 10.8 to 11.2 | +53.4 to +66.9 | 21.1 to 24.2 |
| ss_hot | high | 4.49 to 5.35 | 12.0 to 12.3 | +46.1 to +63.1 | 14.1 to 21.3 |
| ss_cold | low | 4.69 to 5.06 | 10.8 to 11.1 | +57.1 to +71.4 | 22.5 to 25.7 |
| ss_cold | high | 4.63 to 5.34 | 12.0 to 12.2 | +52.9 to +68.6 | 16.0 to 22.9 |
| ff_hot | low | 5.06 to 5.46 | 10.7 to 10.9 | +40.9 to +53.4 | 22.8 to 28.2 |
| ff_hot | high | 5.58 to 6.05 | 11.9 to 12.5 | +40.1 to +42.9 | 18.2 to 23.1 |

The bandwidth holds 10 to 25 MHz and the loss at the LO 6.5 dB or less in every setting.
The channel rule (LO - 5 to LO + 5 MHz within 3 dB of the peak and 6.5 dB of loss) is missed in every setting.
At ff_hot in the high range the deepest point sits on the window's lower edge (LO + 40 MHz) in 20 of the 32 settings, because the notch lies below the window there.

![Deepest point over the sub-bands](notch-map.png)

## Rejection trade

The rejection at ss_hot is set by the switch: with the tt switch in its place, the ss_hot network would lose 0.3 dB against tt in place of 3.1 dB (`python3 -m dawnotch.search --study corner`, runs/rejection-attempt-5.md). A wider switch wins the depth back, but its drains load N1 and N2, and each 0.1 pF there costs about 0.2 dB at the LO.

| Switch (um) | Rejection ss_hot (dB) | Loss at 1.0 GHz, ff_hot (dB) |
|---|---|---|
| 200 | 18.14 | 5.80 |
| 250 | 19.70 | 6.19 |
| 300 | 20.97 | 6.55 |
| 350 | 22.05 | 6.89 |

These are model figures with the network of this design held and the switch conductance scaled (`--study width`, model bench of commit e96b7c6), not transistor figures. Searches that re-size C_B, Lp and the coupling at each width under the rows' own limits found at most 20.44 dB at ss_hot with every searched row held. A drive chain for 300 um switches that keeps the gap draws 15.41 mW of the 16 mW power row (schematic), so the width stops near 300 um before the loss row does. The design keeps 200 um switches, and the rejection row stays unmet with the figures of the table of the specification's rows.

## Area and MIM

| Part | Area (um2) | Source |
|---|---|---|
| Core (two banks, eight final inverters, decoupling) | 285,243 | drawn layout, CI aa4cc01 |
| Coupling MIM | 166,199 of plate | design/bands.toml |
| Clock path (clkbuf, divider, phasegen, predrv) | not estimated | schematic |

The drawn core measures 2129.3 by 134.0 um.
The coupling is a schematic, so its area is not drawn, and the wiring between its units is not counted.
C_B holds no MIM, since it is built of pMOS capacitors alone.
The MIM of the IP is therefore the coupling's 166,199 um2 and the 200 um2 of the two coupling capacitors of the clock buffer, 166,399 um2 against the kit's limit of 174,800 um2 (MIM.gR).

![Drawn core](layout-core.png)

## Control logic

ctrl (rtl/ctrl.sv) is synthesisable SystemVerilog on the kit's standard cells.
It brings the asynchronous settings RANGE, BAND and EN into a 50 MHz configuration clock and tells you when the filter has settled.

| Port | Direction | Function |
|---|---|---|
| clk | input | 50 MHz configuration clock |
| rst_n | input | asynchronous reset, active low |
| range, band[3:0], en | input | asynchronous settings |
| range_q, band_q[3:0], en_q | output | settings after the synchronisers, to RANGE, BAND0 to BAND3 and EN of the filter |
| ready | output | the filter is enabled and has settled, to READY of the filter |

Each input passes through a two-flop synchroniser, so an output follows its input two clock cycles later.
ready is en_q AND a count of 16 cycles (320 ns).
Any change of a synchronised input restarts the count, and the change is seen one cycle ahead of the outputs, so the count restarts as the outputs take the new setting.
ready is therefore low while en_q is low and for 16 cycles after any change of RANGE, BAND or EN.
The reset clears every register, so after reset ready stays low until en has been high for 16 cycles past the synchronisers.
A change on several bits of band is not guaranteed to arrive in one cycle, but each step restarts the count, so ready rises only after the last bit has settled.

The testbench (rtl/ctrl_tb.sv) changes every input bit in turn and checks the synchroniser latency, the 16 low cycles of ready, a restart during settling and ready low while en is low.
The reset test (rtl/ctrl_reset_tb.sv) counts unknown outputs under reset with unknown inputs and for 40 cycles after it.
The stock OpenROAD flow (flow/ctrl/config.mk) places and routes the logic, and OpenSTA times the routed netlist at the slow and fast corners with the flow's SPEF and a 5 % derate.
The figures are in the table of the specification rows.
