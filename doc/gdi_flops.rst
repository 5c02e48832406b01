GDI flops
=========

The two gate-diffusion-input flops, gdidff_1 and gditff_1, are meant to take CLK straight onto GDI gates, with no
clock inverter inside the cell. A GDI cell is one nfet and one pfet with a common gate G and a common drain D. The
pfet source is the cell's P input and the nfet source its N input, so one cell gives any function of Table II of
Design of a Low-Power High-Speed T-Flip-Flop Using the Gate-Diffusion Input Technique (Section III). We name each
device CELL_N or CELL_P after its GDI cell, whose name starts with that function (F1, F2, OR, AND, MUX or NOT).

Neither cell is in the library yet. gdidff_1 has a circuit that works and a layout that passes signoff's drawn
checks on t333, but kudu-shift does not route it on t272. gditff_1, built after its reference, does not
toggle reliably at any sizing we tried. This note gives the circuits, what limits them in SKY130, and what is open.

Bodies on the rails
-------------------

SKY130 ties every nfet body to the substrate, so every nfet body is on VNB and every pfet body on VPB. The GDI cell
of the reference has its bodies on its own P and N inputs. With the bodies on the rails, a level passed through one
device stops a threshold short of the rail, and the body effect raises that threshold. An nfet passes a high only
to about half the supply, and a pfet a low only down to about half the supply. The schematic runs of the report GDI
flop sizing show the slave of gdidff_1, which passes highs through its nfets, stopping at 0.75 V on a 1.44 V supply
at ss. A cell that reads such a node with an ordinary inverter sits close to that inverter's switching point, so
the next edge comes late or the node is read wrong.

gdidff_1
--------

The reference's D flop (Section 2.3 of Low-power high-performance D flip-flop using the gate-diffusion-input
technique, compared with pass-transistor and transmission-gate designs) is two GDI latches, each transparent
through its pfets while CLK is low or through its nfets while CLK is high. We first built each latch single rail,
one MUX cell and two inverters. That master misses captures: with D moving in the low phase, the MUX pfet pulls the
master node down only to about half the supply before the rising edge, and the inverter behind it does not switch
in time.

The circuit we keep has dual-rail latches. Each latch has two MUX cells on CLK and two NOT cells, cross-coupled
through the hold devices of the MUX cells. An input NOT cell gives the master the complement of D, so 22 devices in
all.

.. csv-table:: gdidff_1 (dual rail)
   :header: "Cell", "G", "P", "N", "D"

   "NOT_DI", "D", "VPWR", "VGND", "db"
   "MUX_M1", "CLK", "D", "m2b", "m1"
   "NOT_M1", "m1", "VPWR", "VGND", "m1b"
   "MUX_M2", "CLK", "db", "m1b", "m2"
   "NOT_M2", "m2", "VPWR", "VGND", "m2b"
   "MUX_S1", "CLK", "s2b", "m2b", "s1"
   "NOT_S1", "s1", "VPWR", "VGND", "s1b"
   "MUX_S2", "CLK", "s1b", "m1b", "s2"
   "NOT_S2", "s2", "VPWR", "VGND", "s2b"
   "NOT_Q", "s1b", "VPWR", "VGND", "Q"
   "NOT_QN", "s2b", "VPWR", "VGND", "QN"

While CLK is low the master pfets pass D to m1 and its complement to m2. The rail that goes high reaches the
supply, and the other one stops near half of it. When CLK rises, the master nfets close the loop, and the full low
of the good rail's inverter pulls the other rail to ground, so the master decides on its clean high. The slave
works the other way round. Its nfets pass m2b and m1b while CLK is high, the rail that goes low reaches ground, and
the other one stays an nfet threshold below the supply until CLK falls and the slave pfets restore it. The output
edge that follows the degraded rail (Q rising, and QN rising) is therefore slow at ss, while the other edge is
fast.

The report GDI flop sizing gives the figures. All 46 sizings it tried work at tt at 500 MHz and at ss at 1.6 V with
the timing of the tgdff_1 function testbench. None works at ss with the supply 10% low (1.44 V), where 7 of 20
output samples come before the slow edge. So gdidff_1 works at both corners of the library but has no margin below
the ss supply. With every width at its minimum, the slow edge at ss comes 1.02 ns after CLK at 1.6 V and 3.5 ns at
1.44 V, against 0.15 and 0.18 ns for the fast edge. A block clocked at 500 MHz at ss cannot take the slow edge.

tests/cases/gdi_dff.sym is this circuit in a column order that routes on t333, with the widths of the study's
closest sizing (table below). On t333 its layout passes drc, abutment, lvs, lef and original in a scratch signoff
configuration that holds only it and tap_1 (signoff 1.6c, run on 2026-12-20 with the tool of 19b799e). It is 26
sites wide (12.48 um), three of them added by the tool, against 9.60 um for sky130_fd_sc_hs__dfxbp_1. Its clock
wire is 11.43 um with six poly contacts, where tgdff_1 has 0.74 um and one contact (doc/clock_report.rst, made by
make), because CLK reaches six gate columns spread along the cell. The clock gate area is 0.57 um2, four MUX cells
of 0.53 plus 0.42 um at 0.15 um. On t272, kudu-shift leaves a net unrouted with four sites added, in this order and
in four others at minimum widths (runs of the tool of 19b799e on 2026-12-20), and the layout cases list it as a
known miss. The 2.72 um row has fewer tracks than the cell's nets need where the MUX pfets stand apart.

.. csv-table:: Widths of tests/cases/gdi_dff.sym
   :header: "Cells", "nfet W (um)", "pfet W (um)"

   "NOT_DI", "0.42", "0.825"
   "MUX_M1, MUX_M2, MUX_S1, MUX_S2", "0.53", "0.42"
   "NOT_M1, NOT_M2", "0.53", "0.62"
   "NOT_S1, NOT_S2", "0.53", "0.42"
   "NOT_Q, NOT_QN", "0.42", "0.825"

gditff_1
--------

The T flop of Design of a Low-Power High-Speed T-Flip-Flop Using the Gate-Diffusion Input Technique (Section IV)
has 24 devices: toggle gates that form T xor Q from two F1 cells and an OR
cell, and master and slave latches behind them. Within 24 devices we gave it a single-rail master behind a
restoring NOT_X, a dual-rail slave, the slave inverter NOT_S1 driving QN and NOT_Q driving Q.

.. csv-table:: gditff_1 as studied
   :header: "Cell", "Function", "N input", "P input", "G input", "nfet W (um)", "pfet W (um)", "L (um)"

   "F1_A", "F1", "VGND", "s2b", "T", "0.42", "0.42", "0.15"
   "F1_B", "F1", "VGND", "T", "s2b", "0.42", "0.42", "0.15"
   "OR_X", "OR", "VPWR", "tb", "ta", "0.42", "0.42", "0.15"
   "NOT_X", "NOT", "VGND", "VPWR", "x", "0.42", "0.42", "0.15"
   "MUX_M", "MUX", "mf", "xb", "CLK", "0.42", "0.42", "0.15"
   "NOT_M1", "NOT", "VGND", "VPWR", "m1", "0.42", "0.42", "0.15"
   "NOT_M2", "NOT", "VGND", "VPWR", "m2", "0.42", "0.42", "0.15"
   "MUX_S1", "MUX", "m2", "s2b", "CLK", "0.42", "0.42", "0.15"
   "NOT_S1", "NOT", "VGND", "VPWR", "s1", "0.42", "0.42", "0.15"
   "MUX_S2", "MUX", "mf", "QN", "CLK", "0.42", "0.42", "0.15"
   "NOT_S2", "NOT", "VGND", "VPWR", "s2", "0.42", "0.42", "0.15"
   "NOT_Q", "NOT", "VGND", "VPWR", "QN", "0.42", "0.42", "0.15"

The widths are the all-minimum starting point of the study. Each cell's output is its D net: ta, tb, x, xb, m1, m2,
mf, s1, QN, s2, s2b and Q in table order.

None of the 51 sizings of the study passes. The closest one gets 16 of 40 samples wrong at tt with T moving in the
low phase and 2 of 20 at ss at 1.6 V, though it works at tt when T moves in the high phase. The OR cell takes its
high through an nfet from VPWR and its low through a pfet from tb, so x never comes near either rail (0.66 to 0.79
V on a 1.44 V supply at ss), and NOT_X cannot tell its two levels apart with any margin. As we read Table II, the dual-rail
latches of gdidff_1 do not rescue it within 24 devices. The master decides on a clean high, and of the toggle functions only
F1 passes a clean high, through its pfet. T xor Q needs an OR of two such terms, and every cell that could form it
gives a high through an nfet in some input state.

The planted fault gdi_swapped_pn swaps the P and N inputs of one F1, F2, OR or AND cell of gditff_1. It lands with
the cell, once the logic check passes on the clean cell.

What is open
------------

signoff/pending keeps these rows: kudu:cell:gdidff_1 (routing on t272), kudu:cell:gditff_1 (a circuit that
toggles), kudu:study:gdi_swing (the internal swing bench, which needs both cells extracted) and
kudu:fault:gdi_swapped_pn.
