Dropped cells, attempt 3: weak-cell priority
============================================

Row ``repair_dropped``: no cell that shares only the row or only the column of a repaired weak cell
may fall below the sample's 2nd percentile. This attempt tuned fewer rows: only those whose weak
cell then passes. The analysis of why no attempt can meet the row is in the record "Repair rows at
ss", section "Dropped cells", under "Why the row is out of reach".

**What was tried.** A BIST can retest a cell after tuning its row and keep the tuning only when
the cell then passes, so weak cells that the table cannot lift tune nothing. The rule was scored
with the chosen table (GNDR for ZERO, GNDL for ONE) on the margins files of the sample testbench
at ss, 1.08 V, vtune = 100 mV, on CI's four points and on the seed-11 dies, written by these runs:

.. code-block:: sh

   signoff sim signoff/novarail.toml sample --corner ss -j 2
   signoff sim signoff/novarail.toml sample --corner ss --at temp=0 --seed 11 -j 2 \
       --out build/signoff/repair_seed11

The scoring of the rule is not in the repository: ``benches/repair_tables.py`` scores tables
without it.

**Figures.** The rule leaves the lift as it is and drops 652, 680, 670 and 682 cells on CI's
points (568 and 604 on the seed-11 dies), against 724 to 797 without it. Repairing only the
read-weak cells drops 422 to 440 cells at 35.0 to 38.8 % lifted, and only the write-weak cells 400
to 429 cells at 46.2 to 48.8 %.

**Result.** Every weak cell that is tuned costs about nine neighbours, so the drops fall only with
the number of repairs, and a table with no drop would lift nothing. The priority rule is not in the
testbench, since the figure repairs every weak cell on its own.
