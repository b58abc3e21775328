Lecquen retrigger: spurious quenches in the 1 us after reset with no photon, hold-off code {sel}
* Released from power-down at 20 ns; one photon at 300 ns; none after. The post script counts, in
* the 1 us after the reset ends, rising edges of Q, of the quench enable QEN and of the anode
* through VDDH/2 (DR5: a loop whose anode never falls still shows on Q and QEN), and prints the
* DR1-DR4 figures: latch state when RST rises, RST-fall minus Q-fall, the pull-up/reset overlap
* and the anode's peak after re-arm.
.include $ROOT/benches/spad.spice
.include $ROOT/benches/drive.spice
.include $ROOT/cells/lq_channel.spice
.include $ROOT/cells/lq_frontend.spice
.param tph1=300n
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
IIB 0 ibias 10u
VPD pdi 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
VS0 s0i 0 {vdd * (sel - 2 * floor(sel / 2))}
VS1 s1i 0 {vdd * floor(sel / 2)}
XDRV pdi s0i s1i pd sel0 sel1 vdd 0 lq_drive
XFE anode ibias pd pd sel0 sel1 qout vdd vddh 0 lq_frontend
CQOUT qout 0 50f
XD anode ph passive 0 lq_spad vex={vddh-0.05}
VPASS passive 0 0
VPH ph 0 PWL(0 0 {tph1} 0 {tph1+50p} 1 {tph1+350p} 1 {tph1+400p} 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 1420n 0 50p
wrdata retrigger.txt v(anode) v(xd.lat) v(xd.iav) v(xfe.xch.q) v(xfe.xch.rst) v(xfe.xch.qen) v(xfe.xch.rstg) v(xfe.xch.xdrv.pug) v(qout)
.endc
.end
