Lecquen lq_holdoff alone: the RC timer's delay, Q rising to TRIP rising, at hold-off code {sel}
* RSTB high, PD and WAKE low from the start (the divider settled at the operating point); Q low
* (RC node restored), then rising at 5 ns in 0.05 ns. SEL1:SEL0 from {sel}. TRIP carries
* lq_oneshot's latch input (a 2/0.25 pfet and a 1/0.15 nfet gate) and its wire: 10 fF; PDW
* lq_oneshot's clear (a 2/0.25 pfet and a 1.5/0.15 nfet gate) and its wire: 10 fF.
* delay_ns: Q through {vdd}/2 to TRIP through {vdd}/2. error_pct: against the delay at tt on
* which the channel's codes were centred (nominal below: the schematic with XRT l=15 and its
* earlier caps, 6.98..14.01 um, on this deck with --schematic at tt, 27 C, 1.8 V); the caps are
* now centred on the drawn channel's spread over the corners (cells/lq_holdoff.spice), whose top
* adds to the fixed part outside this block, and the drawn block is 11.8 % (code 0) to 3.1 % (code
* 3) short of it. Models, .temp, vdd and the cell come from signoff.
.param nom0=16.352 nom1=26.136 nom2=35.856 nom3=45.488
VDD vdd 0 {vdd}
VQ q 0 PWL(0 0 5n 0 5.05n {vdd})
VRSTB rstb 0 {vdd}
VPD pd 0 0
VWK wake 0 0
VS0 sel0 0 {vdd * (sel - 2 * floor(sel / 2))}
VS1 sel1 0 {vdd * floor(sel / 2)}
XH q rstb sel0 sel1 pd wake trip pdw vdd 0 lq_holdoff
CTRIP trip 0 10f
CPDW pdw 0 10f
.csparam selv={sel}
.csparam nomv={(sel < 0.5) * nom0 + (sel > 0.5) * (sel < 1.5) * nom1 + (sel > 1.5) * (sel < 2.5) * nom2 + (sel > 2.5) * nom3}
.control
set num_threads=1
let tend = 5n + 1.6 * (20n + 10n * selv)
tran 10p $&tend 0 20p
let half = v(vdd)[0] / 2
meas tran tq when v(q)=$&half rise=1
meas tran tt when v(trip)=$&half rise=1
let delay_ns = (tt - tq) * 1e9
let error_pct = 100 * (delay_ns - nomv) / nomv
print delay_ns
print error_pct
.endc
.end
