The bist bench
==============

The bist bench runs the March C- BIST (``novarail_bist``) against the real-number model of the
macro (``novarail``) in Icarus Verilog, on the margins of a die of 256 cells that it simulates
itself, and checks every step of the run against a reference in Python. It is the command bench
``bist`` of ``signoff/novarail.toml`` and feeds the row ``bist_bench`` (figure ``failures``, at
most 0, ss, two samples). Each sample is one die drawn with the sample's seed.

The die
-------

The bench simulates 256 bitcells under mismatch at the point's corner in all 16 tuning states
with the functions of the sample bench (GND rail rise, forced butterflies, read SNM, write margin
and hold SNM), and writes ``margins.json`` as the sample bench does. Die cell k is placed at
row k div 16 and column k mod 16 of one macro. The die's 2nd percentiles of the untuned read SNM
and write margin are taken as the sample bench takes them, and they set the model's thresholds,
so a cell fails a read or a write of a data value when that margin lies below its percentile.
The model's timing parameters come from its block simulations at the same corner.

Both go to the model as text files in the run folder: ``model_margins.txt`` for the die as
simulated, ``caseN_margins.txt`` for each case and ``model_timing.txt``.

The reference
-------------

``python/novarail/march.py`` holds the reference. It applies the model's cell rules: a read of
value v flips the cell when the read margin for v in the cell's state is below ``read_p2``, a
write of v leaves the old value when the write margin for v is below ``write_p2``, and each cell
powers up in the value whose hold margin is larger. It runs March C- over 16 words and records a
failing read by its row and its column, as the BIST does. The repair sets, for every recorded
column, the column half of the table's entry and, for every recorded row, the row half. A row
recorded with both kinds gets the ZERO row half alone, and it is counted in ``mixed_rows``. After
the second pass the row half of every row and the column half of every column that failed it
are cleared (``march.confirmed``), which gives the TUNE buses at ``done``.

For example, a cell that fails ZERO at (2, 5) and one that fails ONE at (9, 11) give, with the
reference's table (ZERO: VDDL and GNDR, ONE: VDDR and GNDL), TUNE_VDDL[5], TUNE_GNDR[2],
TUNE_VDDR[11] and TUNE_GNDL[9]. Cell (2, 11) then sits in state 10 and cell (9, 5) in state 5,
which is the pair of the design review (R3). If the second pass then fails only at (2, 11), row 2
and column 11 are cleared and the buses end with TUNE_VDDL[5] and TUNE_GNDL[9].

The testbench
-------------

``rtl/tb/bist_tb.sv`` clocks the BIST and the model at 5 ns from one clock, resets, raises
``request`` and waits for ``done`` for at most 1,000 cycles. It writes one line per cycle to the
file given by ``+log=PATH``, and the results when ``done`` rises. Every value in a cycle's line is
the one the macro samples at that cycle's rising edge. The TUNE buses as set for the retest are
those of the second pass's access lines.

The model puts DOUT out at its own clock to DOUT after the edge, from the timing parameters of
its block runs, and the BIST registers it at the next edge. At every falling edge the testbench
checks that the read of the rising edge before lands before the next rising edge, and stops with
``$fatal`` if it does not, because a late word would be logged and registered as the previous
read's data. It prints the slowest clock to DOUT of the run in ``caseN_vvp.log`` (for example
``bist_tb: slowest clock to DOUT 3503 ps in a 5000 ps cycle``). The unit tests run the model with a CLK to WLEN of
4.5 ns and expect the bench to stop, and with 2.4 ns and expect 3.2 to 3.6 ns.

==============  ==============================================================================
Line            Fields
==============  ==============================================================================
``access``      cycle, CS, WE, ADDR, DIN, the read data registered at the next edge (``-`` for a
                write), TUNE_VDDL, TUNE_VDDR, TUNE_GNDL, TUNE_GNDR at the access edge, and the
                same four buses at the next edge
``standby``     cycle and the four TUNE buses of a cycle with CS low
``records``     first pass: ZERO rows, ZERO columns, ONE rows, ONE columns
``retest``      second pass, the same vectors
``tune``        the four TUNE buses when ``done`` rises
``mixed_rows``  the BIST's count
``pass``        1 when the second pass found no failure
``cycles``      cycles from the request to ``done``
``end``         the last line
==============  ==============================================================================

By default the BIST takes the product table from ``rtl/repair_table.svh``. With
``-Pbist_tb.OWN_TABLE=1`` and the four ``*_HALF`` parameters the testbench hands the BIST a
table of its own, which is how the reference's table is run. A run that does not reach ``done``
writes ``timeout`` and stops with ``$fatal``.

Cases
-----

===================================  ================  =============================================
Case                                 Table             Die
===================================  ================  =============================================
die                                  product           as simulated
review with the reference table      reference         a cell failing ZERO alone at (2, 5), one failing
                                                       ONE alone at (9, 11), sound cells elsewhere
review with the product table        product           the same arrangement
mixed row                            product           the same two cells at (6, 3) and (6, 12)
no weak cell                         product           no weak cell at all
===================================  ================  =============================================

The rearranged dies take their cells from the simulated die. The weak cells are the first ones
(by die index) that fail only ZERO and only ONE untuned. Every other position gets a cell of the
die that fails neither value untuned (a cell that is not weak), and the die's own percentiles are
kept. A die without a cell of each kind stops the bench with an error. The die without a weak
cell is the one case in which ``pass`` must be 1.

Checks
------

Every run is checked in this order, and every check that fails adds one to ``failures`` and
prints a line naming the case and what differed:

1. The accesses are March C- twice (word, operation and write data), with at least one standby
   cycle between the passes. When the trace differs, the read data and records are not compared
   and that counts as a further failed check.
2. The TUNE buses never change between an access edge and the edge before or after it. They are
   all low in the first pass and keep one value in the second, the retest tuning.
3. The read data of the first pass equal what the reference cells give.
4. The first records equal the reference's.
5. The retest tuning equals the table's repair of the BIST's own first records.
6. The read data and records of the second pass equal the reference's, run from the cell values
   left by the first pass in the BIST's own retest tuning.
7. The TUNE buses at ``done`` equal that repair with the rows and columns of the BIST's own
   second records cleared.
8. ``pass`` is 1 exactly when the reference finds no failure in the second pass.
9. ``mixed_rows`` equals the count of rows with both kinds in the reference's first records, and
   1 in the mixed-row case.
10. In the review and mixed-row cases, the placed cells and the crossings are retested in the
    states that the table gives, (2, 11) in state 10 and (9, 5) in state 5 with the reference's
    table.
11. The die without a weak cell gives no failure in either pass, ``pass`` 1 and every TUNE bit
    low, in the retest and at the end.

Check 2 is the one that catches a BIST that loads TUNE one edge early, at the edge where the
macro samples the last read of the first pass. ``tests/test_bist_bench.py`` runs such a BIST (a
patched copy of the RTL) on the stub model and expects the four cases with weak cells to fail it.

A missing tool or file, a compile or simulation that fails, a run without ``done`` or a log
line that does not parse stops the bench with a non-zero exit and no figure.

Figures
-------

=============================  ===============================================================
Figure                         Meaning
=============================  ===============================================================
``failures``                   failed checks over the five cases (the row's figure)
``read_snm_p2_mv``             the die's 2nd percentile of untuned read SNM
``write_margin_p2_mv``         the die's 2nd percentile of untuned write margin
``weak_cells``                 cells below either percentile
``mixed_rows``                 the BIST's count on the die as simulated
``first_pass_failing_cells``   cells of the die that fail a read in the first pass, from the
                               reference
``second_pass_failing_cells``  the same in the second pass, from the reference, whose records
                               the BIST's second records must equal (check 6)
``passes_untuned``             1 when the BIST's first March C- on the die finds no failure
``passes_after_repair``        1 when the die as simulated passes the second March C-
=============================  ===============================================================

Measured
--------

In the clean-clone CI run of 7c85289 (``signoff run``, ss, the model with its timing from block
simulations at ss, 10 ns clock) the bench gave the figures below. A run of the 5 ns testbench
with the registered compare (``signoff sim signoff/novarail.toml bist --corner ss -j 2``, the
same two dies) gave exactly the same figures, and the model's slowest clock to DOUT over its ten
runs was 3.43 to 3.50 ns, inside the 5 ns cycle.

===========================  ==========  ==========
Figure                       Sample 1    Sample 2
===========================  ==========  ==========
failures                     0           0
read_snm_p2_mv               192.571     192.222
weak_cells                   12          12
mixed_rows                   2           1
first_pass_failing_cells     12          12
second_pass_failing_cells    113         144
passes_untuned               0           0
passes_after_repair          0           0
===========================  ==========  ==========

Neither die passes after repair with the product table. A ONE repair puts the row in state 4
(GNDL on GND_HI), where the mean ZERO read SNM of the die falls by about 54 mV and 79 to 86 % of
its cells read ZERO below the read percentile. A ZERO repair (state 8, GNDR) does the same to ONE
reads, with 84 % below. Every repaired row therefore fails its retest on the other data value.
This is the dropped-neighbour effect of the repair row (``repair_dropped``) seen on a whole
macro under the model's rules. The BIST then clears every row that failed its retest, so both
dies end with every TUNE bit low and their 12 untuned failures.

The same bench run on 20 dies outside CI at 50 and 100 mV (``make repair-yield``) prints
figures on every die with no failed check. Under its own percentile rule each die holds 12
failing cells untuned, and the retest finds 21 to 54 at 50 mV and 90 to 144 at 100 mV. The
repair yield in ``doc/results/repair_yield.csv`` is judged on the same dies against fixed
thresholds instead, as described in "Repair yield at fixed thresholds".
