Row templates
=============

A template is one table in templates/ that fixes the row geometry and the track grid for one row height. The SKY130 rules, the model names and the Magic layer names are the same for every row height, so they live in one file, templates/sky130_rules.toml, which each template pulls in with the line ``include = "sky130_rules.toml"`` (the name is resolved beside the template). The generator reads every dimension from these tables and checks the derived rules when it loads a template, so the same symbolic cell builds on either one. We keep two: t272 abuts sky130_fd_sc_hd on the kit's unithd site, and t333 uses a site of our own in the style of the kit's high-speed library, sky130_fd_sc_hs.

The hd library is in the PDK under $PDK_ROOT/sky130A/libs.ref, but the hs library is not. Its LEF, Liberty and GDS come with the flow instead, in the flow's platforms/sky130hs folder ($FLOW_HOME/platforms/sky130hs). That folder holds the technology LEF, whose unit site is 0.48 x 3.33 like kudu_t333, the merged cell LEF, the GDS and Liberty at tt only (25 and 100 C).

Geometry
--------

Values are in um, with y measured from the bottom edge of the row (the centre of the VGND rail). Gate columns sit at site centres and diffusion columns at site edges, and the first gate column is one site in from each cell side, so inv_1 is three sites wide (1.38 on t272, 1.44 on t333).

.. csv-table::
   :header: "Item", "t272", "t333", "Reason"
   :widths: 16 24 24 36

   "Row height", "2.72", "3.33", "as sky130_fd_sc_hd and sky130_fd_sc_hs"
   "Site", "unithd, 0.46 x 2.72", "kudu_t333, 0.48 x 3.33", "the kit's site, and ours in lef/t333/kudu_t333_site.lef"
   "Gate pitch", "0.46", "0.48", "one gate column a site, at least the contacted pitch of 0.43"
   "Rails", "met1 0.48 centred on the row edge, li1 0.17 under it, mcon at every site centre", "same", "as hd, so rails join kit cells"
   "Tracks", "offset 0.17, pitch 0.34, 8 (y 0.17 to 2.55)", "offset 0.185, pitch 0.37, 9 (y 0.185 to 3.145)", "t272 as the hd platform, t333 symmetric about the row"
   "Tracks with met1", "1 to 6", "1 to 7", "the end tracks lie under the met1 rail and take li1 only"
   "Poly contact heights", "licon centre on a 0.035 grid between the rows, and the two ends of each column's range", "same", "finer than the tracks, so neighbouring contacts can stagger"
   "Pin stubs (li1)", "tracks 3 and 4 unless the pin names its lowest track", "tracks 3 to 5 unless the pin names its lowest track", "each pin reachable from two (t272) or three (t333) met1 tracks"
   "Nwell", "1.305 to 2.91", "1.57 to 3.52", "t272 as hd so wells merge, t333 from difftap.8, both 0.19 past the cell sides and top"
   "Implants of logic cells", "nsdm -0.19 to 1.04, down to 1.015 within 0.19 of each side, psdm 1.385 to 2.91", "nsdm -0.19 to 1.145, psdm 1.625 to 3.52", "nsd.5a and psd.5a over the widest fingers, full cell width, the rail bands as hd, and on t272 hd's nsdm top at the sides, 0.38 (nsd.2) below the nsdm of the kit's tap at 1.395"
   "Implants of tap_1", "nsdm -0.19 to 0.19 and 1.62 to 2.53, psdm 0.19 to 0.76 and 2.53 to 2.91", "nsdm -0.19 to 0.19 and 1.785 to 3.14, psdm 0.19 to 0.805 and 3.14 to 3.52", "same rail bands as every cell, and nsd.2 and psd.2 (0.38) to the implants of a logic cell beside it"
   "hvtp", "2.515 to 2.91 across the cell, and from 2.34 within 0.38 of each side (tap_1 2.34 to 2.91)", "none", "0.18 above the P row (hvtp.4), and along the VPWR edge so that it meets the hvtp of hd cells beside and across the rail along edges (hvtp.1, hvtp.2)"
   "pfet model", "sky130_fd_pr__pfet_01v8 (Magic scpmos)", "sky130_fd_pr__pfet_01v8 (scpmos)", "standard Vt on both templates, so their cells match device for device"
   "N row bottom", "0.385", "0.43", "licon.5a below the track 1 contact"
   "Widest N finger", "0.53 (top 0.915)", "0.59 (top 1.02)", "licon.14 to the poly contact"
   "P row top", "2.335", "2.9", "licon.5a above the top contact (track 6, track 7)"
   "Widest P finger", "0.825 (bottom 1.51)", "1.15 (bottom 1.75)", "licon.9 with psdm.5a on t272, difftap.8 on t333"
   "Narrowest fingers", "N 0.36, P 0.42", "N 0.36, P 0.42", "nfets under 0.42 are legal under areaid.standardc and use special_nfet_01v8"
   "N contact rows", "track 1 (y 0.51)", "track 1 (y 0.555)", "licon.5a on both sides across the strip, licon.5c on one"
   "P contact rows", "track 6 (y 2.21), track 5 (y 1.87) from 0.59 wide", "track 7 (y 2.775), track 6 (y 2.405) from 0.62 wide, track 5 (y 2.035) from 0.99 wide", "licon.5a and licon.5c as for N"
   "Diffusion break", "2 sites (gap 0.63)", "2 sites (gap 0.67)", "difftap.3, one site leaves 0.17 and 0.19"
   "Edge sites", "1 (strip end 0.315 from the side)", "1 (strip end 0.335 from the side)", "half of difftap.3 (0.135) to each side"
   "Neighbouring poly contacts", "0.42 apart in height, or pads moved 0.04 off their gates", "allowed side by side", "pad width 0.27 (licon.1, licon.8) plus poly.2 is 0.48"
   "Split gate", "stacks where Wn + Wp is 0.875 or less, else jogs", "stacks where Wn + Wp is 1.395 or less, else jogs", "the two contacts need 1.075 between the strips"
   "tap_1", "2 sites, ptap at track 1, ntap at tracks 5 and 6", "2 sites, ptap at track 1, ntap at tracks 5 to 7", "tap diffusion 0.41 wide on the middle site edge takes licon.7 across, and psd.10b's 0.07011 um2"
   "Tap spacing", "14 or less, placed by the block flow", "14 or less, placed by the block flow", "LU.2 and LU.3 allow 15 from diffusion to its tap"
   "Router passes", "200", "200", "a cost schedule a cell may take; tgdff_1 took 106 on t272 and 166 on t333, both in the first schedule (route_passes in build/T/kudu_T__tgdff_1.report.json, written by make with the tool of 1ed3178)"
   "Widening", "up to 4 sites", "up to 4 sites", "free columns added one at a time to a cell that no cost schedule routes; at most 5 widths of 6 schedules of 200 passes, 6000 passes a cell"

A strip ends 0.145 past its outer diffusion column (half of licon.1 plus licon.5c). The outer contact has only licon.5a (0.04) across the strip on its row side, so licon.5c must be met along the strip. A break of one site therefore leaves the gate pitch less 0.29, which is short of difftap.3's 0.27 on both templates.

The implants are written as Magic mask hints (MASKHINTS_NSDM, MASKHINTS_PSDM and, on t272, MASKHINTS_HVTP). Every cell carries nsdm 0.19 past the VGND edge and psdm 0.19 past the VPWR edge, as hd does, so a flipped row meets the same implant across the rail. In tap_1 the tap implants lie between those bands and keep 0.38 from the nsdm and psdm of the logic cell beside them, so the implants of abutted cells meet along edges and never only at a corner. signoff's drc places the tap on both sides of a cell.

Every hd cell has hvtp from 1.25 to its VPWR edge, and our pfets are standard Vt, so t272's hvtp must keep 0.18 from our gates (hvtp.4) and still meet the hvtp of any hd cell along an edge. With no hvtp of our own, an hd cell beside one of ours and an hd cell above ours in the flipped row, starting where the first ends, would touch only at a corner, which the kit's decks report as hvtp.1 and hvtp.2. So t272 runs a band along the VPWR edge, from 2.515 (0.18 above the P row top at 2.335) to 2.91, 0.19 past the edge like the psdm and the nwell. Any hd cell in the row above overlaps it, as does the band of our cells there. Beside an hd cell with no row beyond the edge, though, the band and the neighbour's hvtp overlap only from 2.515 to 2.72, a neck of 0.2. Within 0.38 of each side the hvtp therefore comes down to 2.34, so the two meet along 0.38 of the side. The nearest gate is 0.615 from a side, 0.235 from these side pieces. tap_1 has no gate, and its hvtp runs from 2.34 to 2.91 across the cell.

The nsdm of a logic cell ends 0.125 above the widest N strip (1.04 on t272), and the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 has its ntap nsdm from 1.395, so the two would meet corner to corner 0.355 apart. Within 0.19 of each side, where the strips have ended, our nsdm comes down to 1.015, as in every hd cell, which leaves nsd.2's 0.38.

Poly contacts
-------------

A poly contact is a licon in a poly pad, with li1 from the licon to the nearest track above or below it in the same column. The pad is 0.27 wide and 0.33 tall (licon.1, licon.8, licon.8a), or turned to 0.33 by 0.27, and the li1 encloses the licon by 0.08 above and below, or left and right (li.5). For every gate the placer lists each height, pad and li1 choice that keeps the licon 0.19 from N diffusion (licon.14) and 0.235 from P diffusion (licon.9 with psdm.5a), the pad 0.075 from any diffusion (poly.4) and 0.21 from the poly of other gates (poly.2). The router picks one of them while it routes the gate's net, and the grid's halos keep two chosen contacts apart by the same rules, measured corner to corner as the kit's decks do.

The gate pitch of t333 equals pad width plus poly.2, so neighbouring contacts may stand side by side. On t272 (0.46) two pads at one height are 0.19 apart, so neighbours of different nets either stand 0.42 apart in height (0.33 plus the 0.09 that poly.2 asks corner to corner) or move their pads 0.04 off their gates, away from each other. Where they would clash the placer gives neighbours alternating low and high heights before routing. The low one keeps only heights that leave the high one its highest, and the other way round, so whichever is routed first (the clock, as a rule) leaves its neighbour a height.

A column whose N and P gates are on different nets is split. Its N half is contacted low and its P half high, each with the heights that leave the other its extreme one. With turned pads the two need 0.275 above the N strip (licon.14), 0.48 between them (0.27 plus poly.2) and 0.32 below the P strip (licon.9 with psdm.5a), 1.075 in all. On t272 the rows leave 1.95 between the bottom of N and the top of P, so a split gate stacks where Wn + Wp is 0.875 or less. Otherwise one half runs its poly along its strip at poly.4 into a free gate column beside and is contacted there. A split column with neither fails with its column named.

Drawing and widening
--------------------

The router's halos keep the nodes of different nets apart. Nodes of one net may still end closer than the spacing
without touching, most often where the li.5 enclosure of a diffusion licon (0.33 tall) ends 0.06 across and 0.09
(t272) or 0.12 (t333) below a wire of the same net on the next track of the neighbouring column. The kit's decks
measure that gap corner to corner and report li.3. The drawing therefore bridges every same-net gap under the
spacing of li1, met1 and poly, straight or diagonal. Where the two pieces overlap, filling the gap itself is tried
first, as plain closing does. The other bridges are bars one width across, over the gap at the height of an edge
of either piece, and the piece that a bar reaches past grows to meet it. The drawing takes the smallest bridge
that keeps the spacing to every other net (and poly.4 to diffusion, for poly) and leaves no neck under the width,
measured corner to corner as the decks measure width. A licon takes its enclosure above and below where that and
the bridges it needs are clear, and else left and right.

Whatever the drawing still cannot draw (a bridge too close to another net, a piece under the width or li.6 or m1.6
area, no room for an enclosure) it refuses with the net and the place. The router treats the nodes around that
place as conflicts and negotiates on, so a refused routing is never written. A cell that no cost schedule routes
is widened by one site at a time, up to widen_sites: the tool adds a free column in both rows at the middle of the
run of free columns that has the most final conflicts of the six schedules within two sites of that middle, the
leftmost of equals. A cell without such a run, or whose schedules ended with no conflict at all (a net with no
path), is not widened.

How the rows are sized
----------------------

Each diffusion row starts at its outer contact track and grows toward the middle of the row until a rule stops it. On t272 the track 1 contact sits at 0.51, so the N row starts at 0.51 - 0.085 - 0.04 = 0.385 (licon.5a). The P row hangs from track 6 in the same way (2.21 + 0.085 + 0.04 = 2.335). The widest fingers must still leave one poly contact between them. We put that contact at 1.19, as hd cells have it. Its licon must clear N diffusion by licon.14 (0.19), which gives 0.385 + 0.53 + 0.19 + 0.085 = 1.19. On the P side Magic's full rules ask more than licon.14 does, because licon.9 with psdm.5a keeps the contact 0.235 from P diffusion. The licon's top edge is at 1.19 + 0.085 = 1.275, so the widest P strip can come down to 1.275 + 0.235 = 1.51, which gives a finger of 2.335 - 1.51 = 0.825. The nwell stays where hd has it (bottom 1.305) and encloses that strip by 0.205, which clears difftap.8's 0.18. Narrower fingers leave a range of heights, which is what lets contacts stagger.

The same steps on t333 give 0.555 - 0.125 = 0.43 for the N row, 0.43 + 0.59 + 0.19 + 0.085 = 1.295 for the lowest contact above the widest N finger, and 2.775 + 0.125 = 2.9 for the P row top. There is no kit cell to match there, so the nwell bottom follows from difftap.8 and the widest P finger (2.9 - 1.15 - 0.18 = 1.57). Between the widest strips a contact can then stand from 1.295 to 1.43, so licon.9 does not bind.

The t333 numbers are first choices. They pass the tool's own checks below and are judged by the kit's DRC deck in signoff.

Checks at load
--------------

load_template refuses a template that fails any derived check (validate in src/rules.cpp). The table gives the margins of the two templates as they stand. The tool also requires rail implant bands of at least 0.38 (nsd.1) across the rail, hvtp side pieces that are at least 0.38 wide (hvtp.1), stay above the P row and are at least 0.38 apart in a cell with one gate column (hvtp.2), an nsdm step no higher than the nsdm it steps down from and at least 0.38 above the rail band's bottom, one gate column a site, tracks symmetric about the row, pin tracks inside tracks 1 to count - 2, a contact row in the narrowest N and P strips, and a contact_step below the track pitch.

Every length and number in a template and in the rules file must be positive, except hvtp_side and nsdm_side, which are 0 for none, and a key that the tool does not know is refused. The tool names the file, line and key of each value it refuses, and a check that involves several keys is reported at one of them with the others named in the message (rows.p_width_max, with rows.n_width_max, for the room between the widest strips).

The counts and steps that set how long one cell can take have ranges of their own, so that no template can make a run go on without end. A cell's routing takes at most 6 cost schedules at each of widen_sites + 1 widths, each of up to route_passes passes: 6000 passes on both templates as they stand and 12000 at the bounds. Each pass reroutes every net with A* over a grid of two columns a site and tracks.count tracks, and every gate weighs one poly contact option for each contact_step of height between the strips.

.. csv-table::
   :header: "Key", "Range", "Why"
   :widths: 20 30 50

   "route_passes", "1 to 400", "passes of one cost schedule"
   "widen_sites", "0 to 4", "widths tried, each with all six schedules"
   "edge_sites, break_sites", "1 to 4", "sites at the sides and in each break; the rules then fix break_sites at 2"
   "tracks.count", "3 to 16", "grid height; the count must also make the tracks symmetric about the row"
   "tracks.pin_count", "1 to 16, and no higher than track count - 2", "stub length"
   "tracks.pin_first", "1 or more", "stubs clear of the VGND rail"
   "tracks.contact_step", "0.025 to just below the track pitch", "poly contact heights a gate weighs"
   "rails.mcon_pitch", "0.36 or more (ct.1 plus ct.2)", "rail contacts that the kit's decks accept"

The contact step is bounded below because it multiplies the options of every gate. With the tool of 693a7ac, tgdff_1 ran as follows (one run each, several at a time on this machine):

.. csv-table::
   :header: "contact_step", "t272", "t333"
   :widths: 20 40 40

   "0.035 (the templates)", "6.1 s, schedule 1", "8.4 s, schedule 1"
   "0.03", "43.9 s, schedule 3", "37.4 s, schedule 2"
   "0.025 (the bound)", "261 s, no schedule routes it", "5.0 s, schedule 1"
   "0.015", "41.5 s, schedule 2", "89.5 s, schedule 4"

The step moves the heights that negotiation starts from, so which schedule routes a cell changes with it in no simple way, and only the templates' 0.035 is used for the library.

.. csv-table::
   :header: "Check", "Limit", "t272", "t333"
   :widths: 40 24 18 18

   "Gate pitch", "0.43 or more (poly.1a, 2 x licon.11, licon.1)", "0.46", "0.48"
   "Break gap at break_sites", "0.27 or more (difftap.3)", "0.63", "0.67"
   "Break gap one site shorter", "below 0.27", "0.17", "0.19"
   "Strip end to cell side", "0.135 or more", "0.315", "0.335"
   "Room for a poly contact between the widest N and P strips (licon.14, licon.9 with psdm.5a, poly.4 for the turned pad)", "0 or more", "0 (1.19 to 1.19)", "0.135 (1.295 to 1.43)"
   "Nwell to widest N", "0.34 or more (difftap.9)", "0.39", "0.55"
   "Nwell over widest P", "0.18 or more (difftap.8)", "0.205", "0.18"
   "hvtp band over the rail", "0.38 or more (hvtp.1)", "0.395", "none"
   "hvtp side piece to the nearest gate", "0.18 or more (hvtp.4)", "0.235", "none"
   "Track pitch", "0.34 or more (li.1 + li.3)", "0.34", "0.37"
   "Track 1 li1 to the li1 rail", "0.17 or more (li.3)", "0.34", "0.385"
   "Track 1 via pad to the met1 rail", "0.14 or more (m1.2)", "0.155", "0.2"
