# Adaptation logic

The logic `rx_logic` (rtl/) runs on `clk_word` and sees the slice one word at a time. Every data bit, `err_e` and `err_o` are taken on the rising edge of `clk_word`. The deserialisers change as `clk_word` falls (deser E) and one UI later (deser O), so the rising edge comes about 600 ps after either change and always takes the two halves of one word together. No input is taken on the falling edge, because a flow that repairs hold there could pair an even half with the previous word's odd half. Every block works on that captured word, so every count and time-out is in words. The release of `rst_n` is synchronised by two flip-flops, and after reset the sequencer is idle with `cal` low, taps and level at 0 and trims at 0. Only those two flip-flops take `rst_n` itself. Every register whose value reaches an output or the register read-back (the settings, the output codes, the trims, the LMS codes, the PRBS lock and count, the sequencer state and the status figures) is cleared on the clock while the retimed reset is low. A clear keyed on `rst_n` would never see an edge, because `clk_word` stops while the dividers are held, and the retimed reset stays low for two rising edges after the release. Counters, votes, accumulators and the dividers carry no reset. They are cleared by start, by their own clear or while training is off, and the sequencer holds the LMS clear through reset so that no unknown sum can move a code. No flip-flop other than the synchroniser has an asynchronous set or reset, which in the ASAP7 flow would cost each one a tie cell.

You write the settings first and then write 1 to the start bit of CONTROL. The sequencer then runs offset calibration, training in windows and the freeze, and stays in the trained state with the mode that MODE selects. Each step is described below, and the registers are listed in the register table of the README.

Every path closes within one word clock at the slow corner. The LMS takes a word's two samples as one signed step, and the window evaluation runs as a sequence of one-word steps after each window, as described below.

## Offset calibration

While calibration runs, `cal` is asserted, `dlev` is 0, the tap outputs are 0 and no dither is applied. Each of the four slicers has its own majority vote over CAL_VOTE_WORDS words. A data slicer votes with the eight bits of its own stream in each word and an error slicer with its one bit. Each word's votes are registered before they are summed, and one more word is then taken to decide from the sums alone. A sum saturates at ±4095, which only a data slicer's vote of more than 511 words can reach. The vote ends once its word count reaches CAL_VOTE_WORDS, so a smaller value written while a vote runs ends that vote at the next word. When most decisions were 1 the code steps down by one, and when most were 0 it steps up by one. After each decision, SETTLE_WORDS words and one more for the vote register are skipped so that the new code has settled before the next vote starts. A slicer has converged when its vote changes sign or is a tie, and its code is then held. Calibration fails when a code is at -256 or +255 and the vote still asks for a step beyond it. Training starts when all four slicers have converged.

## Training

The LMS engine runs sign-sign LMS on the two error samples of each word. Only samples with d(k) = +1 update. For `err_e` (bit 14) the regressors are d(k-1) = data[13] to d(k-5) = data[9], and for `err_o` (bit 15) they are data[14] to data[10]. For each tap, the word's two samples give one signed step from -2 to +2, which is registered and added to an accumulator of size 2^tap_shift in the next word. When the sum reaches the size, the code moves by one in the word after, and the accumulator restarts at 0, or at ±1 when a step of two passed the size by one, so that no count is lost against taking the samples one at a time. dLev has its own accumulator of size 2^level_shift that adds e(k). The sizes are limited to 2^1 to 2^15, tracking included, so that a code moves at most once a word and each thermometer output changes by at most one bit a word. The freeze load is the only exception. Codes stop at their ends (0 to 63 for tap 1 and dLev, -15 to +15 for taps 2 to 5). The codes thus move two words later than in `hardware_lms` of coast/lms.py, which applies each sample at once.

The error slicers' trims carry the dither. The sign s starts at +1 and alternates every DITHER_WORDS words. In the first SETTLE_WORDS words after each change, no LMS update is made and no sample is counted.

Training runs in windows of N words, each divided into 16 sub-windows of N/16 words. A counted sample is outside when e = +1 with s = +1, or e = -1 with s = -1. The M_e of a sub-window is twice the count of its outside samples divided by the count of its samples, at 1/256, and a sub-window without counted samples gives M_e = 0. The M_e of a window is the sum of its 16 sub-window values, which is their mean in units of 1/4096. V_e is the variance of the 16 sub-window values.

Each window also counts how many of its error samples agree with the next decision, e(k) = d(k+1). The sample of `err_e` is paired with bit 15 of the same word and the sample of `err_o` with bit 0 of the next word. The agreement is (agree - disagree) / paired, in units of 1/4096, so a good channel, whose error does not depend on the next bit, reads near 0. A channel that locks one bit late (h1 above the main cursor, so that the data slicer repeats the previous bit and the taps train to that) reads far from 0, because its error sample carries the next bit. A window without paired samples reads -4096.

## Window evaluation

Each sub-window's M_e (x) comes from a serial divider in 10 words. V_e is kept as 16 times the sum of x² less S², where S is the sum of the window's values of x so far. Each new x adds x(15x - 2S) to it by a serial shift and add over the 9 bits of x, which ends 20 words after its sub-window, before the next x arrives at word 27 or later. At the end of each window its agreement counts are held, and so are its tap set and dLev as the rounded mean of their values at the window's 16 sub-window ends, so that the kept set is the one that the window's figures describe rather than the last step of the weak taps' wander. The paired count is not counted on its own, because it equals the count of samples less the window's last odd sample plus the previous window's last one.

The window evaluation is a sequence of one-word steps counted from the window's last word. A second serial divider first takes the window's rate of counted samples, which is judged at word 15, and then the held agreement counts, whose result is ready at word 31. The least M_e, the plateau, the margin bound, V_e against that of the kept set (on the adder of the shift and add) and the choice of the kept set follow in words 21 to 24, once the last x is in V_e and before the next window's first sub-window can change it. The status figures therefore change 21 to 24 words after the window's end and the agreement figures at word 31. The freeze checks are made at words 51 and 52, so the sequence ends long before the next window, and the LMS keeps running meanwhile.

A window's set is kept when its M_e is within ME_MARGIN of the least M_e seen so far and its V_e is no greater than that of the kept set. The kept set is replaced in any case once its own M_e is no longer within the margin of the least M_e. The set that is frozen is the kept set, not the last one, so the early windows in which tap 1 is still far from its value (M_e near 1) are never frozen.

Training ends early when the least M_e has not dropped by more than ME_MARGIN for SETTLE_WINDOWS windows in a row. It ends in any case after WINDOW_LIMIT windows, which is a time-out failure unless SETTLE_WINDOWS is 0.

## Freeze and modes

At the end of training, the kept set is loaded into the LMS codes, and the checks below are made on the kept set and its own window, in this order. The first that applies sets `failed` and its cause, otherwise `trained` is asserted.

| Order | Check | Cause |
|---|---|---|
| 1 | tap 1 of the kept set at 63 | 3 |
| 2 | agreement of the kept window or of the last window farther from 0 than AGREE_LIMIT | 7 |
| 3 | M_e of the kept window above ME_LIMIT | 4 |
| 4 | 4·dLev - DITHER_DELTA below 4·DLEV_MIN, because a trim code is a quarter of a level code | 5 |
| 5 | the stopping rule not met | 2 |

A window that counts fewer than MIN_ONES samples per 1024 of its own words stops training with cause 6, about 15 words after its end. The count is judged against the window's own length, so a window shortened by a write of WINDOW_WORDS during training is held to the same rate of samples. A write of WINDOW_WORDS takes effect at the next sub-window, and every count that ends a step (a vote, the dither hold, the window limit, the stopping rule) is compared with its setting by greater-or-equal, so a setting written below a running count ends that step instead of letting it run on. After a training failure the kept set stays loaded, so you can read it back.

| MODE | Trained state |
|---|---|
| 0 frozen | codes held, LMS off |
| 1 tracking | LMS on, both accumulator sizes multiplied by 2^track_shift |
| 2 bypass | all tap outputs 0, codes kept and read back, LMS off |

MODE is applied at once and can be changed at any time. Bypass does not act during training, so a run started in bypass still trains its codes.

## Figures of a good channel

The model bench (`make sim BENCH=model CORNER=...`) trains the logic at every corner on the model of that corner's block simulations, with a 16 mV dither. The table gives the M_e and the agreement at the freeze, which the logic reads back in ME_BEST, ME_LEAST, AGREE_BEST and AGREE_LAST.

| Corner | M_e of the kept window | least M_e | agreement of the kept window | agreement of the last window | windows |
|---|---|---|---|---|---|
| tt_25c | 0.243 | 0.203 | +0.364 | +0.139 | 11 |
| ss_105c | 0.214 | 0.173 | +0.108 | +0.108 | 11 |
| ss_0c | 0.196 | 0.157 | +0.302 | -0.013 | 10 |
| ff_0c | 0.310 | 0.276 | +0.198 | +0.198 | 11 |
| ff_105c | 0.129 | 0.129 | +0.022 | +0.033 | 11 |

The figures come from `signoff sim signoff/coast.toml model --corner tt_25c,ss_105c,ss_0c,ff_0c,ff_105c --at wscale=1` on commit 8bbbeef, read from each run's `train/result.json`. They are figures of the statistical model's word-level slice with 1 mV rms noise, not of transistors.

The agreement of a good channel moves from window to window as the weak taps wander, and its kept window reads up to +0.36 in the table above and +0.30 in the logic bench's good channel. A likely cause is that PRBS7 makes the next bit the exclusive or of the bits six and seven before it, so that residual ISI on those bits correlates with it. In the logic bench the two late locks read +0.38 and +0.42 in their kept windows at short windows, because their least M_e falls on the window in which dLev first settles on one cluster of ones, and +0.99 and +1.0 in their last windows. At the default windows both windows read +1.0. The freeze therefore judges the last window's agreement as well as the kept window's. M_e alone cannot separate the two, because a good channel's M_e reaches 0.26 at ff_0c at this dither (DR28), while a short window of a late lock can read below 0.5.

A first pre-cursor h−1 raises the agreement of a good channel too, because its error then depends on the next bit. AGREE_LIMIT therefore resets to 0.85 (3482), between the good channels and the late locks, whose last windows read 0.99 to 1.0 at short and default windows. The logic bench trains its good channel with h−1 of 12 mV (agreement +0.33 in the kept window) and 16 mV (+0.61) at the reset values, while single trainings of the same model through `coast.logic_sim.train`, which no target repeats, fail at 18 mV on M_e (cause 4, agreement +0.82) and at 20 mV on the agreement (+0.94). A good channel therefore trains up to a first pre-cursor of about 17 mV.

The M_e columns of the table above were taken while a window's M_e was the ratio of its whole counts. The sum of sub-window values reads slightly differently, and the table has not been rerun since.

## PRBS7

`prbs7_gen` makes 16 bits a word of x^7 + x^6 + 1, bit 0 first, with the bit order of `coast.tx.prbs7`. `prbs7_chk` compares each received word with the word predicted from the last seven received bits. It locks on the first word without a mismatch and then predicts from its own state, counting mismatched bits in a saturating 16-bit counter. A word with eight or more mismatches drops the lock, and the checker reloads from the received bits. Writing prbs_clear clears the count and the lock.

## Checks

`make synth` lints the sources with Verilator (-Wall), synthesises `rx_logic` with Yosys (read_slang) and fails on any warning, latch, undriven or multiply driven net. It prints the cell count. `make reset-test` runs the Icarus reset test, which holds `rst_n` low with every input unknown and then known, releases it, starts a run with short windows and checks every output bit and the read-back of every register address for X or Z over 1200 cycles. It prints `reset_unknowns`.

## Logic testbench

The logic bench closes the loops of `rx_logic` around a word-level model of the slice (`coast/slice_model.py`). The model carries its own PRBS7 transmitter, the cursors at the summer output, the DAC steps, the four slicer offsets and 1 mV rms of noise from a fixed seed, and it hands the logic each word two words late, standing in for the deserialisers and the retiming. The bench drives each word with the slice's own timing: the even half and `err_e` change 8 ps before `clk_word` falls and the odd half and `err_o` one UI (83 ps) later, the latest change over the corners of `benches/deser_tb.sp`. With the falling-edge capture of the earlier logic, the good channel and the PRBS7 checker cases fail on this timing. Each cocotb case in `tb/logic/` checks itself and counts in words. `build/venv/bin/python -m coast.logic_sim` runs every case, the synthesis check of `make synth` and the Icarus reset test, and prints `failures` (failed cases plus any that did not run) and `reset_unknowns`. It exits non-zero when something could not run.

| Case | What must happen |
|---|---|
| good channel | trains and freezes taps within two codes of the reference LMS of `coast/lms.py`, and the model's data is error-free |
| untrained first windows | tap 1 of the first windows is far from its value and is never frozen (DR2) |
| calibration out of reach | an offset beyond the trim fails calibration |
| silent channel | fails, never reports success (R2) |
| attenuated channel | fails (R2) |
| window time-out | fails with cause time-out |
| modes | frozen holds, bypass drives 0 and keeps the codes, tracking follows a changed channel |
| one bit per update | no update outside the freeze changes more than one thermometer bit of a tap (DR5) |
| PRBS7 checker | 0 errors on the generator's stream, every injected error counted |
| tap 1 beyond reach | fails with cause tap 1 or M_e |
| closed eye, at short and default windows | h0 0.15 V and h1 0.20 V lock one bit late, and training fails with cause 7 (DR21) |
| late lock, at short and default windows | h0 80 mV and h1 135 mV, within tap 1's reach, lock one bit late, and training fails with cause 7 (DR21) |
| reset defaults | trains a good channel with every register at its reset value, and every frozen code lies within two codes of the range that the reference LMS visits over its settled second half, with a model eye no smaller than the least of those sets (DR24) |
| pre-cursor 12 mV, pre-cursor 16 mV | the good channel with h−1 of 12 or 16 mV trains at the reset values and opens a model eye above 100 mV (DR34) |
| window words written mid-run | WINDOW_WORDS cut from 1024 to 256 about 30 words into a sub-window of the third window, and the run still trains (DR35) |
| vote words written mid-run | CAL_VOTE_WORDS cut from 32 to 4 while the first vote has counted past 4 words, and calibration ends and the run trains within 20,000 words (DR35) |

Most cases train with quarter-length windows to stay short, and the good channel and its neighbours with a dither of 8 mV. At the reset dither of 16 mV the weak taps wander by several codes in the reference LMS too (tap 2 of the test channel from 11 to 15 and tap 5 from -1 to +6 over its settled half), and the set that the logic freezes moves by a few codes with the model's noise seed and with any change of the logic's timing. The reset-defaults case therefore judges each code against the reference's own settled range, widened by two codes, and the model eye of the frozen set against the least eye of the reference's settled sets. The good-channel case keeps its comparison within two codes of the reference's median at an 8 mV dither, which is sensitive to the same wander.

The model and lane benches train the same RTL through `coast.logic_sim.train(parameters, folder)`, each with the offsets that its own block simulations give (the corner's systematic ones, never seeded ones).

## Layout

The logic is placed and routed by the kit's stock OpenROAD flow for asap7 (`flow/config.mk`, `flow/rx_logic.sdc`, `flow/run.sh`). Yosys reads the RTL of `rtl/` with read_slang and maps it on the slow library. The floorplan holds the cells at 45% utilisation with a placement density of 0.60, and the flow then builds the clock tree, routes globally and in detail and extracts the wires with OpenRCX. Timing is repaired and reported at two corners in one session, slow (SS, 0.63 V, 100 °C) and fast (FF, 0.77 V, 0 °C), with a hold margin of 20 ps and the SDC's 5% derate. The flow bench (`coast/flow_bench.py`, bench `flow`) runs it in its own folder and prints the worst setup slack at the slow corner, the worst hold slack at the fast corner and the count of violations after detailed routing. It reads each figure from the flow's final reports and exits non-zero when one is missing or disagrees with another. It also prints the cell count of the flow's `synth_stat.txt`. At the end of the clock-tree step, after the flow's own timing repair, `flow/cts_slack.tcl` writes the worst setup slack of each corner with placement parasitics (`4_cts_corners.rpt`). When the slow corner's estimate is below −200 ps, the bench does not route. It prints that estimate as `setup_slack_ps`, says in its log that it comes from the clock-tree stage, and prints no hold slack and no violation count, so the rows flow_hold and flow_violations fail for a missing figure. A run that is routed logs the estimate, the routed setup slack at the slow corner and the shift between them. `make flow` runs the same bench outside the sign-off in `build/flow`, and `make layout-plot` draws the routed layout of that run into its folder. `doc/plots/logic_layout.png` comes from the flow bench of the sign-off run that `make plots` names.

| Constraint | Ports | Value | Source |
|---|---|---|---|
| clock | `clk` | 1333 ps | the 750 MHz word clock |
| input delay after `clk` falls, even half | `data[14,12..0]`, `err_e` | −29.3 ps (min) to −8.0 ps (max) | `benches/deser_tb.sp` at ss_105c, ss_0c, ff_0c and ff_105c (`flow/deser_clock_to_q.py`) |
| input delay after `clk` falls, odd half | `data[15,13..1]`, `err_o` | 54.0 ps to 75.3 ps | the even half plus one UI (83.3 ps) |
| input delay after `clk` rises | `reg_we`, `reg_addr`, `reg_wdata` | 0 to 400 ps | 30% of the period for the register bus |
| output delay | `reg_rdata`, `busy`, `trained`, `failed`, `fail_cause` | 0 to 400 ps | 30% of the period for the register bus |
| maximum delay from the clock | `tap1_t` to `tap5_t`, `dlev`, `trim_*`, `cal` | 1333 ps | static DAC codes, one word |
| false path | `rst_n` | | clears only the release synchroniser |
| derate | every cell and net | 0.95 early, 1.05 late | specification |
| drive and load | every input, every output | BUFx2, 2 fF | |

The deserialisers' outputs change just before `clk_word` falls, because `clk_word` leaves the divider through two more inverters. The slow corners give the earliest change and the fast ones the latest, so both bounds are the envelope of the four corners.

| Figure | Value | Limit |
|---|---|---|
| setup slack, slow corner | 19.25 ps (−5.13 ps estimated after the clock tree) | ≥ 0 |
| hold slack, fast corner | 27.13 ps | ≥ 0 |
| violations after detailed routing (router and antenna) | 0 | 0 |
| setup slack at the fast corner, hold slack at the slow corner | 633.93 ps, 52.66 ps | |
| cells after synthesis, die | 8951, 56.1 µm square | |
| run time | 1772 CPU seconds on two threads, 1324 of them in detailed routing | 1800 CPU seconds (plan) |

These figures were printed by the flow bench in the sign-off run of CI at commit b0fd3ee, from the run's `4_cts_corners.rpt`, `6_finish_corners.rpt`, `6_finish.rpt`, `5_route_drc.rpt` and `synth_stat.txt`. `doc/plots/logic_layout.png` shows the metals M1 to M7 of the routed layout of that run. The detailed router takes the access points that global routing stored instead of repeating pin access (`DETAILED_ROUTE_ARGS` in `flow/config.mk`). The whole flow took 1772 CPU seconds of the plan's 1800. In the CI run of cfbbd2d, on the same RTL and settings, it took 1848, and 1803 in that of 9e0c053, over the budget, and `signoff/pending` lists flow_run_time. The design notes (Flow run time) give the cost of each step and the trials. The bench runs the flow on two threads at most, because each added thread adds CPU time (design notes, Flow run time). The bench does not run the kit's KLayout DRC (`make drc`), and no target gives its run time on this layout. The flow's `make lvs` fails as installed. Neither is counted, the routing is judged by the detailed router's own checks and the antenna check, and `signoff/pending` lists the DRC.

The floorplan adds 3 tie cells to the 8951 cells, against about 1780 when every flip-flop had an asynchronous set and reset, and the estimate after the clock tree moved by +24.38 ps to the routed slack. The plan's aim of about 4000 cells is not met. The design notes (Logic size) give the four attempts, and `signoff/pending` keeps logic_cells open.

The layout fault `flow_odd_input_edge` counts deser O's input delay from the falling edge that ends the word instead of the one that starts it, one word too late. The odd inputs go straight to their capture flip-flops, so no repair can recover the setup that this takes away, and the row flow_setup must fail. In the sign-off run of CI at commit b0fd3ee the fault's estimate after the clock tree was −645.98 ps at the slow corner, the bench stopped before routing, and the fault's run took 136 CPU seconds on two threads, against the plan's 500. On the RTL of d5d402f the fault's estimate after the clock tree was −624.90 ps at the slow corner, so the bench stops before routing and prints `setup_slack_ps = -624.90`. That run of the flow bench on one thread, on a copy of the tree with the patch applied, took 277 CPU seconds, 254 of them in the flow's steps (synthesis 57, floorplan 47, placement 103, clock tree 48). The good design's estimate is +6.41 ps, and the CI sign-off run of e4a25b1, with the same RTL, routed it to +49.07 ps and the fault to −651.27 ps, so the threshold sits about 200 ps from either. The design notes (Flow run time) give both runs. A first choice, a hold margin of the wrong sign, was given up, because the repair after global routing left no endpoint far enough below zero for the routed hold slack to be sure to fail.
