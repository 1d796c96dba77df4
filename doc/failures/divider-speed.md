# Divider too slow at ss_hot

## Symptom

With a single stored bit per latch (ab made from a by an inverter) the divider stopped dividing by two above about 2.2 GHz at ss_hot, against the 2.9 GHz that the toggle budget asks for.

## Cause

The ring feeds each latch from the other latch's QB, which came three stages after the input (input stage, storage inverter, output inverter). A cross-coupled pair added to line up Q and QB slowed both outputs further, because the early output had to wait for the late one.

## Fix

Both sides are now written at once by clocked inverters from D and DB, so Q and QB are each one stage from the input and switch together. The divider has its own output buffers, so the phasegen load stays off the ring. With the clock buffer in front, the divider divides correctly at 2.9 GHz at ss_hot, and at 3.2 GHz from a clean clock.
