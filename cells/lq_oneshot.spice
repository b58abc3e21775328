* lq_oneshot: the reset one-shot of the Lecquen channel (1.8 V domain).
*
* Ports
*   TRIP   in   end of the hold-off (lq_holdoff): sets the reset
*   Q      in   comparator output
*   ABORT  in   1 = an avalanche holds the anode up in the reset (lq_control): clears RST
*   PDW    in   1 = power-down or wake in progress (lq_holdoff's PD or WAKE): RST held 0
*   RST    out  reset request, active high, to lq_control (about 20 fF)
*   RSTB   out  its complement, to lq_holdoff (restores the RC node while 0)
*   VDD, VSS    1.8 V supply, ground and substrate
*
* TRIP sets a reset-dominant latch; it is cleared by the first of QLD (Q has been 0 for about
* 1.6 ns while RST is high: RST falls at least 1 ns after Q, DR4), ABORT (R9), TMX (RST has been
* high for about 7 ns: a bound if neither comes, DR3) and PDW. If Q is still 1 when RST falls,
* lq_holdoff starts a fresh hold-off from its restored RC node.
* Junction areas: ad/as = 0.29 um x w, pd/ps = 2 w + 0.58 um on every device.

.subckt lq_oneshot TRIP Q ABORT PDW RST RSTB VDD VSS

* ---- PDW (PD or WAKE) comes from lq_holdoff, which makes it for its own enable. The block's own
* enable gate (NOR and inverter, a 3 um MIM cap on its stack node) left its light PDWB node 0.12-0.14
* V past a rail at PD's and WAKE's edges, with either stack order (drawn block, DR14, stress bench,
* ss_cold / ss_rclow); lq_holdoff's PDW, from a 2 / 1 um inverter, is the stiffer node.

* ---- RST latch, reset-dominant: RSTN = NOR(TRIP, RSTI); RSTI = NOR(RSTN, CLR)
XMLAP1 la1  TRIP VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLAP2 RSTN RSTI la1  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RSTN: 32 fF; when the clear drops RSTI, XMLAP2 turning on pulled RSTN (held by no device) to
* -0.23 V (ff_hot), -0.29 V (ss_cold); RSTI's own dip at set falls with it
XCRN  RSTN VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* TRIP's nfet 0.75 um: RSTN falls at set more slowly. The pair's drawn gate-to-drain coupling
* (RSTI-RSTN 2.2 fF extracted, much of it the devices' own poly beside their drain stripes) let
* RSTN's fall with 1 um draw RSTI, held by one nfet whose gate is RSTN itself, to -0.12 V (stress,
* ss_rclow). 0.5 um also cleared it but added 0.43 ns to the hold-off's fixed part (ss_cold, 70 C,
* code 0: 29.7 %); 0.75 um adds 0.16 ns (28.3 %)
XMLAN1 RSTN TRIP VSS  VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMLAN2 RSTN RSTI VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLBP1 lb1  CLR  VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLBP2 RSTI RSTN lb1  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lb1: 32 fF. CLR rising with RSTN already high (PD) leaves lb1 between two off pfets and drove it
* to VDD + 0.41 V; the other order does the same every cycle (RSTN rises after CLR), and with
* RSTN's pfet at the rail lb1 sits about 0.8 V low between resets: RSTI's rise at set waits for the
* cap to charge, and RSTI, held by no device meanwhile, went to -0.156 V (drawn, ss_rclow)
XCLB  lb1  VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMLBN1 RSTI CLR  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RSTN's nfet holds RSTI at 0 V between resets (the clear's nfet pulls it down) and at set, while
* RSTN falls: 2 um; RSTN's fall drew RSTI to -0.111 V with 1 um, -0.163 V with 0.42 um, -0.094 V
* with 2 um and -0.092 V with 3 um (stress, ss_rclow)
XMLBN2 RSTI RSTN VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clear: CLRB = NOR(ABORT, QLD, TMX, PDW); CLR = not CLRB. The stack's order, rail to CLRB: the
* weakly driven timer outputs TMX and QLD (0.5 um inverters) at the rail, the strongly driven ABORT
* and PDW next to CLRB, so that the fast edges (ABORT from lq_control, PDW) swing the channels of
* strongly held gates only. With ABORT at the rail and TMX third, an abort as the 7 ns bound ran
* out (TMXB at mid-rail, TMX barely held) swung the on TMX pfet's channel with CLRB and drew TMX
* to -0.18 V on the drawn block (stress, ss_rclow)
XMCLP0 cl0  TMX  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCLP1 cl1  QLD  cl0  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCLP2 cl2  ABORT cl1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCLP3 CLRB PDW  cl2  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cl0: 32 fF; TMX and QLD can rise together (Q falls near the end of a 7 ns RST) and leave cl0
* between two pfets turning off (VDD + 0.41 V without it, when the pair stood second and third).
* Nfets 1 um (QLD, TMX) to pull the caps' charge down at the clear's start; PDW's
* 1.5 um holds CLRB against the PDW pfet's channel charge at PD's edge (PDW is 1 in PD, so no
* leakage); 32 fF on CLRB itself for the rest (CLRB reached VDD + 0.18 V)
XCC1  cl0  VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMCLN1 CLRB QLD  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLN2 CLRB TMX  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLN3 CLRB PDW  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMCLN4 CLRB ABORT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCCB  CLRB VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* CLR pfet 0.5 um: CLRB rises fast off the caps and the 2 um pfet's channel charge drove CLR
* 0.14 V over VDD
XMCIP  CLR  CLRB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMCIN  CLR  CLRB VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RSTB (internal complement) and the RST output buffer (drives lq_control, about 20 fF)
XMRIP  RSTB RSTI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRIN  RSTB RSTI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RST pfet 2 um: RST's rising edge pushed lq_control's rr2 (a node of REQB's pfet stack) 0.1 V over
* VDD with 4 um and 0.118 V with 3 um (stress, ff_hot)
XMROP  RST  RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRON  RST  RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- QLD: "Q has been 0 for about 1.6 ns while RST is high" (RC of res_high_po and MIM, so
* the 1 ns minimum of DR4 holds at ff; it starts only once Q has fallen, so it tracks the path)
* QLA = NOR(Q, RSTB) charges QN through 20 kohm; QLAB discharges it at once.
* RSTB at the rail, Q next to QLA: Q rises while RSTB is high (each photon) and with Q at the
* rail that left qa1 between two off pfets (VDD + 0.38 V)
XMQAP1 qa1  RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQAP2 QLA  Q     qa1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* qa1 held at 0 V while RSTB = 1 (Q's rise with RSTB high drove it 0.27 V over VDD, DR14)
XMQAK  qa1  RSTB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* qa1: 18 fF. RSTB's fall drew qa1 to -0.133 V before the RSTB pfet pulled it up (stress,
* ss_rclow); the keeper is no cure (0.42 um: -0.152 V, 2 um: -0.097 V, then -0.109 V once RST's
* smaller pfet sped up RSTB), the other order was tried first (VDD + 0.38 V, above), and a smaller
* RSTB pfet (not tried) would add to QLD's RC. qa1 is charged with the cap at RSTB's fall, before
* QLA has to rise.
XCQA  qa1  VSS  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* Q's nfet 1 um: it holds QLA at 0 V through Q's fall in a reset (RSTB low), when the Q pfet's
* gate charge pulls QLA down (0.5 um: -0.100 V, stress, ss_rclow, drawn)
XMQAN1 QLA  Q     VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQAN2 QLA  RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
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
* QLD nfet 1 um: it holds QLD at 0 V while QLDB falls through mid-rail, when an abort comes as the
* timer runs out (0.5 um: QLD -0.08 V against the clear stack's cl1 at +0.05 V, ss_cold, drawn)
XMQEN  QLD  QLDB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- TMX: "RST has been high for about 7 ns" (bounds RST when Q stays 1)
* TMA = RST (own inverter) charges TN through 50 kohm; RSTB discharges it at once.
XMTAP  TMA  RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTAN  TMA  RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XRT   TMA  TN    VSS sky130_fd_pr__res_high_po w=0.35 l=49
XCT   TN   VSS   sky130_fd_pr__cap_mim_m3_1 w=9.15 l=9.15
XMTD   TN   RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TMXB's pfet 0.5 um: TMXB's rise at a reset's end (TN discharged at once) is not timed, and its
* speed kicked TMX, high after a bounded reset, over VDD before it fell (1 um: +0.103 V, ss_rclow)
XMTCP  TMXB TN    VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMTCN  TMXB TN    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* TMX pfet 0.5 um: TMX's rise (the 7 ns bound) is not timed to 0.1 ns; at 1 um TMXB's rise at a
* reset's end kicked TMX to VDD + 0.096 V (stress, ss_rclow)
XMTEP  TMX  TMXB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
* TMX nfet 1 um: it holds TMX at 0 V while TMXB falls through mid-rail, when an abort's CLRB fall
* couples in through the clear's TMX nfet (0.5 um: -0.119 V, ss_rclow, drawn)
XMTEN  TMX  TMXB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lq_oneshot
