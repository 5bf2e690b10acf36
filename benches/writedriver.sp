Novarail write driver testbench: a column's bitline pulled low after WREN rises
.include spice/bitcell.spice
* supplies; the bench buffers have their own
vbench VBENCH 0 {vdd}
vvdd VDD 0 {vdd}
vvdd_hi VDD_HI 0 {vdd}

* DIN low for the first write and high for the second; WREN high from 1 to 2 ns and 4 to 5 ns
vdin din_source 0 pwl(0 0 3n 0 3.1n {vdd})
vwren wren_source 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 4n 0 4.1n {vdd} 5n {vdd} 5.1n 0)
xbuf_din DIN din_source VBENCH 0 sg13g2_buf_2
xbuf_wren WREN wren_source VBENCH 0 sg13g2_buf_2

xwritedriver BL BLB DIN WREN VDD 0 writedriver

* Column load: sixteen cells on their schematic with their wordlines low and the wire of the drawn core
* (BL15 7.1 fF, BLB15 7.5 fF). The cells hold 1 on the BL side, which leaks against the
* first pull-down.
xcell0 BL BLB 0 VDD_HI VDD_HI 0 0 VDD_HI 0 bitcell
xcell1 BL BLB 0 VDD_HI VDD_HI 0 0 VDD_HI 0 bitcell
xcell2 BL BLB 0 VDD_HI VDD_HI 0 0 VDD_HI 0 bitcell
xcell3 BL BLB 0 VDD_HI VDD_HI 0 0 VDD_HI 0 bitcell
xcell4 BL BLB 0 VDD_HI VDD_HI 0 0 VDD_HI 0 bitcell
xcell5 BL BLB 0 VDD_HI VDD_HI 0 0 VDD_HI 0 bitcell
xcell6 BL BLB 0 VDD_HI VDD_HI 0 0 VDD_HI 0 bitcell
xcell7 BL BLB 0 VDD_HI VDD_HI 0 0 VDD_HI 0 bitcell
xcell8 BL BLB 0 VDD_HI VDD_HI 0 0 VDD_HI 0 bitcell
xcell9 BL BLB 0 VDD_HI VDD_HI 0 0 VDD_HI 0 bitcell
xcell10 BL BLB 0 VDD_HI VDD_HI 0 0 VDD_HI 0 bitcell
xcell11 BL BLB 0 VDD_HI VDD_HI 0 0 VDD_HI 0 bitcell
xcell12 BL BLB 0 VDD_HI VDD_HI 0 0 VDD_HI 0 bitcell
xcell13 BL BLB 0 VDD_HI VDD_HI 0 0 VDD_HI 0 bitcell
xcell14 BL BLB 0 VDD_HI VDD_HI 0 0 VDD_HI 0 bitcell
xcell15 BL BLB 0 VDD_HI VDD_HI 0 0 VDD_HI 0 bitcell
cwire_bl BL 0 7.1f
cwire_blb BLB 0 7.5f

* both bitlines precharged when the first write starts
.ic v(BL)={vdd} v(BLB)={vdd}
* the inner node of a stack whose two devices are both off (BLB's at the start) rests near GND
* on leakage; without this hint the operating point at ss needed gmin stepping
.nodeset v(xwritedriver.nbl)=0 v(xwritedriver.nblb)=0
.ic v(xcell0.d)={vdd} v(xcell0.db)=0 v(xcell1.d)={vdd} v(xcell1.db)=0
.ic v(xcell2.d)={vdd} v(xcell2.db)=0 v(xcell3.d)={vdd} v(xcell3.db)=0
.ic v(xcell4.d)={vdd} v(xcell4.db)=0 v(xcell5.d)={vdd} v(xcell5.db)=0
.ic v(xcell6.d)={vdd} v(xcell6.db)=0 v(xcell7.d)={vdd} v(xcell7.db)=0
.ic v(xcell8.d)={vdd} v(xcell8.db)=0 v(xcell9.d)={vdd} v(xcell9.db)=0
.ic v(xcell10.d)={vdd} v(xcell10.db)=0 v(xcell11.d)={vdd} v(xcell11.db)=0
.ic v(xcell12.d)={vdd} v(xcell12.db)=0 v(xcell13.d)={vdd} v(xcell13.db)=0
.ic v(xcell14.d)={vdd} v(xcell14.db)=0 v(xcell15.d)={vdd} v(xcell15.db)=0

.control
set num_threads=1
save v(WREN) v(BL) v(BLB) v(VDD)
tran 2p 6n 0 5p
let last = length(time) - 1
if time[last] < 5.99e-9
  echo Error: transient stopped at $&time[last]
  quit 1
end
let half = v(vdd)[0]/2
let low = v(vdd)[0]/10
* a failed measure keeps its old value, so each starts negative and is checked
let wren_first = -1
let wren_second = -1
let bl_low = -1
let blb_low = -1
meas tran wren_first when v(wren)=$&half rise=1
meas tran wren_second when v(wren)=$&half rise=2
meas tran bl_low when v(bl)=$&low fall=1
meas tran blb_low when v(blb)=$&low fall=1
if wren_first le 0 or wren_second le 0 or bl_low le 0 or blb_low le 0
  echo Error: a crossing of WREN, BL or BLB is missing
  quit 1
end
if bl_low le wren_first or bl_low ge wren_second or blb_low le wren_second
  echo Error: the bitlines did not fall in their own writes
  quit 1
end
let bl_fall = bl_low - wren_first
let blb_fall = blb_low - wren_second
let fall_ns = bl_fall*1e9
if blb_fall > bl_fall
  let fall_ns = blb_fall*1e9
end
print fall_ns
quit
.endc
.end
