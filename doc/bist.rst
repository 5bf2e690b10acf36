BIST
====

``novarail_bist`` (``rtl/novarail_bist.sv``) tests the macro with March C-, repairs the weak cells
it finds by setting TUNE bits, and tests again under that tuning. It then keeps only the repairs
that the second test confirmed. It shares the macro's clock,
drives CS, WE, ADDR, DIN and the four TUNE buses, and reads DOUT. The failures are kept as row
and column vectors rather than a 256-bit map, which keeps the block to about 1,400 cells after
place and route.

Operation
---------

Every output is a register that changes at the rising edge of ``clk``, and the macro samples it
at the next rising edge. There is one access per cycle. The read data of an access that the
macro samples at edge k arrives on DOUT late in the cycle that follows, so the BIST takes it into
a bank of 16 flip-flops (``read_data``) at edge k+1 with no logic in front of them, and compares
the registered word during the next cycle. The expected data bit, the read flag and the row of
the access travel beside the data in two register stages, so the compare always sees the row
that was read:

=======  ==========================================  ===============================================
Edge     Macro                                       BIST
=======  ==========================================  ===============================================
k        samples CS, WE, ADDR of a read              ``check_valid``, ``check_data``, ``check_row``
                                                     take the access
k+1      DOUT has settled                            ``read_data`` takes ``mem_dout``, the
                                                     ``compare_*`` registers take the check stage
k+2                                                  the records take the result of the compare
=======  ==========================================  ===============================================

The register is there for timing. At the 5 ns cycle, clock to DOUT is budgeted at 3.5 ns at ss
and 70 C, which leaves 1.5 ns to the next edge. An earlier version compared ``mem_dout`` in the
cycle it arrived, through about 1.9 ns of logic into the records. At 5 ns that path is short of
time, so the records would take the previous read's data and a failing bit of word k would be
recorded against the word read after it, which tunes the wrong row. Icarus has no setup check,
so only the flow can see this (note "BIST read compare out of time at a 5 ns cycle").

A run starts when ``request`` is high at a rising edge while ``busy`` is low. At that edge the
BIST clears its records, ``mixed_rows``, ``done`` and ``pass`` and sets every TUNE bit low, so
the macro sees one standby cycle with the new TUNE bits before the first access. A run then
goes through these steps:

1. First March C-, untuned, 160 accesses. Every read that returns a wrong bit is recorded.
2. Three standby cycles, in which the macro takes the last read, the BIST registers its data,
   and the compare reaches the records.
3. One cycle in which the TUNE registers are loaded from the first records by the repair table.
   CS stays low, so the TUNE bits change only in standby, and the macro sees one more standby
   cycle under the new tuning.
4. Second March C-, 160 accesses under that tuning, recorded in the ``retest_*`` vectors.
5. Three standby cycles, then ``done`` rises and ``busy`` falls. At the same edge the TUNE
   registers drop the repairs that failed the retest (see Confirmed repairs below), still with CS
   low.

``done`` rises 328 cycles after the request edge (1.64 us at the 5 ns bench clock) and stays
high until the next request. ``pass`` is high when the second March C- found no failure. The
TUNE registers keep the confirmed repairs after ``done`` for mission mode, until the next request
or reset. ``rst_n`` clears every register asynchronously, and the reset test below checks that no
output is left unknown. The reset clears TUNE and ``mem_cs`` at once, so it is meant for
power-up or a macro in standby, never the middle of an access.

Ports
-----

=========================  =========  ===============================================================
Port                       Direction  Description
=========================  =========  ===============================================================
clk                        input      clock of the BIST and the macro (CLK)
rst_n                      input      asynchronous reset, active low
request                    input      starts a run when high at an edge while busy is low
busy                       output     high from the request edge until done rises
done                       output     high from the end of a run until the next request
pass                       output     valid while done: the second March C- found no failure
mem_cs, mem_we             output     macro CS and WE
mem_addr[3:0]              output     macro ADDR, the word (row)
mem_din[15:0]              output     macro DIN, all-0 or all-1, and the expected value during a read
mem_dout[15:0]             input      macro DOUT
tune_vddl[15:0]            output     macro TUNE_VDDL, one bit a column
tune_vddr[15:0]            output     macro TUNE_VDDR, one bit a column
tune_gndl[15:0]            output     macro TUNE_GNDL, one bit a row
tune_gndr[15:0]            output     macro TUNE_GNDR, one bit a row
zero_rows[15:0]            output     first March C-: rows with a ZERO failure
zero_columns[15:0]         output     first March C-: columns with a ZERO failure
one_rows[15:0]             output     first March C-: rows with a ONE failure
one_columns[15:0]          output     first March C-: columns with a ONE failure
retest_zero_rows[15:0]     output     second March C-, as zero_rows
retest_zero_columns[15:0]  output     second March C-, as zero_columns
retest_one_rows[15:0]      output     second March C-, as one_rows
retest_one_columns[15:0]   output     second March C-, as one_columns
mixed_rows[4:0]            output     number of rows of the first records with both kinds
=========================  =========  ===============================================================

A ZERO failure is a read that expected 0 and returned 1, and a ONE failure a read that expected
1 and returned 0. Each sets the bit of its row (the address) and of its column (the data bit)
in the vectors of its kind.

March C-
--------

Each element does its operations on one word before it moves to the next word, and every word
is all-0 or all-1.

=======  =========  ============  ==========
Element  Order      Operations    Accesses
=======  =========  ============  ==========
M0       0 to 15    w0            16
M1       0 to 15    r0, w1        32
M2       0 to 15    r1, w0        32
M3       15 to 0    r0, w1        32
M4       15 to 0    r1, w0        32
M5       0 to 15    r0            16
=======  =========  ============  ==========

Repair table
------------

A ZERO failure at row r and column c applies the ZERO entry's column half to column c and its
row half to row r, and a ONE failure does the same with the ONE entry. The entries are module
parameters of two bits each (bit 0 the L rail, bit 1 the R rail):

================  ==========================  =======  =========
Parameter         Rails                       Product  Reference
================  ==========================  =======  =========
ZERO_COLUMN_HALF  TUNE_VDDL[c], TUNE_VDDR[c]  none     VDDL
ZERO_ROW_HALF     TUNE_GNDL[r], TUNE_GNDR[r]  GNDR     GNDR
ONE_COLUMN_HALF   TUNE_VDDL[c], TUNE_VDDR[c]  none     VDDR
ONE_ROW_HALF      TUNE_GNDL[r], TUNE_GNDR[r]  GNDL     GNDL
================  ==========================  =======  =========

The defaults come from ``rtl/repair_table.svh``, which ``rtl/generate.py`` writes from
``benches/repair_table.json`` (``make generate``, checked by ``make check-generated``), so the
sample bench, the model and the BIST share one table. A testbench can override the parameters,
for example with the reference's table. The BIST includes the header by name, so compile it
with ``-I rtl`` (Icarus, Verilator and Yosys alike).

Because the records are vectors, a column half is set on every column that holds a failure of
its kind, and a row half on every row that holds one. With the reference's table, a ZERO failure
at (2, 5) and a ONE failure at (9, 11) set TUNE_VDDL[5], TUNE_GNDR[2], TUNE_VDDR[11] and
TUNE_GNDL[9], so the bystander cells (2, 11) and (9, 5) end in tuning states 10 and 5.

Rows with both kinds
--------------------

A row that holds both a ZERO and a ONE failure in the first records would get both row halves,
and with the product table GNDL and GNDR together cancel both repairs. Such a row therefore gets
the row half of the ZERO entry only, and the ONE entry's row half is not applied to it. Column
halves are applied as usual. ``mixed_rows`` counts these rows. For example, a ZERO failure at (4, 1)
and a ONE failure at (4, 7) set TUNE_GNDR[4] only, ``mixed_rows`` is 1, and with the product
table the ONE cell at (4, 7) is expected to fail again in the second March C-, so row 4 ends
untuned.

Confirmed repairs
-----------------

A repair can fail more cells than it fixes. Under the model's rules the half that lifts a weak
cell's failing value often lowers the other value of its neighbours below the die's 2nd
percentile, and the earlier BIST, which kept the whole repair, left 113 and 144 failing cells in
the second March C- on the two CI dies against 12 untuned. When ``done`` rises the BIST therefore
clears the row half (TUNE_GNDL[r], TUNE_GNDR[r]) of every row r in ``retest_zero_rows`` or
``retest_one_rows``, and the column half (TUNE_VDDL[c], TUNE_VDDR[c]) of every column c in
``retest_zero_columns`` or ``retest_one_columns``. The retest itself is not repeated, and ``pass``
still reports the second March C- as it ran.

With the product table there are no column halves, so a cell's tuning depends only on its own
row's TUNE bits. A row that is kept passed the whole retest in exactly the tuning it keeps, and a
cleared row is back to its untuned behaviour of the first March C-. Under the model's rules the
final tuning never fails a cell in March C- that passes it untuned. In the directed test the
mixed row above is cleared, and the product case keeps both of its rows.

A table with column halves gives a weaker result. A cell whose row and column both passed the
retest keeps the state it passed in, and a cell in a failing row and a failing column goes back
to untuned. A cell in a failing row and a passing column (or the other way round) keeps one half
only, in a state that neither pass tested, so it can fail in mission use with nothing recorded
against it. For example, with the reference's table a retest failure at (2, 11) alone clears
TUNE_GNDR[2] and TUNE_VDDR[11], and cells (2, 5) and (9, 11) end in states 1 and 4 instead of
the tested 9 and 6.

Checks
------

======================================  ==========================================================
Check                                   What it runs
======================================  ==========================================================
``make lint``                           ``verilator --lint-only -Wall``, clean without waivers
``tests/test_bist_directed.py``         Icarus, six BISTs on a behavioural memory with weak
                                        cells: no failure, the product and the reference table on
                                        a ZERO cell at (2, 5) and a ONE cell at (9, 11), a mixed
                                        row, a retest failure that clears a row and a column
                                        under the reference's table, and a cell of word 15 that
                                        flips before the last element, which only the last read
                                        of each run sees. It checks the access order of both runs,
                                        the standby cycles around every TUNE change, the records,
                                        the TUNE bits of the retest and at the end,
                                        ``mixed_rows`` and ``pass``. Three more BISTs run at the
                                        5 ns clock with DOUT 4.4 ns after the edge, on a memory
                                        that reads one bit wrong in word 0, 7 or 15, and the
                                        records must name that word and column alone. Yosys
                                        synthesises the BIST, and every ``mem_dout`` bit must
                                        drive the D input of one flip-flop and nothing else.
``make reset`` (bench ``reset``)        Icarus, every input driven and reset applied, then every
                                        output bit checked for X or Z just after release and one
                                        clock later (``unknowns``)
``make flow`` (bench ``flow``)          the flow, STA and DRC below
======================================  ==========================================================

The self-checking bench on the macro model is built separately and is not part of these checks.

Flow
----

``benches/flow.py`` runs the stock OpenROAD flow of ``$FLOW_HOME`` on ihp-sg13g2 with
``flow/config.mk`` and ``flow/constraint.sdc``, in ``build/flow``, from synthesis every time.
The flow repairs at the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty corners with a
fixed OR_SEED. The clock is the macro's 5 ns cycle, and the ports are constrained as follows:

=======================================  ===========  ============================================
Ports                                    Delay        Reason
=======================================  ===========  ============================================
``mem_dout``                             3.5 ns in    clock to DOUT budget at ss, 1.08 V and 70 C
``rst_n``, ``request``                   1.0 ns in    flops of the system on the same clock
``mem_cs``, ``mem_we``, ``mem_addr``,    1.0 ns out   setup of the macro's input flops and the
``mem_din``                                           route to them
TUNE buses                               1.0 ns out   timed as macro inputs
status and record outputs                1.0 ns out   flops of the system at the next edge
=======================================  ===========  ============================================

The 3.5 ns on ``mem_dout`` is the budget, not a measurement. The first control measured 3.55 to
3.74 ns at ss and 0 C and 4.14 to 4.38 ns at ss and 70 C in its clocking runs, and it could
not run a 5 ns cycle at 70 C at all. Once the clocking bench has measured the self-timed
control at ss and 70 C, its figure replaces the budget in the constraints. The capture
flip-flops have 1.69 ns of setup slack at the slow corner, so a measured figure somewhat above
the budget still closes. The setup time of the macro's input flops is not characterised, and 1 ns is an
allowance for it. TUNE changes only in standby, a cycle ahead of the access that uses it, but
it is timed like the other macro inputs rather than given a multicycle exception. The macro's
input-flop hold time against the BIST's outputs is not characterised either, so hold at the
macro's inputs is not checked.

The clock tree keeps to the Liberty fanout limit of 8 (CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE
100), and hold is repaired with a margin of 0.1 ns, which covers the 5 % derate. The routing tracks are placed on
the cells' own grid. With the platform's tracks a first run took 10 minutes, 9 of them in
routing, and on the cells' grid the flow takes under 3. Fill cells exclude the decap cells,
which break rule M1.b.

After the flow the bench runs OpenSTA on ``6_final.odb`` with ``6_final.spef``, one corner at a
time, with a 5 % derate on cell and net delays (early 0.95, late 1.05), and takes the worse of
setup and hold slack at each corner. The violations figure adds the detailed router's last count
(which must match its report), the nets of ``check_antennas`` on the final database, and the
markers of the kit's KLayout DRC on ``6_final.gds``, run on one thread. The kit's global density
rules (AFil.g, GFil.g, M1.j to M5.j) are left out of that count and printed apart, because they are
judged on the whole die and the kit's filler fills only inside a seal ring. The flow's own
``make lvs`` is never called.

Results of one run (``signoff sim signoff/novarail.toml flow --corner tt``):

==============================================  ======================================
Result                                          Value
==============================================  ======================================
Cells after synthesis (Yosys, ABC)              1,124, 219 of them flip-flops
Cells after the flow, without fill              1,400 (299 of them repair buffers, 66 in
                                                the clock tree)
Cell area, core utilisation                     22,139 um\ :sup:`2`, 43 %
Die                                             264.3 x 264.3 um
Worst slack, slow corner (setup, hold)          1.327 ns, 0.275 ns
Worst slack, fast corner (setup, hold)          1.595 ns, 0.116 ns
``mem_dout`` to ``read_data``, slow corner      1.688 ns setup slack
Detailed router violations                      0
Antenna violations                              0
Kit DRC markers, density rules left out         0
Global density rules below their minimum        AFil.g, GFil.g, M1.j to M5.j
Whole bench with DRC and STA                    5 min 12 s, about 6 CPU minutes
==============================================  ======================================

At both corners the worst slack is a hold slack from ``check_valid`` to ``compare_valid``, two
directly connected registers. The worst setup path at the slow corner runs from the first
records through the count of mixed rows into ``mixed_rows``, with 1.33 ns in hand. The path from
``mem_dout`` is the port buffer that the flow inserts and the D input of ``read_data``.
