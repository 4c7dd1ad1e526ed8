# COAST

COAST is a 12 Gb/s NRZ receiver slice for the line card of a backplane switch, designed on the ASAP7
predictive FinFET kit at 0.7 V. A 50 Ω termination and a flat CML buffer feed two current-summing
summers, one per half-rate stream, each with a five-tap decision-feedback equaliser whose first tap is fed
back directly from a NAND latch. StrongARM data and error slicers with trim DACs decide each stream on a
6 GHz phase, and two 1:8 deserialisers deliver a 16-bit word at 750 MHz. The data path is hand-written
SPICE, one block a file in `circuits/`.

```
pad_p/n ─ term ─ buffer ─┬─ summer_e ─┬─ data slicer E ── latch E ─┬─ history ─ deser E ─ data[14,12..0]
 (200 fF)                │            └─ error slicer E ─ latch ───┘                  err_e
                         └─ summer_o ─┬─ data slicer O ── latch O ─┬─ history ─ deser O ─ data[15,13..1]
                                      └─ error slicer O ─ latch ───┘                  err_o
 tap 1: latch O → summer_e, latch E → summer_o        taps 2..5: history flip-flops
 clk_p/clk_n 6 GHz ─ clock buffers ─ slicers, history, deser E/O (÷8, clk_word = deser E's)
```

## Results

The transistor lane carries PRBS7 through the channel and every block of the slice at every corner. Lane
figures come from the lane bench (`make lane`, or `make sim BENCH=lane CORNER=...` for another corner),
which runs the whole slice on transistors in ngspice. The eye model there is the deterministic eye of the
lane's own pulse run, with no noise or jitter.

| Row | Limit | tt_25c | ss_105c | ss_0c | ff_0c | ff_105c | Source |
|---|---|---|---|---|---|---|---|
| channel_loss | ≥ 16 dB | 16.77 | | | 16.26 (least) | | channel bench, ngspice .ac on the passive channel and pads |
| prbs_typical, prbs_corners | 0 errors | 0 | 0 | 0 | 0 | 0 | lane bench, transistors |
| prbs_bits | ≥ 254 bits | 280 | 272 | 280 | 280 | 272 | lane bench, transistors |
| eye_height | ≥ 50 mVppd | 128.5 | 118.7 | 109.4 | 107.0 | 93.0 | lane bench, transistors, summer output |
| energy | ≤ 1.0 pJ/bit | 0.297 | | | | | lane bench, transistors, clock buffers included |
| model_agreement | ≤ 20% | 17.0 | 3.9 | 9.7 | 68.6 | 33.7 | lane bench, model eye 150.3, 123.4, 120.1, 180.3 and 124.3 mV |
| all other rows | | | | | | | benches not built yet, listed in `signoff/pending` |

The model overstates the eye at ff_0c and ff_105c, because the clock-stopped pulse run sees neither the
compression of the summer's main pair nor the slicers' kickback (see `doc/design_notes.rst`, Model
agreement). The lane's tap and level codes
come from the reference LMS in Python, not yet from the logic, and every trim code is 0.

`doc/plots/channel_loss.png` shows the channel's loss at every corner. `doc/plots/pulse_tt_25c.png` shows
the transistor pulse response of the lane's pulse run at tt_25c with the trained taps, and
`doc/plots/lane_eye_tt_25c.png` the summer outputs of the tt_25c lane folded at each slicer clock edge.
`make plots` draws all three from the last `make lane` run.

Block figures at tt_25c, on transistors. `make blocks` reruns the channel's tap choice and every deck of
`benches/`, and the lane pulse comes from the lane bench:

| Block | Figure | Bench |
|---|---|---|
| Channel | pulse at the receive pad with the transmitter's taps (−0.07, 0.83, −0.10): h−1 0.4 mV, h0 103.8 mV, h1 49.2 mV, h2 22.4 mV | `channel/choose_tx_taps.py`, ngspice transient |
| Lane pulse at the summer output | pulse peak 96.5 mV; trained codes tap 1 = 15, taps 2 to 5 = 9, 5, 4, 3, level 32 | lane bench's pulse run |
| Buffer | gain +0.24 dB, 1.00 mA, output common mode 0.485 V, −0.91 dB at ±300 mV | `benches/rx_front_tb.sp` |
| Summer | tap-1 step 3.14 to 2.45 mV, tap-1 span 178 mV, taps 2 to 5 span 72 mV (+30.9 and −40.9 mV at full code), common mode moves 3 mV over all codes, 1.78 mW at full codes | `benches/rx_summer_tb.sp` |
| Slicer and latch | 39.5 ps from clock to the later latch output at 15 mV | `benches/sa_slicer_tb.sp` |
| History flip-flop | clock to q 15.4 ps, setup 21.5 ps, hold −8.6 ps | `benches/hist_dff_tb.sp` |
| Deserialiser and divider | 0 word errors over 7 words, 28.8 µW each | `benches/deser_tb.sp` |
| Clock buffer | 25.3 ps delay, 8.7 ps edges | `benches/clk_buf_tb.sp` |

CPU time on one core, from three CI runs of this version: the channel bench takes under a second a
corner. The lane bench took 1437 to 2230 CPU seconds a corner (24 to 37 minutes, the spread following the
load of the host), almost all of it in ngspice, with 82 to 92 s for its pulse run in the last run and the
rest for its 288 bits. The plan gives a lane 20 CPU minutes. The bench prints both parts and its CPU time,
and `.ci/run` collects the CPU lines at the end. signoff runs one bench a core, so the five lanes take 30
to 40 minutes on 8 cores, and on 2 cores they can pass CI's 120 minutes. The lane's time-out is 60
minutes.

Every open row and part is listed in `signoff/pending`, which CI prints.

## Running it

You need `ngspice`, the ASAP7 kit under `$PDK_ROOT`, Python 3 with its venv module (Debian's `python3-venv`)
and `signoff`, the project's sign-off command. Only
`SIGNOFF PASS`, the last line of a whole `signoff run`, is a sign-off. `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`.

On a fresh machine, these two commands set up what they need (a Python environment in `build/venv`) and
run:

| Command | What it does |
|---|---|
| `make lane` | the lane bench at tt_25c: PRBS7 through the transmitter, channel and every block on transistors (about 30 minutes) |
| `make test` | the unit tests of the project's Python (pytest) |

Other targets:

| Command | What it does |
|---|---|
| `make sim BENCH=channel CORNER=ss_105c` | one bench at one corner |
| `make signoff` | the whole sign-off run at every corner, as CI runs it |
| `make netlists` | regenerates `circuits/rx_slice.sp`, `circuits/rx_summer.sp` and `channel/channel.sp` |
| `make blocks` | the transmitter tap choice and the block design benches of `benches/` at tt_25c, with their logs in `build/blocks` |
| `make plots` | the eye and pulse plots of the last `make lane` run, and the channel's loss plot |

CI runs `.ci/run`, which installs its packages, rebuilds the generated netlists, runs `make test`, runs
`signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## The lane bench

`coast/lane.py` is the command bench `lane`. At its corner it first drives a step through the
transmitter, the channel, the termination, the buffer and both summers with every tap at 0, each summer
loaded by its data and error slicers, and takes the pulse response at the even summer's output. The
clocks run for eight cycles before the step arrives, to measure the clock path, and then stop. The
reference sign-sign LMS of `coast/lms.py` trains the tap and level codes on that pulse response over
20,000 bits, and the deterministic eye of `coast/eye.py` picks the sampling phase. The bench then runs 288
bits of PRBS7 through the whole transistor slice with those codes and the clocks placed at that phase,
reads `data[15:0]` at each rising edge of `clk_word`, aligns the words with the bits sent and prints:

| Figure | Meaning |
|---|---|
| `errors` | bits of the aligned words that differ from those sent |
| `bits` | bits compared |
| `eye_mv` | least sampled 1 less greatest sampled 0 at the summer outputs, at the slicers' clock edges |
| `energy_pj` | mean supply power over the compared words divided by 12 Gb/s, clock buffers included |
| `model_error_pct` | the deterministic eye of the pulse response, over the same bits and codes, against `eye_mv` |

The codes are static during a run, so the bench writes a summer in which every group of tap units that
share a tail and an enable level is one unit with `m` on each device, taken from the `tap_dac` cell that
signoff supplies. Without mismatch this is exact, and it turns each summer's 123 units into 10 instances.
The largest time step is 1 ps and the clocks are 6 GHz sines behind 50 Ω. Only the dynamic nodes of the
flip-flops, which float while the clocks are stopped for the operating point, carry a 10 nS shunt.

The transmitter sits on the receiver's vcm rather than behind coupling capacitors, and the static code
lines share two bench inverters. Every trim code is 0, because the logic that finds the trims is not built
yet. A short run proves no low error rate: the count of bits compared is the only claim.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, `rx_summer.sp` generated by `coast/gen_summer.py` and `rx_slice.sp` by `coast/gen_slice.py` |
| `benches/` | ngspice decks: the sign-off channel bench and the block benches used while designing |
| `channel/` | the channel's build with scikit-rf and the subcircuit it generates |
| `coast/` | Python: transmitter, gm/ID and delay tables, reference LMS, deterministic eye, waveform measurement, lane bench |
| `signoff/` | `coast.toml`, the locked limits `coast.limits.toml` and `pending` |
| `tests/` | pytest, with `cases/` (own inputs), `fixtures/` and `faults/` |
| `doc/` | design review table, design notes and plots |

## Python packages

The environment holds numpy, scipy, scikit-rf, matplotlib and pytest from PyPI, as listed in
`requirements.txt`.
