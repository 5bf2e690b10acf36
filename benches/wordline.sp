Novarail row driver testbench: far-end wordline rise of one row from WLEN
* The row's load is its 16 bitcells (schematic, bitlines held at VDD_HI) on an RC ladder of
* 16 sections that stands for the core's wordline WL15 as extracted: 25.25 fF of wiring over
* 55.02 um of 0.2 um Metal3, at the corner's Metal3 sheet resistance (wl_sheet, ohm a square).

* supplies; the bench buffers and loads have their own
vbench VBENCH 0 {vdd}
vvdd VDD 0 {vdd}
vvdd_hi VDD_HI 0 {vdd}

* predecodes at the start, ACTIVE at 0.5 ns, the WLEN pulse from 1.5 to 3 ns
vsel sel_src 0 pwl(0 0 0.2n 0 0.3n {vdd})
voff off_src 0 0
vactive active_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
vwlen wlen_src 0 pwl(0 0 1.5n 0 1.6n {vdd} 3n {vdd} 3.1n 0)
xbuf_p0 P0 sel_src VBENCH 0 sg13g2_buf_2
xbuf_p1 P1 sel_src VBENCH 0 sg13g2_buf_2
xbuf_off POFF off_src VBENCH 0 sg13g2_buf_2
xbuf_active ACTIVE active_src VBENCH 0 sg13g2_buf_2
xbuf_wlen WLEN wlen_src VBENCH 0 sg13g2_buf_2

* the selected row, and the other 15 rows on WLEN and ACTIVE as in the macro
xrow P0 P1 WLEN ACTIVE WL ROWACT VDD GND rowdriver
xrow1 POFF POFF WLEN ACTIVE WL1 ROWACT1 VDD GND rowdriver
xrow2 POFF POFF WLEN ACTIVE WL2 ROWACT2 VDD GND rowdriver
xrow3 POFF POFF WLEN ACTIVE WL3 ROWACT3 VDD GND rowdriver
xrow4 POFF POFF WLEN ACTIVE WL4 ROWACT4 VDD GND rowdriver
xrow5 POFF POFF WLEN ACTIVE WL5 ROWACT5 VDD GND rowdriver
xrow6 POFF POFF WLEN ACTIVE WL6 ROWACT6 VDD GND rowdriver
xrow7 POFF POFF WLEN ACTIVE WL7 ROWACT7 VDD GND rowdriver
xrow8 POFF POFF WLEN ACTIVE WL8 ROWACT8 VDD GND rowdriver
xrow9 POFF POFF WLEN ACTIVE WL9 ROWACT9 VDD GND rowdriver
xrow10 POFF POFF WLEN ACTIVE WL10 ROWACT10 VDD GND rowdriver
xrow11 POFF POFF WLEN ACTIVE WL11 ROWACT11 VDD GND rowdriver
xrow12 POFF POFF WLEN ACTIVE WL12 ROWACT12 VDD GND rowdriver
xrow13 POFF POFF WLEN ACTIVE WL13 ROWACT13 VDD GND rowdriver
xrow14 POFF POFF WLEN ACTIVE WL14 ROWACT14 VDD GND rowdriver
xrow15 POFF POFF WLEN ACTIVE WL15 ROWACT15 VDD GND rowdriver
xload_rowact rowact_load ROWACT VBENCH 0 sg13g2_inv_1

* wordline: 16 sections, each a cell and its share of the wire
.param wl_r = {wl_sheet * 55.02 / 0.2 / 16}
.param wl_c = {25.25f / 16}
r1 WL w1 {wl_r}
r2 w1 w2 {wl_r}
r3 w2 w3 {wl_r}
r4 w3 w4 {wl_r}
r5 w4 w5 {wl_r}
r6 w5 w6 {wl_r}
r7 w6 w7 {wl_r}
r8 w7 w8 {wl_r}
r9 w8 w9 {wl_r}
r10 w9 w10 {wl_r}
r11 w10 w11 {wl_r}
r12 w11 w12 {wl_r}
r13 w12 w13 {wl_r}
r14 w13 w14 {wl_r}
r15 w14 w15 {wl_r}
r16 w15 w16 {wl_r}
c1 w1 0 {wl_c}
c2 w2 0 {wl_c}
c3 w3 0 {wl_c}
c4 w4 0 {wl_c}
c5 w5 0 {wl_c}
c6 w6 0 {wl_c}
c7 w7 0 {wl_c}
c8 w8 0 {wl_c}
c9 w9 0 {wl_c}
c10 w10 0 {wl_c}
c11 w11 0 {wl_c}
c12 w12 0 {wl_c}
c13 w13 0 {wl_c}
c14 w14 0 {wl_c}
c15 w15 0 {wl_c}
c16 w16 0 {wl_c}

* bitcells on untuned rails; each bitline has its own source at the VDD_HI level
.include $ROOT/spice/bitcell.spice
vbl BL 0 {vdd}
vblb BLB 0 {vdd}
xcell0 BL BLB w1 VDD_HI VDD_HI GND GND VDD_HI GND bitcell
xcell1 BL BLB w2 VDD_HI VDD_HI GND GND VDD_HI GND bitcell
xcell2 BL BLB w3 VDD_HI VDD_HI GND GND VDD_HI GND bitcell
xcell3 BL BLB w4 VDD_HI VDD_HI GND GND VDD_HI GND bitcell
xcell4 BL BLB w5 VDD_HI VDD_HI GND GND VDD_HI GND bitcell
xcell5 BL BLB w6 VDD_HI VDD_HI GND GND VDD_HI GND bitcell
xcell6 BL BLB w7 VDD_HI VDD_HI GND GND VDD_HI GND bitcell
xcell7 BL BLB w8 VDD_HI VDD_HI GND GND VDD_HI GND bitcell
xcell8 BL BLB w9 VDD_HI VDD_HI GND GND VDD_HI GND bitcell
xcell9 BL BLB w10 VDD_HI VDD_HI GND GND VDD_HI GND bitcell
xcell10 BL BLB w11 VDD_HI VDD_HI GND GND VDD_HI GND bitcell
xcell11 BL BLB w12 VDD_HI VDD_HI GND GND VDD_HI GND bitcell
xcell12 BL BLB w13 VDD_HI VDD_HI GND GND VDD_HI GND bitcell
xcell13 BL BLB w14 VDD_HI VDD_HI GND GND VDD_HI GND bitcell
xcell14 BL BLB w15 VDD_HI VDD_HI GND GND VDD_HI GND bitcell
xcell15 BL BLB w16 VDD_HI VDD_HI GND GND VDD_HI GND bitcell

* The deck starts from these levels without an operating point, and every edge comes after
* the first nanosecond, once the row drivers have settled.
.ic v(xcell0.d)=0 v(xcell0.db)={vdd} v(xcell1.d)=0 v(xcell1.db)={vdd}
.ic v(xcell2.d)=0 v(xcell2.db)={vdd} v(xcell3.d)=0 v(xcell3.db)={vdd}
.ic v(xcell4.d)=0 v(xcell4.db)={vdd} v(xcell5.d)=0 v(xcell5.db)={vdd}
.ic v(xcell6.d)=0 v(xcell6.db)={vdd} v(xcell7.d)=0 v(xcell7.db)={vdd}
.ic v(xcell8.d)=0 v(xcell8.db)={vdd} v(xcell9.d)=0 v(xcell9.db)={vdd}
.ic v(xcell10.d)=0 v(xcell10.db)={vdd} v(xcell11.d)=0 v(xcell11.db)={vdd}
.ic v(xcell12.d)=0 v(xcell12.db)={vdd} v(xcell13.d)=0 v(xcell13.db)={vdd}
.ic v(xcell14.d)=0 v(xcell14.db)={vdd} v(xcell15.d)=0 v(xcell15.db)={vdd}

.control
set num_threads=1
save v(VDD) v(WLEN) v(w16)
tran 2p 4n 0 2p uic
meas tran supply find v(VDD) at=1n
let half = supply/2
meas tran rise trig v(WLEN) val=$&half rise=1 td=1n targ v(w16) val=$&half rise=1 td=1n
let wl_rise_ps = rise*1e12
echo wl_rise_ps = $&wl_rise_ps
.endc
.end
