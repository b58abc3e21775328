* lq_frontend: the IP as a chip team instantiates it, lq_bias + one lq_channel (a wrapper the decks
* .include; not a sign-off cell).
*
* Ports: ANODE, IBIAS (10 uA bench current into the pin), PD (this channel's power-down),
*        PDALL (the bias's power-down: "all channels down"; with one channel, tie it to PD; with
*        two, drive it with the AND of their PDs, so that one channel's sleep never removes the
*        VREF the other still uses), SEL0 SEL1, QOUT, VDD VDDH VSS.
.subckt lq_frontend ANODE IBIAS PD PDALL SEL0 SEL1 QOUT VDD VDDH VSS
XBIAS IBIAS PDALL VBN VREF VDD VSS lq_bias
XCH ANODE VBN VREF PD SEL0 SEL1 QOUT VDD VDDH VSS lq_channel
.ends lq_frontend
