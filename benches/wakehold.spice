Lecquen wake hold-off: the first hold-off after a wake, photon just after or inside the wake reset
* Power-down until 20 ns, hold-off code {sel}. The chip arms the channel at every LED flash, so the
* first photon after a wake is the common case. Pass 1 fires no photon: it finds the wake reset's
* times, the anode's fall under it (tfl: through 10 % of VDDH) and RSTG's fall (twr: through
* VDDH/2, the reset device let go). Pass 2 fires one photon 2 ns after twr (the channel just
* re-armed, lq_control's WAKE may still be high). Pass 3 fires one photon 1 ns after tfl: the
* anode re-armed and the wake reset still on, so its avalanche starts in the reset's tail, lifts
* the anode against the weak device and aborts the reset (ABORT) before the wake's own timer ends
* it. The post script measures the hold-off that follows each photon at the anode, as the holdoff
* bench does, and prints the worse error from the nominal 20 + 10 x {sel} ns; it also prints
* where the RC starts against the anode's rise and VTH / VDD at the avalanche's onset (5/8 once
* the divider has settled).
.include $ROOT/benches/spad.spice
.include $ROOT/benches/drive.spice
.include $ROOT/cells/lq_frontend.spice
.param tph=1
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
VPH ph 0 PWL(0 0 {tph} 0 {tph+50p} 1 {tph+350p} 1 {tph+400p} 0)
.csparam nomv={20n + 10n * sel}
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vddh) v(anode) v(xd.iav) v(xfe.xch.rstg) v(xfe.xch.xhld_rcn) v(xfe.xch.xhld_vth) v(xfe.xch.xhld_chg)
* pass 1: no photon; the slowest wake reset (ss, 70 C) ends about 250 ns into the run
tran 20p 320n 0 200p
let lo = v(vddh)[0] * 0.1
let half = v(vddh)[0] / 2
meas tran tfl when v(anode)=$&lo fall=1 from=21n
meas tran twr when v(xfe.xch.rstg)=$&half fall=1 from=21n
let tp2 = twr + 2n
let tp3 = tfl + 1n
let tend = twr + 1.4 * nomv + 25n
print tfl twr
* the times as shell variables: a vector lives in its plot, and each tran makes a new plot
set tp2s = $&tp2
set tp3s = $&tp3
set tends = $&tend
alterparam tph = $tp2s
reset
tran 20p $tends 0 200p
wrdata pass2.txt v(vdd) v(anode) v(xd.iav) v(xfe.xch.rstg) v(xfe.xch.xhld_rcn) v(xfe.xch.xhld_vth) v(xfe.xch.xhld_chg)
alterparam tph = $tp3s
reset
tran 20p $tends 0 200p
wrdata pass3.txt v(vdd) v(anode) v(xd.iav) v(xfe.xch.rstg) v(xfe.xch.xhld_rcn) v(xfe.xch.xhld_vth) v(xfe.xch.xhld_chg)
.endc
.end
