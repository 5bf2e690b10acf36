* Novarail latch-type sense amplifier with gate inputs
.subckt senseamp BL BLB SAE OUT OUTB VDD GND
* tail: 1.5 um decides in about 0.41 ns at ss; a weaker tail lowers the offset a
* little but slows the decision
xtail TAIL SAE GND GND sg13_lv_nmos w=1.5u l=0.13u
* input pair: 2 x 0.4 um gives 4.4 mV of threshold sigma per device, which reaches
* the input one for one, and the lower threshold of the longer channel keeps the
* overdrive near vdd
xin_l XL BL TAIL GND sg13_lv_nmos w=2.0u l=0.40u
xin_r XR BLB TAIL GND sg13_lv_nmos w=2.0u l=0.40u
* cross-coupled latch: a threshold step on a latch NMOS moves the input offset about
* twice as far, so these are the largest devices. Their gate charge is most of the
* amplifier's energy: 3.5 x 0.4 um holds the offset near 35 mV at 3 sigma and costs
* 0.3 pJ a read less than 5 um
xlat_nl OUTN OUTP XL GND sg13_lv_nmos w=3.5u l=0.40u
xlat_nr OUTP OUTN XR GND sg13_lv_nmos w=3.5u l=0.40u
* 1.6 x 0.26 um holds each PMOS share near 1.5 mV sigma at the input
xlat_pl OUTN OUTP VDD VDD sg13_lv_pmos w=1.60u l=0.26u
xlat_pr OUTP OUTN VDD VDD sg13_lv_pmos w=1.60u l=0.26u
* reset of outputs and inner nodes while SAE is low; the latch nodes are back at
* 0.9 vdd about 0.7 ns after SAE falls at ss
xrst_ol OUTN SAE VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xrst_or OUTP SAE VDD VDD sg13_lv_pmos w=0.40u l=0.13u
xrst_xl XL SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
xrst_xr XR SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* output buffers: OUT rises when BL is above BLB, OUTB when below
xbuf_p OUT OUTN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xbuf_n OUT OUTN GND GND sg13_lv_nmos w=0.30u l=0.13u
xbufb_p OUTB OUTP VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xbufb_n OUTB OUTP GND GND sg13_lv_nmos w=0.30u l=0.13u
.ends senseamp
