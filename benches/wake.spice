Lecquen wake: power-down release to the first valid quench
* Power-down until 20 ns, hold-off code 3 (50 ns). Pass 1: photons every 25 ns from 45 ns on;
* the first valid quench (a QOUT pulse whose onset-to-90 % is at most 4 ns, followed by a re-arm)
* gives the figure (DR5). Pass 2 (DR6, issue 4 case 2): no train, one photon 10 ns after the wake
* reset of pass 1 ends: prints its release-to-quench and the hold-off of that first quench, which
* must be the full code-3 hold-off (the RC may not have run during the wake).
.include $ROOT/benches/spad.spice
.include $ROOT/benches/drive.spice
.include $ROOT/cells/lq_frontend.spice
.param train=1 tph2=1
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
IIB 0 ibias 10u
VPD pdi 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
VS0 s0i 0 {vdd}
VS1 s1i 0 {vdd}
XDRV pdi s0i s1i pd sel0 sel1 vdd 0 lq_drive
XFE anode ibias pd pd sel0 sel1 qout vdd vddh 0 lq_frontend
CQOUT qout 0 50f
XD anode ph passive 0 lq_spad vex={vddh-0.05}
VPASS passive 0 0
VPHT pht 0 PULSE(0 1 45n 50p 50p 300p 25n)
VPHS phs 0 PWL(0 0 {tph2} 0 {tph2+50p} 1 {tph2+350p} 1 {tph2+400p} 0)
BPH ph 0 V = {train} * v(pht) + v(phs)
* KLU: the same waveforms as the default solver to 0.4 ps at tt, in 0.84 of the time
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* only what the post script and the measures read (about 0.93 of the time of saving all)
save v(vddh) v(pd) v(anode) v(xd.iav) v(qout) v(xfe.xch.rstg) v(xfe.xch.rst) v(xfe.xch.xdrv_pug) v(xfe.xch.abort)
* at most 200 ps a step, both passes (50 ps gave the same figures to 0.01 ns at tt)
tran 20p 600n 0 200p
wrdata pass1.txt v(pd) v(anode) v(xd.iav) v(qout) v(xfe.xch.rstg) v(xfe.xch.rst) v(xfe.xch.xdrv_pug) v(xfe.xch.abort)
let half = v(vddh)[0] / 2
* If RSTG never falls (the wake reset does not end), twr keeps this value, pass 2 still runs, and
* the post script prints the figures of a channel that did not wake
let twr = 300n
meas tran twr when v(xfe.xch.rstg)=$&half fall=1 from=21n
let tp2 = twr + 10n
alterparam train = 0
alterparam tph2 = $&tp2
reset
tran 20p 600n 0 200p
wrdata pass2.txt v(pd) v(anode) v(xd.iav) v(qout) v(xfe.xch.rstg) v(xfe.xch.rst)
.endc
.end
