Core layout
===========

The core (``spice/core.spice``) is drawn by one klayout.db script, ``layout/core.py``, which
writes ``build/gds/core.gds`` with the top cell ``core``; ``make layout`` runs it and
``make picture`` renders ``doc/core_layout.png``. Everything is placed by hand in code, in nm.

.. image:: core_layout.png

Floorplan
---------

The 16 x 16 bitcells sit in the lower left corner. A row of substrate and N-well ties runs under
and over the array, the 32 headers stand above it (two a column, VDDL first) and the 32 footers
stand to its right, four side by side for each pair of rows. Two Metal3 spines on the left carry
VDD_HI and GND_LO to every tie row and header.

The bitcell is 3.42 x 1.62 um with logic rules. Its left half (PD, PG and PU of D) is drawn once
and turned by 180 degrees for the right half, so every gate runs in the same direction.
Neighbouring columns are mirrored and share the GNDL, GNDR and WL contacts on their common edge,
and neighbouring rows are mirrored and share the BL, BLB, VDDL and VDDR contacts.

==========  ==================  =========================================================
Net         Layer               Runs
==========  ==================  =========================================================
BL, BLB     Metal2              with the column
VDDL, VDDR  Metal2              with the column, then Metal4 into the header
WL          Metal3, poly        with the row
GNDL, GNDR  Metal3              with the row, then Metal4 into the footer
GND_LO      Metal1, Metal2      tie rows, cell rails and switch sources; Metal3 spine
VDD_HI      Metal1, Metal2      tie rows and cell rails; Metal3 spine
==========  ==================  =========================================================

Headers and footers are one cell design, ``switch_cell``: the low-side switch, the select logic
(inverter of SELA, inverter of TUNE, NAND) and the high-side switch in a line, GND_LO on one edge
and VDD_HI on the other. A footer is 3.24 um high (a row pair) with NMOS switches of 2 um
fingers; a header is the same cell turned to span the 3.42 um column, with PMOS switches in its
N-well. The switch sources cross the cell on Metal2, so they join into the supply lines of the
whole header row or footer column, and the drains rise to a Metal4 track of their own.

Ports
-----

Every port of ``core`` is labelled in the top cell: BL and BLB on their Metal2 lines, WL on its
Metal3 line, TUNE on the Metal1 gate pad of its header or footer, ROWACT on the Metal3 link
between the two footers of its row, ACTIVE and the supplies at the edges of the header row and
footer column.

Device sizes are named constants at the top of the script, next to the schematic device they
follow, so a change of a footer switch width is a one-line edit. A switch width must be a whole
number of fingers (2 um in the footer, 1 um in the header).
