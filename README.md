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

The tool and its tests need the packages below. `.ci/install` installs the Debian and pip ones (it runs apt-get,
so it needs root), and nothing else:

    .ci/install

| Need | Used by | Comes from |
|---|---|---|
| CMake 3.20 or later, g++ with C++17, pkg-config, make | the tool | Debian packages (cmake, g++, pkg-config, make) |
| Boost 1.74 or later, with Boost.Graph | the tool | Debian libboost-dev, libboost-graph-dev |
| toml++ 3 | the tool | Debian libtomlplusplus-dev |
| Catch2 3 | unit tests | Debian catch2, libcatch2-dev |
| Python 3.11 or later (for tomllib) | characterisation, layout cases | the machine |
| pytest | characterisation and layout-case tests | pip |
| the klayout Python module | layout cases | the machine; when python3 lacks it, tests/layout/check_cases.py runs itself under $PYTHON_EXE |
| SKY130 in $PDK_ROOT, Magic, netgen, ngspice, KLayout, OpenSTA, Yosys, Icarus Verilog, `signoff` | views, characterisation, sign-off | the machine (/usr/local/bin) |

Then:

    make -j$(nproc)   # the tool, every cell on both templates, GDS, LEF, Liberty and Verilog
    make check        # unit tests, layout cases, characterisation tests, cross-template match, both sign-off runs

Without -j, make runs one job at a time. With it, make builds the cells and runs one characterisation job a
cell, template and corner side by side. On commit 693a7ac, from a clean clone on this machine (Intel Xeon at
2.0 GHz):

| Step | make, one core | make -j4, four cores |
|---|---|---|
| make tool | 223 s | 99 s |
| make cells views | 14 s | 6 s |
| the rest of make (extraction, characterisation, Liberty, Verilog) | 999 s | 271 s |
| in all | 1236 s | 376 s |

tgdff_1 takes about 9 minutes a template and corner, so four cores do its four jobs at once and more do not
shorten characterisation. `.ci/run` uses every core. One cell by hand:

    build/tool/kudu-shift --template templates/t272.toml --cell cells/tgdff_1.sym --out build/t272

A cell that fails (bad input, a finger that does not fit, a pin that cuts off a gate, a net left unrouted) gets an
error naming the file, line and item, or for a routing failure the file, the net and, where it can, the place in
um or what walls the net in. Nothing is written for it. The four outputs of a cell (.mag, .spice, .report.json,
.clock.rst) are written under temporary names and put in place together, so a write that fails part way leaves the
old outputs as they were and no temporary file behind.

When a cell does not route, two switches in the environment show why. Each takes 1 for on and 0 (or nothing) for
off, and the tool refuses any other value.

| Switch | Prints on stderr |
|---|---|
| KUDU_TRACE=1 | a line "== cost schedule K of 6, N sites" as each schedule starts, then the count of shared nodes after each negotiation pass that leaves some, with the drawing's message where it refused the pass, and the shared nodes themselves after the last pass |
| KUDU_DEBUG=1 | only for a cell that fails: for each schedule and width it tried, a block headed "== cost schedule K of 6, N sites:" and the failure, with a map of li1 and met1 and a list of the poly contacts as that schedule left them (for a net with no path, as the pass that found none left them) |

The router negotiates in passes, up to route_passes of the template. Negotiation can settle where a slower or
faster growth of the price of sharing would not, so a cell that fails tries a fixed list of six cost schedules in
turn, and the report names the one that routed it (route_schedule).

A pass that leaves no node shared is drawn at once. The drawing bridges every same-net gap under the spacing of
li1, met1 and poly, corner to corner as the kit's decks measure it, with the smallest bridge that leaves no piece
under the width. Where it cannot do that legally, or a piece stays under the width or area, or a licon has no room
for its li.5 enclosure, it refuses the routing, the nodes around the place count as conflicts, and negotiation goes
on. A
schedule that runs out of passes on a refusal fails with it, so the tool never writes a routing that its drawing
refuses.

When no schedule routes a cell, the tool widens it by one site: it adds a free column in both rows to the run of
free columns (a break) nearest most of the conflicts that the schedules ended with, and tries every schedule
again, up to widen_sites of the template. The report gives sites_added and added_columns (the added columns as
the .sym would number them in the widened rows), and the tool prints them. A cell that routes at its written width
is never widened, so its width changes only with its source or the template.

Each cell's report (build/T/kudu_T__NAME.report.json) gives its width, route passes, clock wire and clock gate
area, and met1_tracks_blocked: the horizontal met1 tracks that any met1 or via of the cell touches. Pins stay on
li1 and the met1 over and beside each pin stub is kept free, so the block's router reaches every pin, and a cell
with fewer blocked tracks leaves it more room to pass over.

## Cell format

A symbolic cell is a TOML file, cells/NAME.sym. cells/inv_1.sym is the smallest example and cells/tgdff_1.sym a
full flop.

| Key | Holds |
|---|---|
| name | the cell name; outputs are named kudu_T__NAME |
| clock | the clock pin, for the clock report (flops only) |
| nets | internal nets, each on two device terminals or more |
| [[pin]] | name, direction (input or output), the column of its li1 stub, and optionally track, its lowest li1 track |
| [[device]] | name, type (nfet or pfet), w and l in um, fingers, and the nets on d, g and s |
| [columns] | p and n: the P and N rows from left to right, one device name a finger or "-" for an empty column |
| [columns.T] | optional, a template's own p and n, and pins = { NAME = column, or { column, track } } for the pins that move |
| [[tap]] | type (ptap or ntap) and column, for tap cells; sites gives their width |

The two row lists must have the same length, one entry a gate column, so that a column means the same place in
both rows; write "-" where a row has no finger. A run of fingers without "-" is one diffusion strip, and
neighbouring fingers must share a diffusion net.

The N and P gates of one column may be on different nets. The tool then cuts the poly between the rows and gives
each half its own poly contact near its own row (a split gate). A transmission gate written with its nfet and
pfet in one column is the usual case, because the two rows can then share one device order and one strip runs
through the whole latch. Split gates need room between the rows. On t272 they stack where the two fingers add up
to 0.875 um or less, and otherwise one contact moves into a free gate column beside (a column with no finger in
either row), which the row lists must provide. The tool names the column when neither fits.

A pin's column counts like the row entries from 0. A whole number puts the stub on that gate column and a number
ending in .5 on the diffusion column to its right, so -0.5 is the leftmost diffusion column, one site in from the
cell side (x = 0.46 um on t272). Columns -1 and N, for N entries a row, are the middles of the edge sites and the
outermost a pin may take: the stub there stands half a site from the side, which keeps half of li.3 to the side
(inv_1's Y stands at column 1). A column outside -1 to N is refused at load, and for a pin that [columns.T] moves,
at the line of that pin in [columns.T], against the rows of that order. The stub covers the template's pin tracks
(2 on t272, 3 on t333) from track 3 up, or from the track the pin names. Two pins may not use one column.

A stub blocks the li1 beside it, so a pin stands where it leaves every gate and diffusion of another net a way
in: on its own gate's column, on a diffusion column of its own net, or in a free column. The contacts of a gate
join the tracks between the rows, so a stub on tracks 3 and up on another net's contacted gate column, or on the
diffusion column beside one, cuts that gate off, and a stub from track 1 covers the N contact row of the
diffusion columns beside it. A diffusion licon also needs its li.5 enclosure above and below, or left and right,
and two licons of different nets one gate pitch apart cannot both take it left and right. Placement refuses such a
pin before any routing, naming the pin, its line and the column of the gate or diffusion that it leaves with no
contact, or the two licons that it leaves only left and right. It also refuses two stubs closer than li.3 (on
neighbouring half columns with tracks in common). A stub can still wall in a terminal whose own contacts stay free,
together with other stubs, rails and contacts. Before routing, the tool searches every net for a path between its
terminals through what the router may never use, once with the stubs and once without, and a terminal that only
the stubs cut off is refused with the pins that wall it in.

A cell that routes best in another order on one template gives it [columns.T]. tgdff_1 does so for t272, whose
row is too low for its split transmission gates. T must be a template beside the one in use (templates/T.toml
whose name is T), so a misspelt name is refused whichever template the cell is built on.

Names of cells, pins, nets and devices hold only letters, digits and underscores and start with a letter or
underscore, because they become Magic labels, SPICE nodes, LEF pins, Verilog ports and file names. Two names may
not differ by case alone (SPICE and netgen read them as one), VGND, VNB, VPB, VPWR and gnd are taken, and a pin may
not be a Verilog reserved word.

## Sign-off

The project needs the `signoff` command, which judges what we build against the locked specification
(signoff/kudu_t272.toml and signoff/kudu_t333.toml). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which holds every figure not met yet and every
cell, study, block and fault not built yet, each with its reason. No release is cut while it holds a row.

Beside the locked rows, each configuration holds two benches of our own. The function bench
(benches/tgdff_function.sp) checks that tgdff_1 captures D on seven rising edges of CLK, at tt and at ss, on the
extracted netlist. The setup and hold bench (benches/constraints.py) bisects tgdff_1's setup and hold at 20 pairs
of D and CLK slews off the Liberty's grid and fails where what STA reads from the committed tables is short of
the simulated constraint by more than 5% or 2 ps, or where Q stores the wrong value at the gap that STA accepts
(rows liberty_constraints_*). The planted faults
(tests/faults/) are run by signoff's faults check in kudu_t333: router_shares_node must fail lvs and
tgdff_falling_edge must fail the function bench. `make check` also runs the unit tests and the layout cases
(tests/layout/check_cases.py: generated cells between taps through the kit's two KLayout decks, sky130A_mr.drc and
sky130A.lydrc (a copy with its front-end group on, for hvtp.3 and hvtp.4, which the first lacks), and Magic's full rules,
and for some of them Magic's extraction compared with the .sym by netgen, one case a core at a time) under ctest,
and the characterisation tests under pytest (tests/char/), among them separate ngspice runs that check a delay
point, the power model and a leakage state of the committed Liberty. The library cells of t272 are also laid
between the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 as layout cases, so their implants and hvtp meet a kit cell's at
both sides. A layout case that the generator cannot route yet is listed in KNOWN_MISSES with its reason in a
comment and the message that the tool must stop with, as a regular expression, and a case whose every step ran
but found errors is listed with the summary of its findings. It still runs, and prints a MISS line with the
pattern and the message that came, which does not fail the test. Any other outcome of a known miss (another
message, a signal, a missing tool, a step that could not run) fails it, and a known miss that passes prints PASS
with a note to take it off the list. ctest shows the output of the layout cases only when they fail, so the MISS
lines are read in build/tool/Testing/Temporary/LastTest.log, and `.ci/run` prints them in its summary.

The cross-template match (tests/layout/cross_template.py, `make cross-template`, also run by `make check`) has
netgen match each cell's extracted t272 netlist against its extracted t333 netlist with the kit's setup, after the
parasitic capacitors are dropped. The two templates must give the same devices and connections, with widths and
lengths within netgen's 1% tolerance. netgen leaves a cell without devices (tap_1) undecided, so such a cell is
compared on its ports. Each cell gets one line in build/cross_template.log, and each run's netlists, log and
report are kept under build/cross_template/CELL. Known misses work as for the layout cases, and only a netgen
mismatch can be one.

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

## Adding a cell

The Makefile's CELLS is the list of cells. make and the faults' builds (`make emit-T`, which runs a given tool
over every cell of one template) take it from there. A new cell NAME also needs:

- cells/NAME.sym, and cells/NAME.v.in for its Verilog model,
- a table [NAME] in char/cells.toml, with its kind and, for a flop, the nets that hold its state,
- kudu_T__NAME in [library] cells of signoff/kudu_t272.toml and signoff/kudu_t333.toml,
- its kudu:cell:NAME row taken out of signoff/pending once both runs pass it,
- `make update-views`, and a commit of the LEF, Liberty, Verilog and clock report that it copies.

tests/char/test_project.py fails when the Makefile, cells/, char/cells.toml and the two configurations do not name
the same cells.

## Adding a bench

A bench is a plain ngspice deck in benches/, written once for both templates with @TEMPLATE@ where the template's
name goes (kudu_@TEMPLATE@__tgdff_1, for example). make writes build/benches/NAME_T.sp for each template, with a
first line that marks it as generated. Each configuration then needs a [[bench]] whose deck is that file, and a
[[spec]] row for each figure. A figure is named after the bench and the vector that the deck prints, so the
function bench's `print errors` gives function.errors. signoff supplies {vdd}, the models, the temperature and the
cells at each corner of the limits file (tt and ss), so a deck holds none of its own. Times are best written from
a .param such as period; the control section cannot read a .param, so the deck hands it over with .csparam and
uses $&name in its meas lines.

A bench that searches, as the setup and hold bench does, is a Python script that signoff runs once a corner as
a [[bench]] command. It includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its own decks, works in $SIGNOFF_DIR,
prints its figures as `name = number` and exits non-zero when a simulation fails. By hand it takes --corner,
--vdd, --header, --netlist and --work in place of signoff's variables, and a list of cases in place of its own.

## Adding a template rule

A rule that the generator uses goes in five places:

1. a field of LayerRules in src/rules.hpp, with the rule's name in a comment,
2. its key in the list that read_rules in src/rules.cpp reads (every value there must be positive),
3. the value in templates/sky130_rules.toml, with the rule's name,
4. a check in validate (src/rules.cpp) where the rule bounds the row geometry, so that a template which breaks it
   is refused at load,
5. the check's margins on both templates in the table of doc/templates.rst.

The unit test that sets every rule of the shared table to zero counts them, so its count goes up by one.

## Layout

| Folder | Holds |
|---|---|
| src/ | the tool: symbolic reader, rule table, placer with the poly contact options, grid, router, writers |
| templates/ | t272.toml, t333.toml (row geometry), sky130_rules.toml (layer rules, models, Magic names) |
| cells/ | the symbolic cells |
| magic/ | Magic Tcl that writes GDS and LEF |
| char/ | characterisation, the Liberty and Verilog writers |
| lef/, lib/, verilog/ | committed views, compared with the rebuilt ones |
| signoff/ | configurations, locked limits, pending list |
| doc/ | templates, design review, characterisation, clock report, the GDI flop study (gdi_flops.rst) and its sizing report |
| benches/ | signoff's testbenches; sizing/ holds the GDI flop sizing script, which is run by hand (`python3 benches/sizing/gdi_sizing.py`, about 10 minutes with its four jobs) |
| tests/ | unit tests, layout cases, characterisation tests (char/), test inputs (cases/) |
