* Novarail row driver: wordline and row wake of one row
.subckt rowdriver P0 P1 WLEN ACTIVE WL ROWACT VDD GND
* wordline gate; the stack is 0.45 um so the NAND3 pulls WLB down as fast as one 0.3 um NMOS
xrn_p0 WLB P0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xrn_p1 WLB P1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xrn_p2 WLB WLEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xrn_n0 WLB P0 RN_S0 GND sg13_lv_nmos w=0.45u l=0.13u
xrn_n1 RN_S0 P1 RN_S1 GND sg13_lv_nmos w=0.45u l=0.13u
xrn_n2 RN_S1 WLEN GND GND sg13_lv_nmos w=0.45u l=0.13u

* 2 um charges 16 access gates and the wordline wire in about 50 ps
xrd_p WL WLB VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xrd_n WL WLB GND GND sg13_lv_nmos w=1.0u l=0.13u

* row wake: only the addressed row leaves GND_HI. The predecodes settle at the clock
* edge, so the footers have the whole of C1 to C2 before WLEN rises.
xan_p0 ROWACTB P0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xan_p1 ROWACTB P1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xan_p2 ROWACTB ACTIVE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xan_n0 ROWACTB P0 AN_S0 GND sg13_lv_nmos w=0.45u l=0.13u
xan_n1 AN_S0 P1 AN_S1 GND sg13_lv_nmos w=0.45u l=0.13u
xan_n2 AN_S1 ACTIVE GND GND sg13_lv_nmos w=0.45u l=0.13u
xad_p ROWACT ROWACTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xad_n ROWACT ROWACTB GND GND sg13_lv_nmos w=0.3u l=0.13u
.ends rowdriver
