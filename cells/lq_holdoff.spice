* lq_holdoff: the RC hold-off timer of the Lecquen channel (1.8 V domain).
*
* Ports
*   Q      in   comparator output; the RC charges while Q = 1 and the reset is not on
*   RSTB   in   complement of the reset request (lq_oneshot); 0 restores the RC node
*   SEL0   in   hold-off select, low bit  } code SEL1:SEL0 = 0/1/2/3 -> 20/30/40/50 ns nominal
*   SEL1   in   hold-off select, high bit }   (static while the channel is armed)
*   PD     in   1 = power-down: RC restored and held at idle
*   WAKE   in   1 = wake in progress (lq_control): as PD for this block
*   TRIP   out  1 once the RC node has crossed the recovery threshold (to lq_oneshot)
*   VDD, VSS    1.8 V supply, ground and substrate
*
* RUN = Q and RSTB and not (PD or WAKE). While RUN = 1 a charging inverter drives res_high_po into
* the MIM cap that SEL1:SEL0 selects; the signal-recovery inverter raises TRIP when the RC node
* crosses its threshold, and the reset that follows restores the node (RUN = 0). This is the delay
* of "An eight-channel APD quenching circuit ASIC" (section "Integrated version": an inverter, RC
* elements and a signal-recovery inverter, the RC node reset so that the next event is not
* delayed), ending in a one-shot (lq_oneshot) instead of driving the tristate directly.
* Junction areas: ad/as = 0.29 um x w, pd/ps = 2 w + 0.58 um on every device.

.subckt lq_holdoff Q RSTB SEL0 SEL1 PD WAKE TRIP VDD VSS

* ---- enable: PDWB = not (PD or WAKE)
XMENP1 en1  PD   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMENP2 PDWB WAKE en1  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* en1: about 18 fF; the PD pfet's channel charge pushed it 0.1 V over VDD at PD's edge
XCEN  en1  VSS  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMENN1 PDWB PD   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMENN2 PDWB WAKE VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- RUNB = not (Q and RSTB and PDWB): NAND3; 3-stack nfets 2 um so Q -> RC start is ~0.1 ns
XMRBP1 RUNB Q     VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRBP2 RUNB RSTB VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRBP3 RUNB PDWB  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRBN1 RUNB Q     rb1  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRBN2 rb1  RSTB rb2  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRBN3 rb2  PDWB  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- charging inverter: pfet 12/0.25 measured 0.43 kohm at tt (0.4 % of R: charging resistance < 1 %)
* Q stays next to RUNB (it switches while the others are off); rb1/rb2 fall below 0 V when PDWB
* falls with Q = 0 (-0.1 V at ff_hot without this 18 fF)
XCRB  rb2  VSS  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMCHP  CHG  RUNB VDD  VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCHN  CHG  RUNB VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* timing resistor, about 100 kohm: large against every switch, small enough for caps of 0.2-0.6 pF
* CHG: about 32 fF; the 12 um pfet turning on pulled CHG 0.18 V below 0 V (ss_cold) before it
* rose; 0.43 kohm x 32 fF adds about 14 ps to the RC start
XCCH  CHG  VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRH   CHG  RCN  VSS sky130_fd_pr__res_high_po w=0.35 l=100
* restore switch: 1 um. The restore current flows back through the selected tap switch and drove
* CBk below 0 V by R(tap)/(R(restore) + R(tap)) of RCN: -0.15 V with 4 um, -0.12 V with 2 um at
* ff_hot; -0.07 V with 1 um (stress bench). RCN's restore then takes 0.49 ns to 1/e at code 0, tt
* (0.68 ns at ss_cold), about 2.7 times that at code 3 by the cap ratio; the node restores through
* all of RST and the time Q is 0 before the next hold-off
XMRS   RCN  RUNB VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- select decoder: D0..D3 one-hot, DkB complements
XMS0P  S0B  SEL0 VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS0N  S0B  SEL0 VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMS1P  S1B  SEL1 VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1N  S1B  SEL1 VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* D0 = NOR(SEL1, SEL0)
XMD0P1 d0a  SEL1 VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD0P2 D0   SEL0 d0a  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD0N1 D0   SEL1 VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMD0N2 D0   SEL0 VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* D1 = NOR(SEL1, S0B)
XMD1P1 d1a  SEL1 VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1P2 D1   S0B  d1a  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1N1 D1   SEL1 VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMD1N2 D1   S0B  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* D2 = NOR(S1B, SEL0)
XMD2P1 d2a  S1B  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2P2 D2   SEL0 d2a  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2N1 D2   S1B  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMD2N2 D2   SEL0 VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* D3 = NOR(S1B, S0B)
XMD3P1 d3a  S1B  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3P2 D3   S0B  d3a  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3N1 D3   S1B  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMD3N2 D3   S0B  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* complements
XMI0P  D0B  D0   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI0N  D0B  D0   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMI1P  D1B  D1   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N  D1B  D1   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMI2P  D2B  D2   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N  D2B  D2   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMI3P  D3B  D3   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3N  D3B  D3   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- cap taps: every MIM cap has its top plate (c0) on RCN and its bottom plate (c1) on CBk.
* Selected code: a 4 um nfet ties CBk to VSS with its gate at VDD and its source at 0 V, so its
* resistance stays about 0.2 kohm (0.2 % of R) over the whole ramp; a transmission gate on the
* RC node instead was 5.6 kohm at 1.0 V (mid-rail, weak at 1.8 V). Unselected codes: a small
* transmission gate ties CBk to RCN, so the cap has no voltage across it and takes no charge,
* and CBk never floats. Each code's total (its cap + the fixed parasitics of RCN) is centred
* on its own target; trim by w alone (l = 10 um: about 20 fF per um of w).
XMB0   CB0  D0   VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU0N  CB0  D0B  RCN  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU0P  CB0  D0   RCN  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC0   RCN  CB0  sky130_fd_pr__cap_mim_m3_1 w=7.55 l=10
XMB1   CB1  D1   VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU1N  CB1  D1B  RCN  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU1P  CB1  D1   RCN  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1   RCN  CB1  sky130_fd_pr__cap_mim_m3_1 w=13.23 l=10
XMB2   CB2  D2   VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU2N  CB2  D2B  RCN  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU2P  CB2  D2   RCN  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2   RCN  CB2  sky130_fd_pr__cap_mim_m3_1 w=18.90 l=10
XMB3   CB3  D3   VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU3N  CB3  D3B  RCN  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU3P  CB3  D3   RCN  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC3   RCN  CB3  sky130_fd_pr__cap_mim_m3_1 w=24.58 l=10

* ---- signal-recovery inverter (threshold about 0.55 VDD, see the header) and a restoring stage
XMRVP  TRIPB RCN  VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRVN  TRIPB RCN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
* TRIP: pfet 1 um, nfet 1.5 um; with 2/1 TRIP overshot VDD by 0.14 V (ss_cold) when the restore
* snaps TRIPB up through the 10 um pfet
XMTRP  TRIP  TRIPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRN  TRIP  TRIPB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

.ends lq_holdoff
