// Tracking cosimulation wrapper
//
// d_cosim maps its node lists onto one input and one output vector,
// most significant bit first.
//
// | din   | signal          | dout | signal             |
// |-------|-----------------|------|--------------------|
// | 28    | ref (clock)     | 15:6 | fine[9:0]          |
// | 27    | rst_n           | 5:4  | crossing[1:0]      |
// | 26    | enable          | 3    | valid              |
// | 25    | load            | 2    | early              |
// | 24:19 | ratio[5:0]      | 1    | agree              |
// | 18:16 | gain_shift[2:0] | 0    | agree_count at 255 |
// | 15:6  | fine_init[9:0]  |      |                    |
// | 5:0   | samp[5:0]       |      |                    |

`timescale 1ps / 1ps

module track_cosim (
    input  wire [28:0] din,
    output wire [15:0] dout
);

  wire [7:0] agree_count;

  track loop (
      .clk        (din[28]),
      .rst_n      (din[27]),
      .enable     (din[26]),
      .load       (din[25]),
      .quarter    (din[19]),
      .ratio      (din[24:19]),
      .gain_shift (din[18:16]),
      .fine_init  (din[15:6]),
      .samp       (din[5:0]),
      .fine       (dout[15:6]),
      .crossing   (dout[5:4]),
      .valid      (dout[3]),
      .early      (dout[2]),
      .agree      (dout[1]),
      .agree_count(agree_count)
  );

  assign dout[0] = &agree_count;

endmodule
