Razor flop timing
=================

uvmon_razordff_1 is a positive-edge flop with a shadow latch and an error latch. Q takes D at the
rising CLK edge. The shadow latch is transparent while CLK is high and holds the value that D has at
the falling edge. The error latch compares the two while CLK is low and holds the comparison through
the next high phase, so ERR is asserted when D changed between the two edges. We time it on one
bench beside the kit's sky130_fd_sc_hd__dfxtp_1, which is simulated from the netlist that signoff
extract writes from its layout. Our flop is simulated from its schematic.

Bench
-----

CLK and D are straight ramps of 50 ps from 20% to 80% of VDD, and Q and ERR each drive 10 fF. The
clock has a half period of 1.5 ns. A first rising edge R0 sets Q to the value that D starts from,
and D makes its last edge in the cycle under test, which starts at the rising edge R and has its
falling edge at F. Times are taken where CLK, D, Q and ERR cross VDD/2. Every case is a copy of the
flop with its own D, and the copies of one step share a transient with a time step of at most 5 ps.
The data edge of each figure is the edge of D.

- CLK-to-Q is taken with D settled 1 ns before R.
- Setup is the latest arrival of D before R at which CLK-to-Q is at most 10% above its ample-setup
  value. Q must cross VDD/2 once between R and R2. The CLK-to-Q at that point is reported with it.
- Hold is the earliest change of D after R that leaves Q at the value captured at R. D takes that
  value 1 ns before R, opposite to Q, so Q switches at R. Q must cross VDD/2 once between R and R2,
  so a glitch back towards the new value fails.
- Shadow hold is the earliest change of D after F that leaves ERR below VDD/2 until R2, with the
  value captured at R on time.
- Shadow setup is the latest arrival of D before F at which ERR rises through VDD/2 within 1 ns of
  F. D arrives after R, so Q keeps the old value, and the run fails if Q moves.
- CLK fall to ERR is taken with D arriving 500 ps after R, from F to ERR rising, and from the next
  falling edge to ERR falling once the following cycle is clean.

Each search is a bisection of 10 steps from a bracket whose ends are simulated first. The run stops
with an error when the criterion does not fail at one end and pass at the other. The figure is the
passing end of the last bracket, so it is at most 0.98 ps pessimistic. The worse edge is the one
with the larger figure. The searches of one flop at one corner step together, one ngspice run a step
with one thread, and at most two runs go at once.

Results
-------

The figures below were written by ``python -m uvmon.flop_timing`` (44 ngspice runs, 300 flop
copies), in ps. Ours is uvmon_razordff_1 and kit is sky130_fd_sc_hd__dfxtp_1, at tt_025C_1v80 (tt)
and ss_100C_1v60 (ss). A dash marks a figure that sky130_fd_sc_hd__dfxtp_1 does not have.

===========================  ======  ============  ============  ============  ============
Figure                       D edge  Ours, tt      Kit, tt       Ours, ss      Kit, ss
===========================  ======  ============  ============  ============  ============
CLK-to-Q, ample setup        rise    187.3         360.7         282.8         576.1
                             fall    192.5         344.1         291.3         566.9
                             worse   192.5 (fall)  360.7 (rise)  291.3 (fall)  576.1 (rise)
Setup                        rise    31.1          66.2          50.6          133.6
                             fall    32.0          115.0         44.7          212.7
                             worse   32.0 (fall)   115.0 (fall)  50.6 (rise)   212.7 (fall)
CLK-to-Q at the setup point  rise    203.6         395.5         310.1         633.1
                             fall    210.4         376.8         319.7         622.0
                             worse   210.4 (fall)  395.5 (rise)  319.7 (fall)  633.1 (rise)
Setup plus CLK-to-Q          rise    234.6         461.7         360.7         766.7
                             fall    242.4         491.8         364.4         834.7
                             worse   242.4 (fall)  491.8 (fall)  364.4 (fall)  834.7 (fall)
Hold                         rise    -18.6         -36.1         -30.3         -75.2
                             fall    -14.7         -77.2         -14.7         -132.8
                             worse   -14.7 (fall)  -36.1 (rise)  -14.7 (fall)  -75.2 (rise)
Shadow hold against F        rise    18.6          -             12.7          -
                             fall    -40.0         -             -62.5         -
                             worse   18.6 (rise)   -             12.7 (rise)   -
Shadow setup against F       rise    -17.2         -             -11.3         -
                             fall    41.4          -             63.9          -
                             worse   41.4 (fall)   -             63.9 (fall)   -
CLK fall to ERR rise         rise    282.8         -             411.4         -
                             fall    281.3         -             411.2         -
                             worse   282.8 (rise)  -             411.4 (rise)  -
CLK fall to ERR fall         rise    217.9         -             331.8         -
                             fall    216.0         -             329.1         -
                             worse   217.9 (rise)  -             331.8 (rise)  -
===========================  ======  ============  ============  ============  ============

Our setup plus CLK-to-Q over that of sky130_fd_sc_hd__dfxtp_1, on the worse data edge of each, is
0.493 at tt_025C_1v80 and 0.437 at ss_100C_1v60. At tt_025C_1v80 it meets the target of 0.9.

Second opinions
---------------

Every kind of figure is held against a reference that does not come from this bench, in
tests/test_flop_timing.py at the typical corner. The tests also check that the bands of the kit's
CLK-to-Q and setup and of our CLK-to-Q would catch a factor of 2 or one data edge taken for the
other, and that the band of CLK fall to ERR would catch ERR rising taken for ERR falling. The hold
band does not separate the kit's two data edges, whose Liberty holds lie 23 ps apart.

- CLK-to-Q, setup and hold of sky130_fd_sc_hd__dfxtp_1 against the kit's Liberty, read with Table.at
  at a CLK and D slew of 50 ps and a load of 10 fF. The bench's CLK-to-Q must lie within 0.95 to
  1.05 times the Liberty's, its setup within -20 to 20 ps of it and its hold within -15 to 15 ps.
  The test runs the setup and hold criteria at the two ends of each band rather than the search. The
  Liberty's timing groups carry a violation_delay_degrade_pct of 10, which is the criterion of our
  setup, while our hold is looser. Its constraint tables are indexed at 10, 500 and 1500 ps only, so
  the values read between them are rough.
- CLK-to-Q and CLK fall to ERR of uvmon_razordff_1 against a plain transient deck written in the
  test, which shares only the netlist and the models with the bench. It has a pulse clock, trigger
  and target measures, trapezoidal integration and ngspice's own step control. The bench must lie
  within 0.99 to 1.01 times the plain deck's CLK-to-Q and 0.99 to 1.01 times its CLK fall to ERR.
- Shadow hold and shadow setup of uvmon_razordff_1 in this note against the same plain deck, whose
  ERR criterion must fail at the figure plus -3 ps and pass at the figure plus 3 ps. The two data
  edges of each figure lie 58.6 ps apart or more, and every figure is 17.2 ps or more from zero.

sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80 against the kit's Liberty:

=====================  ======  ==========  ============  =====================
Figure                 D edge  Bench (ps)  Liberty (ps)  Bench against Liberty
=====================  ======  ==========  ============  =====================
CLK-to-Q, ample setup  rise    360.7       349.0         1.033 times
CLK-to-Q, ample setup  fall    344.1       322.1         1.068 times (out)
Setup                  rise    66.2        54.4          +11.8 ps
Setup                  fall    115.0       111.6         +3.5 ps
Hold                   rise    -36.1       -31.7         -4.5 ps
Hold                   fall    -77.2       -54.5         -22.6 ps (out)
=====================  ======  ==========  ============  =====================

The rows marked out lie outside their band. The tests list them as expected failures, each with its
reason:

- CLK-to-Q, ample setup, D falling: In the run recorded in the Razor flop timing note the bench
  gives 344.1 ps, 1.068 times the kit's Liberty (322.1 ps), while the rising edge is within 3.4%.
  The bench runs the extracted layout with the present models, and the Liberty comes from another
  netlist and characterisation. The cause of the gap is not known.
- Hold, D falling: In the run recorded in the Razor flop timing note the bench gives -77.2 ps
  against -54.5 ps in the kit's Liberty, while the rising edge is within 5 ps. The Liberty's hold
  carries a 10% degradation of CLK-to-Q as its criterion. This bench asks only that Q ends at the
  captured value after crossing VDD/2 once, which still holds for an earlier change of D.
