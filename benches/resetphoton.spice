Lecquen photon during reset (issue 4 case 1): each quench must give its own QOUT pulse
* Released from power-down at 20 ns; one photon at 300 ns (hold-off code 0, 20 ns), then photons
* every 0.5 ns from 305 to 335 ns: while the anode is held at VDDH they do nothing (excess bias
* below zero); the first one after the reset starts to pull the anode down fires, before Q can
* fall. The post script counts quenches (anode rising through 90 % of VDDH) and QOUT pulses.
.include $ROOT/benches/spad.spice
.include $ROOT/benches/drive.spice
.include $ROOT/cells/lq_frontend.spice
.param tph1=300n
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
IIB 0 ibias 10u
VPD pdi 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
VS0 s0i 0 0
VS1 s1i 0 0
XDRV pdi s0i s1i pd sel0 sel1 vdd 0 lq_drive
XFE anode ibias pd pd sel0 sel1 qout vdd vddh 0 lq_frontend
CQOUT qout 0 50f
XD anode ph passive 0 lq_spad vex={vddh-0.05}
VPASS passive 0 0
VPH1 ph1 0 PWL(0 0 {tph1} 0 {tph1+50p} 1 {tph1+350p} 1 {tph1+400p} 0)
VPHT pht 0 PULSE(0 1 305n 50p 50p 150p 0.5n 61)
BPH ph 0 V = v(ph1) + v(pht)
* KLU: the same waveforms as the default solver to 0.4 ps at tt, in 0.84 of the time
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* only what the post script and the measures read (about 0.93 of the time of saving all)
save v(anode) v(xd.iav) v(xfe.xch.rst) v(qout)
* at most 200 ps a step (50 ps gave the same counts at tt)
tran 20p 420n 0 200p
wrdata resetphoton.txt v(anode) v(xd.iav) v(xfe.xch.rst) v(qout)
.endc
.end
