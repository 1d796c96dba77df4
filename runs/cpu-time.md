# CPU time of one whole-circuit transient

Each tb and filter run is one ngspice process on one thread: the whole filter as transistors, 250 ns at a 5 ps step limit, with the clock path, both banks and the coupling. The runner reads each process's own user and system time from the operating system when it ends.

Taken from the signoff run of commit ad3ae02 in a clean clone, where the four corners ran at once on 8 cores:

| corner | tb runs (CPU s) | filter runs (CPU s) |
|---|---|---|
| tt | 280 to 282 | up to 284 |
| ss_hot | up to 217 | up to 211 |
| ss_cold | up to 242 | (the low-range run failed to start, see below) |
| ff_hot | up to 341 | up to 338 |

The budget is 300 CPU s (5 CPU minutes). It holds at tt, ss_hot and ss_cold and is missed at ff_hot.
In that run two of the sixteen transients stopped at the operating point ('Transient op failed, timestep too small'). The runs now skip the operating point, as in doc/failures/operating-point.md.
