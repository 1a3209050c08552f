Razor flop uvmon_razordff_1
===========================

The Razor flop is a positive-edge flop that also tells whether D changed while CLK was high.
Q takes D at the rising edge. A shadow latch follows D while CLK is high and holds the value
that D has at the falling edge. A comparison of the flop's slave node with the shadow is
held in an error latch that is transparent while CLK is low, so ERR changes only after the
falling edge and stays steady through the next high phase. Data that arrives after the
rising edge but before the shadow closes leaves Q at its old value and the shadow at the new
one, and ERR rises. The price is a hold constraint against the falling edge: D must not
change for the next cycle until the shadow latch has closed.

This note covers the schematic. The layout follows with the generator's placer and channel
router for multi-net cells, so every device is at least 0.42 um wide and no pfet finger is
wider than 0.675 um, the tallest finger that the row template holds.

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
every run. ``benches/razor_window.py`` then counts the records into the four figures. The
deck's comments define the arrival, the edges, the loads (10 fF on Q and on ERR) and the
sample times, and the script holds the limits of each row. Each transient first runs a whole
clock cycle with D at its old value, so the latches start from known states whatever their
power-up state.

Each corner is one ngspice process on one thread, which loops over 326 transients:

- 127 arrivals with the 4 ns, 50% clock, from -1000 ps to 1500 ps in 20 ps steps plus +50 ps,
  each with rising and with falling D;
- the 36 of them up to -300 ps with the 600 ps high phase, again at both data edges.

A run counts as follows, with both data edges added in every row:

===================  ==========================  ==================================================
Figure               Arrivals                    Counted when
===================  ==========================  ==================================================
false_alarms         -1000 to -300 ps, 50% clock  Q wrong at R + 3.9 ns, or the largest v(ERR) over
                                                 R - 1 ns to R + 4 ns above VDD/2
missed               50 to 1500 ps               v(ERR) at R + 3 ns below VDD/2
silent_errors        -1000 to 1500 ps            Q wrong at R + 3.9 ns and v(ERR) at R + 3 ns below
                                                 VDD/2
narrow_false_alarms  -1000 to -300 ps, 600 ps    as false_alarms
                     high phase
===================  ==========================  ==================================================

The largest v(ERR) is taken over every time point of the simulation, not at sample instants,
so a short pulse of ERR in the cycle counts. The script stops with a message, and prints no
figure, when a measure is missing, failed or garbled, when a row's arrival is absent at either
edge, when the sweep steps more than 20 ps, or when D crossed VDD/2 more than 1 ps from the
arrival asked for.
