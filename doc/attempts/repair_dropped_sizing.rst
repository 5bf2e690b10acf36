Dropped cells, attempt 2: bitcell sizing
========================================

Row ``repair_dropped``: no cell that shares only the row or only the column of a repaired weak cell
may fall below the sample's 2nd percentile. This attempt resized the bitcell so that a GND half
would cost the other data value less. The analysis of why no attempt can meet the row is in the
record "Repair rows at ss", section "Dropped cells", under "Why the row is out of reach".

**What was tried.** Two sizings were run in a scratch copy of the project with the chosen table
(GNDR for ZERO, GNDL for ONE), on the seed-11 dies at ss, 1.08 V, 0 C and vtune = 100 mV, each
with the bitcell's device sizes edited in the copy first:

.. code-block:: sh

   signoff sim signoff/novarail.toml sample --corner ss --at temp=0 --seed 11 -j 2 \
       --out build/signoff/repair_seed11
   python3 benches/repair_tables.py build/signoff/repair_seed11/spec/sample/*/margins.json

The bitcell in the repository is unchanged.

**Figures.**

.. list-table::
   :header-rows: 1

   * - Bitcell (PD, PG, PU in um)
     - read SNM mean / sigma (mV)
     - write margin mean / sigma (mV)
     - GNDR cost to read ONE (mV)
     - lifted
     - dropped
   * - 0.30/0.13, 0.15/0.13, 0.15/0.13 (current)
     - 217.0 / 12.5 and 12.7
     - 430.2 / 14.1
     - -51.5
     - 83.8 %, 77.5 %
     - 650, 760
   * - PD 0.45/0.13
     - 237.2 / 11.3 and 11.1
     - 420.0 / 13.8
     - -56.1
     - 63.8 %, 55.0 %
     - 830, 913
   * - PG 0.15/0.18
     - 220.5 / 10.9 and 10.8
     - 416.1 / 18.1
     - -57.8
     - 75.0 %, 65.0 %
     - 822, 919

**Result.** Both sizings raise the read SNM, but they also narrow its spread and make the GND half
cost the other lobe more, so more neighbours drop and fewer weak cells are lifted. Neither meets
either row, and neither is taken.
