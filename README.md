# Novarail

Novarail is a 256-bit single-port SRAM macro, 16 words by 16 bits of 6T cells, on IHP SG13G2
`sg13_lv` devices. It is meant for the always-on sensor hub of a patch monitor and runs from 1.08
to 1.32 V. Its low-voltage yield comes from Crosshairs supply tuning: every column has its own
VDDL and VDDR rails and every row its own GNDL and GNDR rails, and headers and footers put each
rail on VDD_HI or VDD_LO, and on GND_LO or GND_HI, so that one inverter of a weak cell can be
retuned against its partner at the crossing of its row and column.

```
                 TUNE_VDDL[15:0]  TUNE_VDDR[15:0]      VDD_HI  VDD_LO
                        |               |                 |       |
              +---------v---------------v-----------------v-------v--+
              |   headers: 2 per column (VDDL, VDDR), 2 PMOS each     |<- ACTIVE
   ADDR[3:0]  +----------+----------------------------------+---------+
   -> flops   |  row     |                                  | footers |<- TUNE_GNDL[15:0]
   -> row     |  decoder |      16 x 16 bitcells             | 2 per   |<- TUNE_GNDR[15:0]
   decoder    |  and WL  |      row r: WL, GNDL, GNDR        | row     |<- GND_HI, ROWACT
              |  drivers |      col c: BL, BLB, VDDL, VDDR   | 2 NMOS  |
              +----------+----------------------------------+ each    |
              |          |  precharge and equaliser         +---------+
   CLK CS WE  | control  |  write drivers      <- DIN[15:0]
   -> flops   | (self-   |  sense amplifiers -> output latches -> DOUT[15:0]
              |  timed)  |
              +----------+----------------------------------+
```

## Results

The table below is the last clean-clone run of `bash .ci/run` (commit 7c85289, `make test`, 80
minutes on 8 cores: set-up and pytest about 1 minute, `signoff/core.toml` about 8 minutes,
`signoff/novarail.toml` 68 minutes for its rows and 4 minutes for its planted faults), from
`build/signoff/novarail/spec/table.md`. That run ended `SIGNOFF OPEN`, so it is not a sign-off:
every row of the table but one is met, and the missed row, the neighbours that a tuned row or
column drops (`repair_dropped`), stands open as out of reach in `signoff/pending`. Both planted faults
of the macro were caught: the BIST whose up elements stop at word 14 by the bist testbench, and
the control whose read window is cut short (the split falls from 213 to 3.54 mV) by the model
testbench's split row.

The *Simulated on* column says what each row simulates: the macro testbenches run the core as
its extracted layout (capacitance only) with the periphery on its schematic, the bitcell, footer
and sense amplifier testbenches run schematic cells, and the model rows run the real-number
model against the extracted transistors. signoff prints "met on the schematic" because the
periphery cells are not drawn. Every row that stays open is listed with its reason in
`signoff/pending`, which CI prints. The core alone (`signoff/core.toml`, same run) ended
`SIGNOFF PASS`: DRC, LVS and extraction of the drawn core (159.2 x 47.6 um), the tuning map with
0 wrong rails, and both planted faults caught by LVS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Simulated on |
|---|---|---|---|---|---|---|---|---|
| Checkerboard and its inverse written and read, bit errors, typical corner (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic | macro: extracted core, schematic periphery |
| Checkerboard and its inverse written and read, bit errors, every corner (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic | macro: extracted core, schematic periphery |
| BIST through the stock OpenROAD flow, routing and DRC violations | at most 0 | 0 | violations | tt | 0 | 0 | met | BIST through the stock OpenROAD flow |
| BIST worst setup or hold slack, slow corner, 5% derate | at least 0 | 0.3344 | ns | tt | 0.3344 | 0.3344 | met | BIST through the stock OpenROAD flow |
| BIST worst setup or hold slack, fast corner, 5% derate | at least 0 | 0.1385 | ns | tt | 0.1385 | 0.1385 | met | BIST through the stock OpenROAD flow |
| Read SNM, mean minus 3 sigma of 2,000 cells, untuned (transistors, schematic) | at least 60 | 167.69 | mV | ss temp=70 sample 2 | 167.69 | 179.81 | met on the schematic | bitcell and footer schematics |
| Weak cells lifted above the 2nd percentile of their failing margin by tuning (transistors, schematic) | at least 60 | 77.5 | % | ss temp=0 sample 2 | 77.5 | 83.75 | met on the schematic | bitcell and footer schematics |
| Cells sharing only the row or only the column of a tuned weak cell that fall below the 2nd percentile (transistors, schematic) | at most 0 | 838 | cells | ss temp=70 sample 2 | 769 | 838 | missed on the schematic | bitcell and footer schematics |
| Data retention voltage, mean plus 3 sigma of 2,000 cells, untuned (transistors, schematic) | at most 0.7 | 0.1326 | V | tt sample 1 | 0.1322 | 0.1326 | met on the schematic (stretch) | bitcell schematic |
| Read access, wordline to valid sense output, any tuning state (transistors, extracted core) | at most 5 | 0.76519 | ns | ss temp=70 tuning=11 | 0.68047 | 0.76519 | met on the schematic | macro: extracted core, schematic periphery |
| Model against extracted transistors on read access time, untuned and fully tuned (model) | at most 15 | 10.93 | % | ff tuning=0 | 1.155 | 10.93 | met on the schematic | model against the macro: extracted core, schematic periphery |
| Standby leakage of array, headers, footers and precharge (transistors) | at most 500 | 445.09 | nA | ff data=0 tuning=15 | 422.14 | 445.09 | met on the schematic | macro: extracted core, schematic periphery |
| Read-plus-write energy per word (transistors) | at most 4 | 3.734 | pJ | tt | 3.734 | 3.734 | met on the schematic | macro: extracted core, schematic periphery |
| Self-checking BIST bench around the model, failed checks (model, margins from the schematic cells) | at most 0 | 0 | failures | ss sample 1 | 0 | 0 | met on the schematic | model; margins from the testbench's own die of schematic cells |
| BIST outputs unknown after reset (Icarus) | at most 0 | 0 | outputs | tt | 0 | 0 | met | BIST RTL in Icarus |
| A word of its own in every row written and read under a repair pattern of TUNE bits, bit errors (transistors, schematic) | at most 0 | 0 | bits | ss | 0 | 0 | met on the schematic | macro: extracted core, schematic periphery |
| Peak GNDL rise above its level while row 15 reads 0x0000 (transistors, schematic) | at most 30 | 26.464 | mV | ff tuning=0 | 24.54 | 26.464 | met on the schematic | macro: extracted core, schematic periphery |
| Peak GNDR rise above its level while row 15 reads 0xFFFF (transistors, schematic) | at most 30 | 26.699 | mV | ff tuning=0 | 24.541 | 26.699 | met on the schematic | macro: extracted core, schematic periphery |
| Largest error of eight VDD and GND rails against their tuned level when WLEN rises after standby (transistors, schematic) | at most 10 | 0.69953 | mV | ss temp=0 tuning=0 | 0.001 | 0.69953 | met on the schematic | macro: extracted core, schematic periphery |
| Bitline split of column 15 when SAE rises, smaller of the two reads (transistors, schematic) | at least 120 | 212.98 | mV | ss temp=0 tuning=6 | 212.98 | 552.59 | met on the schematic | macro: extracted core, schematic periphery |
| Read access of row 15, column 15 under mismatch; a wrong read prints no figure (transistors, schematic) | at most 5 | 0.76409 | ns | ss temp=0 tuning=15 sample 1 | 0.6401 | 0.76409 | met on the schematic | macro: extracted core, schematic periphery |
| Sense amplifier input offset, 3 sigma about the mean of 30 samples (transistors, schematic) | at least -40, at most 40 | -35.225 | mV | ss, 3sigma of 30 samples | -35.225 | 30.173 | met on the schematic | sense amplifier schematic |
| Sense amplifier decision time from SAE to OUT at a 50 mV split, every one of 30 samples (transistors, schematic) | at most 0.5 | 0.44804 | ns | ss sample 3 | 0.37404 | 0.44804 | met on the schematic | sense amplifier schematic |
| Bitline split of column 15 at SAE in the model bench's own read of row 15, slowest state (transistors, extracted core) | at least 120 | 213.38 | mV | ss tuning=15 | 213.38 | 213.38 | met on the schematic | model against the macro: extracted core, schematic periphery |

In that run the model agrees with the extracted transistors within 1.2 to 10.9 % at every corner
in states 0 and 15 (model testbench, `doc/model.rst`). The BIST passes its self-checking testbench
on both dies (0 failed checks, model with margins of schematic cells), leaves no output unknown after reset, and goes through the stock OpenROAD flow with no
violation and slacks of 0.334 ns (slow) and 0.139 ns (fast) at a 5 % derate (`doc/bist.rst`).
Read access at ss is 0.680 to 0.687 ns at 0 C and 0.758 to 0.765 ns at 70 C over the 16 tuning
states, against the 5 ns limit (access testbench of that run, extracted core).
The datasheet is `doc/datasheet.md`.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the root of a clone:

| Command | What it does |
|---|---|
| `make run` | main job: writes the checkerboard and its inverse and reads both back at the typical corner (`signoff sim signoff/novarail.toml function --corner tt`), printing `bit_errors` |
| `bash .ci/run` | installs the Python packages into `build/venv` (and the klayout module if the EDA Python lacks it) and runs `make test`: regenerates the netlists and decks and checks them against the committed ones, runs the pytest suite, draws the core, runs `signoff run` on `signoff/core.toml` (one core) beside `signoff/novarail.toml` (seven cores), and prints `signoff/pending` |

Other targets, outside CI: `make lint`, `make reset` and `make flow` (the BIST, `doc/bist.rst`),
`make layout` (the core's GDS in `build/gds/`), `make picture` (`doc/core_layout.png`), `make
crossings` (the crossing runs of `doc/crossings.rst`), `make vtune-curve` (repair against the
tuning voltage), `make clocking` (shortest CLK high time and cycle), `make repair-yield` (the BIST
on the model over 20 dies) and `make datasheet-plots` (the plots of `doc/datasheet.md` from
`doc/results/`).

The project needs these tools on the machine: `signoff`, the sign-off command, which runs
ngspice 45, Magic, Netgen and KLayout on the IHP SG13G2 kit under `$PDK_ROOT`; a Python with the
klayout module (`$PYTHON_EXE`) for the layout script; Icarus Verilog 13 for the model, the BIST
and their testbenches; Yosys, OpenROAD and the stock OpenROAD-flow-scripts under `$FLOW_HOME`
(default `/opt/orfs/flow`) for the BIST's flow; Verilator for `make lint`; Python 3.11 with numpy,
scipy, matplotlib and pytest (`requirements.txt`); GNU make and git. Only a `signoff run` whose last line is `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that every failed item is on the pending list
`signoff/pending`, which CI prints; `make test` fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `generate.py` writes the decoder, the core and the top level |
| `benches/` | ngspice testbenches; `generate.py` writes the macro decks, `sample.py` and `retention.py` are command benches, `*_post.py` read the decks' rawfiles |
| `layout/` | `core.py` draws the core's GDS (`make layout`), `picture.py` renders `doc/core_layout.png` (`make picture`) |
| `rtl/` | `novarail.sv`, the real-number model (`doc/model.rst`); `novarail_bist.sv`, the March C- BIST with its repair (`doc/bist.rst`); `generate.py` writes `repair_table.svh` from `benches/repair_table.json`; `tb/` holds the model's access testbench and the bist testbench (`doc/bist_bench.rst`) |
| `flow/` | configuration, constraints and STA script of the BIST's OpenROAD flow, which `benches/flow.py` runs (`make flow`) |
| `python/novarail/` | measurement code: butterflies, margins, repair and drop counts, supply integrals, rawfile and log reading |
| `tests/` | pytest suite; `tests/cases/` holds inputs written by the project |
| `signoff/` | `novarail.toml`, the locked `novarail.limits.toml`, `core.toml` for the drawn core alone, and the pending list |
| `doc/` | the datasheet, design review, core layout, model, BIST and bist testbench, crossings, notes on each design failure, the records of sizing attempts, `results/` with the recorded runs behind the datasheet, and `plots.py`, which writes its plots |

## Blocks

| Block | File | Contents |
|---|---|---|
| bitcell | `spice/bitcell.spice` | PD 0.30/0.13, PG 0.15/0.13, PU 0.15/0.13; D on VDDL and GNDL, DB on VDDR and GNDR |
| header | `spice/header.spice` | one VDD rail, 1 um PMOS switches from VDD_HI and VDD_LO, NAND(ACTIVE, not TUNE) select |
| footer | `spice/footer.spice` | one GND rail, 26 um NMOS to GND_LO and 24 um NMOS to GND_HI, NAND(ROWACT, not TUNE) select with a 1.0/1.5 um pull-down and a stacked 2 x 2.4 um select PMOS |
| core | `spice/core.spice` | the 16 x 16 bitcells with their 32 headers and 32 footers, one drawn leaf cell of 133 ports (`layout/core.py`) |
| precharge | `spice/precharge.spice` | two PMOS to VDD_HI and an equaliser, PCB low active |
| writedriver | `spice/writedriver.spice` | inverters on BL and BLB, joined to them by transmission gates while WREN is high |
| senseamp | `spice/senseamp.spice` | latch-type amplifier with gate inputs (pair 2 x 0.4 um, latch 3.5 x 0.4 um), fired by SAE, buffered outputs OUT and OUTB |
| outlatch | `spice/outlatch.spice` | NOR set-reset latch on OUT and OUTB that holds DOUT from read to read |
| decoder | `spice/decoder.spice` | two 2-to-4 NAND predecoders, NAND3 with WLEN and a wordline driver per row, NAND3 with ACTIVE and a ROWACT driver per row |
| flop | `spice/flop.spice` | static master-slave flop for ADDR, DIN, CS and WE |
| control | `spice/control.spice` | self-timed from the rising CLK edge: internal clock latch, five-tap delay line that resets in two gates, ACTIVE, PCB, WLEN, WREN, SAE |

`spice/generate.py` writes the decoder, the core and the top level `novarail`. No port of the
core is named like a parameter: ngspice 45 replaces such a port at position 100 or later by the
parameter's value below the kit's MOS subcircuits (`doc/notes/port_named_like_parameter.rst`).

## Layout

The core is drawn by `layout/core.py`, a klayout.db script that `make layout` runs in CI, and
checked alone by `signoff/core.toml`: the kit's DRC deck, LVS against `spice/core.spice`,
capacitance extraction, and the own row `tune_map` on the extracted netlist. Every macro testbench
of `signoff/novarail.toml` simulates that extracted core; the periphery is simulated on its
schematic. The floorplan, the bitcell and the wiring are described in `doc/core_layout.rst`.

![core layout](doc/core_layout.png)

## Operation

An access starts at the rising edge of CLK, when the flops capture ADDR, DIN, CS and WE. The
registered CS raises ACTIVE, which applies the TUNE bits to the headers. The decoder raises
ROWACT of the addressed row only, which applies the TUNE bits to the two footers of that row;
every other GND rail stays on GND_HI. In standby (registered CS low) every VDD rail sits on
VDD_LO and every GND rail on GND_HI whatever the TUNE bits.

The access times itself from the rising edge. A pulse on the edge sets an internal clock ICLK,
which runs a delay line whose stages are NAND gates with a buffered copy of ICLK, so the line
rises in nanoseconds and returns in two gates. Its taps C1 to C5 place the windows: PCB releases
the bitlines and a write turns WREN on at C1, WLEN rises at C2 once the woken footers have
settled, a read ends the wordline at C3 and fires SAE at C4, after the wordline has closed, and
a write ends the wordline at C4. C5 clears ICLK, which ends every window at once and returns the
precharge. Every window is an AND with a qualifier of ICLK, so no window can pulse again while
the taps return, in any order. CLK may stay high or low for as little as 0.5 ns, and every
testbench clocks at 5 ns with a 50 % duty cycle, the edge half a period after the inputs change
and DOUT sampled just before the next edge (`doc/notes/clock_high_time.rst` tells how the first
control, driven by CLK, needed CLK high for 2.5 ns).

The repair table is kept in `benches/repair_table.json`: a ZERO failure at row r sets
TUNE_GNDR[r], a ONE failure sets TUNE_GNDL[r], and no column bit is set. This departs from the
Crosshairs reference ("Crosshairs SRAM, an adaptive memory for mitigating parametric failures",
section II.B), which also sets TUNE_VDDL[c] or TUNE_VDDR[c]. At 100 mV a VDD half hardly moves a
failing read margin and costs the other data value 69 mV, so the reference's table lifts only 24
to 30 % of the weak cells, and the best table with a column half 62.5 % on some die. These
figures come from the sample testbench at ss on the bitcell and footer schematics, with the
20 um footer, in runs recorded with their commands in `doc/attempts/repair.rst`, not from the
sign-off run above. TUNE bits may change only in standby.
