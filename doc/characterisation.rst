Characterisation
================

We characterise every cell on the netlist that ``signoff extract`` writes (build/extracted/kudu_T__NAME.spice),
because that is the netlist signoff simulates again, and C-only and RC extractions of the same layout differ by
more than the 5% that its arcs check allows. The device models are the flattened tt or ss section of the
kit's libs.tech/combined library, with the same ngspice settings as signoff's own runs (one thread,
``ngbehavior=hsa``) and Gear integration.

char/characterise.py runs one cell at one corner and writes a JSON record, char/liberty.py turns the records of
one template and corner into a library, and char/verilog.py writes the Verilog models from the tt library and
cells/NAME.v.in. make runs one job a cell and corner, each in its own folder under build/char/T/CORNER/NAME.
A job starts one ngspice process a task (delay tables, quiet edges, capacitance, leakage, setup and hold) and
drives it through a pipe, stepping its table points with ``alterparam`` and ``reset``. Loading the models from
the flattened section takes under a second here, so a process a task costs little.

Each library holds every cell's area and power pins. A logic cell adds leakage, pin capacitance, delay and slew
tables, internal energy, ``max_transition`` on the inputs and ``max_capacitance`` on the outputs, and a flop its
``ff`` group and setup and hold tables. The tap cell is ``dont_use``.
The Liberty holds no min_pulse_width, so STA checks no CLK pulse width, and the narrowest CLK pulse that tgdff_1
needs is not characterised.

Conventions
-----------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Corners
     - tt (1.8 V, 25 C) and ss (1.6 V, 100 C), read from the locked limits files
   * - Delay threshold
     - 50% of the supply on inputs and outputs
   * - Slew
     - 20% to 80%, ``slew_derate_from_library`` 1
   * - Input edge
     - straight ramp, 0% to 100% in slew / 0.6
   * - Input slews (ns)
     - 0.01, 0.04, 0.12, 0.35, 1.0, also the inputs' ``max_transition``
   * - Output loads (pF)
     - 0.0005, 0.0025, 0.008, 0.02, 0.05, the last being ``max_capacitance``
   * - Transient
     - 4 ns window an output edge, 1 ps maximum step
   * - Setup and hold
     - 10% push-out of clock-to-output, bisected to 0.5 ps between -0.6 and 1.448 ns
   * - Units
     - ns, pF, nW, pJ (internal energy)

Start state
-----------

A flop run starts from an operating point with CLK low, and the stored value is chosen by ``.nodeset`` seeds on
the nets that char/cells.toml names for the cell (for tgdff_1, s1 and m1). Each run checks Q at 10 ps against
the state it asked for, so a seed that fails to hold stops the job. This saves the clock pulse that would
otherwise set the state.

Delay and slew
--------------

For each slew and load, one transient holds both edges of the output: CLK rises with D high (Q rises, QN
falls), D falls while CLK is high, CLK falls on a fast edge, and 1.5 ns later CLK rises again (Q falls, QN
rises). Q and QN carry the same load, as in signoff's runs. The 1.5 ns lets the master take up the new D
before the second edge, which at ss takes more than 0.5 ns. An inverter gets its input rising and falling in one
transient in the same way.

Setup and hold
--------------

The constraint is the data-to-clock gap (between the 50% points) at which the clock-to-output delay grows by
10% over its value at a gap of 1.448 ns, or the flop stores the wrong value. A setup race starts with Q at the
old value and D moving before CLK; a hold race starts with the new value already in the master and D moving
back after CLK. Each race starts from an operating point with its first edge 0.1 ns in, and Q and QN are read
2 ns after the last edge.

Each point is bisected to 0.5 ps between -0.6 ns and 1.448 ns. A point that no line or plane through earlier
points of its table foresees runs both ends of that bracket and 12 halvings (14 runs). The others start from a
16 ps window around the guess and move it, twice as far each time, until it brackets, which takes 8 runs when
the guess falls inside. Where the race passes above one gap and fails below it, both searches land on that gap.

Both constraints move with both slews, so each is a table over the D slew (``constrained_pin_transition``,
index_1) and the CLK slew (``related_pin_transition``, index_2). STA reads between the points by straight lines
along each axis, and the points are placed so that those lines never read below the flop by more than 5% or
2 ps:

.. list-table::
   :header-rows: 1

   * - Table
     - D slews (ns)
     - CLK slews (ns)
   * - Setup of a rising and a falling D
     - 0.01, 0.35, 0.47, 0.6, 0.8, 1.0
     - 0.01, 1.0
   * - Hold of a rising and a falling D
     - 0.01, 1.0
     - 0.01, 0.07, 0.12, 0.2, 0.35, 0.6, 1.0

Setup grows with the D slew and, with a slow CLK edge, bends downward past 0.35 ns, where it crosses zero and its
tolerance is 2 ps, so the D axis takes four points there. Along the CLK slew it falls on a curve that bends
upward, so the straight line between 0.01 and 1.0 ns reads high. Hold of a rising D grows with D's slew: a 1 ns D
edge is a 1.67 ns ramp that starts to move 0.83 ns before its 50% point, while the master is still open. In
kudu_t333__tgdff_1 at tt, with CLK at 0.01 ns, it is 57.5 ps at a 0.01 ns D edge and 318.5 ps at 1 ns
(lib/kudu_t333__tt_025C_1v80.lib), and 110.5 ps at 0.35 ns (the setup and hold bench in the kudu_t333 signoff run
of 2026-12-21). That curve bends upward too, so its two D points bound it. Hold of a falling D lies near zero with
fast edges, where its 2 ps tolerance is the tightest, and bends downward along the CLK slew, which takes the seven
CLK points.

We placed the points from runs of benches/constraints.py at tt and ss on both templates (2026-12-21, netlists
of 3f388be): every pair of nine slews a pin (0.01, 0.02, 0.04, 0.07, 0.12, 0.2, 0.35, 0.6 and 1.0 ns) for each
constraint, 96 pairs at the midpoints between those slews along the axes where the tables bend, and 24 pairs
between the setup table's D points past 0.35 ns, 444 bisections a template and corner. Read by straight lines
between the values of those runs at the table points, every pair was within tolerance. t333's netlists are
unchanged since, and t272's cells differ from those of 3f388be only in their hvtp and nsdm mask hints.
We also ran the bench on t272's netlists and header of the kudu_t272 signoff run of 2026-12-24 against the
committed t272 libraries, with 900 pairs a corner named on its command line: every pair of the nine slews for
each constraint, and each midpoint between neighbouring slews along either axis with the other at the nine slews.
Every pair is within tolerance, and Q is right at every gap that STA accepts. The least margin (what STA reads
plus 5% or 2 ps, less the simulated value) is 0.83 ps at tt, for hold of a falling D at a 0.01 ns D edge and a
0.03 ns CLK edge, read -7.17 ps against the simulated -6 ps, and 1.5 ps at ss.

The committed tables (lib/kudu_T__CORNER.lib, written by ``make char`` on 2026-12-24 and the same byte for byte as
those of 2026-12-21), in ps, at the corner points of the D slew with CLK at 0.01 ns:

.. list-table::
   :header-rows: 1

   * - Library
     - Setup, rising D
     - Setup, falling D
     - Hold, rising D
     - Hold, falling D
   * - kudu_t272__tt_025C_1v80
     - 4 to 271
     - 119.5 to 514.5
     - 52.5 to 240
     - -11.5 to -205.5
   * - kudu_t272__ss_100C_1v60
     - 8.5 to 421
     - 144 to 581.5
     - 109 to 281
     - -16 to -269
   * - kudu_t333__tt_025C_1v80
     - 3 to 269
     - 124 to 534
     - 57.5 to 318.5
     - -12 to -231.5
   * - kudu_t333__ss_100C_1v60
     - 6 to 417
     - 150.5 to 600.5
     - 117.5 to 355
     - -16.5 to -297

In the same tables, a slow CLK edge lowers setup, to -353 ps for a rising D on a 0.01 ns edge at ss on both
templates, and raises hold of a falling D on a fast edge, up to 206.5 ps in kudu_t333__ss_100C_1v60 with CLK at 1
ns. The Verilog ``$setuphold`` takes the largest value of each kind over both tables of the tt library, rounded up
to 1 ps: 0.515 and 0.240 ns on t272, 0.534 and 0.319 ns on t333.

Pin capacitance
---------------

Capacitance is the charge that an input's source delivers over one edge, less its standing current, divided by
the swing, on 50 ps edges with the outputs at the lightest load. We measure CLK rising with Q still and with Q
switching, and falling, and D rising and falling with CLK low and with CLK high. Liberty takes the largest value
of each edge over these side states, which is the safe one for the data paths that arrive late. D charges the
master node through the open transmission gate only while CLK is low. D of kudu_t272__tgdff_1 at tt, from the
record of the ``make char`` of 2026-12-24 that wrote lib/kudu_t272__tt_025C_1v80.lib:

.. list-table::
   :header-rows: 1

   * - Edge
     - CLK low (fF)
     - CLK high (fF)
     - Ratio
   * - D rising
     - 4.893
     - 1.376
     - 3.56
   * - D falling
     - 4.892
     - 1.376
     - 3.56

Leakage
-------

Leakage is the power of the operating point, the sum of V times I over VPWR, VPB and the inputs held high, for
every input state and stored value (eight states of CLK, D and Q for a flop, two for an inverter). Liberty gives
each state in a ``leakage_power`` group with its ``when``, and their mean as ``cell_leakage_power``. Our pfets are
pfet_01v8 on both templates, not the kit's hvt ones, so tgdff_1 leaks about 0.47 nW at tt (cell_leakage_power in
lib/kudu_T__tt_025C_1v80.lib) against 0.008 nW for sky130_fd_sc_hd__dfxtp_1 in the kit's tt library.

Internal energy
---------------

Energy is the charge drawn from VPWR and VPB over an edge's window times the supply, less the standing current
over the window, less half the load's CV^2 for each output that switches. A rising output's table then grows with
the load and a falling one's falls below zero, and their sum is the energy that the cell itself burns in a cycle,
as in the kit's libraries.

.. list-table::
   :header-rows: 1

   * - Pin
     - Group
     - Energy
   * - CLK
     - ``when`` D equals Q
     - rise: CLK rising with Q still; fall: CLK falling
   * - CLK
     - ``when`` D differs from Q
     - rise: the same quiet rise, which is CLK's own share of an edge that switches Q; fall: CLK falling after D
       has moved, which flips the master as it opens
   * - D
     - ``when`` CLK and ``when`` !CLK
     - D rising and falling with CLK held
   * - Q and QN
     - ``related_pin`` CLK
     - half of (the edge's energy less the quiet CLK rise), since Q and QN switch together
   * - Y of an inverter
     - ``related_pin`` A
     - the whole edge

A power tool that adds the CLK group of the state to the Q and QN groups of the edge then counts each edge once.
Quiet edges come from one transient a slew, with Q checked to stay still through each of them.

Verilog
-------

verilog/kudu_T.v holds the function models of cells/NAME.v.in with a ``specify`` block from the tt library.
Each path delay is the ``cell_rise`` and ``cell_fall`` value at the second slew and the second load (0.04 ns,
0.0025 pF), a light load and a fast edge, typical of a gate driving a few others.

Checks of our own
-----------------

signoff's arcs check runs every table at one random grid point and at its sharpest bend, and runs setup, hold,
capacitance, leakage and energy again, the energy of CLK and D only in one ``when`` state each. The tests in
tests/char/ add separate ngspice runs of the committed t272 tt library, written apart from char/, and cover the
other states too. Each writes its pair of figures to build/char/second_simulation.txt; the values below are from
``python3 -m pytest tests/char`` in the ``make check`` of 2026-12-24, on the committed library.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second simulation
     - Bound
     - Simulated
     - Liberty
   * - CLK to Q rise at 0.12 ns and 0.008 pF (ns)
     - the same point with the state set by clock edges, at a 0.1 ps step
     - 1%
     - 0.336634
     - 0.33664
   * - CLK to Q fall, the same point (ns)
     - the same run
     - 1%
     - 0.356802
     - 0.35659
   * - Internal energy of two cycles (pJ)
     - Q falls and rises and D moves while CLK is high, against the sum of the CLK group where D differs from Q,
       the Q, QN and D groups and the loads' CV^2
     - 5%
     - 0.213073
     - 0.213071
   * - D rising and falling with CLK low (pJ)
     - the two edges in one run, against D's ``!CLK`` group
     - 5%
     - 0.0282648
     - 0.029096
   * - Leakage of !CLK&!D&Q (nW)
     - the state seeded on other nets and read as the current into the grounds and the inputs held low
     - 2%
     - 0.484179
     - 0.484179

The Verilog delays are read back against the tables, within 0.6 ps.

The setup and hold bench (benches/constraints.py, rows liberty_constraints_* of both signoff runs) bisects 20
pairs of D and CLK slews between and off the table points with races written apart from char/, reads the
committed Liberty at the same slews as OpenSTA does, and runs one race at the gap that STA accepts.
tests/char/test_constraints.py compares that reading with OpenSTA's library setup and hold time at two points
off the grid. The least margin of each row in the signoff runs of ``make check`` of 2026-12-24, in ps, and the
cases in which Q is wrong at the gap that STA accepts:

.. list-table::
   :header-rows: 1

   * - Row
     - t272 tt
     - t272 ss
     - t333 tt
     - t333 ss
   * - Setup of a rising D
     - 0.5
     - 2.0
     - 0.75
     - 2.0
   * - Setup of a falling D
     - 2.17
     - 2.45
     - 2.80
     - 2.28
   * - Hold of a rising D
     - 4.48
     - 12.7
     - 6.98
     - 13.2
   * - Hold of a falling D
     - 1.0
     - 1.62
     - 1.0
     - 1.59
   * - Cases with Q wrong
     - 0
     - 0
     - 0
     - 0

Where a curve bends upward between table points the tables read high (the same signoff runs): hold of a rising D
by up to 67.6 ps at a 0.35 ns D edge (t333 ss, 199.1 against 131.5 ps) and setup of a falling D by up to 42.9 ps
with both edges at 0.12 ns (t272 tt, 152.9 against 110 ps).

Run time
--------

``make -j8 char`` on an 8-core machine, with every job of both templates and corners at once and four other
ngspice runs beside them, took 9.6 minutes and 37.2 CPU minutes (2026-12-21). Each tgdff_1 job spent about 55 s
on delay tables, 35 s on quiet edges, 460 to 480 s on setup and hold (about 535 runs for the 52 points of its
four tables) and a few seconds on the rest, so on two cores the library takes about 20 minutes.
