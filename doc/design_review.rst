Design review
=============

The design review of the first-release plan raised the findings R1 to R8, and the plan
carries their fixes. The table below says where each one stands in the project and which
test or run covers it. Findings from R9 on were made while the inverters were built, and
the cases C1 to C3 came from a second reading of the plan. Each change to the plan was
worked through with concrete cases by a reviewer that had no part in it.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 27 9 20 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's 0.36 um standard-cell nfet has no model and extracts as another device.
     - An operating point of nfet_01v8 at W = 0.36 um stops with "could not find a valid
       modelname"; Magic extracts such an nfet as special_nfet_01v8, which fails LVS
       against a schematic that says nfet_01v8.
     - blocks the release
     - No device under 0.42 um, held in the rule table's [model] section apart from the
       DRC widths. The generator refuses a narrower device and writes nothing.
     - ``tests/test_models.py`` (each device at 0.42 um runs, an nfet at 0.36 um is
       refused), ``tests/test_generator.py`` (refusal), signoff lvs on both inverters.
   * - R2
     - The shadow_same_clock fault cannot fail razor_missed.
     - A late arrival is still taken when the faulty shadow opens at the falling edge, so
       ERR rises and missed stays 0; on-time data for the next cycle passes the open
       shadow and raises false alarms.
     - blocks the release
     - The fault's entry fails spec:razor_false_alarms.
     - signoff's faults check: ``tests/faults/shadow_same_clock.patch`` is caught by
       razor_false_alarms/schematic (72 false alarms at tt, 67 at ss), and
       ``tests/test_razor_window.py`` shows the false alarm at -500 ps.
   * - R3
     - OpenSTA pairs the Razor falling-edge hold with the edge before the launch, where it
       always passes.
     - A D pin driven straight from a flop at a 4 ns clock arrives at 0.27 ns and must not
       arrive before 2.05 ns; OpenSTA reports the hold met by 2.22 ns.
     - wrong result
     - A multicycle hold exception in the block's SDC, limited to the falling capture edge
       (see C1).
     - The exception's form: ``tests/test_razor_sdc.py``. The block's timing report is not
       built yet (pending plan:block).
   * - R4
     - The canary's ERR cannot switch in the cell's function, and the canary had no hold
       arc.
     - Both flops take D at the same edge, so ERR is 0 in every zero-delay trace.
     - blocks the release
     - Setup and hold against the rising edge for both flops; both flops are tried
       against signoff's logic and arcs checks early; a 'tool:' row and a stand-in if the
       ERR arc cannot be reached.
     - Not built yet: comes with uvmon_canarydff_1 (pending plan:cell:uvmon_canarydff_1).
   * - R5
     - ERR pulses when the high phase is shorter than the main flop's clock-to-Q.
     - At ss a clock-to-Q of 0.57 to 0.62 ns exceeds a kit-like minimum high pulse of
       0.375 ns.
     - wrong result
     - XOR from the slave node; minimum high pulse characterised with ERR kept low;
       razor_narrow_high and canary_narrow_high at a 600 ps high phase.
     - The comparison reads sb and sbb (``doc/razor.rst``). razor_narrow_high/schematic
       is 0 at tt and ss. The minimum high pulse in Liberty and canary_narrow_high are not
       built yet (pending plan:cell:uvmon_razordff_1 and uvmon:spec:canary_narrow_high).
   * - R6
     - Stretch comparison rows against the kit were decided by their wording.
     - uvmon_inv_1's FO4 delay estimated at 0.89 of the kit's against a 0.8 bound.
     - costly
     - The comparisons left the limits file for a script of our own that writes the
       datasheets.
     - Not built yet (pending plan:study:kit_comparison and plan:view:datasheets).
   * - R7
     - The CI budget was not counted, and faults would nest sign-off.
     - 900 transients per flop and corner, 560 window transients per corner, and a fault
       built with ``make`` would start a second sign-off.
     - costly
     - Budget in simulation counts; ``make layout`` rebuilds only layouts and LEF for the
       faults.
     - The CI log prints the time of each step (``scripts/timed``) and the transients and time
       of each cell and corner that is characterised. ``make`` from a clean clone took 39 s for
       the two inverters with their Liberty (``doc/design.rst``, sections Build and
       Characterisation run time). No fault is listed yet.
   * - R8
     - The F = 64 clock buffer is about three times the width of buf_8.
     - Stages of 1, 3, 8 and 23 units need about 35 pfet fingers.
     - minor
     - Width stated in the datasheet beside buf_8 and clkbuf_16.
     - Not built yet (pending plan:cell:uvmon_clkbuf_16). The unit stage of R9 makes the
       buffer wider still.

Findings made while the inverters were built
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 27 9 20 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - A cell without hvtp breaks the kit's hvtp at its corners.
     - signoff's abutment array, with kit cells diagonally across uvmon_inv_1, reported
       hvtp.1 where two kit cells' hvtp bands touch at one corner. hvtp strips at the cell's
       sides then failed hvtp.2 with uvmon_inv_4 above itself, offset by one site.
     - blocks the release
     - A full-width hvtp band of hvtp.1 along the top edge of every cell, pfets hvtp.4
       below it and from the sides. A pfet finger is at most 0.675 um, so a unit stage is
       one 0.42 um nfet under two pfet fingers.
     - signoff drc and abutment on every run.
   * - R10
     - Two narrow pfet fingers are weaker than one finger of their total width.
     - Two 0.5 um fingers put V_M at -0.81% of VDD from VDD/2 at tt, one 1.0 um finger at
       -0.43%, in schematic sweeps. A sizing of one finger would not hold for the cells as
       drawn.
     - wrong result
     - The sizing sweeps the stage as drawn, two fingers of 0.595 um (``doc/sizing.rst``).
     - ``tests/test_vm_crosscheck.py``: the sizing's V_M against signoff's vtc figure on
       the extracted netlist, within 0.5% of VDD.

The change of R9 was then worked through by a reviewer with no part in it: 52 arrays of our
cells with kit cells (diagonal checkerboards, our cells stacked with offsets of one to three
sites, flipped rows, kit taps, the kit cells whose pfets come closest to their edges, and
random rows), run through both of the kit's KLayout decks, with Magic's rules on ten of
them. Neither deck reported an hvtp fault, and removing the band or moving the pfets one
grid step closer made both decks fail. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 22 27 9 20 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Sign-off does not check hvtp.4, which the row template relies on.
     - hvtp.4 (pfet gate to hvtp, 0.18 um) is only in the kit's full KLayout deck,
       sky130A.lydrc. With hvtp.4 = 0.17 in the rule table, the reviewer's arrays gave
       1622 hvtp.4 errors in that deck, while ``signoff run --only drc`` passed both
       inverters built from the same table in a patched clone.
     - wrong result
     - Our own check of the band and of every pfet gate's clearance to it and to the
       cell's sides, on every built cell; a 'tool:' row on the pending list.
     - ``tests/test_clearance.py`` (both inverters, pfets one grid step too close, band
       removed, missing layout).
   * - R12
     - The design notes gave the kit's inv_4 as 6 sites wide.
     - The kit's LEF gives SIZE 2.300 BY 2.720, which is 5 sites.
     - minor
     - Corrected in ``doc/design.rst``.
     - Read against the kit's LEF.
   * - R13
     - The two-finger unit stage doubles the clock buffer's pfet count.
     - At 35 units, two 0.595 um fingers a unit give a 67-site row, stage-sized fingers of
       up to 0.675 um 60 sites, and one 0.675 um finger a unit 34 sites. One 0.675 um finger
       puts V_M at -1.78% of VDD at tt (schematic), inside the 2% row by only 0.22 points,
       with an FO4 of 69.6 ps against 72.5 ps and rising and falling FO4 of 74.2 and
       64.9 ps against 72.5 and 72.4 ps.
     - costly
     - Left to the clock buffer's issue, which weighs width against edge symmetry. The
       inverters keep V_M at VDD/2, as their rows ask.
     - Not built yet (pending plan:cell:uvmon_clkbuf_16).

A band centred on the rail (y = 2.53 to 2.91 um), which would allow 0.865 um pfet fingers,
was tried and rejected: it leaves a 0.19 um neck of hvtp (hvtp.1) wherever our cell meets a
kit cell below an empty site in the row above.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 27 9 20 17

   * - #
     - Case
     - What was run
     - Verdict
     - Fix
     - Covered by
   * - C1
     - A blanket ``set_multicycle_path -hold -1`` to the Razor D pins also moves the
       rising-edge hold check, so no path can meet timing.
     - OpenSTA on a kit flop launching into a mock Razor cell at a 4 ns clock. Blanket:
       the rising hold moves to 4.00 ns, and a path padded to 2.27 ns still fails it by
       1.75 ns. Limited with ``-rise_from``/``-fall_to``: rising hold at 0.00 ns, falling
       hold at 2.00 ns. A mistyped pin drops the exception with only a warning.
     - holds
     - The exception is limited to the falling capture edge, and the block's timing check
       fails on any OpenSTA warning.
     - ``tests/test_razor_sdc.py`` (both forms, a mistyped pin, a missing Liberty). The
       block is not built yet (pending plan:case:razor_hold_exception).
   * - C2
     - A minimum low pulse chosen for a right Q can be too short for ERR to be written.
     - ngspice at ss on a Razor flop made of kit cells: 147 ps (rising D) and 200 ps
       (falling D) keep Q right, but ERR needs 255 ps with early data and 480 to 825 ps
       near the shadow's setup limit. The proposed fix had two faults: the setup limit was
       not defined, and settling grows without bound near it; and the two data edges'
       limits differ by 172 ps.
     - holds
     - The shadow's setup point is defined per data edge (ERR past VDD/2 within 1 ns of
       the falling edge); the low pulse is searched with D there, for both edges, keeping
       the larger (``doc/design.rst``).
     - Not built yet: the characterisation of the flops (pending plan:case:low_pulse_err).
   * - C3
     - razor_missed, razor_silent and canary_guard can pass with one data edge tested.
     - An XOR that flags only one polarity passes missed, silent and guard with rising
       data only; the kit's setup at ss differs by edge by 137 ps (dfxtp_1) and 346 ps
       (dlxtp_1).
     - holds
     - Every window sweep runs both data edges; missed and silent add, guard_ps is the
       smaller band.
     - ``benches/razor_window.py`` runs both edges and adds missed and silent over them,
       with a test that splits each edge out. canary_window is not built yet (pending
       plan:case:window_both_edges).

Review of the Razor flop schematic
----------------------------------

The schematic of uvmon_razordff_1 (commit c5e0590) was worked through by a reviewer with no
part in it, with the specification rows, the plan's description of the flop and the rules of
the design notes. The reviewer simulated the schematic in ngspice with the project's models,
with 50 ps ramps and 10 fF on Q and ERR, and showed no fault. The cases run:

- Device sizes: all 73 devices at least 0.42 um, no pfet finger over 0.675 um.
- razor_false_alarms and razor_narrow_high at tt and ss, both data edges, -1000 to -300 ps in
  20 ps steps (288 runs): Q right in every run, ERR at 0 from the first falling edge on.
- razor_missed and razor_silent at both corners, both edges, from -100 to 2000 ps (344 runs):
  none missed and none silent. The last arrival that Q still takes was -40 ps (rising D) and
  -35 ps (falling D) at ss, -25 ps at tt, and bisected to 0.001 ps at ss it gave a late Q but
  never a silent one. The window ends at 2000 and 1920 ps at ss, 420 ps beyond the rows.
- The 600 ps high phase at ss at the ends of the window: Q right with ERR low at -300 ps,
  ERR set at +50 ps and held through the next high phase, the last arrival raising ERR at
  +600 ps (rising D) and +520 ps (falling D).
- The rising-edge race with an error already held (24 runs): the comparison output glitches
  to 0.90 VDD 264 ps after the rising edge at ss, about 120 ps after clkp has closed the
  error latch, and a held ERR stays above 0.999 VDD until the next falling edge.
- Hold against the falling edge: ERR stays at 0 for a change of D 20 ps (rising) or -60 ps
  (falling) after the falling edge at ss, and 30 or -40 ps at tt.
- Power-up: every combination of the latch nodes, D and the starting clock level (256 runs)
  gives a right ERR from 0.33 ns after the first falling edge and a right Q throughout.
- Minimum pulses, for the characterisation to come: a 125 ps high pulse keeps ERR low at ss
  (100 ps fails), and a 250 ps low pulse writes and clears ERR at ss (200 ps fails).
- The shadow_same_clock fault fails razor_false_alarms at both corners.

Not run in the review: other corners, mismatch, extracted parasitics, other slews, several
changes of D in one high phase and supply noise.

Review of the placer and router
-------------------------------

The design of the multi-net placer, pad placer and router was given, with the requirements of
the generator, to a reviewer that had no part in it, before the Razor flop was laid out. The
reviewer took the rule values from Magic's sky130A.tech (with ``drc euclidean on``) and from
sky130A_mr.drc, and checked the pad cases by a 5 nm scan over every jog with 0 to 5 half-steps
of growth. It reported the faults below. The fixes went into the generator before it was used
on the flop.

.. list-table::
   :header-rows: 1
   :widths: 5 22 27 9 20 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Devices of different widths that share a contact leave no legal diffusion step.
     - MP4 (0.675 um), the dn contact, MP6 (0.42 um) at contacted pitch: poly.7 wants the step
       at or beyond 0.80 um, poly.4 at or before 0.755 um.
     - blocks the build
     - The shared contact stands next to the wider device and the narrower gate moves one
       half-step further (gates 0.645 um apart).
     - ``tests/test_rows.py`` (a width change gives three half-steps and puts the contact next to the wider device). No library cell has a width step yet; see the note under the table for the DRC runs on the width_step case.
   * - P2
     - A split column beside a 0.675 um contact cannot get both pads with growth on the left
       only.
     - A transmission gate next to an inverter: the p pad must stay at or below 1.25 um, and
       no left growth of 0 to 5 half-steps fits it.
     - blocks the build
     - The two halves of a split column take pads on opposite sides, as far out as they fit,
       the nfet's low and the pfet's high, with jogs of poly.1a at the pads' far edges and pad
       li1 that may take its li.5 ends at the sides. The gap left of the first column may grow
       too.
     - ``tests/test_rows.py`` (a lone split column gets both pads; the tgate case builds with
       three poly lines and three poly contacts), and the DRC runs on the tgate case noted
       under the table.
   * - P3
     - A jog of poly.1a width next to a pad leaves a poly slot.
     - Pad one half-step left of its gate: a slot 0.005 um wide and 0.18 um tall against
       poly.2.
     - DRC
     - Jogs and bars are as tall as the pad.
     - signoff drc on both inverters, whose pad has a bar; the DRC runs under the table on the tgate case, whose pads have jogs.
   * - P4
     - Filling a gap within one net can leave a neck, and vias of one net come within ct.2.
     - A node square beside its own n strap leaves a 0.035 um neck; vias of one net at
       neighbouring nodes stand 0.045 um apart.
     - DRC
     - Bridges are at least li.1 or m1.1 wide, and a via keeps ct.2 from every mcon of any
       net. The final check adds the li.6 and m1.6 areas.
     - ``check_nets`` in every build (spacing, one piece per net, li.6 and m1.6), ``tests/test_router.py``, signoff drc on both inverters.
   * - P5
     - Pads are placed without looking at the li1 of the channel.
     - An inverter's pad on its gate stands 0.045 um from the output's way from the n strap to
       the p strap.
     - routing fails
     - Pad candidates keep li.3 from all li1, and candidates over a rail column are tried
       first.
     - ``tests/test_rows.py`` (poly.2 between nets after the pads), the inverters, whose pad stands over the first rail column; signoff drc and lvs on both.
   * - P6
     - Nothing keeps pads or nodes inside the cell.
     - In uvmon_inv_4's p-only tail a pad on the row at 0.17 um puts poly at 0.005 um from the
       edge and overlaps the VGND li1.
     - DRC, abutment
     - Pads keep half of poly.2 and of li.3 from every edge and li.3 from the rail li1; nodes
       keep half of li.3 or m1.2 from the sides.
     - ``tests/test_rows.py::test_pads_keep_clear_of_the_rails`` with the candidate rows forced to start at the rails, and a case 5 nm past each limit; signoff abutment on both inverters.

The generator's own test cases are not library cells, so sign-off does not check them. We
ran the kit's KLayout deck (sky130A_mr.drc with front end, back end and grid checks) and
Magic's full DRC style with euclidean corners once on the width_step, gap and tgate cases,
built from commit 2926a72. KLayout found nothing. Magic found only the tap and latch-up rules
(nwell.4, LU.2, LU.3) that every tapless cell breaks on its own. These runs are not repeated
in CI.

The reviewer also named rules that the design did not: poly.7 and the notch forms of
difftap.3, poly.2 and npc.2 (P1, P3), ct.1_b and ct.2 within one net (P4), li.5 and li.6 for
the pad li1 (0.17 x 0.33 um is exactly 0.0561 um^2), m1.6, npc.4 (0.09 um, in the full deck
only, held with no margin), and a met1 keep-out over one access point per pin. The last one
is not built: the router only prices met1, so a met1 wire can still cover an li1 pin.

The reviewer also estimated the flop's width at 61 to 67 sites from about 30 pads and 12
breaks. The placement of the flop's recipe, with its 26 pads, comes to 60 sites before
routing, and the router does not finish it (doc/razor.rst).

Cases worked through with no fault: the half-step arithmetic, a diffusion break, two adjacent
pads of different nets over 0.675 um pfets after one growth, pad npc merging with the band
and its fills, licon.4, the nsdm and psdm edges, the hvtp band and hvtp.4, vias of two nets
on neighbouring rows, via pads beside the rails, and the values of licon.14, licon.9 + psdm.5a,
li.5 and m1.5 against both decks.

Review of the channel template, spines and pin access
-----------------------------------------------------

The change to the row template (router rows on the block's tracks, one licon per contact toward
the rail, pads at three heights), the clock spines and the reserved pin access points was given
with the requirements of the generator to a reviewer that had no part in it, before it was built.
The reviewer built a prototype of the design in a copy of the generator, ran the Razor placement
through it, counted demand and tracks at every column, ran the kit's KLayout deck and Magic's
full rules on the unrouted flop with its pads and spines, and probed OpenROAD's pin access on
small LEFs. It ran no timing simulation and no signoff check. It reported the faults below.

.. list-table::
   :header-rows: 1
   :widths: 5 22 27 9 20 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A spine's via above a pad seals the drain strap under it.
     - clkn on track 0.85 with its pad at 1.02 um over MN7's m contact (x = 8.86 um): the via's
       li1 (0.765 to 0.935 um) stops the strap at 0.595 um, its met1 (0.735 um) leaves 0.11 um
       to a via on 0.51 (m1.2 is 0.14 um), and the neighbouring straps leave no side way. m cannot
       be routed even alone.
     - blocks the build
     - The via stands on the pad's licon, and a met1 stub joins it to the trunk, so a spine adds no
       li1 below or above its pad. Pads are ranked by the ways out of the rows that they block
       (from a strap to the nearest channel row, or across the channel where both straps of a
       column carry one net), then by the signal straps within 2 li.3 of them.
     - ``tests/test_spines.py`` (a spine with six pads over three crossing nets). In the Razor
       build no net is walled in any more: every net finds a route in every pass, and the build
       fails on conflicts only (S2).
   * - S2
     - The negotiation does not settle on the Razor placement.
     - With the spines in the channel, 13 nets still conflict after 40 passes, at x = 5.2 to 8.6
       and 20.9 to 22.8 um; x = 21.115 um needs five crossings and has exactly five tracks.
     - routing fails
     - A new order for the flop: Q driver, clock inverters, slave, master, D inverter, shadow,
       comparison, error latch, with each keeper's series node inside one diffusion run. It
       routes at 62 sites, two more than the first placement (doc/razor.rst, section Layout).
     - ``tests/test_razor_layout.py`` (the flop builds; the 60-site bound is a strict expected
       failure); signoff's drawn checks on the flop
   * - S3
     - uvmon_inv_1 grows to four sites.
     - Every one of the three pad heights puts npc outside the band, which must keep npc.2 / 2
       from the cell's side, so the pad over the first rail column is refused and the flat pad at
       x = 1.12 um reaches 1.44 um, past the third site.
     - breaks the width
     - The band centre stays a candidate, after the three heights. A pad that would widen the
       cell is taken only when no other one fits.
     - ``tests/test_generator.py::test_inverters_fill_the_row_template``
   * - S4
     - A keep-out of the via pad and m1.2 does not give OpenROAD an access point.
     - An li1 pin at (1.15, 0.51) um with met1 on the same track at the edges of a 0.57 x 0.51 um
       keep-out gets no access point; with the track free to x + 0.64 um on one side it gets
       one. Counting m1.2 around a keep-out that already holds it blocked three tracks.
     - pin access
     - The keep-out is the via's met1 pad and the met1 track from it to the next met1 x track,
       where the block router's M1M2_PR pad (0.32 um, traced to the tech LEF) stands, on the
       side that is free. Other nets keep m1.2 from it once. The pin's own met1 is written in its
       PIN, so it never blocks the point.
     - ``check_access`` in every build; ``tests/test_spines.py`` (keep-out and check cases);
       ``make access`` (table in the design notes).
   * - S5
     - The default spine count selects neither clock.
     - clkn has five pad groups and clkp four, against SPINE_PADS = 6.
     - minor
     - The Razor recipe names its spines; the count stays for recipes that name none.
     - ``tests/test_spines.py`` (six groups make a spine, seven required do not)
   * - S6
     - The design text said that two li1 rows pass the old two-cut straps.
     - The old centred n strap ends at 0.63 um, 0.135 um from a wire on the 0.85 row, so only
       the 1.19 row passed.
     - minor
     - Corrected in the design notes.
     - the design notes

Cases worked through with no fault: the capacity count (it reproduces the nine short columns of
the old grid and finds none short on the new one), the six met1 rows on the block's tracks, the
cut and strap positions, the rows that pass each pad form, the pad heights against licon.14 and
licon.9 + psdm.5a, the spine geometry (a via 0.155 um from the other trunk, the mcon exactly on the
pad licon, li.6 and m1.6), KLayout and Magic on the unrouted flop (Magic only nwell.4, LU.2 and
LU.3, which every tapless cell breaks), the inverters' cuts, DRC and access points, and
``tests/test_rows.py`` on the prototype.
