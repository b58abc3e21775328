Lecquen hold-off: anode 50 %-to-50 % of VDDH after one photon, hold-off code {sel}
* Released from power-down at 20 ns; one photon at 300 ns on the armed channel. The post script
* prints the hold-off, its error from the nominal 20 + 10 x sel ns, and its RC part (the RC node
* from the start of its charge to the recovery inverter's switching) and the fixed rest (DR9).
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
tran 20p 390n 0 50p
wrdata holdoff.txt v(anode) v(xd.lat) v(xfe.xch.q) v(xfe.xch.rst) v(xfe.xch.xhld.rcn) v(xfe.xch.xhld.tripb) v(sel0) v(sel1)
.endc
.end
