// Control logic cosimulation wrapper
//
// d_cosim maps its node lists onto one input and one output vector,
// most significant bit first.
//
// | din   | signal          | dout  | signal              |
// |-------|-----------------|-------|---------------------|
// | 31    | ref             |       |                     |
// | 30    | div_clk         | 30    | locked              |
// | 29    | rst_n           | 29    | quarter_failed      |
// | 28    | reg_sel         | 28    | cal_failed          |
// | 27    | reg_we          | 27    | ref_lost            |
// | 26:23 | reg_addr[3:0]   | 26:21 | band[5:0]           |
// | 22:7  | reg_wdata[15:0] | 20:11 | fine[9:0]           |
// | 6     | out_stopped     | 10:5  | inj_en[5:0]         |
// | 5:0   | samp[5:0]       | 4     | inj_gate            |
// |       |                 | 3:2   | out_sel[1:0]        |
// |       |                 | 1:0   | pw_trim[1:0]        |

// d_cosim with Icarus passes at most 32 bits a port, so the register read data stays out
// of this wrapper. Registers are read back in the Icarus testbenches.

`timescale 1ps / 1ps

module ocafracmult_ctrl_cosim (
    input  wire [31:0] din,
    output wire [30:0] dout
);

  // The cosimulated benches start with the feed already settled
  ocafracmult_ctrl #(
      .FEED_WAIT(0)
  ) logic_top (
      .\ref          (din[31]),
      .div_clk       (din[30]),
      .rst_n         (din[29]),
      .reg_sel       (din[28]),
      .reg_we        (din[27]),
      .reg_addr      (din[26:23]),
      .reg_wdata     (din[22:7]),
      .reg_rdata     (),
      .samp          (din[5:0]),
      .out_stopped   (din[6]),
      .band          (dout[26:21]),
      .fine          (dout[20:11]),
      .inj_en        (dout[10:5]),
      .inj_gate      (dout[4]),
      .out_sel       (dout[3:2]),
      .pw_trim       (dout[1:0]),
      .locked        (dout[30]),
      .quarter_failed(dout[29]),
      .cal_failed    (dout[28]),
      .ref_lost      (dout[27])
  );

endmodule
