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
   -> pre-    |  drivers |      16 x 16 bitcells             | 2 per   |<- TUNE_GNDR[15:0]
   decoder    |  (WL,    |      row r: WL, GNDL, GNDR        | row     |<- GND_HI, ROWACT
              |  ROWACT) |      col c: BL, BLB, VDDL, VDDR   | 2 NMOS  |
              +----------+----------------------------------+ each    |
              |          |  precharge and equaliser         +---------+
   CLK CS WE  | control  |  write drivers      <- DIN[15:0]
   -> flops   | (self-   |  sense amplifiers -> output latches -> DOUT[15:0]
              |  timed)  |
              +----------+----------------------------------+
```

## Results

The figures below come from the clean-clone run of `bash .ci/run` on commit 31f8fed (104 minutes
on 8 cores: every drawn leaf's configuration in turn on one core, beside `signoff run` of
`signoff/novarail.toml` on seven), read from `spec/values.csv` of the macro and from each leaf's
own report. In that run signoff judged every row of the macro and its three planted faults itself.
Every row passed but `repair_dropped`, which it printed unmet and out of reach, naming the three
records of its attempts. The faults `skip_last_word` and `precharge_on_clk` were caught;
`read_window_short` was not, because the model bench then fails its access measure and prints no
figure, so that run ended `SIGNOFF FAIL`. The macro is not signed off: that fault and the rows in
`signoff/pending` stand open. The stretch row `retention` gave no value in that run, as both of its
runs passed the bench's 15-minute time-out; its figure below is from the clean-clone run of
43e4598. The core and the five periphery leaves each ended `SIGNOFF PASS` (DRC, LVS, extraction,
their own row, and the planted layout faults of the core, the precharge and the sense amplifier
caught).

*Extracted* means the macro with the drawn core, precharge, write driver, output latch and row
driver extracted with their wiring capacitance, and the sense amplifier, predecoder, control and
flops on their schematics; *schematic* means schematic cells; *model* the real-number model;
*leaf* the drawn leaf alone, extracted. Only a last line of `SIGNOFF PASS` is signed off.

| Row | Limit | Figure | Simulated on |
|---|---|---|---|
| function_tt, function (bit errors, 5 corners, 5 ns cycle) | 0 | 0 at every corner | extracted |
| read_access (ss, 0 and 70 C, 16 states) | at most 5 ns | 0.781 to 0.889 ns | extracted |
| read_snm (ss, 0 and 70 C, 2 dies) | at least 60 mV | 167.7 to 179.8 mV | schematic |
| repair_lifted | at least 60 % | 78.75 to 82.5 % | schematic |
| repair_dropped (out of reach) | 0 cells | 765 to 838 cells, unmet | schematic |
| retention (stretch, tt) | at most 0.7 V | 0.1322 to 0.1326 V (clean-clone run of 43e4598; no value in that of 31f8fed, time-out) | schematic |
| model_access (5 corners, states 0 and 15) | at most 15 % | 1.3 to 3.5 % | model against extracted |
| leakage (ff, 16 states, both data) | at most 500 nA | 415.5 to 447.2 nA (periphery apart) | extracted |
| energy (tt) | at most 4 pJ | 3.77 pJ with the sense amplifier on its schematic; 4.58 pJ with the drawn one, unmet (`signoff sim` of `energy` at tt with the drawn amplifier added, recorded with 43e4598) | extracted |
| bist_bench, bist_reset | 0 | 0, 0 | model; Icarus |
| flow_violations, flow_slack_slow, flow_slack_fast (5 ns clock) | 0; at least 0 | 0; 0.275 ns; 0.116 ns | OpenROAD flow |
| address_pattern (ss) | 0 | 0 | extracted |
| gnd_rise_l, gnd_rise_r (ff) | at most 30 mV | 23.5 to 27.1 mV | extracted |
| rails_at_wlen (ss, 32 points) | at most 10 mV | 4.5 to 7.7 mV | extracted |
| bitline_split (ss, 32 points) | at least 120 mV | 191 to 461 mV | extracted |
| bitline_dip_ss, bitline_dip_ff | at most 50 mV | 1.9 to 11.4 mV, 17.0 to 22.3 mV | extracted |
| read_mismatch (3 samples) | at most 5 ns | 0.812 to 0.822 ns | extracted |
| senseamp_offset, senseamp_decision | 40 mV; 0.5 ns | -35.2 / +30.2 mV; at most 0.448 ns | schematic |
| control_second_pulses, control_missed_windows (5 corners, CLK high 0.5 and 4 ns) | 0 | 0, 0 | schematic |
| clock_phases (ss, 0 and 70 C, CLK high 0.5 and 4.5 ns) | 0 bits | 0 | extracted |
| clock_to_dout_cold, clock_to_dout_hot | 3.0 ns; 3.5 ns | 2.80 to 2.95 ns; 2.97 to 3.17 ns | extracted |
| model_read_split | at least 120 mV | 196.2 mV | extracted |
| wake_cold, wake_hot (states 0 and 3) | 0.7 ns; 0.8 ns | 0.533 to 0.535 ns; 0.529 to 0.530 ns | extracted |
| tune_map (core) | 0 rails | 0 | leaf |
| precharge_restore | at most 0.6 ns | 0.117 to 0.243 ns (worst ss, 70 C) | leaf |
| writedriver_fall | at most 0.28 ns | 0.069 to 0.132 ns (worst ss; sf 0.118 ns) | leaf |
| offset (sense amplifier, 30 samples, 3 sigma) | 40 mV | -39.1 / +27.9 mV (worst ff) | leaf |
| outlatch_delay | at most 0.37 ns | 0.147 to 0.351 ns (worst ss) | leaf |
| wordline_rise (ss, 0 and 70 C) | at most 460 ps | 335 to 337 ps | leaf |

Before the periphery was drawn (clean-clone run of b482f74 and `signoff sim` runs of c4998da),
the same macro on its schematic periphery read 0.861 to 0.966 ns of read access, 3.82 pJ and
439.7 to 471.4 nA.

The access is self-timed: at ss a 5 ns cycle reads every bit right with CLK high for 0.5 ns and
with CLK low for 0.5 ns, at 0 and 70 C. The datasheet is `doc/datasheet.md`; its figures that
predate the self-timed control say so.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the root of a clone:

| Command | What it does |
|---|---|
| `make run` | main job: writes the checkerboard and its inverse and reads both back at the typical corner (`signoff sim signoff/novarail.toml function --corner tt`), printing `bit_errors` |
| `bash .ci/run` | installs the Python packages into `build/venv` (and the klayout module if the EDA Python lacks it) and runs `make test`: regenerates the netlists and decks and checks them against the committed ones, runs the pytest suite, draws the core and the periphery leaves, runs `signoff run` on the configuration of each drawn leaf (`signoff/core.toml` and the five periphery leaves, one after another on one core) beside `signoff/novarail.toml` (seven cores), and prints `signoff/pending` |

Other targets, outside CI: `make lint`, `make reset` and `make flow` (the BIST, `doc/bist.rst`),
`make layout` (the GDS of every drawn leaf in `build/gds/`), `make picture` (`doc/LEAF_layout.png`), `make
crossings` (the crossing runs of `doc/crossings.rst`), `make vtune-curve` (repair against the
tuning voltage), `make clocking` (shortest CLK high time and cycle), `make repair-yield` (the BIST
on the model over 20 dies) and `make datasheet-plots` (the plots of `doc/datasheet.md` from
`doc/results/`).

The project needs these tools on the machine: `signoff`, the sign-off command, which runs
ngspice 45, Magic, Netgen and KLayout on the IHP SG13G2 kit under `$PDK_ROOT`; a Python with the
klayout module (`$PYTHON_EXE`) for the layout scripts; Icarus Verilog 13 for the model, the BIST
and their testbenches; Yosys, OpenROAD and the stock OpenROAD-flow-scripts under `$FLOW_HOME`
(default `/opt/orfs/flow`) for the BIST's flow; Verilator for `make lint`; Python 3.11 with numpy,
scipy, matplotlib and pytest (`requirements.txt`); GNU make and git. Only a `signoff run` whose last line is `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that every failed item is on the pending list
`signoff/pending`, which CI prints; `make test` fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `generate.py` writes the core and the top level |
| `benches/` | ngspice testbenches; `generate.py` writes the macro decks, `sample.py` and `retention.py` are command benches, `*_post.py` read the decks' rawfiles |
| `layout/` | one klayout.db script a drawn leaf (`core.py`, `precharge.py`, `writedriver.py`, `senseamp.py`, `outlatch.py`, `rowdriver.py`; `make layout`), the shapes and transistors they share (`draw.py`), and `picture.py`, which renders `doc/LEAF_layout.png` (`make picture`) |
| `rtl/` | `novarail.sv`, the real-number model (`doc/model.rst`); `novarail_bist.sv`, the March C- BIST with its repair (`doc/bist.rst`); `generate.py` writes `repair_table.svh` from `benches/repair_table.json`; `tb/` holds the model's access testbench and the bist testbench (`doc/bist_bench.rst`) |
| `flow/` | configuration, constraints and STA script of the BIST's OpenROAD flow, which `benches/flow.py` runs (`make flow`) |
| `python/novarail/` | measurement code: butterflies, margins, repair and drop counts, supply integrals, rawfile and log reading |
| `tests/` | pytest suite; `tests/cases/` holds inputs written by the project |
| `signoff/` | `novarail.toml`, the locked `novarail.limits.toml`, one configuration a drawn leaf (`core.toml`, `precharge.toml`, `writedriver.toml`, `senseamp.toml`, `outlatch.toml`, `rowdriver.toml`), and the pending list |
| `doc/` | the datasheet, design review, core and periphery layout, model, BIST and bist testbench, crossings, notes on each design failure, the records of sizing attempts, `results/` with the recorded runs behind the datasheet, and `plots.py`, which writes its plots |

## Blocks

| Block | File | Contents |
|---|---|---|
| bitcell | `spice/bitcell.spice` | PD 0.30/0.13, PG 0.15/0.13, PU 0.15/0.13; D on VDDL and GNDL, DB on VDDR and GNDR |
| header | `spice/header.spice` | one VDD rail, 1 um PMOS switches from VDD_HI and VDD_LO, NAND(ACTIVE, not TUNE) select |
| footer | `spice/footer.spice` | one GND rail, 26 um NMOS to GND_LO and 24 um NMOS to GND_HI, NAND(ROWACT, not TUNE) select with a 1.0/1.5 um pull-down and a stacked 2 x 2.4 um select PMOS |
| core | `spice/core.spice` | the 16 x 16 bitcells with their 32 headers and 32 footers, one drawn leaf cell of 133 ports (`layout/core.py`) |
| precharge | `spice/precharge.spice` | two PMOS to VDD_HI and an equaliser, PCB low active |
| writedriver | `spice/writedriver.spice` | two NMOS stacks of 1.0 um devices, WREN on the bitline over the data, which pull the bitline that is to hold 0 while WREN is high; the other keeps its precharge (`layout/writedriver.py`) |
| senseamp | `spice/senseamp.spice` | latch-type amplifier with gate inputs (pair 2 x 0.4 um, latch 3.5 x 0.4 um), fired by SAE, buffered outputs OUT and OUTB |
| outlatch | `spice/outlatch.spice` | NOR set-reset latch on OUT and OUTB that holds DOUT from read to read |
| predecoder | `spice/predecoder.spice` | address complements and two 2-to-4 NAND predecoders, active high (P0_k, P1_k) |
| rowdriver | `spice/rowdriver.spice` | one row, repeated 16 times: NAND3 of P0, P1 and WLEN with a 2.0/1.0 um wordline driver, NAND3 of P0, P1 and ACTIVE with a 1.2/0.3 um ROWACT driver (`layout/rowdriver.py`) |
| flop | `spice/flop.spice` | static master-slave flop for ADDR, DIN, CS and WE |
| control | `spice/control.spice` | self-timed from the rising CLK edge: internal clock latch, five-tap delay line that resets in two gates, ACTIVE, PCB, WLEN, WREN, SAE |

`spice/generate.py` writes the core and the top level `novarail`. No port of the
core is named like a parameter: ngspice 45 replaces such a port at position 100 or later by the
parameter's value below the kit's MOS subcircuits (`doc/notes/port_named_like_parameter.rst`).

## Layout

The core and five periphery leaves are drawn, each by a klayout.db script that `make layout` runs
in CI, and each is checked alone by its own configuration of kind analog: the kit's DRC deck on
one thread, LVS against its subcircuit, capacitance extraction, and one row on the extracted
cell. The core's row is the tuning map; the precharge's the restore time, the write driver's the
fall of a bitline, the sense amplifier's its offset over 30 samples, the output latch's its delay
and the row driver's the far-end wordline rise. The macro testbenches of `signoff/novarail.toml`
simulate the extracted core, precharge, write driver, output latch and row driver. The sense
amplifier is drawn and passes alone but is still simulated on its schematic in the macro,
because extracted it puts the energy over its limit (`signoff/pending`, drawn_leaves_in_macro).
The floorplan and the bitcell are described in `doc/core_layout.rst`, the periphery leaves, their
pitches, the sense amplifier's matching and the budgets of their rows in `doc/layout.rst`.

![core layout](doc/core_layout.png)

## Operation

An access starts at the rising edge of CLK, when the flops capture ADDR, DIN, CS and WE. The
registered CS raises ACTIVE, which applies the TUNE bits to the headers. The row driver raises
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
