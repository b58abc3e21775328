Lecquen block bench: lq_bias alone, VREF with 10 uA into IBIAS and PD low
* Row: signoff/lq_bias.toml, blk_bias.vref_mv (VREF = 0.20 V nominal, architecture.md; a +-10 %
* window, the specification naming no tighter one). Models, .temp, vdd and the cell (schematic or
* extracted) come from signoff.
* A settled transient: the bench's current source pushes 10 uA into IBIAS from t = 0 with PD low;
* VREF is averaged over 1.5-2 us (the copy and the 0.5 pF MIM settle within about 0.2 us).
* VBN carries no load here, as in the channel (gates only).

VDD vdd 0 {vdd}
IB 0 ibias 10u
VPD pd 0 0
XB ibias pd vbn vref vdd 0 lq_bias

.control
set num_threads=1
tran 1n 2u 0 5n
meas tran vref_v avg v(vref) from=1.5u to=2u
meas tran vibias_v avg v(ibias) from=1.5u to=2u
let vref_mv = vref_v*1000
let vibias_mv = vibias_v*1000
print vref_mv
print vibias_mv
.endc
.end
