* lq_level_shifter: 1.8 V logic to the VDDH rail (3.0-3.6 V); cross-coupled, thick oxide only.
*
* Ports
*   IN, INB    in   complementary 1.8 V logic (1.62-1.98 V high)
*   OUT, OUTB  out  0 / VDDH; OUT follows IN, OUTB follows INB
*   VDDH, VSS
*
* The fast edge is OUTB falling (IN rising), pulled down directly by MN1; OUTB's rise waits for MN2
* to pull OUT down first, so a request that must be fast is read at OUTB. With VDD absent
* (IN = INB = 0, DR12) it comes up with OUT = 1, OUTB = 0, set while VDDH ramps by the fixed
* capacitors XCU (OUT to VDDH) and XCD (OUTB to VSS) before either pfet conducts, then latched by MP2
* and held by MNK: a division of hundreds of mV against a mismatch of tens. Static current:
* leakage only.
* Junction geometry (ad, as, pd, ps): 0.29 um end diffusions, 0.5 um shared inner stripes;
* estimates until the layout is drawn.
.subckt lq_level_shifter IN INB OUT OUTB VDDH VSS
* MN1: pulls OUTB down on the fast edge; 10 um at 1.62 V gate carries about twice the saturation
* current of MP1 (2 um at 3.6 V) at ss_cold; its leakage, larger than MN2's, favours the default
XMN1 OUTB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.50 as=2.90 pd=11.00 ps=21.16
* MN2: pulls OUT down (IN falling); 8 um, about three times MP2's current (1 um), also discharges XCU
XMN2 OUT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MP1: pulls OUTB up (the slow edge, about 0.4 ns at tt into XCD and the driver's first gate);
* 2 um, kept small so that MN1 wins quickly
XMP1 OUTB OUT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MP2: pulls OUT up once OUTB is low; nothing waits on it, so minimum-ish: its small gate keeps
* OUTB's coupling to VDDH small (DR12)
XMP2 OUT OUTB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNK: keeper of the default, OUTB to VSS while OUT is high; minimum size, off before MP1 pulls up
XMNK OUTB OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XCU, XCD: about 20 fF each (3.2 x 3.2 um MIM); they set the power-up default; XCD costs the fast
* edge about 40 ps at tt and 85 ps at ss_cold, 3.6 V (10 fF load, with and without XCD)
XCU VDDH OUT sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCD OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
.ends lq_level_shifter
