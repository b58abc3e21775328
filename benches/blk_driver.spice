Lecquen lq_driver alone: the anode's rise to 90 % of VDDH into 2.2 pF after QENB_H falls
* The pull-up is first not asked (QENB_H at {vddh}, QENB at {vdd}); RST_H and RSTR stay low (no
* reset). At 5 ns QENB_H falls to 0 in 0.2 ns, as the quench-enable shifter's OUTB does, and QENB
* falls to 0 in 0.1 ns at the same time. The anode starts at 0 V and is held by nothing but its
* 2.2 pF and 100 kohm to VSS: no avalanche current helps the rise. rise_ns is the time from QENB_H
* falling through {vddh}/2 to the anode rising through 90 % of {vddh}. RSTG and RSTS carry the
* reset devices' gates (about 20 fF and 0.1 pF). Models, .temp, vdd, vddh and the cell come from
* signoff.
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VQH qenb_h 0 PWL(0 {vddh} 5n {vddh} 5.2n 0)
VQ qenb 0 PWL(0 {vdd} 5n {vdd} 5.1n 0)
VRH rst_h 0 0
VRR rstr 0 0
XDRV qenb_h rst_h rstr qenb anode rstg rsts puoff rlow vddh vdd 0 lq_driver
CAN anode 0 2.2p
RAN anode 0 100k
CRG rstg 0 20f
CRS rsts 0 100f
CPO puoff 0 5f
CRL rlow 0 5f
.ic v(anode)=0
.control
set num_threads=1
tran 2p 12n 0 5p
let vh = v(vddh)[0]
let h50 = vh / 2
let h90 = 0.9 * vh
meas tran tq when v(qenb_h)=$&h50 fall=1
meas tran ta when v(anode)=$&h90 rise=1
let rise_ns = (ta - tq) * 1e9
let anode_start_mv = v(anode)[0] * 1000
print rise_ns
print anode_start_mv
.endc
.end
