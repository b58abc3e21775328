Lecquen lq_oneshot alone: the reset pulse's width when neither Q nor ABORT ends it (the 7 ns bound)
* PDW (lq_holdoff's PD or WAKE) high for the first 3 ns clears the latch (RST = 0, the timers
* restored), then falls. Q is held at {vdd} all along, so QLD never comes; ABORT stays 0. TRIP rises at 10 ns in
* 50 ps and falls 1 ns later (lq_holdoff drops it once RSTB restores its RC node). RST carries
* lq_control (20 fF), RSTB lq_holdoff's gates and wire (10 fF). rst_width_ns: RST through
* {vdd}/2 rising to RST through {vdd}/2 falling, the bound TMX sets. Models, .temp, vdd and the
* cell come from signoff.
VDD vdd 0 {vdd}
VPDW pdw 0 PWL(0 {vdd} 3n {vdd} 3.05n 0)
VTR trip 0 PWL(0 0 10n 0 10.05n {vdd} 11.05n {vdd} 11.1n 0)
VQ q 0 {vdd}
VAB abort 0 0
XO trip q abort pdw rst rstb vdd 0 lq_oneshot
CRST rst 0 20f
CRSTB rstb 0 10f
.control
set num_threads=1
tran 5p 30n 0 10p
let half = v(vdd)[0] / 2
meas tran tr when v(rst)=$&half rise=1
meas tran tf when v(rst)=$&half fall=1
let rst_width_ns = (tf - tr) * 1e9
let rst_end_v = v(rst)[length(v(rst)) - 1]
print rst_width_ns
print rst_end_v
.endc
.end
