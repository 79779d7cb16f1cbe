.. ------------------------------------------------------------------------------
.. design_review.rst  review findings on the rxamp plan
.. ------------------------------------------------------------------------------

=========================
rxamp design review table
=========================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second time later by reading the plan and the
specification. The first cut was then reviewed on its netlists and benches (V1
to V4, with runs of the small-signal bench at chosen corners, codes and
temperatures), and the revised plan once more by hand and with small numeric
evaluations (V5 to V9). The table below keeps each serious finding with its failing
case, its fix and the run or test that covers it. A finding whose test is not
built yet names the step that builds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A rule of "lowest code that meets the bandwidth target" picks code 0 for
       every part that meets it at all, about 1.8 dB of peaking at 27 C and
       2.6 dB at -20 C.
     - high
     - The highest code that meets the target, bounded by a predicted -20 C
       peaking of 1.0 dB, from a committed table of bandwidth ratio and cold
       peaking per code.
     - ``tests/test_trim.py`` (a part just under target at code 8 gets code 7,
       the table in both orders, parts that no code fixes); bench trimmed
       prints the chosen code at every corner.
   * - R2
     - A shared replica of the output level carries about 12 mV of its own
       mismatch and a code-dependent shift, and R follows any offset at about
       4 % a millivolt, giving 1.3 to 2.1 dB of peaking over ten samples.
     - high
     - Each stage has its own Md, whose source senses that stage's output
       common mode through two rppd, with a second trimmed I_R sunk from the
       sense node so that the resistors carry no net current.
     - Bench trimmed prints each stage's output level against its Md source
       (10 mismatch samples a corner in the peaking row). ``make blocks`` runs
       the core with 10 mV added between Md's source and the output common
       mode (R1 moves from 4.94 to 3.95 and 6.27 kohm at tt).
   * - R3
     - Without neutralization the next stage input is Cgs + (1 + A) Cgd, about
       170 fF, and the chain falls to 0.84 to 0.88 GHz at tt.
     - high
     - Cross-coupled neutralization of each pair, stage currents of 600 uA and
       400 uA, loads budgeted from sized devices, a k of its own per stage.
     - Bench trimmed at every corner; ``make blocks`` prints the input
       capacitance of each stage (100 fF and 75 fF at tt) and each stage's
       gain and bandwidth.
   * - R4
     - At ss, -20 C the tail at gm/ID 18 had 0.118 V against 0.135 V of VDsat,
       and the trim sources were in triode.
     - high
     - AI PMOS near gm/ID 9, tail at gm/ID 20 or more, trim sources in weak
       inversion, every device 50 mV above VDsat.
     - Bench headroom with the project row headroom (50 mV) at every corner;
       the crossings (ss with bcs rppd, fast and hot at low supply) are pending
       with the corner work.
   * - R5
     - The coupling networks recover in series after enable and vcm is starved,
       so the follower settled at 159 to 170 ns.
     - high
     - An RC one-shot holds a settle window in which switches across every
       coupling bias resistor tie the gates to vcm or vcmb, driven by followers
       that source and sink 150 uA.
     - Bench enable at every corner prints settle_ns and each coupled gate's
       common mode 100 ns and 150 ns after pd falls.
   * - R6
     - The output pin sits between follower and sink, so one off device stands
       across 1.32 V and leaks 0.5 to 1.1 uA at ff, 85 C.
     - high
     - A pd switch in series with the follower drains; every gate at a rail,
       mid-nodes of off stacks may float.
     - Bench supply at ff_1v32_85c prints the total and each block's leakage.
   * - R7
     - The noise estimate left out Mr, about 4 nV/rtHz referred to the input.
     - low
     - Stage 1 keeps R low and makes up L with added gate capacitance.
     - Bench noise at tt_1v20_27c prints the contributions by device.
   * - S1
     - When no code qualifies, returning the highest code within the peaking
       bound gives code 15, the least bandwidth. A die at 0.93 GHz at code 8
       with 3 % a step gets about 0.75 GHz where code 5 gives 1.01 GHz.
     - high
     - When no code qualifies the procedure returns the code with the most
       predicted bandwidth within the peaking bound (the lowest such code), or
       the code with the least peaking when none is within it.
     - ``tests/test_trim.py::test_slow_part_gets_the_most_bandwidth_within_the_bound``
       and ``test_no_code_within_peaking_bound_gets_least_peaking``.
   * - S2
     - Drift taken between the end temperatures misses a bandwidth maximum at
       27 C (915, 1050 and 910 MHz give 0.5 % against a real 13.3 %).
     - high
     - Drift is the highest minus the lowest bandwidth over -20, 27 and 85 C,
       divided by the 27 C bandwidth.
     - ``tests/test_measure.py::test_drift_counts_a_peak_at_27c``; bench
       trimmed uses the same function.
   * - V1
     - The trim moved only I_R. Over all sixteen codes the bandwidth spanned
       0.933 to 1.034 of code 8's, while process moved the 27 C bandwidth from
       664 MHz (ss) to 1193 MHz (ff).
     - high
     - The code scales the core's currents and I_R together, from 0.7 to 1.7
       times the first cut's centre current in steps of 1/15. The multiplier's
       own branches, the followers and the level drivers stay untrimmed.
     - Bench trimmed says at every corner and sample whether the code
       qualified; the regenerated trim table and ``tests/test_trim.py``.
   * - V2
     - Every current followed the beta multiplier, which rose 54 % from -20 to
       85 C, so L fell 37 % and the bandwidth rose 22 % at tt.
     - high
     - The core's currents get a law of their own beside I_R's, chosen from
       the sensitivities of bandwidth and m to temperature, core current and
       I_R.
     - ``make analysis`` prints g_mp, g_L, R, C_g, C_L, m and the currents at
       three temperatures and at 0.8 and 1.2 times each current, and the two
       laws that null both sensitivities; bench trimmed's drift at every corner.
   * - V3
     - The source and sink copies of I_R met across 50 kohm of sense
       resistance, which put the stage 1 output 32 to 44 mV above its Md
       source in a mismatch sample and gave 2.7 to 4.3 dB of peaking.
     - high
     - Each side has its own 1:1 copy of I_R and its own Md, whose source is
       that side's output. The offset is nil by construction and neither a
       sense network nor the stage's differential offset reaches R.
     - Bench trimmed prints each side's Mr resistance and the ln R spread of
       each stage in every sample (10 samples at every corner in the peaking
       row).
   * - V4
     - The gain was lowest hot, 19.4 dB at ff_1v32_85c and 18.5 dB at ff,
       1.08 V, 85 C.
     - high
     - ff_1v08_85c is a corner of the locked limits, and the gain is
       budgeted there (V5).
     - Every row at ff_1v08_85c.
   * - V5
     - The gain budget stood 1.9 dB above the measured gain, and neither the
       trim nor a flatter core law moves it.
     - high
     - A larger bleed share, followers with their bulk at their sources in an
       isolbox, larger coupling capacitors and MIM neutralization, so that the
       worst corner keeps margin for the drawn core.
     - Rows gain and function at the four corners; ``make blocks`` prints the
       gain of each link.
   * - V6
     - The typical part's trimmed code reaches 2 mW when every current moves
       with the code.
     - high
     - Followers, level drivers and the multiplier stay off the trim, and the
       typical part is trimmed at a code within the power budget.
     - Bench supply runs the typical part's trimmed code, and
       ``tests/test_supply_code.py`` ties that code to the trim procedure.
   * - V7
     - No 4-bit linear DAC meets range, centre and step together, and a trim
       in the multiplier's resistor would starve the start-up at code 0.
     - high
     - Linear steps of 1/15 from 0.7 to 1.7 times, the centre code with no
       special value, the multiplier untrimmed.
     - The trim table's span; bench startup and bench enable at codes 0, 8
       and 15.
   * - V8
     - At the slow part's trimmed current the AI PMOS VSG leaves about 19 mV
       of margin for pair and tail together at ss, 1.08 V, -20 C.
     - high
     - Headroom is judged at each corner's trimmed code and at code 15 at
       ss_1v08_m20c, with the bleed PMOS and the fast corners in the check.
     - Bench headroom and the project row headroom (50 mV).
   * - V9
     - Nominal peaking measured 1.07 to 1.16 dB against a budget of 0.7 dB,
       and a sense network sized at code 8 gives 3.3 mV of offset at code 15.
     - high
     - Nominal peaking of at most 0.6 dB at every temperature and code, with
       an untrimmed part of the Md current so that R falls with the code as
       g_mp rises; the sense network is gone (V3).
     - Bench trimmed's peaking at every corner and sample; ``make blocks``
       prints the peaking at codes 0 and 15.

2 State of the findings after the corner work
=============================================

Figures from ``signoff sim signoff/rxamp.toml BENCH --corner CORNER`` runs of
the finished corner work, with the drawn gain core extracted; every corner's
part is trimmed to code 5.

* V1: fixed. The trim table spans 0.77 to 1.13 of code 8's bandwidth. No
  corner's code qualifies at tt and ss, because the power bound (V6) holds
  every part at code 5 and the bandwidth row is pending.
* V2: fixed in part. The drift is 3.7 % (tt), 5.8 % (ss), 3.8 % (ff, 1.32 V)
  and 6.2 % (ff, 1.08 V), against 15.8 to 25.9 % in the first cut; the row
  is met.
* V3: fixed. Peaking under 10 mismatch samples is at most 0.50, 0.58, 0.31
  and 0.19 dB at the four corners.
* V4 and V5: fixed. The least gain over temperature is 21.32, 22.22, 21.16
  and 20.45 dB at the four corners, extracted.
* V6: fixed. The typical part draws 1.834 mW at code 5 (bench supply).
* V7: fixed. Bench startup gives 7.56 uA at ss_1v08_m20c at its worst code,
  and bench enable 150 ns at tt and ss at its slowest code (code 0).
* V8: open. Bench headroom gives -0.7 mV (tt) and -1.2 mV (ss) on the tail
  replica and -53.3 and -35.9 mV at the two fast corners on the replica pair;
  the row stands in the pending list with four attempts in the design
  notes, section 9.2.
* V9: fixed. Nominal peaking is at most 0.16 dB at the trimmed code, and the
  cold peaking of the trim table is at most 0.50 dB over all sixteen codes.


3 State after the model
=======================

The model work changed no circuit, so the findings stand as in section 2.
Bench model fits the Verilog-A model at each corner from block runs and meets
the model's agreement row with 1.23, 1.32, 1.84 and 1.68 % of bandwidth error
at the four corners (``signoff sim signoff/rxamp.toml model``). Its resistor
law, judged by the project row model_resistor, is within 7.24, 6.24, 7.95 and
7.94 % of Mr's resistance, and the planted fault fault_md_model (Md of stage 1
at 2 um) gave 48.6 % at tt. A fourth headroom attempt (V8) is recorded in the
design notes, section 9.2, and the row stays open.

After the model, two more repairs were run and neither was kept. For margin
on the enable row (V7), ten bias edits in the deck of bench enable at
ss_1v08_m20c gave no settle time below 150 ns at code 0; the stage gains of
that run put the limit on the step of vcm when the window closes, not on the
Md gate lines (design notes, section 5.12). A fourth bandwidth attempt gave
the output buffer's current to the core's code and reached 571.8 MHz at
ss_1v08_m20c against 554.8 MHz (nominal part, design notes, section 9.1).

4 Review of the gain hold
=========================

After the model work the chain was found to be gain-bandwidth limited, with
the bandwidth spread following a gain spread of 24.5 dB (ss, 1.08 V, -20 C)
to 20.45 dB (ff, 1.08 V, 85 C) that came from the bleed's share of each
branch. The plan then held each stage's inductor current with a loop on its
bleed, and a review worked the cases below through it with an ideal hold in
schematic decks of the whole macro.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A fixed share of the half-tail current leaves 2.05 dB of chain gain
       spread at code 5 and 2.7 dB at each part's own code, and the gain at
       ff, 85 C rises 1.4 dB from 1.08 to 1.32 V.
     - high
     - A current loop on each stage's bleed (sense PMOS on the inductor gates
       against a cascoded tail copy) with a temperature term from I_R. No
       supply term was found that fits the power (design notes, sections
       12.1 and 12.3).
     - Bench trimmed's gain at the four corners and three temperatures; the
       schematic sweeps of the design notes, section 12.
   * - W2
     - The hold raises the nominal peaking at ss, 1.08 V, -20 C to 1.0 to
       1.75 dB, because g_mp rises while R stays set by I_R.
     - high
     - Mr of stage 1 25 % and of stage 2 19 % wider, and the untrimmed part
       of the Md current on the core multiplier's law, so the slow part's
       nominal cold peaking was near 0.5 dB on the schematic and the worst of
       10 samples kept about 0.3 dB from the row (design notes, sections
       9.1, attempt 11, 12.2 and 12.12); finding L2 lowered both.
     - Bench trimmed's peaking under 10 mismatch samples at every corner.
   * - W3
     - With the hold the typical part needs code 8 to 10 for 1.0 GHz, 2.08 to
       2.23 mW, and the loops add their own current.
     - high
     - Partly fixed. A code is allowed when the typical part's table current
       or the part's own current, read at code 8 and scaled by the table, is
       within 1.9 mW, so the slow part gets a higher code than the typical
       part. The target is 975 MHz, the least that covers the losses
       measured in bench trimmed with mismatch. The bias block gave up
       26.7 uA, but the typical part still stops at code 6, 39 uA short of
       code 7 (design notes, section 9.1, attempts 7, 8 and 12).
     - Bench supply at the typical part's code, tied to the trim procedure by
       ``tests/test_supply_code.py``; the own-draw bound by
       ``tests/test_trim.py``; the codes of bench trimmed at each corner.
   * - W4
     - A gain-bandwidth target of 10.5 GHz gives 854 MHz at the top of the
       gain window.
     - medium
     - The target follows the highest gain that the slow part keeps (about
       0.95 GHz times that gain).
     - Bench trimmed's gain and bandwidth at ss_1v08_m20c.
   * - W5
     - With a hold at ss, -20 C and code 15 the real tails keep 17.7 mV
       (stage 1) and 9.2 mV (stage 2) of margin.
     - high
     - Open after six attempts (design notes, section 9.2). A replica whose
       pair drain is lifted by an rppd, with vcm raised, kept 36 to 72 mV on
       the schematic core but is not drawn yet, and at ss and code 15 the
       stage 2 pair and tail are 3 mV short of 50 mV each.
     - Bench headroom and the project row headroom, pending.

In the CI run of this release (extracted core; the typical part at code 6,
the slow part at code 11 and the fast parts at code 5) the least gain over
the corners and temperatures is 20.71 dB, the gain spans 2.93 dB over all
four corners and 1.71 dB at 1.08 and 1.2 V (W1), the worst peaking of 10
samples is 0.68 dB at ss_1v08_m20c (W2), the typical part draws 1.858 mW
(W3), the least bandwidth is 917 MHz at tt_1v20_27c, so the bandwidth row is
met at every corner (W4), and bench headroom gives 3.7 mV at tt_1v20_27c and
-53.4 mV at ff_1v32_85c (W5). W1 stays partly open, because the spread at
1.08 and 1.2 V is over 1.5 dB, W3 because the typical part does not reach the
975 MHz target within 1.9 mW, and W5 with the headroom row.

5 Later findings
================

Findings from runs after the corner work, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A running part powered down for 30 ns gets no settle window, and
       after 2 ns the core multiplier stays off (ss_1v08_m20c).
     - high
     - pd fills the delay and kick nodes (XDSET, stronger XSET).
     - Bench enable's short power-down cases.
   * - L2
     - Slow part's cold peaking reaches 1.52 dB at mean + 3 sd of 100
       trimmed samples.
     - medium
     - vbn diode and its copy as chains of two units.
     - Project row peaking_3sigma (100 samples, ss_1v08_m20c).
   * - L3
     - ff with wcs passives, held at code 8 by the 1.9 mW bound, keeps
       873.7 MHz; ss with bcs passives keeps 19.93 dB (extracted, 1.08 V).
     - low
     - Power bound dropped below the 900 MHz row; 2.2 pF input capacitors.
     - Rows of signoff/rxamp_crossings.toml.
