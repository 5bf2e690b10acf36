* Novarail address predecoder: two 2-to-4 NAND predecoders, active high
.subckt predecoder A0 A1 A2 A3 P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3 VDD GND
* address complements
xai0_p AB0 A0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xai0_n AB0 A0 GND GND sg13_lv_nmos w=0.3u l=0.13u
xai1_p AB1 A1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xai1_n AB1 A1 GND GND sg13_lv_nmos w=0.3u l=0.13u
xai2_p AB2 A2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xai2_n AB2 A2 GND GND sg13_lv_nmos w=0.3u l=0.13u
xai3_p AB3 A3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xai3_n AB3 A3 GND GND sg13_lv_nmos w=0.3u l=0.13u

* A0 and A1; each line drives four row drivers
xpn00_p0 P0_0B AB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpn00_p1 P0_0B AB1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpn00_n0 P0_0B AB0 PN00_S GND sg13_lv_nmos w=0.3u l=0.13u
xpn00_n1 PN00_S AB1 GND GND sg13_lv_nmos w=0.3u l=0.13u
xpi00_p P0_0 P0_0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpi00_n P0_0 P0_0B GND GND sg13_lv_nmos w=0.3u l=0.13u
xpn01_p0 P0_1B A0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpn01_p1 P0_1B AB1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpn01_n0 P0_1B A0 PN01_S GND sg13_lv_nmos w=0.3u l=0.13u
xpn01_n1 PN01_S AB1 GND GND sg13_lv_nmos w=0.3u l=0.13u
xpi01_p P0_1 P0_1B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpi01_n P0_1 P0_1B GND GND sg13_lv_nmos w=0.3u l=0.13u
xpn02_p0 P0_2B AB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpn02_p1 P0_2B A1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpn02_n0 P0_2B AB0 PN02_S GND sg13_lv_nmos w=0.3u l=0.13u
xpn02_n1 PN02_S A1 GND GND sg13_lv_nmos w=0.3u l=0.13u
xpi02_p P0_2 P0_2B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpi02_n P0_2 P0_2B GND GND sg13_lv_nmos w=0.3u l=0.13u
xpn03_p0 P0_3B A0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpn03_p1 P0_3B A1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpn03_n0 P0_3B A0 PN03_S GND sg13_lv_nmos w=0.3u l=0.13u
xpn03_n1 PN03_S A1 GND GND sg13_lv_nmos w=0.3u l=0.13u
xpi03_p P0_3 P0_3B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpi03_n P0_3 P0_3B GND GND sg13_lv_nmos w=0.3u l=0.13u

* A2 and A3
xpn10_p0 P1_0B AB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpn10_p1 P1_0B AB3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpn10_n0 P1_0B AB2 PN10_S GND sg13_lv_nmos w=0.3u l=0.13u
xpn10_n1 PN10_S AB3 GND GND sg13_lv_nmos w=0.3u l=0.13u
xpi10_p P1_0 P1_0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpi10_n P1_0 P1_0B GND GND sg13_lv_nmos w=0.3u l=0.13u
xpn11_p0 P1_1B A2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpn11_p1 P1_1B AB3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpn11_n0 P1_1B A2 PN11_S GND sg13_lv_nmos w=0.3u l=0.13u
xpn11_n1 PN11_S AB3 GND GND sg13_lv_nmos w=0.3u l=0.13u
xpi11_p P1_1 P1_1B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpi11_n P1_1 P1_1B GND GND sg13_lv_nmos w=0.3u l=0.13u
xpn12_p0 P1_2B AB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpn12_p1 P1_2B A3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpn12_n0 P1_2B AB2 PN12_S GND sg13_lv_nmos w=0.3u l=0.13u
xpn12_n1 PN12_S A3 GND GND sg13_lv_nmos w=0.3u l=0.13u
xpi12_p P1_2 P1_2B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpi12_n P1_2 P1_2B GND GND sg13_lv_nmos w=0.3u l=0.13u
xpn13_p0 P1_3B A2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpn13_p1 P1_3B A3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpn13_n0 P1_3B A2 PN13_S GND sg13_lv_nmos w=0.3u l=0.13u
xpn13_n1 PN13_S A3 GND GND sg13_lv_nmos w=0.3u l=0.13u
xpi13_p P1_3 P1_3B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xpi13_n P1_3 P1_3B GND GND sg13_lv_nmos w=0.3u l=0.13u
.ends predecoder
