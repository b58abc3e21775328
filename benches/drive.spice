* Lecquen: the chip's logic driving the control pins (a bench fixture; not a product cell).
*
* PD (and PDALL, tied to it with one channel), SEL0 and SEL1 come from the chip's 1.8 V logic, so
* the benches drive them from the bench's ideal 0 / VDD waveforms (PDI, S0I, S1I) through a
* sky130_fd_sc_hd__buf_2 of the kit each, powered from VDD: the pins see that cell's edges and
* output resistance, as they would from the gate-and-count logic, not an ideal 100 ps step.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt lq_drive PDI S0I S1I PD SEL0 SEL1 VDD VSS
XPD PDI VSS VSS VDD VDD PD sky130_fd_sc_hd__buf_2
XS0 S0I VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__buf_2
XS1 S1I VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__buf_2
.ends lq_drive
