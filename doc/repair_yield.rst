Repair yield at fixed thresholds
================================

The repair-yield run asks how many macros pass March C- before and after the BIST's repair.
Each die is the bist testbench's own 256 cells, simulated under mismatch at ss, 1.08 V and 0 C
in all 16 tuning states, and the model decides every access from that die's margins. The
bist testbench's row judges a die against its own 2nd percentiles, which makes 12 cells of
every die fail by construction. The yield run instead judges every die against one fixed
threshold per margin, so a die with a weak tail fails and a sound die passes.

Thresholds
----------

A die passes untuned when its smallest untuned read SNM and its smallest untuned write margin
(each the smaller over both data values) lie at or above their thresholds. The thresholds are
taken from the dies of the run itself:

1. For each die we take its smallest untuned read SNM and its smallest untuned write margin.
2. Both thresholds are placed at the same percentile of those per-die minima (numpy's linear
   interpolation).
3. The percentile is the lowest on a 1 % grid at which at least half the dies fall below one
   threshold or the other.

The rule uses only state 0, which does not depend on vtune, so the dies of the 50 and 100 mV
runs are the same dies and the script checks that their untuned minima agree within 0.1 mV.
The thresholds go to the model through the ``read_p2`` and ``write_p2`` lines of each die's
margin file, so the model, the BIST and the bist testbench's reference run unchanged. Only the
threshold is different from the bist testbench's run.

For the recorded run (20 dies) the rule lands on percentile 22:

.. list-table::
   :header-rows: 1

   * - Margin
     - Threshold
     - Dies below it
     - Per-die minima
   * - read SNM
     - 170.716 mV
     - 5 (samples 2, 5, 14, 18, 20)
     - 158.7 to 187.0 mV
   * - write margin
     - 366.484 mV
     - 5 (samples 1, 4, 6, 8, 13)
     - 326.9 to 394.4 mV

Running it
----------

``make repair-yield`` runs the bist testbench on 20 dies at 50 and 100 mV, then
``benches/repair_yield.py`` sets the thresholds, runs the BIST on the model in Icarus for every
die and vtune with those thresholds, checks each run against the reference model step by step,
and writes ``doc/results/repair_yield.csv`` with its command in the first line and the
thresholds in the second. A run that printed no figure stays in the table without figures and
makes the script fail, as does any failed check. ``doc/plots.py draw`` then draws the plot.
