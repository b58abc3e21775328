Lecquen lq_reset alone: the anode's fall from VDDH to below trip- when the reset gates rise
* The anode (2.2 pF, the diode off) starts at {vddh}. At 1 ns both gates rise to {vddh} in
* 0.1 ns: RSTS as a 0.8 ns pulse (50 % to 50 %), RSTG held. fall_ns is the time from the gates'
* 50 % crossing to the anode's crossing of 0.18 V (trip- taken low). Models, .temp, vdd, vddh and
* the cell come from signoff.
VRS rsts 0 PWL(0 0 1n 0 1.1n {vddh} 1.8n {vddh} 1.9n 0)
VRG rstg 0 PWL(0 0 1n 0 1.1n {vddh})
CAN anode 0 2.2p
XR rsts rstg anode 0 lq_reset
.ic v(anode)={vddh}
.control
set num_threads=1
tran 2p 6n 0 5p
let half = v(rstg)[length(v(rstg)) - 1] / 2
meas tran tg when v(rstg)=$&half rise=1
meas tran ta when v(anode)=0.18 fall=1
let fall_ns = (ta - tg) * 1e9
let anode_end_mv = v(anode)[length(v(anode)) - 1] * 1000
print fall_ns
print anode_end_mv
.endc
.end
