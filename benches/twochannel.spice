Lecquen two channels on one bias (DR7, issue 4 case 3): the awake channel works while the other sleeps
* lq_bias shared by two lq_channels. Channel 1 stays in power-down; channel 2 is released at 20 ns
* and gets one photon at 300 ns. The bias's PDALL is the AND of the two channels' PDs, as a chip
* with two channels drives it, so VREF stays while channel 2 is awake. The post script counts
* channel 2's spurious quenches in the 1 us after its reset and prints VREF.
.include $ROOT/benches/spad.spice
.include $ROOT/benches/drive.spice
.param tph1=300n
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
IIB 0 ibias 10u
VPD1 pd1i 0 {vdd}
VPD2 pd2i 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
VS0 s0i 0 0
VS1 s1i 0 0
* the chip's logic: PD1 and the selects through lq_drive, PD2 through one more buf_2, and PDALL
* as the AND of the two PDs (a kit and2_1)
XDRV pd1i s0i s1i pd1 sel0 sel1 vdd 0 lq_drive
XPD2 pd2i 0 0 vdd vdd pd2 sky130_fd_sc_hd__buf_2
XPDALL pd1 pd2 0 0 vdd vdd pdall sky130_fd_sc_hd__and2_1
XBIAS ibias pdall vbn vref vdd 0 lq_bias
XCH1 anode1 vbn vref pd1 sel0 sel1 qout1 vdd vddh 0 lq_channel
XCH2 anode2 vbn vref pd2 sel0 sel1 qout2 vdd vddh 0 lq_channel
CQ1 qout1 0 50f
CQ2 qout2 0 50f
XD1 anode1 ph0 pass1 0 lq_spad vex={vddh-0.05}
XD2 anode2 ph pass2 0 lq_spad vex={vddh-0.05}
VPASS1 pass1 0 0
VPASS2 pass2 0 0
VPH0 ph0 0 0
VPH ph 0 PWL(0 0 {tph1} 0 {tph1+50p} 1 {tph1+350p} 1 {tph1+400p} 0)
* KLU: the same waveforms as the default solver to 0.4 ps at tt, in 0.84 of the time
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* only what the post script and the measures read (about 0.93 of the time of saving all)
save v(anode2) v(xd2.iav) v(xch2.q) v(xch2.rst) v(xch2.qen) v(vref) v(qout1) v(anode1)
* at most 200 ps a step (100 ps gave the same figures at tt)
tran 20p 1420n 0 200p
wrdata twochannel.txt v(anode2) v(xd2.iav) v(xch2.q) v(xch2.rst) v(xch2.qen) v(vref) v(qout1) v(anode1)
.endc
.end
