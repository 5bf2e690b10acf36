Design review
=============

The plan was reviewed before any design work by readers who had no part in it, each hunting one
kind of failure in the specification, the locked limits and the plan. Nothing was simulated in
the review. A second reading of the plan added the case S1, the review of the first cut added
F1 to F9, and a reading of the self-timed control, the BIST and its testbench added G1 to G8
(the control block was simulated alone for G1, and mutated copies of the BIST were run on the
stub memory for G4 to G6). A reading of the model-and-BIST step and of the plan for a
self-timed access added H1 to H9. Every case is kept here with the test or run that now covers
it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Split supplies in standby. With uniform tuning 2 and data 0 at ff, 70 C and 1.32 V every
       off PU_L sees 100 mV of gate drive and 256 cells leak 1.1 to 1.3 uA; tuning 6 gives
       about 1.9 uA against the 500 nA limit. Sizing cannot help.
     - serious
     - In standby (registered CS low) every VDD rail sits on VDD_LO and every GND rail on
       GND_HI whatever the TUNE bits. ACTIVE follows the registered CS and applies TUNE from the
       access edge. The header gates are NAND(ACTIVE, not TUNE), and the footer gates
       NAND(ROWACT, not TUNE), where ROWACT is ACTIVE for the addressed row only.
     - leakage row at all 16 states and both data values; ``rail_error_mv`` of the access
       testbench (rails at the rising WLEN of the first access after standby); the function
       testbench enters and leaves standby between its phases
   * - R2
     - The two repair rows are unlikely to hold together. A 60 % lift needs about 0.3 sigma of
       gain in the failing margin, and each half-tuning moves the other data value of about
       2,000 neighbours by half that, so about 20 drops are expected where the row allows none.
     - serious
     - No easing of either row. The sample testbench runs at ss from the first step and prints
       the shift of each half-tuning and each dropped cell's untuned distance above the
       percentile, so that sizing attempts are measured. A row still unmet after three recorded
       attempts stays pending with this analysis as its record.
     - sample testbench (repair rows at ss, 0 and 70 C, two samples); ``doc/attempts``
   * - R3
     - Seven simulated states cannot describe a repaired macro. A ZERO repair at (2, 5) and a
       ONE repair at (9, 11) put cell (2, 11) in state 10 and cell (9, 5) in state 5.
     - serious
     - The sample takes all 16 uniform states. The left curve depends only on VDDL, GNDL and
       BL, and the right curve only on VDDR, GNDR and BLB, so the 16 states are composed exactly
       from the distinct rail levels of each side.
     - sample testbench; ``tests/test_repair.py`` (combined repair with crossings). The BIST
       case with that pair of cells and the margin file without state 10 come with the model
       and the BIST, which are not built yet (listed in ``signoff/pending``).
   * - R4
     - Footers of 2 x 16 PD widths let the GND rail rise 50 to 75 mV while sixteen equal bits
       are read, which acts as a GNDL tune against the zeros being read.
     - serious
     - Footer switches of 26 um to GND_LO and 24 um to GND_HI (eight fingers each). The
       untuned state draws the most cell current, so the GND_LO switch sets the slowest state;
       it lets the rail rise 27.4 mV at ff. The select inverter of the footer was narrowed to
       keep the standby leakage at 481 nA.
       The sample puts the read sweeps on the static rise that its own transistor footer gives
       in each state.
     - ``gndl_rise_mv`` and ``gndr_rise_mv`` of the access testbench (0x0000 and 0xFFFF on
       row 15), own rows ``gnd_rise_l`` and ``gnd_rise_r`` at ff in states 0 and 15; sample
       testbench
   * - R5
     - A write-trip DC sweep can reset every cell on one failed step; ngspice restarts the
       operating point, the weakest writers get inflated margins and the run still exits 0.
     - serious
     - The write margin is the open-loop write noise margin from forced-node sweeps. Every curve
       must be monotonic and span the rails, and gmin or source stepping in the log fails the
       run.
     - ``tests/test_butterfly.py`` (glitch, truncated curve, cell that never flips);
       ``tests/test_spiceio.py`` (captured ngspice failure logs); ``tests/test_sample_bench.py``
       (a run whose log shows gmin stepping exits non-zero)
   * - R6
     - No mismatch run covers the read path. With 3.9 mV um a 1 x 0.13 um input pair alone has a
       3 sigma offset of about 46 mV against a 120 mV split.
     - serious
     - Input pair 2 x 0.4 um and latch NMOS 5 x 0.4 um, since a latch threshold step counts
       twice at the input. Own rows for the offset (3 sigma at most 40 mV at ss), the decision
       time and a mismatch read of the far cell at ss in the slowest state. The offset testbench
       was first checked against a known offset source.
     - own rows ``senseamp_offset``, ``senseamp_decision`` and ``read_mismatch``;
       ``tests/test_offset_bench.py``
   * - R7
     - The planned CI takes about 45 minutes, because signoff queues runs in row order and the
       planted faults run last.
     - serious for the aim
     - The locked rows are ordered longest first, and the access testbench is kept short.
     - timed CI run on a clean clone, reported by phase
   * - R8
     - Model margins from a committed file are not made in CI.
     - serious
     - The bist testbench will simulate its own die of 256 cells at ss in all 16 states and
       feed those margins to the model.
     - ``bist_bench`` row, pending until the model and the BIST are built
   * - S1
     - No transistor testbench shows that a TUNE bit reaches its own row, column and side. A
       core that swaps TUNE_GNDL[r] and TUNE_GNDR[r], or wires a bus in reverse order, passes
       every other row, and on silicon a repair then tunes the wrong rail.
     - serious
     - The tuning map testbench drives all 64 TUNE bits with a code of seven accesses, each
       after a standby cycle: rail n is tuned in access j when bit j of n + 1 is set, so every
       rail has a code of its own. During each WLEN every rail must sit on the level that its
       own bit selects.
     - own row ``tune_map`` of the core alone, on its extracted layout (tt): the seven VDD codes,
       then each row woken alone with its GND bits set both ways and every other GND bit held
       opposite, 39 operating points; the planted faults ``swapped_gnd_tune`` (core netlist) and
       ``swapped_footer_rails`` (layout), both caught by LVS
   * - F1
     - The reference's repair table does not lift at 100 mV. The VDD half moves the failing read
       margin by about -1 mV and costs the other data value about 69 mV, so the table lifts 24
       to 34 % of the weak cells.
     - serious
     - The table is chosen by scoring every table on the 16-state margins of two dies of their
       own seed (11), then confirmed on CI's four points. A ZERO failure sets TUNE_GNDR[r] and a
       ONE failure TUNE_GNDL[r]: 82.5 to 87.5 % lifted when chosen, 77.5 to 83.75 % in the sign-off
       run with the 26 um footer. The best table that keeps a column half
       reaches only 62.5 % on one die, so the table has no column half, which departs from the
       specification's header-and-footer repair. The table is one file,
       ``benches/repair_table.json``. The priority rule for rows with both kinds of weak cell
       comes with the BIST.
     - ``repair_lifted`` at its four points; ``tests/test_repair.py``,
       ``tests/test_repair_scripts.py``; the record of the repair attempts
   * - F2
     - No table can drop no cell. About 1,370 sample cells share only a row or a column with a
       weak cell, and the halves move margins by 35 to 69 mV.
     - serious
     - None in the design. Three recorded attempts (the table, two bitcell sizings, a weak-cell
       priority rule) and the density analysis stand as the out-of-reach record. The best figure
       of the chosen table is 724 dropped cells (769 to 838 in the sign-off run with the 26 um
       footer). The tuning-voltage curve (25, 50 and 100 mV) is
       recorded for the datasheet.
     - ``repair_dropped``, printed unmet; ``doc/results/vtune_curve.csv``
   * - F3
     - One footer sets energy, leakage, GND rise and area: a wake-up of 1.35 of 5.21 pJ, most
       of the standby current and 35 mV of rise against 30 mV.
     - serious
     - Only the footers of the addressed row wake (ROWACT from the decoder), which takes the
       wake-up under 0.1 pJ and makes a wider GND_LO switch cheap in energy. GND_LO switch
       26 um, select inverter PMOS 0.4 um, latch NMOS of the sense amplifier 3.5 um: 3.63 pJ at
       tt, 481 nA at ff, 27.4 mV of rise on the schematic; on the extracted core 3.71 pJ, 445 nA
       and 26.7 mV.
     - ``energy``, ``leakage``, ``gnd_rise_l`` and ``gnd_rise_r``; on the extracted core once
       drawn
   * - F4
     - The function testbench read one word wrong at sf with a largest step of 0.2 ns and
       passed at 0.1 ns.
     - serious
     - A race: in a write the driver let go 20 to 40 ps before the wordline fell at sf, and the
       precharge followed 70 ps later. The C4 to C5 stages of the control are 1 um long, so WREN
       now falls 0.6 ns after the wordline. The CI decks keep a largest step of 0.1 ns, because
       only sf was run again at 0.2 ns.
     - ``function`` at every corner; sf at 0.2 ns run once outside CI; the note on the write
       driver release
   * - F5
     - The core was split on a false limit of 99 ports.
     - serious
     - The cause of the lost flop supply was a port named like a parameter (``VDD``, ``vdd``)
       at position 100 or later, which ngspice 45 replaces by ``{vdd}`` below the kit's MOS
       subcircuits. The core is one drawn leaf cell of 133 ports, none named like a parameter.
     - ``signoff/core.toml`` (DRC, LVS, extraction, ``tune_map``); every macro testbench
       simulates the extracted core; the note on the port named like a parameter
   * - F6
     - CI took 40.5 minutes before the layout and the logic, and a whole-macro tuning map would
       cost about 19 minutes twice.
     - serious for the aim
     - The tuning map runs on the core alone with one operating point a code, and the circuit
       fault moved to the core, where LVS catches it. The function testbench keeps its step.
     - timed CI run on a clean clone, reported by phase
   * - F7
     - A right rail error of 0.271 mV read as a unit slip against 10 mV.
     - minor
     - ``as_printed = ["rail_error_mv"]`` on the access testbench.
     - ``rails_at_wlen`` at ss
   * - F8
     - The checkerboard gives rows of equal parity the same word, so a decoder that maps row r
       onto r xor 2 passes, and no macro testbench reads under a repair pattern of TUNE bits.
     - minor
     - A pattern testbench writes a word of its own in every row (r x 0x1111 xor 0x5A3C) and
       reads it back, with TUNE_VDDL[5], TUNE_VDDR[11], TUNE_GNDL[9] and TUNE_GNDR[2] set.
     - own row ``address_pattern`` at ss; ``tests/test_generate.py``
   * - F9
     - Row-selected footers break two passing rows: the rails of rows not accessed sit on
       GND_HI during WLEN, and a row can wake in the cycle of its own read.
     - serious
     - The access testbench takes GND_HI as the target of row 0, and checks the rails at a
       second WLEN edge, a read of row 15 right after a write of row 14. The whole-macro tuning
       map gives way to a tuning map on the core alone.
     - ``rails_at_wlen`` (two edges, 16 rails); ``tests/test_generate.py``;
       ``tests/test_netlist.py``
   * - G1
     - The first self-timed start, LAUNCH = CLK | (C1 & !C6), starts the return of the delay line
       only when CLK falls. With CLK high for 8 ns of a 10 ns cycle at ss and 0 C the next read
       fires its wordline while the precharge is still on.
     - serious
     - None in the macro. A start from a set-reset latch, reset by C6, fixed this case but lost
       every other access at ss and 70 C, where C6 comes 5.8 ns after the edge and the line takes
       as long again to return. The control stays driven by CLK, whose fall starts the return,
       and the minimum CLK high time is given in the datasheet. The self-timed start is listed
       as open.
     - the clocking testbench (``make clocking``); the note on the access windows cut short by
       an early falling CLK; ``signoff/pending``
   * - G2
     - After a failed retest the BIST kept a tuning that fails more cells than no tuning: on
       the two CI dies 12 cells failed untuned and 113 and 144 after the repair, under the
       model's rules.
     - serious
     - After the second March C- the BIST clears the row half of every row and the column half
       of every column that failed the retest, so only confirmed repairs stay on TUNE.
     - ``bist_bench`` (final TUNE buses against the reference); ``tests/test_march.py``
   * - G3
     - The planted logic fault could not prove anything while the model was missing, since the
       bist testbench stopped with an error with or without the patch.
     - serious for the evidence
     - The model landed with the BIST, so ``bist_bench`` passes on a clean tree before the
       fault run counts.
     - the ``skip_last_word`` fault of ``signoff/novarail.toml``
   * - G4
     - Every case of the bist testbench expected pass = 0 on real dies, so a BIST with pass
       tied low scored no failed check.
     - minor
     - A case of the die's own sound cells must give pass = 1 and no TUNE bit.
     - ``bist_bench``; ``tests/test_bist_bench.py``
   * - G5
     - The bist testbench read TUNE one cycle early, so a BIST that loads TUNE on the edge where
       the macro samples the last read passed.
     - minor
     - TUNE is logged at the edge after each access, and a change next to a cycle with CS high
       fails.
     - ``tests/test_bist_bench.py`` (a patched copy of the RTL)
   * - G6
     - A BIST with one drain cycle never compares the last read of a pass, and neither
       testbench noticed, because every failure of the model's rules shows before the last
       element.
     - minor
     - A directed case flips a cell of word 15 between the last two elements.
     - ``tests/test_bist_directed.py``
   * - G7
     - The flow took the DOUT arrival as 4 ns against a measured clock-to-DOUT of 3.79 ns at ss
       and 0 C, and no hold requirement of the macro's input flops is known.
     - minor
     - At the 10 ns clock the DOUT input delay was 5 ns; at 5 ns it is the 3.5 ns clock-to-DOUT
       budget (see H4). The hold time of the input flops is not characterised, which the
       constraints say.
     - ``flow_slack_slow`` and ``flow_slack_fast``
   * - G8
     - The asynchronous reset of the BIST clears TUNE and mem_cs in the middle of an access if
       rst_n falls a few nanoseconds after an edge.
     - minor
     - None. Reset is meant for power-up, with the macro in standby; the BIST documentation
       says so.
     - not covered by a test
   * - H1
     - CLK to WLEN cannot be 1.4 ns after standby: the first read after standby at ss and 0 C
       waits for CLK to ACTIVE (0.65 ns), ACTIVE to ROWACT (0.2 ns) and the footer (1.2 ns).
     - serious
     - The wake budget is CLK to ROWACT 0.7 / 0.8 ns and ROWACT to the woken rails 0.7 / 0.8 ns
       (0 / 70 C). The control's wake stages wait for the footer that is drawn; WLEN is taken
       only once the rails have settled.
     - ``rails_at_wlen`` at ss, 0 and 70 C, every state; ``wake_cold`` and ``wake_hot`` on the
       wake testbench; ``clock_to_dout_cold`` and ``clock_to_dout_hot``
   * - H2
     - The footer's wake driver cannot be made stronger by channel length, since a longer
       channel leaks more in this PDK, and the leakage row stands at 445 of 500 nA.
     - serious
     - A stacked, wider select PMOS and a wider NAND pull-down in a wider footer cell; the
       leakage row is run at all 16 states before the control is timed on it.
     - ``leakage`` at ff, 16 states and both data values; ``wake_cold``, ``wake_hot``; the
       core's LVS
   * - H3
     - With taps that return in parallel, windows built as an early tap and an inverted late
       tap pulse again at the reset (SAE on equalised bitlines, WLEN reopened, WREN re-enabled).
     - serious
     - Every window is an AND with the internal clock ICLK, and the line's stages reset through
       LINE, which follows ICLK two inverters later, so the clear ends every window before any
       tap moves. The only inverted tap left is the read or write end in ENDB.
     - ``control_second_pulses`` and ``control_missed_windows`` on the control testbench at
       every corner, CLK high 0.5 and 4 ns; the planted fault ``precharge_on_clk``
   * - H4
     - At a 5 ns cycle the BIST's compare after mem_dout has negative setup slack, so a
       failing bit of word k would be reported at word k + 1.
     - serious
     - mem_dout is registered with no logic in front and compared a cycle later; the flow is
       constrained at 5 ns with the 3.5 ns clock-to-DOUT budget on mem_dout.
     - ``flow_slack_slow``, ``flow_slack_fast``, ``bist_bench``; a directed test with a wrong
       bit in one word at a 5 ns clock
   * - H5
     - An absolute clock delay puts the edge on the input change at a 5 ns period, and DOUT is
       sampled after the next read has replaced it.
     - minor
     - The generator places the edge half a period after the input change and samples DOUT two
       edge times before the next edge, both from the period.
     - tests of the generator; the function row at 5 ns at every corner
   * - H6
     - Times written with four significant figures lose a 0.1 ns edge past 1 us.
     - minor
     - Times are written exactly, to the femtosecond.
     - a generator test with an edge at 1030.1 ns
   * - H7
     - The repair-yield curve is 0 % at both ends, because the model fails a cell below its own
       die's 2nd percentile.
     - serious for the datasheet
     - The yield run judges every die against one fixed threshold per margin; ``bist_bench``
       keeps the specification's percentile rule.
     - ``make repair-yield`` and its recorded table and plot
   * - H8
     - The periphery leaks more than the array in standby (493 against 445 nA at ff and 70 C).
     - minor
     - None yet; a sleep mode that gates the periphery is planned with the drawn control. The
       datasheet gives both figures.
     - the periphery figure of the leakage testbench, printed beside the row
   * - H9
     - The sense amplifier pulls the high bitline from 1.12 to 0.79 V while the wordline is
       still above VDD/2 (ss, 70 C, state 15).
     - serious
     - The wordline closes before SAE: SAE is taken from the tap after the read-end tap, about
       0.25 ns after the wordline has fallen below VDD/2 at ss.
     - ``bitline_dip_ss`` and ``bitline_dip_ff`` on the access testbench; ``energy``
