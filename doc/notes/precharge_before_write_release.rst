Precharge back before the write driver lets go
==============================================

**Seen.** In the control testbench at ss (0 and 70 C) and at sf, PCB falls and turns the
precharge on 60 to 80 ps before WREN falls at the end of a write (3.54 against 3.62 ns after the
edge at ss and 0 C). For that time the precharge and the write driver fight on the low bitline
of every column. The wordline has closed a stage earlier, so no cell sees it.

**Cause.** The clear of the internal clock ends both windows at once, through ACC for PCB and
WREN_EN for WREN, and the WREN driver carries the heavier line (16 transmission gates and WRENB
inverters against 16 precharges), so it falls last. The first control, timed from CLK, released
the write driver before the precharge (note "Write driver released before the wordline fell");
the self-timed control does not keep that order.

**Fix.** Open. Holding PCB high until WREN has fallen (a NAND of the PCB gate and an inverted
copy of the WREN line) was tried in a copy of the energy testbench at tt and saved only 0.05 pJ a
write and read, so the overlap costs little energy. It goes with the next change of the control.

**Since.** The write driver is now two NMOS stacks and the WREN driver 1.4 / 0.7 um, so the
WREN line and its driver are both lighter than when this was measured. The order of PCB and WREN
at the end of a write has not been measured again.
