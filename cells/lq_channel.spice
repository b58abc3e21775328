* lq_channel: one Lecquen channel, the leaf blocks wired together (a wrapper the decks .include;
* not a sign-off cell). The bias (VBN, VREF) comes from lq_bias, which a second channel shares.
*
* Ports: ANODE (SPAD anode), VBN and VREF (shared bias), PD (1 = power-down of this channel),
*        SEL0 SEL1 (hold-off code), QOUT (one pulse per quench), VDD VDDH VSS.
.subckt lq_channel ANODE VBN VREF PD SEL0 SEL1 QOUT VDD VDDH VSS
* Hand estimate of the anode's wiring (the short wide net to the pad and the driver's and reset's
* drains run beside it): 0.2 pF, as budgeted in architecture.md; dropped once the channel is drawn
* and extracted.
CWIRE ANODE VSS 0.2p
* Hand estimates of the other nets between blocks (about 0.13 fF per um of minimum-width metal over
* the substrate, fringe included), each dropped once the channel is drawn and extracted:
* Q: comparator to lq_control, lq_holdoff and lq_oneshot, about 150 um
CWQ Q VSS 20f
* QENB_H and RST_H: shifters to lq_driver, about 60 um each
CWQH QENB_H VSS 8f
CWRH RST_H VSS 8f
* RSTG and RSTS: lq_driver to the two reset devices, about 40 um each, wide
CWRG RSTG VSS 10f
CWRS RSTS VSS 10f
* VREF: this channel's share of the line from lq_bias, about 100 um
CWREF VREF VSS 15f
* PUOFF and RLOW: lq_driver's level-downs to lq_control, about 70 um each (without them PUOFF, a
* small node, rose 0.10 V over VDD as PO1 followed SN's 70 ps rise, stress bench, tt)
CWPO PUOFF VSS 10f
CWRL RLOW VSS 10f
* PDW: lq_holdoff to lq_oneshot's clear, about 70 um
CWPDW PDW VSS 10f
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
