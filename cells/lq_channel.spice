* lq_channel: one Lecquen channel, the leaf blocks wired together (a wrapper the decks .include;
* not a sign-off cell). Drawn by layout/lq_channel.py: the wiring between the blocks is in the
* extraction of that layout, not in this file. The bias (VBN, VREF) comes from lq_bias, which a
* second channel shares.
*
* Ports: ANODE (SPAD anode), VBN and VREF (shared bias), PD (1 = power-down of this channel),
*        SEL0 SEL1 (hold-off code), QOUT (one pulse per quench), VDD VDDH VSS.
.subckt lq_channel ANODE VBN VREF PD SEL0 SEL1 QOUT VDD VDDH VSS
XCMP ANODE VREF VBN PD PRE Q VDD VSS lq_comparator
XHLD Q RSTB SEL0 SEL1 PD WAKE TRIP PDW VDD VSS lq_holdoff
XOS TRIP Q ABORT PDW RST RSTB VDD VSS lq_oneshot
XCTL Q RST PD PUOFF RLOW QEN QENB RSTR RSTRB QOUT WAKE ABORT PRE VDD VSS lq_control
* Both shifters are read at OUTB, whose falling edge is the fast one and which is 0 in the
* shifter's power-up state (VDD absent: OUT = 1, OUTB = 0). The reset shifter takes its inputs
* swapped, so that its OUTB (= RST_H) is RSTR at VDDH level and comes up 0: reset off (DR12).
* QEN_H and RSTB_H are not used.
XLSQ QEN QENB QEN_H QENB_H VDDH VSS lq_level_shifter
XLSR RSTRB RSTR RSTB_H RST_H VDDH VSS lq_level_shifter
XDRV QENB_H RST_H RSTR QENB ANODE RSTG RSTS PUOFF RLOW VDDH VDD VSS lq_driver
XRES RSTS RSTG ANODE VSS lq_reset
.ends lq_channel
