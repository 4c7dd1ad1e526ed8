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

The lane bench runs at every corner but does not finish yet with its largest time step of 2 ps, so the
rows of the transistor lane are open. A hand run of the same tt_25c lane deck with a largest step of 1 ps
(57 minutes on one core) finished, and its figures are given here as that run's.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| channel_loss | ≥ 16 dB | 16.77 dB at tt_25c, 16.26 dB at ff_0c (the least), 17.42 dB at ss_0c | `benches/channel.sp`, ngspice .ac on the passive channel and pads; held open by a tool row in `signoff/pending` |
| prbs_typical, prbs_bits | 0 errors, ≥ 254 bits | 0 errors over 328 bits | transistors, tt_25c, hand run of the lane deck at 1 ps; the lane bench at 2 ps stops at 22.06 ns |
| prbs_corners | 0 errors at every corner | not measured | the lane bench stops or runs out of time at every corner |
| eye_height | ≥ 50 mVppd | 115.8 mV over 304 bits | transistors, tt_25c, the same hand run |
| energy | ≤ 1.0 pJ/bit | 0.301 pJ/bit | transistors, tt_25c, the same hand run, clock buffers included |
| model_agreement | ≤ 20% | 30.4% (model 151.0 mV, transistors 115.8 mV) | the same hand run against the deterministic eye of its pulse run (model) |
| all other rows | | benches not built yet | `signoff/pending` |

`doc/plots/channel_loss.png` shows the channel's loss, drawn by `channel/build_channel.py --plot`, and
`doc/plots/pulse_tt_25c.png` the transistor pulse response of the lane's pulse run at tt_25c with the
trained taps, drawn by `python -m coast.plot_lane RUN_FOLDER --pulse`, and `doc/plots/lane_eye_tt_25c.png`
the summer outputs of the 1 ps hand run folded at each slicer clock edge, drawn by
`python -m coast.plot_lane RUN_FOLDER`.

Block figures from the design benches, on transistors at tt_25c unless a corner is named:

| Block | Figure | Bench |
|---|---|---|
| Channel | pulse at the receive pad with the transmitter's taps (−0.07, 0.83, −0.10): h−1 0.4 mV, h0 103.7 mV, h1 49.2 mV, h2 22.4 mV | `channel/build_channel.py`, ngspice transient |
| Lane pulse at the summer output | h−1 8.0 mV, h0 95.8 mV, h1 44.6 mV, h2 21.6 mV, h3 13.1 mV at the chosen phase; trained codes tap 1 = 15, taps 2 to 5 = 9, 5, 4, 3, level 32 | lane bench's pulse run |
| Buffer | gain +0.25 dB, 1.00 mA, output common mode 0.485 V, −0.91 dB at ±300 mV; gain −0.54 dB at ss_105c | `benches/rx_front_tb.sp` |
| Summer | tap-1 step 3.14 to 2.45 mV, tap-1 span 178 mV, taps 2 to 5 span 72 mV, common mode moves 3 mV over all codes, 1.78 mW at full codes | `benches/rx_summer_tb.sp` |
| Slicer and latch | 39.9 ps from clock to the later latch output at 15 mV (53.3 ps at ss_105c), run with the trim pair at 0.35 V before the trim DAC moved it to 0.45 V | `benches/sa_slicer_tb.sp` |
| History flip-flop | clock to q 15.4 ps (22.4 ps at ss_105c), setup 21.5 ps, hold −8.6 ps | `benches/hist_dff_tb.sp` |
| Deserialiser and divider | 0 word errors over 7 words at tt_25c, ss_105c and ff_0c, 28.8 µW each | `benches/deser_tb.sp` |

CPU time on one core, from the sign-off runs of this version: the channel bench takes under a second a
corner. The lane bench takes about 5 minutes for its pulse run and then more than 30 minutes for its 336
bits at 2 ps, and the CI run stops it at the bench's 30-minute limit. At 1 ps the lane run takes about 57
minutes. The plan gave the lane 8 CPU minutes.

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
| `make lane` | the lane bench at tt_25c: PRBS7 through the transmitter, channel and every block on transistors |
| `make test` | the unit tests of the project's Python (pytest) |

Other targets:

| Command | What it does |
|---|---|
| `make sim BENCH=channel CORNER=ss_105c` | one bench at one corner |
| `make signoff` | the whole sign-off run at every corner, as CI runs it |
| `make netlists` | regenerates `circuits/rx_slice.sp`, `circuits/rx_summer.sp` and `channel/channel.sp` |

CI runs `.ci/run`, which installs its packages, rebuilds the generated netlists, runs `make test`, runs
`signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## The lane bench

`coast/lane.py` is the command bench `lane`. At its corner it first drives a step through the transmitter,
the channel and the whole slice with every tap at 0, and takes the pulse response at the even summer's
output from it. The clocks run for eight cycles before the step arrives, to measure the clock path, and
then stop. The reference sign-sign LMS of `coast/lms.py` trains the tap and level codes on that pulse
response over 20,000 bits, and the deterministic eye of `coast/eye.py` picks the sampling phase. The bench
then runs 336 bits of PRBS7 through the whole transistor slice with those codes and the clocks placed at
that phase, reads `data[15:0]` at each rising edge of `clk_word`, aligns the words with the bits sent and
prints:

| Figure | Meaning |
|---|---|
| `errors` | bits of the aligned words that differ from those sent |
| `bits` | bits compared |
| `eye_mv` | least sampled 1 less greatest sampled 0 at the summer outputs, at the slicers' clock edges |
| `energy_pj` | mean supply power over the compared words divided by 12 Gb/s, clock buffers included |
| `model_error_pct` | the deterministic eye of the pulse response, over the same bits and codes, against `eye_mv` |

The transmitter sits on the receiver's vcm rather than behind coupling capacitors, and the static code
lines share two bench inverters. A short run proves no low error rate: the count of bits compared is the
only claim.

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
