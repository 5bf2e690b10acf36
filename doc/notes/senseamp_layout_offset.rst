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

Remaining wiring offset and the bitline coupling
------------------------------------------------

**Seen.** With the latch pairs drawn as their own image, the extracted cell still had -3.7 mV of
systematic offset at tt. XL carried 0.28 fF more wiring than XR, mostly toward TAIL, VDD and
SAE, and its diffusion was 0.08 um2 larger. OUTN took 1.74 fF to XL against 1.68 fF from OUTP to
XR. Each bitline also had 3.3 fF to the latch node on the Metal2 track beside it and 1.8 fF to
TAIL, both 0.255 um away.

**Cause.** The latch NMOS ends in an XL dummy on one side and an XR dummy on the other. One
faces the tail row of the input pair, the other the reset block, so the two inner nodes saw
different neighbours. The XR reset via had been dropped 0.46 um below its drain (to keep it
away from the XL via), and the Metal1 stub and the matching Metal2 piece on XL were not equal.
The bitline coupling came from the track plan: TAIL and the latch nodes used the outer Metal2
tracks for their whole height, and OUTN, which falls when BL is the high bitline, ran beside
BL.

**Fix.** Each end row of the latch NMOS is now two half-width dummies, XR on the left and XL on
the right, so both nodes meet the same rows above and below. Both reset vias sit on their drain
row, 20 nm off their tracks toward the cell sides, 0.26 um apart. The input pair's BL fingers
drain to the right inner track, so the latch is wired with XL and OUTN on the right and XR and
OUTP on the left. Each bitline then runs beside the latch node that stays high when it is the
high bitline. TAIL climbs on Metal1 under a grounded Metal2 line on each outer track. The
systematic offset at tt is +0.2 mV (the bisection resolves 0.5 mV), and each bitline has 0.5 fF
to TAIL.
