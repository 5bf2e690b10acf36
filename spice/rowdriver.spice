* Novarail row driver: wordline and row wake of one row
.subckt rowdriver P0 P1 WLEN ACTIVE WL ROWACT VDD GND
* wordline gate. WLEN arrives last, so it switches the device next to WLB and the stack below
* is already discharged. The 0.6 um WLEN PMOS alone lifts WLB when WLEN falls and pays for the
* strip to the driver gate, so the wordline closes before the sense amplifier fires.
xrn_p0 WLB P0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xrn_p1 WLB P1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xrn_p2 WLB WLEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* WLEN's own device stays at 0.45 um, since 16 rows load WLEN. The two predecode devices are
* 0.6 um, so that WLB falls through its drawn strip and the wordline opens as early after
* WLEN as on the schematic, where the bitlines and write data are timed for it.
xrn_n0 RN_S0 P0 GND GND sg13_lv_nmos w=0.6u l=0.13u
xrn_n1 RN_S1 P1 RN_S0 GND sg13_lv_nmos w=0.6u l=0.13u
xrn_n2 WLB WLEN RN_S1 GND sg13_lv_nmos w=0.45u l=0.13u

* 2 um charges 16 access gates and the wordline wire in about 50 ps
xrd_p WL WLB VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xrd_n WL WLB GND GND sg13_lv_nmos w=1.0u l=0.13u

* row wake: only the addressed row leaves GND_HI. At ss the predecodes settle only a few tens
* of ps before ACTIVE, and ROWACT must follow ACTIVE quickly to leave the footers the whole of
* C1 to C2 before WLEN rises.
xan_p0 ROWACTB P0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xan_p1 ROWACTB P1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xan_p2 ROWACTB ACTIVE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* ACTIVE still arrives last and switches next to ROWACTB. 1.35 um on the predecodes pulls ROWACTB
* down through the drawn strip in time; ACTIVE keeps 0.6 um so that its 16 rows add little
* to the line the control drives.
xan_n0 AN_S0 P0 GND GND sg13_lv_nmos w=1.35u l=0.13u
xan_n1 AN_S1 P1 AN_S0 GND sg13_lv_nmos w=1.35u l=0.13u
xan_n2 ROWACTB ACTIVE AN_S1 GND sg13_lv_nmos w=0.6u l=0.13u
* ROWACT crosses the core to two footer gates. 1.2 um lifts it as early as the schematic's
* 0.6 um did without wiring; it is off in standby, and its leakage is the price.
xad_p ROWACT ROWACTB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xad_n ROWACT ROWACTB GND GND sg13_lv_nmos w=0.3u l=0.13u
.ends rowdriver
