* Novarail row footer, one GND rail
.subckt footer RAIL TUNE ACTIVE GND_LO GND_HI VDD_HI
* select logic on VDD_HI: HISEL high puts the rail on GND_HI
xtinv_p TUNEB TUNE VDD_HI VDD_HI sg13_lv_pmos w=0.30u l=0.13u
xtinv_n TUNEB TUNE GND_LO GND_LO sg13_lv_nmos w=0.15u l=0.13u
* HISEL = NAND(ACTIVE, TUNEB), so standby selects GND_HI whatever TUNE is
* each switch gate is 30 to 40 fF, and the off-current of every logic device in standby
* counts against the leakage limit
xnand_pa HISEL ACTIVE VDD_HI VDD_HI sg13_lv_pmos w=0.15u l=0.13u
xnand_pt HISEL TUNEB VDD_HI VDD_HI sg13_lv_pmos w=0.30u l=0.13u
* the NAND pull-down and the select inverter set the wake time, so they are wide. The
* ROWACT device is off alone in the untuned states, and its off-current grows with width.
xnand_na HISEL ACTIVE NMID GND_LO sg13_lv_nmos w=1.0u l=0.13u
* on in standby, where it costs gate current only, about 0.4 nA per um
xnand_nt NMID TUNEB GND_LO GND_LO sg13_lv_nmos w=1.5u l=0.13u
* off in standby with the whole supply across it: a stack of two leaks less than one
* 0.4 um device, yet charges the 26 um switch gate about twice as fast
xsinv_pl LOSEL HISEL PMID VDD_HI sg13_lv_pmos w=2.4u l=0.13u
xsinv_ph PMID HISEL VDD_HI VDD_HI sg13_lv_pmos w=2.4u l=0.13u
* HISEL falls at wake-up, and this device only loads it there
xsinv_n LOSEL HISEL GND_LO GND_LO sg13_lv_nmos w=0.15u l=0.13u
* switches: sixteen cells read into one rail. The untuned state draws the most
* cell current, so the GND_LO switch sets the slowest state: 20 um let the rail
* rise 35 mV at ff. Its off-current in standby (0.32 nA/um at ff and 70 C) counts
* in full once GND_HI is a net source, so 26 um is as wide as the leakage allows.
* With 100 mV less cell drive in the tuned states, 24 um holds the GND_HI rail to 25 mV.
xsw_lo RAIL LOSEL GND_LO GND_LO sg13_lv_nmos w=26u l=0.13u ng=8
xsw_hi RAIL HISEL GND_HI GND_LO sg13_lv_nmos w=24u l=0.13u ng=8
.ends footer
