Razor flop uvmon_razordff_1
===========================

The Razor flop is a positive-edge flop that also tells whether D changed while CLK was high.
Q takes D at the rising edge. A shadow latch follows D while CLK is high and holds the value
that D has at the falling edge. A comparison of the flop's slave node with the shadow is
held in an error latch that is transparent while CLK is low, so ERR changes only after the
falling edge and stays steady through the next high phase. With CLK and D edges as fast as
the window bench's (see Detection window), data that arrives after the rising edge but before
the shadow closes leaves Q at its old value and the shadow at the new one, and ERR rises. The
price is a hold constraint against the falling edge: D must not change for the next cycle
until the shadow latch has closed.

The layout is generated from the schematic and the recipe ``uvmon_razordff_1.py`` like every
other cell, so every device is at least 0.42 um wide and no pfet finger is wider than 0.675 um,
the tallest finger that the row template holds.

Ports
-----

=====  =========  ==================================================================
Port   Direction  Function
=====  =========  ==================================================================
CLK    input      clock, rising edge active
D      input      data
Q      output     D at the last rising edge
ERR    output     high when D at the falling edge differed from D at the rising edge
                  before it; valid from 1 ns after the falling edge to the next one
VPWR   supply     power
VGND   supply     ground
VPB    supply     n-well
VNB    supply     p-substrate
=====  =========  ==================================================================

Circuit
-------

Every storage node is a transmission-gate latch with a clocked inverter as its keeper, so
no node is ratioed against a keeper.

- Local clock: ``clkn = !CLK`` and ``clkp = !clkn``, both two fingers wide, because each
  drives eight transmission-gate or keeper gates.
- Data input: ``dn = !D`` feeds the master and the shadow transmission gates, so D sees one
  gate load.
- Master latch (transparent while CLK is low): nodes ``m = !D`` and ``mb``.
- Slave latch (transparent while CLK is high): nodes ``s``, ``sb`` and ``sbb``, with
  ``Q = !sb`` from a driver of three nfet and four pfet fingers. The comparison reads ``sb``
  and ``sbb``, not the loaded Q pin, so the Q load does not delay it (review finding R5).
- Shadow latch (transparent while CLK is high): nodes ``h = !D``, ``hb`` and ``hbb``.
- Comparison: ``x = !(sbb hb + sb hbb)``, an AOI22 that is high when the slave and the
  shadow disagree.
- Error latch (transparent while CLK is low): nodes ``e`` and ``eb``, with ``ERR = !eb``.

The comparison reads only inverter outputs (``sb``, ``sbb``, ``hb``, ``hbb``), never the
nodes that a transmission gate drives. At the rising edge the error latch's nfet turns off
when clkn falls and its pfet when clkp rises, while the slave and shadow gates start to
conduct when clkn falls. A change at ``x`` therefore needs a gate, an inverter and the AOI22
after clkn falls, against one inverter for the error latch to close, so a held error
survives the rising edge and on-time data cannot write a false one.

Devices
-------

All devices are nfet_01v8 and pfet_01v8 at L = 0.15 um. A width given as n x W is n
fingers of W in parallel.

=======================  ===============  ================
Group                    nfet (um)        pfet (um)
=======================  ===============  ================
clkn inverter            2 x 0.42         2 x 0.675
clkp inverter            2 x 0.42         2 x 0.675
dn inverter              2 x 0.42         2 x 0.675
master gate              2 x 0.42         2 x 0.42
mb inverter              2 x 0.42         2 x 0.675
master keeper            0.42 + 0.42      0.42 + 0.42
slave gate               2 x 0.42         2 x 0.42
sb inverter              2 x 0.42         2 x 0.675
slave keeper             0.42 + 0.42      0.42 + 0.42
sbb inverter             0.42             0.675
Q driver                 3 x 0.42         4 x 0.595
shadow gate              0.42             0.42
hb and hbb inverters     0.42 each        0.675 each
shadow keeper            0.42 + 0.42      0.42 + 0.42
AOI22                    4 x 0.42         4 x 0.675
error gate               0.42             0.42
eb inverter              0.42             0.675
error keeper             0.42 + 0.42      0.42 + 0.42
ERR driver               0.42             0.675
=======================  ===============  ================

That is 36 nfet and 37 pfet fingers. Keepers are two devices in series on each side, clock
device next to the storage node.

Detection window
----------------

The four razor rows of the specification come from one bench. ``benches/razor_window.sp``
changes D once, at a swept arrival around the rising edge R of CLK, and records Q and ERR for
every run. ``benches/razor_window.py`` runs the deck and counts the records into the four
figures. The deck's comments define the arrival, the edges, the loads (10 fF on Q and on ERR)
and the sample times, and the script holds the list of runs and the limits of each row. Each
transient first runs a whole clock cycle with D at its old value, so the latches start from
known states whatever their power-up state. The rows hold with CLK and D edges of 50 ps (20% to
80% of VDD) at the pins, the bench's straight ramps. With slower edges at ss they fail: a CLK
edge from a kit sky130_fd_sc_hd__clkbuf_1 driving wire lets a D change just after R reach Q
while ERR stays low (razor_missed), and a D edge near the library's maximum transition leaves
data that crossed VDD/2 300 ps before R out of Q, with ERR raised (razor_false_alarms).

Each corner runs 326 transients:

- 127 arrivals with the 4 ns, 50% clock, from -1000 ps to 1500 ps in 20 ps steps plus +50 ps,
  each with rising and with falling D;
- the 36 of them up to -300 ps with the 600 ps high phase, again at both data edges.

A run counts as follows, with both data edges added in every row:

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Figure
     - Arrivals
     - Counted when
   * - false_alarms
     - -1000 to -300 ps, 50% clock
     - Q is wrong at R + 3.9 ns, or the largest v(ERR) from R - 1 ns to R + 4 ns is above
       VDD/2
   * - missed
     - 50 to 1500 ps
     - v(ERR) at R + 3 ns is below VDD/2
   * - silent_errors
     - -1000 to 1500 ps
     - Q is wrong at R + 3.9 ns and v(ERR) at R + 3 ns is below VDD/2
   * - narrow_false_alarms
     - -1000 to -300 ps, 600 ps high phase
     - as false_alarms

The largest v(ERR) is taken over every time point of the simulation, not at sample instants,
so a short pulse of ERR in the cycle counts.

The script is the bench's command in ``signoff/uvmon.toml``, and signoff starts it once for
each corner. It cuts the list of runs, in order, into one share for each worker, and the shares
differ in length by one run at most. Each worker is one ngspice process on one thread in its own
folder (``worker1``, ``worker2`` and so on) of the run folder. Its deck is the bench deck with
signoff's header and netlist included after the title and the worker's share listed in the
control section, one run a line. All workers are started together, and the script waits for
every one of them. It then reads their record files in worker order, joins them into
``razor_window.txt`` and counts that file. Every transient is reset and starts from its own
operating point, so the figures do not depend on the number of workers. The tests compare the
records of a short sweep on a stand-in cell with one and with three workers.

The pool has one worker for each core in the affinity mask of the process, so ``taskset``
narrows it, and never more workers than runs. ``--workers N`` sets the number instead. Run by
hand, the script needs SIGNOFF_HEADER and SIGNOFF_NETLIST to name the model and cell files that
the decks include, and ``--count-only`` counts the ``razor_window.txt`` already in a run folder
without simulating.

The script stops with a message, and prints no figure, in these cases:

- a worker's ngspice exits non-zero or prints an error, or the worker leaves no record file or
  records another number of runs than its share (the message names each such worker and the
  runs of its share);
- a measure is missing, failed or garbled;
- a row's arrival is absent at either edge, or the sweep steps more than 20 ps;
- D crossed VDD/2 more than 1 ps from the arrival asked for.

Window results
--------------

In the run of ``signoff run signoff/uvmon.toml --only spec`` on the extracted netlist of commit
c8290f5 every row was 0 at both corners, on both data edges, and so it was on the schematic in
the run of commit c5e0590 (the sizing below):

====================  ==========  ==========  ==========  ==========
Figure                Schematic,  Schematic,  Extracted,  Extracted,
                      tt          ss          tt          ss
====================  ==========  ==========  ==========  ==========
false_alarms          0           0           0           0
missed                0           0           0           0
silent_errors         0           0           0           0
narrow_false_alarms   0           0           0           0
====================  ==========  ==========  ==========  ==========

The last arrival that Q takes and the first one that raises ERR moved by a step or two on the
extracted netlist, and no arrival is left between them:

==============  ==========  ============  ============  ============
Netlist, edge   Corner      Q takes D up  ERR raised    Largest early
of D                        to (ps)       from (ps)     v(ERR) (mV)
==============  ==========  ============  ============  ============
schematic       tt and ss   -40           -20           0.61, 0.54
extracted, D    tt          -60           -40           0.42
rising
extracted, D    tt          -40           -20           0.42
falling
extracted, D    ss          -80           -60           0.32
rising
extracted, D    ss          -40           -20           0.32
falling
==============  ==========  ============  ============  ============

The largest early v(ERR) is over every arrival up to -300 ps, with either clock. The spec check
took 242 s for both corners on eight cores, while a CI run on two other cores was going. One
window transient of the extracted flop at tt took about 2.2 s on one thread (four in 8.7 s, with
the model load), against 1.1 s on the schematic.

Between the flop's setup point and the start of the window there is a narrow band where the
flop still takes the new value but late. In a probe at tt (not kept) with arrivals 31 to 24 ps
before R, CLK-to-Q grew from about 207 ps to 277 ps or more while ERR stayed low, because Q and
the shadow agreed. Q is right there, so no row counts it, but a block must still meet setup at the
flop's own setup point.

The planted fault ``tests/faults/shadow_same_clock.patch`` makes the shadow latch transparent
while CLK is low. signoff's faults check applies it to a copy, rebuilds the layouts with
``make layout`` and requires razor_false_alarms to fail on the extracted netlist. The patch
changes the schematic only: the recipe names devices, and every gate net is taken from the
schematic, so the patched layout carries the fault. In the faults run on commit c8290f5 it
counted 58 false alarms at tt and 34 at ss (72 and 67 on the schematic). At -500 ps the faulty
flop gives Q right and v(ERR) low at both sample instants, so only the largest v(ERR) over the
cycle finds it, which is why that row uses it.

Hand trace
----------

For one arrival before the window (-500 ps) and one inside it (+500 ps), both with rising D,
the latch states follow from the clock phases alone (1 is above VDD/2):

============  ===========  ===  ===  ===  ===  ===
Arrival (ps)  Time         D    Q    hb   x    ERR
============  ===========  ===  ===  ===  ===  ===
-500          R - 1.0 ns   0    0    0    0    0
-500          R - 0.1 ns   1    0    0    0    0
-500          R + 1.0 ns   1    1    1    0    0
-500          R + 3.0 ns   1    1    1    0    0
+500          R - 0.1 ns   0    0    0    0    0
+500          R + 0.2 ns   0    0    0    0    0
+500          R + 1.0 ns   1    0    1    1    0
+500          R + 3.0 ns   1    0    1    1    1
============  ===========  ===  ===  ===  ===  ===

At +500 ps the master has closed, so Q keeps 0, while the open shadow takes the 1 and the
comparison goes high at once. ERR follows only after the falling edge, when the error latch
opens. ``tests/test_razor_window.py`` simulates both runs at tt and compares Q, ERR and the
nodes s, hb, x and e with this table (``tests/cases/razor_window/hand_trace.csv``), so a
swapped clock phase or data sense fails it.

Sizing
------

The flop was sized for the shortest setup plus CLK-to-Q into 10 fF at tt, on the worse data
edge. The steps were taken with exploratory ngspice runs at tt, with the setup point found on a
10 ps grid of arrivals; the runs themselves are not kept.

================================================================  ==========
Step                                                              Worse (ps)
================================================================  ==========
every device one finger, Q driver 2 x 0.42 and 4 x 0.595          324
clock inverters, mb inverter, slave gate and sb inverter doubled  275
master gate and dn inverter doubled                               243
third nfet finger in the Q driver                                 233
================================================================  ==========

Doubling the sb inverter alone made Q slower, because the slave gate then had to charge a
larger node from a weak mb, so mb and the slave gate grew with it. A wider sb inverter than
two fingers gave no further gain.

Timing
------

The Razor flop timing note (``doc/razor_timing.rst``, written by ``make razor-timing``) times
the schematic beside the kit's sky130_fd_sc_hd__dfxtp_1, extracted from its layout, on one
bench with 50 ps CLK and D ramps and 10 fF loads. The same bench was run once on our extracted
netlist, ``python -m uvmon.flop_timing --netlist build/extracted/uvmon_razordff_1.spice`` on the
layout of commit c8290f5 (44 ngspice runs, 375 s on two workers), which writes its note into
``build/flop_timing``. The worse data edge of each figure, in ps:

==============================  =========  =========  =======  =========  =========  =======
Figure                          Ours,      Ours,      dfxtp_1  Ours,      Ours,      dfxtp_1
                                schematic  extracted  tt       schematic  extracted  ss
                                tt         tt                  ss         ss
==============================  =========  =========  =======  =========  =========  =======
CLK-to-Q, ample setup           192.5      336.8      360.7    291.3      524.3      576.1
Setup                           32.0       53.5       115.0    50.6       96.5       212.7
Setup plus CLK-to-Q             242.4      411.1      491.8    364.4      636.8      834.7
Hold against the rising edge    -14.7      -11.7      -36.1    -14.7      -7.8       -75.2
Hold against the falling edge   18.6       35.2                12.7       24.4
Shadow setup against F          41.4       90.2                63.9       157.6
CLK fall to ERR rising          282.8      455.9               411.4      690.3
==============================  =========  =========  =======  =========  =========  =======

dfxtp_1 is extracted in every column. Extracted beside extracted, our setup plus CLK-to-Q is
0.836 of dfxtp_1's at tt and 0.763 at ss, within the target of 0.9 at tt. Schematic beside the
extracted kit flop (0.493 at tt) is no like-for-like ratio. Extraction makes our flop 1.70 times
slower in setup plus CLK-to-Q at tt. The extracted netlist carries 42.9 fF of wiring, most of it
on sb (7.5 fF), clkn (7.5 fF) and clkp (6.8 fF). sb drives the Q driver and runs the length of
the master latch, D inverter and shadow latch to the comparison, so its wire lies on the
CLK-to-Q path. An order in which the long net is hb, which only ERR waits for, would be faster,
but none of the six such orders tried routed.

The hold against the falling edge is positive for rising D: D must not rise for the next cycle
until 35.2 ps after the falling edge at tt on the extracted netlist, which the block's hold
padding must provide. The detection window is the high phase less the shadow setup, 1.91 ns of
the 2 ns high phase at tt on the extracted netlist.

Layout
------

The recipe places the blocks from left to right as Q driver, clock inverters, slave latch,
master latch, D inverter, shadow latch, the comparison with the hbb and sbb inverters, error
latch and ERR driver. sb is the one net that runs past two latches. Each keeper's series node
stays inside one diffusion run in both rows, so several columns hold one device only, and no
column is split. clkn and clkp are spines: met1 trunks on the 0.85 and 1.53 um tracks over the
whole cell, with a via on each of their 7 and 5 pads. The 36 nfets and 37 pfets take 43 columns
and 30 pads in 131 half-steps, 62 sites (28.52 um, 77.57 um²). The build takes about 10 s.

signoff's drc (the kit's KLayout deck and Magic's full rules), abutment, lvs, pex, lef and
original checks pass for the flop.

The flop is two sites wider than the 60 sites (27.6 um) of the first placement, which did not
route. Orders of 60 sites that were tried, with the shadow latch's clocked pair before its
keeper input, stop with the nets h and hkp in conflict at x = 15.31 um: h has its n and p
contacts in one column, a wall across the channel that dn, hkp and sb must all cross, and met1
on 1.19 um is cut there by two clock pads. Ordering the shadow latch as above opens two breaks in
its diffusion, which makes room and routes, and costs five half-steps. Of the other placements
tried, those whose latches pair the transmission-gate nfet with the keeper pfet of the same clock
left 7 to 13 nets in conflict, because their n and p contacts carry different nets and the nets
braid through the channel. Latches of split columns (transmission gate and clocked keeper each in
one split column) did not fit their pads. Spines over the diffusion rows (tracks 0.51 and
2.21 um) walled some n straps in, with no met1 over the row to escape to.

For scale, sky130_fd_sc_hd__dfxtp_1 is 16 sites (20.02 um²). A Razor flop made of kit cells,
dfxtp_1 for the main flop, dlxtp_1 for the shadow latch and xor2_1 for the comparison, is 35
sites (43.79 um²), and 47 sites (58.81 um²) with dlxtn_1 as the error latch. Ours is 1.32 times
the latter and 3.9 times dfxtp_1.

OpenROAD's pin access (``make access``, design notes section LEF) finds these points:

================  ===  ======  ===========  ==========
Cell              Pin  Points  On crossing  Pad inside
================  ===  ======  ===========  ==========
dfxtp_1           CLK  7       2            7
dfxtp_1           D    5       0            5
dfxtp_1           Q    3       3            3
uvmon_razordff_1  CLK  7       2            7
uvmon_razordff_1  D    3       1            2
uvmon_razordff_1  ERR  5       5            5
uvmon_razordff_1  Q    11      11           11
================  ===  ======  ===========  ==========
