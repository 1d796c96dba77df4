# Divider held in an illegal state

## Symptom

In the first cut of the latch, each side (a and ab) was written through its own pass gate from D and DB, and a clocked keeper on each side held the state while CK was low. After a supply ramp at ss_hot the ring settled with I and IB both low and Q and QB both high. The clock ran, but the phases stayed low and the switch gates never toggled.

## Cause

A latch written with D = DB stores a = ab. The clocked keeper is symmetric, so it starts from that point and needs most of a clock phase to pull the two sides apart. The other latch copies the equal outputs before they have resolved, and the illegal state travels round the ring for ever. A weak tie-breaker inverter did not help at ss_hot, because the hold phase ended before it took effect.

## Fix

The latch now stores its state in a static pair that is always on, with the a-to-ab inverter about twice as strong as the ab-to-a inverter. A pair written to a = ab falls to a legal state within a gate delay, well inside the hold phase, so the ring has no illegal state that lasts past one clock phase. The phases bench starts the divider from all 16 combinations of a and ab in both latches, the illegal ones included, and counts the runs that miss the phase order (order_errors).
