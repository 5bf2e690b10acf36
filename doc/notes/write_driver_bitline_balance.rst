Write driver loaded BL more than BLB
====================================

**Seen.** The extracted write driver put 3.13 fF on BL and 1.72 fF on BLB, 2.0 fF of BL's
share going to GND.

**Cause.** The small inverters' GND source reached the bottom rail on a Metal2 strap at the left
edge, 0.21 um from the BL strip over 6.4 um of its length.

**Fix.** The strap runs on Metal3, where no horizontal Metal3 line crosses its span, and only its
two via stacks keep Metal2 pads beside BL. BL now has 2.00 fF and BLB 1.73 fF. The leaf's row
was rerun: 0.145 ns at ss against 0.155 ns before.
