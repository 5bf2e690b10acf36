Dropped cells, attempt 1: the repair table
==========================================

Row ``repair_dropped``: no cell that shares only the row or only the column of a repaired weak cell
may fall below the sample's 2nd percentile. This attempt looked for a repair table that drops fewer
cells. The analysis of why no attempt can meet the row is in the record "Repair rows at ss", section
"Dropped cells", under "Why the row is out of reach".

**What was tried.** All 256 tables (a ZERO and a ONE failure each mapped to none, VDDL, VDDR or
both column halves and none, GNDL, GNDR or both row halves) were scored on the margins files of
the sample testbench at ss, 1.08 V, vtune = 100 mV, by ``benches/repair_tables.py``, on the two
seed-11 dies at 0 C and on CI's four points:

.. code-block:: sh

   signoff sim signoff/novarail.toml sample --corner ss --at temp=0 --seed 11 -j 2 \
       --out build/signoff/repair_seed11
   python3 benches/repair_tables.py build/signoff/repair_seed11/spec/sample/*/margins.json
   signoff sim signoff/novarail.toml sample --corner ss -j 2

**Figures.** Among the tables that lift 60 % on all six dies, "both GND halves for ZERO, GNDL for
ONE" drops the fewest: 373 and 430 cells on the seed-11 dies, 494 to 519 on CI's points, at 62.5 to
71.2 % lifted. The fewest drops of any table are 46 to 92 cells, from "nothing for ZERO, both GND
halves for ONE", which lifts 17.5 to 32.5 %. The chosen table (GNDR for ZERO, GNDL for ONE) drops
650 to 797. The scores of every table named here, die by die, are in the record "Repair rows at ss",
section "Repair table".

**Result.** No table drops no cell, so the row stays unmet.
