Periphery layout
================

The core (``doc/core_layout.rst``) is surrounded by drawn leaf cells: a column of four leaves under
every bitline pair and a row driver beside every wordline. Each leaf is one klayout.db script in
``layout/`` that draws the cell from its devices and places them by arithmetic at the pitch of
the core, with the shapes, transistors and ties of ``layout/draw.py``. ``make layout`` writes
every leaf to ``build/gds/`` and ``make picture`` renders ``doc/LEAF_layout.png``. Each leaf is
checked alone by its own configuration (``signoff/LEAF.toml``, kind analog): DRC in the PDK's
KLayout deck on one thread, LVS against its subcircuit in ``spice/``, capacitance extraction,
and one row simulated on the extracted cell.

Floorplan
---------

The macro is assembled in a later phase. The leaves are drawn for this floorplan::

                 headers (drawn in the core)
    row       +------------------------------+ footers
    drivers   |  16 x 16 bitcells            | (core)
    16 x 1.62 |  3.42 x 1.62 um each         |
              +------------------------------+
              | precharge      3.41 um       |
              | write driver   5.83 um       |  one slice under each column,
              | sense amp     31.13 um       |  3.42 um wide, odd columns mirrored
              | output latch   7.69 um       |
              +------------------------------+

The column leaves are exactly 3.42 um wide, the bitcell pitch. BL runs on a Metal2 strip at
x = 0.62 um and BLB at x = 2.80 um (an even column), where the core's bitline pins are, through
the precharge and the write driver down to the sense amplifier's input pair. Odd columns are
mirror images, as in the array, so neighbouring slices share their N-well bands and supply rails.
Signals common to all 16 columns (PCB, WREN, SAE) and the supplies cross each slice from edge to
edge, so sixteen slices abut into one horizontal line each. Nothing else reaches the side edges.

Each leaf's figures below come from ``signoff run signoff/LEAF.toml`` on the extracted cell
(the worst corner of its own row).

============  ===============  ========  ==========  ===========================  ==========
Leaf          Size (um)        Area      Own row     Worst figure                 Limit
============  ===============  ========  ==========  ===========================  ==========
precharge     3.42 x 3.41      11.7      restore     0.243 ns (ss, 70 C)          0.6 ns
writedriver   3.42 x 5.83      19.9      fall        0.132 ns (ss)                0.28 ns
senseamp      3.42 x 31.13     106.5     offset      -39.1 mV, 3 sigma (ff)       40 mV
outlatch      3.42 x 7.69      26.3      delay       0.351 ns (ss)                0.37 ns
rowdriver     19.12 x 1.62     31.0      WL rise     337 ps (ss, 0 C)             460 ps
============  ===============  ========  ==========  ===========================  ==========

.. image:: precharge_layout.png
   :width: 18%
.. image:: writedriver_layout.png
   :width: 18%
.. image:: senseamp_layout.png
   :width: 18%
.. image:: outlatch_layout.png
   :width: 18%

.. image:: rowdriver_layout.png

The row driver's area is its pitch box. Signoff reports 44.4 um2, because shapes on the shared
edges reach into the neighbouring rows.

The row driver is one row of the decoder (two NAND3 gates and their drivers) at the row pitch of
1.62 um. It is placed beside the left edge of the core, odd rows mirrored in y as in the array,
so that neighbouring rows share the supply rails, N-wells and ties on their common edge. WL leaves
on Metal3 at the height of the core's WL pin (y = 0.81 um in its row). ROWACT leaves on Metal4,
which the array leaves free, because the footers that ROWACT wakes are on the far (right) side of
the core. The last two micrometres into the footer's ROWACT link need Metal5 or a gap in the
footers' Metal4 rail jogs, and are drawn with the assembly. WLEN, ACTIVE and the supplies run
vertically through the stacked row drivers; P0 and P1 are pins inside each row, reached by the
predecoder's vertical tracks in the assembly.

Devices
-------

Every device has the size of its subcircuit. A wide device is split into equal parallel fingers
whose widths add up exactly, which LVS merges. Every gate in a leaf runs horizontally, so every
transistor of a column slice has the same orientation as the bitcell's. The extracted netlists
carry ``pre_layout=0`` on every device, so the wiring is counted once, by the extraction.

Checks and planted faults
-------------------------

``make test`` runs the six leaf configurations one after another on one core beside the macro's
sign-off; in the CI run of 43e4598 they took about 15 minutes together, most of it the core's
tuning map (7 minutes) and the amplifier's 90 offset runs (6 minutes). Two planted layout faults
come with the periphery, each a patch to a leaf's script that ``signoff`` applies to a copy and
must see fail:

=========================  ===========  ====================================================  ======
Fault                      Leaf         Patch                                                 Caught
=========================  ===========  ====================================================  ======
equaliser_on_one_bitline   precharge    the equaliser's BLB contact wired to the BL strip     LVS
senseamp_inputs_crossed    senseamp     one pair of BL input fingers contacted from BLB       LVS
=========================  ===========  ====================================================  ======

Write driver
------------

The write driver is two NMOS stacks, mirror images about the slice centre: on each side a data
device on GND (DINB for BL, DIN for BLB) under a WREN device on the bitline. WREN is one poly
line through both stacks, contacted between them and taken across the slice on Metal3; DIN comes
down on Metal4 to the BLB stack's data gate, and DINB from the small inverter above the VDD rail
on Metal2 to the BL stack's. The WREN device sits on the bitline so that a change of DIN between
writes moves only the inner node of a stack, never the bitline. Extracted, BL carries one 1 um
drain and 1.18 fF of wiring, BLB the same drain and 0.80 fF (BL runs nearer the GND strap and the
DINB line), and WREN 0.94 fF a column. The control's WREN driver was resized with it, so that
the write's bitline fall sits between WLEN and the wordline about where it did before (note on the
faster write driver and the rails at WLEN).

The first drawn write driver was an inverter on each bitline joined to it by a transmission gate
(3.42 x 9.68 um). Its extracted WREN, WRENB and DIN wiring, about 10 fF a column switched in every
write, put the macro's energy over its limit, and the stacks replaced it (the note on the energy
of the column leaves).

Sense amplifier matching
------------------------

The amplifier decides on a few tens of millivolts, so its two halves must match in devices and
in wiring. Every matched pair is drawn as its own image under a half turn with the nets swapped,
so OUTN and OUTP, XL and XR, and BL and BLB have the same neighbours and the same wires.

- The input pair is one stack of 0.5 um fingers, AABBBBAA, between two dummies whose gate,
  source and drain sit on TAIL. BL and BLB reach their fingers through mirrored poly blocks, two
  contacts and two Via1 cuts each, onto their own Metal2 strip.
- The cross-coupled NMOS pair is four single-finger islands, A B A B, with the upper two turned
  over, so each device has one finger of each orientation. Each end row holds two half-width
  dummies, XR on the left and XL on the right, so both inner nodes meet the same rows above and
  below.
- The PMOS latch pair is interdigitated, AABBAABB, between dummies on VDD.
- The BL fingers drain to the right-hand inner track, so each bitline runs beside the latch node
  that stays high when it is the high bitline. TAIL climbs on Metal1 under a grounded Metal2
  line, which keeps the bitlines' coupling to TAIL at 0.5 fF.
- The XL and XR reset vias are 0.26 um apart. Magic merges Via1 cuts 0.22 um apart into one
  contact, which once shorted XL to XR, although the PDK's DRC deck passed it.

On the extracted cell at tt the systematic offset is +0.2 mV (it was -17.8 mV on the first
drawing, whose latch nodes carried unequal wiring), and OUTN and OUTP carry 1.843 and 1.842 fF
to their inner nodes. The input pair and the latch NMOS are interdigitated rather than strictly
common-centroid in both directions; the mismatch runs have no gradients, and a gradient along
the stack is cancelled only to first order.

The drawn amplifier is 31 um tall, and its 20 um latch and bitline lines (9.7 fF on OUTN and
OUTP, 9.1 fF on XL and XR, 8.1 fF on each bitline) cost the macro 0.8 pJ a read. A compact
redraw (3.42 x 17.6 um, each half in a column of its own) carried half that wiring but missed
the offset row at every corner (-54.2 mV at ff), because this amplifier's offset falls as its
inner nodes carry more capacitance. The macro therefore simulates the schematic amplifier for
now (``signoff/pending``, drawn_leaves_in_macro).

Budgets
-------

The plan gives the access as a whole (CLK to WLEN 1.5 / 1.7 ns, WLEN to DOUT 1.2 / 1.4 ns, clock
to DOUT 3.0 / 3.5 ns at 0 / 70 C, internal cycle 4.5 ns). Each leaf's own row takes its share of
that budget, measured on the control's windows at ss (``signoff sim signoff/novarail.toml control``
with measures added by hand to a copy of its run deck) and on the access testbench:

- Precharge. The bitlines must be restored within the 4.5 ns internal cycle. The latest release
  is at ss and 70 C in a write, where WREN falls at 3.89 ns after the edge, which leaves about
  0.6 ns.
- Write driver. The slowest cell must flip with half of the wordline window to spare, so the
  driven bitline must be low by the time the wordline opens. At sf and 0 C WREN rises 0.28 ns
  before WL15 crosses VDD/2, so the bitline must fall below 10 % of VDD within 0.28 ns.
- Output latch. Clock to DOUT is 3.0 ns at 0 C. CLK to SAE is 2.32 ns at ss and the sense
  decision 0.31 ns, which leaves 0.37 ns for the latch (0.74 ns at 70 C, so 0 C binds).
- Row driver. The far cell needs 0.21 ns from its wordline at VDD/2 to a 120 mV split, and the
  sense amplifier and the latch 0.52 ns after SAE, so of the 1.2 ns from WLEN to DOUT at 0 C the
  wordline may take 0.46 ns to reach the far end.

=============================  ========  ========  ==========
Quantity at ss                 0 C       70 C      sf, 0 C
=============================  ========  ========  ==========
PCB falls / WREN falls         3.54 /    3.82 /    2.81 /
(write, from the edge)         3.62 ns   3.89 ns   2.87 ns
WREN rise to WL15 at VDD/2     0.35 ns   0.34 ns   0.28 ns
CLK to SAE                     2.32 ns   2.46 ns   1.84 ns
SAE to sense output            0.344 ns  0.349 ns
Sense output to DOUT15         0.184 ns  0.178 ns
WL15 at VDD/2 to 120 mV split  0.209 ns  0.200 ns
=============================  ========  ========  ==========

The output latch's budget adds figures of two testbenches, so it is approximate and errs on the
tight side: the clocking testbench measures clock to DOUT below the sum.
