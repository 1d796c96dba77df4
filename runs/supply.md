# Supply and package

The stated package model is four supply and four ground bond wires of 1 nH and 0.1 ohm each, in parallel (`BOND_HENRY`, `BOND_OHM`, `SUPPLY_PINS` and `GROUND_PINS` in dawnotch/tb.py, `tb.supply_lines(package=True)`). The RF ports, the clock source and the supply source are referred to the bench ground, so the return current of C_B reaches the bench through VDD, the on-chip decoupling and the ground wires. On chip, two pMOS decoupling capacitors of 8,198.4 um by 1 um (about 100 pF each) sit at the ends of the bank rows. From commit d396556 on, the schematic core (spice/core.sp) ties each of their gates to VSS through an rsil resistor of 1.6 ohm (XRd1 and XRd2), and the drawn core does not have them yet.

The whole-filter benches feed the IP through a pad's 0.1 ohm from an ideal source by default (`tb.PACKAGE = False`). `DAWNOTCH_SUPPLY=package` or `DAWNOTCH_SUPPLY=pad` in the environment chooses the feed of a run, also under `signoff sim`.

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

The total series resistance of the decoupling is set to half of the loop's characteristic impedance, R = 0.5 sqrt(L_loop / C_dec), with L_loop = BOND_HENRY x (1/SUPPLY_PINS + 1/GROUND_PINS) = 0.5 nH and C_dec = 200 pF, which gives 0.79 ohm. Each of the k equal decoupling units takes k x R, here 1.6 ohm for each 100 pF unit. A full sqrt(L/C) damps the ring a little faster but almost doubles the ripple within a period, as the table shows. When the decoupling grows, R falls as 1 / sqrt(C_dec). The switch width does not enter R, because the decoupling sets the capacitance of the loop.

Each resistor is rsil, w = 20 um and l = 3.3 um (7 ohm per square and 4.5 ohm um at each end, 1.60 ohm). For another value, l = (R - 9 / w) x w / 7 in um. With the rsil resistors of commit d396556 the same deck gave 18.0 mV at 10 ns at ss_cold, 0.6 GHz, and 1.1 mV at 10 ns at tt, 1.0 GHz.

## Filter bench

Both runs below used the schematic core of commit d396556, with the snubber, and were started with `signoff sim signoff/dawnotch.toml filter --schematic --corner tt,ss_hot,ss_cold,ff_hot -j 1 --out build/sim-hS/NAME`, with DAWNOTCH_SUPPLY set to package or pad. Each run was pinned to one core (taskset), so its four whole-filter transients shared that core.

| Supply | Corner | il_600 (dB) | il_1000 (dB) | rejection (dB) | model_gap_600 (dB) | model_gap_1000 (dB) | Longest run (CPU s) |
|---|---|---|---|---|---|---|---|
| pad (ideal source through 0.1 ohm) | tt | 4.708 | 5.293 | 21.933 | 0.096 | 0.150 | 242.2 |
| package | ss_hot | 4.946 | 5.064 | 17.187 | 0.134 | 0.256 | 248.2 |

Each run reached only its first corner, pad at tt and package at ss_hot, before both were stopped for lack of time, so the two rows do not compare the feeds at one corner. The other corners of both feeds were not run. With the package at ss_hot the block simulations settled (gates periodic within 13.3 mV at 0.6 GHz and 2.2 mV at 1.0 GHz, against the 54 mV limit), which is where the bench stopped before. The filter bench gives no bandwidth figure (bw comes from the model bench, which was not run). The CPU times are inflated by the four transients sharing one core. They show that the package costs about as much CPU as the pad, but not whether a transient stays under 3 CPU minutes when it has a core of its own (the extracted core took 106.8 s through the pad at commit b7caba7).

The extracted core (drawn without the snubber) was not run with either feed in this work. The latest figures of the extracted core through the pad at every corner are those of commit 84a5bb7 in signoff/pending (rejection 21.39 dB at tt, 18.72 at ss_hot, 20.30 at ss_cold and 20.67 at ff_hot).

## What is still needed

The layout must draw XRd1 and XRd2 (rsil, w = 20 um, l = 3.3 um, one between each decoupling capacitor's gate and VSS) and move the decoupling gates off VSS. After that, `signoff sim signoff/dawnotch.toml filter --corner tt,ss_hot,ss_cold,ff_hot` with DAWNOTCH_SUPPLY=package must run at every corner before `tb.PACKAGE` becomes True.
