# CPU time of one whole-circuit transient

Each tb, filter and iip3 run is one ngspice process on one thread: the whole filter as transistors, with the clock path, both banks and the coupling with its sub-band switches.
The runner reads each process's own user and system time from the operating system when it ends.

## Step, stop time and tolerances against a reference

The gains at the LO and at LO + 60 MHz were fitted at tt from pairs of runs of `make tb LO=1.0e9 RANGE=hi TONES=1.0e9:-30,1.06e9:-30` with the options `--step`, `--stop`, `--trtol` and `--reltol`.
The netlist was the schematic of the design in progress: 350 um switches with the former 40/72 um final inverters, C_B of pMOS capacitors alone, and the sub-band coupling.
The machine ran other simulations at the same time, so the CPU figures compare with each other and not with the first landing's.

| step limit (ps) | stop (ns) | trtol | reltol | S21 at the LO (dB) | S21 at LO + 60 MHz (dB) | CPU of the longer run (s) |
|---|---|---|---|---|---|---|
| 2 | 250 | 7 | 1e-4 | -7.518 | -32.496 | 752 |
| 5 | 250 | 7 | 1e-4 | -7.532 | -32.535 | 582 |
| 5 | 200 | 14 | 1e-4 | -7.540 | -32.519 | 394 |
| 5 | 180 | 14 | 1e-4 | -7.533 | -32.485 | 343 |
| 5 | 200 | 14 | 1e-3 | -7.517 | -32.501 | 245 |

The first row is the reference. The last setting stays within 0.005 dB of it at both tones and takes 0.42 times the CPU of the former setting (second row), so the whole-circuit benches now use it.
A 10 ps step limit took more CPU than 5 ps over the first 10 ns (more steps were rejected at the switch edges), and the KLU solver took 17 % more than the default one.

## Stop time of 150 ns

The design of commit 83edd69 (200 um switches, schematic core) was run at tt with `python3 -m dawnotch.tb --lo 1.0e9 --range hi --tones 1.0e9:-30,1.048125e9:-30` at two stop times, the second tone at the model's deepest point.

| stop (ns) | S21 at the LO (dB) | S21 at LO + 48.125 MHz (dB) | CPU of the longer run (s) |
|---|---|---|---|
| 200 | -6.442 | -27.788 | 256.0 |
| 150 | -6.446 | -27.757 | 182.5 |

The loss moves by 0.004 dB and the gain at the deepest point by 0.031 dB, which no row's margin feels, so the whole-circuit benches stop at 150 ns and take 0.71 times the CPU.

At a 0.6 GHz LO the 50-period fit window is 83 ns long, so a 150 ns run leaves the baseband only 63 ns to settle. The filter bench at tt (`signoff sim signoff/dawnotch.toml filter --corner tt`, extracted core) gave these losses at 0.6 GHz:

| stop (ns) | fit window (LO periods) | il_600 (dB) | run |
|---|---|---|---|
| 200 | 50 | 5.473 | commit 83edd69 |
| 150 | 50 | 5.631 | CI run of commit 3595107 |
| 150 | 25 | 5.498 | after commit 3595107, with the 25-period window |

The 0.6 GHz pair therefore fits its single tone over 25 periods, which resolve the LO harmonics as well, and stays at 150 ns.

## Whole circuit with the extracted core

The same transient with the merged extracted core in place of the schematic core took the same CPU over its first 20 ns (47 s against 49 s), so the extraction adds nothing noticeable once the fingers are merged.
Signoff's own extraction writes every finger as a device (544 MOS fingers in the core); one 150 ns run of the core alone took 9 to 10 CPU minutes with it, against under one minute with the fingers merged.

## Step limit through the package

With the supply fed through the package (commit 00419cb, extracted core of that commit built by `make core-netlist`), one run of `python3 -m dawnotch.tb --lo 1.0e9 --range hi --tones 1.0e9:-30,1.06e9:-30` took 198.7 CPU s at the 5 ps step limit with four other simulations on the 8 cores, over the 3 CPU minutes of a whole-circuit transient. The runs below vary the options of that command at tt, the first row being the reference. The machine carried 5 to 16 simulations of other work at the time, so the CPU column is inflated by the sharing and compares only roughly. The Newton iterations are counted by ngspice (`rusage all`) over the first 40 ns of the same deck run on its own, and they do not depend on the load.

| step limit (ps) | stop (ns) | trtol | reltol | S21 at the LO (dB) | S21 at LO + 60 MHz (dB) | iterations in 40 ns | CPU of the longer run (s) |
|---|---|---|---|---|---|---|---|
| 2 | 150 | 7 | 1e-4 | -5.594 | -24.805 | | 472.6 |
| 5 | 150 | 14 | 1e-4 | -5.589 | -24.768 | | 301.5 |
| 5 | 150 | 14 | 1e-3 | -5.600 | -24.833 | 27,847 | 234.8 |
| 5 | 150 | 14 | 2e-3 | -5.601 | -24.837 | 27,077 | 200.2 |
| 6 | 150 | 14 | 1e-3 | -5.605 | -24.850 | 24,730 | 214.9 |
| 7 | 150 | 14 | 1e-3 | -5.608 | -24.864 | | 210.1 |
| 8 | 150 | 14 | 1e-3 | -5.604 | -24.877 | 19,928 | 173.6 |
| 10 | 150 | 14 | 1e-3 | -5.614 | -24.921 | 17,310 | 186.3 |
| 5 | 130 | 14 | 1e-3 | -5.697 | -24.914 | | 182.7 |

Each ngspice time point costs about the same, and at 5 ps every point lies on the step limit, so the cost follows the iterations. The relative tolerance hardly changes them. The 8 ps limit takes 0.72 times the iterations of 5 ps and stays within 0.010 dB of the reference at the LO and 0.072 dB at LO + 60 MHz, where it reads a little more attenuation than the reference. At 10 ps 199 of 4,309 time points were rejected and the LO + 60 MHz gain moved by 0.116 dB. Stopping at 130 ns leaves the LO's gain 0.1 dB short of its settled value. The whole-circuit benches therefore use 8 ps from the commit after 00419cb on, with the stop times unchanged. Through a pad (`DAWNOTCH_SUPPLY=pad`) the same deck takes 26,527 iterations in 40 ns at 5 ps, so the package adds 5 %.

The iip3 bench at tt (`python3 -m dawnotch.tb --bench iip3` on the header and netlist that `signoff sim signoff/dawnotch.toml iip3 --corner tt` wrote, 200 ns) gave these figures, both under a load of 10 to 15 simulations:

| step limit (ps) | iip3_dbm | gain_lo_db | im3_out_dbm | im3_drift_db | cpu_s |
|---|---|---|---|---|---|
| 5 | 32.10 | -5.600 | -81.79 | 0.87 | 300.4 |
| 8 | 31.94 | -5.604 | -81.49 | 1.19 | 226.0 |

The IM3 product's drift between the two halves of its fit window grows from 0.87 to 1.19 dB at 8 ps, and the stretch row moves by 0.15 dB. In the clean-clone CI run of commit bd62bc1 (8 cores, up to 14 simulations at once), the longest transient of each bench and corner took 201 to 229 CPU s (tb), 193 to 235 CPU s (filter), 202 CPU s (iip3 at tt, 200 ns) and 175 CPU s (power), by the cpu_s figure that each bench prints. Those are over 3 CPU minutes. Whether the rise against the 124 CPU s of the CI run of commit e3ace08 comes from the load or from the design was not separated, and a run on a machine without other work was not made.

## CI total

In the CI run of commit ec75abe in a clean clone (8 cores, with other simulations running beside it), the 36 whole-circuit transients of tb, filter and iip3 took 183 CPU minutes (270 to 336 CPU s each), and the whole run 51 minutes of wall time. The phases, zeros, noise and power benches, the layout build, extraction, DRC, LVS and the planted faults come on top, so the total is near or over the 200 CPU minutes of the budget; it stands in signoff/pending as cpu_budget.

The clean-clone CI run of commit ecfd737 (control logic added) took 267 CPU minutes, 15954 s user and 83 s system by `/usr/bin/time -v` around `.ci/run`, in 41.6 minutes of wall time with nothing else running. It ended SIGNOFF PASS for the core and SIGNOFF OPEN for the filter, so CI passed, but the CPU total is over the 200 minutes of the budget.

The clean-clone CI run of commit e3ace08 (`CI=true HOME=$(mktemp -d) bash -c 'time bash .ci/run'`, 8 cores, with `make model-sweep` running beside it from its start on the signoff run of the filter configuration) took 149.7 CPU minutes, 8918 s user and 65 s system, in 60.0 minutes of wall time. It ended SIGNOFF PASS for the core and SIGNOFF OPEN for the filter, and exited 0. The longest whole-circuit transient of each bench at any corner took 124.4 CPU s (tb), 124.1 CPU s (filter), 146.4 CPU s (iip3, 200 ns) and 69.6 CPU s (power), each within 3 CPU minutes. Signoff's own extraction of the redrawn core (2,944 MOS fingers before merging) takes about 10 minutes on one core each time that a configuration or a fault needs it: the core configuration's pex and LVS took 586 and 600 s, and its via fault 504 s. Those serial steps set much of the wall time, so on a 2-core machine the run needs at least the 75 minutes that its CPU time gives, plus whatever of the extractions finds no other work beside it; that was not measured here.

The clean-clone CI run of commit a1ca925 (`CI=true HOME=$(mktemp -d) bash -c 'time bash .ci/run'`, 8 cores, nothing else running) took 145.8 CPU minutes, 8656 s user and 91 s system, in 61.0 minutes of wall time, and exited 1 on model_gap_1000 at ss_cold (doc/failures/zero-volt-start.md). The clean-clone CI run of commit aa4cc01, run the same way, which adds the fingers bench of the core configuration and starts the whole-filter runs from the operating point, took 141.5 CPU minutes, 8405 s user and 83 s system, in 57.5 minutes of wall time. It ended SIGNOFF PASS for the core and SIGNOFF OPEN for the filter, and exited 0. Its longest transient of each bench and corner took 86 to 99 CPU s (tb), 90 to 104 CPU s (filter), 136 CPU s (iip3 at tt, 200 ns) and 67 CPU s (power), each within 3 CPU minutes, and the fingers bench 36 to 38 CPU s a corner. A 2-core machine was not tried. At 141.5 CPU minutes the run needs at least 71 minutes of wall time there, and the serial extractions (pex, LVS and the faults' own, about 9 minutes each) come on top of that where they find no other work beside them.
