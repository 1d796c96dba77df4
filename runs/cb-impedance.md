# Impedance of one C_B

One C_B is a pMOS capacitor of 12,297.6 um by 1 um in 288 fingers (spice/bank.sp, path 0), written as the merged core netlist writes the drawn fingers (one 42.7 um finger with m = 288), gate on the storage node at 0 V and source, drain and well on VDD at the corner's supply. It is driven by a 1 V AC source at the storage node, and the impedance is the source voltage over the current it delivers. The quasi-static model (rfmode 0) is the kit's. The non-quasi-static model (rfmode 1) is a copy of the kit's lv pMOS, written into the run folder from $PDK_ROOT, with rshg and rgo of its RF card set to 0 and the drawn poly gate resistance in series with the gate (7 ohm per square, fingers contacted at both ends, 0.086 ohm for this device, as the layout report gives). C is -1/(2 pi f X).

The table was made at commit 6343ca7 with

    python3 -m dawnotch.cb_impedance

which runs every corner of signoff/dawnotch.limits.toml (the kit's mos_tt, mos_ss or mos_ff section at the corner's supply and temperature) and writes its decks and logs to build/cb_impedance.

| Corner | f (MHz) | rfmode 0 (ohm) | C (pF) | rfmode 1 (ohm) | C (pF) |
|---|---|---|---|---|---|
| tt | 10 | 0.038 - j103.577 | 153.7 | 0.228 - j99.122 | 160.6 |
| tt | 100 | 0.000 - j10.358 | 153.7 | 0.194 - j9.913 | 160.6 |
| tt | 600 | 0.000 - j1.726 | 153.7 | 0.193 - j1.657 | 160.1 |
| tt | 1000 | 0.000 - j1.036 | 153.7 | 0.193 - j1.000 | 159.2 |
| ss_hot | 10 | 0.012 - j107.993 | 147.4 | 0.246 - j103.263 | 154.1 |
| ss_hot | 100 | 0.000 - j10.799 | 147.4 | 0.235 - j10.328 | 154.1 |
| ss_hot | 600 | 0.000 - j1.800 | 147.4 | 0.234 - j1.731 | 153.3 |
| ss_hot | 1000 | 0.000 - j1.080 | 147.4 | 0.233 - j1.048 | 151.8 |
| ss_cold | 10 | 0.007 - j105.415 | 151.0 | 0.204 - j100.845 | 157.8 |
| ss_cold | 100 | 0.000 - j10.541 | 151.0 | 0.198 - j10.085 | 157.8 |
| ss_cold | 600 | 0.000 - j1.757 | 151.0 | 0.198 - j1.686 | 157.3 |
| ss_cold | 1000 | 0.000 - j1.054 | 151.0 | 0.197 - j1.017 | 156.5 |
| ff_hot | 10 | 0.182 - j101.881 | 156.2 | 0.355 - j97.531 | 163.2 |
| ff_hot | 100 | 0.002 - j10.188 | 156.2 | 0.191 - j9.754 | 163.2 |
| ff_hot | 600 | 0.000 - j1.698 | 156.2 | 0.189 - j1.630 | 162.7 |
| ff_hot | 1000 | 0.000 - j1.019 | 156.2 | 0.188 - j0.983 | 161.9 |

The series resistance at the LO lies between 0.19 and 0.24 ohm at every corner, within the 0.3 ohm budget, and the capacitance at the LO is 3 to 4 % above the quasi-static value. The RF card's charge length (dlq) and outer fringe (cfrw) depend on ng, so the form of the instance matters: at commit 4cd97e7 the same device written as one instance with w = 12,297.6 um and ng = 288 gave 0.209 - j1.072 ohm (148.5 pF) at 1 GHz and tt, and 151.2 pF quasi-static. The same run on the former device (2,502 um by 5 um, ng = 36, command as above at commit fc3a8ec with the former bank netlist) gave 1.910 - j2.325 ohm (68.5 pF) at 1 GHz and tt, against 0.000 - j1.041 ohm (152.9 pF) quasi-static.

## Limits of this record

The whole-filter benches still simulate C_B quasi-static. signoff hands the benches its own rewrite of the merged core netlist, in which a pMOS definition included inside the core is moved to the top level, after the kit's, and its `.if` blocks are flattened, so ngspice ignores it and the capacitors would see the card's 55 to 60 ohm gate resistance. A capacitor under another subcircuit name fails the pex check's match against the schematic. `python3 -m dawnotch.extracted --nqs FOLDER` writes the merged netlist with the non-quasi-static capacitors for runs outside signoff. The one-bank run against this record was not made.
