Crossed corners
===============

The locked corners pair slow transistors with low supply and fast transistors with high supply, and
spread the passives over them in one way. The specification's ranges (0.7 V ±5 %, 0 to 105 °C junction,
resistors and capacitors ±15 %) allow other pairings. This page gives the block testbenches of
``benches/`` at five such crossings, with tt_25c as the reference.

Every figure on this page is a transistor-level simulation of the schematics in ngspice, with the ASAP7
BSIM-CMG models, no mismatch and wire loads at their estimate (``wscale=1``). No layout exists, and no
seed was drawn.

==================  =============  =====  ========  ======  ======  ====================================
Crossing            Process model  vdd    temp (C)  rscale  cscale  Meaning
==================  =============  =====  ========  ======  ======  ====================================
``ss_0c_low``       7nm_SS.pm      0.665  0         1.15    1.15    slow and cold at low supply
``ff_105c_low``     7nm_FF.pm      0.665  105       0.85    0.85    fast and hot at low supply
``ss_105c_fastrc``  7nm_SS.pm      0.665  105       0.85    0.85    slow transistors, fast passives
``ff_0c_slowrc``    7nm_FF.pm      0.735  0         1.15    1.15    fast transistors, slow passives
``ss_0c_high``      7nm_SS.pm      0.735  0         0.85    1.15    slow transistors, high supply, cold
==================  =============  =====  ========  ======  ======  ====================================

Running the testbenches
-----------------------

``make crossed`` runs ``benches/crossed.sh``. The script copies every block deck of ``BLOCK_BENCHES``
and ``slicer_levels_tb`` into one folder a crossing under ``CROSSED_RUN`` (``build/crossed`` by default),
with the tt_25c header replaced. The header is the include of ``7nm_TT.pm``, the ``.param`` line with
``vdd``, ``rscale``, ``cscale`` and ``wscale``, and ``.temp``. Every copy is made before any simulation
starts, and the script stops if a copy does not hold each of the crossing's header lines exactly once.
It also sweeps the DC transfer of the front end with ``blocks.compression``, the sweep the model uses,
and ``python -m coast.crossed`` reads the six sweeps.

``WORKERS`` sets how many crossings run at once (1 by default), each on one ngspice thread. The target
fails if any deck exits non-zero or its log shows an aborted analysis. A crossing took 452 to 669 CPU
seconds, and the whole set 3424 CPU seconds, or 26 minutes with ``WORKERS=3``.

Results
-------

The figures below come from a single run of ``make crossed WORKERS=3`` (run folder set with
``CROSSED_RUN``). Its circuits and decks are those of commit 54a568b, with the trim ladder's
``.nodeset`` lines and ``trim_settle_tb`` reading its residual at the first counted error sample, except
that the copy of ``slicer_levels_tb`` also held ``.nodeset`` lines on its code sources, which were taken
out before that commit. Values in bold miss their limit or plan target, and "none" means the figure has neither.

Bias
~~~~

``rx_bias_tb`` starts ``rx_bias`` from a supply ramp and reads one NMOS and one PMOS unit source. The
bias holds I·R against a replica of the load resistor, so the current times rscale should stay near its
tt_25c value.

==============================  ======  =========  ===========  ==============  ============  ==========  ======
Figure                          tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Target
==============================  ======  =========  ===========  ==============  ============  ==========  ======
NMOS unit current (µA)          9.60    8.01       10.45        9.62            8.89          11.44       none
PMOS unit current (µA)          9.48    8.03       10.29        8.84            8.93          10.64       none
NMOS current times rscale (µA)  9.60    9.21       8.88         8.18            10.22         9.72        none
start-up to 99 % of vbn (ns)    201     215        199          204             198           212         starts
==============================  ======  =========  ===========  ==============  ============  ==========  ======

Input buffer
~~~~~~~~~~~~

``rx_front_tb`` gives the buffer's gain from its input after the termination, with two summer main pairs
as load. Compression is the gain for ±300 mV steps against ±30 mV steps.

===================================  ======  =========  ===========  ==============  ============  ==========  =============
Figure                               tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Target
===================================  ======  =========  ===========  ==============  ============  ==========  =============
gain at 1 GHz (dB)                   +0.22   +0.48      **−0.51**    **−1.90**       +0.60         **−0.58**   0 to +2
gain at ±300 mV against ±30 mV (dB)  −0.90   **−1.27**  −0.89        −0.67           **−1.001**    −0.55       ≥ −1
−3 dB frequency (GHz)                72.1    64.1       83.8         85.8            61.6          84.6        ≥ 9
supply current (mA)                  0.997   0.749      1.084        0.823           1.050         1.049       1.0 at tt_25c
output common mode (V)               0.486   0.480      0.467        0.515           0.475         0.543       none
S11 at 6 GHz (dB)                    −14.5   −13.5      −14.4        −14.4           −13.5         −14.4       none
===================================  ======  =========  ===========  ==============  ============  ==========  =============

Front-end compression
~~~~~~~~~~~~~~~~~~~~~

The front-end sweep (``blocks.compression``) gives the buffer and the summer's main pair together, from a
differential source behind 50 Ω a leg to the summer output, with every tap at 0. The channel's level is
the source that gives 200 mV on the linear line at tt_25c (the sum of the pulse cursors there), 366.8 mV
in this run. The same source gives a smaller or larger output at the other crossings, so the third row
is the one the channel meets, taken on the worse side. The fourth row holds every crossing to a full
200 mV at its output.

============================================  ======  =========  ===========  ==============  ============  ==========  ======
Figure                                        tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Target
============================================  ======  =========  ===========  ==============  ============  ==========  ======
small-signal gain, source to summer output    0.545   0.605      0.423        0.315           0.671         0.419       none
linear output at the channel's level (mV)     200.0   221.7      155.3        115.4           246.0         153.7       none
compression at the channel's level (dB)       −0.801  −0.999     −0.810       −0.503          −0.884        −0.465      ≥ −1
compression at 200 mV linear output (dB)      −0.801  −0.791     −1.367       −1.507          −0.497        −0.828      none
largest output (mV)                           280.2   289.5      226.2        192.8           316.0         254.7       none
============================================  ======  =========  ===========  ==============  ============  ==========  ======

The front end compresses most at ss_0c_low, at −0.9988 dB on both sides, which meets the plan's 1 dB
with 0.001 dB to spare. ff_105c_low and ss_105c_fastrc pass more than 1 dB only at a 200 mV output, which
the channel does not give them.

Summer
~~~~~~

``rx_summer_tb`` sets the codes at DC and flips each decision. Taps 2 to 5 have spans within 0.002 mV of
each other, so the table gives the least. The common-mode floor of 0.40 V applies to the SS crossings,
and the bound on its move is the plan's, which asks for it with mismatch.

====================================  ======  =========  ===========  ==============  ============  ==========  ===================
Figure                                tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Limit or target
====================================  ======  =========  ===========  ==============  ============  ==========  ===================
tap-1 span (mV)                       148.8   142.1      132.6        121.8           155.5         154.9       ≥ 120
tap-1 first step (mV)                 2.59    2.48       2.44         2.37            2.68          2.78        ≤ 4
tap-1 last step (mV)                  2.17    2.06       1.87         1.51            2.36          2.12        ≤ 4
taps 2 to 5, least span (mV)          63.6    60.6       55.7         50.7            68.4          65.2        ≥ 40
output common mode at code 0 (V)      0.470   0.447      0.446        0.476           0.483         0.521       ≥ 0.40 at SS
output common mode at full codes (V)  0.458   0.436      0.436        0.459           0.478         0.501       ≥ 0.40 at SS
common-mode move over codes (mV)      −11.4   −11.8      −10.1        −16.9           −5.6          **−20.2**   < 20 in magnitude
power at full codes (mW)              1.85    1.45       1.94         1.75            1.79          2.27        none
====================================  ======  =========  ===========  ==============  ============  ==========  ===================

Slicer and latch
~~~~~~~~~~~~~~~~

``sa_slicer_tb`` gives the time from the buffered clock edge to the later latch output. The tap-1 budget
allows 62 ps at ss_105c with every wire doubled, so these runs compare a lighter load with it.

=========================================  ======  =========  ===========  ==============  ============  ==========  ======
Figure                                     tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Target
=========================================  ======  =========  ===========  ==============  ============  ==========  ======
data clock to q at 15 mV, cm 0.42 V (ps)   39.8    51.3       35.0         47.6            34.9          48.3        ≤ 62
data clock to q at 15 mV, cm 0.48 V (ps)   37.3    48.0       33.8         45.6            32.2          44.0        ≤ 62
error clock to q at 15 mV, cm 0.42 V (ps)  37.4    48.4       33.8         45.7            32.3          44.2        ≤ 62
error clock to q at 15 mV, cm 0.48 V (ps)  36.1    46.6       33.1         44.6            30.9          42.1        ≤ 62
data clock to q at 300 mV, cm 0.48 V (ps)  28.3    37.3       24.9         34.6            24.3          33.9        none
=========================================  ======  =========  ===========  ==============  ============  ==========  ======

Level and trim DACs
~~~~~~~~~~~~~~~~~~~

``level_dac_tb`` and ``trim_dac_tb`` give each DAC's output at the gates of its slicer pairs, before the
pairs' gain, and ``trim_settle_tb`` steps the trim DAC by the 32 codes of the dither and the level DAC by
32 codes. The settling residual is read at the first error sample that training counts.

=============================================  ======  =========  ===========  ==============  ============  ==========  ==============
Figure                                         tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Target
=============================================  ======  =========  ===========  ==============  ============  ==========  ==============
level DAC output at code 63 (mV)               275.5   261.7      261.7        261.7           289.3         289.3       none
level DAC least step (mV)                      4.22    4.00       3.99         3.91            4.48          4.38        > 0, monotonic
level DAC largest step (mV)                    4.38    4.16       4.17         4.17            4.60          4.61        none
trim DAC output at code −256 (mV)              −470.2  −446.7     −446.6       −446.6          −493.8        −493.7      none
trim DAC output at code 255 (mV)               +468.4  +445.0     +444.9       +444.8          +491.9        +491.7      none
trim DAC least step (mV)                       1.294   1.205      1.163        0.884           **failed**    1.178       > 0, monotonic
trim DAC largest step (mV)                     1.845   1.753      1.754        1.758           **failed**    1.940       none
trim dither step residual (%)                  0.021   0.175      0.0009       0.0011          **failed**    0.018       ≤ 2
trim dither step, words to 2 %                 1.09    1.43       0.82         0.86            **failed**    1.08        none
level DAC 32-code step, words to 2 %           14.8    19.5       10.7         10.7            **failed**    14.4        none
=============================================  ======  =========  ===========  ==============  ============  ==========  ==============

``slicer_levels_tb``, which bisects the error slicer's threshold over level and trim codes, failed at
every crossing and at tt_25c (see below), so no level or trim figure at the summer output comes from this
run.

History flip-flop, clock buffer and deserialiser
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``hist_dff_tb`` moves the data edge past the clock edge for both data polarities, ``clk_buf_tb`` drives
a 20 fF clock group from the 50 Ω bench phase, and ``deser_tb`` checks seven words of ``div8`` and
``deser8``. Setup and hold were found inside the sweep at every crossing. Their margins in the slice are
judged by ``make captures``, which was not run at these crossings.

===========================  ======  =========  ===========  ==============  ============  ==========  ======
Figure                       tt_25c  ss_0c_low  ff_105c_low  ss_105c_fastrc  ff_0c_slowrc  ss_0c_high  Target
===========================  ======  =========  ===========  ==============  ============  ==========  ======
flip-flop clock to q (ps)    15.4    20.3       13.5         19.0            13.2          18.5        none
flip-flop setup (ps)         21.5    25.3       20.7         25.7            18.9          23.3        found
flip-flop hold (ps)          −8.6    −9.4       −7.9         −10.0           −6.0          −7.5        found
clock buffer delay (ps)      25.3    31.5       23.7         31.0            21.7          28.4        none
clock rise, 20 to 80 % (ps)  8.7     12.4       7.2          11.2            7.3           11.2        none
clock fall, 80 to 20 % (ps)  8.7     12.1       7.1          10.5            7.5           11.3        none
clock buffer swing (V)       0.730   0.691      0.696        0.691           0.767         0.761       none
clock buffer power (µW)      86      81         74           67              109           100         none
deserialiser word errors     0       0          0            0               0             0           0
deserialiser power (µW)      29.5    25.9       28.2         23.9            37.7          32.3        none
===========================  ======  =========  ===========  ==============  ============  ==========  ======

Slicer bench at ss_0c_low
-------------------------

``make crossed-slicer`` runs the slicer bench at the crossing where the front end compresses most, with
its output in ``CROSSED_SLICER_RUN`` (``build/crossed-slicer`` by default):

.. code-block:: sh

   signoff sim signoff/coast.toml slicer --corner ss_0c --at vdd=0.665 --at temp=0 --at rscale=1.15 --at cscale=1.15 --out build/crossed-slicer

``signoff sim`` takes ``--at`` once for each condition. ``vdd`` and ``temp`` replace the corner's supply
and temperature, and ``rscale`` and ``cscale`` replace its parameters. The corner gives the SS models and
the name under which the bench keeps its trained codes, so this run uses the codes of ss_0c. ss_0c has
the crossing's supply and temperature already, and the ``--at`` values raise its resistors from 0.85 to
1.15. ``CROSSED_CORNER`` and ``CROSSED_AT`` select another crossing.

The figures below come from one run of ``make crossed-slicer`` (output folder set with
``CROSSED_SLICER_RUN``) with the slicer bench and circuits of commit b248f46. It is a transistor-level run of the schematics with the bench's own
mismatch (40 fixed seeds, 15 mV σ a device) and took 1502 CPU seconds on one core. No calibration
failed.

=============================================================  ======  ===============
Figure                                                         Value   Limit or target
=============================================================  ======  ===============
``offset_mv``, worst residual over every set (mV)              7.076   ≤ 10 (stretch 6)
``offset_trained_mv``, trained codes (mV)                      3.402   none
``offset_trained_dp_mv``, trained codes' decision point (mV)   4.535   none
``offset_reach_mv``, reach set (mV)                            4.274   none
``offset_reach_dp_mv``, reach set's decision point (mV)        7.076   none
``trained_dp_level_mv``, trained decision point (mV)           160.3   none
``reach_dp_level_mv``, reach decision point (mV)               268.5   none
``tx_largest_level_mv``, transmitter's largest DC level (mV)    528.0   none
``trim_range_mv`` (mV)                                         131.05  ≥ 80
``trim_step_mv`` (mV)                                          1.220   ≤ 2
``largest_code``                                               152     none
=============================================================  ======  ===============

Every row meets its limit. The worst residual (7.076 mV) misses only the 6 mV stretch goal, at the reach
set's decision point.

Failures
--------

- Input buffer gain at 1 GHz: −0.51 dB at ff_105c_low, −1.90 dB at ss_105c_fastrc and −0.58 dB at
  ss_0c_high, against 0 to +2 dB. These are the three crossings with resistors 15 % low (rscale 0.85).
- Input buffer compression at ±300 mV: −1.27 dB at ss_0c_low and −1.001 dB at ff_0c_slowrc, against 1 dB.
  Both crossings have resistors 15 % high (rscale 1.15). The front end as a whole stays within 1 dB at
  the channel's level there (−0.999 and −0.884 dB).
- Summer common-mode move over codes: −20.2 mV at ss_0c_high, against 20 mV, without mismatch. The
  crossing puts a high supply on slow transistors with fast resistors, which starts the common mode
  highest (0.521 V at code 0).
- ``trim_dac_tb`` at ff_0c_slowrc: the deck printed a least step of −491.7 mV and a largest of +495.5 mV,
  so one code's operating point lies about 490 mV from its neighbours. The ends (−493.8 and +491.9 mV)
  are in line with ss_0c_high, which has the same supply. Its log shows no failure at that point. Gmin
  stepping fails at up to 16 of the 512 points, tt_25c included, source stepping then converges, and the
  deck takes each operating point with no check of its own.
- ``trim_settle_tb`` at ff_0c_slowrc: the dither transient stopped at 1.416 ns, 83 ps after the first code
  change, with "timestep too small" on node ``b0``, whose driver input does not change. The deck's step
  ceiling is a 200th of a word (6.7 ps), while ASAP7 decks often need a ceiling of 1 ps or less.
- ``slicer_levels_tb`` at every crossing and at tt_25c: every trial's transient stops at its first time
  point with "timestep too small" on a trim code source (``vt5`` to ``vt8``), after the operating point
  has converged, and the search then stops at "no flip below 500 mV". Because it fails at tt_25c too, the
  fault lies in the deck and the present trim DAC, not in the crossings.

Every other deck ran to its end at every crossing, and every other figure meets its limit or target.
Note that the front end at ss_0c_low is at its 1 dB limit, and that the tap-1 span at ss_105c_fastrc is
121.8 mV against 120 mV, without mismatch.

What was not run
----------------

- The lane and the model (PRBS errors, eye height, energy, model agreement) at any crossing.
- Doubled wire loads. Every run has ``wscale=1``.
- Mismatch in the block decks. The summer steps and the common-mode move are nominal.
- The tap-1 settling bench and the capture timing of ``make captures``, so the tap-1 margin and the
  capture margins are not known at these crossings.
- The channel bench, which is passive and is judged at the locked corners.
- A second run of any deck inside ``make crossed``.
