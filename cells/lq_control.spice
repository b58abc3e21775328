* lq_control: quench enable, reset request, the avalanche's end of a reset, the wake sequencer
* and QOUT of the Lecquen channel (static 1.8 V CMOS).
*
* Ports
*   Q      in   comparator output, 1 = anode above trip+
*   RST    in   reset request of the one-shot (lq_oneshot), active high
*   PD     in   1 = power-down; dominates every output asynchronously
*   PUOFF  in   1 = the pull-up sensed off (lq_driver): starts the comparator's preset
*   RLOW   in   1 = the reset's strong pulse is over, the weak device holds (lq_driver)
*   QEN    out  1 = pull-up on: (Q and ((not RST and not WRST) or TD)) or PD or WAKE_HOLD
*   QENB   out  complement of QEN, one stage earlier
*   RSTR   out  1 = reset requested: (RST or WRST) and not PD and not ABORT
*   RSTRB  out  complement of RSTR
*   QOUT   out  Q and not RST and WDONE (blanked from PD until the wake reset ends)
*   WAKE   out  1 from PD = 1 until the wake reset ends or an avalanche aborts it (lq_holdoff and
*               lq_oneshot held)
*   ABORT  out  1 = an avalanche holds the anode up in the reset (to lq_oneshot's clear)
*   PRE    out  1 = comparator preset, from PUOFF until RLOW within a reset
*   VDD, VSS    1.8 V supply, ground and substrate
*
* A reset (RST from the one-shot, or WRST at the end of the wake) asks the driver for its strong
* pulse and weak hold; PRE holds the comparator low while the pulse takes the anode down, and from
* RLOW on the comparator decides again: Q = 1 then means an avalanche holds the anode above trip+
* against the weak device, and ABORT = Q and TD (TD = RLOW seen in this reset) drops the reset
* request and asks for the pull-up at once, so a photon in the reset's fall or tail is quenched
* without waiting for the reset to end (R9). Wake (DR6): PD falls, a bias-settle timer (res_high_po
* into a MIM cap, about 150 ns at tt) holds the pull-up on, then the wake reset WRST runs and ends
* by the one-shot's rules (Q low for about 1.6 ns, a 7 ns bound, or ABORT), setting WDONE:
* WAKE = 0, QOUT un-blanked. WDONE is cleared only by PD.
* Junction areas: ad/as = 0.29 um x w, pd/ps = 2 w + 0.58 um. Pfets off in power-down are 0.25 um
* long (0.15 um ones leak about 30 nA per um at ff, 70 C). DR14: each stack node's order and
* keeper, and the few MIM caps, are explained beside their devices.

.subckt lq_control Q RST PD PUOFF RLOW QEN QENB RSTR RSTRB QOUT WAKE ABORT PRE VDD VSS

* ---- PDB, RSTB (RSTB nfet 1.5 um, below: its falling edge starts QEN falling at the start of a
* reset; pfet 1 um: with 2 um RSTB overshot VDD by 0.10 V at the end of a reset)
XMPBP PDB  PD   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PDB: nfet 1 um (on in PD) and 32 fF; with PDB's nfet next to RSTRB (below), PD's edge drove PDB
* 0.11-0.12 V over VDD
XMPBN PDB  PD   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPB  PDB  VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMRBP RSTB RST  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RSTB nfet 1.5 um (was 2): with the one-shot's sizes of DR14's last round, RST's fall at the end
* of a reset drew RSTB to -0.101 V with 2 um (-0.085 V before them, ss_rclow), -0.090 V with 1.5 um
* (stress, ss_cold)
XMRBN RSTB RST  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* ---- bias-settle timer: SDRV = not PD charges SN through 400 kohm into 0.6 pF (about
* 150 ns to the first inverter's threshold at tt); PD discharges SN at once (restore).
XMSDP SDRV PD   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* SDRV's nfet 1 um: it holds SDRV at 0 V while PD falls through it (0.5 um: -0.106 V, ss_rclow,
* drawn; a 2 um pfet made it -0.108 V)
XMSDN SDRV PD   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS   SDRV SN   VSS sky130_fd_pr__res_high_po w=0.35 l=398
XCS   SN   VSS  sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XMSR  SN   PD   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three inverters square up the slow ramp: SETB = 1 until the timer has run out. The weak
* pfet (0.42/1) snaps SN to VDD once the first inverter has tripped, so that inverter carries
* no crowbar current while armed; the 1 um restore nfet overrides it when PD rises.
XMS1P sb1  SN   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1N sb1  SN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMSFB SN   sb1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2P sb2  sb1  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2N sb2  sb1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMS3P SETB sb2  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3N SETB sb2  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- HOLDB = not (PD or not settled) = NOR(PD, SETB); HOLD = PD or WAKE_HOLD
XMHAP1 ha1  PD   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHAP2 HOLDB SETB ha1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ha1: 18 fF; the PD pfet's channel charge pushed it 0.11 V over VDD at PD's edge
XCHA  ha1  VSS  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMHAN1 HOLDB PD   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMHAN2 HOLDB SETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMHIP HOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHIN HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- wake reset WRST = settled and not WDONE and not PD = NOR(SETB, WDONE, PD)
* order WDONE (rail), PD, SETB (output): at PD, PD rises, WDONE falls, then SETB rises 1.4 ns later;
* with SETB at the rail wr1/wr2 were left at VDD between off pfets (VDD + 0.17 V)
XMWRP1 WRST SETB  wr2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMWRP2 wr1  WDONE VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMWRP3 wr2  PD    wr1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMWRN1 WRST SETB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* WRST is held at 0 by this nfet while RST swings rr2/RSTRB under the 4 um WRST pfet: 1.5 um and
* 32 fF (WRST is a slow signal) for the -0.17 V it was pulled to (off in PD: no leakage)
XMWRN2 WRST WDONE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMWRN3 WRST PD    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XCWR  WRST  VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMWBP WRSTB WRST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWBN WRSTB WRST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- end of the wake reset, same rule and same RC sizes as lq_holdoff's one-shot:
* QWD: Q has been 0 for about 1.6 ns while WRST is high (QWA = NOR(Q, WRSTB))
* WRSTB at the rail, Q next to QWA: Q rises while WRSTB is high (qw1 reached VDD + 0.38 V the other way)
XMQAP1 qw1  WRSTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQAP2 QWA  Q     qw1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQAN1 QWA  Q     VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMQAN2 QWA  WRSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* QWAB: pfet 0.5 um and 18 fF (0.11 V over VDD with 1 um)
XMQBP QWAB QWA   VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMQBN QWAB QWA   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XCQB  QWAB VSS  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XRQW  QWA  QWN   VSS sky130_fd_pr__res_high_po w=0.35 l=19
XCQW  QWN  VSS   sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XMQD  QWN  QWAB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQCP QWDB QWN   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQCN QWDB QWN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* QWD pfet 0.5 um (0.12 V overshoot with 1 um)
XMQEP QWD  QWDB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMQEN QWD  QWDB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* TWD: WRST has been high for about 7 ns (bounds the wake reset if Q stays 1)
XMTAP TWA  WRSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTAN TWA  WRSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XRTW  TWA  TWN   VSS sky130_fd_pr__res_high_po w=0.35 l=49
XCTW  TWN  VSS   sky130_fd_pr__cap_mim_m3_1 w=9.15 l=9.15
XMTD  TWN  WRSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TWDB's pfet 0.5 um: its rise at the wake reset's end is not timed, and its speed kicks TWD, high
* after the bound, over VDD before it falls (drawn, ss_rclow: +0.112 V with 1 um, +0.108 V with
* 0.5 um; the rest is wiring, DR14 open)
XMTCP TWDB TWN   VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMTCN TWDB TWN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMTEP TWD  TWDB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTEN TWD  TWDB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* SETW = WRST and (QWD or TWD or ABORT) = NOR(WRSTB, ENDB), ENDB = NOR(ABORT, QWD, TWD)
XMEDP0 ed0  ABORT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEDP1 ed1  QWD  ed0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEDP2 ENDB TWD  ed1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ed1 and ENDB 32 fF each: QWD and TWD can rise within 0.4 ns of each other at the end of a wake
* reset (ed1 left between off pfets), and ENDB's fall under the on TWD pfet pulled TWD to -0.22 V
XCED  ed1  VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCEB  ENDB VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMEDN1 ENDB QWD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMEDN2 ENDB TWD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMEDN3 ENDB ABORT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMSWP1 sw1  WRSTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSWP2 SETW ENDB sw1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSWN1 SETW WRSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMSWN2 SETW ENDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* WDONE latch, cleared by PD (dominant): WDONEN = NOR(SETW, WDONE); WDONE = NOR(WDONEN, PD)
XMDAP1 da1  SETW  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDAP2 WDONEN WDONE da1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDAN1 WDONEN SETW  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMDAN2 WDONEN WDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* latch nodes 32/18 fF: each output dipped 0.11-0.21 V below 0 V as the other side's pfet turned on
XCDN  WDONEN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCDD  WDONE  VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMDBP1 db1  PD    VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDBP2 WDONE WDONEN db1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDBN1 WDONE PD    VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMDBN2 WDONE WDONEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* WAKE = NOR(WDONE, ABORT) (drives lq_holdoff's enable gate, about 10 fF). An avalanche that ends
* the wake reset (ABORT) releases lq_holdoff and lq_oneshot at once, as it ends any other reset
* through lq_oneshot's clear, so that its RC starts with the anode's rise (within 1 ns of it,
* wakehold bench), not after ENDB, SETW and the WDONE latch; WDONE then holds WAKE low (ABORT falls
* only once WRST has fallen, after WDONE is set). WDONE nfet 4 um: it holds WAKE at 0 V while PD's
* rise couples in through lq_holdoff's enable stack (drawn, 1 um: -0.12 V at ss, DR14; 2 um: -0.10 V
* once that stack's WAKE nfet was 2 um; a 0.42/0.5 nfet, tried to slow WAKE's fall, let it reach
* -0.25 V). ABORT nfet 2 um: WAKE's wiring (about 50 fF) down in about 0.2 ns. The pfets in series,
* ABORT's next to WAKE, so that their node wk1 sits at WAKE's 0 V while ABORT is low (awake) and at
* VDD in the wake; WAKE's rise (at PD) is not timed.
XMWKP wk1  WDONE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWKA WAKE ABORT wk1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWKN WAKE WDONE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWKB WAKE ABORT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- reset asked: REQB = OAI21 = not ((RST or WRST) and PDB); REQ = not REQB
* PDB's nfet next to REQB: at PD, PDB falls with RST = WRST = 0, and at the bottom it left rr1 at
* 0 V between off devices (-0.14 V); here rr1 sits at VDD - Vt then.
XMRRN1 rr1  RST   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRRN2 rr1  WRST  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRRN3 REQB PDB   rr1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRRP1 rr2  RST   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRRP2 REQB WRST  rr2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRRP3 REQB PDB   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRQP REQ  REQB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRQN REQ  REQB  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- R9: an avalanche in the reset ends the reset. Each reset starts with a strong pulse that
* takes the anode from VDDH to below trip-; lq_driver says when that pulse is over (RLOW). From the
* pull-up sensed off (PUOFF) until then, PRE holds the comparator in its "anode low" state, so
* that it does not have to recover from its tripped state; at RLOW it is released and decides
* afresh. A weak device holds the anode from then on: without an avalanche at 0 V (Q stays 0),
* with one above trip+ (Q rises). So ABORT = Q and TD, TD = "RLOW seen in this reset", drops the
* reset request and asks for the pull-up at once (RSTRB and QENB below), under the driver's
* interlock; and a photon later in the reset's tail does the same the moment its avalanche lifts
* the anode past trip+.
* TD = REQ and (RLOW or TD): a latch, set by RLOW, cleared when the reset is no longer asked, so
* that the pull-up turning back on (RLOW and PUOFF falling) neither ends ABORT nor presets the
* comparator again within the same reset.
* the pair (RLOW, TD) next to TDB, REQ at the rail; ti1 is held at VDD by XMTIK while REQ = 0
* (a stack node left floating between two off nfets is driven below 0 V by the edges, DR14)
* RLOW's and REQ's nfets 2 um (drawn: RLOW to Y is on the path of a photon in the reset's fall)
XMTIN2 TDB  RLOW  ti1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTIN3 TDB  TD    ti1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTIN1 ti1  REQ   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTIK  ti1  REQ   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCTI  ti1  VSS   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMTIP1 TDB  REQ   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTIP2 ti2  RLOW  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTIP3 TDB  TD    ti2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TD's pfet 3 um (2 um, and YB's TD nfet 2 um, with the schematic; 3 um drawn, for the wiring's
* load): TD, and Y behind it, up sooner after RLOW. With
* 1 um each, a photon at a reset's start raised Q 0.2 ns before Y: QENB, held high through Y's
* pfet alone, was kicked to VDD + 0.12 V by Q's rise (stress, ss_rclow, drawn leaves)
XMTTP TD   TDB   VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTTN TD   TDB   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TD: 18 fF; a slow signal (it only has to be up before Q can rise after RLOW) whose light node the
* edges of the gates it drives pushed 0.12 V past the rails (DR14)
XCTD  TD   VSS   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* PRE = REQ and PUOFF and not TD: NAND3 (PREB) and an inverter into the comparator's preset switch
XMPRN1 PREB PUOFF pr1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRN2 pr1  TDB   pr2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRN3 pr2  REQ   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRP1 PREB PUOFF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TDB's pfet 2 um: PREB's rise after TDB's fall (RLOW seen) ends the preset, and a photon in the
* reset's fall waits for it (drawn, quench bench at ss_cold, 3.0 V: TDB to PREB 0.43 ns with 1 um,
* 0.27 ns with 2 um)
XMPRP2 PREB TDB   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPRP3 PREB REQ   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOP PRE  PREB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPON PRE  PREB  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCPR  PRE  VSS   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* ABORTB = NAND(Q, TD), ABORT = not ABORTB (to lq_oneshot's clear and the wake reset's end)
XMABN1 ABORTB Q  ab1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMABN2 ab1  TD    VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ab1 held at VDD while TD = 0 (Q's every edge drove it below 0 V, DR14)
XMABK  ab1  TD    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ab1, ti1, rs1, YB, PRE: 18 fF each. A keeper ties each stack node when its stack is off, but
* the edges of the gates around still pushed them 0.10-0.12 V past the rails (stress bench, DR14)
XCAB  ab1  VSS   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* ABORTB's pfets 1 um: its rise (the abort's end) is not timed; at 2 um Q's rise at a reset's end
* kicked ABORTB to VDD + 0.092 V before it fell (stress, ss_rclow)
XMABP1 ABORTB Q  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMABP2 ABORTB TD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ABORT's pfet 3 um: ABORT's rise ends an aborted reset (lq_oneshot's clear), and the hold-off of a
* photon in the reset counts it; drawn, with 1 um, ABORTB to ABORT took 0.57 ns at ss_cold (0.23 on
* the schematic) and that hold-off reached 31.8 % at ss_cold, 70 C, code 0
XMAOP ABORT ABORTB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ABORT's nfet 2 um: it holds ABORT near 0 V against its neighbours' edges (drawn, ss_rclow:
* -0.125 V with 0.5 um, -0.112 V with 1 um, -0.104 V with 2 um; DR14 open)
XMAON ABORT ABORTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- quench enable, the fast path: QENB = not ((Q and Y) or HOLD), one stage from Q; QEN = not
* QENB. Y = (RSTB and WRSTB) or TD is made apart (YB, an AOI21, then an inverter): its inputs move
* only at a reset's ends, so that its stack nodes do not sit on Q's fast gate, where, as one
* AOI with Q, an internal pfet node was left floating at each reset's end and driven 0.35 V over
* VDD (DR14). nfets 4 um so QENB falls in about 50 ps into a shifter gate plus the QEN inverter;
* HOLD 2 um. The HOLD pfet (14 um) sits at the rail so that its source and drain stay at VDD while
* QENB swings (below QENB it pulled HOLD to -0.22 V at each quench).
XMYN1 YB   RSTB  ya1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMYN2 ya1  WRSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMYN3 YB   TD    VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* YB's rise (RSTB falling at a reset's start) starts the pull-up's turn-off, which the reset waits
* for behind the interlock: TD's pfet 4 um and RSTB's 2 um. With 2 and 1 um it took 1.2 ns from
* RSTB on the schematic and 1.9 ns drawn (YB's 18 fF cap and 16 fF of wiring) at ss_cold, which
* lengthened the hold-off's fixed part by 1 ns (35.3 % at ss_cold, 70 C, code 0)
XMYP1 ya2  TD    VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMYP2 YB   RSTB  ya2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMYP3 YB   WRSTB ya2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Y's rise after RLOW (through TD and YB) gates QENB's fall for a photon in the reset's fall:
* YB's TD nfet 3 um and this pfet 3 um. Drawn, with 2 and 2 um, TD to Y took 0.71 ns at ss_cold
* (0.41 ns on the schematic) and that photon's onset to quench reached 4.43 ns
XMYIP Y    YB    VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMYIN Y    YB    VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCYB  YB   VSS   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMQNN1 QENB Q     qe1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQNN2 qe1  Y     VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQNN4 QENB HOLD  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQNP1 QENB Q     qe3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Y's pfet 4 um (was 6): Y's rise (TD up after RLOW) kicked QENB through this pfet's gate charge
* to VDD + 0.09 V at ff_hot once TD and YB were made faster; with this block's schematic 4 um held
* QENB in an abort at ss_cold; drawn, an abort at ss_rclow still takes it to VDD + 0.114 V (DR14
* open)
XMQNP2 QENB Y     qe3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQNP4 qe3  HOLD  VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.25 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMQIP QEN  QENB  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQIN QEN  QENB  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- reset request to the driver: RSTRB = NAND(REQ, ABORTB) = not (REQ and not ABORT): ABORT
* drops it at once, two stages from Q; RSTR = not RSTRB. RSTRB's rise is the reset shifter's fast
* edge (its OUTB, RST_H, falls), so the end of a reset, aborted or not, is the fast edge.
* ABORTB (1 but during an abort) at the rail, so that rs1 sits at 0 V nearly always; XMRSK holds
* it at VDD during an abort (REQ next to RSTRB left it floating at every reset and its edges drove
* it 0.13 V over VDD, DR14)
XMRSN1 RSTRB REQ  rs1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRSN2 rs1  ABORTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rs1's keeper 2 um: REQ and ABORTB falling together (an avalanche as the reset ends) leave rs1
* between two nfets turning off (drawn, ss_cold: -0.125 V with 1 um, -0.121 V with 2 um; DR14 open)
XMRSK  rs1  ABORTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCRS  rs1  VSS   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* RSTRB's pfets 2/0.15 um (were 3/0.25): as much drive, less gate charge. When an avalanche comes
* as the reset ends, REQ and ABORTB fall together and their pfets' gates drew RSTRB to -0.104 V
* (stress, ss_rclow). Both sit at VDD on both sides in power-down (no leakage path). The abort's
* Q to RST_H fall went from 375-392 ps to 331-351 ps there. Drawn: ABORTB's pfet 3 um, REQ's 2 um,
* for the abort's RSTRB rise (ABORTB to RSTRB 0.32 ns at ss_cold with 1.5 um each, 0.18 ns on the
* schematic); the two gates' charge draws RSTRB to -0.12 V at ss_cold (DR14 open).
XMRSP1 RSTRB ABORTB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRSP2 RSTRB REQ  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RSTR pfet 2 um: RSTR's fall is not the fast edge (RSTRB's rise is, at the shifter's MN1); with
* 4 um RSTRB's fast rise kicked RSTR to VDD + 0.122 V through this pfet's gate before it fell, with
* 3 um to VDD + 0.113 V (stress, ss_rclow, an abort at the end of a reset)
XMRSP RSTR RSTRB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRSN RSTR RSTRB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- QOUT = Q and RSTB and WDONE (NAND3 + inverter; pin drive 4/2 um). PD is not an input:
* WDONE is cleared by PD at once; a PDB device at the bottom of the stack left on1..on3 at 0 V
* between off devices when it fell (-0.30 V). WDONE's fall at PD, with Q = 0, still isolates
* on1/on2: 32 fF on on2.
XMONN1 QON  Q     on1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMONN2 on1  RSTB  on2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMONN3 on2  WDONE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCON  on2  VSS   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMONP1 QON  Q     VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMONP2 QON  RSTB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMONP3 QON  WDONE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOUP QOUT QON   VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUN QOUT QON   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lq_control
