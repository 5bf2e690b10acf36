Novarail output latch testbench: SET and RESET to DOUT
* supplies; the bench buffers have their own
vbench VBENCH 0 {vdd}
vvdd VDD 0 {vdd}

* sense outputs rest low; SET pulses at 1 ns, RESET at 3 ns, 100 ps edges
vset set_source 0 pwl(0 0 1n 0 1.1n {vdd} 1.6n {vdd} 1.7n 0)
vreset reset_source 0 pwl(0 0 3n 0 3.1n {vdd} 3.6n {vdd} 3.7n 0)
xbuf_set SET set_source VBENCH 0 sg13g2_buf_2
xbuf_reset RESET reset_source VBENCH 0 sg13g2_buf_2

xoutlatch SET RESET DOUT VDD 0 outlatch

* DOUT drives one kit inverter and its port wire, about 10 um of Metal2 down to the pin on the
* macro's lower edge at 0.2 fF/um (the core's bitlines come to 0.27 fF/um inside the array)
xload dout_load DOUT VBENCH 0 sg13g2_inv_1
cwire DOUT 0 2f

* The latch holds 0 from the previous read; a bistable operating point needs the start given.
.ic v(xoutlatch.q)=0 v(xoutlatch.qb)={vdd}

.control
set num_threads=1
save v(SET) v(RESET) v(DOUT) v(VDD)
tran 2p 5n 0 5p
let last = length(time) - 1
if time[last] < 4.99e-9
  echo Error: transient stopped at $&time[last]
  quit 1
end
let half = v(vdd)[0]/2
let low_start = v(dout)[0] lt half*0.2
if low_start = 0
  echo Error: DOUT did not start low
  quit 1
end
* a failed measure keeps its old value, so each starts negative and is checked
let set_rise = -1
let dout_rise = -1
let reset_rise = -1
let dout_fall = -1
meas tran set_rise when v(set)=$&half rise=1
meas tran dout_rise when v(dout)=$&half rise=1
meas tran reset_rise when v(reset)=$&half rise=1
meas tran dout_fall when v(dout)=$&half fall=1
if set_rise le 0 or dout_rise le 0 or reset_rise le 0 or dout_fall le 0
  echo Error: a crossing of SET, RESET or DOUT is missing
  quit 1
end
if dout_rise le set_rise or dout_fall le reset_rise or dout_rise ge reset_rise
  echo Error: DOUT did not follow SET and then RESET
  quit 1
end
let set_delay = dout_rise - set_rise
let reset_delay = dout_fall - reset_rise
let delay_ns = set_delay*1e9
if reset_delay > set_delay
  let delay_ns = reset_delay*1e9
end
print delay_ns
quit
.endc
.end
