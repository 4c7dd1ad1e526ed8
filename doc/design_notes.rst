Design notes
============

Each note records a design failure met while building COAST, with its cause and the fix. Figures come
from transistor runs at tt_25c unless a note says otherwise.

Supply node lost on wide instance lines
---------------------------------------
The first lane run drew no current from its supply, and every node of the slice sat near 0 V. ngspice
reads a node token past about the 97th node of an instance line as a parameter when a parameter of the
same name exists, and the corners define a parameter ``vdd``. The summer (131 ports) and the slice (197
ports) listed ``vdd`` last, so both lost their supply. The supplies now come first in the port lists of
``rx_summer`` and ``rx_slice``. A 140-port test subcircuit with ``vdd`` first was read correctly.

Flow run time
-------------
The flow bench cost about three times the plan's 1800 CPU seconds a run before the logic lost its
asynchronous resets. In a run of the flow script on six
threads with the RTL and settings of commit 66416d1, which ``make flow-trial CORES=6
SETTINGS='"DETAILED_ROUTE_ARGS=-droute_end_iter 64 -drc_report_iter_step 5 -verbose 1"'`` repeats on a later
commit, the steps took, from each step's own timing line in the flow's logs:

==========================  ===========  ============================================================
Step                        CPU seconds  Main cost
==========================  ===========  ============================================================
synthesis                   57           Yosys with read_slang and abc
floorplan                   62           timing repair with wire loads, 28 s
placement                   195          global placement, 116 s
clock tree                  69
global routing              716          pin access, 584 s
detailed routing            5061         pin access again 568 s, iterations 0 and 1 about 1820 s each,
                                         iteration 2 637 s
finish and reports          121          OpenRCX and the reports at two corners, 96 s
==========================  ===========  ============================================================

Every OpenROAD step first reads the Liberty files of both corners, about 7 CPU seconds, and the steps
before routing already take 380 CPU seconds. The three rip-up passes of the detailed router over the
whole die cost about 4300 CPU seconds on rx_logic's 11558 cells, 1780 of them flip-flops with
asynchronous set and reset (DFFASRHQNx1, 42% of the cell area).

These were tried on two threads, each a run of the flow script with the make variables given. The first
two ran with the detailed router's stock arguments, as above, and ``make flow-trial CORES=2`` with those
variables and that ``DETAILED_ROUTE_ARGS`` repeats them. The third is ``make flow-trial CORES=2`` as the
flow now stands, except that its run gave the router no ``-droute_end_iter 64``:

- Two threads instead of six. Pin access took 565 CPU seconds and iteration 0 took 1791, against 584 and
  1813 on six threads, so the threads buy wall time only.
- A sparser floorplan, ``CORE_UTILIZATION=30 PLACE_DENSITY=0.45`` instead of 45% and 0.60. Pin access fell
  to 418 CPU seconds, but iteration 0 rose to 1933 CPU seconds with 2370 violations, because the wires are
  longer. The run was stopped after iteration 0, as it could no longer come out cheaper.
- Pin access once, with ``DETAILED_ROUTE_ARGS`` holding ``-no_pin_access`` beside the flow's own arguments,
  so the detailed router takes the access points that global routing stored. The run took 5787 CPU
  seconds on two threads, 4532 of them in detailed routing, with the same routing after iteration 0
  (2750 violations), 0 violations at the end and the same slacks, 49.07 ps of setup at the slow corner and
  24.91 ps of hold at the fast one. ``flow/config.mk`` keeps this setting.

The budget would need a logic about a tenth the size, since the steps before routing alone take two thirds
of it. ``signoff/pending`` keeps flow_run_time open with these figures.

The flow bench stops before routing when the design cannot close. ``flow/cts_slack.tcl`` runs at the end
of the clock-tree step (``4_1_cts``), after the flow's own setup and hold repair and its last detailed
placement, and writes the worst setup slack of each corner with placement parasitics to
``4_cts_corners.rpt``. When the slow corner's figure is below -200 ps, the bench prints it as
``setup_slack_ps``, names it in its log as the estimate from the clock-tree stage, and prints neither
``hold_slack_ps`` nor ``violations``, so flow_hold and flow_violations fail for a missing figure. Every run
that is routed logs the estimate, the routed slack at the slow corner and the shift between them. The bench
also prints the cell count of the flow's ``synth_stat.txt``.

Both runs below had the RTL of commit d5d402f (the same as e4a25b1), one thread and the settings of
``flow/config.mk``, and time the gate-level netlist in OpenROAD with placement parasitics. The layout
fault ran as the flow bench, ``COAST_FLOW_CORES=1 build/venv/bin/python -m coast.flow_bench`` on a copy
of the tree with ``tests/faults/flow_odd_input_edge.patch`` applied. The good design ran as
``flow/run.sh DIR 1 synth floorplan place cts``, which stops after the clock tree without the bench's
decision. CPU seconds of each step, from the step's own timing line:

=====================  ============  ===========
Step                   Layout fault  Good design
=====================  ============  ===========
synthesis              57            46
floorplan              47            49
placement              103           116
clock tree and repair  48            50
steps in all           254           260
=====================  ============  ===========

The fault's bench process took 277 CPU seconds in all (279 s wall), inside its 500 CPU seconds, and
printed ``setup_slack_ps = -624.90`` from the clock-tree stage. Its estimate at the fast corner was
-659.86 ps, which is the worst figure in the repair's own log. Writing ``4_cts_corners.rpt`` takes about
5 s. Both designs had 11558 cells after synthesis. Setup slack at the slow corner:

============  ============  ===================  =========
Design        Estimate      Routed, CI e4a25b1   Shift
============  ============  ===================  =========
good          +6.41 ps      +49.07 ps            +42.66 ps
layout fault  -624.90 ps    -651.27 ps           -26.37 ps
============  ============  ===================  =========

The routed slacks come from the full flow of the CI sign-off run of e4a25b1, because a routed run of
today's RTL costs about 5000 CPU seconds and was not repeated here. Each shift therefore pairs two runs of
the same RTL and settings, and the first routed run of the bench will log its own. Both shifts are far
smaller than the 200 ps between the threshold and either design.

On the RTL of commit 24e2842 (10642 cells) the flow bench of that commit's CI sign-off run logged an
estimate of +2.21 ps and a routed slack of +56.65 ps at the slow corner, a shift of +54.44 ps, and took
4604 CPU seconds on eight threads (global routing 697, detailed routing 3195). The layout fault stopped at
-613.41 ps after 587 CPU seconds, over its budget of 500, because on eight threads its two global
placement steps (``3_1_place_gp_skip_io`` and ``3_3_place_gp``) took 94 and 271 CPU seconds, against 15
and 57 in the fault's run on one thread above.

On the RTL of 8951 cells (Logic size) the steps took 1644 CPU seconds in a run of ``flow/run.sh DIR 3``
(global routing 228, detailed routing 1244). Two runs of ``flow/run.sh DIR 2`` with another floorplan,
which ``make flow-trial CORES=2 SETTINGS='...'`` repeats with the same variables, changed little:

================================================  ===========  ====================
Settings                                          CPU seconds  Routed setup, slow
================================================  ===========  ====================
CORE_UTILIZATION 45, PLACE_DENSITY 0.60 (kept)    1644         +19.25 ps
CORE_UTILIZATION 35, PLACE_DENSITY 0.50           1660         +13.18 ps
CORE_UTILIZATION 55, PLACE_DENSITY 0.70           1586         +13.47 ps
================================================  ===========  ====================

The bench now runs the flow on two threads at most, because every added thread adds CPU time. The layout
fault's global placement on eight threads cost about five times its CPU on one (above), and on this RTL
the flow bench (``make flow``) took 1815.5 CPU seconds on four threads, 1357 of them in detailed routing,
against 1244 on three. On two threads the flow still ends well within the lanes' wall time.

In the sign-off run of CI at commit b0fd3ee the flow bench took 1772 CPU seconds on two threads (global
routing 239, detailed routing 1324), within the budget of 1800 by less than 2%, and logged an estimate of
-5.13 ps after the clock tree and a routed slack of +19.25 ps at the slow corner. The layout fault stopped
at -645.98 ps after 136 CPU seconds. On the same RTL and settings the flow bench took 1754 CPU seconds in
the sign-off run of ae78c47, within the budget, and 1848 in the CI run of cfbbd2d (detailed routing 1381)
and 1803 in that of 9e0c053, both over it, so ``signoff/pending`` lists flow_run_time again.

Logic size
----------
The plan aims at a logic under about 4000 cells after the flow's synthesis, so that the flow routes it in
about 1800 CPU seconds. The RTL as it stands synthesises to 10642 cells in the flow's ``synth_stat.txt``
(the flow bench of the sign-off run of CI at commit 24e2842), 1637 of them flip-flops, against 11558 with the asynchronous resets. Only the reset synchroniser keeps an
asynchronous reset, so the floorplan inserts 2 tie cells instead of about 1780. Its estimated setup slack
after the clock tree and the flow's repair is +2.21 ps at the slow corner.

Three attempts were made, each checked with the logic bench (all cases pass, no unknown output after
reset) and with ``flow/run.sh DIR 2 synth floorplan place cts``. The second and third ran on copies of the
tree whose RTL was not committed, so no target repeats their figures, which are given as the record of
designs that were not kept:

- Counts and votes as wide as they need, the resets taken off the datapath and the window's M_e as the
  sum of its sub-window values: 10755 cells, with the training of every logic-bench case unchanged. The
  32-bit saturating count of words to freeze then set the worst path, -280.06 ps at the slow corner after
  the clock tree, because its carry ran through all 32 bits in one word clock. Its high half now steps on
  the low half's wrap, which gives the 10642 cells and +2.21 ps above. Kept.
- The window evaluation reading its figures live instead of from registered copies, with every result
  bit-exact: 9912 cells from synthesis alone (10160 in the flow run). The least M_e, the margin bound,
  the comparisons and the choice of the kept set then fall in one word, and the estimate was -331.74 ps
  (``sequencer.best_tap1``). Not kept.
- A redesign with one divider shared by the sub-window M_e and the window's agreement, one shift-and-add
  accumulator for the sums of M_e, their squares and V_e, the ones check as a running count less
  MIN_ONES/1024 a word, a calibration that searches one slicer at a time with one vote, and narrower
  settings and status registers (a least sub-window of 32 words, an 8-bit window limit, a 20-bit count of
  words to freeze): 8379 cells, with the model bench training at tt_25c and ss_0c with its rows met but
  codes up to two steps away from the RTL above. Its first estimate was -326.45 ps (the ones count, two
  carry chains in series). Registering the ones count's terms, the M_e comparisons a few words ahead and a
  split subtract in the divider brought it to -129 ps at 8324 cells, with the 26-bit accumulator's
  shift and add (``accumulator[23]``) left. Two ways of splitting that add into halves in one word were
  folded back into one chain by synthesis. Not kept, because it does not close.

A fourth attempt reworked every module but the top with its training kept bit-exact, and it is kept. The
logic bench's cases print the same lines as before, and the ten training runs of the model bench before
the change (five corners, training and tracking), rerun in Icarus on the new RTL from their saved
parameter files, gave the same codes, trims, state, cause and words to freeze. The changes:

- The sequencer builds V_e up as each sub-window's M_e x arrives, adding x(15x - 2S) by one serial shift
  and add, where S is the sum so far, so the sum of squares, its held totals and the second multiply are
  gone. The evaluation steps are counted from the window's last word, the paired count comes from the
  sample count, and the dividers shift each quotient bit in.
- The LMS engine counts each accumulator in units of 2^(15 - shift), so a code moves on a fixed bit and
  the mask registers and their comparisons are gone. One register holds the word's samples.
- The calibration derives every searching slicer's next code and both end checks from one shared count of
  steps, because a slicer still searching has stepped the same way at every decision.
- The register file loads each setting from the bus or its reset value, and its read-back is an OR of the
  selected fields.

``make synth-modules`` (Yosys on the slow library, hierarchy kept) gives the cells per module below, before
on the RTL of commit b63605d and after on that of b0fd3ee. The flow maps with its own speed script and a
list of cells it must not use, so a saving per module shrinks in the flow: the LMS engine's change alone,
synthesised by ``flow/run.sh`` on a copy of the tree, left the flow's count at 10645.

=====================================  ======  =====
Module                                 Before  After
=====================================  ======  =====
sequencer with its two dividers        4855    3629
LMS engine                             1636    992
calibration                            1053    849
register file                          910     768
top level                              625     632
PRBS checker and predictor             224     213
all                                    9303    7083
=====================================  ======  =====

``flow/run.sh DIR 3`` on this RTL gave 8951 cells in the flow's ``synth_stat.txt``, an estimate of -5.13 ps
after the clock tree at the slow corner (``sequencer.window_ve[25]``), a routed setup slack of +19.25 ps,
0 violations after detailed routing, and 1644 CPU seconds from the steps' own timing lines, 1244 of them
in detailed routing.

These were tried on copies of the tree whose RTL was not committed, so no target repeats their figures:

- A second pass on the sequencer (the margin bounds as two adders in the word that uses them, the
  dividers without divisor registers, the paired count without its correction): 8799 cells in the flow
  and the same training, but ``flow/run.sh DIR 2`` routed it to -58.99 ps at ``sequencer.ve_better``.
  Not kept.
- The four slicers calibrated one after another on one vote: the error slicers' trims changed at four of
  the five corners, because their 32-sample votes sit within the noise of the threshold, one logic bench
  case failed (tap 2 at 10 against 13), and calibration took twice as many words. Not kept.
- Binary tap codes with a thermometer decode at the outputs, in place of 127 output flip-flops: a carry
  can glitch the wires of a distant code, which the tap DACs must never see. Not built.
- The LMS step as a plain adder: 1337 cells in that module and -79 ps after the clock tree. Not kept.

Most of what is left holds a value: the kit's library has no flip-flop with an enable, so every held bit
costs a multiplexer beside its flip-flop, and every counter bit a half adder. With each block of the
second pass tied off in turn, the V_e path took about 600 cells, the code averages 370, the freeze
checks 210, the count of words to freeze 155 and the window count 130. A logic under 4000 cells needs a
window evaluation of another structure, with a training that no longer matches today's bit for bit, and a
register map with narrower fields. ``signoff/pending`` keeps logic_cells open.

Lane run time
-------------
A 100 ps piece of the first lane took 510 s, 367 s of it in the sparse solver's reordering and about
0.35 s for each time point. The lane uses KLU, which removed the reordering time. The evaluation of the
BSIM-CMG devices is the main cost, and in the first lane 1476 of its 2859 devices sat in the 246 tap DAC
units of the two summers. The codes are static during a lane run, so the lane bench now merges every group
of units that share a tap tail and an enable level into one unit whose devices carry ``m`` (``m`` on a
subcircuit instance is ignored by the OSDI devices). Each summer's 123 units become 10 instances, and
without mismatch the result is exact (``tests/test_merge.py``). The pulse run takes the front end, the
summers, their slicers and the clock buffers alone, without the back end.

The lane still took 1437 to 2230 CPU seconds a corner in CI, against the plan's 20 minutes. Its pulse run
now holds the slicer clocks low throughout and uses a largest step of 4 ps, because no slicer decides
during it; the pulse at tt_25c peaks at 96.6 mV against 96.5 mV with 1 ps and clocks running, and the run
takes about 18 s instead of 80 s. A separate run of nine clock cycles measures the clock path. With the
block simulations of the model and the training of the logic, the lane bench took 1897 to 1988 CPU
seconds at tt_25c, ss_0c, ff_0c and ff_105c on a machine running eight benches at a time, 1783 to 1876 s of
it in the 288-bit transistor run. In a later CI run, with ss_105c starting from the front end's operating
point, the five lanes took 1866 to 1921 CPU seconds. The three attempts (merged units, smooth clocks with a 1 ps step and no
blanket shunt, a clock-stopped pulse run at 4 ps) leave the lane over its budget, and ``signoff/pending``
keeps it open with these figures. With the split bias loop and front end and the 9-device tap units, the
five lanes took 2208 to 2366 CPU seconds in the CI run of commit 72ba994.

In the CI run of commit d5d402f the lane bench took 1762 to 1885 CPU seconds a corner. The block
simulations took 189 to 281 s, a separate operating-point deck (``lane_op.sp``) 17 s, or 122 s at ss_105c
where the stepping fails, and the 288-bit transistor run 1460 to 1574 s, about 28,950 points at a largest
step of 1 ps with every node saved. The bench now shortens the transistor run in four ways:

- It sends 272 bits. At the bench's reset timing every received word ends on a sent bit of 6 modulo 16,
  and clk_word latches a word about 10.3 UI after its last bit is sampled (the CI runs at tt_25c, ff_105c
  and ss_105c). 272 bits therefore leave 256 bits to compare when the first counted word begins at bit 6,
  and 262 otherwise. The bench fails when fewer than 256 bits are compared.
- The lane deck turns off ngspice's transient operating point (``optran 1 1 1 0 1p 0``), so a run whose
  gmin and source stepping fail stops at the operating point. The bench reads that from the lane's own log
  (``lane.stepping_failed``) and repeats the run from the front end's operating point with ``uic``, and
  ``lane_op.sp`` is no longer run. On the CI run's ss_105c deck the failed stepping took 76 CPU s.
- The deck saves only the vectors that the bench reads, and the ngspice process holds 47 MB instead of
  988 MB.
- The largest step is 2 ps, and four dummy sources (``lane.held_step_lines``) hold it near 0.9 ps from
  3 ps before to 25 ps after every slicer clock edge. A run that still stops with "timestep too small" is
  repeated at a largest step of 1 ps.

The step cuts were measured on the CI run's own ``lane.sp`` decks of commit d5d402f, rerun alone with
ngspice and the one change (transistors, 288 bits, the CI run's codes, no make target repeats them), and
compared with the CI run's 1 ps results. A uniform step larger than 1 ps does not hold at every corner:

==============================  ==========================  =====================================================
Largest step                    Decks                       Result
==============================  ==========================  =====================================================
4 ps                            tt_25c, commit 667b5fd      stopped at the first slicer clock edge
2 ps                            commit d34eb59              tt_25c, ss_105c and ss_0c held in 489 to 685 CPU s;
                                                            ff_105c stopped at 13.37 ns, about 11 ps after a
                                                            slicer edge
1.5 ps                          ff_0c, ff_105c, tt_25c      ff_0c stopped at 14.05 ns, 20 ps after a slicer edge
                                                            and 1.4 ps after a clk_word edge; the other two ran
                                                            without a stop to 23 and 24 ns, where they were
                                                            ended after 896 CPU s each
4 ps, 0.9 ps near edges         ff_105c                     stopped at 21 ps, before the clocks start
2 ps, 0.9 ps near edges         all five corners            held (below), adopted
==============================  ==========================  =====================================================

The three stops at the ff corners all named node iref, the bias input, which does not switch. Three
other ways to hold the step near the edges cost as much as a 1 ps ceiling or more. ngspice cuts the step after each breakpoint to a tenth of the gap to the
next one, so a PWL source with a point every 1 ps gave 4.4 time points a ps. On a small deck (a diode and
an RC driven at 6 GHz, windows of 32 ps every UI, a 2 ps ceiling) the step hold with 1 V on two capacitors
took 1332 Newton iterations and rejected 136 of 641 time points, against 1261 iterations at a 1 ps
ceiling, and the tt_25c lane with it ran no faster than at 1 ps. With 10 mV on four capacitors, which puts
the charge at ngspice's chgtol, the small deck took 971 iterations with 25 rejected points. An XSPICE
triangle oscillator, whose vertices are temporary breakpoints, gave steps from 0.02 to 1.3 ps.

With the adopted hold, the received bits equal those of the 1 ps run at every corner over all compared
bits. At ss_0c one bit received before the first sent bit differs, because the slicer decides an idle
input there. The summer outputs are compared at every slicer clock edge (290 of them) and the power over
the window of the energy figure:

=======  ==============  ===========  =================  ==============  =============  ========
Corner   Points at 1 ps  Points held  Largest held step  Summer, max Δ   Power, Δ       CPU s
=======  ==============  ===========  =================  ==============  =============  ========
tt_25c   28,950          21,369       1.02 ps            0.10 mV         +0.00%         1234
ss_0c    28,943          21,362       0.97 ps            0.10 mV         −0.00%         1322
ss_105c  28,958          21,371       0.97 ps            0.16 mV         +0.01%         1263
ff_0c    28,951          21,382       0.98 ps            0.35 mV         +0.00%         1246
ff_105c  28,945          21,614       1.02 ps            0.16 mV         +0.01%         1368
=======  ==============  ===========  =================  ==============  =============  ========

The CPU seconds come from a machine with a load of 10 to 12 on 8 cores, so they compare poorly with the
CI run's. Run one after the other on that machine to 6 ns at tt_25c, the 1 ps deck took 6349 points,
17,055 Newton iterations and 253 CPU s, and the held deck 4194 points (194 more rejected), 13,002
iterations and 203 CPU s.

The whole bench with these cuts ran as ``signoff sim signoff/coast.toml lane --corner C`` on the working
tree after commit d5d402f (transistors), three corners and then two at a time, on a machine that also ran
other benches. The block simulations include a separate cut of ``coast/blocks.py`` and took 141 to 174 s:

=======  ======  ==============  ====  ======  ===========  ===========  ===============
Corner   CPU s   Transistor, s   Bits  Errors  Eye, mV      Energy, pJ   Model error, %
=======  ======  ==============  ====  ======  ===========  ===========  ===============
tt_25c   1503    1355            262   0       158.27       0.3725       3.53
ss_0c    1537    1363            262   0       108.51       0.3587       4.59
ss_105c  1496    1244            262   0       139.36       0.2820       1.04
ff_0c    1535    1341            262   0       197.03       0.3795       2.37
ff_105c  1539    1377            256   0       114.60       0.4828       1.72
=======  ======  ==============  ====  ======  ===========  ===========  ===============

At tt_25c, ss_0c and ff_0c the trained codes and the phase equal the CI run's, and the summer samples of
the 262 bits agree with its 1 ps run within 0.10, 0.10 and 0.35 mV. At ss_105c the lane's stepping failed
and the bench repeated the run from the front end's operating point, as intended. Every lane row is met.
These runs stayed 46 to 89 CPU s over the budget of 1450 s, but in the sign-off run of CI at commit 24e2842,
with the same code, the five lanes took 1316 to 1374 CPU s with the same bits, errors and eyes, so the
budget is met there. A further cut needs a held window narrower than 28 ps or a step above 2 ps outside
it, and neither was measured.

Model bench run time
--------------------
The model bench runs the block simulations of ``coast/blocks.py`` and then trains and judges the model,
and the lane bench runs the same block simulations before its transistor lane. The model's budget is 320
CPU seconds a run. In the CI run of commit d5d402f its ten runs took 230 to 401 CPU seconds, the most at
ss_0c with doubled wires (401 s), tt_25c with doubled wires (362 s) and ss_0c (341 s).

The figures below come from ``signoff sim signoff/coast.toml model -j 1 --corner C --at wscale=W`` on the
schematic (transistors), on copies of commit d5d402f before and after the changes. The CPU seconds of a
whole run are the bench's own closing line. The seconds of each group of decks are the wall time of their
ngspice processes, one thread each, on a machine shared with other benches, so they spread by 10 to 20%
from run to run.

=================  ===========  ===========  ===========  ===========  ===========  ===========
Decks              ss_0c ×2     ss_0c ×2     tt_25c ×2    tt_25c ×2    ss_0c        ss_0c
                   before       after        before       after        before       after
=================  ===========  ===========  ===========  ===========  ===========  ===========
pulses             62.0         59.1         104.2        75.7         65.6         84.1
tap weights        79.9         11.1         9.6          9.4          83.1         11.2
slicer levels      65.1         25.7         111.1        22.7         61.5         20.2
kickback           14.3         16.8         14.5         18.7         21.3         16.7
tap-1 settling     7.5          9.8          7.0          9.9          8.9          9.0
trim settling      18.2         20.8         17.0         21.1         23.2         17.5
compression        1.6          1.6          2.0          1.3          1.7          1.6
block simulations  251          147          268          162          268          163
whole run, CPU     329          225          352          265          357          236
=================  ===========  ===========  ===========  ===========  ===========  ===========

×2 marks the runs with doubled wires (``--at wscale=2``). tt_25c runs five pulses, because its own
temperature is not one of the four of the sweep.

Cuts kept
~~~~~~~~~
- Each trial of the slicer-level decks starts with a transient operating point. At tt_25c both gmin
  stepping methods failed at every one of them before source stepping converged, and at ss_0c the same
  happened in the deck at trim code 64. The NAND latches sit at their metastable point there (both
  outputs at 0.276 V at tt_25c), although the deck's ``.nodeset`` asks for a held 1. The decks now go
  straight to source stepping (``gminsteps=0``).
- A slicer-level trial now stops once both slicers' outputs lie 0.3 V apart, by a ``stop when`` on a
  behavioural source that follows the smaller of the two differences, and runs to 250 ps only while a
  slicer is still deciding. It used to run to 100 ps, and again to 250 ps when the probed slicer was still
  within 0.2 V. A trial still within 0.2 V at 250 ps fails the bench, as before.
  ``tests/test_level_bisection.py`` checks the stop and the bisection in ngspice on behavioural slicers.
  The tt_25c deck with doubled wires took 103.8 s in the model run. Run alone under ``/usr/bin/time`` it
  took 91.2 CPU s with the stop alone, 16.1 s with source stepping alone and 13.2 s with both, and its
  deck at trim code 64 went from 7.6 to 4.7 s.
- The tap-weight decks now use finer gmin steps (``gminfactor=3``) from the start and fall back to the
  default ones. At ss_0c the deck of tap 2 at −15 spent 60 to 100 s failing every stepping method at the
  default steps before its retry converged in about a second. The tap-1 settling deck keeps the default
  steps and runs again with the finer ones when its cold start fails, as it did at ss_105c with
  ``tests/faults/termination_leg_value.patch`` applied.
- The pulse, compression, slicer-level, kickback and tap-1 settling decks save only the vectors that they
  read (``save`` in the control block, ``.save`` in the pulse deck). The effect on CPU is within the
  spread above.

The lane bench runs the same tap-weight and slicer-level decks, so it saves about as much.

Cuts tried and not kept
~~~~~~~~~~~~~~~~~~~~~~~
- Every step of the pulse decks sits at the 4 ps ceiling, and more than half of each run passes before the
  step reaches the pads, because the channel delays it by 3.22 ns. A ceiling of 8 or 16 ps cut the tt_25c
  deck with doubled wires from about 20 to 10.6 or 7.2 CPU s, but the main cursor moved by −1.2 or
  −6.2 mV and the pulse by up to 2.4 or 9.0 mV.
- The trim settling deck with its step doubled (``word/100``) stopped at the first code change with
  "timestep too small" at ss_0c with doubled wires.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~
At ss_0c every printed figure was the same before and after, block figures and model rows alike. With
doubled wires every block figure was the same (the pulse peaks, tap weights, level and trim steps,
kickback, tap-1 settling and trim settling) except the data slicer's offset, which went from +0.1 to
−0.1 mV at both corners. Without mismatch that offset is zero, and the bisection's first trial sits at
exactly 0 V, where the slicer decides by numerical noise. Any change in how an operating point is found
can turn that trial over, and with it the sign of the result, which stays within one bisection step
(0.195 mV). The model's calibration then gave the data slicers a trim of +1 instead of −1, and training
took another path:

=================  ===========  ===========  ===========  ===========
Figure             ss_0c ×2     ss_0c ×2     tt_25c ×2    tt_25c ×2
                   before       after        before       after
=================  ===========  ===========  ===========  ===========
eye_mv             83.59        83.59        118.80       113.91
margin_ui          0.6140       0.6140       0.6450       0.6244
tracking_eye_mv    63.49        65.48        86.88        88.71
train_us           13.83        13.83        15.19        15.19
trim_settle_pct    0.0194       0.0194       0.0221       0.0221
=================  ===========  ===========  ===========  ===========

These moves come from the training's path, not from the block simulations. They show how far the model's
eye figures can move on a one-code change of the calibrated trims. A run at tt_25c with the final code
took 266 CPU seconds (305 s in CI), and every figure it printed equalled the CI run's.

Where the rest goes
~~~~~~~~~~~~~~~~~~~
After the cuts, a run spends 60 to 85 s on the pulses, about 50 s on the clocked decks (kickback, tap-1
settling and trim settling) and about 80 s after the block simulations. At ss_0c with doubled wires that
last part was, from the files' times, 12 s training in Icarus, 34 s tracking the temperature sweep,
8 s for the statistical eye with its bathtub and 20 s for the 44 eyes of the sweep at a fixed phase.

In the sign-off run of CI at commit 24e2842 the ten model runs took 236 to 296 CPU seconds, within the
budget of 320, and the five runs of the termination fault 251 to 283.

Cuts that keep the training's inputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The training in Icarus takes another path on the smallest change of its inputs. With the pulse decks
integrated by the trapezoidal rule at 8 ps, the tt_25c pulse moved its peak by 1.4 µV and no cursor by
more than 0.14 mV, but the model's ideal phase, the best of a statistical eye on a 0.25 ps grid, moved by
1 ps. The main cursor and the first pre-cursor then moved by 0.3 and 0.8 mV, and training froze tap 1
at 21 instead of 19. A cut is therefore kept only when the pulses, tap weights, slicer levels and DAC time
constants come out exactly as before. The kickback and the tap-1 settling enter the eye and its best
phase, where tracking starts, so a cut of those is kept only when every trained code stays the same.

These cuts are kept:

- The pulse decks skip ngspice's plain Newton try and start with dynamic gmin stepping
  (``optran 0 1 1 1p 10n 0``). The plain try failed in all 42 pulse decks of the runs before the change
  (five corners at both wire loads) and cost about 100 of a deck's 3,190 Newton iterations. The pulse
  files come out the same bit for bit.
- The tap-1 settling deck runs four clock cycles instead of six, which still leaves one step of each
  decision after the two skipped cycles. On the settling waveforms of the runs before the change, cut at
  the new stop, the settled fractions of both decisions agreed within 0.0001 at every corner and wire
  load. ``tests/test_blocks_effects.py`` checks that the span holds both decisions.
- The kickback deck runs three clock cycles instead of four and averages the clocked output over two
  edges instead of three. On the kickback waveforms of the same runs, cut at the new stop, the kickback
  moved by at most 0.0005 and its offset by at most 0.02 mV at every corner and wire load.
  ``tests/test_blocks_effects.py`` checks that two edges remain after the skipped ones.
- ``benches/trim_settle_tb.sp`` ends 10 words after its last code change instead of 16, because nothing
  later is read. The level DAC's final value is read at the end of the run, and with the run ended 4 words
  after the change, its 2% time at ss_105c moved by one output step (19.5434 to 19.5384 words, and
  19.6234 to 19.6134 with doubled wires). At 10 words the decks of all ten runs printed every figure as
  before.

The decks below are those that the tt_25c runs wrote before and after the change, each run alone with
``ngspice -b DECK`` under ``/usr/bin/time`` (transistor runs), every deck side by side with its
counterpart on a machine with a load of about 4 on 8 cores.

==================  ===========  ===========
Deck at tt_25c      CPU s        CPU s
                    before       after
==================  ===========  ===========
pulses (five)       40.6         38.5
kickback            8.5          7.1
tap-1 settling      4.3          3.2
trim settling       10.3         9.6
==================  ===========  ===========

The whole runs below are transistor runs of ``signoff sim signoff/coast.toml model --corner C`` at
wscale = 1, on the unchanged tree and on the changed one, where the latter ran with ``-j 1 --at wscale=1``,
two side by side. The block simulations are the bench's own wall time line, and the CPU seconds its
closing line. Every trained code, calibration, training and tracking alike, was the same before and after
at all five corners.

=======  ===========  ===========  ===================  ============  ===================  ========
Corner   Blocks, s    CPU s        eye_mv               margin_ui     tracking_eye_mv      train_us
=======  ===========  ===========  ===================  ============  ===================  ========
tt_25c   77 to 70     113 to 103   122.53 to 122.55     0.6470        80.47                13.83
ss_0c    71 to 67     105 to 99    82.37                0.5948        65.70                15.19
ss_105c  70 to 66     107 to 100   99.60                0.6184        72.39                15.19
ff_0c    78 to 73     116 to 109   152.64               0.6427        107.06               15.19
ff_105c  66 to 65     101 to 99    84.11 to 84.14       0.6154        71.95 to 71.99       15.19
=======  ===========  ===========  ===================  ============  ===================  ========

trim_settle_pct printed the same at every corner. The lane bench runs the same pulse, kickback, settling
and trim decks, so it saves about as much.

These cuts were tried and not kept:

- The trapezoidal rule at 8 ps in the pulse decks. Against a Gear run at 1 ps of the tt_25c deck at 0 °C,
  the largest cursor error was 0.25 mV, against 0.29 mV for Gear at 4 ps and 1.50 mV for Gear at 8 ps, and
  the deck took 4.4 CPU s instead of 7.6. With the cuts above, the block simulations then took 61, 54, 59,
  61 and 52 s at tt_25c, ss_0c, ss_105c, ff_0c and ff_105c, but the training took another path at every
  corner, and the figures moved as below.

  =======  ===================  ===================  ===================  ================
  Corner   eye_mv               margin_ui            tracking_eye_mv      train_us
  =======  ===================  ===================  ===================  ================
  tt_25c   122.53 to 109.83     0.6470 to 0.6174     80.47 to 87.77       13.83 to 15.19
  ss_0c    82.37 to 86.58       0.5948 to 0.6131     65.70 to 59.63       15.19 to 13.83
  ss_105c  99.60 to 99.12       0.6184 to 0.6187     72.39 to 73.09       15.19 to 13.83
  ff_0c    152.64 to 148.52     0.6427 to 0.6436     107.06 to 113.68     15.19
  ff_105c  84.11 to 91.18       0.6154 to 0.6128     71.95 to 75.93       15.19 to 13.83
  =======  ===================  ===================  ===================  ================

- A ceiling of 8 or 16 ps (Gear) until 2.5 ns and 4 ps after it, held by dummy sources as in
  ``lane.held_step_lines``. The channel's ladder carries the step during that time, so its error arrives
  with the step: the cursors moved by up to 0.8 and 2.9 mV from a 2 ps run.
- The four temperatures in one deck, with ``option temp`` between the transients. The pulses were the same
  bit for bit, but every transient still took gmin stepping, and the deck cost 26.7 CPU s against 27.5 s
  for the four decks.
- The pulses at 35 and 70 °C taken by interpolation between those at 0 and 105 °C, which would save two
  pulse decks a run. On the pulse files of the runs before the change, the interpolated cursors were 0.02
  to 0.6 mV off (the most at ss_0c), more than the trapezoidal rule moved them, so the tracking would take
  another path too.
- Source stepping alone for the pulse's operating point. It took 22,000 Newton iterations and left a pulse
  49 mV off.
- The pulse deck's trim and level DACs replaced by sources at their operating-point outputs. The CPU did
  not change, and the cursors moved by 0.04 mV.
- Slicer-level trials that end once the probed slicer alone has regenerated. The thresholds were the same,
  and the tt_25c deck took 10.2 CPU s against 10.6 s, within the spread.
- ``trim_settle_tb`` with its largest step doubled to ``word/100`` stopped at 1.42 ns at tt_25c with
  "timestep too small", as the deck with its whole step doubled did at ss_0c with doubled wires.

Tap-1 bench run time
--------------------
The tap-1 deck ``benches/tap1_tb.sp`` holds the other summer as it is drawn, and 1,381 of its 1,840
transistors sat in that summer's 123 tap units. The deck cost 110 to 130 CPU seconds a run in CI against a
budget of 60, and it runs fifteen times (five corners at both wire loads, and the latch_set_size fault).

The tap1 bench is now a command bench, ``coast/tap1_bench.py``, which builds its deck from the cells that
signoff supplies. It merges the other summer's static tap units into one instance for each tap and enable
level with ``merge.merged_summer``, as the lane does, and folds the identical parallel transistors of the
summer, the bias block and the buffer into one each with ``m``. Both steps are exact without mismatch, and
the deck then holds 538 transistors. Everything else, the measurement, the nodesets (with the trim DAC start
that ``coast/trim_ladder.py`` generates) and the options, is taken from ``benches/tap1_tb.sp`` as it is, so
that file stays the only source of the measurement. The bench fails when a measure fails, when a threshold
search runs into its bound, or when the printed margin is not the least of the four decisions.

Folding the bias block matters for the operating point as well. With the summer merged alone, the first
operating point at tt_25c failed dynamic and true gmin stepping and took source stepping (3,059 Newton
iterations, about 17 CPU seconds). It also left the slicer's NAND latch half way, with ``qe`` and ``qbe``
at 0.276 V, which moved the other summer's common mode by 7 mV. The deck sets the slicer's input from that
common mode, so the margin moved by 0.2 ps. With the bias block and the buffer folded as well, both
operating points converge by dynamic gmin stepping (832 and 426 iterations) to the state of the unmerged
deck.

The figures below come from ``signoff sim signoff/coast.toml tap1 --corner C`` on transistors, against the
unmerged deck in the CI run of commit d5d402f. Every one of the 27 figures that each run prints (margin,
slicer, latch and settling times and tap-1 step of the four decisions, and the thresholds, common modes and
trim outputs) agreed within 0.001 of its unit. The runs shared one core two at a time on a machine whose
eight cores were all busy. Run side by side on one core there, the unmerged deck at ss_105c with doubled
wires took 149 CPU seconds and the bench's deck 49, a third, which puts the bench at about 40 s a run in
CI. The ff corners were not run with the new bench.

=======  =====  ==================  =================  ===========
Corner   Wires  margin_ps, deck     margin_ps, bench   CPU seconds
=======  =====  ==================  =================  ===========
tt_25c   1      43.6779             43.6779            39
tt_25c   2      37.4228             37.4228            47
ss_105c  1      32.1510             32.1510            44
ss_105c  2      23.7873             23.7872            54
ss_0c    1      38.4352             38.4352            47
ss_0c    2      30.6367             30.6367            46
=======  =====  ==================  =================  ===========

With ``tests/faults/latch_set_size.patch`` applied to a copy of the tree, the bench gave −15.68 ps at
ss_105c and −3.12 ps at ss_0c with doubled wires (``--at wscale=2``), so tap1_settling_wires2 still fails.
The deck had given −15.68 and −3.23 ps. At ss_0c the two decisions at trim −256 moved by up to 0.5 ps,
which was not looked into.

In the sign-off run of CI at commit 24e2842 the ten tap1 runs took 49 to 62 CPU seconds and the five
runs of the latch fault 44 to 66, so two runs exceed the budget of 60 by 2 and 6 s (``signoff/pending``,
tap1_run_time).

Operating point of the slice
----------------------------
The whole slice's operating point failed through gmin and source stepping, and ngspice fell back to its
transient operating point, which was slow and did not always converge. The C2MOS flip-flops leave their
slave node, and the stack node beside it that is off, floating while the clock is stopped. The first lane
put 10 nS on every node (``rshunt=1e8``), internal device nodes included, which the review of that lane found
to move the unit reference by 5 mV and the lane eye by about 15 mV. The lane bench now puts 10 nS to vss on
the dynamic nodes of the flip-flops alone (``s``, ``sb`` and their stack nodes in ``hist_dff``, ``s`` and
its stack nodes in ``div8_ff`` and ``deser8_ff``). In the lane bench's runs (``lane.log`` of each corner) the
operating point then converges by gmin stepping at tt_25c, ss_0c and ff_0c, and by source stepping at
ss_105c and ff_105c. A trial deck with 1 nS on the same nodes failed to converge at tt_25c. 10 nS drains a 0.3 fF node by about 2 mV in half a clock
cycle.

With the rewired captures, the wider level pair and trained trims, the ss_105c lane failed gmin stepping,
source stepping and ngspice's transient operating point, which steps 100 ns at a time. None of these
helped on the operating point alone: 1 pS on every node, 1000 DC iterations, 100 gmin and source steps,
the Sparse solver instead of KLU, a gmin of 1e-15, every trim or the level code at 0, 10 nS on every
tap tail, ``.nodeset`` lines on the latch, inverter and capture outputs, or 10 nS from each latch's
``qb`` to vss to break the symmetry of the four latches. One-off operating-point decks at ss_105c, built
from the lane bench's own ``lane_op.sp`` with one change at a time (``.op`` only, the lane's codes; no make
target repeats them), traced it to the capture rewire: the
present cells with the previous ``rx_slice`` converge by source stepping, and so does the present slice
with its two ``hist_inv`` taken out (each latch then drives tap 2 and its capture directly). Reverting the
level pair, the deserialiser master, the level and trim attenuators and the tap pairs, alone or together,
left it failing. Why the two inverters stop the stepping is not found; the inverters stay, because the
plan asks that the latch drive only the other summer's tap-1 pair directly.

A transient operating point of 1 ps steps over 10 ns (``optran 1 1 1 1p 10n 0``) converges, but to a
slice whose bias has not started: ``rx_bias``, whose two loops each hold 2 pF, takes about 200 ns to
start, and the 288-bit lane then ran with its supply current rising from 0.4 to 3.6 mA and 13
errors. The lane bench therefore switches the transient operating point off, so that the lane deck
stops at once when stepping fails, and reads that from the deck's own log (``lane.stepping_failed``).
Where stepping alone does not converge, it takes the operating point
of the front end, the summers with the lane's codes, the slicers and their DACs with the clocks held low
(``blocks.slice_initial_conditions``), and starts the transient from those node voltages with ``uic``.
The latches, flip-flops and clock buffers start from 0 V and settle in the first clock cycles, about 3 ns
before the first bit arrives through the channel. Of the five corners only ss_105c takes this path. The
channel's T lines and nodes start at rest (every node at vcm, no current), and the transmitter idles at
vcm for one UI before the first bit, which makes that state exact.

On this path the lane bench at ss_105c gave 1 error and an eye of 17.2 mV over 278 bits, against 116.4 mV
from the model, in CI at commits 22b68e0 and 0e750aa. A one-off least-squares fit of that run's summer
samples on the bits around each one (not a bench) left post-cursors near those of the pulse: the taps
were far short of their weights. With ``uic`` a capacitor starts from the ``.ic`` voltages of its two nodes, and a node without
one counts as 0 V, supplies included. ``Cvbp`` in ``rx_bias`` and ``Cref_a`` in each summer sit between a
bias node and vdd, so ``vbp`` and the unit reference ``ref_a`` started a whole vdd too high (``ref_a`` at
its 0.39 V plus vdd), and ``ref_a`` then discharged over tens of ns through the reference's few µA: every
tap unit ran short of current. The ``.ic`` lines now include the supply, the reference input and every
code line, and ``vbp`` and ``ref_a`` start at their operating point. The lane bench's figures at ss_105c
in the README come from this path. The bench gives the transmitter the receiver's vcm instead of a coupling capacitor, which would hold
the line away from vcm for microseconds.

Slicer evaluation and the time step
-----------------------------------
With a largest time step of 4 ps every lane stopped with a time step too small exactly when the first
buffered clock edge reached the slicers, whatever the integration method, and ngspice named ``iref`` as
the node in trouble. A 1 pF capacitor and a 100 kΩ resistor on ``iref`` did not change it, and the same run
without clocks passed, so the cause is the regeneration of the StrongARM slicers rather than the bias. With
2 ps the tt_25c lane stopped at 22.06 ns of 31.5 ns and the ff_0c pulse run at 1.10 ns, each about 21 ps
after a slicer clock edge. Raising the limit of Newton iterations a time point from 10 to 40 moved neither
failure. The OSDI devices have no voltage limiting, so a step that spans the end of a decision can make
Newton diverge, and every smaller retry then fails too. The lane bench now uses a largest step of 1 ps and
sine clocks, whose smooth edges set no breakpoints.

Model agreement
---------------
The lane bench compares its transistor eye, the least sampled 1 less the greatest sampled 0 at the summer
outputs at the slicers' clock edges, with the model's deterministic eye over the same bits and codes. The
first lane took the pulse of a clock-stopped run and tap steps measured once at tt_25c, and missed by
68.6% at ff_0c (180.3 mV against 107.0 mV) and 33.7% at ff_105c. A regression of the ff_0c lane's samples
on the sent bits showed every post-cursor 1 to 5 cancelled by 5 to 12 mV more than the model assumed. The
tap weights are larger at ff_0c (a tap-1 unit of 3.31 mV at low codes against 2.87 mV at tt_25c), and the
first model took the tt_25c steps at every corner. With the weights measured at ff_0c the same bits gave
144.0 mV, still 35% above the transistors.

The model now takes every figure from block simulations at its own corner (``coast/blocks.py``): the
clock-stopped pulse at a 4 ps step, the tap weights at nine tap-1 codes and at ±15 on taps 2 to 5, the
front end's DC transfer for the compression of large swings, the slicers' level and trim steps and offsets
by bisection, and the slicers' kickback and tap-1 settling from two short clocked decks. The kick reaches
the summer output about 2 ps after the clock crossing, so the sample the lane compares carries almost none
of it, and tap 1 settles within one UI at every corner measured:

============  ==========  ==========  ==================
Corner        Kickback k  Offset      Tap 1 settled, f
============  ==========  ==========  ==================
tt_25c        0.0004      −0.04 mV    0.999
ss_105c       0           −0.04 mV    0.998
ss_0c         0           −0.04 mV    0.998
ff_0c         0.0019      0.00 mV     0.999
ff_105c       0.0012      +0.05 mV    1.000
============  ==========  ==========  ==================

These come from the model bench at each corner in the CI run of commit 72ba994 (``make sim BENCH=model
CORNER=...`` repeats one).

The lane bench at each corner (``make sim BENCH=lane CORNER=...``), with its codes from the logic trained
on that model, gives (sign-off run of the present circuits and model):

============  ===========  ===========  =========
Corner        Transistors  Model        Error
============  ===========  ===========  =========
tt_25c        155.9 mV     167.2 mV     7.3%
ss_105c       140.3 mV     140.2 mV     0.1%
ss_0c         110.7 mV     122.0 mV     10.2%
ff_0c         193.4 mV     202.3 mV     4.6%
ff_105c       116.2 mV     125.4 mV     7.9%
============  ===========  ===========  =========

The ss_105c lane starts from the front end's operating point (see Operating point of the slice).

With the present tap unit, the same lane at ss_105c missed by 20.7% (136.7 mV on transistors, 108.5 mV in
the model). Its trained codes put the sampling phase 14 ps before the pulse's peak, where the pulse is
steep, and a regression of the lane's summer samples on the sent bits gave a main cursor of 90.0 mV against
77.2 mV in the pulse at that phase. The clock-stopped pulse came from a step of the full swing, which takes
the summer output through about ±200 mV, where the front end compresses, so that pulse was low and late,
and the model then applied the front end's compression a second time. The pulse is now the response to a
step at 1/8 of the swing, scaled up by 8 (``blocks.quiet_pulse``), and the model applies the compression
once. In a one-off evaluation over the bits and codes of those lanes, the model's eye with the small-signal
pulse came within 4.4% at ss_105c, 0.5% at tt_25c and 1.2% at ff_0c. The table above is from the lanes
with the small-signal pulse.

Newton iterations of idle devices
---------------------------------
With the default absolute current tolerance of 1 pA, a full summer took about 20 Newton iterations a time
step although no node moved, reaching 6 ps in 10 minutes. An abstol of 0.1 nA and a vntol of 10 µV bring it
to about 3 iterations a step. The currents of interest are microamperes and the voltages millivolts.

Channel model
-------------
A first channel of lossless sections with lumped skin and dielectric branches (62 sections a leg) took
30 s for a 300-bit transient and was up to 3.5 dB off the distributed line near 15 GHz, because the
periodic lumped loss reflects coherently. Constant-resistance bridged-T loss cells between lossless
sections reflect nothing, and 10 cells a leg are within 0.54 dB and 10.7° of the line up to 20 GHz. The
cells are fitted with the delay taken out at the permittivity at 100 GHz. Taken out at the high-frequency
limit, the remaining phase made the series arm's impedance negative above about 15 GHz.

The loss at 6 GHz moves about ±0.5 dB with the termination's rscale and only ±0.04 dB with the pad
capacitance, so the length is set against ff_0c (rscale 1.15), where the loss is least (16.26 dB).

Input buffer linearity
----------------------
At ±300 mV input with input and output common modes near 0.47 V, the conducting device of a plain pair is
close to triode. Degeneration restores linearity but lifts the sources, which takes headroom from the
tail. The buffer uses slvt devices with 550 Ω of degeneration, a 0.45 V vcm and an output common mode
near 0.485 V. It is within 1 dB of linear at ±300 mV at tt_25c (−0.91 dB) but not at ss_105c (−1.14 dB)
or ff_0c (−1.02 dB), and its gain falls below 0 dB at ss_105c, ss_0c and ff_105c.

Bias loop gain
--------------
Each loop of ``rx_bias`` has one gain stage of 20 nm devices, and the replica node missed its reference by
11 mV at tt_25c and up to 36 mV at ss_0c, so the product I·R sat 6% under its target at ss_0c. The pair's
inputs sit near 0.2 V and its drains at ``vbn``, near 0.45 V at ss_0c, so with slvt devices the pair's
common source fell close to its drains and the pair ran near triode. The pair is now lvt, which lifts the
common source and roughly halved the error at ss_0c in a one-off operating point of the tap-weight
decks. Stacked mirror devices, tried the same way, overshot the other way at ss_105c. A second stage
would be the next step.

NAND latch speed
----------------
The plain NAND latch moved qb only after q had risen, and q and qb settled 49.6 ps after the clock at 15 mV
of overdrive. Two low-threshold inverters now pull the opposite output low straight from the slicer's
falling output, which gives 39.9 ps. The latch still takes about 20 ps at tt_25c and 25 ps at ss_105c
against the 10 ps of the tap-1 budget.

Trim DAC monotonicity
---------------------
With 100 kΩ ladders and 2-fin drivers, code 0 sat 1.6 mV below codes ±1, because the drop across the
inverters driving the ladder legs depended on the code. The ladders now use 500 kΩ, 3 and 4-fin drivers
and an always-on switch in each termination, and the smallest step is 1.08 mV at the DAC output.
The ladders have since been cut to 10 kΩ for the dither's settling (see Trim DAC settling), with the
drivers fifty times wider, and the steps at the DAC output are unchanged at tt_25c.

Trim DAC settling
-----------------
The error slicers' dither rides on their trim DACs. Training moves an error slicer's trim by 32 codes every
DITHER_WORDS words (16) and counts no sample for SETTLE_WORDS words (4) after each change. With the former
500 kΩ rungs and 1 MΩ legs the ladder's output was about 336 kΩ against the 50 fF filter, a time constant
of about 17 ns, so by calculation about three quarters of the step was still to go when counting resumed,
and the dither that training judged was far smaller than its setting. The model applied each step at once
and the lane runs with fixed codes, so neither could show it.

The ladder is now fifty times lower, with 10 kΩ rungs and 20 kΩ legs, and the attenuators are divided by
fifty so that the reach, the common mode and the zero at code 0 stay where they were. Each code buffer
and termination switch is fifty of the former devices in parallel (``m=50`` on each device line), which
keeps its resistance under 0.2% of a leg and every step monotonic. The 50 fF filter stays, because the
ripple of each kickback event is unchanged and the lower source resistance only shrinks its mean.
SETTLE_WORDS and DITHER_WORDS keep their reset values of 4 and 16. In the RTL the trim changes one word
after the dither's sign, and the first counted error sample is taken about 0.8 ns before its word's
capture edge, so the DAC has about 2.4 words to settle.

``benches/trim_settle_tb.sp`` toggles the trim code by 32 about 0 and about +200 at the dither's rate,
prints the residual of each step at the first error sample that training counts after the change, and
steps the level DAC by 32 codes. That sample is 2.25 words after the code change at the reset values: the
trim register follows the dither sign one word later, counting resumes with the ``err_e`` captured at the
fourth word edge, and that error bit left its slicer 0.75 word before the capture, through two history
flip-flops and the deserialiser. An earlier deck read the residual SETTLE_WORDS words after the change,
about 2 ns later than that sample. The model bench runs the deck at its corner, prints
``trim_settle_pct`` and trains the logic with each trim and level step settling at the single-pole time
constant that reaches 2% when the DAC does. In the sign-off run of CI at commit e4a25b1 (model bench,
transistors for the settling) the residual at the first counted sample is 0.19% at ss_105c, the slow RC
corner (0.195% with wires doubled), against 0.001% as the earlier deck read it in the run of 667b5fd, with
a time constant of 0.497 ns. At the other corners it is 0.0008% to 0.021%.

Start of the trim ladder in the other decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``coast/trim_ladder.py`` calculates the ladder's nodes at a code with the buffers taken as ideal rails. Each
node is a fraction of vdd that does not depend on rscale, so the static decks of ``benches/`` carry
``.nodeset`` lines of the form ``{vdd*0.627515}``, generated by ``python -m coast.trim_ladder DECK
instance=code`` and checked against the generator by ``tests/test_trim_ladder.py``. The lane's whole-slice
deck and its front-end decks start their four trim DACs at the lane's trims.

A start holds for one code only. ngspice cannot change a ``.nodeset`` between analyses, so a deck that
steps the code with ``alter`` starts every later operating point from the first code's nodes. In the
model's slicer-levels deck a start taken at code 0 led the ladder at code 64 to a false operating point
at ss_105c, and the trim step came out as 0.467 mV against 0.781 mV from a cold start. That deck now runs
each trim code in its own deck with its own start, and gives 0.806 mV there and the cold start's figures at
tt_25c. The same deck showed that the state a NAND latch holds moves its slicer's threshold (the level
step at ss_105c was 2.415 or 2.682 mV with the error latch started in one state or the other), so both
latches now start holding a 1. These figures come from ``blocks.slicer_levels`` run alone on the model
bench's ss_105c and tt_25c folders, which no target repeats.

Three decks start their ladders cold on purpose. ``benches/tap1_tb.sp`` steps ``xtrim_de`` between its
two ends, whose bits all differ, so that DAC alone has no start there. With a start at code 0, the
transient operating point of the model's kickback deck failed at ss_0c (``signoff sim signoff/coast.toml
model`` on the working tree before commit 54a568b), so the kickback and tap-1 settling decks of
``coast/blocks.py`` start cold, as in every earlier sign-off run.

Operating points of the trim DAC deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The slicer bench reads each trim DAC's levels from operating points at code 0 and at each bit alone.
With the fifty-fold buffers this deck, when started from zero, failed at some seeds. The OSDI models have
no voltage limiting, and Newton swung nodes to megavolts on its way. A run then either stopped with
"timestep too small" at the first code buffer of ``xtrim_de`` (as in CI at ss_0c with seed 5) or, worse,
settled without any error on a false solution in which an internal node of the bench's code-line driver
sat at about −5 kV. In that solution a bit read the level of code 0 and the largest step came out above
100 mV. Which seed failed moved with the smallest change to the deck, and smaller buffers only hid the
problem at the cost of a far smaller step at ss_0c.

Every code now has its own deck, which starts from a ``.nodeset`` of the ladder's node voltages calculated
with the buffers taken as ideal rails (``guessed_ladder``, which also moves the slicer runs' start to their
codes). ``physical()`` in ``coast/slicer_bench.py`` then checks each listing, and the bench raises
SlicerError when any node, internal device nodes included, lies more than 0.1 V outside the rails, when a
value is missing or not finite, or when the bench supplies draw more than the DACs' resistors could pass
with the full supply across each of them. Over the 40 seeds at all five corners every code then converged to
a solution that passed the check, the levels were monotonic, and the dither step settled far inside 2% when
counting resumed. The deck also became much cheaper, because each operating point now takes a few Newton
iterations in place of gmin stepping, and it costs about 0.5 CPU seconds a seed in the run below. When the
check refuses a listing, the bench stops and names the seed, the code and the value that failed.

At ss_0c, in the sign-off run of CI at commit 667b5fd (slicer bench, transistors, 40 seeds, 1682 CPU
seconds), no calibration failed and the largest trim code was 149:

======================  =========  =========  ======
Row                     Result     Limit      Status
======================  =========  =========  ======
trim_step               1.146 mV   2 mV max   met
trim_range              125.2 mV   80 mV min  met
offset_trimmed          19.6 mV    10 mV max  missed
offset_trimmed_stretch  19.6 mV    6 mV max   missed
======================  =========  =========  ======

The offset rows then stayed open for the reason given in Offset at the decision point. In the same run the worst
residual was 2.4 mV at trained codes and 12.4 mV at full codes with the input at 0, and 3.6 mV and 19.6 mV
at the trained and full codes' decision points.

History flip-flop speed
-----------------------
The first flip-flop drove q through two lvt inverters after its slave and gave 35 to 38 ps from clock to
q. Two slaves, one fed from the master node and one from a copy of it, each drive one output inverter, and
slvt devices in that path bring clock to q to 15.4 ps.

Summer main pair headroom
-------------------------
At 340 mV of output the conducting drain of the main pair falls 170 mV while its degenerated source
follows the gate, so the device nears triode. With the tap-1 switch pair at 16 fins, the tap-1 tail fell to
0.17 V at full code, below the units' compliance, and the full-scale tap came out 28% low. The switch pairs
were widened to 48 fins (tap 1) and 12 fins on each side (taps 2 to 5). The main pair's compression with trained
codes is left to the summer bench, which is not built yet.

Tap units
---------
The first unit stacked 6 NMOS and 11 PMOS devices per bleeder half, 33 devices in all, and the next one 15.
With 246 units in the two summers they held about 70% of the slice's devices and set the lane's run time.
The unit now has 9 devices. An enable switch sits over a sink of two stacked devices (3 fins over 1 fin)
whose gates are tied to ``vbn``, and each of two bleeder halves is a 1-fin PMOS on the summer's bleeder
bias over a 3-fin PMOS whose gate two devices, driven straight from the code line, switch between that bias
and vdd, so no inverter is needed. The bleeder bias comes from a reference of unit sinks and bleeder
halves (see Bleeder reference), so the bleeders track the sinks. All five taps use the same unit of about
7.3 µA (2.4 mV at tt_25c).

The taps 2 to 5 unit is larger than the 1.8 mV of the first plan. The channel's second post-cursor is about
27 mV at the summer output, at the edge of a ±27 mV tap, and one unit size keeps the references simple.

Tap mismatch
------------
With 15 mV σ on every device, a unit made of one sink device moves about 22% of its current at 1σ, and the
worst tap-1 step over 20 seeds and 63 steps breaks 4 mV (DR7, DR14). Each sink is now two devices in
series, each with its own draw. Two in series average two draws and run at a lower gm/ID than one device.

The first summer bench runs showed a larger fault. Over 13 seeds at tt_25c (the first version of the
bench, ``make sim BENCH=summer``, on the cells of commit 04061ac), with the unit current copied to
the sinks through a chain of single reference devices (an NMOS at ``vbn``, a PMOS diode, a PMOS copy and an
NMOS diode), the tap-1 span ran from 86 to 247 mV, and taps 2 to 5 moved together within each seed. One
draw in that chain scales every unit of the summer, and the replica device in ``rx_bias``, a single
instance, scales every unit of both summers. The sinks are now gated from ``vbn`` directly, which removes
the chain, and the replica (32 instances of one fin) and the bias loop's pair and mirror (eight instances
of one fin on each side) are split, so that their mean offsets average over many draws. The summer bench
over 20 seeds gives the figures in the README. Gating the sinks from ``vbn`` also made the step track
the corners more closely, because each sink now sees the same gate voltage as the replica.

Bleeder reference
-----------------
The bleeder halves of each unit that is on supply the common-mode current of its sink, so the loads carry
only the main pair's current and the taps' differential current. The halves switch with their unit. Their
bias ``vbleed`` (node ``ref_a``) comes from a reference in ``rx_summer`` of 48 unit sinks (3 fins over 1 fin
at ``vbn``) into 48 diode stacks, each of them two bleeder halves in one (2 fins over 6 fins). Every device
is an instance with its own draw, as in the bias replica, and ``REFERENCE_UNITS`` in ``coast/gen_summer.py``
sets their number. The reference draws about 350 µA in each summer.

An error of ``vbleed`` scales every bleeder that is on, so the output common mode moves with the code.
Calibration at code 0 sees neither that nor the bleeders' own offset, so the summer bench also runs the
trained codes and the full codes with the outputs near balance. It prints, worst over its 20 seeds, the
common-mode change from code 0 (``cm_shift_mv``), the least common mode (``cm_least_v``) and the change of
the offset from code 0 at full codes (``bleed_offset_mv``). The common mode must move less than 20 mV and
stay at 0.40 V or more at the ss corners. The upper device of each half has 1 fin, which runs it at a higher
density than 3 fins and lowers the error of a draw from about 16% to 12% of half a unit. It lowers
``vbleed`` at ss_105c from 0.376 to 0.310 V, which takes as much headroom from the bleeders, and the tap-1
span there falls from 124.9 to 123.2 mV.

These figures come from ``signoff sim signoff/coast.toml summer --corner C`` on transistors, 20 seeds:

=======  ===========  ==========  ===============  ============  ============  ==============  ===========
Corner   cm_shift_mv  cm_least_v  bleed_offset_mv  tap1_span_mv  tap1_step_mv  Least tap 2-5   CPU seconds
=======  ===========  ==========  ===============  ============  ============  ==============  ===========
tt_25c   11.55        0.439       5.93             137.29        3.364         63.85           104
ss_105c  11.57        0.429       4.95             123.19        2.980         59.18           102
ss_0c    11.50        0.435       5.93             127.96        3.026         61.46           101
ff_0c    12.86        0.444       6.73             143.30        3.726         64.33           112
ff_105c  10.86        0.464       5.10             140.27        3.319         66.27           95
=======  ===========  ==========  ===============  ============  ============  ==============  ===========

With the first reference, four unit sinks in one stack, and with a reference of 16 units, the common
mode moved by more than 20 mV at some corners in runs of the same bench on those cells, which were not
committed, and the shift fell as the reference grew to 32 and 48 units.

The 16-unit reference also stopped two other benches:

- Each half had both gates parked at vdd while its unit was off, so the node between the two devices
  floated on leakage, and a 1-fin upper device leaks a third as much as one of 3 fins. Started from the
  first seed's nodeset, the slicer bench's front-end operating points at ff_0c fell back to gmin stepping,
  source stepping and the transient operating point, and took minutes a seed instead of seconds. The upper devices now stay on ``vbleed``, which holds the node at vdd.
- The lane's tap-weight deck ``tap_weights_t2cm`` at ss_105c failed every stepping method, and the
  transient operating point diverged ("timestep too small", node ``iref``). The reference's 64 instances
  each bring their own internal nodes to the cold operating point. The decks without mismatch (lane, tap
  weights, the summer bench's nominal and compression decks) now fold identical transistors on the same
  nodes into one with ``m`` (``parallel`` of ``merge.merged_summer``), which is exact without mismatch. The
  reference is then four devices in those decks and the main pair four instead of 32, and every tap-weight
  deck at ss_105c converges by dynamic gmin stepping. Note that these cold operating points stay sensitive
  to small changes: with the 16 instances unfolded, the same deck converged with 3 fins on the upper
  devices and failed with 1, and with the present cells the same deck fails at ss_0c. ``blocks.tap_weights``
  therefore starts every deck with finer gmin steps (``gminfactor=3``) and falls back to the default steps
  (see Model bench run time). The lane and model benches run these decks at every corner.

With these cells the lane at ss_105c (``signoff sim signoff/coast.toml lane --corner ss_105c``, transistors)
compared 278 bits with 0 errors, with an eye of 126.9 mV, 0.270 pJ/bit and a model error of 3.2%, in 2581
CPU seconds. The slicer bench at ff_0c (``signoff sim signoff/coast.toml slicer --corner ff_0c``,
transistors, 40 seeds) spent 7.0 CPU seconds on the front end of the second seed, against 89.1 s for the
first, which starts cold, and 4.6 to 9.0 s of wall time on each later seed. It cost 1475 CPU seconds in all,
no calibration failed, and the worst residuals at full codes were 17.7 mV at the slicers' common mode and
32.7 mV at the decision point, so offset_trimmed stays open.

The summer bench cost 71 to 85 CPU seconds before the trained and full settings. With them it cost 109 to
124 s a corner in the CI run of commit d5d402f (nominal operating points 22 s, seeds 85 s and compression
8 s at tt_25c), above its budget of 100 s. The reference adds 192 transistors to every seed deck, and the
trained and full settings add four decks a seed, one of them the full-code deck of 1517 transistors. The
seed decks take about 6 Newton iterations each. Leaving the reference's draws out of the tap settings
saved little and moved a seed's tap-1 span by a few millivolts, so the draws stay. Each seed draws every
device once for all its settings. Three changes bring the bench within its budget:

- Only the first decision level of code 0 and of the full codes is solved from scratch. Every other
  nominal operating point starts from the nearest setting solved before it, each merged unit from a solved
  unit of the same tap and state, and each second decision level from the nearest second level solved.
  Started from its own first level, a flipped history tap or the full codes fell back to gmin stepping.
  These 18 points now take 7 to 10 Newton iterations each instead of 500 to 600.
- The compression sweeps start half a step below 0, from the nominal operating point with the same codes,
  because no figure reads the negative side. The run of ones took 60 Newton iterations instead of about
  2,000 at tt_25c, while at ss_0c its first point still fell back to gmin stepping.
- Each seed solves the bleeder reference with its own draws in its two decks at code 0. The other 18
  decks leave the reference's transistors out and hold ``vbleed`` at that seed's value at code 0, moved by
  as much as the nominal ``vbleed`` moves between code 0 and their setting. That move is a few microvolts,
  from the leakage of the gates that the codes turn on. A nodeset at the held value keeps Newton at the
  iterations it took with the reference.

Run side by side on one core of a busy machine, the bench before and after these changes took 105
and 76 CPU seconds at tt_25c, with every figure the same except ``cm_shift_mv`` (11.551 and
11.549 mV). The table compares ``signoff sim signoff/coast.toml summer --corner C`` (transistors, 20
seeds) with the CI run of commit d5d402f. Every figure that is not listed was the same to the printed
digit. At ff_105c both benches ran outside signoff with that corner's header and cells, on the machine of
the other runs, and ``cm_shift_mv`` moved from 10.792 to 10.803 mV, ``tap1_span_mv`` from 140.311 to
140.315 mV, ``bleed_offset_mv`` from 5.093 to 5.094 mV and ``compression_db`` from −1.380 to −1.370 dB. Every figure agreed within 0.02 mV, and the
compression within 0.01 dB.

=======  ==============  ===============  =============================
Corner   CPU s, before   CPU s, after     Figures that moved
=======  ==============  ===============  =============================
tt_25c   124             70               cm_shift_mv 11.551 to 11.549
ss_0c    113             70               cm_shift_mv 11.500 to 11.488
ss_105c  112             66               cm_shift_mv 11.508 to 11.488
ff_0c    109             76               none
ff_105c  88              69               four, listed above
=======  ==============  ===============  =============================

In the sign-off run of CI at commit 24e2842 the five summer runs took 79 to 86 CPU seconds and the five
runs of the tap_sink_stack fault 69 to 83, within the budget of 100. With ``tests/faults/tap_sink_stack.patch`` applied to a copy of the tree, the bench gave
``tap1_step_mv`` = 5.777 mV at ss_105c, so tap1_step still fails.

Tap step uniformity
-------------------
The plan asks for a tap-1 step uniform within 10% over the code. The step falls as the code rises, for
three reasons: the tap-1 tail falls as the switch pair carries more current, which takes compliance from
the sinks; the bleeders on the lower output lose headroom; and the main pair's drain on that side nears
triode, so its output conductance loads the summer. The enable switch at 2 fins, stacked bleeders and
sinks gated from ``vbn`` reduced the fall, but it is still more than 10% at the slow corners (see the
summer bench's least and mean step in the README). The step limit and the span limit are judged directly
over 20 seeds, so the uniformity is a design aim, not a row.

Level DAC reach
---------------
A 1-fin level pair against the 4-fin main pair reached only 68.5 mV at the summer output at ss_105c, below
1.25 times the main cursor, and it compressed (the step fell from 1.46 to 0.85 mV over the code at tt_25c).
The pair is now 3 fins with a 276 mV ladder (attenuation 0.20). ``benches/slicer_levels_tb.sp`` bisects
the summer-side input at which the error slicer flips, so its reach is referred to the summer output. It
gives 188.5 mV at tt_25c and 165.4 mV at ss_105c, and 156 mV or more at every corner and at every crossing
of ``doc/crossed_corners.rst``. A 4-fin pair with a 207 mV ladder gave 170.7 mV but loads the data slicers
more. The data slicer's clock to q at 15 mV rose by 0.3 ps (39.8 ps at tt_25c, 53.7 ps at ss_105c in
``benches/sa_slicer_tb.sp``). The trim shares the slicer's tail, and at 0.56 attenuation it reached only
±145.6 mV at ss_105c and ±150.1 mV at ss_0c, so it is now 0.67. Level and trim do not add exactly at large
inputs: at level code 63 the ±128 trim span is about 20% larger than at code 0, because the main pair
compresses.

The slicer steps differ by corner (level 2.5 to 3.6 mV, trim 0.63 to 0.92 mV a code), so the model and
lane benches measure them at their corner with ``blocks.slicer_levels`` and give them to the model and to
the logic's registers.

Tap switch pairs
----------------
The switch pairs of taps 2 to 5 had 12 fins on one side and 8 on the other. Both sides now have 12. The
asymmetry was not the main cause of the +30.9 and −40.9 mV of ``benches/rx_summer_tb.sp``: a single tap
gives ±44.2 mV, and the bench's case drives every tap the same way with tap 1 at full code, where the
output is so unbalanced that the low side's switch has little drain voltage (its tail falls to 0.222 V
against 0.328 V). That case now gives +31.6 and −41.5 mV at tt_25c and +27.4 and −36.5 mV at ss_105c.

History captures
----------------
Each data latch drives the other summer's tap-1 pair directly and reaches its own tap-2 pair and its
capture flip-flop through ``hist_inv``, so both latch outputs carry equal loads. Each decision is captured
on its own clock edge (``he3``, ``ho3``), and a second flip-flop on that phase gives tap 5 of the other
summer. A flip-flop on the other phase gives tap 4 of the own summer and feeds the deserialiser, so no
latch output is captured on the other phase. The error decisions are captured and retimed the same way.

======================  =========================================  =====================================
Tap                     Summer E (bit n)                           Summer O (bit n)
======================  =========================================  =====================================
1, d(n−1)               latch O (``qo``)                           latch E (``qe``)
2, d(n−2)               latch E through ``hist_inv`` (``ie``)      latch O through ``hist_inv`` (``io``)
3, d(n−3)               ``ho3``, ``io`` captured on clk_n          ``he3``, ``ie`` captured on clk_p
4, d(n−4)               ``he4``, ``he3`` retimed on clk_n          ``ho4``, ``ho3`` retimed on clk_p
5, d(n−5)               ``ho5``, a second flip-flop on clk_n       ``he5``, a second flip-flop on clk_p
======================  =========================================  =====================================

Deser E takes ``he4`` and ``hee4`` on clk_p, and deser O takes ``ho4`` and ``heo4`` on clk_n. Both streams
reach the deserialisers 2 UI later than before, so the word alignment is unchanged.

``make captures`` finds the flip-flops' setup and hold times by bisection and then times the slicers,
latches and every flip-flop on their clock buffers, with bits at 15 mV and at 300 mV in both directions, at
ss_105c and ff_0c with wires at 1 and 2. As first rewired, deser O's data input had 4.85 ps of setup at
ss_105c with doubled wires, because the deserialiser flip-flop needed 57.4 ps of setup for falling data.
Its two master PMOS went from 1 to 2 fins, which brought that setup time to 36.5 ps. The least margins are
now 25.5 ps of setup (``he4`` at ss_105c, wires doubled) and 12.7 ps of hold (``rst2`` at ff_0c), against
the 5 ps the plan asks of every capture. The lock has no row for this bench yet.

Training dither and tracking step
---------------------------------
The error slicers compare with dLev ± Δ, and a sample inside ±Δ gives the sign-sign LMS no gradient. On
the tt_25c pulse of the model bench the logic trained with the register's first reset value of Δ = 24 mV left tap
2 two codes high and tap 5 at 0 (codes 14, 10, 5, 4, 0 against about 15, 8, 5, 3, 2 for the cursors). With
Δ = 8 mV taps 3 and 5 wandered (16, 7, 8, 3, 6) and the least M_e stayed above its limit of 0.5, because
most samples then lie outside the dither. With Δ = 16 mV it trained to 15, 7, 5, 2, 1. The model and lane
benches train with Δ = 16 mV, set through DITHER_DELTA from the trim step of their corner. The register
now resets to 21 codes (15.75 mV at the nominal 0.75 mV a code), so a slice trained at its reset values
trains as the benches do (DR24).

In tracking the logic divides the LMS step by 2^track_shift. At the reset value of 2 the statistical eye of
the model bench's temperature sweep at tt_25c fell to 51.8 mV at 45 °C, below the eye with the codes held
from 0 °C (85.9 mV), because taps 2 to 5 wandered by a few codes. With a shift of 4 the least tracking eye
over the sweep was 75.7 mV. The benches use 4.

Tracking eye at ss_0c
---------------------
The model bench sweeps 0 to 105 °C at its corner's process, supply and passives. At ss_0c (rscale 0.85)
the clock-stopped pulse falls from 74.6 mV at 0 °C to 58.3 mV at 105 °C, where the corner becomes the
``ss_105c_fastrc`` crossing of ``doc/crossed_corners.rst``, whose buffer gain is −1.94 dB. Cursors taken
at the trained phase and cancelled exactly would give a statistical eye of 90.8 mV at 0 °C and 68.5 mV at
105 °C. The trained codes give less, and the least tracking eye falls below the specification's 50 mV:

================================================  ==================  ================  ==========
Attempt (model bench at ss_0c)                    Least tracking eye  Eye at the corner Train
================================================  ==================  ================  ==========
tracking step 1/4, dither 16 mV (tt_25c only)     51.8 mV at tt_25c   103.9 mV          14.3 µs
tracking step 1/16, dither 16 mV                  42.1 mV at 105 °C   77.9 mV           14.8 µs
tap accumulator doubled, tracking 1/16, 16 mV     42.5 mV at 105 °C   71.3 mV           16.2 µs
tracking step 1/16, dither 10 mV                  51.7 mV at 100 °C   76.6 mV           14.8 µs
tracking step 1/16, dither 11 mV                  45.0 mV at 105 °C   83.0 mV           14.8 µs
tracking step 1/16, dither 12 mV                  45.9 mV at 105 °C   78.4 mV           14.8 µs
================================================  ==================  ================  ==========

The same three dithers at the other four corners (``make model-trial``, tracking step 1/16): with 12 and
11 mV every other corner trains and tracks above 60 mV, but with 10 mV the tracking run at ff_0c fails its
training on the least M_e (more than a quarter of the counted error samples lie outside the dither), so
the model bench fails there.

The sign-sign LMS leaves the taps a code or two from the cursors, and at the small eye of the hot corner
that costs more than the 8 mV or so that the eye can spare. A smaller dither gives the LMS more samples
with a gradient, but the least tracking eye does not follow the dither: 10 mV passed at ss_0c and failed
training at ff_0c, 11 and 12 mV missed at ss_0c, and 8 mV failed training at tt_25c. The benches keep
16 mV, and row tracking_eye stays open in ``signoff/pending``. The attempts above ran on the previous tap
unit and took the clock-stopped pulse from a full-swing step. With the present unit, the slicer thresholds
from resolved decisions (see Slicer thresholds in the model) and the small-signal pulse (see Model
agreement), the least tracking eye at ss_0c is 56.4 mV at 16 mV, and row tracking_eye is met at every
corner. ``make model-trial CORNER=ss_0c DITHER=10
TAP_SHIFT=4 TRACK_SHIFT=4`` repeats an attempt (the first used a tracking shift of 2).

Slicer thresholds in the model
------------------------------
The model's slicer thresholds come from a bisection of short transients, one clock edge a trial. The first
version read the slicer outputs 55 ps after the edge. Near threshold a StrongARM takes longer than that at
the slow corners, so an unresolved trial was read from its reset state, and between the model bench runs
of commits 04061ac (CI) and 20711fb, whose summer common mode differed by 3 mV, the data slicer's
threshold at tt_25c moved from −9.5 to +11.2 mV. In the lane bench runs of commits 20711fb and
d906859 the model took systematic offsets of 10 to 25 mV that the slicers do not have, the logic trained trims against them, and the trim step came out anywhere
from 0.53 to 1.43 mV a code. A trial now runs until both slicers have regenerated (outputs 0.3 V apart) and at most to 250 ps
after the edge, and one still undecided then fails the bench (see Model bench run time). The data and error
slicers' offsets are now within 0.1 mV of zero at every corner, as they must be without mismatch, and the
trained trims are within one code of zero.

Offset at the decision point
----------------------------
Calibration shorts the input and trims each slicer with every tap at 0, so the trim cancels the offset of
the buffer, the summer's main pair and the slicer together. What matters afterwards is the threshold
where a slicer decides, the decision point, at which the input equals the taps' sum and the summer outputs
balance. The front end compresses there, so part of its offset returns, and the bleeders that follow the
code add their own mismatch.

The slicer bench therefore judges offset_trimmed over its 40 seeds in the calibration state and, for two
code sets, with the input at 0 and at the decision point of both polarities, each with the slicers at
that state's own common mode. The first set is the corner's own trained codes, typed into the bench from
the model bench's training at that corner. The second is the reach set (29; 13, 9, 5, 7), every tap 25 %
above its largest code trained at any corner, about 125 mV of tap level at the summer output against
92 mV for the largest lane (ff_0c). Row codes_within_reach holds every lane's trained level at or below
the reach set's, so the judged set bounds the codes that the lane runs with. Codes reached while tracking
over temperature, and at doubled wires, are counted by no bench. The bench finds each set's decision point
once a corner on the front end without mismatch, by a DC sweep of the transmitter's open-circuit
differential level, and prints it beside the transmitter's largest DC level.

The sign-off run of CI at commit e4a25b1 (transistors, 40 seeds a corner) gives these worst residuals and
decision points:

==========================================  =======  =======  =======  =======  =======
Worst residual over 40 seeds (mV)           tt_25c   ss_105c  ss_0c    ff_0c    ff_105c
==========================================  =======  =======  =======  =======  =======
trained codes, input at 0                   3.56     2.84     3.04     4.80     3.34
trained codes, decision point               4.06     3.25     4.77     5.25     3.71
reach set, input at 0                       4.45     4.38     4.47     5.45     4.67
reach set, decision point                   5.32     6.06     7.60     7.59     5.61
trained codes' decision point (mV open      191.1    209.8    237.6    182.6    188.0
circuit)
reach set's decision point (mV open         312.1    337.2    400.3    256.5    416.7
circuit)
==========================================  =======  =======  =======  =======  =======

Every corner is within the specification's 10 mV, and the 6 mV stretch is missed at ss_105c, ss_0c and
ff_0c, each at the reach set's decision point. Every decision point lies inside the transmitter's largest
DC level of 528 mV.

At the two input-0 states the bench takes the found code's threshold at the calibration's common mode,
not at the state's own, because those operating points are solved with cal asserted and record no common
mode. Only the decision points are bisected again at their own common mode. The summer bench bounds the
common-mode change over all codes at 10.8 to 12.9 mV with mismatch, and at the decision points a shift of
up to 7.4 mV moved the worst residual by about 1 mV or less, while the input-0 figures lie 0.9 to 3.1 mV
below the decision points' at every corner, so they do not set offset_mv. Bisecting the input-0 states at
their own common mode is not built.

The transmitter's largest DC level with its fixed taps (−0.07, 0.83, −0.10) is 0.66 of its 800 mV swing,
528 mV open circuit, and the specification's channel keeps every decision point within about 197 mV open
circuit. An earlier bench also judged every tap at full code, whose decision point lies at 713, 896, 1068,
549 and 1079 mV open circuit at tt_25c, ss_105c, ss_0c, ff_0c and ff_105c, beyond anything the transmitter
can send, and a channel that needed those codes would leave no eye at the cursor. Those states are no
longer judged. Their residuals in the sign-off run of CI at commit 667b5fd (transistors, 40 seeds a
corner, with the trained set of that bench at (16; 7, 5, 2, 0)) are kept here:

==========================================  =======  =======  =======  =======  =======
Worst residual over 40 seeds (mV)           tt_25c   ss_105c  ss_0c    ff_0c    ff_105c
==========================================  =======  =======  =======  =======  =======
trained codes, input at 0                   2.65     2.14     2.37     3.45     2.60
trained codes, decision point               3.66     3.32     3.59     4.66     3.20
full codes, input at 0                      14.87    12.48    12.43    17.75    13.60
full codes, decision point                  18.92    19.93    19.60    32.73    21.47
full codes, decision point, slicers at the  18.46    19.47    19.12    32.41    20.99
calibration's common mode
==========================================  =======  =======  =======  =======  =======

At the full codes' decision point the summer's output common mode was within 9.6 to 15.6 mV of the one in
calibration, and holding the slicers at the calibration's common mode changed the worst residual by less
than 0.5 mV, so nearly all of it was the front end's. With the former bleeder reference of four unit sinks
the common mode moved by up to 63.5 mV, and the worst residual was 42.1 mV
(``signoff sim signoff/coast.toml slicer --corner tt_25c`` on commit ee63db6).

These were tried against the full codes' residual:

- Bleeder halves of two stacked devices, each with its own draw, so each half averages two draws. In a
  one-off operating point over six seeds at tt_25c with draws on the bleeders alone, which no target
  repeats, the offset at full codes moved by at most 6.6 mV.
- The buffer's and the main pair's input devices and tails split into instances (see Chain offset and the
  trim's reach). In the slicer bench at ff_0c the worst full-code residual at input 0 was still 21.8 mV,
  and its worst seed needed a trim code of only −25, so the residual does not follow the trimmed offset
  alone.
- A front end whose gain at the full-code decision point stays within 5 % of its gain at calibration.
  Three sizings were run as DC decks at the five corners, which no target repeats: PMOS current sources
  that carry part of the buffer's and the main pair's current, the same with the termination's common
  mode raised to 0.5 V, and resistor tails. None came within 5 % at any corner.
- The bleeder reference split into 48 unit instances (see Bleeder reference). It brought the common-mode
  shift at the full codes' decision point from 63.5 mV to 11.6 mV at tt_25c and the worst residual there
  from 42.1 mV to 18.9 mV.

The linear front end fails for a reason that sizing cannot remove. A stage whose loads carry its whole
current steers the fraction x = v / (2·V_R) of its tail to swing its output differentially by v, where V_R is the
drop across one load at rest. The output common mode holds V_R at about 0.22 V in the buffer (430 Ω at
0.5 mA) and 0.25 V in the summer (340 Ω at 0.72 mA). With every tap at full code both stages must swing
close to 300 mV at the decision point, so x is 0.6 to 0.7 whatever the current.

An offset DAC ahead of the compressing stages would not rescue the full codes either. At their decision
point the buffer keeps 0.57, 0.28 and 0.20 of its calibration gain and the main pair 0.70, 0.63 and 0.74
(tt_25c, ss_105c, ss_0c), so the two stages' offsets return in different shares. A linear fit on the CI
seeds of 667b5fd, within 1 mV of the bench, leaves 9.8 to 11.2 mV with one DAC for each main pair and 6.8
to 11.5 mV with one at the buffer. Both need three settings, while a shorted input gives two
observations, and a 100 Ω short at the summer output, which trimming after the slicers would need, takes
65 to 100 fins a side. These figures come from the design review's fits, which no target repeats. No
such DAC is built.

Chain offset and the trim's reach
---------------------------------
With one instance for each input device and tail of the buffer and the summer's main pair, each of those
carried a single threshold draw whatever its fin count, and in the CI run of commit f0c4b11 the slicer
bench's largest trim code over 40 seeds was 235 of 255 at tt_25c. At ff_0c the calibration of two of 40 seeds ran off the end of the trim
(DR3). The buffer's input devices are now five instances of 10 fins and its tails two of 31, and the
summer's main pair and tails eight instances each, with the same fins in all. At ff_0c the largest code
fell to 163 and no seed failed, and over the five corners of the sign-off run the largest code is 149 to
163 and the least reach 125.2 mV (ss_0c).

Slicer bench run time
---------------------
The slicer bench runs 40 seeds of the whole calibration chain, every transistor with its own draw. A
transient of the whole chain costs about 45 CPU seconds a simulated nanosecond, so the bench splits the
chain: the front end and summer are static during calibration and come from operating points (started
from the first seed's solution, about 3 s a seed), the trim DACs from one operating point a code, and
each slicer's search from a small deck of clock buffer, slicers, DACs and latches fed behind the summer's
output resistance, with the same device paths and draws. The split leaves out kickback between the slicers and into the
summer. A trial is one transient that ends once both slicers have regenerated, or once both lie 0.2 V
apart after 100 ps, and code 0 and the ends take 8 trials each.

Three cuts came with the two code sets. The decision deck is one DC sweep that walks through every state
the first seed needs and saves a listing at each, so the first seed's front end starts from those
solutions in about 6 CPU seconds instead of about 90 cold (a separate ``op`` after another state's
solution took more iterations than a cold one). The code drivers' inputs in that deck pass slowly through
their switching point, which removed its fallbacks to gmin stepping. The thresholds at the decision
points' common mode are bisected over ±15 mV in 8 trials, the same 0.12 mV resolution as ±60 mV in 10,
and a threshold at an end of that bracket is bisected again over ±60 mV. In the sign-off run of CI at
commit e4a25b1 a corner took 1178 to 1534 CPU seconds, 1448 at ss_0c and 1534 at ss_105c against the
plan's 1300 (``signoff/pending``, slicer_run_time). About 90% of the time is in the slicer trials, about
55 a seed at 0.4 to 0.5 CPU seconds each.

Four further cuts keep every bisection's start, trial count and resolution, so each threshold lands on the
same grid as before:

- A trial that has not resolved at 100 ps runs on in the same transient, where it used to be started
  again from 0 to 250 ps. At ss_105c most trials near a threshold take 100 to 150 ps. On the found-code
  deck of seed 5 from the CI run of d5d402f, run again by hand, the Newton iterations (ngspice ``rusage
  totiter``) fell from 10,884 to 7,635, and to 7,401 once a trial past 100 ps also stops as soon as both
  slicers lie 0.2 V apart, the state that the old rule read at 100 ps. The decks of code 0 and the top
  end kept their count (2,702 and 2,666), because their trials seldom pass 100 ps. Every bracket of the
  three decks came out as before.
- The vote at the calibration offset at code 0 and at each end follows from the threshold just bisected
  at that code whenever the offset lies outside its last bracket, and is simulated only otherwise. This
  saves up to three trials a seed.
- The thresholds at the decision points' common mode lay within 2.3 mV of the found code's threshold at
  every seed and corner of that CI run. Their bisections take the decision of a middle more than 3 mV
  (COMMON_PRIOR) outside the found code's bracket without a trial, which skips one or two trials each. A
  last bracket that touches or crosses that window might rest on an assumed decision, so it is bisected
  again in full over ±15 mV and the log says so.
- Each trial saves only the outputs and the two difference nodes that its stops and decisions read.

The CPU lines of the slicer bench before and after, from ``signoff sim signoff/coast.toml slicer --corner
C`` on transistors (before from the CI run of d5d402f with eight benches at a time, after from two runs
side by side on a machine of 8 cores at a load average of 7 to 10):

=======  ===============  ===============  ======================  ======================
Corner   Before (CPU s)   After (CPU s)    Decision deck before    Decision deck after
=======  ===============  ===============  ======================  ======================
ss_105c  1632             1213             34.9                    22.3
ss_0c    1544             1231             113.1                   79.4
=======  ===============  ===============  ======================  ======================

Every printed figure of both corners is unchanged (offset_mv 6.063 and 7.597 mV, trim_range_mv 134.96
and 125.2 mV, largest_code 152 and 149, the decision points and levels) except trim_step_mv at ss_0c,
1.146 mV before and 1.154 mV after. Of the 960 bisected thresholds of the two corners, two
moved by one step of their own resolution, because one trial of each decided the other way: the low end
of seed 18's error slicer at ss_0c (1.95 mV, which sets that trim_step through its gain) and one
common-mode threshold of seed 34 at ss_105c (0.12 mV, a residual of 4.60 mV that became 4.72 mV, below
the corner's worst). Which of the changes flipped those two trials was not traced. CPU seconds on that
machine varied by up to 30 % between identical runs, so the cuts were compared by Newton iterations, and
tt_25c, ff_0c and ff_105c were not run after the change.

Tried and not kept: reading a decision as soon as the outputs lie 0.3 V or 0.15 V apart, before 100 ps,
cut the found-code deck's iterations by a further 3.5 % and 9 % (7,372 and 6,967 against 7,635), but
reads the slicer before it regenerates.

Not run, for lack of time:

- Starting each end's bisection from a fit on the code-0 threshold. Over the CI seeds of d5d402f such a
  fit left 20 to 36 mV rms and up to 134 mV, so it would skip about one of eight trials.
- Scaling the search's predicted flip. In a sample of those CI seeds at ss_105c the first probe lay 0 to
  11 codes past the flip, mostly toward larger codes, and the search took 5.4 probes a seed on average.
- Merging the front-end runs. Each takes 7 to 10 Newton iterations on its 1,479 devices, so most of its
  0.35 CPU seconds is setup, and one state's solution is a poor start for another's.

In the sign-off run of CI at commit 24e2842 the five slicer runs took 1115 to 1294 CPU seconds (1294 at
ss_0c), within the budget of 1300 but with little margin.
