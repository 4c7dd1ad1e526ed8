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
cycle. The bench gives the transmitter the receiver's vcm instead of a coupling capacitor, which would hold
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
outputs at the slicers' clock edges, with the deterministic eye of its own pulse run over the same bits and
codes. The lane bench at each corner (``make sim BENCH=lane CORNER=...``) gives:

============  ===========  ===========  =========
Corner        Transistors  Model        Error
============  ===========  ===========  =========
tt_25c        128.5 mV     150.3 mV     17.0%
ss_105c       118.7 mV     123.4 mV     3.9%
ss_0c         109.4 mV     120.1 mV     9.7%
ff_0c         107.0 mV     180.3 mV     68.6%
ff_105c       93.0 mV      124.3 mV     33.7%
============  ===========  ===========  =========

The model misses at the fast corners. At ff_0c the pulse is the largest of the five (116.8 mV peak in
its pulse run, against 96.5 mV at tt_25c), and a clock-stopped pulse run shows neither the main pair's
compression of large swings nor the slicers' kickback. At ff_105c the pulse peak is only 77.7 mV, and which
effect costs its eye has not been measured. The model bench is to take both from block simulations at the
same corner.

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
Each loop of ``rx_bias`` has one gain stage of 20 nm devices, and the replica node misses its reference by
11 mV at tt_25c and up to 36 mV at ss_0c. The product I·R then sits 6% under its target at ss_0c and moves
±3% over rscale 0.85 to 1.15 at tt_25c. A second stage or stacked devices in the amplifier would reduce
it.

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
were widened to 48 fins (tap 1) and 12 and 8 fins (taps 2 to 5). The main pair's compression with trained
codes is left to the summer bench, which is not built yet.

Tap units
---------
The first unit stacked 6 NMOS and 11 PMOS devices per bleeder half, 33 devices in all, and the next one 15.
With 246 units in the two summers they held about 70% of the slice's devices and set the lane's run time.
The unit now has 6 devices: an enable switch over one sink device, and two single bleeder devices whose
gate is switched between the summer's bleeder bias and vdd by two devices driven straight from the code
line, so no inverter is needed. The sink and bleeder biases come from one reference per summer (a copy of
the unit at vbn, a PMOS diode and a returning NMOS diode), so the bleeders track the sinks. All five taps
use the same unit of 8.4 µA. At tt_25c (``benches/rx_summer_tb.sp``) the tap-1 step runs from 3.14 mV to
2.45 mV over the code, the tap-1 span is 178 mV, taps 2 to 5 span 72 mV each and the output common mode
moves 3 mV between code 0 and every code on.

The taps 2 to 5 unit is larger than the 1.8 mV of the first plan. The channel's second post-cursor is about
27 mV at the summer output, at the edge of a ±27 mV tap, and one unit size keeps the references simple.

Tap-1 span at the slow corner
-----------------------------
With 7 µA units the tap-1 span was 110.6 mV at ss_105c, short of 120 mV, and the step fell from 2.17 mV to
1.28 mV over the code. Every enabled unit adds its bleeder in parallel with the load, and the units lose
current as tail1 falls to 0.24 V. Units of 8.4 µA and a 48-fin tap-1 switch pair gave 128.5 mV at ss_105c
with the previous unit, in ``benches/rx_summer_tb.sp`` at ss_105c. The 6-device unit has not been run at
ss_105c yet, and the main pair's compression has not been measured on the present summer.
