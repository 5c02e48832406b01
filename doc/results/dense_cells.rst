Dense cells
===========

The generator used to give every gate column one poly contact row, kept the N and P gates of a column on one net
and ran met1 only across the cell. tgdff_1 then needed six two-device strips and 29 sites on both templates. It now
splits a column whose N and P gates are on different nets, contacts each gate at any height that the rules allow
for its column, and routes met1 both ways (see the Poly contacts section of the templates document). On t333
tgdff_1 puts its slave transmission gates in split columns, so the slave loop is one strip. On t272 the row is too
low for two split transmission gates side by side, so tgdff_1 keeps the crossed pairs of the old order in its own
[columns.t272] and gains its width from two-site breaks alone.

Library cells
-------------

Widths, areas and route passes are from the reports that kudu-shift writes (build/T/kudu_T__NAME.report.json) and
wiring is pex's wiring_fF, all from make check with the tool of 1ed3178 (signoff 1.6c, runs kudu_t272 and
kudu_t333). The earlier
figures are those of 9f5c001 as the dense-cell issue gives them. CLK pin capacitance is the tt Liberty's, rise and
fall alike to 1 aF.

.. csv-table::
   :header: "Cell", "Sites", "Area (um2)", "Wiring (fF)", "CLK pin (fF)", "met1 tracks blocked", "Route passes"
   :widths: 22 10 14 14 14 14 12

   "kudu_t272__tgdff_1", "24 (was 29)", "30.03 (36.3)", "16.87 (20.2)", "1.577 (1.520)", "6 of 6", "106"
   "kudu_t333__tgdff_1", "22 (was 29)", "35.16 (46.4)", "17.73 (21.3)", "1.671 (1.635)", "7 of 7", "166"
   "kudu_t272__inv_1", "3", "3.75", "1.40", "", "0", "1"
   "kudu_t333__inv_1", "3", "4.80", "1.66", "", "0", "1"

The clock report is unchanged for tgdff_1: 0.34 um of CLK wire on t272 and 0.74 um on t333, one CLK poly contact,
and 0.117 um2 of clock gate area (doc/clock_report.rst). Every cell routed with the first cost schedule.

The wiring fell by 17% on both templates. The CLK pin load did not fall with it. It rose by 2% on t333 and 4% on
t272, because ckb now runs closer to the CLK stub: on t272 Magic's extraction of both layouts gives 0.174 fF
between CLK and ckb against 0.145 fF in the 29-site cell, and ckb's swing is opposite to CLK's, so the pin sees it twice. A router cost on
nodes near the clock net did not help reliably (it lowered the coupling on t272 in one schedule and raised it on
t333 in another), so we have left this open.

Test cells
----------

The three cells of tests/cases are written with two-site breaks and no extra room. Their wiring is the sum of
every capacitor in Magic's extraction with ext2spice cthresh 0, which gives pex's figure for tgdff_1 to the last
digit (16.867 and 17.733 fF). The runs were kudu-shift at 0f6c610 with tests/cases/NAME.sym on each template.

.. csv-table::
   :header: "Cell", "Template", "Sites", "Area (um2)", "Wiring (fF)", "met1 tracks blocked", "Route passes"
   :widths: 16 12 10 14 14 18 14

   "nand2", "t272", "4", "5.00", "2.05", "1", "3"
   "nand2", "t333", "4", "6.39", "2.44", "1", "3"
   "mux2", "t272", "11", "13.76", "7.06", "6", "8"
   "mux2", "t333", "11", "17.58", "7.67", "7", "2"
   "tg_latch", "t272", "10", "", "", "", "does not route"
   "tg_latch", "t333", "10", "15.98", "8.33", "7", "61"

mux2 on t272 uses its own crossed order, as tgdff_1 does. tg_latch on t272 is a listed miss of the layout cases
(KNOWN_MISSES in tests/layout/check_cases.py): its two split transmission gates share one diffusion node, so they
stand side by side, and no order or pin place that we tried routed on the 2.72 um row.

The flop, mux2 and tg_latch block every met1 track they have. met1 costs 1.5 times li1 of the same length plus two
vias, which keeps it off pin stubs but not out of the cell, so a block router will find few tracks to pass over
these cells.
