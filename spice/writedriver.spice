* Novarail write driver: an NMOS stack on each bitline pulls the side that is to hold 0 low while
* WREN is high; the other bitline keeps its precharge and floats
.subckt writedriver BL BLB DIN WREN VDD GND
* DINB for the BL stack; minimum inverter, it drives one 1 um gate
xdinv_p DINB DIN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xdinv_n DINB DIN GND GND sg13_lv_nmos w=0.15u l=0.13u

* BL stack: the WREN device sits on the bitline, so that a change of DIN between writes moves
* only the inner node NBL and never the bitline. 1 um each pulls BL through 16 cells' PG to 10 %
* of VDD in about 0.12 ns at sf. 0.13 um long: 0.3 um WREN devices loaded WREN enough to meet
* rails_at_wlen without resizing the control's WREN driver, but the kit's lower threshold at that
* length put the macro's standby leakage at ff over its limit.
xbl_en BL WREN NBL GND sg13_lv_nmos w=1.0u l=0.13u
xbl_d NBL DINB GND GND sg13_lv_nmos w=1.0u l=0.13u

* BLB stack, the complement: pulls BLB low when DIN is high
xblb_en BLB WREN NBLB GND sg13_lv_nmos w=1.0u l=0.13u
xblb_d NBLB DIN GND GND sg13_lv_nmos w=1.0u l=0.13u
.ends writedriver
