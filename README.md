# ocafracmult

ocafracmult is a fractionally injection-locked clock multiplier for the fabric clock of a
switch ASIC's network-on-chip. It multiplies a 400 MHz reference by N/4 (N = 24 to 40), giving
2.4 to 4.0 GHz in 100 MHz steps, on ASAP7 at 0.7 V ±5 % from -40 to 125 °C. A six-stage
latch-coupled differential ring is injection locked by narrow reference pulses that short one
differential pair (fallback mode, integer and half-integer ratios) or two pairs 90 degrees apart
(quarter mode, quarter-integer ratios). A capacitor bank selects the band, a current DAC tunes
within it, and a digital integrator on six samplers keeps the ring's free-running frequency
centred under the injection. It is a pre-layout design on predictive models.

## Block diagram

```
                 inj_gate  pw_trim  inj_en[5:0]
                    |         |        |
 ref --INV--INV--+--pulse_gen-+--pulse-+--phase_sel--g[5:0]--+  strobe
                 |                          |                |    |
                 |                          +-- strobe ------|----+
                 |                                           v    v
                 |     band[5:0]   fine[9:0]        +---------------------------+
                 |        |           |             | ring: 6 x ring_cell       |
                 |      INV x6     INV x10          |  12 x capbank, 6 x         |
                 |        +-----------+------------>|  inj_switch, 6 x sampler,  |--samp[5:0]--> logic
                 |                     bias, fine_dac|  6 x tap_buf               |
                 |                                   +------------+--------------+
                 |                                                | tap0 (pair 0)
                 |                                   +------------+------------+
                 |                                   v                         v
                 +------------------------------> clk_mux --> out_buf --> clk_out (50 fF)
                                                      ^                  div8 --> div_clk
                                             out_sel, out_stopped
```

Every code from the logic reaches its block through a kit inverter. The tracking logic
(rtl/track.sv) captures `samp` on the falling edge of `ref`, decodes the crossing met from the
never-injected pairs 1, 2, 4 and 5, and integrates the deciding pair's early or late into
`fine[9:0]`.

## Results

Every figure below comes from the schematic (transistors, pre-layout, kit cells from the kit's
schematic netlist with estimated wire loads), from the bench named beside it, run on this
design either with `signoff sim BENCH --corner CORNER` or inside a whole `signoff run` of a clean
clone. Nothing here comes from the behavioural model, which is not built yet.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency of the slowest band | 0.980 GHz | 0.707 GHz | 1.578 GHz | at most 2.4 GHz | signoff sim bands |
| Highest frequency of the fastest band | 6.480 GHz | 5.533 GHz | 8.096 GHz | at least 4.0 GHz | signoff sim bands |
| Smallest band overlap | 44.2 % | 35.7 % | 60.3 % | at least 10 % | signoff sim bands |
| Smallest fine range | 13.2 % | 12.2 % | 13.0 % | at least 12 % (plan) | signoff sim bands |
| Supply sensitivity, mid band | 0.66 %/% | 0.95 %/% | 1.59 %/% | at most 0.8 %/% (plan) | signoff sim bands |
| Injection pulse width, trim 10 | 33.5 ps | 38.0 ps | 29.4 ps | 25 to 45 ps (plan) | signoff sim pulse |
| Strobe after pulse centre | 13.8 ps | 17.6 ps | | near the injection null | signoff sim pulse |
| Ring starts from the latched state and from a supply ramp | yes | yes | yes | must start | signoff sim startup |
| Sampler offset, 3 sigma of 30 seeds | 48.8 mV | 51.0 mV | run fails | at most 20 mV (plan) | signoff sim sampler_mismatch |
| Sampler resolves 1 mV | yes | no | run fails | must resolve | signoff sim sampler |
| Clock mux narrowest pulse, mux alone | 49.2 % | 47.9 % | 49.7 % | at least 40 % | signoff sim clk_mux |
| Tap buffer swing at 4.4 GHz | 103.6 % | 102.7 % | 103.7 % | at least 90 % (plan) | signoff sim tap_buf |
| Divide-by-8 at 4.4 GHz | counts right | counts right | counts right | must count | signoff sim div8 |
| Loop frequency error at 29/4, last 40 cycles | 148 ppm | 1,394 ppm | not finished | at most 20 ppm | signoff sim loop |
| Loop edge wander, four cycles apart | 9.0 ps | 318 ps | not finished | at most 2 ps | signoff sim loop |
| Snapshot misses in the last 40 cycles | 0 | 4 | not finished | none | signoff sim loop |

The smallest fine range at typical (13.2 %) was taken before the sampler's input pair went back
to two fins. An empty cell was not run at that corner during design. At typical the loop locks in quarter mode (the
crossing met steps by one every cycle and every snapshot agrees), but the integrator is still
walking the fine code through the measuring window, so neither lock row is met yet. The slow
corner does not lock. `signoff run` runs every bench at every corner,
and its report (build/signoff/ocafracmult/report.json and spec/table.md) is the record that
sign-off judges. What is not met stands on the pending list, `signoff/pending`, with its reason.

`doc/plots/tuning.png` (the fine range of every band, bands bench at the fast corner) and
`doc/plots/lock_tt.png` (edge offset against the reference and the fine code, loop bench at
typical) are made by `tools/plots.py` from those runs' folders.

Random jitter, spurs, holdover and power are not estimated yet. They need the behavioural model
and the noise budget, which are the next parts of the work.

## Set-up and test

The project needs ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under `$PDK_ROOT`,
Icarus Verilog, Yosys and `signoff`, this project's sign-off command. Python packages are
installed into a local environment:

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
PATH=$PWD/build/venv/bin:$PATH make check
```

`make check` converts the kit cells, builds and tests the tracking RTL, runs the pytest tests
and then `signoff run signoff/ocafracmult.toml`. The last line that `signoff` prints is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on the pending list. `make sim` runs the loop bench at the typical corner and prints
its figures.
