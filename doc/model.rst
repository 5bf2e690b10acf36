Real-number model
=================

The behavioural model ``rtl/novarail.sv`` (module ``novarail``) stands in for the macro in the
BIST bench and in the model bench. It keeps the 16 x 16 array as bits, reads and writes whole
rows on the rising CLK edge, and gives every read the time that the transistors take, built
from a few block simulations at the corner of the run. It runs in Icarus Verilog 13
(``iverilog -g2012``) and is not synthesised.

Read timing
-----------

The self-timed control opens the wordline for a fixed width and fires SAE a fixed tap after
WLEN, once the wordline has closed, whatever the bitlines are doing, so the model follows the
circuit as built. The wordline reaches the far cell ``wordline_delay`` after WLEN and stays above
VDD/2 for ``wordline_width``, and SAE rises ``wordline_enable_to_sense_enable`` after WLEN. The
cell of column c in tuning state s reads for

.. code-block:: text

   t_on  = wordline_width

and the bitline that it discharges has split

.. code-block:: text

   split = I(s, v) * t_on / C(v)

at SAE, where I(s, v) is the read current of data value v in state s (``cell_current_zero_stateN``
or ``cell_current_one_stateN``) and C(v) is the capacitance of BL for a 0 and of BLB for a 1.
The latch then decides in

.. code-block:: text

   t_sense = sense_delay_reference - sense_time_constant * ln(split / sense_reference_split)

and read access, from the wordline at VDD/2 to the buffered sense output at VDD/2, is
``wordline_enable_to_sense_enable - wordline_delay + t_sense``. DOUT takes the word ``clock_to_wordline_enable + wordline_delay`` plus the
slowest column's access after the clock edge, and holds until the next read. A split under
``sense_needed_split`` reads the wrong value, and the model prints the cell and counts it in
``wrong_reads``.

For example, at ss in state 15 the model bench's block runs give 13.4 uA and 14.1 fF, and its
model access is 0.839 ns against 0.875 ns on the transistors (4.1 %; ``signoff sim
signoff/novarail.toml model``, every corner, on the self-timed control before the clean-clone
run). Over the five corners in states 0 and 15 the error is 3.3 to 7.2 % in that run.

The split from the DC read current is larger than the one the transistors reach (0.40 V against
0.30 V at ss in state 15), because the current falls as the bitline drops and the wordline is
still rising at VDD/2. The error stays small because the sense delay moves with the log of the
split. The needed split is where the fitted sense law reaches the SAE width. Without mismatch
it is far below a millivolt, so in practice the model reads wrongly only when the wordline is
not on before SAE. The offset that sets the real needed split is judged by the sense amplifier
offset row.

Cells
-----

With ``+margins=PATH`` every access looks up the cell's margins in the tuning state of its row
and column (``state = TUNE_VDDL[c] | TUNE_VDDR[c] << 1 | TUNE_GNDL[r] << 2 | TUNE_GNDR[r] << 3``).
A read flips a cell whose read margin for the stored value is under ``read_p2``, and a write
leaves a cell alone whose write margin for the new value is under ``write_p2``. At power-up a
cell holds 1 where its hold_one margin is the larger. With ``+margins=none`` the model says that
margins are off, every cell starts at 0, and reads and writes are exact.

The model stops (``$fatal``, vvp exits with status 1) on a missing plusarg, a file it cannot
open, a line it cannot parse, a parameter that is missing or given twice, a tuning state
missing from the timing file, and a cell or state missing from the margin file.

Parameters
----------

The timing file holds one ``name value`` line a parameter in SI units. ``python/novarail/modeltiming.py``
writes it from four runs at the bench's corner (``simulate_parameters``, then ``write_timing``),
none of which depends on the tuning state of the point.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Block run
   * - ``cell_current_zero_stateN``, ``cell_current_one_stateN`` (N = 0 to 15)
     - A
     - row run: sixteen schematic cells reading 0 and sixteen reading 1 through their own
       footers, bitlines held at VDD, DC in each state
   * - ``bitline_capacitance``, ``complement_bitline_capacitance``
     - F
     - core runs: the extracted core with column 15's precharge, write driver and sense
       amplifier, row 15 reading, AC probe of BL15 (reading 0) and BLB15 (reading 1)
   * - ``clock_to_wordline_enable``
     - s
     - path run: control and decoder on one clock edge, CLK to WLEN
   * - ``wordline_delay``
     - s
     - path run: WLEN to WL15, loaded by the wordline capacitance of the core run
   * - ``wordline_enable_to_sense_enable``, ``sense_enable_width``
     - s
     - path run: WLEN to SAE, and SAE high time
   * - ``sense_delay_reference``, ``sense_time_constant``
     - s
     - path run: sixteen sense amplifiers and output latches on static splits of 60 to 900 mV,
       fired by the real SAE, least-squares fit of the delay against the log of the split
   * - ``sense_reference_split``
     - V
     - a definition, 0.1 V
   * - ``sense_needed_split``
     - V
     - the fitted sense law at the SAE width

The row run uses schematic cells and footers because the core is extracted with capacitance
only, which changes no DC current, and because an operating point of the extracted core costs
about 12 s of CPU. The core runs give every cell, rail, header and footer node of the core its
level in the access with ``.nodeset`` and must converge with no gmin stepping. The path run
accepts a completed dynamic gmin stepping, as the transistor decks do. Where a footer switches
over part way up its ramp, the row run can need one too, and it then checks that every cell
kept its data. The core run for a read of 1 probes BLB15 and WL15 together, which leaves out their
small mutual capacitance.

Model bench
-----------

``benches/model.py`` runs the block simulations, writes the timing file, runs
``rtl/tb/model_access_tb.sv`` in Icarus with ``+margins=none`` (standby, write 0x0000 to row
15, read, write 0xFFFF, write row 14, read row 15, standby, in the tuning state of the point),
and then runs the access bench's deck from ``benches/generate.py`` on the same netlist. It
prints ``read_access_error_pct`` beside both access times, the cell current, the bitline
capacitance, both splits, the sense delay and the wordline on-time. A wrong transistor read,
a failed measure or a failed model run prints no figure, and the bench exits with status 1.

Measured errors
---------------

The model testbench of the clean-clone CI run of 7c85289 (``signoff run`` on
``signoff/novarail.toml``, extracted core, ``doc/results/model_access.csv``) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - State
     - Model (ns)
     - Transistors (ns)
     - Error (%)
   * - ss
     - 0
     - 0.665
     - 0.686
     - 3.0
   * - ss
     - 15
     - 0.692
     - 0.684
     - 1.2
   * - tt
     - 0
     - 0.467
     - 0.510
     - 8.3
   * - tt
     - 15
     - 0.474
     - 0.511
     - 7.2
   * - ff
     - 0
     - 0.379
     - 0.425
     - 10.9
   * - ff
     - 15
     - 0.381
     - 0.419
     - 9.1
   * - sf
     - 0
     - 0.538
     - 0.562
     - 4.2
   * - sf
     - 15
     - 0.551
     - 0.558
     - 1.3
   * - fs
     - 0
     - 0.604
     - 0.631
     - 4.3
   * - fs
     - 15
     - 0.614
     - 0.633
     - 3.0

The model is fast at every corner but ss in state 15. With the sense run's splits at 60 to 480 mV
the error reached 14.3 % at ff, where the model's split at SAE is about 0.85 V; running the sense
amplifiers up to 0.9 V brought it to 11.3 % (ff, state 0, run alone) and 10.9 % in the CI run.

A point took about 250 to 270 s of CPU. The transistor read takes about 210 to 240 s of it, and
the block runs 25 to 45 s, most of which go to the operating points of the two core runs.
