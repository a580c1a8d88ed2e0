Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases by hand. Every
finding below was checked, and the plan or the design was changed at its cause. No limit was
eased. Each row names the test or run that now covers it. Figures quoted here come from the
runs named beside them, on the schematic.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Step 1 acted on the first edge that saw slot, so SW2 opened 40 ns plus the drive delay
       after it. With a neighbouring pixel 3.75 V away, h had already moved 0.3 to 1.8 V toward
       the neighbour. A bench with a flat video level could not see it.
     - high
     - Slot is high for the clock period before the pixel. SW1 closes at e0, SW2 opens on the
       falling edge 30 ns into the 40 ns pixel and SW1 opens at its end. The tracking budget is
       2.9 ns for the 28 ns left.
     - channel bench, a pixel stream whose neighbours sit at the far end of the range, at all
       five corners (rows ``function_typical``, ``function_corners``, ``held_error_*``)
   * - R2
     - A slot held high restarted the sequence, and blank had no pending flag. With slot tied
       to a 4 us blank a second sample was taken 3.5 us in, and its step 6 fell into the next
       active line.
     - medium
     - Slot acts on its rising edge only. Blank passes two flip-flops and sets a pending flag
       that step 4 takes after step 3. Every output comes from a flip-flop.
     - Icarus test ``tests/rtl/tb_sequencer.sv`` (``make test-rtl``): normal line, slot held,
       slot repeated, slot with blank, blank in step 1, blank without a sample, short blank,
       second blank, slot during steps 2 to 6, reset in step 4
   * - R3
     - At 20 uA of class-AB current the output gm (about 0.6 mS) against the column's admittance
       gave 51 to 56 deg at mid-scale, and the step-4 copy left 1.5 mV on C1 at the range ends.
     - high
     - Class-AB quiescent current near 45 uA, crossover at least 1.1 MHz at the range ends,
       input gm within a factor of 1.5 over the range, step 4 lengthened to 2.5 us.
     - stability bench at twelve levels from 0.5 to 4.25 V (three at first, see R10) and all
       five corners, column and 1 pF loads (rows ``phase_margin_column``,
       ``phase_margin_1pf``); settle and channel benches
   * - R4
     - The held-error shares did not add up. At 75 dB the gain term alone was 1.13 mV at 4.25 V,
       and the sum reached 4.3 mV before SW3 and skew had a share.
     - medium
     - Gain at least 80 dB at the range ends, pedestal at most 12 mV, Cin step at most 8 % of
       C2, and a signed share table that sums to 3.54 mV.
     - ``make residues RESIDUE_CORNER=ss_hot``, the measured ledger of each line of the channel
       bench (see below)
   * - R5
     - The offset sigma left no room for loads, follower body effect and the 30-sample
       estimate. The N follower's gain of about 0.75 scales the P pair's offset up.
     - medium
     - Buffer sigma budget 2.0 mV (3.0 mV at the output). Matched devices of at least 60 and
       120 um2, loads and sources as large. P followers with their bulk on their source.
     - offset bench, 30 fixed seeds at tt (row ``offset_sigma``); ``make offset-shares``, the
       buffer alone with each device group's measured share (``doc/offset_shares.md``)
   * - R6
     - At one CPU minute a line the benches needed about 250 CPU minutes against 240, and the
       power bench with kit cells could exceed a run's 30-minute limit.
     - medium
     - Half a CPU minute a line, droop at two corners with the clock stopped, offset from one
       line, power from one line with the sequencer as kit cells.
     - CPU time of each bench from the CI run, recorded in the README
   * - R7
     - The level shifter's worst case lay in no corner. At ss and -40 C the 5 V pull-down has
       about 0.7 V of drive, while the cross-coupled PMOS is 20 to 30 % stronger at 5.25 V than
       at 4.75 V, and no corner pairs 1.6 V logic with 5.25 V.
     - medium
     - Pull-down to pull-up current ratio of 2 or more at ss, -40 C, 5.25 V and 1.6 V.
     - ``make crossing-ls``: ratio 4.07, and all four phases flip (see below)

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The channel holds 0.5 V and samples 4.25 V. The h-side P follower (5 uA, its well on its
       source, the N pair's gate on its source) slews at about 10 V/us and is still rising when
       SW2 opens. Its remaining rise couples onto the floating hold node, and step 4 copies the
       shift onto C1, so compensation keeps it. A study deck showed +84 mV.
     - high
     - A fourth phase (phi4) boosts both h-side followers for the first clock period of the
       pixel, and the boost ends about 10 ns before SW2 opens. The hold-node drift that remains
       is a share of its own in the residue ledger.
     - channel bench (4.25 V after 0.5 V, all corners); ``make residues``, share "hold-node
       drift from SW2 off to the copy's end"

Review of the landed channel
----------------------------

A reviewer with no part in the design read the landed netlists and benches and worked each case
by hand, and the first was also simulated. Each row was fixed at its cause, and no limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - On a uniform field the held level depended on the previous line. At ss_hot, 4.25 V was
       held at -3.20 mV after 0.5 V and at +1.54 mV after 4.25 V. A follower cut off near a
       rail leaves its drain diode with a decaying current, so the drain fell 0.33 V while h
       floated and coupled -2.1 mV onto h through Cgd. At 4.25 V only SW2's 6 um PMOS
       conducted, and h settled onto C1 with about 4.7 ns against the 2.9 ns budget, which left
       2.3 mV between the two histories. The boost's end cost about 0.3 mV, much the same after
       either level.
     - medium
     - A 1 uA keep-alive in each of the four follower drain diodes, on the h and fb sides, with
       the gm-control mirrors halved. SW2's PMOS at 12 um. Source clamps on the followers were
       tried and dropped (``doc/attempts``).
     - uniform-field bench at all five corners (project rows ``uniform_error``,
       ``uniform_history``); ``make history-probe``; channel bench
   * - R9
     - The fold top sources (xmpta, xmptb, 47.25/9 um) and the fold mirror run 7 uA against
       about 1.5 uA in each pair device. Their current mismatch, referred through the pairs' gm
       of about 20 uS, carried 46 % of the buffer's offset variance. The channel read 4.32 mV
       over 30 samples against 4 mV.
     - high
     - Fold top sources at 105/20 um, the same W/L and current at the models' longest L, so
       their share falls from 1.33 to 0.59 mV. pb's reference branch carries 5 uA so that pb
       still settles from power-up with the larger gates. The mirror stays at 10/15 um, since
       its gate pole would cost about 5 deg. The buffer alone reads 1.94 mV and the channel
       3.52 mV. The input groups in buf_input now carry 68 % of the variance.
     - offset bench, 30 fixed seeds at tt (row ``offset_sigma``); ``make offset-shares``
       before and after (``doc/offset_shares.md``)
   * - R10
     - buf_output, bias_mirror and the phase lines had no estimated wire loads. The stability
       bench ran three levels and printed nothing for a level without a 0 dB crossing. Between
       its levels the column margin was 56.8 deg at ff_hot and 3.85 V (56.2 deg with wire
       loads), below the 58 deg that the drawn core needs to keep 55.
     - medium
     - Labelled wire-load estimates on in1, in2, ip1, ip2, gp, gn, gb and out, on every bias
       line, and on phi1 to phi4 and their complements. Twelve levels that include both
       follower cut-offs. A level without a crossing exits ngspice with an error, which voids
       the run. Miller capacitors from 0.80 to 0.93 pF, and the SW3 ramp capacitors to 83 fF so
       that phi3's wire load keeps the ramp inside 0.5 to 1.0 us.
     - stability bench at all five corners (rows ``phase_margin_column``,
       ``phase_margin_1pf``): worst 59.4 deg (column, ff_hot, 3.85 V) and 69.8 deg (1 pF,
       ff_cold); a broken copy of the deck with a 6.5 V level was voided
   * - R11
     - The asynchronous reset set s2 and cleared s3 in the same instant. SW3's slow edge kept
       it on for about 0.8 us after SW2 had closed, so h, a and out were joined and h moved
       toward out + Vos. The Icarus test expected both edges together.
     - medium
     - Reset opens every switch at once and enters step 5's drain count, so SW2 closes 52
       clock periods after release. The benches release reset at 205 ns and put the first e0
       at 1.33 us.
     - Icarus test (``make test-rtl``): every switch open under reset, SW2 closing at the end
       of the drain count after release, and a watcher on every closing of SW2 that s3 fell at
       least 50 periods before. Reset bench (rows ``reset_overlap``, ``reset_next_line``), a
       200 ns reset 1.4 us into step 4: overlap 1349 ns at ss_hot with the old reset, 0 ns at
       all five corners now, next line within 0.55 mV
   * - R12
     - The droop window opened 2.2 us after step 6, so its figure mixed settling with leakage,
       and only 0.5 V held with the video at 4.25 V was run.
     - low
     - The window opens 10 us after step 6 and lasts 50 us. A second bench holds 4.25 V with
       the video at 0.5 V.
     - droop and droop_high benches at ss_hot and ff_hot (rows ``hold_droop``,
       ``hold_droop_high``)

Review of the changes since R7
------------------------------

The changes for R8 to R12 (reset, drain keep-alive, SW2's 12 um PMOS, the fold resizing and wire
loads, the drawn core, the droop window) were read by one reviewer with no part in them, who ran
short simulations where reading was not enough.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A reset released less than the drain count before a slot loses that line: with a 200 ns
       reset ending 0.6 us before e0, no sample was taken and the channel held the previous
       level for the whole line (Icarus). A reset after the sample and before blank leaves C1
       uncopied, and SW2 closes onto it, so that line holds an uncompensated level.
     - medium
     - The architecture states that the first slot must come at least 62 clock periods after
       release, and that a reset aborts the line in progress. Both cases are in the Icarus test.
       A line lost to a reset is the price of never closing SW2 on a conducting SW3.
     - ``make test-rtl``: "slot in the drain count", "reset after the sample"
   * - V2
     - On the drawn core the uniform-field history row failed at tt (+1.53 mV at 0.5 V) and at
       three more corners, while the pending list named ss_hot alone. At 2.375 V no follower
       cuts off, so the drain keep-alive could not be the cause. It fits about 1.1 fF from h
       to fb, tp and tn, which moves h with the output's step.
     - high
     - The coupling from h to the fb-side nets and the tails was traced to its shapes and cut
       (``doc/layout.md``); the pending row states the figures on the drawn core.
     - uniform bench on the drawn core at all five corners
   * - V3
     - With mismatch, phi3 at ss_hot reached 1 V a mean 849 ns and at worst 945 ns after s3
       fell (30 samples), against 1010 ns to SW2's closing at step 6, about 3.2 sigma.
     - low
     - Drain count from 50 to 60 edges (1.2 us), which still ends step 6 inside the 4 us
       blank. The first e0 of every bench moves to 1.49 us and the power window to 4.7 us.
     - ``make test-rtl`` (SW2 closes at least 60 periods after s3 falls); reset bench
   * - V4
     - The balance row is taken at 2.375 V only. At the range ends the same bench read -2.6 %
       and -4.0 % at tt (inside the 8 % Cin-step budget), and the row's text overstated what a
       1 % mismatch does.
     - low
     - The row's text gives the effect by the architecture's formula (about 0.5 % of the
       pedestal and 0.25 % of the offset for 1 %). The ends stay judged against the Cin-step
       budget through the channel's held-error rows.
     - balance row (``signoff/acc_core.toml``); channel bench
   * - V5
     - The charge-split rerun, the layout note's device table and balance, and the crossed-corner
       results predated the 12 um PMOS and the drawn core.
     - low
     - Charge split rerun with the 12 um PMOS; layout note updated; crossed corners rerun on
       the drawn core.
     - ``python3 tools/charge_split.py --wn 8 --wp 12 --rsource 240``; ``make crossings``

Review of the power bench's window
----------------------------------

The power bench's change (a simulated window and a composed line, reltol 1e-3, no clock
capacitor) and the measured drift budget were read by one reviewer with no part in them, who ran
the window against whole lines with the RTL sequencer at tt, ss_cold and ff_hot. The
composition matched the whole line within 0.06 uW at all three corners, and the hold power was
stationary to 0.1 uW from 4.1 to 19.5 us after e0.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The held-error table did not close. The planned shares (3.54 mV) plus a 2.2 mV drift
       budget make 5.74 mV, and tracking measured -0.82 mV at ss_hot against 0.30 mV.
     - medium
     - The architecture now states that the row's margin rests on measured shares, lists the
       worst measured share of each kind at all five corners, and names the two that exceed their
       budgets. The drift must come down before the core is drawn.
     - ``make residues`` at tt, ss_cold, ss_hot, ff_cold and ff_hot
   * - W2
     - The architecture cited a whole-line check that had not run, and gave sign-off's default
       time-out as a fixed limit.
     - medium
     - The study bench ``power_line`` simulates the whole line at reltol 1e-4, and its figure is
       recorded. The reason given is now CI's wall time.
     - ``signoff sim study/study.toml power_line --corner tt``
   * - W3
     - The bench's 4.25 V pixel is not the worst line. Hold power at 2.375 V is 0.554 mW against
       0.503 mW at 4.25 V, so a mid-range line draws more, although it charges the column less.
     - low
     - The pixel is 3.75 V, the highest line power of nine levels.
     - ``signoff sim study/study.toml power_hold --corner tt --at level=...``
   * - W4
     - The window began 0.5 us before e0, where h still sits at 0.45 V from power-up and the
       power is not that of hold. At tt the composed line read 10.6 uW low.
     - low
     - The window starts at e0, and hold is counted for 15.5 us.
     - power bench, ``power_line`` study bench
   * - W5
     - The new comment on the clock called the sequencer's input its load, but in the RTL view
       the clock feeds an event bridge with no capacitance. The README still quoted figures from
       before the change.
     - low
     - Comments corrected. The README's figures and CPU times come from the CI run after the
       change.
     - README

Review of the drawn core
------------------------

Three reviewers with no part in the design read the drawn core, its extraction and the benches,
each hunting one kind of fault, and ran short decks on the extracted core. The rows below are
those that concern the drawing and the benches. Each was fixed at its cause, and no limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The video line coupled into the held level. The drawn SW1 band faced its vin and a
       contact columns along 119 um of li and 173 um of met1, 15.6 fF in the extraction, and
       after step 6 a is half of the floating hold node. A held 2.375 V moved by +12.60 mV at
       tt and +11.19 mV at ss_hot when the video stepped from 0.5 to 4.25 V (video_feedthrough
       bench on commit d766562). Every bench held the video still from the copy to the reading.
     - high
     - SW1 is two tees: for each polarity a video half and a C1 half of SW1's former size, with
       the NMOS tee held at vdd and the PMOS tee at vss while SW1 is off, so that every half
       keeps a reverse gate drive. The tee columns stand between vin and a, and a vss track
       separates their tracks. Magic extracts no capacitor between vin and a or h.
     - row ``video_feedthrough`` (project, every corner, on the extracted core): +0.0003 mV at
       tt; fault ``acc_core_tee_signal_outside.patch`` (2.75 mV at tt); channel, levels and
       uniform benches with a seeded pixel stream from the end of blank through the reading;
       droop rows (a single tee held at vss leaked 22.7 mV at ff_hot)
   * - R14
     - Matched fingers were drawn in unequal diffusion surroundings: SA/SB of the P pair
       0.42/18.33 um on the h side against 6.39/12.36 um on the fb side, the N pair 0.42/25.08
       against 8.64/16.86, the P sources 0.42/0.42 against 0.42/9.89, the N sinks 0.42/0.42
       against 0.42/5.39. With each finger's measured sa and sb, the channel at tt held
       -10.53, -7.54 and -4.38 mV at 4.25, 0.5 and 2.375 V, against +0.25, -1.19 and -0.26 mV
       without them, and all of it came from the buffer's fingers.
     - high
     - Every finger of a matched group of the buffer input, and every dummy, is a single-gate
       island of one geometry (SA = SB = 0.42 um on both sides). The followers keep their
       mirrored multi-gate islands, whose h and fb sides have the same set of values.
     - every held-error and offset row on the stress-annotated netlist; the table of measured
       SA/SB in the layout note, section "Stress geometry"
   * - R15
     - The extraction dropped SA and SB, so no row could see R14: with none given the model
       turns the stress term off.
     - high
     - ``make stress-netlist`` measures each finger's sa and sb from the GDS
       (``tools/stress_geometry.py``) and writes them into Magic's netlist, which both
       configurations sign off through their ``extracted`` key.
     - fault ``acc_core_p_pair_finger_at_end.patch`` (one fb-side P-pair finger on the end
       dummy's diffusion, 6.39/0.42 um) fails ``function_typical`` with -6.52 mV at tt;
       ``tests/test_stress_geometry.py``
   * - R18
     - The history row compared a level after itself with the level after 4.25 V only. At
       2.375 V the line after 0.5 V moves the other way, and the spread over the three lines
       was 1.33 mV at ff_hot on the extracted core. On the schematic at ff_hot (with a tee in SW1)
       a held 2.375 V read -1.43 mV after 4.25 V, -0.56 mV after 0.5 V and -0.68 mV after
       itself, a spread of 0.87 mV, while pb stood 5.4 mV low and nb 7.8 mV high when SW2
       opened.
     - medium
     - The uniform bench adds the line after 0.5 V, and the row takes the spread of the held
       level over the previous lines. The cause of most of the spread was found to be the
       h-side P follower, which comes out of cut-off after a 4.25 V line and was still 11 mV
       from its final source voltage when SW2 opened, 10 ns after the boost ended. The boost
       now ends at e0 + 10 ns, and the spread at ff_hot fell to 0.28 mV. Holding the h-side
       source and sink gates at fixed voltages took it only from 0.87 to 0.54 mV before that
       change, so the bias-line kick is the smaller share (see "Runs behind this table").
     - row ``uniform_history`` as the spread over after 0.5 V, after itself and after 4.25 V,
       every corner; ``signoff sim study/study.toml history_probe``

Review of SW1's tee and the shorter boost
-----------------------------------------

The change to SW1 (first a single tee held at vss) and the boost's earlier end were read by one
reviewer with no part in them, who ran short decks on the schematic and the extracted core
(decks and runs outside the project). Each finding was checked here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The model's switch block run (``benches/blocks/switch.sp``) still ended the boost at
       e0 + 20 ns, so the model's parameters came from another sequence than the transistors':
       agree_mv read 2.04 mV at ss_hot, 1.93 mV at ff_hot and 1.52 mV at ff_cold against the
       1.5 mV row.
     - high
     - The block run ends the boost at e0 + 10 ns, as the sequencer does.
     - row ``model_agreement``: 0.17 mV at ff_hot and ss_hot (``signoff sim
       signoff/jacaranda.toml levels``), 0.182 mV at worst in the CI run of a66a186
   * - T2
     - The single tee held at vss left the NMOS C1 half at Vgs = 0 through the hold. SW1's
       leakage out of a held 4.25 V was -2343 pA at ff_hot, -489 pA at ss_hot and -37 pA at tt,
       against -8.2, -8.6 and -3.6 pA for the single pair before. hold_droop_high read 22.7 mV
       at ff_hot, and the held 4.25 V at ff_hot moved by -1.47 mV in the channel bench.
     - high
     - Two tees: the NMOS tee is held at vdd and the PMOS tee at vss, so both inner halves keep
       a reverse gate drive, as the single pair had (failure note "Leakage of a tee held at the
       wrong rail").
     - rows ``hold_droop`` and ``hold_droop_high``: 0.466 and 0.330 mV at ff_hot in the CI run
       of a66a186
   * - T3
     - The boost now ends while h is still about 0.21 V short of a 4.25 V sample. The P follower
       is cut off at that level, and its source (its own well) is carried above vdd by h's
       rise once xmpb lets go, then relaxes through xmpsh under the floating h: 15.5 mV after
       SW2 opens at ss_cold against 6.5 mV before. The held 4.25 V in the channel bench went
       from -0.06 to -0.79 mV at ss_cold and from -0.22 to -0.93 mV at ss_hot, while 0.5 V and
       2.375 V improved (-1.91 to -0.03 mV and -1.46 to -0.09 mV at ss_hot).
     - low
     - Not changed. The 4.25 V rows meet 5 mV with 4.19 mV of margin at ss_hot. A weak clamp of
       sph to vdd after the boost, or separate ends for the two boosts, would remove the term.
     - ``held_error_4v25`` at every corner (-0.811 mV at ss_hot in the CI run of a66a186)
   * - T4
     - The tracking time constant at the hold node exceeds the 2.9 ns budget above mid-scale at
       ss_hot on the extracted core: 2.90 ns at 2.75 V, 3.52 ns at 3.25 V, 3.58 ns at 3.75 V and
       3.22 ns at 4.25 V (AC with SW1 and SW2 held on). On the schematic at 3.75 V it is 3.34 ns
       with the tee and 2.86 ns with the single pair. The transient shortfall at the sample is
       still inside its 0.30 mV share (-0.28 mV at 4.25 V after 0.5 V, ss_hot).
     - low
     - Not changed. Widening both halves by about 1.4 times would restore SW1's resistance, at
       the cost of the a-side junction capacitance and a new balance trim. The track row reads
       2.375 V only.
     - channel bench at every corner; the budget stays open in the architecture's budget table
   * - T5
     - No row covered what the tee is for, and neither new layout patch was planted.
     - medium
     - The ``video_feedthrough`` bench and row (every corner), the fault
       ``acc_core_tee_signal_outside.patch`` on it, and the P-pair finger fault on
       ``function_typical``. The first vin patch (0.60 fF) moved the level by under 0.5 mV,
       inside the row, and was replaced by the island slip.
     - rows ``video_feedthrough`` and ``function_typical``, faults check
   * - T6
     - The architecture, the datasheet and an RTL comment still described the old boost and
       said that every output came straight from a flip-flop.
     - low
     - Texts corrected.
     - reading

The reviewer found sound: the tee's charge and the shunt's overlap at SW1's edges (the video
line dips at most 4.5 mV, 3 ns into the next channel's pixel, and recovers by 5 ns, before any
SW2 opens), the coupling in the hold, the balance, phi1's edges under twice the gate load (50 %
at e0 + 1.96 ns), the followers at 0.5 and 2.375 V under the shorter boost, the history row at
four corners, and s4 from two flip-flops in RTL and in kit cells (9 mV at most on s4 with a reset
while both flip-flops are high, ss_cold). It did not run the flow, the power, settle, stability,
offset and reset benches, nor mismatch.

Review of the model, the start-up and the fold
----------------------------------------------

The same three reviewers' rows R16, R17 and R19 to R21 concern the model, the bias start-up, the
fold and two benches. Each was fixed at its cause, and no limit was eased. The figures named
"CI" come from the fresh-clone CI run of f5c1797 (both configurations SIGNOFF PASS, 26 of 26
rows, 5 of 5 faults caught): model_agreement 0.548 mV at ss_hot, model_agreement_offgrid
0.364 mV at ss_hot, first_line 0.804 mV at ff_hot, headroom 0.155 V at ff_hot, offset sigma
3.298 mV at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The model's agreement was met by construction. Its "switch" block run was the whole
       channel without its sequencer, run through step 6 at the nine levels with the levels
       bench's history, and q2 was solved back from its merged level with the inverse of the
       model's step-6 equation. With C1 and C2' scaled by 0.5 to 3, agree_mv stayed within
       0.2677 to 0.2679 mV at tt.
     - high
     - Six block runs, none of which closes SW2 after SW3 has copied, give the parameters at 17
       levels: caps (C1, C2' and Cin), sw2 (SW2's charge and its split, its gate from its own
       level shifter and driver, 200 ohm on the C1 side), buffer (offset and gain at DC into
       the column), sample (steps 1 to 3, the tracking remainder and the settling charge), copy
       (SW3 with phase_drv_slow, its charge and time constant) and output (slew and settling).
       The model computes steps 2 to 6 from them by charge conservation. The first honest cut
       missed at ss_hot (1.974 mV, off-grid 1.781 mV), because the 63 % tracking time held the
       video's edge and SW1's turn-on; the tracking time constant now reproduces the remainder
       the sample run measures at SW2's opening (failure note "Model agreement missed at ss_hot
       with the 63 % tracking time").
     - rows ``model_agreement`` and ``model_agreement_offgrid`` (project: 0.734, 1.672, 3.078
       and 4.016 V), every corner, CI; off-grid 0.364 mV at ss_hot (``signoff sim
       signoff/jacaranda.toml levels_offgrid``); ``tests/test_model.py`` (c_h_f doubled and q2
       halved each push agree_mv past 1.5 mV, unequal C1 and C2' in both orders, the ACC case
       exact)
   * - R17
     - The first line after power-up was held on an unsettled bias. With the supplies and ibias
       rising together from 0 and the first slot at the first e0 the reset rule allows
       (1.47 us), pb stood 138 to 288 mV above its settled value and nb 163 to 756 mV below it,
       and that line held 0.5 V at +12.21 mV at tt and 4.25 V at +9.01 mV at ss_hot (first_line
       bench on the old bias cell, ``study/startup.toml``). The 6 pF of the fold sources' gates
       on pb were pulled down by xmnp's 5 uA alone, and nb waited for pb. The offset bench read
       this line, so its samples shared a mean of -3.54 mV.
     - medium
     - A start-up pull-down on pb in the bias mirror (xmsp, 1/2 um PMOS), turned off by a
       detector (xmsd, a fifth of xmpd, against a 0.5 uA sink) once pb is within a few tens of
       millivolts of its settled value. It peaks at 43 to 96 uA and, in operation, sits 1.10 to
       1.36 V beyond its threshold with under 1e-28 A. At e0, pb and nb are within 2.7 and
       3.4 mV of settled at every corner. The offset bench reads a line 26 clock periods later,
       where pb and nb are within 0.16 mV of settled in every sample, and prints both distances
       (failure note "First line after power-up held on an unsettled bias").
     - row ``first_line`` (project, 0.5 and 4.25 V, every corner, within 5 mV): worst 0.91 mV
       on the first cut; offset bench mean +0.43 mV, sigma 2.72 mV at tt (``signoff sim
       signoff/jacaranda.toml offset``)
   * - R19
     - At ss_cold the fold sources had Vds 0.27 V against Vdsat 0.21 V and the fold mirror
       0.39 V against 0.32 V, and xmnfa carried 0.04 to 1.6 nA: its source gb sat 0.25 to
       0.46 V above gn, so it replicated nothing. The least Vds - Vdsat over the saturated
       devices was 0.057 V (xmpta, ss_cold) on the old cells.
     - low
     - pcas from a 0.94/10 um diode, ncas from a 1/20 um diode, the mirror at 20/15 um, the
       output NMOS at 15/1 um with its class-AB stack at the same ratio (gn 0.11 V higher), and
       Miller capacitors of 1.07 pF. xmnfa is removed, and gb is set by the mirror. Every fold
       source, cascode and mirror device clears its Vdsat by at least 0.205 V at every corner,
       in five recorded attempts (attempts note "Fold bottom headroom"). The worst column-load
       phase margin went from 58.7 to 59.6 deg.
     - row ``headroom`` (project, at least 0.15 V, every corner; the least, 0.155 V at ff_hot,
       is buf_input's N tail at 0.5 V, in the drawn core, unchanged); stability rows
   * - R20
     - From a path with a capital letter, d_cosim could not open the sequencer, and the levels
       bench still exited 0 with figures (held levels near 3.24 V, inl_mv 12.5). ngspice
       lower-cases the image path in the d_cosim model's arguments, quotes and all, warns of a
       port-count mismatch and runs on with the digital outputs at 0.
     - low
     - The bench copies the sequencer's image into its run folder and names it there by its
       bare file name. It fails a run on the co-simulator's open error and on a port-count
       mismatch, read from ngspice's output while it runs, and stops ngspice at once (failure
       note "Levels bench figures from a dead co-simulation"). The benches that signoff runs
       directly keep the absolute image path and are not covered by this.
     - ``tests/test_levels_bench.py``: a short co-simulation deck run from a copy under
       ``Jacaranda-Hold/Copy`` gives the right switch levels, and an image at a capitalised path
       and a model with three inputs in place of four both fail
   * - R21
     - The stability bench drove phi1 to phi4b from DC sources and loaded phase_drv_slow's
       islow with a 2/2 diode in place of its two 1/4 units.
     - low
     - The bench holds the channel in tracking with tie cells, through the channel's kit
       buffers and its own phase_gen, as the track bench does. The phase margins moved by
       under 0.1 deg (ff_hot column 58.62 deg against 58.68 deg in the CI run of a66a186, tt
       62.73 deg against 62.80 deg, ``signoff sim signoff/jacaranda.toml stability``).
     - rows ``phase_margin_column`` and ``phase_margin_1pf``, every corner

The same review also found the following, each now repaired.

- The C1 trim unit (1.0 um, 2.6 fF, 0.11 % of C2 + Cin) set none of the balance, which came
  from the switches' wiring and junctions on a. The trim unit now sits on h at the centre of
  the array, 1.4 um on a side, and takes the excess of a. The balance went from +0.44, +0.50
  and +0.30 % to -0.04, -0.00 and -0.15 % at tt, ss_hot and ff_cold (``signoff run
  signoff/acc_core.toml``, SIGNOFF PASS). The layout script reads the unit's net and side from
  the cell file. The channel bench on the extracted core moved by at most 0.03 mV at tt, ss_hot
  and ff_hot.
- ``tools/crossing_ls.py`` had no test and passed over a value it could not parse. Its judging
  is now a function with tests (a known ratio and delays, a ratio below 2, a phase that does not
  flip, a missing edge, a garbled value, a truncated log), and a value it cannot parse fails.
- The datasheet's "From" column was text typed into its generator. It now comes from the
  ``cells.spice`` of each run of the row's bench, which lists each cell and marks the extracted
  ones, and from the sa and sb on the extracted devices.
- The model's known-answer test used C1 = C2', so a swap of the two passed (covered under R16).
- Three documents cited figures or files that the landed run contradicted. The noise and plots
  note and this review's CPU time now follow the last CI run, and the README names the benches
  that run the model.

Documents against the present channel
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The far-end slew budget and the noise figures did not describe the present channel.
     - low
     - Slew budget withdrawn; noise figures marked as predating SW1's tee and the buffer and
       bias changes.
     - no test; documents only

Runs behind this table
----------------------

History of a held 2.375 V, R18
  ``signoff sim study/study.toml history_probe --corner ff_hot`` on the schematic with SW1 as a
  single tee,
  a priming line at 4.25 V and then 2.375 V after 4.25 V, 0.5 V after it, 2.375 V after 0.5 V and
  2.375 V after itself, the video flat at each line's level. The bias-line figures are pb and nb
  at SW2's opening against their settled values. The fixed-gate variant holds the gates of the
  h-side source and sink at their ff_hot values (``-D buf_input=study/buf_input_diag.sp``), and
  the clamped variant puts a cascode and a clamp on every follower source and sink, with their
  gates at fixed voltages, so that the current devices stay out of deep triode
  (``history_probe_clamp -D buf_input=study/buf_input_clamp.sp``). Both are diagnostic studies
  with fixed sources on gates and are not part of the design.

  ========================================== ========= ========= ========= ======== ========== ==========
  Variant (held error in mV)                 after     after     after     spread   pb after   nb after
                                             4.25 V    0.5 V     itself             4.25 V     0.5 V
  ========================================== ========= ========= ========= ======== ========== ==========
  boost to e0 + 20 ns                        -1.429    -0.557    -0.683    0.872    -5.4 mV    +7.8 mV
  the same, h-side source and sink fixed     -1.238    -0.777    -0.701    0.537    -2.2 mV    +1.2 mV
  boost to e0 + 10 ns (committed)            -0.757    -0.477    -0.620    0.280    -5.3 mV    +8.0 mV
  the same, clamped sources and sinks        -0.706    -0.598    -0.655    0.108    -1.6 mV    +3.4 mV
  ========================================== ========= ========= ========= ======== ========== ==========

  After a 4.25 V line the h-side P follower's source stood 11 mV above the same node after a
  2.375 V line when SW2 opened, and fell back over the next 10 ns, which moved the floating h by
  -0.63 mV through the follower's gate. Ending the boost 10 ns earlier gives the follower 20 ns
  at its normal current. The bias lines still kick by 5 to 8 mV. The clamps would take that to
  1.6 to 3.4 mV and the spread to 0.11 mV, but they cost the P follower about 0.2 V of range and
  need four bias lines of their own, which were not designed, so they are not in the cell.

Residue ledger, R4 and S1
  ``make residues RESIDUE_CORNER=ss_hot``, the channel bench at ss_hot, the corner of the worst
  held error. The ledger splits the held error of each line into measured shares.

  ======================================================= ========= ========= =========
  Share (mV)                                               4.25 V    0.5 V     2.375 V
  ======================================================= ========= ========= =========
  SW2 pedestal before compensation (not a share)           +2.510    -8.354    -3.339
  tracking in the sample                                   -0.821    -0.364    -0.542
  buffer offset copied onto C1                             -0.053    -0.011    -0.027
  unfinished copy while SW3 is on                          +0.009    -0.003    -0.000
  SW3 charge after its slow edge                           -0.009    -0.075    -0.095
  hold-node drift, SW2 off to the copy's end               -2.138    -0.663    +0.142
  hold-node drift, the copy's end to step 6, half          -0.039    -0.000    -0.000
  compensation residue (alpha, C1 against C2', skew)       -0.015    +0.131    +0.027
  buffer offset and gain at the output                     -0.133    -0.015    -0.053
  column line, far end against near end                    +0.002    -0.000    +0.000
  held error at the far end                                -3.197    -1.001    -0.548
  ======================================================= ========= ========= =========

  The compensation itself leaves less than 0.14 mV. The largest share is the hold-node drift at
  4.25 V after a 0.5 V line: the h-side followers are still settling when SW2 opens, and h keeps
  moving through the copy. It is the one share that the plan did not budget, and it depends on
  the previous line.

Residue ledger on the drawn core, R8
  ``make residues`` (channel bench at ss_hot on acc_core's extracted netlist, after the drain
  keep-alive, SW2's 12 um PMOS and the second layout pass). The hold-node drift is split where
  the output has settled to within 2 mV of its value at the copy's end: before that point the
  followers settle and the output's slew moves them, after it only the follower drains move h.

  =================================================================== ========= ========= =========
  Share (mV)                                                          4.25 V    0.5 V     2.375 V  
  =================================================================== ========= ========= =========
  SW2 pedestal before compensation (not a share)                      +8.662    -5.483    +0.390   
  tracking in the sample                                              +0.674    -0.861    -0.929   
  buffer offset copied onto C1                                        -0.055    -0.015    -0.026   
  unfinished copy while SW3 is on                                     +0.008    -0.003    -0.000   
  SW3 charge after its slow edge                                      +0.014    -0.085    -0.100   
  hold-node drift until the output settles (followers, output slew)   +0.174    -0.926    +0.247   
  hold-node drift from then to the copy's end (follower drains)       -0.028    -0.001    -0.000   
  hold-node drift from the copy's end to step 6, half                 -0.002    +0.001    -0.001   
  compensation residue (alpha, C1 against C2', skew)                  -0.337    +0.229    -0.154   
  buffer offset and gain at the output                                -0.123    -0.024    -0.050   
  column line, far end against near end                               +0.001    -0.001    -0.000   
  held error at the far end                                           +0.325    -1.687    -1.015   
  =================================================================== ========= ========= =========

  The drain drift after the output settles is below 0.03 mV at every level, where it was
  -2.14 mV at 4.25 V before the keep-alive. The largest drift share left is the output's slew
  at 0.5 V after a 4.25 V line, -0.93 mV.

Level shifter crossing, R7
  ``make crossing-ls`` at ss, -40 C, vdd 5.25 V and vddl 1.6 V: pull-down 396.4 uA against
  pull-up 97.4 uA, a ratio of 4.07. All four phases flip, with on and off delays of 0.59 to
  0.79 ns, and phi3's slow turn-off takes 526 ns.

Buffer offset shares, R5
  ``make offset-shares``, the buffer alone in unity feedback at 2.375 V and tt, 30 fixed seeds,
  with each device's sensitivity to its own threshold draw. The buffer's own offset sigma is
  2.39 mV against the 2.0 mV budget. The fold top sources (xmpta, xmptb) carry 33 % of the
  variance, the P pair 16 %, the h/fb P followers 13 %, the fold bottom mirror 13 %, the N pair
  12 % and the h/fb N followers 9 %. The method, the full table and its checks are in
  ``doc/offset_shares.md``. These are the figures before R9's resizing, which brought the buffer
  to 1.94 mV.

CPU time, R6
  The CI run recorded in the README then took 24.2 min of wall time on 8 cores and 90.5 CPU
  minutes. The last one (f5c1797, with the model's block runs, first_line, headroom and
  levels_offgrid) took 43.3 min and 254.0 CPU minutes on a machine shared with two other
  simulations for its first 31 minutes.
  The power bench (806 s) is the longest single run, after its window change. A channel line
  took 40 s in that run, with eight simulations sharing the machine, and about 22 s alone, so
  the half-minute aim holds only on an unshared machine.
