Lecquen lq_control alone: the quench enable's delay, Q rising to QEN rising
* The wake is over: the bias-settle timer has run out (SN at {vdd}) and the wake reset is done
* (WDONE = 1, WDONEN = 0), set as initial conditions so that the deck starts there and not through
* a 200 ns run-in. RST, PD, PUOFF and RLOW are 0, so that REQ = 0, TD = 0, HOLD = 0 and Y = 1: the
* gate QENB = not ((Q and Y) or HOLD) passes Q. Q rises at 2 ns in 50 ps (the comparator's output
* inverter). QEN carries the quench shifter's MN1 gate (nfet_g5v0d10v5 10/0.5, 2 fingers), QENB its
* MN2 gate (8/0.5) and lq_driver's XOI gate (pfet 0.42/0.25), each with 5 fF of wire.
* qen_delay_ns: Q through {vdd}/2 rising to QEN through {vdd}/2 rising. Models, .temp, vdd and the
* cell come from signoff.
VDD vdd 0 {vdd}
VQ q 0 PWL(0 0 2n 0 2.05n {vdd})
VRST rst 0 0
VPD pd 0 0
VPO puoff 0 0
VRL rlow 0 0
XC q rst pd puoff rlow qen qenb rstr rstrb qout wake abort pre vdd 0 lq_control
XLQ 0 qen 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
XLQB 0 qenb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
XLOI 0 qenb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
CWQ qen 0 5f
CWQB qenb 0 5f
.ic v(xc.sn)={vdd} v(xc.wdone)={vdd} v(xc.wdonen)=0
.control
set num_threads=1
tran 2p 5n 0 5p
let half = v(vdd)[0] / 2
meas tran tq when v(q)=$&half rise=1
meas tran te when v(qen)=$&half rise=1
let qen_delay_ns = (te - tq) * 1e9
let qen_end_v = v(qen)[length(v(qen)) - 1]
print qen_delay_ns
print qen_end_v
.endc
.end
