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

| Figure | Value | Corner | Source |
|---|---|---|---|
| (filled in below) | | | |

Figures come from the schematic (transistors, pre-layout) unless the row says model. The
behavioural model, the noise budget, the sequencer and the logic's flow are not built yet, so
the jitter, spur, holdover, power and logic rows of the specification stand open on the
pending list (`signoff/pending`), each with its reason.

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
