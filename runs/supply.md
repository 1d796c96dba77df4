# Supply and package

The stated package model is four supply and four ground bond wires of 1 nH and 0.1 ohm each, in parallel (`BOND_HENRY`, `BOND_OHM`, `SUPPLY_PINS` and `GROUND_PINS` in dawnotch/tb.py, `tb.supply_lines(package=True)`). The RF ports, the clock source and the supply source are referred to the bench ground, so the return current of C_B reaches the bench through VDD, the on-chip decoupling and the ground wires. On chip, two pMOS decoupling capacitors of 8,198.4 um by 1 um (about 100 pF each) sit at the two ends of the bank rows, each made of both banks' units at that end. Each reaches VSS through its own rsil resistor of 1.6 ohm (XRd1 at the left end with node DAMP1, XRd2 at the right end with DAMP2), in the schematic from commit d396556 on and in the drawn core from commit d057b1a on.

The whole-filter benches feed the IP through the package by default (`tb.PACKAGE = True`, from commit fb02622 on). `DAWNOTCH_SUPPLY=package` or `DAWNOTCH_SUPPLY=pad` in the environment chooses the feed of a run, also under `signoff sim`. The pad feed is an ideal source through 0.1 ohm.

## The ring

The gates deck of the model bench (the whole filter with quiet ports, BAND code 10 at a 0.6 GHz LO) was run at tt on the schematic core for 40 ns with VDD, VSS and the gate s1_0 recorded from t = 0. `python3 -m dawnotch.supply_ring` writes that deck (`--no-snubber` puts the decoupling gates back on VSS, `--supply pad` feeds the IP through the pad). The figures below came from a working copy of that script before it was committed, with the core of commit e96b7c6 for the bare decoupling and of commit d396556 for the snubber.

The supply averaged over one LO period removes the LO's own ripple and leaves the ring. Its line lies near 500 MHz (zero crossings every 1.02 ns, and the strongest line below the LO in the spectrum after 10 ns), so the ring is the bond loop of 0.5 nH with about 200 pF, the decoupling alone. C_B takes no part, because its storage nodes reach VSS only through a switch or the hold resistor. The earlier estimate of 200 MHz with 1.4 nF was wrong.

| Time (ns) | 2 to 6 | 6 to 10 | 10 to 14 | 14 to 18 | 22 to 26 | 34 to 40 |
|---|---|---|---|---|---|---|
| period-averaged supply, bare decoupling, range (mV) | 5.85 | 3.82 | 2.52 | 1.68 | 0.73 | 0.22 |
| same with 0.8 ohm in series (two ideal 1.6 ohm resistors) | | 0.42 | 0.07 | 0.02 | | |

The ring decays by the same factor of about 0.65 in every 4 ns, a free decay with a time constant of about 9.5 ns (Q of about 15), so it is a lightly damped ring that the start-up of the clock path excites. It is not sustained and does not come from the drive current at the LO, whose part that repeats every period cancels in the gate change from one period to the next. The package itself adds only 0.05 ohm, and more pins of the same wire would not shorten the decay, because each wire has the same L/R of 10 ns.

| Supply at tt, 0.6 GHz | gate s1_0 change from one period to the next at 10 ns (mV) | at 20 ns | at 30 ns | supply ripple within a period, settled (mV) |
|---|---|---|---|---|
| pad, bare decoupling | 18.6 | 21.5 | 22.0 | 2.0 |
| package, bare decoupling | 124.0 | 43.4 | 23.7 | 5.4 |
| package, 0.8 ohm in series (ideal resistors) | 15.2 | | | 11.3 |
| package, 1.6 ohm in series (ideal resistors) | 14.8 | | | 19.6 |

The bench's settling limit is 5 % of the supply (60 mV at tt). The ring moves the edges of the drive chain by a few picoseconds, and each picosecond is about 25 mV on a gate, so 10 to 15 mV on VDD are enough. The 0.8 ohm deck was 16 ns long and the 1.6 ohm one as well, so their later columns are empty.

## Damping

The total series resistance of the decoupling is set to half of the loop's characteristic impedance, R = 0.5 sqrt(L_loop / C_dec), with L_loop = BOND_HENRY x (1/SUPPLY_PINS + 1/GROUND_PINS) = 0.5 nH and C_dec = 200 pF, which gives 0.79 ohm. Each of the k equal decoupling units takes k x R, here 1.6 ohm for each 100 pF unit. A full sqrt(L/C) damps the ring a little faster but almost doubles the ripple within a period, as the table above shows. When the decoupling grows, R falls as 1 / sqrt(C_dec). The switch width does not enter R, because the decoupling sets the capacitance of the loop.

Each resistor is rsil, w = 20 um and l = 3.3 um (7 ohm per square and 4.5 ohm um at each end, 1.60 ohm). For another value, l = (R - 9 / w) x w / 7 in um. With the rsil resistors of commit d396556 the schematic gates deck gave 18.0 mV at 10 ns at ss_cold, 0.6 GHz, and 1.1 mV at 10 ns at tt, 1.0 GHz.

### Drawn snubber

The layout (layout/core.tcl) places each rsil just beyond its row end, between the banks. The gates of the eight decoupling units at that end rise through their metal 3 to 5 plates to TopMetal1 strips over the units, which join on a 24 um strip of TopMetal1 and TopMetal2 between the banks that runs to the resistor's upper end. The lower end drops to metal 4 and 5 and joins the VSS rail between the banks at its end. `make layout` reports the path of each row end at commit d057b1a:

| Part of the path | ohm |
|---|---|
| rsil, 20 um by 3.3 um | 1.604 |
| wiring from the farthest unit's gate plates to the VSS rail, via cuts included | 0.208 |
| poly gates of the row end's 192 decoupling fingers | 0.130 |
| each row end | 1.941 |
| both row ends in parallel | 0.971 |

The whole path is 23 % above the 0.79 ohm of the sizing rule, between the 0.8 and 1.6 ohm decks of the ring tables, which both damped the ring. The extraction is capacitance only, so the benches see the rsil alone, 0.80 ohm for both ends. The schematic keeps l = 3.3 um, since the drawn strip gives the 1.60 ohm that the schematic states. `signoff run signoff/core.toml --only drc,lvs --out build/sim-hR/drc` at commit d057b1a gave zero DRC errors and an LVS match, and the planted fault tests/faults/core_via.patch, applied to a copy of commit 6ae4f7e outside the project, still made LVS fail (27 nets in the layout against 26 in the schematic).

The decoupling and its snubbers lie about 1 mm from the supply columns at the core's middle, and the rails between them are not counted above (doc/failures/decoupling-rails.md).

## Filter bench

Both runs used the extracted core of commit 6ae4f7e (the layout of commit d057b1a, merged by `make core-netlist`) and ran one after the other:

```
DAWNOTCH_SUPPLY=package signoff sim signoff/dawnotch.toml filter model --corner tt,ss_hot,ss_cold,ff_hot -j 2 --out build/sim-hR/package
DAWNOTCH_SUPPLY=pad signoff sim signoff/dawnotch.toml filter model --corner tt,ss_hot,ss_cold,ff_hot -j 2 --out build/sim-hR/pad
```

Each was pinned to two cores (taskset), so the filter bench's four whole-filter transients of two corners at a time (eight ngspice runs) shared those two cores, and other jobs ran on the machine at the same time (load average 4 to 11 on 8 cores). The gate column gives the block simulations' largest change of the switch gates from one period to the next at 0.6 and 1.0 GHz, against 5 % of the supply. The last column is the longest whole-filter transient of the corner.

| Supply | Corner | il_600 (dB) | il_1000 (dB) | rejection (dB) | bw_600 (MHz) | bw_1000 (MHz) | model_gap_600 (dB) | model_gap_1000 (dB) | gates periodic within (mV) | longest transient (CPU s) |
|---|---|---|---|---|---|---|---|---|---|---|
| package | tt | 4.824 | 5.599 | 19.596 | 10.824 | 12.148 | 0.074 | 0.197 | 2.4 and 8.5 | 178.1 |
| package | ss_hot | 5.038 | 5.312 | 17.310 | 10.956 | 12.138 | 0.119 | 0.260 | 2.6 and 2.0 | 164.8 |
| package | ss_cold | 4.871 | 5.363 | 18.836 | 10.909 | 12.043 | 0.140 | 0.293 | 10.8 and 10.1 | 158.5 |
| package | ff_hot | 5.113 | 5.948 | 19.124 | 10.732 | 12.085 | 0.044 | 0.176 | 13.0 and 0.2 | 170.2 |
| pad | tt | 4.861 | 5.580 | 21.413 | 10.847 | 12.185 | 0.093 | 0.157 | 2.4 and 7.7 | 208.7 |
| pad | ss_hot | 5.081 | 5.273 | 18.730 | 10.980 | 12.164 | 0.144 | 0.205 | 2.7 and 5.5 | 195.7 |
| pad | ss_cold | 4.902 | 5.320 | 20.309 | 10.927 | 12.068 | 0.156 | 0.235 | 9.8 and 7.4 | 213.9 |
| pad | ff_hot | 5.152 | 5.916 | 20.690 | 10.748 | 12.121 | 0.073 | 0.120 | 3.0 and 2.8 | 238.8 |

The bench ran and settled through the package at every corner, so the benches now feed the IP through the package by default and the pending row supply_package is gone. The longest transient through the package took 178.1 CPU s at tt, under the 3 CPU minutes, but with little margin. These CPU figures are inflated by the sharing, because the pad run, under the same conditions, took 195.7 to 238.8 CPU s, while the extracted core of commit b7caba7 took 106.8 CPU s through the pad on a core of its own. Whether a transient through the package stays under 3 CPU minutes on a core of its own was not run.

The package costs rejection. At every corner it lies 1.4 to 1.8 dB below the pad's (19.60 against 21.41 dB at tt, 17.31 against 18.73 dB at ss_hot), while the losses and the model gaps move by less than 0.1 dB and the bandwidths by less than 0.05 MHz. The gates settled through both feeds, so the ring is not the cause. The likely cause is the return current of C_B through the bond wires, which moves the stopband as ../shared/tool-notes.md describes, but no run here separates it. The rejection row, missed already, is missed by more with the package as the default feed. The pad figures agree with the extracted core of commit 84a5bb7 in signoff/pending (21.39, 18.72, 20.30 and 20.67 dB) within 0.03 dB, so the snubbers cost nothing through the pad.

bw_600 and bw_1000 come from the model bench, whose block simulations feed the IP in the same way.

Earlier, the schematic core of commit d396556 was run through the pad at tt (rejection 21.93 dB) and through the package at ss_hot (17.19 dB), each stopped after its first corner (`signoff sim signoff/dawnotch.toml filter --schematic`, -j 1, out build/sim-hS).

## What is still needed

The rails from the supply's entry to the decoupling at the row ends are strapped and counted from commit a0eb786 on (Supply straps, below), but they miss their goal of 0.3 ohm a row end. No bench sees them, because the extraction is capacitance only.

The rejection row in signoff/pending still gives the pad figures of commit 84a5bb7. With the package as the default feed, its figures are those of the package rows above (17.31 dB at ss_hot the worst).

## Supply straps

The decoupling lies at the row ends, about 1 mm from the supply pins at the core's middle (Decoupling behind the supply rails, in doc/failures). From commit a0eb786 on, VDD and VSS run on TopMetal1 and TopMetal2 from their pins on TopMetal2 at the middle to the decoupling, VSS between the banks and VDD along both outer edges. Each bank's four decoupling units at a row end (50 pF) have their own rsil beyond the row end, XRd1 to XRd4 in spice/core.sp. `make layout` at commit a0eb786 reports:

| Part of the path | ohm |
|---|---|
| VDD straps, pins to one row end's decoupling, both outer edges in parallel | 0.292 |
| VSS strap, pins to one row end's two snubbers | 0.410 |
| supply straps of a row end, VDD plus VSS | 0.701 |
| rsil of a branch, 20 um by 2.25 um | 1.237 |
| a branch's source and drain straps from the outer VDD rail | 0.176 |
| a branch's gate wiring on TopMetal1 and TopMetal2 with its via stacks | 0.087 |
| poly gates of a branch's 96 decoupling fingers | 0.259 |
| each branch | 1.759 |
| each row end, straps and both branches in parallel | 1.581 |
| both row ends in parallel | 0.791 |

The straps miss the goal of 0.3 ohm a row end. The rsil was shortened from 3.3 to 2.25 um so that each row end gives sqrt(L_loop / C_dec) of the 200 pF with the straps, the wiring and the poly gates counted, and both together give the 0.79 ohm of the sizing rule. The extraction is capacitance only, so the benches see the four rsil resistors alone, 0.31 ohm in all.

`signoff run signoff/core.toml --only drc,lvs --out build/h1/drclvs2` on the layout of commit a0eb786 gave no DRC error and an LVS match (285,240 um2). `signoff run signoff/core.toml --out build/h1/core_full` at commit 95d51f1 (the same layout) ended SIGNOFF PASS, with the noise figure at 3.76 dB and the planted fault tests/faults/core_via.patch caught by LVS.

### The ring with the straps

`python3 -m dawnotch.supply_ring` (commit 2c944a3) now puts each row end's decoupling behind the straps and each branch behind its drawn wiring and poly gates, as `build/layout/core_report.txt` from `make layout` gives them, or as `--rails VDD,VSS,WIRING` states them. The decoupling starts charged behind its straps, and the ring's frequency and Q are fitted to the period-averaged supply after 4 ns. Each deck is the gates deck at tt, BAND code 10 at a 0.6 GHz LO, through the package, 40 ns on the schematic core. The earlier core was run from an export of commit 00419cb (`git archive 00419cb`) with `--root` naming it, and its rails are the 7 ohm of VDD and 23 ohm of VSS of the failure note with its 0.338 ohm of wiring and poly gates.

| Core | Command options | Ring | Q | Gate s1_0 change at 10 ns (mV) | Ripple within a period at 37 ns (mV) |
|---|---|---|---|---|---|
| commit 00419cb, as the benches saw it | `--root EXPORT --rails 0,0,0` | 460 MHz | 1.7 | 23.0 | 19.6 |
| commit 00419cb, with its rails | `--root EXPORT --rails 7,23,0.338` | none below the LO | | 11.7 | 186.3 |
| commit a0eb786, with its straps | (the layout report) | 464 MHz | 1.7 | 20.7 | 19.3 |
| commit a0eb786, as the benches see it | `--rails 0,0,0` | 486 MHz | 3.9 | 25.5 | 9.4 |

Before the straps, the decoupling stood behind 30 ohm and hardly took part. The period-averaged supply then showed no ring below the LO, and the ripple within a period grew almost tenfold, since the drive chain's current at the LO found no charge nearby. The period average cannot resolve a ring above the LO, so whether the loop rang there with the core's own capacitance was not measured. With the straps the ring is back near 500 MHz with the Q of about 2 that the sizing rule aims for, as the benches saw it before. The benches now see a Q of about 4, because they lack the straps and the wiring, and at tt the gates still settle well within the 60 mV of the settling limit.

The filter and model benches were not rerun on the extracted core of commit a0eb786, so their settling at the other corners with the lower bench damping is not recorded here.
