Lecquen lq_level_shifter alone: the fast edge, IN rising to OUTB falling
* IN and INB are complementary 0 / {vdd} steps of 0.1 ns (1.8 V logic): IN low first (OUTB at
* {vddh}), IN rising at 2 ns, back low at 6 ns, rising again at 10 ns. OUTB carries what the driver's
* input presents: its first inverter (XI1P 6/0.5 and XI1N 2/0.5, thick oxide, at {vddh}) and the
* wire to it (8 fF, the estimate from before the channel's top was drawn; the drawn top's own wire
* on QENB_H is about 3 fF). fast_edge_ns is the worse of the two rising edges, from IN
* through {vdd}/2 to OUTB falling through {vddh}/2; slow_edge_ns (IN falling to OUTB rising) is
* printed for the record. Models, .temp, vdd, vddh and the cell come from signoff.
VDDH vddh 0 {vddh}
VIN in 0 PWL(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 10n 0 10.1n {vdd})
VINB inb 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 6n 0 6.1n {vdd} 10n {vdd} 10.1n 0)
XLS in inb out outb vddh 0 lq_level_shifter
* the driver's first inverter and its wire
XI1P a1 outb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
XI1N a1 outb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
CWQH outb 0 8f
.control
set num_threads=1
tran 2p 14n 0 5p
let vh = v(vddh)[0] / 2
let vl = v(inb)[0] / 2
meas tran ti1 when v(in)=$&vl rise=1
meas tran to1 when v(outb)=$&vh fall=1
meas tran ti2 when v(in)=$&vl fall=1
meas tran to2 when v(outb)=$&vh rise=1
meas tran ti3 when v(in)=$&vl rise=2
meas tran to3 when v(outb)=$&vh fall=2
let fast1 = (to1 - ti1) * 1e9
let fast2 = (to3 - ti3) * 1e9
let fast_edge_ns = fast1
if fast2 > fast1
  let fast_edge_ns = fast2
end
let slow_edge_ns = (to2 - ti2) * 1e9
print fast_edge_ns
print slow_edge_ns
.endc
.end
