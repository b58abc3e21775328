* lq_holdoff: the RC hold-off timer of the Lecquen channel (1.8 V domain).
*
* Ports
*   Q      in   comparator output; the RC charges while Q = 1 and the reset is not on
*   RSTB   in   complement of the reset request (lq_oneshot); 0 restores the RC node
*   SEL0   in   hold-off select, low bit  } code SEL1:SEL0 = 0/1/2/3 -> 20/30/40/50 ns nominal
*   SEL1   in   hold-off select, high bit }   (static while the channel is armed)
*   PD     in   1 = power-down: RC restored, comparator and divider off
*   WAKE   in   1 = wake in progress (lq_control): RC restored and comparator off, as PD; the
*               divider stays on
*   TRIP   out  1 once the RC node has crossed the threshold (to lq_oneshot)
*   PDW    out  PD or WAKE: lq_oneshot's clear (about 10 fF there)
*   VDD, VSS    1.8 V supply, ground and substrate
*
* RUN = Q and RSTB and not (PD or WAKE). While RUN = 1 a charging inverter drives VDD through
* res_high_po into the MIM cap that SEL1:SEL0 selects, and a comparator, powered only while RUN =
* 1, raises TRIP when the RC node RCN crosses VTH = 5/8 VDD from a divider of equal res_high_po
* units: the time to the crossing is R x C x ln(8/3), R, C and a ratio only (after "An
* eight-channel APD quenching circuit ASIC", section "Integrated version": an inverter, RC
* elements and a signal-recovery stage, here a ratio comparator in place of its inverter). When
* RUN falls a switch across the selected cap shorts its plates, and RCN is back at 0 V within
* 0.03 % of VDD after a 2 ns reset. The divider draws about 2 uA while PD = 0 (the wake included).

.subckt lq_holdoff Q RSTB SEL0 SEL1 PD WAKE TRIP PDW VDD VSS
* (junction areas: ad/as = 0.29 um x w, pd/ps = 2 w + 0.58 um on every device)

* ---- enable: PDWB = not (PD or WAKE), PDW = PD or WAKE
XMENP1 en1  PD   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMENP2 PDWB WAKE en1  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* en1: about 18 fF; the PD pfet's channel charge pushed it 0.1 V over VDD at PD's edge
XCEN  en1  VSS  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMENN1 PDWB PD   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* WAKE's nfet 2 um: at the wake's end WAKE falls fast and this nfet alone holds PDWB while its
* gate falls; the WAKE pfet's gate charge drew PDWB to -0.116 V with 0.5 um (stress, ss_rclow)
XMENN2 PDWB WAKE VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PDW drives lq_oneshot's clear; pfet 2 um and nfet 1 um hold it near its rails while PDWB's edge
* couples in (drawn, when PDW also drove the divider switch's 8 um gate: with 0.5 um PDW reached
* -0.18 V and 1.73 V, with a 1 um pfet VDD + 0.08 V at the wake's end, DR14, stress bench)
XMPWP  PDW  PDWB VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPWN  PDW  PDWB VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- RUNB = not (Q and RSTB and PDWB): NAND3; 3-stack nfets 2 um so Q -> RC start is ~0.1 ns
XMRBP1 RUNB Q     VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRBP2 RUNB RSTB VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRBP3 RUNB PDWB  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRBN1 RUNB Q     rb1  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRBN2 rb1  RSTB rb2  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRBN3 rb2  PDWB  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rb2: 18 fF; rb1/rb2 fell below 0 V when PDWB fell with Q = 0 (-0.1 V at ff_hot without it)
XCRB  rb2  VSS  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* RUN = not RUNB, for the restore switches' gates
XMRUP  RUN  RUNB VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRUN  RUN  RUNB VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- charging inverter: pfet 12/0.25, about 0.43 kohm at tt: under 0.5 % of R
XMCHP  CHG  RUNB VDD  VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCHN  CHG  RUNB VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CHG: about 32 fF; the 12 um pfet turning on pulled CHG 0.18 V below 0 V (ss_cold) before it rose
XCCH  CHG  VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* timing resistor, about 100 kohm. w = 0.5 um: the kit ties res_high_po's width offset (+-11 nm) to
* the transistor corner, +2.3 % of R at ff and -2.3 % at ss at this width. That narrows the two
* extremes where the fixed part and R x C err the same way (ss_cold at 70 C, ff_hot at 0 C) and
* widens the crossed corners, where they oppose: best trim 25.8 / 26.0 % at codes 0 / 3 with
* 0.5 um against 27.1 / 26.6 % with 1 um (holdoff bench, every corner, 0 and 70 C). Its poly
* cap at RCN is about 4 fF (16 fF at 1 um), and it moves with the MIM corner by +-19 %.
XRH   CHG  RCN  VSS sky130_fd_pr__res_high_po w=0.5 l=150

* ---- select decoder: D0..D3 one-hot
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

* ---- cap taps: each MIM cap has its top plate (c0) on RCN and its bottom plate (c1) on CBk.
* Tap switch MBk (gate Dk): ties the selected cap's bottom plate to VSS; 2 um, about 0.4 kohm
* with its source at 0 V (0.4 % of R), carrying only the charging current.
* Restore switch MXk across the cap (gate GXk = NAND(RUN, Dk)): on while the selected code is not
* running, and always on for an unselected code, whose cap then holds no charge (its bottom
* plate rides on RCN). It shorts the cap's own charge, which therefore never flows through the
* tap switch (no dip of CBk below 0 V, DR14), so it can be wide.
* MXk is sized to its cap (2.5 / 3.5 / 4.5 / 6 um): RCN within 0.03 % of VDD of 0 V after a 2 ns
* reset at code 3, every corner at 0 and 70 C (block deck); the shortest reset R9 leaves is 2-2.5 ns.
* Caps square (least edge for the area: the kit's MIM edge offset is +-0.095 um). Each code is
* centred on its own spread: the holdoff bench at every corner, 0 and 70 C, gives the RC part
* and the fixed part; each cap is scaled so that the longest and the shortest hold-off lie
* equally about nominal, counting about 52 fF of fixed parasitics on RCN (switch junctions, the
* resistor's poly cap, the comparator's gate); with the reset and comparator of R9 and R7 the
* caps were 6.98 / 9.88 / 12.12 / 14.01 um square: -25.5..+25.5 % at codes 0..3 for the
* long-armed photon (holdoff bench, sweep 0, every corner at 0 and 70 C), Q to TRIP 16.35 /
* 26.14 / 35.86 / 45.49 ns at tt. The drawn block (layout/lq_holdoff.py) adds about 26 fF of
* wiring on RCN (the unselected caps' bottom plates to substrate, the cap column) and 1.2 ns in
* the comparator's inner wiring: +22 % at code 0, +9 % at code 3 with those caps. Sized for the
* drawn block, they were 5.70 / 8.94 / 11.30 / 13.31 um square, which brought the extracted block's
* Q to TRIP to within 0.3 % of those tt delays; on the drawn channel the longest hold-off (ss_cold,
* 70 C, a photon in the reset's tail: its RC starts only when the reset is cleared) was then +35.3 /
* +31.6 / +29.5 / +28.4 % and the shortest (ff_hot, 0 C) -24.3 / -25.0 / -25.5 / -25.8 % at codes
* 0-3. Each RC part is cut by the fraction that centres the two (7.8 / 4.2 / 2.4 / 1.5 %, from the
* RC part's 0.197 ns per um2 of cap at tt): 5.19 / 8.66 / 11.12 / 13.19 um square. With lq_control
* drawn, code 0's two ends were +29.9 % (ss_cold, 70 C) and -28.1 % (ff_hot, 0 C): its cap 5.11 um.
* With the channel's top drawn (lq_oneshot over lq_control), the two ends were +32.0 / -27.3 % at
* code 0 (5.11 um) and +30.9 / -26.2, +29.6 / -26.0, +28.7 / -26.0 % at codes 1-3 (holdoff bench
* runs on the drawn channel): each cap cut by the area that centres its two ends, the tt slope
* scaled by R and C to each end (x 1.30 at ss_cold, 70 C; x 0.744 at ff_hot, 0 C): 4.885 / 8.455 /
* 10.96 / 13.06 um square: +29.0 / -29.1, +27.8 / -28.1, +27.3 / -27.4, +26.9 / -27.1 %.
XMB0   CB0  D0   VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX0   RCN  GX0  CB0  VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
XC0   RCN  CB0  sky130_fd_pr__cap_mim_m3_1 w=4.885 l=4.885
XMB1   CB1  D1   VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX1   RCN  GX1  CB1  VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
XC1   RCN  CB1  sky130_fd_pr__cap_mim_m3_1 w=8.455 l=8.455
XMB2   CB2  D2   VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX2   RCN  GX2  CB2  VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58
XC2   RCN  CB2  sky130_fd_pr__cap_mim_m3_1 w=10.96 l=10.96
XMB3   CB3  D3   VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX3   RCN  GX3  CB3  VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XC3   RCN  CB3  sky130_fd_pr__cap_mim_m3_1 w=13.06 l=13.06
* GXk = NAND(RUN, Dk)
XMG0P1 GX0  RUN  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG0P2 GX0  D0   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG0N1 GX0  RUN  g0a  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG0N2 g0a  D0   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1P1 GX1  RUN  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1P2 GX1  D1   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1N1 GX1  RUN  g1a  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1N2 g1a  D1   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2P1 GX2  RUN  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2P2 GX2  D2   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2N1 GX2  RUN  g2a  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2N2 g2a  D2   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3P1 GX3  RUN  VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG3P2 GX3  D3   VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG3N1 GX3  RUN  g3a  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3N2 g3a  D3   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- threshold: VTH = 5/8 VDD, eight equal units of res_high_po (about 100 kohm each); only
* their ratio counts. The pfet switch is about 0.7 kohm against 800 kohm. Its gate is PD alone, so
* the divider starts at PD's fall and settles during the wake's bias settle (lq_control: 120-235 ns
* from PD's fall to the wake reset's end over the corners), before the first hold-off can start:
* VTH / VDD is 0.621-0.623 at the onset of the first photon after a wake, in the wake reset's tail
* or 2 ns after it (wakehold bench, every corner), against the divider's 0.625. About 64 fF across
* the top three units and 26 fF across the bottom five hold VTH against the pair's kickback (its
* Thevenin resistance is 190 kohm); on the drawn block VTH also carries about 32 fF of wiring (to
* VSS and the decoder lines), so VTH does not step to 5/8 VDD when the switch closes: it starts
* at about 0.7 of its value and is within 1 % of it about 100 ns later.
XMDVS  dv0  PD   VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRD1  dv0  dv1  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRD2  dv1  dv2  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRD3  dv2  VTH  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRD4  VTH  dv4  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRD5  dv4  dv5  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRD6  dv5  dv6  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRD7  dv6  dv7  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRD8  dv7  VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCDT  dv0  VTH  sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCDB  VTH  VSS  sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46

* ---- comparator, powered while RUN = 1 only (RCN is far below VTH for the first half of every
* hold-off, so it has time to wake): an nfet pair (RCN against VTH) on a res_high_po tail that
* RUN switches, diode-connected pfet loads, and the two diodes' currents compared at OUT (up:
* x2 copy of A1's; down: x1 copy of A2's through an nfet mirror of x2). OUT starts at 0 V and
* moves when the currents cross, at RCN = VTH, with no swing from a rail to a mirror's level
* first (a mirror-loaded pair took 4 ns to slew that). Tail about 25 uA at tt while running.
* lvt pfets: a standard pfet's 1 V drop would leave the pair no headroom at 1.62 V. Small
* diodes (0.42/0.35) and a low OUT load keep the delay from crossing to TRIP at 0.55-1.2 ns
* for the RC node's 13-40 mV/ns over the corners (block runs); cross-coupled loads were tried
* for speed and were slower (their hysteresis added 20-50 mV).
* tail 15 um (was 30): about twice the current while running. At code 3, where the RC node
* climbs slowest, the delay from the crossing to TRIP fell from 2.90 to 1.97 ns at fs, 70 C (the
* corner whose hold-off was longest, +30.1 %), and at sf, 70 C TRIP came 1.09 ns before the
* crossing instead of 0.81 (holdoff bench, vddh 3.0, long-armed photon); the pair draws it only
* while RUN = 1
XRT   ct   VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=15
* pair 2/0.25 (0.5 um2 a device). A weak sister at VTH on each side (0.42/1, about 5 % of the
* tail each) keeps A1's diode carrying current while RCN is low: a dark A1 was lifted 0.16 V
* over VDD by RCN's rise through MI1's gate-drain capacitance (DR14, stress bench, tt); a
* stronger sister on A1 alone (a sixth of the tail) made OUT pulse at the start of RUN, before
* the slower A2-A3 path caught up, and fired TRIP at once (block deck)
XMI1   A1   RCN  ct   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1B  A1   VTH  ct   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2   A2   VTH  ct   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2B  A2   VTH  ct   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the lvt pfets hang from LS, which a standard pfet connects to VDD only while RUN = 1 (an lvt
* pfet with VDD across it leaks about 0.2 uA per um off at ff_hot: 0.47 uA of power-down current
* from these alone); 2 um: 20 mV at the tail's current, shared by all four, so no offset
XMLS   LS   RUNB VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* LS: 32 fF; RUNB's falling edge through this pfet's gate-drain capacitance drove the small LS
* node 0.14 V below 0 V before it rose (stress bench, ss_rclow)
XCLS  LS   VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMPD1  A1   A1   LS   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD2  A2   A2   LS   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPO   OUT  A1   LS   VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2M  A3   A2   LS   VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3   A3   A3   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMN3M  OUT  A3   VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* While RUN = 0, LS is tied to VSS, A1 and A2 to LS, A3 to VSS, and ct through the pair and the
* tail resistor: nothing floats (floating, A2 was kicked to VDD + 0.3 V through the pair's gate
* when VTH rose at wake and to -0.14 V when it fell at power-down, DR14, stress bench), and
* with LS at 0 V the pair has no supply, so the tail needs no switch. When RUN rises, A1 and A2
* rise with LS through transmission gates (the mirrors then carry nothing) and are let go two
* gates later, once the tail draws current through the diodes; let go at 0 V, the lvt mirror
* drove OUT to 1.1 V and a false TRIP at the start of every hold-off (stress bench, ss_rclow).
XMLN   LS   RUNB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH1N  A1   RUNBD LS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH1P  A1   RUND  LS  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH2N  A2   RUNBD LS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH2P  A2   RUND  LS  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH3   A3   RUNB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* RUNBD = not LS, RUND = not RUNBD; OUT is held at 0 V until RUNBD falls. RUNBD is taken from LS
* itself, through an inverter whose threshold is high (weak long nfet), so that A1, A2 and OUT are
* let go only once LS is near VDD: taken from RUN, they were let go with LS at 0.6 V at sf, 0 C
* (RUNB's slow fall turns XMLS on late); as LS rose on, A1's direct copy into OUT ran ahead of
* A2's path through the nfet mirror A3 and fired TRIP 1.2 ns into the hold-off (crossings,
* sf_rchigh_0). Let go at LS high, A2 falls at once and A1 slowly (its weak sister only), so the
* down path leads.
XMDAP  RUNBD LS   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDAN  RUNBD LS   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDBP  RUND RUNBD VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDBN  RUND RUNBD VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* RUNBD, RUND: 18 fF each; with only small gates on them, RUN's edge drove them 0.16 V past the
* rail through the inverters' gate-drain capacitance (stress bench, ss_rclow)
XCRD1 RUNBD VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCRD2 RUND  VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMOD   OUT  RUNBD VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* TRIP = OUT, squared up by two inverters (the first small: OUT's load)
* TRIPB pfet 0.42/0.5: its rise (the reset's start) is not timed; with 0.5/0.25 it rose fast
* enough when RUN fell to drive TRIP 0.1 V over VDD through the next inverter (stress bench,
* ss_rclow); an 18 fF cap on TRIP did as well but slowed TRIP's rise by 0.2-0.3 ns at ss
XMTAP  TRIPB OUT  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTAN  TRIPB OUT  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTRP  TRIP  TRIPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTRN  TRIP  TRIPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lq_holdoff
