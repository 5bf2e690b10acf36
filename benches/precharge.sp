Novarail precharge testbench: restore of a column after a write left BL at ground
.include spice/bitcell.spice
* supplies; the bench buffer has its own
vbench VBENCH 0 {vdd}
vvdd_hi VDD_HI 0 {vdd}

* PCB through a kit buffer, falling at 1 ns with a 100 ps edge
vpcb pcb_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xbuf_pcb PCB pcb_source VBENCH 0 sg13g2_buf_2

xprecharge BL BLB PCB VDD_HI precharge

* Column load: sixteen cells on their schematic with their wordlines low and the wire of the drawn core
* (BL15 7.1 fF, BLB15 7.5 fF). Every cell holds 0 on the BL side, so all sixteen
* access devices leak against the rising BL.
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

.ic v(BL)=0 v(BLB)={vdd}
.ic v(xcell0.d)=0 v(xcell0.db)={vdd} v(xcell1.d)=0 v(xcell1.db)={vdd}
.ic v(xcell2.d)=0 v(xcell2.db)={vdd} v(xcell3.d)=0 v(xcell3.db)={vdd}
.ic v(xcell4.d)=0 v(xcell4.db)={vdd} v(xcell5.d)=0 v(xcell5.db)={vdd}
.ic v(xcell6.d)=0 v(xcell6.db)={vdd} v(xcell7.d)=0 v(xcell7.db)={vdd}
.ic v(xcell8.d)=0 v(xcell8.db)={vdd} v(xcell9.d)=0 v(xcell9.db)={vdd}
.ic v(xcell10.d)=0 v(xcell10.db)={vdd} v(xcell11.d)=0 v(xcell11.db)={vdd}
.ic v(xcell12.d)=0 v(xcell12.db)={vdd} v(xcell13.d)=0 v(xcell13.db)={vdd}
.ic v(xcell14.d)=0 v(xcell14.db)={vdd} v(xcell15.d)=0 v(xcell15.db)={vdd}

* Restored: both bitlines within 20 mV of VDD_HI and within 5 mV of each other, from the
* last sample at which either condition was still open. BLB first dips as the equaliser
* shares BL's charge, so its own crossing is not enough.
.control
set num_threads=1
save v(PCB) v(BL) v(BLB) v(VDD_HI)
tran 2p 5n 0 5p
let last = length(time) - 1
if time[last] < 4.99e-9
  echo Error: transient stopped at $&time[last]
  quit 1
end
let supply = v(vdd_hi)[0]
let half = supply/2
* a failed measure keeps its old value, so it starts negative and is checked
let pcb_fall = -1
meas tran pcb_fall when v(pcb)=$&half fall=1
if pcb_fall le 0
  echo Error: PCB did not fall
  quit 1
end
let open = (v(bl) lt supply - 0.02) + (v(blb) lt supply - 0.02) + (abs(v(blb) - v(bl)) gt 0.005)
if open[last] > 0
  echo Error: bitlines not restored by the end of the run
  quit 1
end
let restore_ns = (vecmax(time*(open gt 0)) - pcb_fall)*1e9
print restore_ns
quit
.endc
.end
