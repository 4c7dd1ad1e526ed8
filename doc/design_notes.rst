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
0.35 s for each time point. The lane now uses KLU, which removed the reordering time. The evaluation of
the BSIM-CMG devices stays the main cost, and most devices sit in the 246 tap DAC units of the two summers.
The first unit had 33 devices and the present one has 15.

Operating point of dynamic flip-flops
-------------------------------------
The C2MOS flip-flops leave a stacked node floating while the clock is low, so the lane's operating point
reports a singular matrix and converges only by gmin stepping. The warning is expected and harmless.
The benches of the flip-flops start their transient from zero (``uic``) and settle during reset.

Bias reference node
-------------------
The first pulse run stopped at 0.42 ns with a time step too small at ``iref``, an ideal current source into
the bias block with no capacitance on the node. The bench now places 1 pF on ``iref``, as the bias line of
a chip has.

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
The main pair compresses by 1 dB at 271 mV of output, short of the 340 mV that a trained summer must
pass. At 340 mV the conducting drain falls 170 mV while its degenerated source follows the gate, so the
device enters triode. With the tap-1 switch pair at 16 fins, the tap-1 tail fell to 0.17 V at full code,
below the units' compliance, and the full-scale tap came out 28% low. The switch pairs were doubled to 32
fins (tap 1) and 8 fins (taps 2 to 5).

Tap units
---------
The first unit stacked 6 NMOS and 11 PMOS devices per bleeder half, 33 devices in all, which made the
summer slow to simulate. The unit now has two NMOS in series under its enable switch and four PMOS under
each bleeder switch, 15 devices, and the 4:3 ratio of tap-1 to tap-2 units comes from the ``fins``
parameter of the bottom devices.
