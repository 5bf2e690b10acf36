Repair rows at ss
=================

The specification asks that tuning lifts at least 60 % of the weak cells above the sample's 2nd
percentile in their failing margin, and that it drops no cell that shares only the row or only the
column of a repaired cell. The sample testbench (``benches/sample.py``) measures both at ss,
1.08 V, 0 and 70 C, on two dies of 2,000 cells, with vtune = 100 mV. It repairs every weak cell by
the repair table in ``benches/repair_table.json``, which the model and the BIST are to read as
well.

Every figure below comes from the margins file (``margins.json``) that the testbench writes into
each run folder. ``benches/repair_tables.py`` reads those files and scores every table with the
same code as the testbench, so a table can be judged without simulating again:

.. code-block:: sh

   signoff sim signoff/novarail.toml sample --corner ss --at temp=0 --seed 11 -j 2 \
       --out build/signoff/repair_seed11
   python3 benches/repair_tables.py build/signoff/repair_seed11/spec/sample/*/margins.json

``--seed 11`` draws the dies 110001 and 110002 in place of CI's dies 1 and 2.

Repair table
------------

A table maps a ZERO and a ONE failure each to a column half (none, VDDL, VDDR or both) and a row
half (none, GNDL, GNDR or both), which gives 256 tables, 255 of which tune something. The mean
shift of each half on the seed-11 dies at 0 C:

.. list-table::
   :header-rows: 1

   * - Half
     - read ZERO (mV)
     - read ONE (mV)
     - write ZERO (mV)
     - write ONE (mV)
   * - VDDL
     - -1.2
     - -68.7
     - +33.7
     - -17.3
   * - VDDR
     - -68.6
     - -1.2
     - -17.2
     - +33.6
   * - GNDL
     - -51.4
     - +34.9
     - 0.0
     - +51.9
   * - GNDR
     - +35.0
     - -51.5
     - +51.9
     - 0.0

The VDD halves are of little use for a read failure. Lowering the supply of the inverter that
holds the high node costs the other lobe 69 mV and leaves the failing one where it was, and a
read-weak cell's other lobe is only some 40 mV above the percentile. The GND halves give the
failing read lobe +35 mV and the failing write value +52 mV, and cost the other read lobe about
as much. The read SNM of a cell is its smaller lobe, and the larger lobe averages 240 mV at 0 C
against a percentile near 189 mV, so a read-weak cell usually keeps its other lobe above the
percentile after losing 52 mV.

Every table was scored on the seed-11 dies and then on CI's four points (run with
``signoff sim signoff/novarail.toml sample --corner ss -j 2``). Lifted in percent and dropped
cells:

.. list-table::
   :header-rows: 1

   * - Table (ZERO; ONE)
     - seed 11 die 1, 0 C
     - seed 11 die 2, 0 C
     - die 1, 0 C
     - die 2, 0 C
     - die 1, 70 C
     - die 2, 70 C
   * - GNDR; GNDL (chosen)
     - 83.8 / 650
     - 77.5 / 760
     - 86.2 / 724
     - 82.5 / 780
     - 87.5 / 743
     - 83.8 / 797
   * - VDDL + GNDR; VDDR + GNDL (reference)
     - 23.8 / 1215
     - 33.8 / 1284
     - 23.8 / 1251
     - 30.0 / 1297
     - 23.8 / 1264
     - 28.8 / 1284
   * - VDDL + both GND; GNDL (best with a column half)
     - 63.8 / 760
     - 62.5 / 876
     - 70.0 / 825
     - 67.5 / 853
     - 71.2 / 824
     - 67.5 / 823
   * - both VDD + GNDL; GNDL
     - 63.8 / 729
     - 62.5 / 822
     - 67.5 / 778
     - 67.5 / 807
     - 67.5 / 803
     - 62.5 / 811
   * - GNDR; both VDD
     - 70.0 / 761
     - 65.0 / 815
     - 66.2 / 755
     - 65.0 / 858
     - 65.0 / 758
     - 63.8 / 807
   * - VDDL; GNDL
     - 50.0 / 717
     - 51.2 / 810
     - 58.8 / 769
     - 63.8 / 794
     - 60.0 / 786
     - 61.2 / 790
   * - GNDR; both GND
     - 70.0 / 419
     - 65.0 / 534
     - 66.2 / 429
     - 65.0 / 476
     - 66.2 / 400
     - 66.2 / 448
   * - both GND; GNDL
     - 63.8 / 373
     - 62.5 / 430
     - 70.0 / 494
     - 66.2 / 519
     - 71.2 / 494
     - 67.5 / 509
   * - both GND; both GND
     - 50.0 / 107
     - 50.0 / 152
     - 50.0 / 160
     - 48.8 / 161
     - 50.0 / 104
     - 50.0 / 101
   * - none; both GND (fewest drops)
     - 17.5 / 46
     - 20.0 / 79
     - 27.5 / 92
     - 31.2 / 88
     - 28.8 / 59
     - 32.5 / 57

The chosen table sets TUNE_GNDR[r] for a ZERO failure and TUNE_GNDL[r] for a ONE failure, and
no column bit. It is the only table that lifts well over 60 % on all six dies (77.5 % at its
worst, 82.5 % on CI's points). The best table that keeps a column half lifts 62.5 % at its worst,
which is two cells above the limit on a figure that moves by 1.25 points a cell and by about six
between dies, so it is not taken.

This is a deviation from the specification, whose BIST sets header and footer bits. The reason
is measured: at vtune = 100 mV a VDD half moves a failing read lobe by about -1 mV while it costs
the other lobe 69 mV, so every table with a column half lifts at most 71 % and at least 62.5 %
on some die. The headers stay in the macro, and the BIST drives the TUNE_VDD bits low.

Note that the chosen table tunes both row halves in a row that holds both a ZERO-weak and a
ONE-weak cell, which cancels both repairs. The BIST needs a priority rule for such rows. The
sample testbench repairs each weak cell on its own, as the figure defines, and prints the
combined repair beside it (59 to 65 of 80 weak cells lifted on the six dies).

Dropped cells
-------------

No table drops no cell. Three attempts were recorded, each scored on margins files of the sample
testbench, and each in a record of its own: "Dropped cells, attempt 1: the repair table", "Dropped
cells, attempt 2: bitcell sizing" and "Dropped cells, attempt 3: weak-cell priority". The locked
limits name these three records as the row's out-of-reach record.

**Why the row is out of reach.** Each 256-cell macro holds about ten weak cells, and 1,339 to
1,430 of the 2,000 cells share only a row or only a column with one of them. Just above the 2nd
percentile these neighbours lie 49 to 84 to a sigma (12.5 mV in read, 14 mV in write) for each
data value, as ``benches/repair_tables.py`` prints for every die. The first neighbour therefore
drops at a shift of about 0.2 mV, while every half that moves a failing margin moves the other
value by 35 to 69 mV, three to five sigma. The chosen table touches only the row neighbours of
the weak cells (912 to 1,024 cells on CI's points), and about four in five of them drop (724 to
797 cells, and 650 to 760 on the seed-11 dies). The row stays open as out of reach, printed
unmet with its figure.

First cut
---------

Bitcell PD 0.30/0.13, PG 0.15/0.13, PU 0.15/0.13 um; footers of 24 um on both switches; the
reference's table. ``signoff sim signoff/novarail.toml sample --corner ss``:

.. list-table::
   :header-rows: 1

   * - Point
     - read SNM mean / sigma (mV)
     - read SNM p2 (mV)
     - write margin mean / sigma (mV)
     - lifted
     - dropped
   * - 0 C, die 1
     - 217.1 / 12.5
     - 190.5
     - 429.7 / 14.2
     - 23.8 %
     - 1280
   * - 0 C, die 2
     - 217.4 / 12.9
     - 188.9
     - 429.8 / 14.6
     - 30.0 %
     - 1299
   * - 70 C, die 1
     - 205.3 / 12.4
     - 178.3
     - 428.5 / 13.4
     - 23.8 %
     - 1272
   * - 70 C, die 2
     - 205.7 / 12.7
     - 177.3
     - 428.6 / 13.7
     - 28.8 %
     - 1301

Tuning voltage
--------------

``make vtune-curve`` runs the sample at ss and 0 C on CI's two dies at vtune = 25, 50 and 100 mV
and writes lifted and dropped of the table in use and of the reference's table against vtune to
``doc/results/vtune_curve.csv``. The committed file was written from two runs (25 and 50 mV at
0 C, and CI's four points for 100 mV) rather than from the target itself. Lifted and dropped on
dies 1 and 2 at 0 C:

.. list-table::
   :header-rows: 1

   * - vtune (mV)
     - chosen table
     - reference's table
   * - 25
     - 70.0 / 44, 76.2 / 50
     - 77.5 / 140, 76.2 / 138
   * - 50
     - 96.2 / 205, 91.2 / 230
     - 66.2 / 545, 65.0 / 556
   * - 100
     - 86.2 / 724, 82.5 / 780
     - 23.8 / 1251, 30.0 / 1297

The drops grow with the tuning voltage for every table, and even at 25 mV no table drops none.
