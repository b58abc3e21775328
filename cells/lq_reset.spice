* lq_reset: the reset device; one thick-oxide nfet from ANODE to VSS, its gate RSTG at VDDH level
* (0 or VDDH, driven only by lq_driver's interlock).
* 64 um: about 35 ohm on at VDDH gate drive, so the anode falls from VDDH to below trip- (0.18 V) in
* about 0.5 ns from RSTG's 50 % point into 2.2 pF (budget 1.5 ns at ss_cold), and an avalanche held
* on through the reset (1 kohm from V_EX) leaves the anode near 0.1 V, clearly below trip-, so the
* comparator clears and the avalanche trips it again once the reset lets go. Its gate (about
* 0.1 pF, hand estimate) is what the driver's RSTG stage is sized for; its drain adds to the
* anode's capacitance, and its overlap capacitance gives the negative kick (a few tens of mV) when
* RSTG falls.
* Junction geometry (ad, as, pd, ps): 0.29 um end diffusions, 0.5 um shared inner stripes;
* estimates until the layout is drawn.
.subckt lq_reset RSTG ANODE VSS
XMR ANODE RSTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 nf=8 ad=16.00 as=16.64 pd=68.00 ps=84.16
.ends lq_reset
