Crossed corners
===============

The locked corners pair slow transistors with low supply and fast transistors with high supply, and
spread the passives over them in one way. The specification's ranges (0.7 V ±5 %, 0 to 105 °C junction,
resistors and capacitors ±15 %) allow other pairings. This page gives the block design benches of
``benches/`` at five such crossings, each run once outside CI, next to tt_25c as the reference. Wire loads
are at their estimate (``wscale=1``) and no mismatch is applied.

The figures below were made before the tap unit and the bias loop of ``rx_bias`` were changed (the tap
sinks now hang on ``vbn``, and the replica and the loop amplifier are split into single-fin instances).
They have not been run again on the present circuits, so the crossings of the buffer, the front end and
the summer may have moved. ``make crossed`` repeats them.

==================  =============  =====  ========  ======  ======  =====================================
Crossing            Process model  vdd    temp (C)  rscale  cscale  Meaning
==================  =============  =====  ========  ======  ======  =====================================
``ss_0c_low``       7nm_SS.pm      0.665  0         1.15    1.15    slow and cold at low supply
``ff_105c_low``     7nm_FF.pm      0.665  105       0.85    0.85    fast and hot at low supply
``ss_105c_fastrc``  7nm_SS.pm      0.665  105       0.85    0.85    slow transistors, fast passives
``ff_0c_slowrc``    7nm_FF.pm      0.735  0         1.15    1.15    fast transistors, slow passives
``ss_0c_high``      7nm_SS.pm      0.735  0         0.85    1.15    slow transistors, high supply, cold
==================  =============  =====  ========  ======  ======  =====================================

Running the benches
-------------------

``make crossed`` runs every deck of ``benches/`` at tt_25c and at each crossing, with its logs in
``build/crossed/<crossing>/``. The script (``benches/crossed.sh``) copies each deck with its tt_25c header
(the include of ``7nm_TT.pm``, the ``.param`` line with ``vdd``, ``rscale``, ``cscale`` and ``wscale``, and
``.temp``) replaced, and stops if a copy still names the tt_25c models. It also sweeps the DC transfer of
the front end with ``blocks.compression`` of ``coast/blocks.py``, the sweep the model uses, because the
summer's main pair has no deck of its own for compression.

A crossing takes 510 to 670 CPU seconds on one core, most of it in ``slicer_levels_tb``, ``deser_tb``,
``hist_dff_tb``, ``rx_summer_tb`` and ``trim_dac_tb``. The whole set of six took 3537 CPU seconds, and the
six compression sweeps 8.5 CPU seconds together. The figures below come from the same steps, run as a shell
loop before the script was written, on the same decks and circuits.

Results
-------

Values in bold miss their requirement. A requirement of "none" means that the figure has no limit of its
own. The tt_25c column is the reference run of the same decks.

Bias
~~~~

``rx_bias_tb`` starts ``rx_bias`` from a supply ramp and reads one NMOS and one PMOS unit source. The
bias holds I·R against a replica of the load resistor, so the current times rscale should stay near its
tt_25c value. It spans 8.02 to 10.39 µA, 17 % below tt_25c at ss_105c_fastrc. No limit applies to it.

==============================  ======  =========  ===========  ==============  ============  ==========  ===========
Figure                          tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Requirement
==============================  ======  =========  ===========  ==============  ============  ==========  ===========
NMOS unit current (µA)          9.67    8.12       10.48        9.44            9.04          11.18       none
PMOS unit current (µA)          9.48    8.03       10.29        8.84            8.93          10.64       none
NMOS current times rscale (µA)  9.67    9.34       8.91         8.02            10.39         9.50        none
start-up to 99 % of vbn (ns)    222     243        209          228             216           240         starts
==============================  ======  =========  ===========  ==============  ============  ==========  ===========

Input buffer
~~~~~~~~~~~~

``rx_front_tb`` gives the buffer's gain from its input after the termination, with two summer main pairs
as load. Compression is the gain for ±300 mV steps against ±30 mV steps.

===================================  ======  =========  ===========  ==============  ============  ==========  =============
Figure                               tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Requirement
===================================  ======  =========  ===========  ==============  ============  ==========  =============
gain at 1 GHz (dB)                   +0.25   +0.53      **−0.50**    **−1.94**       +0.65         **−0.64**   0 to +2
gain at ±300 mV against ±30 mV (dB)  −0.91   **−1.28**  −0.89        −0.67           **−1.02**     −0.55       ≥ −1
−3 dB frequency (GHz)                72.1    64.2       83.8         85.7            61.8          84.5        ≥ 9
supply current (mA)                  1.001   0.754      1.086        0.817           1.065         1.039       1.0 at tt_25c
output common mode (V)               0.485   0.479      0.467        0.516           0.472         0.545       none
S11 at 6 GHz (dB)                    −14.5   −13.5      −14.4        −14.4           −13.5         −14.4       none
===================================  ======  =========  ===========  ==============  ============  ==========  =============

Summer
~~~~~~

``rx_summer_tb`` sets the codes at DC and flips each decision. The common-mode floor of 0.40 V applies to
the three SS crossings.

====================================  ======  =========  ===========  ==============  ============  ==========  ======================
Figure                                tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Requirement
====================================  ======  =========  ===========  ==============  ============  ==========  ======================
tap-1 span (mV)                       177.9   163.1      158.8        134.1           207.9         169.9       ≥ 120
tap-1 first step (mV)                 3.14    2.86       2.98         2.59            3.65          3.07        ≤ 4
tap-1 last step (mV)                  2.45    2.27       2.06         1.58            2.95          2.22        ≤ 4
tap-2 span (mV)                       73.2    67.8       64.0         54.7            85.4          69.8        ≥ 40
tap-3 span (mV)                       73.2    67.8       64.0         54.7            85.4          69.8        ≥ 40
tap-4 span (mV)                       73.2    67.8       64.0         54.7            85.4          69.8        ≥ 40
tap-5 span (mV)                       73.2    67.8       64.0         54.7            85.4          69.8        ≥ 40
output common mode at code 0 (V)      0.468   0.445      0.445        0.478           0.479         0.524       ≥ 0.40 at slow corners
output common mode at full codes (V)  0.462   0.444      0.440        0.473           0.468         0.513       ≥ 0.40 at slow corners
common-mode move over codes (mV)      −6.1    −1.0       −5.4         −5.5            −11.8         −10.9       < 20
power at full codes (mW)              1.79    1.39       1.85         1.58            1.87          2.06        none
====================================  ======  =========  ===========  ==============  ============  ==========  ======================

Front-end compression
~~~~~~~~~~~~~~~~~~~~~

The front-end sweep gives the compression of the buffer and the summer's main pair together. A ±364 mV
differential source gives 200 mV on the linear line at tt_25c, which is the sum of the pulse cursors
there. The same source gives a smaller or larger output at the other crossings (second row), so the third
row is the one that the channel meets. The fourth row holds every crossing to a full 200 mV at its output.

============================================  ======  =========  ===========  ==============  ============  ==========  ===========
Figure                                        tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Requirement
============================================  ======  =========  ===========  ==============  ============  ==========  ===========
small-signal gain, source to summer output    0.549   0.612      0.424        0.311           0.679         0.413       none
linear output for a ±364 mV source (mV)       200     223        155          113             248           150         none
compression at a ±364 mV source (dB)          −0.80   **−1.00**  −0.81        −0.49           −0.89         −0.45       ≥ −1
compression at a 200 mV linear output (dB)    −0.80   −0.78      **−1.37**    **−1.53**       −0.49         −0.84       ≥ −1
largest output (mV)                           281     292        226          191             319           252         none
============================================  ======  =========  ===========  ==============  ============  ==========  ===========

The figure at ss_0c_low is −1.001 dB on both sides.

Slicer and latch
~~~~~~~~~~~~~~~~

``sa_slicer_tb`` gives the time from the buffered clock edge to the later latch output. The tap-1 budget
allows 62 ps at ss_105c with every wire doubled. These runs have wires at their estimate, so they compare
a lighter load with that budget.

=========================================  ======  =========  ===========  ==============  ============  ==========  ===========
Figure                                     tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Requirement
=========================================  ======  =========  ===========  ==============  ============  ==========  ===========
data clock to q at 15 mV, cm 0.42 V (ps)   39.8    51.3       35.0         47.6            34.9          48.3        ≤ 62
data clock to q at 15 mV, cm 0.48 V (ps)   37.3    48.0       33.8         45.6            32.2          44.0        ≤ 62
error clock to q at 15 mV, cm 0.42 V (ps)  37.4    48.4       33.8         45.7            32.3          44.2        ≤ 62
error clock to q at 15 mV, cm 0.48 V (ps)  36.1    46.6       33.1         44.6            30.9          42.1        ≤ 62
data clock to q at 300 mV, cm 0.48 V (ps)  28.3    37.3       24.9         34.6            24.3          33.9        none
=========================================  ======  =========  ===========  ==============  ============  ==========  ===========

Level and trim at the summer output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``slicer_levels_tb`` bisects the error slicer's threshold over level and trim codes, so its figures are
referred to the summer output. The level reach must be 1.25 times the main cursor. The lane pulse gives
96.5 mV at tt_25c, and about 83 mV at slow and 117 mV at fast corners.

=========================  ======  =========  ===========  ==============  ============  ==========  =====================================
Figure                     tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Requirement
=========================  ======  =========  ===========  ==============  ============  ==========  =====================================
level reach (mV)           188.5   156.7      165.1        164.0           222.5         217.0       ≥ 121 at tt_25c, 104 at SS, 146 at FF
largest level step (mV)    3.19    2.76       2.72         2.75            3.66          3.62        none
trim reach, positive (mV)  +192.1  +160.3     +178.3       +173.1          +220.5        +211.8      ≥ +150
trim reach, negative (mV)  −192.6  −160.7     −178.7       −173.4          −221.2        −212.3      ≤ −150
largest trim step (mV)     0.90    0.78       0.76         0.78            1.02          1.02        ≤ 2
=========================  ======  =========  ===========  ==============  ============  ==========  =====================================

Level DAC
~~~~~~~~~

``level_dac_tb`` gives the DAC output at the gates of both error slicers' level pairs, before the pairs'
gain.

===================================  ======  =========  ===========  ==============  ============  ==========  ===============
Figure                               tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Requirement
===================================  ======  =========  ===========  ==============  ============  ==========  ===============
differential output at code 63 (mV)  275.5   261.7      261.7        261.7           289.3         289.3       none
least step (mV)                      4.22    4.00       3.99         3.91            4.48          4.38        > 0, monotonic
largest step (mV)                    4.38    4.16       4.17         4.17            4.60          4.61        none
===================================  ======  =========  ===========  ==============  ============  ==========  ===============

Trim DAC
~~~~~~~~

``trim_dac_tb`` gives the DAC output at the trim pair gates over all 512 codes. At ss_0c_high the
operating point failed at trim code +21, so the deck's step figures there come from a failed point (see
below).

========================  ======  =========  ===========  ==============  ============  ==========  ===============
Figure                    tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Requirement
========================  ======  =========  ===========  ==============  ============  ==========  ===============
output at code −256 (mV)  −470.2  −446.7     −446.6       −446.6          −493.8        −493.7      none
output at code 255 (mV)   +468.4  +445.0     +444.9       +444.8          +491.9        +491.7      none
least step (mV)           1.294   1.205      1.163        0.884           1.541         **failed**  > 0, monotonic
largest step (mV)         1.846   1.754      1.754        1.758           1.935         **failed**  none
========================  ======  =========  ===========  ==============  ============  ==========  ===============

History flip-flop
~~~~~~~~~~~~~~~~~

``hist_dff_tb`` moves the data edge past the clock edge for both data polarities. Setup and hold were
found inside the sweep at every crossing. Their margins in the slice are judged by ``make captures``,
which was not run at these crossings.

===============  ======  =========  ===========  ==============  ============  ==========  ==================
Figure           tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Requirement
===============  ======  =========  ===========  ==============  ============  ==========  ==================
clock to q (ps)  15.4    20.3       13.5         19.0            13.2          18.5        none
setup (ps)       21.5    25.3       20.7         25.7            18.9          23.3        found in the sweep
hold (ps)        −8.6    −9.4       −7.9         −10.0           −6.0          −7.5        found in the sweep
===============  ======  =========  ===========  ==============  ============  ==========  ==================

Clock buffer
~~~~~~~~~~~~

``clk_buf_tb`` drives a 20 fF clock group from the 50 Ω bench phase.

=====================  ======  =========  ===========  ==============  ============  ==========  ===========
Figure                 tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Requirement
=====================  ======  =========  ===========  ==============  ============  ==========  ===========
delay (ps)             25.3    31.5       23.7         31.0            21.7          28.4        none
rise, 20 to 80 % (ps)  8.7     12.4       7.2          11.2            7.3           11.2        none
fall, 80 to 20 % (ps)  8.7     12.1       7.1          10.5            7.5           11.3        none
swing (V)              0.730   0.691      0.696        0.691           0.767         0.761       none
power (µW)             86      81         74           67              109           100         none
=====================  ======  =========  ===========  ==============  ============  ==========  ===========

Deserialiser and divider
~~~~~~~~~~~~~~~~~~~~~~~~

``deser_tb`` checks seven words of ``div8`` and ``deser8``.

========================  ======  =========  ===========  ==============  ============  ==========  ===========
Figure                    tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Requirement
========================  ======  =========  ===========  ==============  ============  ==========  ===========
word errors over 7 words  0       0          0            0               0             0           0
power (µW)                29.5    25.9       28.2         23.9            37.7          32.3        none
========================  ======  =========  ===========  ==============  ============  ==========  ===========

Failures and misses
-------------------

Each item gives the block, the crossing, the figure and the requirement.

- Input buffer, ff_105c_low: gain −0.50 dB against 0 to +2 dB.
- Input buffer, ss_105c_fastrc: gain −1.94 dB against 0 to +2 dB.
- Input buffer, ss_0c_high: gain −0.64 dB against 0 to +2 dB.
- Input buffer, ss_0c_low: −1.28 dB at ±300 mV against 1 dB of linear.
- Input buffer, ff_0c_slowrc: −1.02 dB at ±300 mV against 1 dB of linear.
- Front end (buffer and main pair), ss_0c_low: −1.001 dB at the channel's level against 1 dB.
- Front end, ff_105c_low and ss_105c_fastrc: −1.37 and −1.53 dB at a 200 mV linear output against 1 dB.
  At the channel's level these crossings reach 155 and 113 mV only and are within 1 dB (−0.81 and −0.49 dB),
  so this counts as a miss only if the summer output must carry 200 mV there.
- Trim DAC, ss_0c_high: the deck failed to converge at trim code +21. Gmin stepping and source stepping
  failed, then the log shows "Transient op failed, timestep too small" and "DC solution failed". The deck
  went on and printed a least step of −276958 mV from that point. The other 511 codes converged, with
  −493.7 and +491.7 mV at the ends. ``slicer_levels_tb``, which holds the same DAC, converged at all 27 of its
  points at this crossing.

Every other deck ran to its end at every crossing, and every other figure meets its requirement. Note that
the front-end gain at ss_105c_fastrc is 4.9 dB below tt_25c and the buffer gain 2.2 dB below. No lane was
run to show what this does to the eye at the summer output.

What was not run
----------------

- The lane and the model (PRBS errors, eye height, energy, model agreement). A lane takes 24 to 37 CPU
  minutes a corner.
- Doubled wire loads. Every run has ``wscale=1``.
- Mismatch. No seeds were drawn, so the summer steps are nominal and no offset after trim was measured.
- The tap-1 settling bench, which is not built yet, and the capture timing of ``make captures``. The tap-1
  margin and the setup and hold margins of the captures are therefore not known at these crossings.
- The channel bench, which is passive and is judged at the locked corners.
- A second attempt at any deck. Each ran once, and the failed trim DAC point was not retried.

The figures come from the circuits as they stood when this page was written. Rerun the recipe after a
circuit change.
