// Tracking cosimulation wrapper
//
// d_cosim maps its node lists onto one input and one output vector,
// most significant bit first.
//
// | din   | signal           | dout  | signal             |
// |-------|------------------|-------|--------------------|
// | 30    | both_pairs       | 22:21 | pairs (B, A)       |
// | 29    | ref (clock)      | 20:11 | fine[9:0]          |
// | 28    | rst_n            | 10:9  | crossing[1:0]      |
// | 27    | enable           | 8     | valid              |
// | 26    | load             | 7     | early              |
// | 25:24 | N mod 4          | 6     | agree              |
// | 23:20 | start_shift[3:0] | 5     | agree_count at 255 |
// | 19:16 | track_shift[3:0] | 4     | miss               |
// | 15:6  | fine_init[9:0]   | 3:0   | gear[3:0]          |
// | 5:0   | samp[5:0]        |       |                    |
//
// d_cosim with Icarus passes at most 32 bits a port. Wider ports lose their upper
// bits or stall the run, so only N mod 4 comes in, which is all that track uses.
//
// A shift of s steps the code by 2^s / 128 LSB a cycle. The register
// block resets the start gain to 9 (4 LSB) and the tracking gain to 4
// (1/8 LSB), and a bench should drive the same values.

`timescale 1ps / 1ps

module track_cosim (
    input  wire [30:0] din,
    output wire [22:0] dout
);

  wire [7:0] agree_count;

  track loop (
      .clk        (din[29]),
      .rst_n      (din[28]),
      .enable     (din[27]),
      .load       (din[26]),
      .freeze     (1'b0),
      .ratio      ({4'd0, din[25:24]}),
      .start_shift(din[23:20]),
      .track_shift(din[19:16]),
      .fine_init  (din[15:6]),
      .samp       (din[5:0]),
      .both_pairs (din[30]),
      .fine       (dout[20:11]),
      .pairs      (dout[22:21]),
      .gear       (dout[3:0]),
      .crossing   (dout[10:9]),
      .valid      (dout[8]),
      .early      (dout[7]),
      .agree      (dout[6]),
      .miss       (dout[4]),
      .agree_count(agree_count)
  );

  assign dout[5] = &agree_count;

endmodule
