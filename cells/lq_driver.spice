* lq_driver: pre-buffer, interlock and tristate pull-up of the quench, all in the VDDH domain,
* plus the pull-up's sensed state brought back to 1.8 V logic (PUOFF).
* Ports:
*   QENB_H  in   0/VDDH  OUTB of the quench-enable shifter (IN = QEN): low asks for the pull-up;
*                        its falling edge is the shifter's fast edge
*   RST_H   in   0/VDDH  OUTB of the reset shifter wired with its inputs swapped (IN = RSTRB,
*                        INB = RSTR): high asks for the reset; its falling edge (end of reset) is fast
*   ANODE   io           the SPAD anode: pulled to VDDH by the pull-up XPU (else high impedance)
*   RSTG    out  0/VDDH  gate of lq_reset
*   PUOFF   out  0/VDD   1 = pull-up sensed off, for the 1.8 V control
*   VDDH, VDD, VSS
* Interlock (DR2), by construction:
*   the pull-up's gate PUG = NAND(WANT, ALLOW): it can fall only while ALLOW is high, and ALLOW comes
*   from SA, which rises only once RSTG itself is below a replica nfet's threshold;
*   RSTG = NAND3(RST_H, A2, SNB) inverted: it can rise only while SNB is high, and SNB comes from SN,
*   which falls only once PUG itself is high enough that a replica of the pull-up stops conducting;
*   A2 (pull-up not asked) in the same NAND3 makes the pull-up win when both are asked.
* Default (DR12): with both shifters in their power-up state (QENB_H = 0, RST_H = 0) every node here
* is set statically: WANT = 1, R1 = 1, RSTG = 0, SA = 1, ALLOW = 1, PUG = 0: pull-up on, reset off.
* Static current: leakage only. SN and SA are driven in every steady state. SN floats (holding low)
* only while the pull-up is asked but not yet on: a few hundred ps, or about 1 ns when the pull-up
* waits for the reset gate to fall; SA floats (holding high) only between R1B rising and RSTG rising.
* Junction geometry (ad, as, pd, ps): 0.29 um end diffusions, 0.5 um shared inner stripes;
* estimates until the layout is drawn.
.subckt lq_driver QENB_H RST_H ANODE RSTG PUOFF VDDH VDD VSS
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
* PUG's wire to the pull-up's 20 fingers and the replica, about 100 um: a hand estimate, dropped
* once this block is drawn and extracted
CWPUG PUG VSS 15f
XPU ANODE PUG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=50.00 as=50.80 pd=210.00 ps=230.16
* pull-up sensed off: XSR is a 1/25 replica of XPU (same gate, same source); XSD, enabled only when
* the pull-up is not asked (A2 high), pulls SN low once XSR, and so XPU, carries less than XSD can
* sink: SN crosses VDDH/2 about 15 ps after PUG passes VDDH - |Vtp| (tt); SN high = pull-up on
XSR SN PUG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSD SN A2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* SNB = not SN (pull-up sensed off), plain inverter
XSBP SNB SN VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSBN SNB SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R1 = NAND3(RST_H, A2, SNB): low only when the reset is asked, the pull-up is not asked and the
* pull-up is sensed off; 4 um pfets make RSTG fall fast at the end of the reset
XR1PA R1 RST_H VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1PB R1 A2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1PC R1 SNB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1NA R1 SNB RX1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1NB RX1 A2 RX2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1NC RX2 RST_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RSTG = not R1, into lq_reset's 64 um gate (about 0.1 pF): 16 um up, 10 um down
XRGP RSTG R1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.00 as=4.64 pd=17.00 ps=33.16
XRGN RSTG R1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.50 as=2.90 pd=11.00 ps=21.16
* R1B = not R1, a small copy of RSTG's command that enables the ALLOW sense without RSTG's delay
XRBP R1B R1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBN R1B R1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* reset gate sensed low: XAR is a replica of the reset device's gate (gate RSTG); XAU, enabled only
* when the reset is not commanded (R1B low), pulls SA high once RSTG is below XAR's threshold;
* XAU is weak (0.42/1) so that XAR wins while RSTG is still above about its threshold
XAR SA RSTG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAU SA R1B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* SA -> SAB -> ALLOW: SAB's inverter has a low threshold (strong nfet) so ALLOW rises only once SA
* is well up; the second stage drives the NAND's 48 um nfet
XA1P SAB SA VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA1N SAB SA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2P ALLOW SAB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2N ALLOW SAB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PUOFF: SN (0/VDDH) into a thick-oxide inverter powered from VDD, whose output swings 0/VDD
* (the pfet's gate may see VDDH: thick oxide); two more thick inverters at VDD buffer it for the
* control's gates (tens of fF). Thick devices throughout: no 1.8 V device here (DR14), and the
* thin-oxide buffers first tried leaked about 55 nA at ff_hot
XO1P PO1 SN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO1N PO1 SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XO2P PO2 PO1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2N PO2 PO1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO3P PUOFF PO2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO3N PUOFF PO2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lq_driver
