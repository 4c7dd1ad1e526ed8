Design review
=============

The plan was reviewed before design work began, by reviewers who had only the specification and the plan.
A second review of the plan added cases R1 to R4. The first transistor lane was then reviewed with short
block simulations (DR7 to DR13), and the plan's revision after it was reviewed once more (DR14 to DR18).
The landed slice and its revision were reviewed again (DR19 to DR31), and so were the logic's flow, the offset work and the sign-off's cost (DR32 to DR46). The rows for the logic's findings
among them are below, and the others follow with the work that closes them.
Each row gives the failing case, its severity, the fix
and the test or run that covers it. Where that test is open, the row says so and ``signoff/pending`` lists it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The tap DACs drew full-scale current through the summer loads at every code, leaving the main pair
       135 mV of its 490 mV I·R at ss_105c. After the run of seven ones of PRBS7 a trained tap set pulled
       the summer output to about −30 mV and a 1 was sliced as 0.
     - high
     - PMOS bleeders in every tap unit supply the taps' common-mode current, so the loads carry only the
       main pair's current and the taps' differential current.
     - The lane bench at every corner carries PRBS7, which contains the run of seven ones, through the
       summer with trained codes. The summer bench holds the pads at the level of a long run of ones
       with trained codes and prints the summer output there (``ones_run_mv``, 114 to 205 mV over the
       five corners).
   * - DR2
     - With a 0/1 error flag and an 8 mV dither, every window had M_e above 0.5 and the least V_e fell on
       an untrained window, freezing tap 1 at 0.
     - high
     - A sample counts as outside only beyond its dithered threshold away from dLev, the dither is 24 mV,
       and the least V_e is taken only among windows within a margin of the least M_e.
     - Logic bench case ``case_untrained_first_windows`` (``tb/logic/``), run by the ``logic`` bench.
   * - DR3
     - The trim had to cancel the offset of buffer, summer and slicer together, about 40 mV σ, and a
       ±96 mV trim ran out on 2 to 9% of slicers.
     - high
     - A 9-bit trim of about 0.75 mV a step and ±192 mV nominal from a ladder of ideal resistors.
     - Slicer bench rows trim_range and trim_step over 40 seeds of the whole chain at every corner: least
       reach 125.2 mV (ss_0c), largest step 1.55 mV, largest code used 163 after the front end's devices
       were split into instances. Row offset_trimmed is open (R4).
   * - DR4
     - One instance per binary weight gave a 1.8 LSB σ step error at the tap-1 carry, against the 4 mV
       step limit.
     - high
     - Unit current sources, one instance each, enabled by thermometer codes into one switch pair per
       tap, and a bias that holds I·R constant against a replica of the load.
     - Summer bench rows tap1_span, tap1_step and tap2_span to tap5_span over 20 mismatch seeds at every
       corner. ``benches/rx_summer_tb.sp`` measures the steps without mismatch.
   * - DR5
     - A binary code step flips several wires tens of ps apart and glitches tap 1 by up to ±45 mV.
     - medium
     - Thermometer codes, so one LMS step changes one wire.
     - Logic bench case ``case_one_bit_per_update``, run by the ``logic`` bench.
   * - DR6
     - The first budgets counted only the lane and came to about 126 minutes on 2 cores.
     - medium
     - A CPU budget for each bench, one ngspice process a seed, faults aimed at short benches.
     - The CPU time of each bench, taken from the CI logs and listed in the README.
   * - R1
     - While the far end sends, a 25 Ω cal switch across a 50 Ω differential line leaves a third of the
       signal, so the majority vote of offset calibration sees two clusters and can stop more than 10 mV
       off.
     - high
     - Series switches between the pads and the buffer gates. In cal they open and the gates are shorted
       to vcm, while the line stays terminated.
     - ``benches/rx_front_tb.sp`` at tt_25c, transistors: with cal high and ±300 mV at the pads, the
       buffer input difference is 0.5 µV. The slicer bench calibrates with the transmitter at both of its
       levels, and the calibration offsets of the two differ by at most 0.5 mV over 40 seeds.
   * - R2
     - On a dead or far too weak channel every sample lies inside dLev ± Δ, so M_e and V_e are 0, tap 1
       does not saturate and training reports success.
     - high
     - Training also fails when dLev − Δ stays below a register limit (default 25 mV) or when a window
       holds too few d = +1 samples. Silent and heavily attenuated channels join the logic bench.
     - Logic bench cases ``case_silent_channel`` and ``case_attenuated_channel``, run by the ``logic`` bench
       (``rtl/train_seq.sv``, registers dlev_min and min_ones).
   * - R3
     - The delay in words from a dither change to its error bit is not defined, so one word of mismatch
       counts every good sample as outside and fails training on a good channel.
     - high
     - Each dither sign is held for 16 words and the first four words after a change are ignored, for LMS
       and M_e. The deserialiser's latency is stated from its transistor bench.
     - ``rtl/train_seq.sv`` holds each dither sign for dither_words words and blanks settle_words words
       after each change. The logic bench's ``case_good_channel`` trains with them at their defaults.
   * - R4
     - Calibration runs with the taps at 0, and the bleeder mismatch that training adds later (about 5 mV
       σ at a trained tap 1) is never trimmed.
     - medium
     - The bleeders are split into per-unit devices in ``tap_dac``. The slicer bench trims with taps at 0,
       then measures the offset at trained and full tap codes, averaged over both decision polarities.
     - Slicer bench over 40 seeds in the sign-off run of CI at commit e4a25b1: worst residual 5.32 to
       7.60 mV over the corners at each corner's trained codes and at the reach set, at the input at 0 and
       at the decision point (``doc/design_notes.rst``, Offset at the decision point). Row offset_trimmed is
       met.
   * - DR7
     - One unit instance carries one 15 mV draw, so the worst tap-1 step over 20 seeds reaches about 4.9 mV
       against 4 mV.
     - high
     - A tap-1 step of about 2.2 mV, uniform within 10% over the code, with each unit's sink split into two
       instances.
     - Summer bench over 20 seeds at every corner: largest tap-1 step 3.71 mV at ff_0c, least span
       124.9 mV at ss_105c. The step is not uniform within 10% over the code (``doc/design_notes.rst``,
       Tap step uniformity).
   * - DR8
     - A history flip-flop that captures the other phase's latch has 0.8 ps of setup at ss_105c and a
       negative margin at 5 mV or with doubled wires.
     - high
     - No latch output is captured on the other phase. Tap 2 comes from the own latch, each latch is
       captured on its own edge, and the deserialisers take the retimed captures.
     - ``make captures`` at ss_105c and ff_0c with wires at 1 and 2: least setup margin 25.5 ps, least hold
       margin 12.7 ps. The lane bench at every corner carries PRBS7 through the rewired slice.
   * - DR9
     - With a 1-fin level pair the level DAC reaches 71.5 mV at ss_105c, below the 96 mV main cursor.
     - high
     - Level pair and ladder sized for 1.25 times the main cursor at every corner, with the level step
       measured at each corner.
     - The 3-fin level pair reaches 165 mV at ss_105c (``benches/slicer_levels_tb.sp``). The model and lane
       benches measure the level step at their corner (``coast/blocks.py``) and train the logic with it.
   * - DR10
     - The summer's main pair is 1.16 dB compressed at 245 mV of output at ss_105c, near the channel's low-
       frequency level.
     - medium
     - The main pair passes the sum of the pulse cursors within 1 dB at every corner.
     - Summer bench compression run at every corner: −1.11 dB at ss_0c to −2.03 dB at ff_0c, buffer and
       main pair together. Not met, open in ``signoff/pending`` (summer_compression).
   * - DR11
     - The lane figures of the README came from a 1 ps run of the lane deck that no command repeated.
     - medium
     - Every figure in the README and doc/ comes from a run that a make target or a signoff bench repeats,
       and names it.
     - The README's results name the lane and channel benches that made them.
   * - DR12
     - The lane cost 10 CPU seconds a bit and stopped with a time step too small at 2 ps, and a blanket
       shunt moved its eye by about 15 mV.
     - high
     - Static tap units merged with m on each device, a 1 ps largest step, a pulse run on the front end
       alone, smooth clocks and shunts on the floating nodes alone.
     - The lane bench at every corner in CI, and ``tests/test_merge.py``, in which merged and unmerged
       summers agree.
   * - DR13
     - The model's deterministic eye at tt_25c was 30% above the transistors', because the clock-stopped
       pulse sees no kickback, compression or unsettled tap 1.
     - high
     - The model takes those effects from block simulations at the same corner.
     - Row model_agreement of the lane bench at every corner. The model takes the tap weights, the slicer
       steps and offsets and the front end's compression from block simulations at the corner
       (``coast/blocks.py``), with kickback and tap-1 settling from two short clocked decks.
   * - DR14
     - Even a 2.05 mV tap-1 unit of one instance breaks 4 mV at ff_0c over 20 seeds.
     - high
     - Each tap-1 unit's sink is two instances with their own draws.
     - Summer bench over 20 seeds at every corner. Each sink is two stacked instances, and the sinks are
       gated from ``vbn``, whose replica is 32 instances (``doc/design_notes.rst``, Tap mismatch).
   * - DR15
     - Trims trained on a model with seeded offsets would be applied to a lane without mismatch.
     - high
     - The lane's codes are trained on a model given the lane's own systematic offsets.
     - The lane bench at every corner, which trains the logic on a model with the offsets of its own block
       simulations and prints the trims it applies.
   * - DR16
     - Slicer and latch take 61.6 ps at ss_105c with wires doubled, and tap 2 from the own latch loads one
       decision direction.
     - high
     - The latch drives only the other summer's tap-1 pair directly, and every other load through a small
       inverter.
     - Rows tap1_settling and tap1_settling_wires2 of the tap1 bench, with both decision directions and
       the trim at both extreme codes, at every corner and with wires doubled (``doc/wire_loads.rst``).
   * - DR17
     - A deserialiser fed on its own phase meets its divided clock edges.
     - medium
     - Each deserialiser takes its stream's retimed flip-flop on the other phase.
     - ``make captures`` (the deserialisers' first stages are among the captures it times) and the lane
       bench at every corner.
   * - DR18
     - A 20-minute lane buys about 232 bits at the measured cost, and the whole run was estimated at 242
       CPU minutes.
     - medium
     - The lane compares about 280 bits, with smooth clocks and no blanket shunt, and the lanes start
       first.
     - The CPU times of the benches in the README.
   * - DR19
     - Calibration trims with every tap at 0. With every tap at full code the slicer decides where the
       input cancels the taps, the front end is compressed there, and part of the front end's offset
       returns. Bleeders that follow the code add mismatch that calibration never sees.
     - high
     - The slicer bench measures each seed at the decision points of the corner's trained codes and of the
       reach set, with the slicers at that point's common mode, and offset_mv is the worst of every state.
       The full codes lie beyond the transmitter's reach and are no longer judged (DR32). Three trials of a
       front end linear at the full-code decision point failed (``doc/design_notes.rst``, Offset at the
       decision point).
     - Rows offset_trimmed and offset_trimmed_stretch of the ``slicer`` bench at every corner, met at
       5.32 to 7.60 mV (the stretch missed at three corners) in the sign-off run of CI at commit e4a25b1.
   * - DR20
     - The trim DAC's ladder, about 336 kΩ against 50 fF, settles in about 17 ns, and the error slicers'
       dither resumed counting 4 words (5.3 ns) after each change with most of its step still to go.
     - high
     - Ladders of 10 kΩ and 20 kΩ with fifty-fold code buffers, a time constant of about 0.5 ns at the slow
       RC corner; SETTLE_WORDS stays at 4.
     - ``benches/trim_settle_tb.sp``, which the model bench runs at every corner and whose residual it prints
       (``trim_settle_pct``); the model trains with the measured settling of the trim and level DACs. The
       slicer bench's trim_step and trim_range rows at every corner.
   * - DR21
     - A channel whose h1 exceeds its main cursor locks one bit late, and a short window that catches dLev
       on one cluster of ones shows an M_e of 0.44. The freeze judged the least M_e of any window and
       reported the channel as trained with half its bits wrong.
     - high
     - The freeze judges the kept set's own window, and each window counts how many error samples agree
       with the next decision. When the kept window's or the last window's agreement is farther from half
       than AGREE_LIMIT, training fails with cause 7 (late lock).
     - Logic bench cases ``case_closed_eye`` (h0 0.15 V, h1 0.20 V) and ``case_late_lock`` (h0 80 mV, h1
       135 mV), each also at the default windows (``case_closed_eye_default_windows``,
       ``case_late_lock_default_windows``), and the good-channel cases at the new defaults.
   * - DR22
     - The logic took the odd bits and err_o on clk_word's falling edge, 83 ps before deser O changes, so a
       flow that repairs hold could pair each even half with the previous word's odd half.
     - high
     - Every bit and both error bits are taken on the rising edge of clk_word, about 600 ps from either
       deserialiser's change, and the SDC gives those inputs delays from the deserialisers' clock-to-q.
     - The logic bench drives every case with the slice's own timing (the even half and err_e after
       clk_word falls, the odd half and err_o one UI later). With the falling-edge capture,
       ``case_good_channel`` and ``case_prbs_checker`` fail. The flow's rows flow_setup and flow_hold.
   * - DR23
     - The LMS added a word's two samples through two cascaded adds and compares, and the sequencer
       squared, subtracted, compared and froze in one cycle, about 1.7 ns of depth against 1333 ps.
     - high
     - The LMS takes a word's samples as one signed step from −2 to +2, computed a word ahead. The window
       evaluation runs as a sequence of one-word steps (divides, serial squares, V_e, margin, kept set,
       freeze checks) over about 50 words, and the sub-window square is serial too.
     - Rows flow_setup and flow_hold of the ``flow`` bench, at the slow and fast corners with a 5% derate.
   * - DR24
     - At a 24 mV dither a good channel's residual ISI lies inside ±Δ and the taps wander, while the
       benches trained at 16 mV.
     - medium
     - DITHER_DELTA resets to 21 codes (15.75 mV at 0.75 mV a code).
     - Logic bench case ``case_reset_defaults``, which trains with every register at its reset value and
       checks each frozen code against the reference LMS of ``coast/lms.py``.
   * - DR27
     - An off unit whose sink drew from vdd while its bleeders kept feeding the outputs would lift the
       summer's output common mode by about 150 mV at code 0. The bleeder reference was one stack of four
       unit sinks, so its draws scaled every bleeder that is on.
     - high
     - The bleeder halves switch with their unit, and no off unit's current keeps running. The reference is
       48 unit instances, each with its own draw, and the upper bleeder devices stay on vbleed so that no
       node of an off unit floats.
     - The summer bench prints the output common mode's largest change over code 0, trained and full codes
       with mismatch (``cm_shift_mv``), 10.9 to 12.9 mV over the five corners in the CI run of 667b5fd.
   * - DR28
     - A tighter M_e limit would fail a good channel at ff_0c, whose least M_e at a 16 mV dither is about
       0.26.
     - medium
     - The late lock is found by the agreement count, and ME_LIMIT stays at 0.5.
     - The model bench at every corner trains at the new defaults, and ``doc/logic.md`` gives the M_e and
       agreement that a good channel reaches at each corner.
   * - DR32
     - The offset row was judged at every tap's full code, whose decision point lies at 549 to 1079 mV
       open circuit, beyond the transmitter's largest DC level of 528 mV and far beyond the channel's
       decision points (about 197 mV). The bench's trained set (16; 7, 5, 2, 0) lay below the lane's own
       codes at every corner, so it bounded nothing.
     - high
     - The slicer bench judges the calibration state and, for the corner's own trained codes and the
       reach set (29; 13, 9, 5, 7), the input at 0 and the decision point of both polarities, with the
       slicers at each state's common mode. It prints each set's decision point beside the transmitter's
       largest DC level. The full codes' figures stay in ``doc/design_notes.rst`` (Offset at the decision
       point).
     - Rows offset_trimmed and offset_trimmed_stretch of the ``slicer`` bench at every corner
       (5.32 to 7.60 mV in the sign-off run of CI at commit e4a25b1, with the reach set's decision
       points at 256 to 417 mV open circuit).
   * - DR33
     - An offset DAC ahead of the compressing stages would leave 6.8 to 11.5 mV at the full codes'
       decision point, because the buffer and the main pair keep different shares of their gain there.
     - medium
     - None built, because DR32 judges the states that the transmitter can reach.
     - ``doc/design_notes.rst``, Offset at the decision point, which gives the fits' figures.
   * - DR40
     - The trim settling deck read the residual SETTLE_WORDS words after the code change, about 2 ns
       after the first counted error sample is taken.
     - medium
     - ``benches/trim_settle_tb.sp`` reads the residual at the first counted error sample.
     - trim_settle_pct of the ``model`` bench at every corner (0.0008% to 0.19% in the sign-off run of CI at commit e4a25b1).
   * - DR41
     - A device line with m parallel devices carried one device's draw, and only the slicer bench started
       the trim ladder from its calculated nodes.
     - low
     - A line with m devices draws σ/√m. Every deck that holds ``trim_dac`` gets the ladder's nodeset from
       ``coast/trim_ladder.py``, and ``make crossed`` runs on today's cells.
     - ``tests/test_mismatch.py`` and ``tests/test_trim_ladder.py``, and ``doc/crossed_corners.rst``.
   * - DR43
     - A gate on each tap's code would fail good designs when a small tap wanders by two codes, and a
       signed comparison would pass a tap 5 of −9.
     - medium
     - The lane bench prints its trained tap level (code magnitudes times steps) less the reach set's
       (``reach_excess_mv``), taking the reach set from the slicer bench's own constant.
     - Row codes_within_reach of the ``lane`` bench at every corner (−84.4 to −45.2 mV in the sign-off run of CI at commit e4a25b1).
   * - DR34
     - A good channel with a first pre-cursor of 16 mV failed training on the agreement limit (0.608
       against 0.6) although its frozen set opened a 160.8 mV model eye.
     - high
     - AGREE_LIMIT resets to 0.85 (3482). A good channel trains up to a first pre-cursor of about 17 mV,
       and every late lock still fails.
     - Logic bench cases pre-cursor 12 mV and pre-cursor 16 mV, and the late-lock and closed-eye cases at
       short and default windows (row logic_failures).
   * - DR35
     - A window shorter than about 342 words failed a good channel on MIN_ONES, and a CAL_VOTE_WORDS
       written below a running vote let it run 65,536 words.
     - medium
     - MIN_ONES counts samples per 1024 words of the window's own length, and every count ends its step by
       greater-or-equal.
     - Logic bench cases window words written mid-run and vote words written mid-run.
   * - DR36
     - The logic synthesised to 11,558 cells, 1,780 of them flip-flops with asynchronous set and reset and
       a tie cell each, and its flow cost 5,428 CPU seconds.
     - medium
     - Only the reset synchroniser keeps an asynchronous reset, counts and votes are as wide as they need,
       a window's M_e is the sum of its sub-window values, V_e is built up by one shift and add as each
       sub-window ends, and the LMS engine and calibration lost their masks and per-slicer step units:
       8,951 cells, with every trained result as before. The aim of about 4,000 cells is not met; the
       design notes (Logic size) give four attempts.
     - The flow bench's cell count and CPU line (8,951 cells and 1,772 CPU seconds in the sign-off run of
       CI at commit b0fd3ee); ``signoff/pending`` keeps logic_cells open.
   * - DR37
     - The layout fault reran the whole flow (about 5,400 CPU seconds) for a slip that the mapped netlist
       already shows at −777 ps.
     - medium
     - The flow bench stops after the clock tree and its setup repair when that stage's estimate is below
       −200 ps, and prints the estimate as ``setup_slack_ps``.
     - The fault ``flow_odd_input_edge``, stopped at −645.98 ps in the sign-off run of CI at commit b0fd3ee
       after 136 CPU seconds on two threads, against 500.
   * - DR38
     - The lane spent 90% of its time evaluating devices at the 1 ps ceiling over 288 bits, with every node
       saved.
     - medium
     - The lane sends the bits that 256 compared bits need, takes its fallback start from its own log and
       saves only the vectors it reads, and the slicer-level decks stop at regeneration. No larger step was
       adopted (design notes, Lane run time).
     - The lane's CPU line at every corner (740 to 765 CPU seconds in the sign-off run of CI at commit
       b0fd3ee, on a machine about twice as fast as the one whose CI run of 24e2842 gave 1,316 to 1,374).
   * - DR39
     - The tap1 deck simulated the other summer's 123 tap units unmerged in each of its fifteen runs.
     - medium
     - The tap1 bench is a command that merges the static tap units as the lane does and folds identical
       parallel devices of the bias and buffer, exact without mismatch.
     - Rows tap1_settling and tap1_settling_wires2 at every corner, the fault ``latch_set_size`` and the
       tap1 CPU line (22 to 29 CPU seconds in the sign-off run of CI at commit b0fd3ee).
   * - DR42
     - Dropping every datapath reset would leave the trims and the PRBS read-back unknown after reset.
     - high
     - Every register that reaches an output or the read-back is cleared on the clock by the retimed reset;
       only counters, votes, accumulators and the dividers lose their reset.
     - Row logic_reset (no unknown output from release).
   * - DR44
     - The CPU budgets summed to 344 minutes against 340, and the slicer's was below what it measured.
     - medium
     - Budgets a run: lane 1,450, slicer 1,300, model 320, summer 100, tap1 60, logic 120, flow 1,800 and
       its fault 500 CPU seconds. ``.ci/run`` prints each command bench's CPU seconds and their sum
       (``coast/cpu_report.py``).
     - The CPU lines of the sign-off run and the README's CPU table (196.1 CPU minutes with the faults and
       44 minutes on 8 cores in the sign-off run of CI at commit b0fd3ee, every run within its budget).
   * - DR45
     - An early stop after placement would come before the flow's own setup repair after the clock tree.
     - medium
     - The stop is judged after the clock-tree step and its repair, and every routed run logs the shift
       from the estimate to the routed slack.
     - Row flow_setup and the flow bench's log.
   * - DR46
     - No circuit fault moved a row of the model, so nothing showed that a circuit slip reaches the
       statistical eye.
     - medium
     - The fault ``termination_leg_value`` draws each termination leg at 25 Ω instead of 50 Ω, which
       shrinks the pulse response to about two thirds.
     - Row tracking_eye fails under the fault (34.31 mV at ss_0c in the fault run of the sign-off run of
       CI at commit b0fd3ee).
   * - DR47
     - Tap-1 figures and the lane eye were given without the codes and bits they hold at.
     - medium
     - The documents name the tap-1 bench's codes, read from its deck, and the eye's bits.
     - ``tests/test_tap1_bench.py``, ``tests/test_datasheet.py``, ``tests/test_wire_report.py``.
