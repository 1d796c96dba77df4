Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the specification and the plan.
They worked concrete cases through it and reported only faults that they could show.
A second reading of the plan added cases C1 to C3.
The table keeps each failing case, its severity, the fix, and the test or run of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A tone exactly at the LO cannot be told from the fitted LO fundamental. A least-squares fit splits the phasor and reads a 1 V tone as 0.5 V. The IM3 product of the two-tone run also lands on the LO.
     - Blocks every loss and gain row
     - LO harmonics within LO/50 of a tone are left out of the fit, and such a frequency list is refused. A tone or product at the LO is half the difference of a pair of runs with inverted stimulus. The wanted tone starts as a cosine of phase 0 at the first clock edge.
     - ``tests/test_tonefit.py``: the pair case (tone at the LO plus LO-rate feedthrough at -20 dBc, recovered within 0.05 dB) and the refused list with k = 1 and a tone at the LO.
   * - R2
     - The passband cannot be centred on the LO, because everything at N1 and N2 loads the tanks capacitively.
     - Blocks il_600, il_1000
     - The design minimises the loss at the LO itself, with the Cc1 loading, Cc and the node capacitance in the sizing.
     - The sizing record ``runs/il-attempt-1.md`` and the filter bench at every corner.
   * - R3
     - The harmonic loss of the 4-path bank was underestimated, and the switch resistance adds a charge-sharing loss with the node capacitance.
     - Blocks il_600, il_1000
     - The sizing solves the ideal-switch network exactly, with the node capacitance and the switch resistance.
     - ``runs/il-attempt-1.md``, and the one-bank block simulation at ss_hot in ``runs/bank-ss_hot.md`` (bank_loss bench: 1.56 dB across a 50 ohm line, 0.49 dB more for each pF at N).
   * - R4
     - The MIM limit of the kit (MIM.gR, 174,800 um2) allows about 28 pF per path, which leaves 9.9 dB at the LO.
     - Puts il_600, il_1000 and nf at risk
     - C_B is built from two 75 um MIM units (MIM.g) and pMOS capacitors (case C1). The IP holds 148,200 um2 of MIM.
     - The sizing record. DRC of the drawn core comes with the layout.
   * - R5
     - A plain .noise deck of the clocked filter cannot give a noise figure at 1.0 GHz.
     - Blocks nf
     - The noise bench runs .noise of the core with each path held on and folds the path noise over four paths through the equivalent network. The figure is an estimate.
     - ``tests/test_noise.py``: an unclocked passive network gives NF = 1/G_available.
   * - R6
     - The tank was taken as 2 C_B instead of (pi^2/4) C_B, which moves the zero by 13 to 15 MHz.
     - Margin on rejection and function
     - C_p = (pi^2/4) C_B in the sizing and the zero calculator.
     - ``tests/test_zeros.py``. The model's node admittance check comes with the harmonic-transfer model.
   * - R7
     - A 5 ps gap at half supply still lets adjacent switches conduct together at ff_hot.
     - Margin on il and model_gap
     - The gap is budgeted at 0 ps or more where each gate crosses the corner's own threshold with N1 at 0 V, and 5 to 12 ps at half supply.
     - The phases bench prints both gaps and the duty at every corner.
   * - R8
     - With one Lp and one capacitor set a range, the zero offset grows as the square of the LO.
     - Degrades the function at the range ends
     - Stated in the plan. Case C2 now holds it as a row.
     - The rows zero_window_low and zero_window_high of the zeros bench (open, listed).
   * - R9
     - ready rose on a timer while the filter was off.
     - Minor
     - ready = en_q and a 16-cycle count that restarts on any change.
     - Comes with the control logic.
   * - C1
     - The planned C_B cannot meet 6.5 dB at the LO within the MIM limit.
     - Blocks il_600, il_1000, nf
     - Fixed. Each path adds pMOS capacitors (gate on the storage node, channel on VDD) in parallel with its MIM units, for 153.7 pF. The nMOS capacitor of the suggested fix leaks ten times more through the gate, and that current would lift N1 by tens of millivolts at ff_hot.
     - ``runs/il-attempt-1.md`` and the filter bench, whose loss at the LO is 3.8 to 5.4 dB over the corners.
   * - C2
     - The zero leaves the 40 to 80 MHz window over much of each range, and no row saw it.
     - Degrades the stated function
     - Still open. The zeros bench finds the upper zero at +7.5 MHz (0.4 GHz) to +126.5 MHz (0.8 GHz) in the low range and +32.6 to +118.0 MHz in the high range. Sub-bands with their own coupling sections, chosen by a band code beside RANGE, are the planned fix.
     - Rows zero_window_low and zero_window_high (listed in signoff/pending).
   * - C3
     - The loss and bandwidth rows can pass while the upper half of the channel at the LO is lost.
     - Degrades the stated function
     - Still open. The sizing puts the upper 3-dB edge 2 MHz above the LO in both ranges, so LO + 5 MHz lies outside the 3-dB band. The model bench must hold LO - 5 MHz to LO + 5 MHz inside the 3-dB band with at most 6.5 dB of loss.
     - Comes with the model bench (listed in signoff/pending).
