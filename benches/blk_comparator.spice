Lecquen block bench: lq_comparator alone, trip+ and the delay from the anode crossing trip+ to Q
* Row: signoff/lq_comparator.toml, blk_comparator.delay_ns (the comparator's 0.8 ns budget at
* ss_cold, architecture.md "Budgets"); vtrip_mv printed beside it. Models, .temp, vdd, vddh and
* the cell (schematic or extracted) come from signoff.
*
* Bias as lq_bias gives it: VBN from a 10 uA bench source into a diode nfet of lq_bias's XMN0 size
* (w = 2, l = 4), VREF from an ideal 0.20 V source. PD and PRE low throughout.
* Two copies share the bias. XS sees a slow ramp, 0.10 -> 0.35 V in 2.5 us (0.1 mV/ns, so a 1 ns
* delay moves the reading by 0.1 mV): trip+ is the anode voltage where its Q rises through
* vdd/2. XF sees the avalanche's edge: V_EX / (1 kohm x 2.2 pF) = 1.4 V/ns from 0 V to {vddh},
* starting at 100 ns; the delay runs from its anode crossing trip+ to its Q rising through vdd/2,
* read from a second run of the first 104 ns with steps of at most 2 ps.
* Each Q carries 50 fF (lq_control, lq_holdoff and lq_oneshot gates and the wire).

VDD vdd 0 {vdd}
IB 0 nbias 10u
XMN0 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
VREF vref 0 0.2
VPD pd 0 0
VPRE pre 0 0
XS anodes vref nbias pd pre qs vdd 0 lq_comparator
XF anodef vref nbias pd pre qf vdd 0 lq_comparator
CQS qs 0 50f
CQF qf 0 50f
VANS anodes 0 PWL(0 0.10 200n 0.10 2.7u 0.35)
VANF anodef 0 PWL(0 0 100n 0 {100n + vddh/1.4e9} {vddh})

.control
set num_threads=1
* the slow ramp for trip+ (coarse steps suffice at 0.1 mV/ns)
tran 5p 2.75u 0 2n
let vhalf = v(vdd)[0]/2
let trip_v = -1
meas tran trip_v find v(anodes) when v(qs)=vhalf rise=1 from=0.2u to=2.7u
if trip_v < 0
  echo "Error: trip+ not found: Q did not rise through vdd/2 on the slow ramp"
  quit 1
end
set trip_s = "$&trip_v"
* the fast edge again with steps of at most 2 ps (the delay reads the same at 0.5 ps)
tran 1p 104n 0 2p
let vhalf = v(vdd)[0]/2
let t_cross = -1
let t_q = -1
meas tran t_cross when v(anodef)=$trip_s rise=1 from=90n to=104n
meas tran t_q when v(qf)=vhalf rise=1 from=90n to=104n
if t_q < 0
  echo "Error: Q did not rise through vdd/2 on the fast edge"
  quit 1
end
let delay_ns = (t_q - t_cross)*1e9
let vtrip_mv = $trip_s*1000
print delay_ns
print vtrip_mv
.endc
.end
