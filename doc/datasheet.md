# Novarail datasheet

Novarail is a 256-bit single-port SRAM macro of 16 words by 16 bits in 6T cells, on IHP SG13G2
`sg13_lv` devices, for an always-on sensor hub that runs from 1.08 to 1.32 V. Each column has
its own VDDL and VDDR rails and each row its own GNDL and GNDR rails. Headers and footers put
each rail on VDD_HI or VDD_LO, and on GND_LO or GND_HI, so that one inverter of a weak cell can
be retuned against its partner at the crossing of its row and column (Crosshairs supply tuning,
after "Crosshairs SRAM, an adaptive memory for mitigating parametric failures", section II). A
March C- BIST finds the weak cells and sets the TUNE bits.

Every figure below names the run that made it and what it simulates: **extracted** means the
drawn cells extracted with their wiring capacitance and the rest on its schematic (in the runs of
43e4598 the core, precharge, write driver, output latch and row driver are extracted, and the
sense amplifier, predecoder, control and flops are schematics; in earlier runs, only the cells
that the figure names), **schematic** means schematic cells with estimated wire loads, and
**model** means the real-number SystemVerilog model. Unless a figure says otherwise it comes from the clean-clone
CI run of commit 7c85289 (`bash .ci/run`, `signoff run` on `signoff/novarail.toml`) or from the
runs named beside it.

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

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | a rising edge starts an access |
| CS | input | access when high at the rising edge, otherwise standby |
| WE | input | write when high, read when low |
| ADDR[3:0] | input | word (row) address |
| DIN[15:0] | input | write data, bit c goes to column c |
| DOUT[15:0] | output | read data, held until the next read |
| TUNE_VDDL[15:0], TUNE_VDDR[15:0] | input | high puts VDDL or VDDR of column c on VDD_LO during an access |
| TUNE_GNDL[15:0], TUNE_GNDR[15:0] | input | high puts GNDL or GNDR of row r on GND_HI during an access |
| VDD | supply | periphery, equal to VDD_HI |
| VDD_HI, VDD_LO | supply | array rails and precharge, VDD_LO = VDD_HI - 100 mV |
| GND_LO, GND_HI | supply | ground and substrate, GND_HI = GND_LO + 100 mV |

TUNE bits may change only in standby (a cycle with CS low). In standby every VDD rail sits on
VDD_LO and every GND rail on GND_HI whatever the TUNE bits.

## Operating conditions

| Condition | Range |
|---|---|
| VDD, VDD_HI | 1.08 to 1.32 V |
| VDD_LO | VDD_HI - 100 mV |
| GND_HI | GND_LO + 100 mV |
| Temperature | 0 to 70 C |
| Corners checked | tt (1.2 V, 27 C), ss (1.08 V, 0 C), ff (1.32 V, 70 C), sf (1.08 V, 0 C), fs (1.08 V, 70 C) |

## Timing

An access starts at the rising edge of CLK, when the input flops capture ADDR, DIN, CS and WE,
and times itself from there: the edge sets an internal clock, and the control's own delay line
clears it at the end of the access, so CLK may stay high or low for as little as 0.5 ns. DOUT
changes after a read only, a clock-to-DOUT time after the edge, and holds until the next read.
Every testbench drives the inputs through kit buffers (sg13g2_buf_2) with 100 ps edges, clocks
at 5 ns with a 50 % duty cycle and the rising edge half a period after the inputs change (the
energy testbench keeps the 10 ns cycle of its definition), and loads each DOUT with a kit
inverter.

| Parameter | ss, 1.08 V, 0 C | ss, 1.08 V, 70 C | Run |
|---|---|---|---|
| Clock to DOUT, CLK high 0.5 ns | 2.80 ns | 2.97 ns | clocking testbench, 5 ns cycle, tuning 15, extracted core, precharge, write driver, output latch and row driver, CI run of 43e4598 |
| Clock to DOUT, CLK low 0.5 ns | 2.95 ns | 3.17 ns | same |
| Bit errors at a 5 ns cycle, CLK high 0.5 ns or low 0.5 ns | 0 | 0 | same |
| Read access, wordline to sense output | 0.78 to 0.81 ns | 0.87 to 0.89 ns | access testbench of the same run, 16 states |

At ff, 1.08 V and 70 C the clocking point gave 2.00 ns and no bit error before the periphery
was drawn (record of the crossings). The sweep of `make clocking` (CLK high and low times down to 0.5 ns, the cycle down
to its first failure) was not run on the self-timed control; `doc/results/clocking.csv` still
holds the sweep of the first control, which needed CLK high for 2.5 ns and a 5.5 ns cycle at ss
and 70 C. Setup and hold times of the inputs against CLK are not characterised.

## Read access by corner and tuning state

Read access is the time from the selected wordline (WL15) crossing VDD/2 to the buffered sense
output of column 15 crossing VDD/2, the slower of reading 0x0000 and 0xFFFF from row 15. The
specification's limit is 5 ns at ss, 1.08 V, 0 and 70 C, in every tuning state.

![read access against the tuning state](plot_read_access.png)

| Corner | State 0, transistors (ns) | State 0, model (ns) | State 15, transistors (ns) | State 15, model (ns) |
|---|---|---|---|---|
| ss, 1.08 V, 0 C | 0.686 | 0.665 | 0.684 | 0.692 |
| tt, 1.2 V, 27 C | 0.510 | 0.467 | 0.511 | 0.474 |
| ff, 1.32 V, 70 C | 0.425 | 0.379 | 0.419 | 0.381 |
| sf, 1.08 V, 0 C | 0.562 | 0.538 | 0.558 | 0.551 |
| fs, 1.08 V, 70 C | 0.631 | 0.604 | 0.633 | 0.614 |

The table comes from the model testbench of the CI run of 7c85289 (`doc/results/model_access.csv`),
which reads row 15 on the extracted core and runs the model at the same corner. At ss the access
testbench of the same run gives 0.680 to 0.687 ns at 0 C and 0.758 to 0.765 ns at 70 C over all
16 states (`doc/results/read_access.csv`). Read access is under 0.8 ns
against the 5 ns limit at every point measured.

## Energy

Energy is taken from VDD, VDD_HI, VDD_LO and GND_HI over one write cycle and one read cycle of
the same word at 10 ns, back to back after a standby cycle, where the write inverts all sixteen
bits (tt, 1.2 V, 27 C, sign-off `energy`, extracted).

| Cycle | Energy |
|---|---|
| Write (inverts all sixteen bits) | 1.70 pJ |
| Read | 2.07 pJ |
| Write plus read | 3.77 pJ with the sense amplifier on its schematic (limit 4 pJ) |

These figures come from the energy testbench of the CI run of 43e4598, with the drawn core,
precharge, write driver, output latch and row driver extracted and the sense amplifier on its
schematic (VDD 2.81 pJ, VDD_HI 0.99 pJ). With the drawn sense amplifier extracted too
(`signoff sim` of `energy` at tt with the drawn amplifier added, recorded with 43e4598) the sum
is 4.58 pJ, over the limit, which is why the macro does not simulate it extracted yet
(`doc/notes/energy_column_leaves.rst`, and "Rows not met" below).

## Standby leakage

Standby leakage is the current that VDD_HI, VDD_LO and GND_HI deliver in standby, averaged over
the last 10 ns of a 50 ns quiet transient, with all cells holding 0 or all holding 1 (extracted).
In standby every rail sits on its low-leakage supply whatever the TUNE bits, so the tuning state
moves the figure very little. The periphery supply VDD is given apart.

| Corner | Array, headers, footers, precharge | Periphery (VDD) | Run |
|---|---|---|---|
| ff, 1.32 V, 70 C | 416 to 447 nA (limit 500 nA) | 466 nA | leakage testbench of the CI run of 43e4598, 16 states, both data values; the periphery was 532 nA with the write driver of inverters and transmission gates |
| tt, 1.2 V, 27 C | 20.1 to 21.7 nA | 12.1 nA | `signoff sim signoff/novarail.toml leakage --corner tt --at tuning=0,15 --at data=0,1` |
| ss, 1.08 V, 0 C | 1.66 to 1.83 nA | 0.66 nA | the same at ss |

The tt and ss rows were run on commit 7c85289, before the periphery was drawn, in states 0 and 15
with both data values.

## Area

| Block | Size | Source |
|---|---|---|
| Core (bitcells, 32 headers, 32 footers) | 159.2 x 47.6 um (7,578 um2) | `layout/core.py`, DRC and LVS clean in `signoff/core.toml` |
| Column slice, 16 of them (precharge 3.42 x 3.41 um, write driver 3.42 x 5.83 um, sense amplifier 3.42 x 31.13 um, output latch 3.42 x 7.69 um) | 3.42 x 48.1 um (164.4 um2) | `layout/*.py`, each DRC and LVS clean in its own configuration (`doc/layout.rst`) |
| Row driver, 16 of them | 19.12 x 1.62 um (31.0 um2) | `layout/rowdriver.py`, DRC and LVS clean in `signoff/rowdriver.toml` |
| Predecoder, control, flops | not drawn | schematic only |
| BIST | 1,400 cells, 22,139 um2 of cells on a 264.3 x 264.3 um block | stock OpenROAD flow at 5 ns, `make flow` |

![core layout](core_layout.png)

## Repair and the BIST

A weak cell is one below its die's 2nd percentile in read SNM or in write margin, and it fails
at the data value of its smaller margin. The repair table (`benches/repair_table.json`) sets, for
a ZERO failure at row r, TUNE_GNDR[r], and for a ONE failure at row r, TUNE_GNDL[r]. It sets no
column bit. The Crosshairs reference also sets TUNE_VDDL[c] or TUNE_VDDR[c], but at 100 mV a VDD
half hardly moves a failing read margin and costs the other data value 69 mV, so the best table
with a column half lifts only 62.5 % of the weak cells on some die against 77.5 % without.

The BIST (`rtl/novarail_bist.sv`, `doc/bist.rst`) shares the macro's clock and drives CS, WE,
ADDR, DIN and the four TUNE buses. It registers DOUT at the edge after each read, with no logic in
front of the flip-flops, and compares the word a cycle later, so DOUT needs only to settle before
that edge. To use it, assert `request` for one cycle while `busy` is low
and wait for `done`, 328 cycles later. It runs March C- (up w0; up r0 w1; up r1 w0; down r0 w1;
down r1 w0; up r0) over the 16 words untuned, records ZERO and ONE failures by row and column,
sets the TUNE bits from the table in standby, and runs March C- again. A row with failures of
both kinds gets the ZERO row half only, and `mixed_rows` counts such rows. After the retest the
BIST clears the halves of every row and column that failed it, so only confirmed repairs stay on
the TUNE outputs, which it holds for mission mode. `pass` is high when the retest found no
failure. Reset is for power-up or a macro in standby.

| Figure | Value | Run |
|---|---|---|
| Failed checks of the bist testbench | 0 on both dies | sign-off `bist_bench`, ss, two dies, model |
| Outputs unknown after reset | 0 | sign-off `bist_reset`, Icarus |
| Flow violations | 0 (the kit's density rules are not counted, see below) | sign-off `flow_violations` |
| Worst slack, slow and fast corner, 5 % derate, 5 ns clock | 0.275 ns slow, 0.116 ns fast (hold); setup 1.33 and 1.59 ns | `flow_slack_slow`, `flow_slack_fast` from `signoff sim signoff/novarail.toml flow` |

## Margin distributions

The sample is 2,000 bitcells under the kit's mismatch models at ss, 1.08 V, with one fixed seed.
Read SNM is the smaller lobe of each cell's read butterfly with the GND rail at the rise that its
footer gives, and write margin the smaller write noise margin (schematic).

![read SNM and write margin of one die](plot_margins.png)

On the die shown (ss, 0 C, seed 1, untuned) the 2nd percentiles are 190.8 mV in read SNM and
398.7 mV in write margin (`doc/results/margin_histogram.csv`, from the CI run). Over the four
sign-off points of that run the read SNM is 167.7 to 179.8 mV as mean minus 3 sigma, against the
limit of 60 mV (schematic).

## Tuning voltage

Repair against the tuning voltage, from the sample testbench at ss and 0 C on two dies
(`make vtune-curve`, `doc/results/vtune_curve.csv`, schematic). The product table lifts 70 to
96 % of the weak cells from 25 to 100 mV, while the neighbours that fall below the 2nd
percentile grow from 44 to about 750 of 2,000. The reference's table with its column half lifts
only 24 to 30 % at 100 mV.

![repair against the tuning voltage](plot_vtune.png)

## Repair yield of the BIST on the model

The bist testbench was run outside CI on 20 dies of 256 cells at ss and 0 C, at a vtune of 50
and 100 mV (`make repair-yield`, `doc/results/repair_yield.csv`), each with margins of its own
schematic cells and the model's timing from block simulations at ss. Every die printed its
figures. For this run every die is judged against one fixed threshold per margin, read SNM at
least 170.7 mV and write margin at least 366.5 mV, set from the dies' own untuned margins so that
half of them fail untuned (`doc/repair_yield.rst`). On every run the BIST did exactly what the
reference predicts.

| vtune | Pass untuned | Pass after repair | Cells failing the retest, dies failing untuned |
|---|---|---|---|
| 50 mV | 10 of 20 (50 %) | 17 of 20 (85 %) | 0 on 7 dies, 1 to 2 on 3 |
| 100 mV | 10 of 20 (50 %) | 10 of 20 (50 %) | 5 to 9 on every die |

Each die that fails untuned holds exactly one failing cell. At 50 mV the repair clears it on 7
of those 10 dies. At 100 mV the repaired row drops 5 to 9 of its other cells below the read
threshold on every die, the BIST clears that row, and the die ends untuned and failing. The
repair therefore pays off at 50 mV and not at the 100 mV of the locked limits, which matches
the dropped-cell record of the sample testbench.

![repair yield of 20 dies at 50 and 100 mV](plot_repair_yield.png)

## Model

The real-number SystemVerilog model (`rtl/novarail.sv`, `doc/model.rst`) takes its timing from
block simulations at the corner of its run and its cell margins from a simulated die. Its read
access is the wordline on-time before SAE plus the sense amplifier's decision time, which falls
with the log of the bitline split that the cell current of the access's tuning state develops
on the bitline capacitance. Against the transistors (drawn core, precharge, write driver,
output latch and row driver extracted) its read access is within 1.3 to 3.5 % at every corner in
states 0 and 15 (sign-off `model_access`, limit 15 %, CI run of 43e4598).

## Rows not met

| Item | Best figure | Reason |
|---|---|---|
| Dropped cells (specification) | 765 to 838 of 2,000 cells drop in the CI run of 43e4598, 724 with the 20 um footer (schematic) | every half-tuning moves the other data value by 35 to 69 mV while the neighbours lie 49 to 84 to a sigma above the percentile; three recorded attempts, out of reach |
| Sense amplifier offset at ff, 1.08 V, 70 C | -44.5 mV against 40 mV (3 sigma; `make crossings`, schematic) | three attempts recorded, best -40.5 mV; the split there is at least 345 mV |
| Energy with the drawn sense amplifier (specification) | 4.58 pJ against 4 pJ at tt (extracted; the run named under Energy) | the drawn amplifier's latch, inner-node and bitline wiring; the macro's sign-off configuration simulates the amplifier's schematic |
| BIST block density | density rules fail on the block alone (`make flow`, the kit's DRC on the routed block) | the kit fills only inside a seal ring |

These are kept with their reasons in `signoff/pending`.
