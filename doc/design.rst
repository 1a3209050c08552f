Uvmon design notes
==================

Uvmon cells are tapless row cells on the unithd site of sky130A. They abut the kit's
sky130_fd_sc_hd cells in any order, flipped or not, and are drawn by the generator in
``uvmon/`` from the designer's schematic and a short recipe.

Row template
------------

Every cell is 2.72 um tall and a whole number of 0.46 um sites wide, with its origin at the
lower left. We keep the kit's edges for everything that a neighbour can touch:

- VGND and VPWR on met1, 0.48 um wide, centred on y = 0 and y = 2.72, with li1 under them
  and mcons on the 0.46 um tracks.
- nwell from y = 1.305 um, 0.19 um past the left, right and top edges. nsdm up to
  1.015 um, psdm from 1.355 um, npc from 0.975 to 1.345 um, all across the full width.
- areaid.standardc and the prBoundary on the outline.
- Signal pins on li1 (li1.pin, li1.label), each with one access point on a track crossing
  that in-cell met1 of other nets keeps clear, and holding the via pad around every crossing
  that it covers.

We use nfet_01v8 and pfet_01v8 at L = 0.15 um, and no device narrower than 0.42 um, the
smallest width that has a model. The kit's cells use pfet_01v8_hvt, and each of them draws
hvtp over its whole p half, up to the rail. A cell without hvtp leaves two kit cells that
sit diagonally across it touching at one corner, which breaks hvtp.1. Strips of hvtp at a
cell's sides do not help, because a row above that is offset by a site then breaks
hvtp.2. So every Uvmon cell draws a band of hvtp across its full width along the top edge,
hvtp.1 (0.38 um) tall. Every neighbour then meets a continuous hvtp edge at the rail.

The band costs pfet height. Our pfets keep hvtp.4 (0.18 um) below the band and 0.18 um
from the cell's sides, where a neighbour's hvtp may end. hvtp.4 is only in the kit's full
KLayout deck, which sign-off does not run, so ``uvmon/clearance.py`` checks it on every
built cell. The pfet diffusion therefore runs
from 1.485 um (difftap.8 inside the nwell) to at most 2.16 um, so a pfet finger is at most
0.675 um tall. The nfet diffusion starts 0.235 um above the cell's bottom edge.

Every source or drain contact has one licon, pushed toward its rail: 0.335 to 0.505 um in the
n row, 1.93 to 2.10 um in the p row, whatever the device width, with its li1 strap li.5 past the
cut (0.255 to 0.585 um and 1.85 to 2.18 um). A rail contact's strap runs on into the rail li1.
The channel between the straps, 0.585 to 1.85 um, then holds three li1 wires side by side on the
rows 0.85, 1.19 and 1.53 um. Before, the cuts were centred and a 0.675 um pfet took two, and only
the 1.19 row passed every strap column. The inverters' devices take one cut either way. In the
Razor flop the 0.675 um pfets lose their second cut, which the C-only extraction that signoff
simulates does not see: the kit's Magic tech gives 585 ohm a pdc cut, and a schematic FO4 run of a
stage with two 0.675 um pfet fingers gave 61.2 ps rising with 585 ohm at source and drain against
58.1 ps with 292 ohm (43.99 against 43.13 ps falling), at tt. A node that only joins two devices
of one stack by their shared diffusion gets no contact.

Unit stage
----------

A unit stage is one 0.42 um nfet under two pfet fingers that share their drain. The pfet
fingers are sized by a DC sweep of the schematic at tt so that the switching threshold is
VDD/2, which is the symmetric inverter of Chapter 4, CMOS Cell Circuits: 4.3 Inverter
Design, section "Inverter design synthesis". Two narrow fingers are weaker than one finger
of the same total width, so the sweep sizes the stage as it is drawn. The result is two
0.595 um fingers (see ``doc/sizing.rst``).

Cells
-----

=============  ========  ======  =================================================
Cell           Function  Sites   Devices
=============  ========  ======  =================================================
uvmon_inv_1    Y = !A    3       one unit stage
uvmon_inv_4    Y = !A    9       four unit stages, nfets under the first four gates
=============  ========  ======  =================================================

The Razor flop uvmon_razordff_1 (62 sites) is described in its own note, doc/razor.rst.
The kit's inv_1 and inv_4 are 3 and 5 sites wide. uvmon_inv_4 is wider because its eight
pfet fingers set its length, and the right half of its n row is empty.

Generator
---------

``python3 -m uvmon.cell cells/NAME`` builds one cell in these steps:

#. Read the rule table (``uvmon/rules/sky130.toml``) and the schematic. A subcircuit that
   is not closed by ``.ENDS`` or is defined twice is refused, as is any device that is
   unknown, off the 0.005 um grid in width or length, or has no model at its drawn size, and
   any missing rule.
#. Place the devices in gate columns (``uvmon/placer.py``).
#. Draw the diffusion, the licon columns with their li1 straps and the gate poly, then place
   one poly pad for each group of gates (``uvmon/rows.py``).
#. Round the width up to whole sites, then add the rails, wells, implants, npc, hvtp band and
   markers.
#. Draw the spines of the nets that the recipe names (``SPINES``), each a met1 trunk over its
   pads (see Spines below).
#. Reserve one access point for each signal pin (see LEF below).
#. Route every other signal net on li1 and met1 (``uvmon/router.py``).
#. Stretch the input pins over the nearest track row, grow the signal pins over their via
   pads, check the access points and add the pins.
#. Write the GDS into ``build/gds`` and the LEF into ``build/lef``. Nothing is written when a
   step fails. The GDS carries a fixed timestamp, so a rebuild gives the same bytes.

Placement
~~~~~~~~~

A contacted gate column is licon.3 + gate_length + 2 licon.11 = 0.43 um wide, so contact and
gate centres alternate every half-step of 0.215 um. Every x that the placer uses is a whole
number of half-steps. The recipe's ``ORDER`` lists the columns from left to right, each an
(nfet, pfet) pair with None where a row has no device. Without ``ORDER`` the placer tries 60
greedy chains with a fixed seed and keeps the one of least width and wire span.

- Each row is turned by a shortest path over the two turns of every device, so that it
  breaks as seldom as the nets allow. A tie goes to the turn that ends the row on a rail, so
  the output keeps the smaller diffusion.
- Two devices of a row share diffusion when they stand in neighbouring columns, or with one
  column between them that has no device in their row, and meet on one net.
- A shared contact between devices of different widths stands next to the wider device, and
  the narrower gate moves one half-step further. The wider device then keeps poly.7 of
  diffusion and the narrower gate keeps poly.4 from the step.
- Where a row breaks, its end contacts stand three half-steps apart, which leaves 0.395 um of
  field against difftap.3 (0.27 um).
- nfets stand on the bottom of their row and pfets hang from its top. A split column (nfet
  and pfet gates on different nets) gets two poly lines that end between the rows.

Gates and pads
~~~~~~~~~~~~~~

Neighbouring columns of one gate net form a group, joined by a poly bar between the rows.
Each group, and each half of a split column, gets one pad: a licon with licon.8 of poly at
its sides and licon.8a at top and bottom, li1 with li.5 ends at top and bottom (upright) or at
the sides (flat), and npc grown by 0.1 um round the licon. A pad stands on one of the group's
gates, or one or two half-steps aside with a jog as tall as the pad. Its height is one of the
router's rows where its licon keeps licon.14 from the narrowest nfet and licon.9 + psdm.5a
(0.235 um) from the narrowest pfet: 1.02, 1.19 and 1.36 um. Over a 0.675 um pfet only 1.02 um
fits, over 0.595 um pfets 1.02 and 1.19 um. A flat pad at 1.19 um lets li1 pass on the 0.85 and
1.53 rows, an upright one at 1.02 or 1.36 um on one of them, an upright one at 1.19 um on none,
and the heights are tried in that order. The band's centre (1.16 um), where the npc stays inside
the band, comes after them, and then the other rows between the diffusion rows.

Each signal strap needs li1 from the strap to the nearest channel row to leave its row, or across
the whole channel where the other strap of its column carries the same net (an inverter's
output). A strap that is the only terminal of its net needs none. Candidates that block fewest of
these ways come first, and a spine's pads nearest its track. Two orders of the rest are made:
one takes the pads over a rail column (fewest signal straps within 2 li.3) and nearest the group's
gates and the cell's left side first, the other the pad forms in the order above first. The build
routes the first placement and falls back on the second when the first does not route, before
it grows the cell. A recipe may name the one to try first (``PADS = "forms"``). Both inverters
and the generator's spine case route with the rail-column order, and the Razor flop only with the
order of forms, which its recipe names.
A candidate is kept when it holds poly.2 to other poly, poly.4 from field poly to diffusion,
licon.14 and licon.9 + psdm.5a from its licon to diffusion, licon.4 from its npc to the diffusion
licons, li.3 to other li1 and to the rail li1, half of poly.2 and of li.3 from the cell's edges,
and half of npc.2 from the cell's sides where its npc leaves the band. A pad that would widen the
cell is taken only when no other one fits. The two halves of a split column take pads on opposite
sides of their gate, as far out as they fit, the nfet's pad low and the pfet's high, with jogs of
poly.1a at the pads' far edges, so that the two poly lines keep poly.2 where they pass each other.
When no candidate fits, the gap left of the group grows by a half-step, then the gap on its right,
and the rows are drawn again. Gaps under npc.2 between npc shapes are filled.

Spines
~~~~~~

A net that gates many groups (the clocks of a flop) is drawn before the negotiation as a spine:
a met1 trunk of m1.1 on a channel row that is also a block met1 track, from its first pad to its
last, with a via on each of its pads. The via's mcon stands on the pad's licon, its met1 pad takes
m1.5 along the trunk and 791_m1.4 across it, and a met1 stub joins it to the trunk where the two
do not meet, so a spine adds no li1. The recipe names its spines (``SPINES``), or every net with at
least six pad groups is one. The first spine takes the 0.85 um track, the second 1.53 um, the
third 1.19 um, so that two trunks leave the pads between them free for their vias. The pad placer
keeps a spine's via metal m1.2 from the other trunks and from other spines' vias. A spine's pads
and wires are one terminal of its net, so the negotiation joins the net's drivers to it anywhere.

Routing
~~~~~~~

The router works on a grid of half-step columns and rows one li1 width (0.17 um) apart, on
li1 and on met1. The rows are in phase with the block's y tracks (0.17 + 0.34 k um), so every
other row is a block track, and the six met1 rows clear of both rails (0.51 to 2.21 um) lie on
the block's met1 tracks. A node of li1 is a 0.17 um square, a node of met1 a 0.14 um square, and a
via is an mcon with its li1 landing and a met1 pad of m1.5 at its ends and 791_m1.4 at its
sides. Terminals are the li1 straps over the licon columns and the li1 of the pads. A step
costs its length, three times its length for met1 in y, and a via costs 2 um, so that a net
stays on li1 where it can and met1 runs along the rows. Every node, step and via
is judged on the real rectangles against the fixed shapes, with li.3, m1.2 and ct.2, before
it is taken. A gap under the spacing to a shape of the same net must face it along an edge, so that
a bridge can close it, or be filled already by the net's shapes and those bridges. Where two
corners meet on a line, the net must fill one side of it. The fixed shapes are indexed once per
route, and the legal steps out of each node are kept for the rest of the route, keyed by the
net's own wires nearby. The Razor flop builds in 12.2 s, pinned to one core at a load of 6 to
9 on this machine, and its negotiation settles after 6 passes in 8.7 s. On the Razor placement
of the previous recipe, which does not route, the 40 passes took 17.9 s (0.45 s a pass) at a
load of about 2. The router before this change took 105.8 s for 40 passes on that placement
(2.5 s a pass, median) with the grid of that time.

Nets are routed one at a time, each by a shortest-path search from its tree to its next
terminal. Where the wires of two nets come closer than their spacing, both pay for the nodes
they share on the next pass, and the pay grows by half from pass to pass (negotiated
congestion). After 40 passes a net that still crosses another ends the build with an error
that names it, and so does a net that cannot reach a terminal at all. A short is never
drawn. A gap under the spacing within one net is bridged at the end, and the finished cell
is checked once more for spacing between nets, one piece per net and the li.6 and m1.6
areas. The cell grows by a site at a time, four times at most, before it gives up.

In both inverters the input pad stands over the first rail column, at the band's centre,
because each of the three heights would push its npc within npc.2 / 2 of the cell's side. Both
inverters are wired on li1 alone. The Razor flop's layout is described in doc/razor.rst.

Every value in the rule table is traced by ``python3 -m uvmon.trace`` to the kit: the
KLayout decks, Magic's tech file, the model files, the unithd site, the platform's tracks, the
tech LEF's M1M2_PR and the kit's inv_1.

LEF
---

The LEF starts with ``VERSION 5.7``, ``DIVIDERCHAR "/"`` and ``BUSBITCHARS "[]"`` and ends
with ``END LIBRARY``, as the kit's does. We leave out the kit's ``NOWIREEXTENSIONATPIN ON``,
which is obsolete since LEF 5.6 and draws a warning (LEFPARS-2008) from OpenROAD's parser in
every file that holds it.

Each signal pin carries the antenna figures that OpenROAD's antenna check and repair read,
in um^2 with six decimals:

- ANTENNAGATEAREA on a pin that drives gates, which is the area of the net's poly over
  diffusion.
- ANTENNADIFFAREA on a pin with source or drain diffusion. The diffusion outside the poly
  falls into islands, each island takes the net of the licons on it, and the islands of the
  pin's net are added up.

Both are taken from the drawn rectangles, so they follow the layout. A pin with gates and
diffusion gets both lines, gate area first.

=============  ===  ===============  ===============
Cell           Pin  ANTENNAGATEAREA  ANTENNADIFFAREA
=============  ===  ===============  ===============
uvmon_inv_1    A    0.241500
uvmon_inv_1    Y                     0.277900
uvmon_inv_4    A    0.966000
uvmon_inv_4    Y                     0.901600
=============  ===  ===============  ===============

``tests/test_antenna.py`` checks uvmon_inv_1 against counts that use none of the drawn
geometry. The gate area must equal the sum of W L of the devices that A gates in the
schematic. The drain area must equal W times the drain length from the rule table, which is
licon.11 + licon.3 + licon.5a for the nfet's drain at the end of its row, and licon.11 +
licon.3 + licon.11, counted once, for the drain that the two pfets share. Both cells also
agree with the w, l, ad and as of Magic's extraction within 1e-5 um^2.

OpenROAD's router reaches an li1 pin through a via to met1 (L1M1_PR), whose li1 pad is the mcon
itself (ct.1_a square), since li1 need not enclose an mcon. Before the negotiation, every signal
pin gets one access point: a crossing of the block's li1 x tracks and met1 y tracks whose via pad
the pin holds or reaches with the least li1, keeping li.3 to other nets and off the ways that other
straps need. Its keep-out is the via's met1 pad (0.29 x 0.23 um) and the met1 track from it to the
next met1 x track (0.34 um on), where the block router can drop an M1M2_PR, whose met1 pad is
0.32 um long, on whichever side is clear. Other nets' met1 keeps m1.2 from the keep-out, so about
0.925 x 0.51 um of the track is free. OpenROAD found no access point on a pin with met1 on the same
track at the edges of a 0.57 x 0.51 um keep-out, and one with the track free to 0.64 um on one side.
A pin's own met1 is written under its PIN, never as obstruction, so it cannot block the point.
After routing the build checks that the pin still holds the via pad and that no other net's met1
comes within m1.2 of the keep-out, and stops with an error naming the pin otherwise.

The generator then grows each signal pin until it holds the pad around every crossing that it
covers. Each step widens one of the pin's largest rectangles over one missing pad, taking the
smallest growth that keeps li.3 from other nets, leaves no gap under li.3 within the net and
stays li.3 / 2 inside the cell's sides. A crossing where no growth fits keeps its pad over the
edge of the pin. A recipe's ``CLOCKS`` are written as ``USE CLOCK``, as the kit writes its flops'
CLK.

``scripts/pin_access.py`` measures the result in OpenROAD. It reads the platform's tech LEF,
the kit's cell LEF and ours, places each cell alone in one row of unithd sites in R0, makes
the platform's tracks, sets met1 to met5 as routing layers and runs ``pin_access``. It then
counts the access points stored on each signal and clock pin, the points on a track crossing,
and the points at which the li1 pad of the via L1M1_PR lies inside the pin. A missing or
unreadable LEF, an unknown cell or a pin without a point stops it with an error. The table was
printed by ``make access JOBS=2`` on the layouts of this change, which runs::

    openroad -python -exit -threads 2 scripts/pin_access.py \
        --lef build/lef/uvmon_inv_1.lef --lef build/lef/uvmon_inv_4.lef \
        --lef build/lef/uvmon_razordff_1.lef sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfxtp_1 \
        uvmon_inv_1 uvmon_inv_4 uvmon_razordff_1

with OpenROAD 26Q2.

========================  ===  ======  ===========  ==========
Cell                      Pin  Points  On crossing  Pad inside
========================  ===  ======  ===========  ==========
sky130_fd_sc_hd__inv_1    A    16      0            16
sky130_fd_sc_hd__inv_1    Y    6       0            6
sky130_fd_sc_hd__dfxtp_1  CLK  7       2            7
sky130_fd_sc_hd__dfxtp_1  D    5       0            5
sky130_fd_sc_hd__dfxtp_1  Q    3       3            3
uvmon_inv_1               A    7       2            7
uvmon_inv_1               Y    5       5            5
uvmon_inv_4               A    7       2            7
uvmon_inv_4               Y    14      14           14
uvmon_razordff_1          CLK  7       2            7
uvmon_razordff_1          D    3       1            2
uvmon_razordff_1          ERR  5       5            5
uvmon_razordff_1          Q    11      11           11
========================  ===  ======  ===========  ==========

The count alone says little about a pin. The kit's inv_1 covers no crossing, and all of its
points lie off the tracks. Our Y pins get exactly the crossings that they cover. An input pin
is stretched by the shorter way over the nearest track row beyond its pad, where li.3 allows,
because OpenROAD otherwise takes points between the tracks whose pad hangs over the pad li1.
uvmon_inv_4's Y has 14 points again (7 in the previous layout, whose Y ran on met1 over the n
row). The Razor flop's D has 3 points, one of whose pads hangs over the pin.

Characterisation
----------------

``python3 -m uvmon.characterise`` writes one Liberty library for each corner of the limits
file, ``lib/uvmon__tt_025C_1v80.lib`` and ``lib/uvmon__ss_100C_1v60.lib``. It simulates the
netlists that ``signoff extract`` writes into ``build/extracted``, because those are the
netlists that sign-off's arcs check simulates again. The deck copies the ``.param`` and
``.include`` lines of the corner's section of the kit's combined model library, which loads in
about 0.3 s where ``.lib sky130.lib.spice`` takes about 6 s. One ngspice process runs every
transient of one cell at one corner from its ``.control`` section, on one thread and in its
own folder under ``build/characterise``. A pool of workers (``-j``, by default the number of
cores) takes one cell and corner each.

The conventions are the kit's:

- Delays are taken at 50% of the supply and slews from 20% to 80%, with
  ``slew_derate_from_library`` 1.0.
- The input is a straight ramp from rail to rail lasting slew / 0.6, so its 20% to 80% time
  is the table's index. The load is an ideal capacitor. VPB is tied to VPWR and VNB to ground.
- Tables are 7 by 7 over input slew and load. The index grids are in ``uvmon/grids.toml``.
  Slews run from 0.01 to 1.5 ns, and loads from 0.5 to 180 fF for a cell of drive 1, scaled
  by the drive that the same file gives each cell.

Each table point is one transient in which the input rises and, half a window later, falls.
Each half lasts the ramp plus a settling time of 1 ns and 80 ns/pF of load per unit of drive,
and the output must be within 1% of its rail at the end of each half, or the run stops. The
time step is the smaller of a twentieth of the ramp and a four-hundredth of the half.

===================================  ==============================================================
Figure                               Definition
===================================  ==============================================================
cell_rise, cell_fall                 input at 50% to output at 50%, by the output's edge
rise_transition, fall_transition     output from 20% to 80%
rise_power                           supply energy over the half in which the output rises, less
                                     C_load VDD^2 and the leakage of the final state
fall_power                           supply energy over the half in which the output falls, less
                                     the leakage of the final state
rise_capacitance, fall_capacitance   charge from the input's source over its edge and the
                                     settling after it, over VDD, at the grid point given by
                                     ``capacitance_point`` (0.053 ns, 3.5 fF per unit of drive)
capacitance                          mean of rise and fall capacitance
leakage_power                        VDD times the supply current at the operating point of each
                                     input state, with gmin at 1e-15 S
cell_leakage_power                   the largest state's leakage
max_transition (input)               the largest slew of the grid
max_capacitance, max_transition      the largest load of the grid, and the largest output
(output)                             transition in the cell's tables
===================================  ==============================================================

The default gmin of 1e-12 S would add about 3 pW to each stage's leakage, which swamps the
0.06 pW of uvmon_inv_1 with its input low. Where an arc depends on other inputs, every side
state that lets the input switch the output is simulated, and each table point takes the
slowest state (and the largest energy). The inverters have no side inputs.

A measure that ngspice fails, a missing or garbled figure, or an output that does not cross a
threshold or settle inside its window stops the run, and no library is written. The cell's
function is given in its recipe (``FUNCTION``), its area is read from its LEF, and the arcs and
their senses follow from the function.

``python3 -m uvmon.verilog`` then writes each cell's Verilog model from the two libraries: the
function, and a specify block with tt as typical (and minimum, until a fast corner exists) and
ss as maximum. Each delay is the table value at the cell's FO4 point of that corner: the load
index nearest four times the input's capacitance, and the slew index nearest the mean output
transition there, both on a log scale. The model's comments give both points.

Sign-off's arcs check simulates delays, slews, pin capacitance, leakage and energy again at
chosen points. Besides, ``tests/test_second_opinions.py`` compares one point of each kind with
a second simulation or a hand calculation:

- one delay and one slew of uvmon_inv_1 at tt against a deck that loads the models through
  ``.lib sky130.lib.spice tt``, within 1%;
- the input capacitance of uvmon_inv_1 against Cox times its gate area (1.27 times, from
  overlap and wiring), within 0.8 to 1.6 times;
- rise plus fall energy at the fastest slew and smallest load against C VDD^2 of the output
  node, where C sums the extracted capacitors on Y and the devices' junction and overlap
  capacitance at both output levels (1.16 times), within 0.67 to 1.5 times;
- the specify values against OpenSTA's ``report_dcalc`` at the point that the model states,
  within 0.6 ps.

A test inverter whose pfet has a quarter of the unit's W/L (``tests/cases/characterise``),
characterised on the library's grid, must come out with cell_rise above 1.5 times cell_fall
and rise_transition above 1.2 times fall_transition at every point, with a median ratio of
transitions above 2, so a swapped edge is caught. At a 1.5 ns ramp into the smallest load
the ramp sets both output edges, which is why the transition bound is lower.

Datasheets
----------

``python3 -m uvmon.datasheet`` (``make datasheets``) writes a one-page datasheet for each cell,
``cells/NAME/NAME.md``, with two SVG plots beside it. The page gives the function from the
recipe, the description from the schematic's title line, the pins with their capacitance from
Liberty, the width and area from the LEF, the main Liberty figures at tt and ss, and the
comparison with the kit's counterpart that ``make comparison`` writes to
``build/comparison/comparison.json`` (``--comparison`` names another file). It names the make
targets that its figures come from, and no date or commit, so a rebuild gives the same bytes.

- Timing is read from the Liberty tables at a 50 ps input slew and a 10 fF load. The delay plot
  takes cell_rise and cell_fall at the same slew and at every load of the table, on log axes.
- The transfer curve is a DC sweep of the extracted netlist at each corner in 0.5 mV steps, with
  the output unloaded, on one ngspice thread in ``build/datasheet/NAME/CORNER``. Its switching
  threshold is found by ``uvmon/vtc.py``. ``tests/test_datasheet.py`` runs ``benches/vtc.sp`` at
  tt with the same models and requires the two to agree within 0.1 mV. Both gave 0.9002 V for
  uvmon_inv_1 on the layout of commit a977861.
- With A high the pfets are off and set the leakage. Ours are the standard-threshold
  pfet_01v8, where the kit's cells use pfet_01v8_hvt, so the page states the ratio of the two
  cells' leakage_high_pW at each corner, with the pfet models read from the two netlists.
- The plots are written by ``uvmon/svg.py``, our own writer, with coordinates to two decimals
  and no ids or timestamps.

A missing comparison, cell, corner or field, or a figure that is not a number of zero or more,
stops the run with a message, and no page is written. So does a comparison whose width or area
for our cell differs from the LEF (by more than 0.0001 um²), because it was made from another
layout.

Block
-----

``block/uvmon_block.v`` is an 8-bit accumulator that adds or subtracts an operand every
cycle, in three pipeline stages: the input registers, the accumulator and the output
registers. Subtraction adds the inverted operand with a carry in of one. Each register is a
bank of ``pipeline_reg``, one sky130_fd_sc_hd__dfxtp_1 a bit, so a monitor flop takes the
place of the kit's flop in that one module. Our cells do work that the block needs:

- eight uvmon_inv_1 invert the registered operand for subtraction;
- eight uvmon_inv_4 drive the result ports from output registers that hold the complement.

``make block`` runs ``scripts/block``, which runs the installed OpenROAD-flow-scripts
(platform sky130hd) on ``block/config.mk`` in ``build/block`` with ``NUM_CORES`` set to the
cores that ``nproc`` reports and ``OR_SEED = 1``. ADDITIONAL_LEFS, ADDITIONAL_LIBS and
ADDITIONAL_GDS name the views just rebuilt in ``build/``, so the block always holds the cells
as they are now drawn. The flow times the typical corner only, because the platform's
LIB_FILES hold only the kit's tt_025C_1v80 library, and ours is added at the same corner. The
SDC sets a 3.0 ns clock with 50 ps of uncertainty, a fifth of the cycle as input and output
budget, an inv_2 driving each input and 20 fF on each output.

Our instances are held as the RTL names them in three ways:

- ``DONT_USE_CELLS`` holds ``uvmon_*``, so neither ABC nor the resizer picks one of our cells
  on its own. Yosys reads our Liberty as black boxes, so the instances of the RTL stay.
- ``block/keep_cells.tcl`` marks every uvmon instance dont_touch at the start of floorplan,
  before its timing repair. The mark is kept in the database through placement, clock tree
  and routing, so the resizer can neither size nor swap them.
- ``global_connect`` skips dont_touch instances (ODB-0383), which left the supply pins of our
  cells unconnected in the first run. ``block/free_cells.tcl`` lifts the mark for the power
  grid step, and ``keep_cells.tcl`` sets it again after it.

``tests/test_block.py`` elaborates the RTL in Yosys and requires the final netlist to hold
exactly the same uvmon instances, by name and cell. A copy of the netlist with one
uvmon_inv_4 renamed to the kit's inv_4 must fail that comparison.

The same tests simulate the RTL and the routed netlist (``6_final.v``) in Icarus Verilog with
the kit's functional models at unit delay and our cells' Verilog models, on the 400 vectors
of ``tests/cases/block/vectors.txt`` (``make_vectors.py``, seed 7). Both traces must equal
each other and a Python model of the pipeline (``uvmon/block.py``) on every cycle after the
first clear has reached the port, which is 398 of the 400. A copy of the netlist with two
port drivers crossed must fail it.

``block/report.md`` is written after each flow run by ``python3 -m uvmon.block report`` from
the flow's metrics, SDC and final DEF. Its figures are checked in the tests against a second
source: the cell area against the LEF sizes of the DEF's components, the utilisation against
the DEF's rows, and both worst slacks against a fresh OpenSTA run on the final netlist with
its SPEF, within 2 ps.

Build
-----

``make`` in a clean clone of main at commit 5fa2c1c, with an empty HOME, took 39.1 s of wall
time on this machine (nproc reports 8 cores). The steps printed 2 s for extraction, 13 s for
characterisation and 10 s for sign-off, and the venv install, which prints no time, took most
of the rest. It was run as ``git clone main ci-make && cd
ci-make && HOME=$(mktemp -d) make``. The CI log prints the time of each step.

With the Razor flop laid out, its window rows run on the extracted netlist in the spec check and
again in the faults check. ``.ci/run`` in a clean clone with an empty HOME took these times, in
seconds, on all eight cores of this machine at commit 64ab7a1 and under ``taskset -c 0,1`` at
commit 064246e, which adds only the recipe's ``PADS`` hint (the flop's layout step fell from
29 s to about 10 s) and two pending rows:

=========================  ========  =======
Step                       8 cores   2 cores
=========================  ========  =======
layout                     29        13
extract                    2         3
liberty                    17        22
comparison                 30        32
flow (block)               122       137
tests                      208       196
datasheets                 5         4
signoff                    384       1098
of which spec              180       573
of which faults            203       518
whole CI                   815       1525
=========================  ========  =======

The 8-core run ended SIGNOFF FAIL on the two pending rows that 064246e corrects, and the 2-core
run SIGNOFF OPEN. On two cores signoff runs both corners at once, each with a pool of two
ngspice processes, so four share the two cores; the window sweep costs the same CPU time however
it is cut.

Characterisation run time
-------------------------

Each cell takes one ngspice process a corner, which runs one transient for each of the 49
table points (both input edges in each) and one operating point for each input state. The
times below were printed by ``taskset -c 0,1 make liberty JOBS=2``, the first of two runs in a
clean clone of main at commit 5fa2c1c, so two workers shared two cores.

============  ============  ==========  ================  ========
Cell          Corner        Transients  Operating points  Time (s)
============  ============  ==========  ================  ========
uvmon_inv_1   tt_025C_1v80  49          2                 4.1
uvmon_inv_4   tt_025C_1v80  49          2                 12.5
uvmon_inv_1   ss_100C_1v60  49          2                 4.3
uvmon_inv_4   ss_100C_1v60  49          2                 12.9
============  ============  ==========  ================  ========

The whole step took 21.3 s, and 21.9 s in the second run, against the 2 minutes that we
allow both inverters at both corners on 2 cores. An earlier run of the same step on the
uncommitted tree took 15.9 s. uvmon_inv_4 takes about three times as long as uvmon_inv_1
because its netlist holds four times the devices.

Rules for the flops and the block
---------------------------------

The Razor window bench and the flop timing note follow these rules already. The block's
Razor exception and the flops' characterisation are not built yet, and are kept here so
that they are built with them.

- The Razor hold exception in the block's SDC moves only the check against the falling
  capture edge::

      set_multicycle_path -hold -1 -rise_from [get_clocks CLK] \
          -through [get_pins RAZOR/D] -fall_to [get_clocks CLK]

  A blanket ``set_multicycle_path -hold -1`` to the Razor D pins also moves the rising-edge
  hold check by a whole period, so no path could meet both. OpenSTA drops an exception
  whose pin it cannot find with only a warning, so the block's timing check fails on any
  warning. ``tests/cases/razor_sdc`` shows both forms on a mock of the Razor flop.
- The shadow latch has a setup point against the falling edge for each data edge: the
  latest arrival for which ERR rises past VDD/2 within 1 ns of the falling edge, with a long
  low phase.
- The minimum low pulse width of both flops is found with Q right and ERR written and
  cleared as criteria, and for the Razor flop with D at the shadow's setup point, for both
  data edges, keeping the larger width. ERR is written only while CLK is low.
- Every window sweep runs both data edges. The missed and silent counts add over both
  edges, and guard_ps is the smaller of the two edges' guard bands.
