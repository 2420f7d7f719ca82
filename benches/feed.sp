* Feed power-up and supply step: the DAC's gate filter after a supply ramp and a 1 % step
* Supply ramps from zero in 1 ns as in the start-up bench. A breakpoint every 0.1 ns keeps the
* step small while the bias starts, which a 20 ns ceiling alone does not. At 45 us it steps up
* by 1 % in 100 ps and holds for 30 us, 12 time constants of the filter at ss.
Vdd vdd 0 PWL(0 0 0.1n {0.1*vdd} 0.2n {0.2*vdd} 0.3n {0.3*vdd} 0.4n {0.4*vdd} 0.5n {0.5*vdd} 0.6n {0.6*vdd} 0.7n {0.7*vdd} 0.8n {0.8*vdd} 0.9n {0.9*vdd} 1.0n {1.0*vdd}
+ 45u {vdd} 45.0001u {1.01*vdd} 45.001u {1.01*vdd} 45.01u {1.01*vdd} 45.1u {1.01*vdd})
Vss vss 0 0

* Mid fine code (active low at the DAC), the ring replaced by a resistor at its supply
Vf0 f0 0 0
Vf1 f1 0 PWL(0 0 1n {vdd} 45u {vdd} 45.0001u {1.01*vdd})
xbias vbp vdd vss bias
xdac vring f1 f1 f1 f1 f1 f1 f1 f1 f1 f0 vbp vdd vss fine_dac
Rring vring vss 330 $ near the ring's own vring over its current at tt

.tran 1p 75u 0 20n uic

.control
run

* Ring supply current error against its value at 45 us, and the time it last leaves 0.05 %
meas tran vring_end find v(vring) at=45u
let error = abs(v(vring) / vring_end - 1)
meas tran feed_settled when error=0.5m fall=last
let feed_settle_us = feed_settled * 1e6

* Error at the end of the sequencer's power-up wait, 16,384 reference cycles
meas tran error_at_wait find error at=40.96u
let error_at_wait_pct = error_at_wait * 100

* Gate filter against vbp before the step, its resistor's drop from gate leakage
let drop = v(xdac.vbpf) - v(vbp)
meas tran leak_drop find drop at=45u
let leak_drop_uv = leak_drop * 1e6

* Share of the static change in ring current that the step has made 10 ns and 100 ns after it
meas tran vring_10ns find v(vring) at=45.01u
meas tran vring_100ns find v(vring) at=45.1u
meas tran vring_static find v(vring) at=75u
let share_10ns = (vring_10ns - vring_end) / (vring_static - vring_end)
let share_100ns = (vring_100ns - vring_end) / (vring_static - vring_end)
let static_pct = (vring_static / vring_end - 1) * 100
echo "feed_settle_us = $&feed_settle_us"
echo "feed_error_at_wait_pct = $&error_at_wait_pct"
echo "feed_leak_drop_uv = $&leak_drop_uv"
echo "feed_vring_v = $&vring_end"
echo "feed_step_static_pct = $&static_pct"
echo "feed_step_share_10ns = $&share_10ns"
echo "feed_step_share_100ns = $&share_100ns"
quit
.endc
.end
