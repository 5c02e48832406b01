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
     - 10% push-out of clock-to-output, bisected 12 times over 2.048 ns (0.5 ps)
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
10% over its value at a gap of 1.448 ns, or the flop stores the wrong value. Each search first runs both ends
of its bracket, from -0.6 ns to 1.448 ns, and stops if they do not bracket the limit. A setup race starts with
Q at the old value and D moving before CLK; a hold race starts with the new value already in the master and D
moving back after CLK.

A single value a data edge cannot be both accurate and a bound over the slew range: in kudu_t272__tgdff_1 at tt,
setup of a falling D grows from 141.5 ps at a 10 ps D edge to 553.5 ps at a 1 ns D edge (build/char/t272/tt/
tgdff_1.json from ``make char``). Each constraint is therefore a table of two points along the slew that moves it
most, with the other pin at its worst corner:

.. list-table::
   :header-rows: 1

   * - Constraint
     - Table axis
     - Other pin
   * - Setup
     - D slew, 0.01 and 1.0 ns (``constrained_pin_transition``)
     - CLK at 0.01 ns
   * - Hold
     - CLK slew, 0.01 and 1.0 ns (``related_pin_transition``)
     - D at 0.01 ns

At the fast point both pins have fast edges, which is where signoff runs the flop at the stated limit and 30%
short of it. A single value taken at the slew corner would be up to 453.5 ps too large there (setup of a falling D in the committed t272 ss library, 183.0 against 636.5 ps). The slow point carries the slew corner: slowest data with the fastest clock for setup, fastest data
with the slowest clock for hold. The Verilog ``$setuphold`` takes the largest value of each table.

Pin capacitance
---------------

Capacitance is the charge that an input's source delivers over one edge, less its standing current, divided by
the swing, on 50 ps edges with the outputs at the lightest load. We measure CLK rising with Q still and with Q
switching, and falling, and D rising and falling with CLK low and with CLK high. Liberty takes the largest value
of each edge over these side states. The side states of D differ by 3x (in kudu_t272__tgdff_1 at tt, 5.6 fF with CLK low,
when D charges the master node through the open transmission gate, and 1.8 fF with CLK high), and the largest value is the safe
one for the data paths that arrive late.

Leakage
-------

Leakage is the power of the operating point, the sum of V times I over VPWR, VPB and the inputs held high, for
every input state and stored value (eight states of CLK, D and Q for a flop, two for an inverter). Liberty gives
each state in a ``leakage_power`` group with its ``when``, and their mean as ``cell_leakage_power``. Our pfets are
pfet_01v8, not the kit's high-threshold ones, so tgdff_1 leaks about 0.47 nW at tt (cell_leakage_power in
lib/kudu_t272__tt_025C_1v80.lib) against 0.008 nW for sky130_fd_sc_hd__dfxtp_1 in the kit's tt library.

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
``python3 -m pytest tests/char`` on the committed library.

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
     - 0.344258
     - 0.34427
   * - CLK to Q fall, the same point (ns)
     - the same run
     - 1%
     - 0.378725
     - 0.37875
   * - Internal energy of two cycles (pJ)
     - Q falls and rises and D moves while CLK is high, against the sum of the CLK group where D differs from Q,
       the Q, QN and D groups and the loads' CV^2
     - 5%
     - 0.218974
     - 0.218973
   * - D rising and falling with CLK low (pJ)
     - the two edges in one run, against D's ``!CLK`` group
     - 5%
     - 0.0315259
     - 0.032512
   * - Leakage of !CLK&!D&Q (nW)
     - the state seeded on other nets and read as the current into the grounds and the inputs held low
     - 2%
     - 0.484179
     - 0.484179

The Verilog delays are read back against the tables, within 0.6 ps.

Run time
--------

``make -j8 char`` on an 8-core machine, with every job of both templates and corners at once, takes 4.4 minutes
and 17.5 CPU minutes. Each tgdff_1 job spends about 65 s on delay tables, 40 s on quiet edges, 150 s on setup
and hold (14 runs for each of the eight searches) and a few seconds on the rest, so on two cores the library
takes about 9 minutes.
