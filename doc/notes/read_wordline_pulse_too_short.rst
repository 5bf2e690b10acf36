Read wordline pulse too short to open the row
=============================================

**Seen.** With the read window stage (C2 to C3) of the self-timed control at minimum length, the
control testbench at ss and 0 C showed a 0.28 ns WLEN pulse in every read, and WL15 never
crossed VDD/2. Both sense amplifier outputs then rose together.

**Cause.** The row gate (NAND3 and the 2 um driver) needs about 0.3 ns to lift the wordline,
and the end of WLEN came 0.4 ns after C3 through the AOI, the NAND4 and the WLEN driver, whose
0.3 um PMOS charged the driver gate slowly. The WLEN pulse was shorter than the row gate's
response.

**Fix.** The C2 to C3 stage is 0.25 um long and the PMOS of the WLEN and SAE gates are 0.6 um.
WLEN is now about 0.45 ns wide at ss and 0 C, the far cell's wordline is above VDD/2 for about
0.5 ns, and the split at SAE is 306 to 697 mV over states 0 and 15 at 0 and 70 C.
