# Novarail datasheet

Novarail is a 256-bit single-port SRAM macro of 16 words by 16 bits in 6T cells, on IHP SG13G2
`sg13_lv` devices, for an always-on sensor hub that runs from 1.08 to 1.32 V. Each column has
its own VDDL and VDDR rails and each row its own GNDL and GNDR rails. Headers and footers put
each rail on VDD_HI or VDD_LO, and on GND_LO or GND_HI, so that one inverter of a weak cell can
be retuned against its partner at the crossing of its row and column (Crosshairs supply tuning,
after "Crosshairs SRAM, an adaptive memory for mitigating parametric failures", section II). A
March C- BIST finds the weak cells and sets the TUNE bits.

Every figure below names the run that made it and what it simulates: **extracted** means the
drawn core extracted with its wiring capacitance and the periphery on its schematic,
**schematic** means schematic cells with estimated wire loads, and **model** means the
real-number SystemVerilog model. Unless a figure says otherwise it comes from the clean-clone
CI run of @@CI_COMMIT@@ (`bash .ci/run`, `signoff run` on `signoff/novarail.toml`).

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
   -> flops   | (pulses) |  sense amplifiers -> output latches -> DOUT[15:0]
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

@@BODY@@
