* Novarail access control, self-timed from the rising clock edge
.subckt control CLK CSR WER ACTIVE PCB WLEN WREN SAE VDD GND
* The rising CLK edge sets the internal clock ICLK, and the last tap of its own delay line
* clears it. Every window is an AND with a qualifier of ICLK, and the line's stages are NANDs
* with the line clock LINE. The qualifiers and LINE follow ICLK two gates later and the taps two
* gates after LINE, so the clear ends every window before any tap moves, whatever order the taps
* return in, and every tap is back at rest within five gates of the clear, whatever CLK does.

* edge pulse: SETB is low for three long-channel inverters after CLK rises
xp1_p P1 CLK VDD VDD sg13_lv_pmos w=0.15u l=0.50u
xp1_n P1 CLK GND GND sg13_lv_nmos w=0.15u l=0.50u
xp2_p P2 P1 VDD VDD sg13_lv_pmos w=0.15u l=0.50u
xp2_n P2 P1 GND GND sg13_lv_nmos w=0.15u l=0.50u
xp3_p P3 P2 VDD VDD sg13_lv_pmos w=0.15u l=0.50u
xp3_n P3 P2 GND GND sg13_lv_nmos w=0.15u l=0.50u
xps_pa SETB CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xps_pb SETB P3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xps_na SETB CLK PS1 GND sg13_lv_nmos w=0.45u l=0.13u
xps_nb PS1 P3 GND GND sg13_lv_nmos w=0.45u l=0.13u

* internal clock: NAND set-reset latch, set by SETB, cleared by DONEB; set wins a tie
xlq_pa LQ SETB VDD VDD sg13_lv_pmos w=0.45u l=0.13u
xlq_pb LQ LQB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xlq_na LQ SETB LQ1 GND sg13_lv_nmos w=0.60u l=0.13u
xlq_nb LQ1 LQB GND GND sg13_lv_nmos w=0.60u l=0.13u
xlb_pa LQB LQ VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xlb_pb LQB DONEB VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xlb_na LQB LQ LB1 GND sg13_lv_nmos w=0.30u l=0.13u
xlb_nb LB1 DONEB GND GND sg13_lv_nmos w=0.30u l=0.13u

* ICLK drives the three access qualifiers, LINE the five stages of the line
xic1_p ICLKB LQ VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xic1_n ICLKB LQ GND GND sg13_lv_nmos w=0.30u l=0.13u
xic2_p ICLK ICLKB VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xic2_n ICLK ICLKB GND GND sg13_lv_nmos w=0.60u l=0.13u
xln1_p LINEB ICLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xln1_n LINEB ICLK GND GND sg13_lv_nmos w=0.30u l=0.13u
xln2_p LINE LINEB VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xln2_n LINE LINEB GND GND sg13_lv_nmos w=0.60u l=0.13u

* Delay stages: a NAND2 of LINE and the previous tap, then an inverter. The rise of a tap is
* slow (long NMOS stack in the NAND, long PMOS in the inverter) and its fall is fast (short
* LINE PMOS in the NAND, short NMOS in the inverter), so the line rises in nanoseconds and
* returns in two gates.
* LINE to C1, wake of the addressed row's footers: CLK to ACTIVE, ACTIVE to ROWACT and the
* footer's own settling, two stages
xs1a_pl S1A LINE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xs1a_pi S1A LINE VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xs1a_na S1A LINE S1AN GND sg13_lv_nmos w=0.15u l=0.27u
xs1a_nb S1AN LINE GND GND sg13_lv_nmos w=0.15u l=0.27u
xs1b_p T1 S1A VDD VDD sg13_lv_pmos w=0.15u l=0.27u
xs1b_n T1 S1A GND GND sg13_lv_nmos w=0.30u l=0.13u
xs2a_pl S2A LINE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xs2a_pi S2A T1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xs2a_na S2A LINE S2AN GND sg13_lv_nmos w=0.15u l=0.27u
xs2a_nb S2AN T1 GND GND sg13_lv_nmos w=0.15u l=0.27u
xs2b_p C1 S2A VDD VDD sg13_lv_pmos w=0.15u l=0.27u
xs2b_n C1 S2A GND GND sg13_lv_nmos w=0.30u l=0.13u

* C1 to C2, two inverters: bitlines released and write data on them just before the
* wordline opens
xb2a_p B2 C1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xb2a_n B2 C1 GND GND sg13_lv_nmos w=0.15u l=0.13u
xb2b_p C2 B2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xb2b_n C2 B2 GND GND sg13_lv_nmos w=0.15u l=0.13u

* C2 to C3, read wordline width, which sets the far column's split at SAE
xs3a_pl S3A LINE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xs3a_pi S3A C2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xs3a_na S3A LINE S3AN GND sg13_lv_nmos w=0.15u l=0.20u
xs3a_nb S3AN C2 GND GND sg13_lv_nmos w=0.15u l=0.20u
xs3b_p C3 S3A VDD VDD sg13_lv_pmos w=0.15u l=0.20u
xs3b_n C3 S3A GND GND sg13_lv_nmos w=0.30u l=0.13u

* C3 to C4, the read wordline falls below VDD/2 before SAE, so the amplifier's kick does not
* reach the cell; C4 also ends the write wordline
xs4a_pl S4A LINE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xs4a_pi S4A C3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xs4a_na S4A LINE S4AN GND sg13_lv_nmos w=0.15u l=0.26u
xs4a_nb S4AN C3 GND GND sg13_lv_nmos w=0.15u l=0.26u
xs4b_p C4 S4A VDD VDD sg13_lv_pmos w=0.15u l=0.26u
xs4b_n C4 S4A GND GND sg13_lv_nmos w=0.30u l=0.13u

* C4 to C5, sense decision and output latch in a read, wordline off before WREN in a write
xs5a_pl S5A LINE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xs5a_pi S5A C4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xs5a_na S5A LINE S5AN GND sg13_lv_nmos w=0.15u l=0.80u
xs5a_nb S5AN C4 GND GND sg13_lv_nmos w=0.15u l=0.80u
xs5b_p C5 S5A VDD VDD sg13_lv_pmos w=0.15u l=0.80u
xs5b_n C5 S5A GND GND sg13_lv_nmos w=0.30u l=0.13u

* C5 clears the internal clock
xdn_p DONEB C5 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xdn_n DONEB C5 GND GND sg13_lv_nmos w=0.30u l=0.13u

* registered flags
xiw_p WERB WER VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xiw_n WERB WER GND GND sg13_lv_nmos w=0.15u l=0.13u

* ACTIVE follows the registered CS and drives 32 header gates and 16 row wake gates
xa1_p ACTB CSR VDD VDD sg13_lv_pmos w=1.20u l=0.13u
xa1_n ACTB CSR GND GND sg13_lv_nmos w=0.60u l=0.13u
xa2_p ACTIVE ACTB VDD VDD sg13_lv_pmos w=3.0u l=0.13u
xa2_n ACTIVE ACTB GND GND sg13_lv_nmos w=1.5u l=0.13u

* access qualifiers, two gates behind ICLK like LINE, so at the clear they fall two gates before
* any tap: ACC = ICLK & CSR, RDEN = ACC & !WER, WREN_EN = ACC & WER
xqa_pa ACCN ICLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xqa_pb ACCN CSR VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xqa_na ACCN ICLK QA1 GND sg13_lv_nmos w=0.45u l=0.13u
xqa_nb QA1 CSR GND GND sg13_lv_nmos w=0.45u l=0.13u
xqa_ip ACC ACCN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xqa_in ACC ACCN GND GND sg13_lv_nmos w=0.30u l=0.13u
xqr_pa RDENN ICLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xqr_pb RDENN CSR VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xqr_pc RDENN WERB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xqr_na RDENN ICLK QR1 GND sg13_lv_nmos w=0.45u l=0.13u
xqr_nb QR1 CSR QR2 GND sg13_lv_nmos w=0.45u l=0.13u
xqr_nc QR2 WERB GND GND sg13_lv_nmos w=0.45u l=0.13u
xqr_ip RDEN RDENN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xqr_in RDEN RDENN GND GND sg13_lv_nmos w=0.30u l=0.13u
xqw_pa WRENN ICLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xqw_pb WRENN CSR VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xqw_pc WRENN WER VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xqw_na WRENN ICLK QW1 GND sg13_lv_nmos w=0.45u l=0.13u
xqw_nb QW1 CSR QW2 GND sg13_lv_nmos w=0.45u l=0.13u
xqw_nc QW2 WER GND GND sg13_lv_nmos w=0.45u l=0.13u
xqw_ip WREN_EN WRENN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xqw_in WREN_EN WRENN GND GND sg13_lv_nmos w=0.30u l=0.13u

* PCB = ACC & C1, high releases the precharge
xpn_pa PCBN ACC VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xpn_pc PCBN C1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xpn_na PCBN ACC PN1 GND sg13_lv_nmos w=0.45u l=0.13u
xpn_nc PN1 C1 GND GND sg13_lv_nmos w=0.45u l=0.13u
xpb_p PCB PCBN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xpb_n PCB PCBN GND GND sg13_lv_nmos w=1.0u l=0.13u

* end of the wordline: C3 in a read, C4 in a write, ENDB = AOI22
xe_pa EP1 WER VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xe_pb EP1 C4 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xe_pc ENDB WERB EP1 VDD sg13_lv_pmos w=0.60u l=0.13u
xe_pd ENDB C3 EP1 VDD sg13_lv_pmos w=0.60u l=0.13u
xe_na ENDB WER EN1 GND sg13_lv_nmos w=0.30u l=0.13u
xe_nb EN1 C4 GND GND sg13_lv_nmos w=0.30u l=0.13u
xe_nc ENDB WERB EN2 GND sg13_lv_nmos w=0.30u l=0.13u
xe_nd EN2 C3 GND GND sg13_lv_nmos w=0.30u l=0.13u

* WLEN = ACC & C2 & ENDB
xwn_pa WLN ACC VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xwn_pc WLN C2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xwn_pd WLN ENDB VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xwn_na WLN ACC WN1 GND sg13_lv_nmos w=0.90u l=0.13u
xwn_nc WN1 C2 WN2 GND sg13_lv_nmos w=0.90u l=0.13u
xwn_nd WN2 ENDB GND GND sg13_lv_nmos w=0.90u l=0.13u
xwb_p WLEN WLN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xwb_n WLEN WLN GND GND sg13_lv_nmos w=1.0u l=0.13u

* SAE = RDEN & C4; the driver loads 16 tails and 64 reset gates
xsn_pa SAN RDEN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xsn_pd SAN C4 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xsn_na SAN RDEN SN1 GND sg13_lv_nmos w=0.90u l=0.13u
xsn_nd SN1 C4 GND GND sg13_lv_nmos w=0.90u l=0.13u
xsb_p SAE SAN VDD VDD sg13_lv_pmos w=4.0u l=0.13u
xsb_n SAE SAN GND GND sg13_lv_nmos w=2.0u l=0.13u

* WREN = WREN_EN & C1
xrn_pa WRN WREN_EN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xrn_pd WRN C1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xrn_na WRN WREN_EN RN1 GND sg13_lv_nmos w=0.60u l=0.13u
xrn_nd RN1 C1 GND GND sg13_lv_nmos w=0.60u l=0.13u
* The driver loads 32 WREN gates of 1 um and their wiring. Its size places the write's bitline
* fall between WLEN and the wordline: the fall couples about 30 mV into the column VDD rails at
* its peak, so the earlier it starts, the further the rails are off at WLEN (rails_at_wlen, 10 mV),
* and the later, the less of the bitline is down when the wordline opens. 1.4/0.7 um gives 7.4 mV
* and the bitline below 10 % 92 ps before WL15 crosses VDD/2 at ss (74 ps at sf); 2.0/1.0 um gave
* 12.9 mV and 144 ps.
xrb_p WREN WRN VDD VDD sg13_lv_pmos w=1.4u l=0.13u
xrb_n WREN WRN GND GND sg13_lv_nmos w=0.7u l=0.13u
.ends control
