# COAST

## Results

COAST is a 12 Gb/s NRZ receiver slice on the ASAP7 predictive FinFET kit at 0.7 V. Every figure below
comes from the sign-off run of CI at commit b0fd3ee (`signoff run signoff/coast.toml`), which
`make sim BENCH=... CORNER=...` repeats for one bench at one corner. The summer, tap1 and slicer figures
are transistor runs, the first and last with a fixed threshold draw of 15 mV σ on every transistor (20 and
40 seeds). Lane figures are transistor runs of the whole slice, and a count of 0 errors holds over the
bits stated, not as a rate. Model figures are estimates from the statistical eye with 5 ps p-p DJ,
0.4 ps rms RJ and 1 mV rms noise at the summer output, at a BER of 1e-12. `doc/datasheet.rst` gives the
same rows with their sources, generated from the report of a later whole sign-off run, of commit ae78c47 on a
clean clone, which printed the same figure for every row at every corner to the datasheet's four digits.

| Row | Limit | tt_25c | ss_105c | ss_0c | ff_0c | ff_105c | Source |
|---|---|---|---|---|---|---|---|
| channel_loss | ≥ 16 dB | 16.77 | 16.34 | 17.42 | 16.26 | 17.35 | channel bench, ngspice .ac on the passive channel and pads |
| prbs_typical, prbs_corners | 0 errors | 0 | 0 | 0 | 0 | 0 | lane bench, transistors |
| prbs_bits | ≥ 254 bits | 262 | 262 | 262 | 262 | 256 | lane bench, transistors |
| eye_height | ≥ 50 mVppd | 158.3 | 139.4 | 108.5 | 197.0 | 114.6 | lane bench, transistors, summer output, over the sent bits from bit 32 on |
| energy | ≤ 1.0 pJ/bit | 0.372 |  |  |  |  | lane bench, transistors, clock buffers included |
| model_agreement | ≤ 20% | 3.5 | 1.0 | 4.6 | 2.4 | 1.7 | lane bench: model eye 163.9, 140.8, 113.5, 201.7, 112.7 mV over the bits of eye_height and the lane's codes |
| codes_within_reach | ≤ 0 mV | −55.9 | −59.6 | −54.8 | −42.7 | −61.9 | lane bench: trained tap level less the reach set's, model tap steps from transistors |
| model_eye | ≥ 50 mVppd | 122.5 | 99.6 | 82.4 | 152.6 | 84.1 | model bench, statistical eye |
| timing_margin | ≥ 0.2 UI | 0.647 | 0.618 | 0.595 | 0.643 | 0.615 | model bench, bathtub at 0 V |
| tracking_eye | ≥ 50 mVppd | 80.5 | 72.4 | 65.7 | 107.1 | 72.0 | model bench, least eye over 0 to 105 °C with tracking on |
| eye_height_wires2 | ≥ 50 mVppd | 113.9 | 99.4 | 83.6 | 152.5 | 93.2 | model bench with every wire load doubled |
| training_time | ≤ 100 µs | 13.8 | 15.2 | 15.2 | 15.2 | 15.2 | model bench, RTL on the model, words to freeze at 1.333 ns (stretch) |
| tap1_settling | ≥ 5 ps | 43.7 | 32.2 | 38.4 | 45.5 | 46.4 | tap1 bench, transistors, least over both trim extremes and both tap-1 decisions, at the bench's codes only: tap 1 at 16, taps 2 to 5 at 7, 5, 2 and 1 on decisions +1, −1, +1, −1 |
| tap1_settling_wires2 | ≥ 5 ps | 37.4 | 23.8 | 30.6 | 41.9 | 42.8 | tap1 bench with every wire load doubled, at the same codes only |
| tap1_span | ≥ 120 mV | 137.3 | 123.2 | 128.0 | 143.3 | 140.3 | summer bench, transistors, least over 20 mismatch seeds |
| tap1_step | ≤ 4 mV | 3.36 | 2.98 | 3.03 | 3.73 | 3.32 | summer bench, largest over 20 seeds and 63 steps |
| tap2_span | ≥ 40 mV | 65.3 | 60.4 | 62.4 | 66.7 | 67.8 | summer bench, least over 20 seeds (taps 3 to 5 in the rows below) |
| tap3_span | ≥ 40 mV | 63.8 | 59.2 | 61.5 | 64.3 | 66.3 | summer bench |
| tap4_span | ≥ 40 mV | 68.3 | 62.9 | 65.0 | 69.2 | 70.3 | summer bench |
| tap5_span | ≥ 40 mV | 64.8 | 60.0 | 61.9 | 66.0 | 67.4 | summer bench |
| trim_range | ≥ 80 mV | 140.8 | 135.0 | 125.2 | 148.6 | 154.5 | slicer bench, transistors, least reach over 40 mismatch seeds of the whole calibration chain |
| trim_step | ≤ 2 mV | 1.32 | 1.17 | 1.15 | 1.56 | 1.42 | slicer bench, largest step |
| offset_trimmed | ≤ 10 mV | 5.36 | 6.15 | 7.57 | 7.14 | 5.39 | slicer bench, worst residual over 40 seeds in calibration and at the trained codes and the reach set, input at 0 and at the decision point |
| offset_trimmed_stretch | ≤ 6 mV | 5.36 | 6.15 | 7.57 | 7.14 | 5.39 | slicer bench (stretch, missed at three corners) |
| logic_failures, logic_reset | 0 | 0, 0 | | | | | logic bench (no corners): cocotb cases around the slice model and the Icarus reset test |
| flow_setup, flow_hold, flow_violations | ≥ 0 ps, ≥ 0 ps, 0 | 19.25, 27.13, 0 | | | | | flow bench (no corners): rx_logic through the stock OpenROAD flow, setup at the slow and hold at the fast Liberty corner with a 5% derate (`doc/logic.md`, Layout) |

The slicer bench judges the offset at each corner's own trained codes, typed in from the model bench, and
at the reach set (29; 13, 9, 5, 7), every tap 25% above its largest trained code over the corners. Its
decision point lies at 252 to 410 mV of open-circuit transmitter level, inside the transmitter's largest
DC level of 528 mV, and the trained codes' at 183 to 239 mV. Row codes_within_reach holds every lane's
trained tap level at or below the reach set's (`doc/design_notes.rst`, Offset at the decision point).

At ss_105c the whole slice's operating point does not converge by gmin or source stepping, and the lane
starts with `uic` from the operating point of its front end (see below, and `doc/design_notes.rst`,
Operating point of the slice, for the fault this start first had and its fix).

The lane's codes come from the logic (`rtl/`) trained on the statistical model of its corner. The
model takes the clock-stopped small-signal pulse response of the front end and both summers, the tap weights, the slicer
level and trim steps and offsets, and the front end's compression from block simulations at the same corner
(`coast/blocks.py`), with the slicers' kickback and tap-1 settling from two short clocked decks.

| Lane at each corner | tt_25c | ss_105c | ss_0c | ff_0c | ff_105c |
|---|---|---|---|---|---|
| codes tap 1; taps 2 to 5; level | 19; 8, 7, 4, 2; 38 | 18; 8, 6, 3, 1; 39 | 17; 9, 5, 3, 5; 35 | 23; 10, 7, 4, 2; 41 | 17; 9, 5, 3, 4; 28 |
| trims de, do, ee, eo | 1, 1, 1, 1 | 1, 1, 0, 1 | -1, -1, 0, 1 | -1, -1, 0, 1 | -1, -1, 0, 1 |
| small-signal pulse peak at the summer output (mV) | 113.0 | 97.3 | 85.3 | 138.7 | 89.2 |
| clock path (ps) | 23.7 | 29.7 | 28.7 | 19.7 | 20.9 |

`doc/plots/bathtub_tt_25c.png` shows the model's BER contours and bathtub at tt_25c, and
`doc/plots/training_tt_25c.png` the logic's codes while it trains on the model and the eye over the
temperature sweep, with tracking and with the codes held from 0 °C. `doc/plots/pulse_tt_25c.png` shows the
clock-stopped pulse response with the lane's cursors and taps, `doc/plots/lane_eye_tt_25c.png` the summer
outputs of the tt_25c lane folded at each slicer clock edge, and `doc/plots/channel_loss.png` the channel's
loss at every corner. `doc/plots/logic_layout.png` shows the routed layout of `rx_logic`. Every plot was
drawn from the sign-off run of CI at commit b0fd3ee, the run of the table above, and its title names that
run. `make plots SIGNOFF_RUN=build/signoff/coast RUN="..."` redraws them all from the folder of a whole
sign-off run.

Block figures at tt_25c, on transistors. `make blocks` reruns the channel's tap choice and the block decks
of `benches/` that the Makefile lists in BLOCK_BENCHES:

| Block | Figure | Bench |
|---|---|---|
| Channel | pulse at the receive pad with the transmitter's taps (−0.07, 0.83, −0.10): h−1 0.4 mV, h0 103.8 mV, h1 49.2 mV, h2 22.4 mV | `channel/choose_tx_taps.py`, ngspice transient |
| Buffer | gain +0.24 dB, 1.00 mA, output common mode 0.485 V, −0.91 dB at ±300 mV | `benches/rx_front_tb.sp` |
| Summer | tap-1 step 2.59 to 2.18 mV, tap-1 span 148.3 mV, tap 2 alone ±36.7 mV, taps 2 to 5 with tap 1 at full code +29.3 and −34.3 mV, common mode moves 0.6 mV over all codes (no mismatch) | `benches/rx_summer_tb.sp` |
| Slicer and latch | 39.8 ps from clock to the later latch output at 15 mV (data slicer) | `benches/sa_slicer_tb.sp` |
| Slicer levels | level step 2.936 mV, trim step 0.836 mV, data and error offsets −0.1 mV, referred to the summer output (model bench of the sign-off run of CI at commit b0fd3ee; `benches/slicer_levels_tb.sp` fails at tt_25c, see `signoff/pending`, crossed_slicer_levels) | `slicer_levels` in `coast/blocks.py` |
| History flip-flop | clock to q 15.4 ps, setup 21.5 ps, hold −8.6 ps | `benches/hist_dff_tb.sp` |
| Deserialiser and divider | 0 word errors over 7 words, 29.5 µW each | `benches/deser_tb.sp` |
| Clock buffer | 25.3 ps delay, 8.7 ps edges | `benches/clk_buf_tb.sp` |
| Captures | least setup margin 25.5 ps, least hold margin 12.7 ps over every capture at ss_105c and ff_0c, wires at 1 and 2 | `make captures` |

`doc/crossed_corners.rst` gives the same decks at five crossings of process, supply, temperature and
passives that the specification allows and the locked corners do not cover (`make crossed`), and the
slicer bench at the crossing where the front end compresses most (`make crossed-slicer`, offset 7.08 mV
against 10). The input buffer misses its 0 dB gain at the three crossings with low resistors and its 1 dB
linearity at ±300 mV at two with high resistors, the summer's common mode moves 20.2 mV over codes at
one, and three block decks fail at some crossings. These are listed in `signoff/pending`.

`doc/wire_loads.rst` gives, at every corner, what doubling every wire load costs the tap-1 time to spare
at the tap-1 bench's codes, and the model's eye height, from the sign-off run of commit ae78c47, whose
figures there are those of the table above.

Every open row and part is listed in `signoff/pending`, which CI prints.

## Design
COAST is a 12 Gb/s NRZ receiver slice for the line card of a backplane switch, designed on the ASAP7
predictive FinFET kit at 0.7 V. A 50 Ω termination and a flat CML buffer feed two current-summing
summers, one per half-rate stream, each with a five-tap decision-feedback equaliser whose first tap is fed
back directly from a NAND latch. StrongARM data and error slicers with trim DACs decide each stream on a
6 GHz phase, and two 1:8 deserialisers deliver a 16-bit word at 750 MHz. SystemVerilog logic on the word
clock calibrates the slicer offsets and trains the taps by sign-sign LMS. The data path is hand-written
SPICE, one block a file in `circuits/`, and the logic is in `rtl/`.

```
pad_p/n ─ term ─ buffer ─┬─ summer_e ─┬─ data slicer E ── latch E ─┬─ captures ─ deser E ─ data[14,12..0]
 (200 fF)                │            └─ error slicer E ─ latch ───┘                   err_e
                         └─ summer_o ─┬─ data slicer O ── latch O ─┬─ captures ─ deser O ─ data[15,13..1]
                                      └─ error slicer O ─ latch ───┘                   err_o
 tap 1: latch O → summer_e, latch E → summer_o     tap 2: own latch through an inverter
 taps 3..5: flip-flops that capture each latch on its own clock edge, retimed on the other phase
 clk_p/clk_n 6 GHz ─ clock buffers ─ slicers, captures, deser E/O (÷8, clk_word = deser E's)
 rx_logic (clk_word): offset calibration, LMS, sequencer, PRBS7, registers ─ codes ─ DACs
```

## CPU time

CPU time on one core of this machine, from the command benches' own CPU lines in the sign-off run of CI at
commit b0fd3ee, which `.ci/run` sums at its end (`coast/cpu_report.py`). The machine ran eight benches at a
time, so a run alone is faster.

| Bench | CPU time a run | Plan's budget | Runs in a sign-off |
|---|---|---|---|
| channel | under 1 s (a deck, not summed) | | 5 |
| lane | 740 to 765 s (block simulations and training, the rest for 272 bits at a largest step of 2 ps held near 1 ps at the slicer edges) | 1450 | 5 |
| model | 119 to 136 s | 320 | 10 (every corner, wires at 1 and 2), and 5 for its fault (108 to 131 s) |
| summer | 36 to 39 s (20 seeds) | 100 | 5, and 5 for its fault (37 to 45 s) |
| tap1 | 22 to 29 s (the other summer merged) | 60 | 10 (every corner, wires at 1 and 2), and 5 for its fault (20 to 22 s) |
| slicer | 642 to 722 s (40 seeds) | 1300 | 5 |
| logic | 53 s (cocotb cases, synthesis check and reset test) | 120 | 1, and 1 for its fault (38 s) |
| flow | 1772 s (two threads, 8951 cells) | 1800 | 1, and 1 for its fault (136 s, stopped after the clock tree) |

The command benches took 11769 CPU seconds in all, 196.1 CPU minutes with the faults, against the plan's
385, and every run was within its budget. The whole CI run took 44 minutes on 8 cores against the plan's 50.
signoff started the flow bench after the lanes, tap1, slicer, summer and model runs, and the fault runs
followed the sign-off. This machine runs the same benches on about half the CPU time of the one that ran CI
before: the lanes, whose transistor deck did not change, took 1316 to 1374 CPU s there in the CI run of 24e2842. The
flow bench is within 2% of its budget in that run, and in the CI run of cfbbd2d, on the same RTL and settings,
it took 1848 CPU seconds, and 1803 in that of 9e0c053, over it (`signoff/pending`, flow_run_time). signoff runs one bench a
core and starts no bench twice, and the flow bench adds a second thread.

## Running it

You need `ngspice`, Icarus Verilog, Yosys, Verilator, the ASAP7 kit under `$PDK_ROOT`, Python 3 with its
venv module (Debian's `python3-venv`) and `signoff`, the project's sign-off command. Only `SIGNOFF PASS`, the
last line of a whole `signoff run`, is a sign-off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

On a fresh machine, these two commands set up what they need (a Python environment in `build/venv`) and
run:

| Command | What it does |
|---|---|
| `make lane` | the lane bench at tt_25c: block simulations, the logic trained on the model, then PRBS7 through the transmitter, channel and every block on transistors (about 35 minutes) |
| `make test` | the unit tests of the project's Python (pytest) |

Other targets:

| Command | What it does |
|---|---|
| `make sim BENCH=model CORNER=ss_105c` | one bench at one corner (`channel`, `lane`, `model`, `summer`, `tap1`, `slicer`, `logic`) |
| `make signoff` | the whole sign-off run at every corner, as CI runs it |
| `make synth` | Verilator lint and Yosys synthesis of `rx_logic`, printing its cell count |
| `make synth-modules` | Yosys synthesis of `rx_logic` on the slow library with its hierarchy kept, printing the cells of each module |
| `make reset-test` | the Icarus reset test of `rx_logic` |
| `make captures` | the capture-timing deck at ss_105c and ff_0c, wires at 1 and 2, logs in `build/captures` |
| `make blocks` | the transmitter tap choice and the block decks of `benches/` at tt_25c, logs in `build/blocks` |
| `make crossed WORKERS=N` | the block decks at the crossed corners, N crossings at a time, logs in `build/crossed` |
| `make crossed-slicer` | the slicer bench at the crossing where the front end compresses most (ss_0c_low), in `build/crossed-slicer` |
| `make netlists` | regenerates `circuits/rx_slice.sp`, `circuits/rx_summer.sp` and `channel/channel.sp` |
| `make plots SIGNOFF_RUN=... RUN="..."` | every plot of `doc/plots` from the folder of a whole sign-off run, titled with the run's name |
| `make datasheet REPORT=... RUN="..."` | `doc/datasheet.rst` from the `report.json` of a whole sign-off run |
| `make layout-plot` | the routed layout of the last `make flow` run, in its own folder |
| `make wire-report RUN="..."` | `doc/wire_loads.rst` from the values of the last whole sign-off run |
| `make flow`, `make flow-trial SETTINGS="..." CORES=N` | the flow bench in `build/flow`, or with make variables of the flow changed in `build/flow-trial`, printing the CPU seconds of each step |

`python -m coast.stateye PULSE.txt [--taps T1,T2,T3,T4,T5] [--dj 5] [--rj 0.4] [--noise 1] [--ber 1e-12]
[--plot FILE.png]` gives the statistical eye of any pulse file (two columns, time in s and volts at the node
where the eye is judged, the response to one +1 bit of a ±1 NRZ stream). It prints `eye_mv` and
`margin_ui`.

CI runs `.ci/run`, which installs its packages, rebuilds the generated netlists, runs `make test`, runs
`signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## The lane bench

`coast/lane_bench.py` is the command bench `lane`. At its corner it first runs the block simulations of
the model: the front end and both summers with every tap at 0 and the slicer clocks stopped, driven by a
step through the transmitter and channel, for the pulse response at the even summer's output; the tap
weights at a set of codes; the front end's DC transfer; the error and data slicers' thresholds by bisection
for the level and trim steps and the slicers' offsets; and a few clock cycles for the clock path delay. It
then calibrates and trains `rx_logic` in Icarus on the word-level model of that corner
(`coast/corner_model.py`, `coast/slice_model.py`, `coast/logic_sim.py`), with the slicers' own offsets as
the model's offsets. The clock is placed at the statistical eye's best phase with the trained taps less the
clock path. The bench runs 272 bits of PRBS7, enough for 256 compared bits at the worst word alignment, through the whole transistor slice with the trained tap, level
and trim codes, reads `data[15:0]` at each rising edge of `clk_word`, as `rx_logic` takes them, aligns the words with the bits sent
and prints:

| Figure | Meaning |
|---|---|
| `errors` | bits of the aligned words that differ from those sent |
| `bits` | bits compared |
| `eye_mv` | least sampled 1 less greatest sampled 0 at the summer outputs, at the slicers' clock edges, over the sent bits from bit 32 on (the first sent is bit 0), which leaves out the line's start from rest |
| `energy_pj` | mean supply power over the compared words divided by 12 Gb/s, clock buffers included |
| `model_error_pct` | the model's deterministic eye over the same bits and codes against `eye_mv` |

The codes are static during a run, so the bench writes a summer in which every group of tap units that
share a tail and an enable level is one unit with `m` on each device, taken from the `tap_dac` cell that
signoff supplies. Identical transistors on the same nodes, such as the main pair's eight instances and the
bleeder reference, fold into one the same way. Without mismatch this is exact, and it turns each summer's
123 units into 10 instances or fewer. The largest time step is 2 ps, held near 1 ps from 3 ps before to 25 ps after every slicer clock edge, because a step that spans the end of a slicer decision makes Newton diverge (`doc/design_notes.rst`, Lane run time), and a run that still stops is repeated at 1 ps. The deck saves only the vectors the bench reads. The clocks are 6 GHz sines behind 50 Ω. Only the dynamic nodes of
the flip-flops, which float while the clocks are stopped for the operating point, carry a 10 nS shunt.
Where the whole slice's operating point does not converge by gmin or source stepping (at ss_105c), which
the bench reads from the lane deck's own log, the run starts again with `uic` from the operating point of the front end, summers, slicers and DACs, because
ngspice's own transient operating point leaves the bias off (`doc/design_notes.rst`).

The transmitter sits on the receiver's vcm rather than behind coupling capacitors, and the static code
lines share two bench inverters. A short run proves no low error rate: the count of bits compared is the
only claim.

## The model bench

`coast/model_bench.py` is the command bench `model`. It runs the same block simulations as the lane bench,
with the clock-stopped pulse at 0, 35, 70 and 105 °C and at the corner's own temperature, trains
`rx_logic` on the model at the corner's temperature, and prints the statistical eye of `coast/stateye.py`
with the trained taps:

| Figure | Meaning |
|---|---|
| `eye_mv` | vertical opening at the best phase at a BER of 1e-12, mVppd |
| `margin_ui` | width of the bathtub at 0 V below 1e-12, in UI |
| `tracking_eye_mv` | least eye while the temperature sweeps from 0 to 105 °C in steps of 5 °C, 2048 words each, with the logic trained at 0 °C and tracking on |
| `train_us` | words from the start of calibration to the freeze, at 1.333 ns a word |

The pulse between the simulated temperatures is interpolated linearly. The model and lane benches train
with a dither of 16 mV and a tracking step of 1/16 of the training step, both register settings
(`doc/design_notes.rst`, Training dither and tracking step).

## The logic

`rx_logic` (`rtl/`, SystemVerilog) runs on `clk_word` and sees the slice one 16-bit word at a time. After
you write the start bit, it calibrates the four slicer trims by majority vote with `cal` asserted, trains
taps 1 to 5 and dLev by sign-sign LMS in windows of N words, and freezes the tap set of the window with the
least V_e among those whose M_e is within a margin of the least M_e seen. Training fails when the kept
window's error samples agree with the next decision far from half of the time, which is how a channel that
locks one bit late is told from a trained one. It takes every input on the rising edge of `clk_word`, and
every path closes within one word clock. `doc/logic.md` describes the sequencer, its failure rules, the
modes and the testbench. `make synth` gives 7159 cells from Yosys.

### Registers

The register port (`reg_addr[5:0]`) takes one access per cycle of `clk`. A write lands on the rising edge while `reg_we` is asserted, and `reg_rdata` gives, from the next rising edge, the register that was at `reg_addr`. Bits not listed read 0. Signed fields are two's complement and read back sign-extended to 16 bits. Every count is in words of 16 bits (one cycle of `clk`).

M_e is read and set in units of 1/4096, so 4096 is M_e = 1.0 and 8192 is the largest value (every sample outside). V_e is read in units of 2^-16 of M_e squared and saturates at 0xFFFF. The agreement of a window's error samples with the next decision is read and set in units of 1/4096 of (agree - disagree) / paired, so 0 is half agreeing and +4096 every sample agreeing.

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | [0] start | 0 | write 1 | runs offset calibration, then training. A write during a run restarts it |
| | | [1] prbs_clear | 0 | write 1 | clears the PRBS7 error count and lock |
| 0x01 | MODE | [1:0] mode | 0 | RW | 0 frozen after training, 1 continuous tracking, 2 DFE bypass (tap outputs 0 after training, codes kept), 3 acts as 0 |
| 0x02 | WINDOW_WORDS | [15:4] N/16 | 1024 | RW | window length N in words, a multiple of 16. A sub-window is N/16 words, and values below 256 act as 256 |
| 0x03 | WINDOW_LIMIT | [15:0] | 64 | RW | windows before training ends (0 acts as 1) |
| 0x04 | SETTLE_WINDOWS | [7:0] | 8 | RW | stopping rule, see below. 0 turns the rule and the time-out failure off |
| 0x05 | ME_MARGIN | [15:0] | 256 | RW | M_e margin over the least M_e seen (256 is 0.0625) |
| 0x06 | ME_LIMIT | [15:0] | 2048 | RW | training fails when the least M_e is above this (2048 is 0.5) |
| 0x07 | DLEV_MIN | [5:0] | 8 | RW | lower limit of dLev less the dither, in level codes (8 is 24 mV at 3 mV a code) |
| 0x08 | MIN_ONES | [15:0] | 256 | RW | least number of counted d = +1 error samples in 1024 words of a window, scaled to the window's own length |
| 0x09 | LMS_SHIFT | [3:0] tap_shift | 4 | RW | tap accumulator size 2^tap_shift |
| | | [7:4] level_shift | 4 | RW | dLev accumulator size 2^level_shift |
| | | [11:8] track_shift | 2 | RW | extra shift of both sizes while tracking (the step divided by 2^track_shift). Every size is held within 2^1 to 2^15 |
| 0x0A | DITHER_DELTA | [7:0] | 21 | RW | dither Δ in trim codes (21 is 15.75 mV at 0.75 mV a code) |
| 0x0B | DITHER_WORDS | [7:0] | 16 | RW | words for which the dither sign s is held (0 acts as 1) |
| 0x0C | SETTLE_WORDS | [7:0] | 4 | RW | blank words after each dither change and after each calibration step |
| 0x0D | CAL_VOTE_WORDS | [15:0] | 32 | RW | words in one calibration vote (0 acts as 1) |
| 0x0E | ME_LAST | [15:0] | 0 | status | M_e of the last window |
| 0x0F | VE_BEST | [15:0] | 0 | status | V_e of the kept window |
| 0x10 | STATUS | [2:0] state | 0 | status | 0 idle, 1 calibration, 2 training, 3 trained (frozen, tracking or bypass), 4 failed |
| | | [3] busy | 0 | status | calibration or training runs |
| | | [4] trained | 0 | status | training ended with success |
| | | [5] failed | 0 | status | the sequencer stopped on a failure |
| | | [10:8] fail_cause | 0 | status | see the failure table |
| | | [12] prbs_locked | 0 | status | PRBS7 checker lock |
| | | [13] dither_positive | 1 | status | dither sign s = +1 |
| 0x11 | TAP1 | [5:0] | 0 | status | tap 1 code, 0 to 63 |
| 0x12 to 0x15 | TAP2 to TAP5 | [4:0] signed | 0 | status | tap codes, -15 to +15 |
| 0x16 | DLEV | [5:0] | 0 | status | level code, 0 to 63 |
| 0x17 | TRIM_DE | [8:0] signed | 0 | status | data slicer E trim |
| 0x18 | TRIM_DO | [8:0] signed | 0 | status | data slicer O trim |
| 0x19 | TRIM_EE | [8:0] signed | 0 | status | error slicer E trim from calibration, before the dither |
| 0x1A | TRIM_EO | [8:0] signed | 0 | status | error slicer O trim from calibration, before the dither |
| 0x1B | WINDOWS_RUN | [15:0] | 0 | status | windows evaluated in this run |
| 0x1C | FREEZE_WORDS_LOW | [15:0] | 0 | status | words from start to freeze or failure, low half |
| 0x1D | FREEZE_WORDS_HIGH | [15:0] | 0 | status | the same, high half (saturates at 2^32 - 1) |
| 0x1E | ME_LEAST | [15:0] | 0xFFFF | status | least M_e seen in this run |
| 0x1F | PRBS_ERRORS | [15:0] | 0 | status | PRBS7 bit errors since lock, saturates at 0xFFFF |
| 0x20 | ME_BEST | [15:0] | 0 | status | M_e of the kept window |
| 0x21 | AGREE_LAST | [15:0] signed | 0 | status | agreement of the last window |
| 0x22 | AGREE_BEST | [15:0] signed | 0 | status | agreement of the kept window |
| 0x23 | AGREE_LIMIT | [15:0] | 3482 | RW | training fails when the agreement of the kept window or of the last window is farther from 0 than this (3482 is 0.85) |

The tap and level codes read back are the LMS codes, so they move in tracking and keep the trained values in bypass. The error slicers receive `trim_ee = sat9(TRIM_EE - s*DITHER_DELTA)` and the same for O.

| fail_cause | Failure | Rule |
|---|---|---|
| 0 | none | |
| 1 | calibration | a trim code is at -256 or +255 and its vote still asks for a step beyond |
| 2 | window time-out | WINDOW_LIMIT windows ran without the stopping rule being met (only when SETTLE_WINDOWS is not 0) |
| 3 | tap 1 saturated | the kept set has tap 1 at 63 |
| 4 | M_e limit | the kept window's M_e is above ME_LIMIT at the end of training |
| 5 | level too low | 4*dLev - DITHER_DELTA < 4*DLEV_MIN for the set to be frozen, that is dLev - Δ below the limit |
| 6 | too few ones | a window counted fewer than MIN_ONES samples with d = +1 |
| 7 | late lock | the agreement of the kept window or of the last window with the next decision is farther from 0 than AGREE_LIMIT, as when h1 exceeds the main cursor and the slice locks one bit late |

The checks of causes 3, 7, 4, 5 and 2 are made in that order on the kept set and its own window when training ends.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, `rx_summer.sp` generated by `coast/gen_summer.py` and `rx_slice.sp` by `coast/gen_slice.py` |
| `benches/` | ngspice decks: the sign-off channel bench, the block benches, the capture-timing deck and the crossed-corner script |
| `channel/` | the channel's build with scikit-rf and the subcircuit it generates |
| `coast/` | Python: transmitter, gm/ID and delay tables, block simulations, slice and statistical models, reference LMS, waveform measurement, the lane, model and logic benches |
| `rtl/` | SystemVerilog logic `rx_logic` |
| `tb/` | the cocotb logic testbench and the Icarus reset test |
| `signoff/` | `coast.toml`, the locked limits `coast.limits.toml` and `pending` |
| `tests/` | pytest, with `cases/` (own inputs), `fixtures/` and `faults/` (the planted logic fault) |
| `doc/` | design review table, design notes, the logic's description, crossed corners and plots |

## Python packages

The environment holds numpy, scipy, scikit-rf, matplotlib, pytest and cocotb from PyPI, as listed in
`requirements.txt`.
