# Adaptation logic

The logic `rx_logic` (rtl/) runs on `clk_word` and sees the slice one word at a time. Even bits and `err_e` are taken on the rising edge, odd bits and `err_o` on the falling edge, and both halves are aligned into one word on the next rising edge. Every block works on that aligned word, so every count and time-out is in words. The release of `rst_n` is synchronised by two flip-flops, and after reset the sequencer is idle with `cal` low, taps and level at 0 and trims at 0.

You write the settings first and then write 1 to the start bit of CONTROL. The sequencer then runs offset calibration, training in windows and the freeze, and stays in the trained state with the mode that MODE selects. Each step is described below, and the registers are listed in the register table.

## Offset calibration

While calibration runs, `cal` is asserted, `dlev` is 0, the tap outputs are 0 and no dither is applied. Each of the four slicers has its own majority vote over CAL_VOTE_WORDS words. A data slicer votes with the eight bits of its own stream in each word and an error slicer with its one bit. When most decisions are 1 the code steps down by one, and when most are 0 it steps up by one. After each vote, SETTLE_WORDS words are skipped so that the new code has settled before the next vote starts. A slicer has converged when its vote changes sign or is a tie, and its code is then held. Calibration fails when a code is at -256 or +255 and the vote still asks for a step beyond it. Training starts when all four slicers have converged.

## Training

The LMS engine runs sign-sign LMS on the two error samples of each word. Only samples with d(k) = +1 update. For `err_e` (bit 14) the regressors are d(k-1) = data[13] to d(k-5) = data[9], and for `err_o` (bit 15) they are data[14] to data[10]. Each tap has an up/down accumulator of size 2^tap_shift that adds e(k)·d(k-j) and moves the code by one when it reaches the size, after which it restarts at 0. dLev has its own accumulator of size 2^level_shift that adds e(k). The two samples of a word are applied in time order (bit 14, then bit 15), which is the convention of `hardware_lms` in coast/lms.py, so the RTL matches that reference sample by sample when SETTLE_WORDS is 0. Codes stop at their ends (0 to 63 for tap 1 and dLev, -15 to +15 for taps 2 to 5). The smallest accumulator used is 2, so that a code moves at most once a word and each thermometer output changes by at most one bit a word. The freeze load is the only exception.

The error slicers' trims carry the dither. The sign s starts at +1 and alternates every DITHER_WORDS words. In the first SETTLE_WORDS words after each change, no LMS update is made and no sample is counted for M_e.

Training runs in windows of N words, each divided into 16 sub-windows of N/16 words. A counted sample is outside when e = +1 with s = +1, or e = -1 with s = -1. M_e is twice the count of outside samples divided by the count of samples. It is computed by a serial divider for each sub-window and for the whole window, in units of 1/4096. V_e is the variance of the 16 sub-window values of M_e, taken at 1/256 resolution. A sub-window without counted samples gives M_e = 0.

The tap set and dLev are taken at the end of each window. A window's set is kept when its M_e is within ME_MARGIN of the least M_e seen so far and its V_e is no greater than that of the kept set. The kept set is replaced in any case once its own M_e is no longer within the margin of the least M_e. The set that is frozen is the kept set, not the last one, so the early windows in which tap 1 is still far from its value (M_e near 1) are never frozen.

Training ends early when the least M_e has not dropped by more than ME_MARGIN for SETTLE_WINDOWS windows in a row. It ends in any case after WINDOW_LIMIT windows, which is a time-out failure unless SETTLE_WINDOWS is 0. The evaluation of a window takes about 16 words after the window, and the LMS keeps running meanwhile.

## Freeze and modes

At the end of training, the kept set is loaded into the LMS codes, and the checks below are made on it in this order: tap 1 at 63, least M_e above ME_LIMIT, dLev - Δ below DLEV_MIN (compared as 4·dLev - DITHER_DELTA against 4·DLEV_MIN, because a trim code is a quarter of a level code), then the time-out. The first that applies sets `failed` and its cause, otherwise `trained` is asserted. A window with fewer than MIN_ONES counted samples stops training at once with cause 6. After a training failure the kept set stays loaded, so you can read it back.

| MODE | Trained state |
|---|---|
| 0 frozen | codes held, LMS off |
| 1 tracking | LMS on, both accumulator sizes multiplied by 2^track_shift |
| 2 bypass | all tap outputs 0, codes kept and read back, LMS off |

MODE is applied at once and can be changed at any time. Bypass does not act during training, so a run started in bypass still trains its codes.

## PRBS7

`prbs7_gen` makes 16 bits a word of x^7 + x^6 + 1, bit 0 first, with the bit order of `coast.tx.prbs7`. `prbs7_chk` compares each received word with the word predicted from the last seven received bits. It locks on the first word without a mismatch and then predicts from its own state, counting mismatched bits in a saturating 16-bit counter. A word with eight or more mismatches drops the lock, and the checker reloads from the received bits. Writing prbs_clear clears the count and the lock.

## Checks

`make synth` lints the sources with Verilator (-Wall), synthesises `rx_logic` with Yosys (read_slang) and fails on any warning, latch, undriven or multiply driven net. It prints the cell count. `make reset-test` runs the Icarus reset test, which holds `rst_n` low with every input unknown and then known, releases it, starts a run with short windows and checks every output bit and the read-back of every register address for X or Z over 1200 cycles. It prints `reset_unknowns`.

## Logic testbench

The logic bench closes the loops of `rx_logic` around a word-level model of the slice (`coast/slice_model.py`). The model carries its own PRBS7 transmitter, the cursors at the summer output, the DAC steps, the four slicer offsets and 1 mV rms of noise from a fixed seed, and it hands the logic each word two words late, standing in for the deserialisers and the retiming. Each cocotb case in `tb/logic/` checks itself and counts in words. `build/venv/bin/python -m coast.logic_sim` runs every case, the synthesis check of `make synth` and the Icarus reset test, and prints `failures` (failed cases plus any that did not run) and `reset_unknowns`. It exits non-zero when something could not run.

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
| tap 1 beyond reach | fails with cause M_e |
| closed eye (listed miss) | a channel whose h1 exceeds its main cursor fails; today it ends trained |

The bench trains with a dither of 8 mV and quarter-length windows to stay short. A closed-eye channel whose h1 exceeds its main cursor (main 0.15 V, h1 0.20 V) ends in the trained state while its data carries errors, because the freeze checks the least M_e of any window and a window with wrong decisions can show a low M_e. It stays in the bench as the listed miss `case_closed_eye`, which the bench runs and reports but does not count in `failures`, and `signoff/pending` lists it.

The model and lane benches train the same RTL through `coast.logic_sim.train(parameters, folder)`, each with the offsets that its own block simulations give (the corner's systematic ones, never seeded ones).
