* Novarail access control, stateless pulses from the rising clock edge
.subckt control CLK CSR WER ACTIVE PCB WLEN WREN SAE VDD GND
* delay line; every tap is CLK delayed by an even number of stages, so each
* window is the AND of an early tap and an inverted late tap. A window must be
* shorter than the high phase of CLK: at ss and 0 C, CLK high for 2 ns read 16 bits
* wrong and 2.5 ns read every bit right.
* A self-timed start from a latch was tried and taken out: at ss and 70 C the line
* needs 5.8 ns to C6 and as long again to return, over the 10 ns cycle. The stages
* are minimum width and long channel, since their gate area sets most of the energy
* of the control block.
* CLK to C1, precharge release
xd1a_p D1A CLK VDD VDD sg13_lv_pmos w=0.15u l=0.40u
xd1a_n D1A CLK GND GND sg13_lv_nmos w=0.15u l=0.40u
xd1b_p C1 D1A VDD VDD sg13_lv_pmos w=0.15u l=0.40u
xd1b_n C1 D1A GND GND sg13_lv_nmos w=0.15u l=0.40u

* C1 to C2, wordline start after decode and rail settling. A row woken by its own
* access leaves GND_HI through ROWACT and its footer's select logic, which takes 1.2 ns
* at ss and 0 C on the drawn core; with 1 um stages WLEN rose 0.1 ns too early and the
* rail was 59 mV off. 1.2 um stages add about 0.4 ns and still end the precharge
* window (C6) before CLK falls at ss.
xd2a_p D2A C1 VDD VDD sg13_lv_pmos w=0.15u l=1.20u
xd2a_n D2A C1 GND GND sg13_lv_nmos w=0.15u l=1.20u
xd2b_p C2 D2A VDD VDD sg13_lv_pmos w=0.15u l=1.20u
xd2b_n C2 D2A GND GND sg13_lv_nmos w=0.15u l=1.20u

* C2 to C3, read wordline width and sense enable. At 0.34 um the split of the far column
* at SAE was 119 to 121 mV at ss and 0 C against the 120 mV budget; 0.40 um stages keep the
* wordline on about 0.1 ns longer, for 214 to 222 mV there.
xd3a_p D3A C2 VDD VDD sg13_lv_pmos w=0.15u l=0.40u
xd3a_n D3A C2 GND GND sg13_lv_nmos w=0.15u l=0.40u
xd3b_p C3 D3A VDD VDD sg13_lv_pmos w=0.15u l=0.40u
xd3b_n C3 D3A GND GND sg13_lv_nmos w=0.15u l=0.40u

* C3 to C4, end of the write wordline
xd4a_p D4A C3 VDD VDD sg13_lv_pmos w=0.15u l=0.80u
xd4a_n D4A C3 GND GND sg13_lv_nmos w=0.15u l=0.80u
xd4b_p C4 D4A VDD VDD sg13_lv_pmos w=0.15u l=0.80u
xd4b_n C4 D4A GND GND sg13_lv_nmos w=0.15u l=0.80u

* C4 to C5, write driver off after the wordline has fallen. The wordline falls about
* 0.26 ns after WLEN at sf, through the row NAND3 and its driver, so 0.4 um stages let
* WREN fall first and the write ended on floating bitlines; 1 um stages keep it on
* until the wordline is off.
xd5a_p D5A C4 VDD VDD sg13_lv_pmos w=0.15u l=1.00u
xd5a_n D5A C4 GND GND sg13_lv_nmos w=0.15u l=1.00u
xd5b_p C5 D5A VDD VDD sg13_lv_pmos w=0.15u l=1.00u
xd5b_n C5 D5A GND GND sg13_lv_nmos w=0.15u l=1.00u

* C5 to C6, precharge back on once the write driver has let go
xd6a_p D6A C5 VDD VDD sg13_lv_pmos w=0.15u l=0.40u
xd6a_n D6A C5 GND GND sg13_lv_nmos w=0.15u l=0.40u
xd6b_p C6 D6A VDD VDD sg13_lv_pmos w=0.15u l=0.40u
xd6b_n C6 D6A GND GND sg13_lv_nmos w=0.15u l=0.40u

* inverted late taps and read flag
xi5_p C5B C5 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xi5_n C5B C5 GND GND sg13_lv_nmos w=0.15u l=0.13u
xi6_p C6B C6 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xi6_n C6B C6 GND GND sg13_lv_nmos w=0.15u l=0.13u
xiw_p WERB WER VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xiw_n WERB WER GND GND sg13_lv_nmos w=0.15u l=0.13u

* ACTIVE follows the registered CS and drives 64 header and footer gates
xa1_p ACTB CSR VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xa1_n ACTB CSR GND GND sg13_lv_nmos w=0.30u l=0.13u
xa2_p ACTIVE ACTB VDD VDD sg13_lv_pmos w=3.0u l=0.13u
xa2_n ACTIVE ACTB GND GND sg13_lv_nmos w=1.5u l=0.13u

* PCB = CSR & C1 & !C6
xpn_pa PCBN CSR VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xpn_pb PCBN C1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xpn_pc PCBN C6B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xpn_na PCBN CSR PN1 GND sg13_lv_nmos w=0.45u l=0.13u
xpn_nb PN1 C1 PN2 GND sg13_lv_nmos w=0.45u l=0.13u
xpn_nc PN2 C6B GND GND sg13_lv_nmos w=0.45u l=0.13u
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

* WLEN = CSR & C2 & ENDB
xwn_pa WLN CSR VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xwn_pb WLN C2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xwn_pc WLN ENDB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xwn_na WLN CSR WN1 GND sg13_lv_nmos w=0.45u l=0.13u
xwn_nb WN1 C2 WN2 GND sg13_lv_nmos w=0.45u l=0.13u
xwn_nc WN2 ENDB GND GND sg13_lv_nmos w=0.45u l=0.13u
xwb_p WLEN WLN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xwb_n WLEN WLN GND GND sg13_lv_nmos w=1.0u l=0.13u

* SAE = CSR & !WER & C3 & !C6
xsn_pa SAN CSR VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xsn_pb SAN WERB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xsn_pc SAN C3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xsn_pd SAN C6B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xsn_na SAN CSR SN1 GND sg13_lv_nmos w=0.60u l=0.13u
xsn_nb SN1 WERB SN2 GND sg13_lv_nmos w=0.60u l=0.13u
xsn_nc SN2 C3 SN3 GND sg13_lv_nmos w=0.60u l=0.13u
xsn_nd SN3 C6B GND GND sg13_lv_nmos w=0.60u l=0.13u
xsb_p SAE SAN VDD VDD sg13_lv_pmos w=4.0u l=0.13u
xsb_n SAE SAN GND GND sg13_lv_nmos w=2.0u l=0.13u

* WREN = CSR & WER & C1 & !C5
xrn_pa WRN CSR VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xrn_pb WRN WER VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xrn_pc WRN C1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xrn_pd WRN C5B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xrn_na WRN CSR RN1 GND sg13_lv_nmos w=0.60u l=0.13u
xrn_nb RN1 WER RN2 GND sg13_lv_nmos w=0.60u l=0.13u
xrn_nc RN2 C1 RN3 GND sg13_lv_nmos w=0.60u l=0.13u
xrn_nd RN3 C5B GND GND sg13_lv_nmos w=0.60u l=0.13u
xrb_p WREN WRN VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xrb_n WREN WRN GND GND sg13_lv_nmos w=1.0u l=0.13u
.ends control
