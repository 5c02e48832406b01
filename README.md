# kudu-shift

kudu-shift generates SKY130 standard cells for clock-domain-crossing logic: flops and synchronisers with the
least clock pin load and clock power we can get. It reads one symbolic cell (cells/NAME.sym), places it on a row
template kept as one rule table (templates/T.toml), routes it with its own A* maze router on li1 and met1, and
writes a Magic layout, a schematic and a clock report. Two templates are built from the same symbolic cells:

| Template | Row | Site | Use |
|---|---|---|---|
| t272 | 2.72 um | the kit's unithd | abuts sky130_fd_sc_hd |
| t333 | 3.33 um | kudu_t333 (lef/t333/kudu_t333_site.lef) | the style of the kit's high-speed library |

Every output carries the full name kudu_T__NAME, for example kudu_t272__tgdff_1.

## Set-up and use

On a fresh machine with the SKY130 PDK in $PDK_ROOT, Magic, netgen, ngspice, KLayout, OpenSTA, Yosys, Icarus
Verilog and `signoff`:

    make          # the tool, every cell on both templates, GDS, LEF, Liberty and Verilog
    make check    # unit tests, layout cases, characterisation tests, and both sign-off runs

`.ci/run` installs the Debian packages that the build needs (CMake, g++, Boost, toml++, Catch2) and pytest, and
then runs both commands. One cell by hand:

    build/tool/kudu-shift --template templates/t272.toml --cell cells/tgdff_1.sym --out build/t272

A cell that fails (bad input, a finger that does not fit, a net left unrouted) gets an error naming the file,
line and item, and nothing is written for it.

When a cell does not route, `KUDU_TRACE=1` prints the shared nodes of each negotiation pass and `KUDU_DEBUG=1`
prints a map of li1, met1 and poly as the last pass left them.

## Sign-off

The project needs the `signoff` command, which judges what we build against the locked specification
(signoff/kudu_t272.toml and signoff/kudu_t333.toml). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which holds every figure not met yet and every
cell, study, block and fault not built yet, each with its reason. No release is cut while it holds a row.

Beside the locked rows, each configuration holds a function bench of our own (benches/tgdff_function_T.sp):
tgdff_1 must capture D on seven rising edges of CLK, at tt and at ss, on the extracted netlist. The planted
faults (tests/faults/) are run by signoff's faults check in kudu_t333: router_shares_node must fail lvs and
tgdff_falling_edge must fail the function bench. `make check` also runs the unit tests and the layout cases
(tests/layout/check_cases.py: small generated cells between taps through the kit's KLayout deck and Magic's
full rules, and the extraction of a 0.36 um nfet) under ctest, and the characterisation tests under pytest
(tests/char/), among them separate ngspice runs that check a delay point, the power model and a leakage state
of the committed Liberty.

## Timing views

char/ characterises every cell at the corners of the locked limits files (tt at 1.8 V and 25 C, ss at 1.6 V
and 100 C) on the netlists that `signoff extract` writes, and builds from them:

| View | Made by | Committed |
|---|---|---|
| build/char/T/CORNER/NAME.json | char/characterise.py, one job a cell and corner | no |
| lib/kudu_T__CORNER.lib (for example kudu_t272__tt_025C_1v80.lib) | char/liberty.py | yes |
| verilog/kudu_T.v | char/verilog.py, from the tt Liberty and cells/NAME.v.in | yes |

What each cell needs for characterisation beyond its symbolic source (its kind, and for a flop the nets that hold
its state) is in char/cells.toml. The method and its counts are in doc/characterisation.rst. The committed LEF,
Liberty, Verilog and clock report are compared with the rebuilt ones by signoff, so after a change that moves them
run `make update-views` and commit what it copies.

## Layout

| Folder | Holds |
|---|---|
| src/ | the tool: symbolic reader, rule table, placer, grid, router, writers |
| templates/ | t272.toml, t333.toml |
| cells/ | the symbolic cells |
| magic/ | Magic Tcl that writes GDS and LEF |
| char/ | characterisation, the Liberty and Verilog writers |
| lef/, lib/, verilog/ | committed views, compared with the rebuilt ones |
| signoff/ | configurations, locked limits, pending list |
| doc/ | templates, design review, characterisation, clock report |
| tests/ | unit tests, layout cases, characterisation tests (char/), test inputs (cases/) |
