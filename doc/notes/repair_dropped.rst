Dropped neighbours of a repaired cell
=====================================

**Seen.** With any repair table the sample testbench drops hundreds of cells that share only the
row or only the column of a repaired weak cell. The reference's table dropped 1,251 to 1,297 at
ss on CI's four points, and the chosen table (GNDR for a ZERO failure, GNDL for a ONE failure)
drops 724 to 797.

**Cause.** At vtune = 100 mV a half-tuning moves the other data value of every cell on its rail
by 35 to 69 mV, three to five sigma of the sample, while 49 to 84 neighbours lie within the first
sigma above the 2nd percentile for each data value. The drops fall only with the number of
repairs, about nine for every tuned weak cell.

**Fix, none.** The table, two bitcell sizings and a weak-cell priority rule were tried, each with
its figures in a record of its own ("Dropped cells, attempt 1: the repair table", "attempt 2:
bitcell sizing" and "attempt 3: weak-cell priority"), and the analysis is in the record "Repair
rows at ss", section "Dropped cells". The row repair_dropped stays pending as out of reach, and the
locked limits name the three records as its ``out_of_reach`` entry.
