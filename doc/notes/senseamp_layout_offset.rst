Drawn sense amplifier: XL shorted to XR, then a wiring offset
==============================================================

**Seen.** The first drawn sense amplifier passed the kit's DRC but failed LVS with XL and XR on
one net. Once that was mended, the extracted cell had a systematic input offset of -17.8 mV at tt
with no mismatch (-2.5 mV with the wiring capacitance left out), and the offset row over 30
samples read -49.5 to +13.9 mV against 40 mV.

**Cause.** The XL and XR vias of the reset drains sat side by side, 0.22 um apart, and Magic
merges Via1 cuts that close into one contact, which joined the two Metal2 lines. The offset came
from the latch nodes: with the cross-coupled NMOS drawn ABBA, every finger with its source below,
OUTN faced XR twice where OUTP faced XR once and XL once, and the PMOS latch drawn AABBBBAA gave
the OUTP gate bar more than twice the length of the OUTN one. OUTP carried 0.3 fF more than
OUTN.

**Fix.** The XR via drops 0.46 um below the reset row and a Metal1 stub climbs to the drain. Both
latch pairs are now drawn as their own image under a half turn with the nets swapped (NMOS A B A
B with the upper two turned over, PMOS AABBAABB), so OUTN and OUTP see the same neighbours and
wires. The systematic offset at tt is -3.7 mV.
