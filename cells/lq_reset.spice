* lq_reset: the reset devices of the Lecquen channel, two thick-oxide nfets from ANODE to VSS.
*
* Ports
*   RSTS   in   0/VDDH  gate of the strong device: a short pulse at the start of each reset (its
*                       width is set in lq_driver), which takes the anode from VDDH to below trip-
*   RSTG   in   0/VDDH  gate of the weak device: on for the whole reset, it holds the anode at 0 V
*   ANODE  io           the SPAD anode
*   VSS                 ground and substrate
*
* The weak device alone is what an avalanche meets after the pulse: against the avalanche's
* 1 kohm from V_EX it leaves the anode at about 0.85 V, above trip+ (about 0.25 V at most), so a
* photon that fires in the reset keeps or makes Q = 1, which ends the reset at once (R9, lq_control);
* without an avalanche it holds the anode at 0 V. Both gates are driven only under lq_driver's
* interlock (DR2).
* Junction geometry (ad, as, pd, ps): 0.29 um end diffusions, 0.5 um shared inner stripes;
* estimates until the layout is drawn.
.subckt lq_reset RSTS RSTG ANODE VSS
* strong: 48 um, about 45 ohm on at VDDH gate drive; with an avalanche on it still holds the anode
* near 0.13 V, and it brings the anode from VDDH to below trip- within its pulse
XMRS ANODE RSTS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=96 l=0.5 nf=12 ad=24.00 as=24.64 pd=100.00 ps=116.16
* weak: 6 um, about 400 ohm on: avalanche equilibrium about 0.85 V at ss_cold, 3.0 V, far above
* trip+; a re-armed anode stays within a few mV of 0 V. With 12 um (0.58 V) a photon at the
* reset's start took 4.28 ns to its quench at ss_cold (the comparator, released from its preset,
* met a small overdrive); 6 um, with lq_driver's faster pulse chain and ALLOW sense, 3.65 ns
* (quench bench, ss_cold, 3.0 V)
XMRW ANODE RSTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=1.50 as=1.74 pd=7.00 ps=13.16
.ends lq_reset
