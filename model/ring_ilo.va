// Injection-locked ring, behavioural

`include "constants.vams"
`include "disciplines.vams"

module ring_ilo(inj_a, inj_b, inj_ab, band, fine, supply, drift, ph, p0, p1, p2, p3, p4, p5, p6, p7,
                p8, p9, p10, p11, clk, div_clk);
    input inj_a, inj_b, inj_ab, band, fine, supply, drift;
    output ph, p0, p1, p2, p3, p4, p5, p6, p7, p8, p9, p10, p11, clk, div_clk;
    electrical inj_a, inj_b, inj_ab, band, fine, supply, drift;
    electrical ph, p0, p1, p2, p3, p4, p5, p6, p7, p8, p9, p10, p11, clk, div_clk;
    electrical lag;

    // tuning at the fitted point
    parameter real f0 = 3.2e9 from (0:inf);
    parameter real band0 = 0;
    parameter real fine0 = 512;
    parameter real vdd0 = 0.7 from (0:inf);
    parameter real band_period = 0.05;
    parameter real fine_gain = 1.3e-4;
    parameter real fine_curve = 0;
    parameter real supply_gain = 0.66;

    // Supply step in two parts. The DAC's gate filter holds the mirrors' gate-source voltage
    // through a step, so supply_share of the static gain arrives at once (the DAC's output
    // conductance) and the rest follows the filter's pole at supply_tau.
    parameter real supply_share = 1 from [0:1];
    parameter real supply_tau = 0 from [0:inf);

    // Phase response of one pulse in ring cycles, as a Fourier series of the ring phase at the
    // pulse. A pulse on A alone repeats every half cycle and one on A and B every quarter.
    // B alone is A alone a quarter cycle later, because pair B is pair A delayed by 90 degrees.
    parameter real pulse_area = 34e-12 from (0:inf);
    parameter real a0 = 0;
    parameter real ac1 = 0, as1 = 0, ac2 = 0, as2 = 0, ac3 = 0, as3 = 0, ac4 = 0, as4 = 0;
    parameter real ac5 = 0, as5 = 0, ac6 = 0, as6 = 0, ac7 = 0, as7 = 0, ac8 = 0, as8 = 0;
    parameter real q0 = 0;
    parameter real qc1 = 0, qs1 = 0, qc2 = 0, qs2 = 0, qc3 = 0, qs3 = 0, qc4 = 0, qs4 = 0;
    parameter real qc5 = 0, qs5 = 0, qc6 = 0, qs6 = 0, qc7 = 0, qs7 = 0, qc8 = 0, qs8 = 0;

    // Outputs. swing is the differential amplitude of a sine with the measured slope at the
    // crossing, which is all the samplers see, so its peaks lie beyond the real ring's.
    parameter real vcm = 0.25;
    parameter real swing = 0.3;
    parameter real vhigh = 0.7;
    parameter real sharpness = 8 from (0:inf);
    parameter real phase0 = 0;

    real code, frequency, theta, shift_a, shift_b, shift_ab, rate;

    analog function real response;
        input x, c0, c1, s1, c2, s2, c3, s3, c4, s4, c5, s5, c6, s6, c7, s7, c8, s8;
        real x, c0, c1, s1, c2, s2, c3, s3, c4, s4, c5, s5, c6, s6, c7, s7, c8, s8;
        real w;
        begin
            w = `M_TWO_PI * x;
            response = c0
                + c1 * cos(w) + s1 * sin(w) + c2 * cos(2 * w) + s2 * sin(2 * w)
                + c3 * cos(3 * w) + s3 * sin(3 * w) + c4 * cos(4 * w) + s4 * sin(4 * w)
                + c5 * cos(5 * w) + s5 * sin(5 * w) + c6 * cos(6 * w) + s6 * sin(6 * w)
                + c7 * cos(7 * w) + s7 * sin(7 * w) + c8 * cos(8 * w) + s8 * sin(8 * w);
        end
    endfunction

    analog begin
        // lag the filter's part of the supply
        I(lag) <+ V(lag) - V(supply) + ddt(supply_tau * V(lag));

        // follow band, fine, supply and drift
        code = V(fine) - fine0;
        frequency = f0 * (1 + fine_gain * code + fine_curve * code * code)
                    * (1 + supply_gain * (supply_share * (V(supply) / vdd0 - 1)
                                          + (1 - supply_share) * (V(lag) / vdd0 - 1)))
                    * (1 + V(drift)) / (1 + band_period * (V(band) - band0));

        // add the measured shift over each pulse as a rate
        shift_a = response(2 * V(ph), a0, ac1, as1, ac2, as2, ac3, as3, ac4, as4,
                           ac5, as5, ac6, as6, ac7, as7, ac8, as8);
        shift_b = response(2 * (V(ph) - 0.25), a0, ac1, as1, ac2, as2, ac3, as3, ac4, as4,
                           ac5, as5, ac6, as6, ac7, as7, ac8, as8);
        shift_ab = response(4 * V(ph), q0, qc1, qs1, qc2, qs2, qc3, qs3, qc4, qs4,
                            qc5, qs5, qc6, qs6, qc7, qs7, qc8, qs8);
        rate = frequency + (V(inj_a) * shift_a + V(inj_b) * shift_b + V(inj_ab) * shift_ab) / pulse_area;

        // integrate the phase, pair 0 rising at whole cycles
        theta = phase0 + idt(rate, 0);
        V(ph) <+ theta;

        // drive twelve phases 30 degrees apart
        V(p0) <+ vcm + swing / 2 * sin(`M_TWO_PI * theta);
        V(p1) <+ vcm + swing / 2 * sin(`M_TWO_PI * (theta - 1.0 / 12));
        V(p2) <+ vcm + swing / 2 * sin(`M_TWO_PI * (theta - 2.0 / 12));
        V(p3) <+ vcm + swing / 2 * sin(`M_TWO_PI * (theta - 3.0 / 12));
        V(p4) <+ vcm + swing / 2 * sin(`M_TWO_PI * (theta - 4.0 / 12));
        V(p5) <+ vcm + swing / 2 * sin(`M_TWO_PI * (theta - 5.0 / 12));
        V(p6) <+ vcm + swing / 2 * sin(`M_TWO_PI * (theta - 6.0 / 12));
        V(p7) <+ vcm + swing / 2 * sin(`M_TWO_PI * (theta - 7.0 / 12));
        V(p8) <+ vcm + swing / 2 * sin(`M_TWO_PI * (theta - 8.0 / 12));
        V(p9) <+ vcm + swing / 2 * sin(`M_TWO_PI * (theta - 9.0 / 12));
        V(p10) <+ vcm + swing / 2 * sin(`M_TWO_PI * (theta - 10.0 / 12));
        V(p11) <+ vcm + swing / 2 * sin(`M_TWO_PI * (theta - 11.0 / 12));

        // drive the clock on pair 0 and the divide-by-8
        V(clk) <+ vhigh / 2 * (1 + tanh(sharpness * sin(`M_TWO_PI * theta)));
        V(div_clk) <+ vhigh / 2 * (1 + tanh(sharpness * sin(`M_TWO_PI * theta / 8)));
    end
endmodule
