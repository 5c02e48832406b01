Design review
=============

This is our table of every case the design review of the plan found, plus the cases a second review and a later issue sent in, each with the fix we chose and the test or run that shows it holds. Rows 1 to 13 come from the design review, rows 14 and 15 from the second review, which worked from the plan alone and simulated nothing, rows 16 to 18 from the review of the dense-cell change (split gates, poly contacts at any legal height, met1 both ways), and row 19 from two issues on t272's implants beside hd cells.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Upsizing only the slave loop of syncff_1 does not shorten tau, because the bench resolves while CLK is high, when the master loop regenerates and the slave is transparent. With stand-in flops the ratio to the plain flop came out at 0.99 to 1.10 against the locked maximum of 0.9, while a master loop upsized x3 gave 0.73 to 0.82.
     - high
     - syncff_1 upsizes the master loop as well as the slave loop and keeps the slave input gate small. The tau bench holds CLK high longer than the slowest clock-to-output it fits. Not built yet.
     - The tau bench on the schematics at tt and ss before layout, then the locked spec row hardened_tau_ratio on the extracted netlists. Both are planned with the synchronisers (sync2_1 and syncff_1).
   * - 2
     - The fitted tau depends on the fit window. The same runs gave a ratio of 0.91 from 10 ps to 100 fs and 0.82 from 1e-13 to 1e-17 s. Reaching 1e-17 s takes about 35 halvings, and an offset passed through ngspice's control language keeps six digits, so near 1 ns it cannot move below 1e-14 s.
     - medium
     - The bench bisects at least 35 steps, carries the offset as a coarse and a fine parameter, and fits 9 points from 1e-13 to 1e-17 s. Not built yet.
     - A pytest of the fit on a synthetic curve with a known tau, and one comparison of the fitted tau with a hand fit of the same points, both planned with the synchronisers.
   * - 3
     - On t272 the poly contacts of two neighbouring gates are 0.19 um apart (0.27 um pads at a 0.46 um pitch) against poly.2's 0.21 um. A second contact height would need about 1.02 um between N and P diffusion, where the hd-compatible rows leave about 0.60 um, and in tgdff_1 almost every pair of neighbouring gates is on different nets.
     - high
     - Built with the generator, and changed with the dense cells. The rule table carries the pad size (licon.1, licon.8, licon.8a) and poly.2. Each gate lists its legal contact heights on a 0.035 grid, and the grid's halos keep two chosen pads 0.21 apart corner to corner. On t272 neighbouring contacts of different nets stand 0.42 apart in height or move their pads 0.04 off their gates, and the placer gives them alternating low and high heights (row 18). On t333 (0.48 pitch) upright pads may stand side by side.
     - tests/cases/three_gates.sym (a three-input NAND) placed between taps and run through the kit's KLayout deck and Magic's full rules on both templates (ctest layout_cases), the unit tests on neighbouring gates listed under row 18, and drc on every cell in both signoff runs, tgdff_1 included.
   * - 4
     - In the plan's geometry a diffusion break of one site leaves 0.21 to 0.25 um between strip ends on t272 and 0.23 um on t333, against difftap.3's 0.27 um. Every flop needs breaks, because a net that is touched once ends a strip.
     - high
     - Built with the generator. break_sites = 2 in both templates. At load the tool refuses a template where one site less would already meet difftap.3 or where two sites would not, and the placer refuses a cell with a shorter break.
     - tests/cases/break_strips.sym through the kit's KLayout deck and Magic's full rules on both templates (ctest layout_cases), and the unit test that a template whose break is one site too short or too long is refused at load.
   * - 5
     - With no tap cell on kudu_t333, signoff has no default tap for our own site, so drc sees the flop alone and Magic's full rules report LU.2 and LU.3. The locked pending list has no drc row to hold this.
     - high
     - Built with the generator. tap_1 is built on both templates and named in library.tap.
     - drc and abutment in both signoff runs, with tap_1 on both sides of every cell.
   * - 6
     - A 0.36 um nfet written as Magic type nfet in a .mag with FIXED_BBOX gets no areaid.standardc (81/4). Magic's full DRC then reports diff/tap.2, and extraction does not give sky130_fd_pr__special_nfet_01v8.
     - medium
     - Built with the generator. The .mag writer writes every device as scnmos or scpmos, and the schematic writer names nfets under 0.42 um sky130_fd_pr__special_nfet_01v8. tests/cases/inv_036.sym is the case.
     - ctest layout_cases: the GDS of inv_036 has 81/4 over the whole cell and its nfet extracts as sky130_fd_pr__special_nfet_01v8, on both templates. The unit test "an nfet under 0.42 um is written as the special nfet" covers the schematic.
   * - 7
     - Magic names a cell after its file, so tgdff_1.mag gives MACRO tgdff_1 while Liberty says kudu_t272__tgdff_1. Both templates would also write build/extracted/tgdff_1.spice, and the cross-template match would compare t333 with itself.
     - high
     - Built with the generator. Every output is named kudu_T__NAME (build/t333/kudu_t333__inv_1.mag, for example).
     - The lef, lvs and rebuilt checks in both signoff runs. The cross-template match, planned with the studies, reads two distinct files.
   * - 8
     - Planting gdi_swapped_pn before the GDI cells have Liberty and Verilog cannot work. The logic check fails even without the fault, so the fault check fails too, and the lock allows no pending row for it.
     - medium
     - Characterisation is built before the GDI cells. gdidff_1 and gditff_1 come with their Liberty, Verilog and GDI swing, and the fault follows them.
     - The faults check once gdi_swapped_pn is planted, planned with the GDI flops.
   * - 9
     - The swap planned in gdidff_1 never turns one Table II function into another. Its GDI cells are MUX cells (N holds, P passes) and inverters, and swapping P and N gives another MUX or no Table II row at all.
     - medium
     - The patch targets a GDI cell in gditff_1's toggle logic that is F1, F2, OR or AND as built.
     - The [[fault]] gdi_swapped_pn with fails = logic, narrowed to the patched cell, planned with the GDI flops.
   * - 10
     - router_shares_node planted in signoff's copy changes nothing, because a CMake build tree holds absolute paths. make in the copy rebuilds nothing, the cells come out unpatched and LVS passes, and reconfiguring the old tree stops with a cache error.
     - high
     - The fault's build configures a fresh build folder inside the copy, builds the tool there and re-emits one template's cells. The fault is listed in kudu_t333 only.
     - The faults check of the kudu_t333 signoff run in CI: lvs fails on kudu_t333__tgdff_1 with the patched router.
   * - 11
     - Recomputed on 2 cores, CI took 61 to 62 min against 60. The plan had 24 cells rather than 22, no install line, 3 by 3 constraint tables at 1 ps (about 55 min of characterisation alone), a 20-cycle document-1 bench of 7.4 min on one core, and at least 40 ngspice sessions of 9 s start-up in each signoff configuration.
     - medium
     - The plan now fixes the counts: 5 by 5 tables, 4 ns windows at 1 ps, setup and hold tables as row 14 gives them, 10 cycles, one fault per configuration narrowed to its cell, study figures from report.json, and an install line, for a total of 52 min. The router is bounded by route_passes in each template.
     - The closing note of every landing gives the measured time of each CI stage. The counts that weigh most are those of characterisation and of the document-1 bench.
   * - 12
     - With CLK driving GDI gates directly, four body gates take 2.7 fF at schematic level against 1.33 fF for the dfxtp_1 schematic (1.79 fF in its Liberty). The five-flop comparison with the kit would miss by about 2x without saying why.
     - low
     - The GDI flops keep CLK on their GDI gates, with no internal clock node, and their pin load is reported beside the kit row. The kit row covers the flops with a local clock inverter pair, and sync2_1 shares one pair between its two flops.
     - The clock pin bench, planned with the synchronisers, reports pin load and clock power for every flop, the GDI flops included.
   * - 13
     - A document-1 bench that measures only the supply of the device under test drops the charge that CLK and D push into GDI gates and diffusions, since the input buffers supply it. That is about 7 uW at 500 MHz for gdidff_1 against about 2.9 uW for dfxtp_1, so Power and PDP favour the GDI cells.
     - medium
     - The input buffers get their own supplies, and power counts what they draw beyond a replica chain with no device under test.
     - The document-1 bench, planned with the studies, with the input-side clock power of dfxtp_1 compared once with C x V^2 x f from its Liberty CLK capacitance.
   * - 14
     - One setup and one hold value per data edge, taken at the middle clock and data slew, is not a safe bound over the rest of the slew range. A slow clock slew delays the local clock inverters, so the tgdff_1 master stays open longer and hold measured at the middle slew can be short by tens of ps. The two-point tables first built for it read up to 245 ps short, because hold of a rising D also grows with D's slew.
     - medium
     - Setup and hold are each a table over the D slew by the CLK slew (setup 6 by 2, hold 2 by 7), with the points placed so that straight lines between them read no more than 5% or 2 ps below the flop at any of 444 slew pairs bisected at tt and ss on both templates (nine slews a pin and midpoints between them), and on t272's netlists at any of 900 pairs a corner (bench runs of 2026-12-24). Hold of a rising D grows with D's slew, from 57.5 ps at a 0.01 ns edge to 318.5 ps at 1 ns in kudu_t333__tgdff_1 at tt (lib/kudu_t333__tt_025C_1v80.lib, make char of 2026-12-21). The Characterisation document gives the tables.
     - The setup and hold bench in both signoff runs (rows liberty_constraints_*): 20 pairs of D and CLK slews between and off the table points, at tt and ss on both templates, each bisected and compared with what STA reads from the committed Liberty, and one race at the gap that STA accepts. signoff's arcs check runs one grid point of each table.
   * - 15
     - A Liberty without internal power leaves a tool only the CLK pin capacitance to judge clock power by. tgdff_1, with a small pin load and an internal clock inverter pair, then looks far better than the GDI flops.
     - medium
     - Supply energy is measured per CLK edge with D held, per D edge with CLK held and per output transition, less the standing current and half the load's CV^2 per switching output, and written as internal_power. Built with characterisation.
     - tests/char/test_second_simulation.py compares two clock cycles of supply energy with the sum of the Liberty groups, within 5%, and signoff's arcs check compares each pin's rise plus fall energy with ngspice within a factor of 1.35.
   * - 16
     - Magic's full rules, which signoff's drc runs, keep a poly contact further from P diffusion than licon.14's 0.19 ("poly contact spacing to P-diffusion < 0.235um (licon.9 + psdm.5a)"). The t272 table allowed a 0.85 P finger, which left 0.21 from the poly contact licon at y 1.19 (top edge at 1.275) to the P strip bottom at 1.485, so a cell with a P finger at the table's limit would have failed drc. No cell had one.
     - high
     - The rules carry poly_contact_pdiff_space = 0.235 (licon.9 with psdm.5a), and the template check at load requires it between the poly contact licon and the widest P strip. t272's widest P finger becomes 0.825, which puts the P strip bottom at 1.51.
     - tests/cases/p_at_limit.sym (an inverter whose P finger is at the template's limit, with its gate contacted beside it) through the kit's KLayout deck and Magic's full rules on both templates (ctest layout_cases), and the unit test that a template whose widest P finger is one 5 nm step past that limit (0.83 on t272) is refused at load.
   * - 17
     - A split transmission-gate column on t272 (N 0.42, P 0.42, 1.11 between the strips). Two stacked pads 0.27 wide by 0.33 tall need 1.135, and drawn at the range ends they leave a poly.2 gap of 0.185. Turned pads (0.33 wide by 0.27 tall) are clean, with 0.245 between the pads and 0.185 between their li1.
     - medium
     - Each contact option carries its pad orientation, and the placer keeps only N and P options that stack (1.075 between the strips with turned pads, so on t272 Wn + Wp of 0.875 or less). A split column that cannot stack moves one half into a free gate column beside, and the placer names the column when there is none.
     - Unit tests "a split column of two 0.42 gates stacks its contacts on t272 with a turned pad" (every compatible pair uses a turned pad), "a split column too tight to stack on t272 jogs into the free gate column beside it" (N 0.42, P 0.52), "a split column that neither stacks nor finds a free gate column is refused by column", and "split columns stack on t333, where the rows stand further apart". SPLIT_CASES
   * - 18
     - The clock is routed first. On t272 CLK's gate column and the ckb column beside it both range from 1.02 to 1.595. CLK at 1.19 leaves ckb no legal height (it needs 0.77 or less, or 1.61 or more), and CLK at 1.53 leaves ckb 1.02 to 1.11. Both cost the clock the same, so the tie decides.
     - medium
     - The placer gives neighbouring contacted columns alternating low and high heights before routing. The low one keeps only options that leave the high one its highest height, and the other way round. A turned pad is 0.33 wide, so t333 does the same, and the N and P halves of a split column are kept in the same way.
     - Unit tests "neighbouring gates of different nets on t272 take low and high heights that always leave each other one" (a pair where, unfiltered, a contact at 1.19 leaves the other no height), "neighbouring gates of different nets in real cells on t272 leave each other a height" (tgdff_1, three_gates, inv_pair) and the same on t333. tgdff_1 on t272 routes with CLK and ckb contacted in their own columns and passes drc and lvs in the t272 signoff run.
   * - 19
     - t272 pfet gates 0.005 from hvtp (hvtp.4), then hvt pfets, not the plan's; nsdm 0.355 from hd's tap.
     - high
     - hvtp 0.18 above the P row, reaching 2.34 at the sides; nsdm 1.015 there.
     - Layout cases between hd's tap; cross-template match.
