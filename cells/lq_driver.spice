* lq_driver: pre-buffer, interlock, tristate pull-up and reset gates of the quench, all in the
* VDDH domain, and the two states the 1.8 V control needs brought back down (PUOFF, RLOW).
*
* Ports
*   QENB_H  in   0/VDDH  OUTB of the quench-enable shifter (IN = QEN): low asks for the pull-up;
*                        its falling edge is the shifter's fast edge
*   RST_H   in   0/VDDH  OUTB of the reset shifter, inputs swapped (IN = RSTRB, INB = RSTR): high
*                        asks for the reset; its falling edge (end of reset) is the fast one
*   ANODE   io           the SPAD anode: pulled to VDDH by the pull-up XPU (else high impedance)
*   RSTG    out  0/VDDH  gate of lq_reset's weak device, high for the whole reset
*   RSTS    out  0/VDDH  gate of lq_reset's strong device, a pulse of about 0.6-0.9 ns at its start
*   PUOFF   out  0/VDD   1 = pull-up sensed off
*   RLOW    out  0/VDD   1 = the strong pulse is over, the weak device holds
*   RSTR    in   0/VDD   lq_control's reset request (1 = reset asked): while it is 0, RLOW's
*                        level-down is pulled to its idle state (RLOW = 0)
*   QENB    in   0/VDD   lq_control's QENB (0 = pull-up asked): while it is 0, PUOFF's level-down
*                        is pulled to its idle state (PUOFF = 0)
*   VDDH, VDD, VSS
*
* Interlock (DR2), by construction: the pull-up's gate PUG = NAND(WANT, ALLOW) can fall only while
* ALLOW is high, and ALLOW comes from SA, which rises only once both reset gates are below a
* replica nfet's threshold; the reset's command R1 = NAND3(RST_H, A2, SNB) can fall only while SNB
* is high, and SNB comes from SN, which falls only once a replica of the pull-up stops conducting;
* A2 (pull-up not asked) in the same NAND3 makes the pull-up win when both are asked. Default
* (DR12): with both shifters in their power-up state every node here is set statically: pull-up
* on, both reset gates low. Static current: leakage only.
* Junction geometry (ad, as, pd, ps): 0.29 um end diffusions, 0.5 um shared inner stripes;
* estimates until the layout is drawn.
.subckt lq_driver QENB_H RST_H RSTR QENB ANODE RSTG RSTS PUOFF RLOW VDDH VDD VSS
* pre-buffer: QENB_H -> A1 -> A2 -> WANT -> PUG, each stage about 3-4x the last; every stage is
* skewed for the quench edge (A1 up, A2 down, WANT up, PUG down); the opposite (turn-off) edges
* are slower but only delay the reset, which waits for the pull-up to be sensed off anyway
* I1: small input (about 5 fF) on the shifter's OUTB
XI1P A1 QENB_H VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XI1N A1 QENB_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* I2: also drives the sense pull-down XSD and the NAND3 (A2 = pull-up not asked)
XI2P A2 A1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI2N A2 A1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* I3: drives the final NAND's 48 um nfet and 32 um pfet (about 0.1 pF, hand estimate)
XI3P WANT A2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 nf=4 ad=8.00 as=8.64 pd=34.00 ps=50.16
XI3N WANT A2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=3.00 as=3.48 pd=13.00 ps=25.16
* final gate PUG = NAND(WANT, ALLOW), into the pull-up's gate (about 0.4 pF with its Miller part,
* hand estimate): series nfets 48 um each (the quench edge); WANT's nfet next to PUG because WANT
* arrives last; WANT's pfet 32 um brings PUG to VDDH - |Vtp| about 0.26 ns after WANT falls (tt);
* ALLOW's pfet only holds PUG high
XG1P PUG WANT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 nf=4 ad=8.00 as=8.64 pd=34.00 ps=50.16
XG2P PUG ALLOW VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1N PUG WANT GX VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=4 ad=12.00 as=12.96 pd=50.00 ps=74.16
XG2N GX ALLOW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=4 ad=12.00 as=12.96 pd=50.00 ps=74.16
* XPU: the tristate pull-up. Its data is always 1 (anode to VDDH), so the tristate reduces to one
* switched pfet; a series enable device would double its width for no function. 200 um: anode to
* 90 % of VDDH within 0.65 ns of QENB_H falling at ss_cold, 3.0 V, with the avalanche's help
* PUG's wire to the pull-up's 20 fingers and the replica is in the drawn block's extraction
* (about 42 fF in all on PUG; the hand estimate it replaced was 15 fF to VSS)
XPU ANODE PUG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=50.00 as=50.80 pd=210.00 ps=230.16
* pull-up sensed off: XSR is a 1/25 replica of XPU (same gate, same source); XSD, enabled only when
* the pull-up is not asked (A2 high), pulls SN low once XSR, and so XPU, carries less than XSD can
* sink: SN crosses VDDH/2 about 15 ps after PUG passes VDDH - |Vtp| (tt); SN high = pull-up on
XSR SN PUG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSD SN A2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XSK holds SN low until PUG itself falls: between A2 falling and the pull-up turning on SN was
* held by nothing, and PUG's fall, coupled through the replica's gate, drove it to -0.22 V (DR14)
XSK SN PUG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SNB = not SN (pull-up sensed off), plain inverter
XSBP SNB SN VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSBN SNB SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R1 = NAND3(RST_H, A2, SNB): low only when the reset is asked, the pull-up is not asked and the
* pull-up is sensed off; 4 um pfets make RSTG fall fast at the end of the reset
XR1PA R1 RST_H VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
XR1PB R1 A2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1PC R1 SNB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1NA R1 SNB RX1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1NB RX1 A2 RX2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1NC RX2 RST_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RSTG = not R1, the weak reset device's gate (12 um, about 20 fF), the pulse's delay chain and
* the replica XAR: 6 um each way
XRGP RSTG R1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRGN RSTG R1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The strong device's pulse: RSTS = NOR(R1, DLY), DLY = RSTG delayed by two inverters. RSTS rises
* with the reset's command (R1 falling) and falls once RSTG has risen and passed the chain: about
* 0.5 ns wide, longer at the slow corner, as the anode's fall through the strong device is. The
* chain's inverters 2/2 and 4/2 um (were 1/1 and 2/1): at ss_cold the pulse lasted about 1.6 ns
* (the anode is below trip- after 0.3 ns), and RLOW, which releases the comparator's preset, comes
* from DB; a photon at the reset's start waited for it (quench 4.06 -> 3.65 ns at ss_cold, 3.0 V)
XDBP DB RSTG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDBN DB RSTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDLP DLY DB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDLN DLY DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NOR into the strong device's 48 um gate (about 0.1 pF): series pfets 32 um each (DLY at the rail,
* R1 next to RSTS), nfets 8 um
XSSP1 ss1 DLY VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=6 ad=12.00 as=12.64 pd=52.00 ps=68.16
XSSP2 RSTS R1 ss1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=6 ad=12.00 as=12.64 pd=52.00 ps=68.16
XSSN1 RSTS R1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.00 as=4.64 pd=17.00 ps=33.16
XSSN2 RSTS DLY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.00 as=4.64 pd=17.00 ps=33.16
* RLOW: the strong pulse is over and the weak device holds (DB = not DLY low), brought to 1.8 V
* logic for lq_control (R9) by the same level-down as PUOFF's: thick nfet XLD (gate VDD), keeper
* XLK, thin inverter. RLOW's rise (DB falling, the fast edge) releases the comparator's preset.
XLD  DB  VDD DBL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLK  DBL RLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLRP RLOW DBL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLRN RLOW DBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XLI: the pass nfet alone lifts DBL only to about VDD - Vt(thick) and, at fs 0 C and 1.62 V, to
* about 0.73 V, below the inverter's threshold: RLOW stayed 1 for 18 ns to always after a reset and
* the next reset aborted at once (crossings). While no reset is asked (RSTR = 0) this pfet takes
* DBL to VDD; at the end of a reset it meets the pass nfet for the 0.3-1 ns until DB rises, so it
* is small (0.42/0.25, about 10x weaker than XLD) and RLOW only falls a little early, once the
* reset is no longer asked, which lq_control ignores (TD is cleared by REQ)
XLI  DBL RSTR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* R1B = not R1, a small copy of RSTG's command that enables the ALLOW sense without RSTG's delay
XRBP R1B R1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBN R1B R1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset gate sensed low: XAR is a replica of the reset device's gate (gate RSTG); XAU, enabled only
* when the reset is not commanded (R1B low), pulls SA high once RSTG is below XAR's threshold;
* XAU is weak against XAR (4/0.5 against 6/0.5, so that XAR wins while RSTG is still above about
* its threshold); 4 um (was 2.5) lets the pull-up follow the reset gate's fall sooner when an
* avalanche ends a reset (quench at ss_cold, 3.0 V: 4.09 -> 4.06 ns)
XAR SA RSTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
* XAR2: the same replica on the strong device's gate, so SA rises only once both gates are low
XAR2 SA RSTS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XAU SA R1B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* SA -> SAB -> ALLOW: SAB's inverter has a low threshold (strong nfet) so ALLOW rises only once SA
* is well up; the second stage drives the NAND's 48 um nfet
XA1P SAB SA VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1N SAB SA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA2P ALLOW SAB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6
XA2N ALLOW SAB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PUOFF: the pull-up sensed off, as 1.8 V logic. Level-down by a thick nfet with its gate at VDD
* (XO1): PO1 follows SN from 0 V up to VDD - Vt, the keeper XOK then lifts it to VDD and the
* thick nfet shuts, so PO1 stays within the rails whatever SN (0/VDDH) does; a thin inverter
* makes PUOFF. Thick-oxide inverters at VDD, tried first, left their outputs 0.2-0.4 V past the
* rails by gate-drain coupling, with 1.8 V gates behind them (DR14). PUOFF's rise (SN falling:
* the nfet pulls PO1 down against the 0.42/0.5 keeper) is the fast edge; it starts the
* comparator's preset (R9).
XO1  SN  VDD PO1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOK  PO1 PUOFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO3P PUOFF PO1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO3N PUOFF PO1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XOI: as XLI for PUOFF: while the pull-up is asked (QENB = 0) PO1 is taken to VDD; PUOFF may
* fall before SN has risen, which lq_control ignores (PRE needs the reset asked)
XOI  PO1 QENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lq_driver
