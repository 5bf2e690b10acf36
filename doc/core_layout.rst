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

Headers and footers share one frame, ``switch_cell``: the low-side switch, the select logic and
the high-side switch in a line, GND_LO on one edge and VDD_HI on the other. The switch sources
cross the cell on Metal2, so they join into the supply lines of the whole header row or footer
column, and the drains rise to a Metal4 track of their own. A header is turned to span the 3.42
um column and has PMOS switches of 1 um fingers in one N-well. Its select logic is three small
islands in a row (inverter of SELA, inverter of TUNE, NAND), NMOS at the bottom and PMOS on top.

A footer is 3.24 um high (a row pair) and 25.3 um long, with NMOS switches of 2 um fingers. Its
select logic sets the wake time of a row, so its devices are far wider than the header's and
are drawn differently:

================================  ==========================================  ==============================================
Island                            Devices                                     Drawing
================================  ==========================================  ==============================================
Select inverter                   PMOS pair 2 x 2.4 um in series, NMOS 0.15   the pair lies across the cell with its gates
                                  um, gate HISEL, output LOSEL                along x: one 2.4 um wide diffusion with LOSEL
                                                                              contacts at the bottom, an uncontacted middle
                                                                              node and VDD_HI contacts on top; the NMOS sits
                                                                              to its right, outside its N-well
TUNE inverter and NAND pull-ups   TUNE inverter 0.30/0.15 um, pull-ups on     one PMOS strip of seven columns over the TUNE
                                  TUNEB 0.30 um and ROWACT 0.15 um            inverter's NMOS
NAND pull-down                    1.0 um on ROWACT over 1.5 um on TUNEB       one NMOS strip 1.5 um high, no PMOS above it
================================  ==========================================  ==============================================

Each island with PMOS has an N-well of its own, which reaches down only as far as its PMOS
needs. A strip of N-well under the VDD_HI tie joins them over the NAND pull-down and stays 0.35
um above it. HISEL runs on Metal1 at mid height from the NAND output to the poly of both select
gates, and rises at the NAND output to the pad of the GND_HI switch gates. TUNEB runs on Metal2
from the TUNE inverter to the pull-up gate and then up to its contact above the NAND pull-down.
ROWACT has one pad under the NMOS row, between the PMOS strip and the pull-down, with poly to
both of its gates. A wider pull-down and select PMOS drawn into the old single row once shorted
VDD_HI to GND_LO (design review, case H2), so the core's LVS is the check to run after any
change of these widths.

Ports
-----

Every port of ``core`` is labelled in the top cell: BL and BLB on their Metal2 lines, WL on its
Metal3 line, TUNE on the Metal1 gate pad of its header or footer, ROWACT on the Metal3 link
between the two footers of its row, ACTIVE and the supplies at the edges of the header row and
footer column.

Device sizes are named constants at the top of the script, next to the schematic device they
follow, so a change of a footer switch width is a one-line edit. A switch width must be a whole
number of fingers (2 um in the footer, 1 um in the header). The footer's select logic is placed
from its own widths, so a wider device moves the islands to its right and lengthens the cell.
