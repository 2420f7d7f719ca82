* Feed power-up: the DAC's gate filter charging after a supply ramp
* Supply ramps from zero in 1 ns as in the start-up bench. A breakpoint every 0.1 ns keeps the
* step small while the bias starts, which a 20 ns ceiling alone does not.
Vdd vdd 0 PWL(0 0 0.1n {0.1*vdd} 0.2n {0.2*vdd} 0.3n {0.3*vdd} 0.4n {0.4*vdd} 0.5n {0.5*vdd} 0.6n {0.6*vdd} 0.7n {0.7*vdd} 0.8n {0.8*vdd} 0.9n {0.9*vdd} 1.0n {1.0*vdd})
Vss vss 0 0

* Mid fine code (active low at the DAC), the ring replaced by a resistor at its supply
Vf0 f0 0 0
Vf1 f1 0 PWL(0 0 1n {vdd})
xbias vbp vdd vss bias
xdac vring f1 f1 f1 f1 f1 f1 f1 f1 f1 f0 vbp vdd vss fine_dac
Rring vring vss 330 $ near the ring's own vring over its current at tt

.tran 1p 45u 0 20n uic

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

* Gate filter against vbp at the end, its resistor's drop from gate leakage
let drop = v(xdac.vbpf) - v(vbp)
meas tran leak_drop find drop at=45u
let leak_drop_uv = leak_drop * 1e6
echo "feed_settle_us = $&feed_settle_us"
echo "feed_error_at_wait_pct = $&error_at_wait_pct"
echo "feed_leak_drop_uv = $&leak_drop_uv"
echo "feed_vring_v = $&vring_end"
quit
.endc
.end
