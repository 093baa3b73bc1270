=============================
Lair-rx design review record
=============================

1 Scope
=======

The lane plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it (headroom, range, stability and start-up at the worst corner, the logic's sequences, the run time of the longest bench) and reported faults they could show. A second reading of the plan added three cases (R2-1 to R2-3), which were checked against the first lane as built. The findings and their status are listed in the table below.

2 Findings
==========

The table gives each failing case, its severity, the fix taken (or the reason there is none) and the run or test that covers it. "Lane" means the lane bench of the sign-off configuration at the named corner.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One shared 4 GHz clock samples one DFE half at its own transitions, because each half changes 18 ps after its own CK8 edge.
     - serious
     - The first divider brings out both latch outputs. CK4E follows the falling CK8 edge and clocks the even and error demuxes, CK4O follows the rising edge and clocks the odd demux. The second stages share CK2 from the falling CK4E edge.
     - Lane PRBS rows at every corner. The lane prints the worst setup margin of each first demux stage.
   * - 2
     - A summer fed from CTLE emitter followers saturates its tail at ss_cold and sees about 1.9 V Vce at ff_cold.
     - serious
     - The CTLE drives the summers from its collectors, about 0.5 V below VCC, with no follower. VTERM sits near VCC - 0.9 V for the same reason at the CTLE input.
     - Row hbt_vce at every corner, and the lane at ss_cold.
   * - 3
     - The 100 nF coupling capacitors keep their operating-point charge for the whole run, so a driver that starts at a bit level shifts the pad by 400 mV.
     - serious
     - The bench driver holds its differential mid level through the operating point and starts the pattern after it.
     - The lane prints the mean differential level at the pad (pad_mean_mv), and the mean-level measurement has a known-answer test.
   * - 4
     - A 414-bit run leaves only three whole words after start-up, short of the 254 bits to compare.
     - serious
     - The lane runs 600 bits.
     - Row prbs_bits at every corner.
   * - 5
     - The CTLE search takes the lowest clean DLEV, code 0 for every GHF code, and its windows cost 128,000 word clocks.
     - serious
     - The search takes the highest DLEV with no decided 1 below it, bisects in six steps, ends a step at its first hit and reports a closed eye as edge 0.
     - Not built yet. The logic bench, with a case of known best code and edge, is on the pending list.
   * - 6
     - Trim switches at VTERM cannot be driven by 1.2 V codes, and a replica near ground cannot use the legs' switch.
     - serious
     - Thick-oxide switches with gates swung between 0 and VCC by level shifters in term, and a replica leg with its own switch at VTERM.
     - Rows term_p and term_n, pending until the train bench is built. The term deck scans every code at each corner.
   * - 7
     - At 100 uA one trim step across the replica is 75 uV, far below any comparator offset.
     - serious
     - 4 mA copies in the replica and RREF during trim only, 3 mV a step, and an npn13G2 preamp in the comparator.
     - Rows term_p_mismatch and term_n_mismatch, pending with the train bench.
   * - 8
     - The capture phases trail CK2 by at least 250 ps at ss_hot, which the timing plan did not book.
     - moderate
     - The PH delay and its spread are booked, and the counter clock edge is chosen so the slow and fast corners straddle mid-bit.
     - The lane prints the worst capture setup and hold margins at every corner.
   * - 9
     - An h1 step settled to 90% leaves up to 12 mV of data-dependent error that a model with static DAC steps does not carry.
     - moderate
     - The dfe bench prints the settled fraction, and the model applies the h1 term with it (see R2-3 for the history term).
     - Row model_agreement at every corner.
   * - 10
     - The run-time plan counted one wave of lanes, while the faults run after the main wave and a lane fault reruns four lanes.
     - moderate
     - The fault that moves a lane row is aimed at prbs_tt, and the README records the measured CI time.
     - The CI run time in the README.
   * - R2-1
     - After each DLEV write in the CTLE search, words already in the demux, capture and retime stages were sampled against the previous DLEV, so every step can end as a false hit and the eye is reported near code 0. An RTL harness with no analog latency hides it.
     - serious
     - Each DLEV write must be followed by a blanking count of words that covers DAC settling and the whole analog and RTL latency at the worst corner, and the harness must carry the analog part of that delay.
     - Not built yet. The rule stands in the pending row of the logic.
   * - R2-2
     - No planned run puts the extracted DFE core in the lane, so a 15% layout slow-down (62.7 ps against 62.5 ps) would pass every schematic row.
     - serious
     - The DFE core gets a klayout.db layout, its own configuration of kind analog, and its extracted netlist in the slow-corner dfe, train and lane benches, with a parasitic allowance in the h1 budget.
     - Not built yet. Listed on the pending list with this rule.
   * - R2-3
     - The plan's model put the unsettled h1 feedback on d[k-2]. Each h1 DAC follows the other half's flop, which holds a decision for two UI, so at bit k the DAC moves from d[k-3] to d[k-1].
     - moderate
     - The model applies h1 as f d[k-1] + (1 - f) d[k-3].
     - tests/test_model.py, a partly settled step that tells d[k-3] from d[k-2].
