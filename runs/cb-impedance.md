# Impedance of one C_B

One C_B is a pMOS capacitor of 12,297.6 um by 1 um in 288 fingers (spice/bank.sp, path 0), gate on the storage node at 0 V and source, drain and well on VDD at the corner's supply. It is driven by a 1 V AC source at the storage node, and the impedance is the source voltage over the current it delivers. The quasi-static model (rfmode 0) is the kit's. The non-quasi-static model (rfmode 1) is a copy of the kit's lv pMOS, written into the run folder from $PDK_ROOT, with rshg and rgo of its RF card set to 0 and the drawn poly gate resistance in series with the gate (7 ohm per square, fingers contacted at both ends, 0.086 ohm for this device, as the layout report gives). C is -1/(2 pi f X).

The table was made at commit 4cd97e7 with

    python3 -m dawnotch.cb_impedance

which runs every corner of signoff/dawnotch.limits.toml (the kit's mos_tt, mos_ss or mos_ff section at the corner's supply and temperature) and writes its decks and logs to build/cb_impedance.

| Corner | f (MHz) | rfmode 0 (ohm) | C (pF) | rfmode 1 (ohm) | C (pF) |
|---|---|---|---|---|---|
| tt | 10 | 0.039 - j105.257 | 151.2 | 0.314 - j106.183 | 149.9 |
| tt | 100 | 0.000 - j10.526 | 151.2 | 0.228 - j10.648 | 149.5 |
| tt | 600 | 0.000 - j1.754 | 151.2 | 0.209 - j1.780 | 149.0 |
| tt | 1000 | 0.000 - j1.053 | 151.2 | 0.209 - j1.072 | 148.5 |
| ss_hot | 10 | 0.013 - j109.820 | 144.9 | 0.353 - j110.790 | 143.7 |
| ss_hot | 100 | 0.000 - j10.982 | 144.9 | 0.282 - j11.117 | 143.2 |
| ss_hot | 600 | 0.000 - j1.830 | 144.9 | 0.259 - j1.861 | 142.5 |
| ss_hot | 1000 | 0.000 - j1.098 | 144.9 | 0.258 - j1.123 | 141.7 |
| ss_cold | 10 | 0.007 - j107.155 | 148.5 | 0.291 - j108.100 | 147.2 |
| ss_cold | 100 | 0.000 - j10.715 | 148.5 | 0.236 - j10.842 | 146.8 |
| ss_cold | 600 | 0.000 - j1.786 | 148.5 | 0.215 - j1.813 | 146.3 |
| ss_cold | 1000 | 0.000 - j1.072 | 148.5 | 0.214 - j1.091 | 145.8 |
| ff_hot | 10 | 0.187 - j103.505 | 153.8 | 0.456 - j104.412 | 152.4 |
| ff_hot | 100 | 0.002 - j10.351 | 153.8 | 0.222 - j10.469 | 152.0 |
| ff_hot | 600 | 0.000 - j1.725 | 153.8 | 0.204 - j1.750 | 151.6 |
| ff_hot | 1000 | 0.000 - j1.035 | 153.8 | 0.203 - j1.053 | 151.1 |

The series resistance at the LO lies between 0.20 and 0.26 ohm at every corner, within the 0.3 ohm budget, and the capacitance at the LO is within 2 % of the quasi-static value. The same run on the former device (2,502 um by 5 um, ng = 36, command as above at commit fc3a8ec with the former bank netlist) gave 1.910 - j2.325 ohm (68.5 pF) at 1 GHz and tt, against 0.000 - j1.041 ohm (152.9 pF) quasi-static.

## Limits of this record

The whole-filter benches still simulate C_B quasi-static. signoff hands the benches its own rewrite of the merged core netlist, in which a pMOS definition included inside the core is moved to the top level, after the kit's, and its `.if` blocks are flattened, so ngspice ignores it and the capacitors would see the card's 55 to 60 ohm gate resistance. A capacitor under another subcircuit name fails the pex check's match against the schematic. `python3 -m dawnotch.extracted --nqs FOLDER` writes the merged netlist with the non-quasi-static capacitors for runs outside signoff. The one-bank run against this record was not made.
