# CPU time of one whole-circuit transient

Each tb and filter run is one ngspice process on one thread: the whole filter as transistors, 250 ns at a 5 ps step limit, with the clock path, both banks and the coupling. The runner reads each process's own user and system time from the operating system when it ends.

Taken from the signoff run of commit 37565e1 in a clean clone (`.ci/run`), where the four corners ran at once on 8 cores. The figure is the longest of the runs of each bench (cpu_s).

| corner | tb (CPU s) | filter (CPU s) |
|---|---|---|
| tt | 244 | 243 |
| ss_hot | 199 | 192 |
| ss_cold | 216 | 208 |
| ff_hot | 306 | 302 |

The budget is 300 CPU s (5 CPU minutes). It holds at tt, ss_hot and ss_cold and is missed by 2 % at ff_hot.
In the run of the commit before it, two of the sixteen transients stopped at the operating point ('Transient op failed, timestep too small'). The runs now skip the operating point, as in doc/failures/operating-point.md.
