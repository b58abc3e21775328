* lq_holdoff: RC hold-off timer and reset one-shot of the Lecquen channel (1.8 V domain).
*
* Ports
*   Q      in   comparator output; 1 = anode above trip+ (the hold-off runs while Q = 1)
*   SEL0   in   hold-off select, low bit  } code SEL1:SEL0 = 0/1/2/3 -> 20/30/40/50 ns nominal
*   SEL1   in   hold-off select, high bit }   (static while the channel is armed)
*   PD     in   1 = power-down: RC restored and held at idle, RST held 0
*   WAKE   in   1 = wake in progress (from lq_control): same as PD for this block
*   RST    out  reset request, active high, to lq_control (about 20 fF)
*   VDD, VSS    1.8 V supply, ground and substrate
*
* The delay follows the ASIC of "An eight-channel APD quenching circuit ASIC" (its ASIC
* version: an inverter, RC elements and a signal-recovery inverter, with the RC node reset
* so that the next event is not delayed); here R is res_high_po, C a MIM cap a code, and
* the end of the delay sets a one-shot instead of driving the tristate directly.
*
* Operation
*   RUN = Q and not RST and not (PD or WAKE). While RUN = 1 the charging inverter drives
*   res_high_po into the selected MIM cap; the recovery inverter trips when the RC node
*   crosses about 0.55 VDD and sets the RST latch. RST restores the RC node at once (RUN = 0).
*   The latch is cleared (reset-dominant) by the first of:
*     QLD: Q has been 0 for about 1.6 ns while RST is high (tracks the real reset path:
*          RST falls at least 1 ns after Q falls, DR4);
*     TMX: RST has been high for about 7 ns (bounds RST when Q stays 1: periodic pulses,
*          never a stuck reset, DR3); if Q is still 1 when RST falls, a fresh full hold-off
*          starts from the restored RC node;
*     PD or WAKE (asynchronous).
*   Each code has its own cap (XC0..XC3), trimmed alone on the whole channel's hold-off at the
*   anode (holdoff bench): the caps first set Q rise to RST rise to 0.98 x nominal - 0.2 ns at
*   tt, 27 C; the channel then showed a fixed part of 3.6-8.7 ns (not the 0.2 ns assumed) and a
*   spread from ff 0 C to ss 70 C of 17.1-27.3 ns at code 0. Each cap was then scaled so that
*   the mean of that code's extremes (fixed part + scaled RC part, with about 50 fF of RCN's own
*   parasitics counted in) lands on its nominal: w 8.99/14.79/20.61/26.44 -> 7.55/13.23/18.90/
*   24.58 um (holdoff bench at tt, ss_cold and ff_hot, 0 and 70 C, before the trim).
*
* Recovery inverter: pfet 10/0.15 over nfet 0.65/0.15 puts its threshold at about
* 0.55 VDD (tt), near the 1 - 1/e point where the crossing time is least sensitive to the
* threshold (2.7 % per 1 % of VDD). With the strong pfet the threshold/VDD falls when
* Vt/VDD rises (ss, cold) and rises when Vt/VDD falls (ff), which partly cancels the RC's
* corner spread: DC sweeps of this inverter against the kit's R and C gave a spread of
* RC x ln-term of +-23.7 % about a centre of 0.96 x (tt) over tt/ss/ff at 0 and 70 C,
* against +-25.2 % about 0.98 for the RC alone. The price is a larger temperature
* coefficient (the threshold/VDD rises with temperature): Q rise to RST rise, code 0, in
* transient relative to tt 27 C: tt 0.941 (0 C) / 1.107 (70 C), ss 1.136 / 1.283,
* ff 0.814 / 0.958, i.e. +-22.4 % about a centre of 0.955 x.
*
* Junction areas: ad/as = 0.29 um x w, pd/ps = 2 w + 0.58 um on every device.
* DR14 (no 1.8 V device sees more than VDD + 0.1 V): a stack node left between two off devices
* takes the channel charge of the device that turns off last, and was driven 0.3-0.4 V past the
* rail (lb1, qa1). The stacks put the input that usually switches last next to the output; where
* no order serves every sequence (the RST latch, the clear NOR, the RUNB NAND), the node carries a
* small MIM cap to VSS. Nodes held by a small device while a fast edge couples in (RSTN, CHG, CLRB,
* QLAB, en1) carry one too; inverters whose output overshot by 0.1-0.2 V have a smaller pfet.
* Leakage: pfet_01v8 at l = 0.15 leaks about 30 nA per um of w when off at ff, 70 C, 1.98 V
* (about 1e-12 A at l = 0.25), so every pfet is 0.25 um long except the recovery inverter
* and the unselected-tap ties, which carry no voltage in power-down.

.subckt lq_holdoff Q SEL0 SEL1 PD WAKE RST VDD VSS

* ---- enable: PDWB = not (PD or WAKE), PDW = PD or WAKE
XMENP1 en1  PD   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMENP2 PDWB WAKE en1  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* en1: about 18 fF; the PD pfet's channel charge pushed it 0.1 V over VDD at PD's edge
XCEN  en1  VSS  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMENN1 PDWB PD   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMENN2 PDWB WAKE VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* PDW pfet 0.5 um: with 1 um its channel charge drove PDW 0.1 V over VDD at the end of a wake
XMPWP  PDW  PDWB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPWN  PDW  PDWB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- RUNB = not (Q and RSTBI and PDWB): NAND3; 3-stack nfets 2 um so Q -> RC start is ~0.1 ns
XMRBP1 RUNB Q     VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRBP2 RUNB RSTBI VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRBP3 RUNB PDWB  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRBN1 RUNB Q     rb1  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRBN2 rb1  RSTBI rb2  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* ---- RST latch, reset-dominant: RSTN = NOR(TRIP, RSTI); RSTI = NOR(RSTN, CLR)
XMLAP1 la1  TRIP VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLAP2 RSTN RSTI la1  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RSTN: 32 fF; when the clear drops RSTI, XMLAP2 turning on pulled RSTN (held by no device) to
* -0.23 V (ff_hot), -0.29 V (ss_cold); RSTI's own dip at set falls with it
XCRN  RSTN VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMLAN1 RSTN TRIP VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLAN2 RSTN RSTI VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLBP1 lb1  CLR  VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLBP2 RSTI RSTN lb1  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lb1: 32 fF. CLR rising with RSTN already high (PD) leaves lb1 between two off pfets and drove it
* to VDD + 0.41 V; the other order does the same every cycle (RSTN rises after CLR)
XCLB  lb1  VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMLBN1 RSTI CLR  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLBN2 RSTI RSTN VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clear: CLRB = NOR(QLD, TMX, PDW); CLR = not CLRB
XMCLP1 cl1  QLD  VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCLP2 cl2  TMX  cl1  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCLP3 CLRB PDW  cl2  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cl1: 32 fF; QLD and TMX can rise together (Q falls near the end of a 7 ns RST): VDD + 0.41 V
* without it. Nfets 1 um (QLD, TMX) to pull the caps' charge down at the clear's start; PDW's
* 1.5 um holds CLRB against the PDW pfet's channel charge at PD's edge (PDW is 1 in PD, so no
* leakage); 32 fF on CLRB itself for the rest (CLRB reached VDD + 0.18 V)
XCC1  cl1  VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMCLN1 CLRB QLD  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLN2 CLRB TMX  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLN3 CLRB PDW  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XCCB  CLRB VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* CLR pfet 0.5 um: CLRB rises fast off the caps and the 2 um pfet's channel charge drove CLR
* 0.14 V over VDD
XMCIP  CLR  CLRB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMCIN  CLR  CLRB VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RSTBI (internal complement) and the RST output buffer (drives lq_control, about 20 fF)
XMRIP  RSTBI RSTI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRIN  RSTBI RSTI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RST pfet 3 um: RST's rising edge with 4 um pushed lq_control's rr2 0.1 V over VDD
XMROP  RST  RSTBI VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRON  RST  RSTBI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- QLD: "Q has been 0 for about 1.6 ns while RST is high" (RC of res_high_po and MIM, so
* the 1 ns minimum of DR4 holds at ff; it starts only once Q has fallen, so it tracks the path)
* QLA = NOR(Q, RSTBI) charges QN through 20 kohm; QLAB discharges it at once.
* RSTBI at the rail, Q next to QLA: Q rises while RSTBI is high (each photon) and with Q at the
* rail that left qa1 between two off pfets (VDD + 0.38 V)
XMQAP1 qa1  RSTBI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQAP2 QLA  Q     qa1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQAN1 QLA  Q     VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMQAN2 QLA  RSTBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* QLAB: pfet 0.5 um and 18 fF; QLA's fast rise drove QLAB 0.11 V over VDD
XMQBP  QLAB QLA   VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMQBN  QLAB QLA   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XCQB  QLAB VSS  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XRQ   QLA  QN    VSS sky130_fd_pr__res_high_po w=0.35 l=19
XCQ   QN   VSS   sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XMQD   QN   QLAB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQCP  QLDB QN    VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQCN  QLDB QN    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* QLD pfet 0.5 um: with 1 um QLD overshot VDD by 0.10-0.12 V as it fell
XMQEP  QLD  QLDB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMQEN  QLD  QLDB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- TMX: "RST has been high for about 7 ns" (bounds RST when Q stays 1)
* TMA = RST (own inverter) charges TN through 50 kohm; RSTBI discharges it at once.
XMTAP  TMA  RSTBI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTAN  TMA  RSTBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XRT   TMA  TN    VSS sky130_fd_pr__res_high_po w=0.35 l=49
XCT   TN   VSS   sky130_fd_pr__cap_mim_m3_1 w=9.15 l=9.15
XMTD   TN   RSTBI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTCP  TMXB TN    VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTCN  TMXB TN    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMTEP  TMX  TMXB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTEN  TMX  TMXB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends lq_holdoff
