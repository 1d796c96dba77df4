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
     - ``runs/il-attempt-1.md``, and the one-bank run at ss_hot recorded in ``runs/bank-ss_hot.md`` (deck ``benches/bank_loss.sp``, which no configuration runs any longer: 1.56 dB across a 50 ohm line, 0.49 dB more for each pF at N). The core_loss bench of ``signoff/core.toml`` (``make extract``) makes the same measurement on the extracted core at tt. The harmonic-transfer model now carries both terms, and the filter bench compares it with the transistors (model_gap rows).
   * - R4
     - The MIM limit of the kit (MIM.gR, 174,800 um2) allows about 28 pF per path, which leaves 9.9 dB at the LO.
     - Puts il_600, il_1000 and nf at risk
     - C_B is built from pMOS capacitors alone (case C1), and the MIM of the IP is the coupling's, 111,305 um2 in units within MIM.g.
     - The report of ``python3 -m dawnotch.bands``, which sums the MIM of the coupling and the clock buffer against MIM.gR. The drawn core holds no MIM, and the coupling is not drawn, so no DRC run checks MIM.gR.
   * - R5
     - A plain .noise deck of the clocked filter cannot give a noise figure at 1.0 GHz.
     - Blocks nf
     - The noise bench runs .noise of the core with each path held on and folds the path noise through the harmonic-transfer model of its own block simulations, at LO - 1 and LO + 1 MHz. The figure is an estimate.
     - ``tests/test_noise.py`` and ``tests/test_model.py``: an unclocked passive network gives NF = 1/G_available, in the linear noise network and in the model with its switches held on.
   * - R6
     - The tank was taken as 2 C_B instead of (pi^2/4) C_B, which moves the zero by 13 to 15 MHz.
     - Margin on rejection and function
     - C_p = (pi^2/4) C_B in the sizing and the zero calculator.
     - ``tests/test_zeros.py``. The model carries no tank: its single-bank known-answer test against the textbook 4-path result, whose baseband term is the tank with C_p = (pi^2/4) C_B, stands in for the node admittance check.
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
     - C_B is pMOS capacitors (gate on the storage node, channel on VDD), about 154 pF a path, and since the sub-band coupling C_B holds no MIM at all. The nMOS capacitor of the suggested fix leaks ten times more through the gate, and that current would lift N1 by tens of millivolts at ff_hot. The MIM limit is met, but the loss rows depend on what else loads N1 and N2 (R15 to R17).
     - ``runs/il-attempt-1.md`` and the filter bench at every corner (il_600 and il_1000, see R15).
   * - C2
     - The zero leaves the 40 to 80 MHz window over much of each range, and no row saw it.
     - Degrades the stated function
     - Sub-bands: BAND0 to BAND3 switch binary sections of Cc1 and Cc2 on the port side, 16 codes a range, designed by ``python3 -m dawnotch.bands``. The high range holds the window at every corner. In the low range the MIM corners alone spread the zero by a factor of about 2.2 at a 0.4 GHz LO, wider than the window, so no code can hold it there without trimming.
     - The zeros bench at every corner and every sub-band edge (rows zero_window_low and zero_window_high, listed in signoff/pending with their figures).
   * - C3
     - The loss and bandwidth rows can pass while the upper half of the channel at the LO is lost.
     - Degrades the stated function
     - Still open. Searches that held the channel rule never put the upper 3-dB edge above LO + 4.5 MHz, even at 25 MHz of bandwidth, because every capacitance at N1 and N2 pulls the even mode below the LO and only an Lp small enough to lose the upper zero lifts it. The design keeps the zero and the locked rows.
     - ``runs/rejection-attempt-3.md``. The channel rows come with the model bench (listed in signoff/pending).
   * - R10
     - The power row cannot buy the switch width that the slow corners need at 0.052 mW per um of drive.
     - Blocks rejection at every corner
     - Third rejection attempt. C_B, Lp and the coupling were searched again at each corner's switch resistance and gap for widths of 300 to 450 um, and a 350 um point with a redesigned drive chain was built. Its transistors lost 1.4 to 2.0 dB more than the ideal-switch solve and missed the loss rows, so the design keeps 200 um, and rejection stays pending with its figure.
     - ``runs/rejection-attempt-3.md`` (the width trade), the filter bench at every corner and the power bench.
   * - R11
     - 36 whole-circuit transients took 182 CPU minutes, against 200 CPU minutes for all of CI.
     - Blocks CI on a 2-core machine
     - Each whole-circuit transient is held to 3 CPU minutes by its stop time and truncation error factor, checked against a 2 ps reference run.
     - ``runs/cpu-time.md``.
   * - R12
     - Extraction is capacitance only, so wiring resistance in series with a switch is not simulated.
     - Blocks the source of il, rejection and iip3
     - The models configuration gives the drawn core its layout key, so the whole-filter benches simulate it extracted. The layout script prints the wiring resistance of each switch path from sheet resistance and squares.
     - ``signoff/dawnotch.toml`` (core with its layout and extracted netlist) and the report of ``make layout``.
   * - R13
     - The zeros bench and the model took C_B and the coupling from nominal values, so the corners were invisible to the zero window.
     - Margin on the zero window and bandwidth rows
     - The zeros bench takes C_B (small-signal at a storage node, pMOS included) and the coupling of every RANGE and BAND setting from short simulations at each corner.
     - The zeros bench at every corner and every sub-band edge. The model bench and the filter bench take C_B, its hold conductance, the node loads and the coupling at the LO from their own block simulations at each corner.
   * - R14
     - A quarter-value slip in one MIM line would move C_B by 16 % at most.
     - Fault coverage
     - The C_B fault writes the whole of C_B at a quarter. C_B is now pMOS capacitors alone, so the fault draws and writes them a quarter as long.
     - ``tests/faults/cb_quarter.patch``, caught by bw_1000 of the model bench (52 MHz at tt in ``signoff sim``).
   * - R15
     - Switches of sections that a range never uses load N1 and N2 (0.73 pF at N1 and 0.66 pF at N2 in the high range at code 10, tt), about 0.8 dB of il_1000.
     - Blocks il_1000
     - Each section switch is sized where its on-state series loss equals its off-state node loss, and the switches of a node are narrowed together to 0.25 pF of off load. The Cc range section is two halves with its switch between them, so no junction sits on a bank node.
     - The coupling_load bench at every corner and both ranges (rows coupling_c_n1 and coupling_c_n2, missed at 0.42 to 0.47 pF with the 0.15 pF wire estimate, listed), ``runs/coupling-load.md``, and the filter bench (il_1000 5.70 dB at tt and 6.29 dB at ff_hot).
   * - R16
     - Section bias resistors and select pull-downs put 0.76 mS at N1 and 0.69 mS at N2.
     - Blocks il_1000
     - Section nodes go through about 190 kOhm to the select that is high while the section is off, and the select pull-downs are at least a fifth of the switch that they hold. An off node sits within 43 mV of the supply at ff_hot.
     - The coupling_load bench (rows coupling_g_n1 and coupling_g_n2, 0.05 to 0.07 mS) and ``runs/coupling-load.md``. The resistors need microseconds to move a node, so ``python3 -m dawnotch.band_change`` runs the blocker bench from the state at ready after a change of BAND or RANGE (``runs/band-change.md``). The Cc range section missed there and is now tied to RANGE while READY is low.
   * - R17
     - The 5 um channels of the pMOS capacitors put about 3 ohm in series with C_B, which every quasi-static bench missed.
     - Rejection and nf
     - C_B is 12,297.6 um by 1 um in 288 fingers, 0.19 to 0.24 ohm at the LO. The block simulations measure it on a non-quasi-static copy of one C_B whose model has the card's gate resistance removed and the drawn poly resistance added, and the model carries it in series with C_B, noise included. The whole-filter benches still simulate C_B quasi-static, because signoff's rewrite of the core netlist drops the shadowing model (listed with a reason that starts with tool).
     - ``runs/cb-impedance.md`` (every corner, both models), ``tests/test_blocks.py`` and ``tests/test_model.py`` (series resistance read back and felt in the stopband).
   * - R18
     - The storage bands are fed through metal 3, 0.1 to 2.8 ohm to the units, and the report named a band that carries no current.
     - Rejection and path matching
     - Every unit has its own via stack to TopMetal2, and the layout script reports every switch path and every storage-to-unit path on the layer that carries the current. The units still lie in rows of about 870 um, so the storage paths are 0.20 to 1.79 ohm against 0.1 ohm (listed as wiring_budget).
     - The report of ``make layout``.
   * - R19
     - C_B returns through VDD, and every bench fed the IP from an ideal supply.
     - Every stopband figure
     - About 200 pF of drawn decoupling sits at the ends of the bank rows, each part in series with a drawn rsil snubber, and top-metal straps carry VDD and VSS to it from the pins at the core's middle. The stated package (four supply and four ground bond wires of 1 nH and 0.1 ohm) rings near 500 MHz with it, and the snubbers, straps and wiring give each row end sqrt(L/C). The whole-filter benches feed the IP through that package. The straps give 0.70 ohm to each row end against a goal of 0.3 ohm (listed as decoupling_rails), and the benches see the rsil alone, because the extraction is capacitance only.
     - ``runs/supply.md`` (filter and model benches through the package and through a pad at every corner, the supply ring with the straps), ``python3 -m dawnotch.supply_ring``, ``tb.supply_lines`` with its tests, and the report of ``make layout``.
   * - R20
     - The third attempt used planning figures, and the drive chain toward its floor was never built.
     - Rejection
     - A new predriver holds the rising edge on an RC that follows the switch threshold (gap at the threshold 10.1 ps at ss_cold, 20.3 ps at ff_hot and 5.3 ps or more under mismatch in the CI run of commit aa4cc01, -1.3 ps at the ss_bcs crossing). The fourth attempt searched the harmonic-transfer model on the measured parameters of each corner. Its prediction of 22 dB at 300 um gave every corner the tt coupling. The fifth attempt moves each corner's coupling as measured (the MIM corner), finds the ss_hot loss in the switch, and shows that a switch wide enough to win it back breaks il_1000 at ff_hot through its drains and the power row through its chain (15.41 mW on the schematic at 300 um). Rejection stays listed as out of reach in this network, on searches rather than a proof.
     - ``runs/drive-chain.md``, ``runs/rejection-attempt-4.md``, ``runs/rejection-attempt-5.md``, the phases and filter benches at every corner, tests/test_search.py.
   * - R21
     - The response had no notch in the window at ff_hot, where the deepest point sat on the 40 MHz edge.
     - Function
     - The fourth attempt reports where the deepest point lies at each corner. It lies inside the window at tt, ss_hot and ss_cold (+51 to +62 MHz) and still on the edge at ff_hot.
     - ``runs/rejection-attempt-4.md`` and the model bench's deepest_offset_mhz at every corner.
   * - R22
     - The model at 40 harmonics read 0.24 dB low for a bank with 2 ps gaps and no node capacitance, and nothing independent checked the exact switched solve.
     - Model accuracy
     - Every model and filter bench figure is solved again at twice the harmonics and must move by 0.05 dB or less in the passband and 0.2 dB or less in the stopband, or the bench fails. LOs below 1 GHz take harmonics up to 40 GHz, since 40 harmonics failed the guard at 0.6 GHz and ff_hot.
     - ``tests/test_model.py``: the closed-form periodic solve of one bank (each capacitor an RC while its switch conducts, gaps of 0, 2 and 25 ps) against ``network.s21_switched`` within 0.002 dB, and the guard failing the 2 ps bank at 40 harmonics.
   * - R23
     - Records disagreed with the runs, and some commands did not do what they said.
     - Trust in the records
     - Each pending row names the run of its figure. The drive power comes from the power bench's split by supply. ``make sizing`` writes under build/, ``make extract`` runs the core's DRC and LVS, ``layout/picture.py`` draws the layout picture, .ci/run checks every tool that it uses, and the README says which core ``make tb`` simulates and which zero ``make zeros`` holds.
     - ``signoff/pending``, ``runs/drive-chain.md``, ``runs/cpu-time.md``. The step limit and tolerances of the whole-circuit decks were checked again on this design through the package (``runs/cpu-time.md``, Step limit through the package): 8 ps stays within 0.010 dB of a 2 ps run at the LO, and a relative tolerance of 1e-4 moves the figures by 0.011 dB at the LO.
   * - R24
     - The README gave one CI run's tb gain drops (-0.86 dB at ss_cold) as the filter's, but they come from a zero-volt start.
     - Trust in the records
     - Stated as taken before the operating state.
     - The README's results paragraph.
   * - R25
     - The finger merge wrote ng-finger devices, which the kit's cards give one finger's fringe, so power figures read about 14 % low.
     - Power records
     - One instance with m per group.
     - The fingers bench, rows merge_gate_c and merge_node_c.
