* Lecquen trip bench: lq_bias + lq_comparator, slow anode ramps down and up; trip+, trip-, hysteresis
* Rows: trip_sigma (trip.vtrip_mv, sigma over fixed-seed mismatch samples) and hysteresis
* (trip.hysteresis_mv, every corner). Models, .temp, seed, vdd, vddh and the cells come from signoff.
*
* Anode: held at {vddh} for 50 ns, as after a hold-off (the sense clamp holds the comparator input
* near VDD - Vth, Q = 1), pulled to 0.40 V in 1 ns (above trip+, so Q stays 1), then a straight ramp
* down to 0.05 V and back up at 10 mV/us. At 10 mV/us a 1 ns comparator delay moves a trip point by
* 10 uV, so the ramps are quasi-static. Trip- is read on the way down (it includes the recovery from
* the clamped state), trip+ on the way up, each as the anode voltage where Q crosses vdd/2 inside
* its own ramp window; a missing crossing stops the run with an error (exit code 1).

VDD vdd 0 {vdd}
* bench bias current, pushed into IBIAS from the bench's own source (not from a supply)
IB 0 ibias 10u
VPD pd 0 0
XB ibias pd vbn vref vdd 0 lq_bias
XC anode vref vbn pd 0 q vdd 0 lq_comparator
* Q load: lq_control and lq_holdoff gates
CQ q 0 30f
* ramp windows: down 51 ns .. 35.051 us, flat 0.5 us, up 35.551 us .. 70.551 us
VAN anode 0 PWL(0 {vddh} 50n {vddh} 51n 0.40 35.051u 0.05 35.551u 0.05 70.551u 0.40)

.control
set num_threads=1
tran 20n 70.6u 0 20n
let vhalf = v(vdd)[0]/2
let trip_fall_v = -1
let trip_rise_v = -1
meas tran trip_fall_v find v(anode) when v(q)=vhalf fall=1 from=0.1u to=35.05u
meas tran trip_rise_v find v(anode) when v(q)=vhalf rise=1 from=35.6u to=70.55u
if trip_fall_v < 0
  echo "Error: trip- not found: Q did not fall through vdd/2 on the falling ramp"
  quit 1
end
if trip_rise_v < 0
  echo "Error: trip+ not found: Q did not rise through vdd/2 on the rising ramp"
  quit 1
end
let vtrip_mv = trip_rise_v*1000
let vtrip_fall_mv = trip_fall_v*1000
let hysteresis_mv = (trip_rise_v - trip_fall_v)*1000
print vtrip_mv
print hysteresis_mv
print vtrip_fall_mv
.endc
.end
