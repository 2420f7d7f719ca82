// Crossing decode

module crossing_decode (
    input  logic [5:0] samp,
    output logic [1:0] crossing,
    output logic       valid,
    output logic       early
);

  logic [3:0] free_pairs;
  logic deciding;

  assign free_pairs = {samp[1], samp[2], samp[4], samp[5]};

  // Locate the crossing from the pairs that are never injected
  always_comb begin
    valid = 1'b1;
    case (free_pairs)
      4'b0000: crossing = 2'd0;
      4'b1100: crossing = 2'd1;
      4'b1111: crossing = 2'd2;
      4'b0011: crossing = 2'd3;
      default: begin
        crossing = 2'd0;
        valid    = 1'b0;
      end
    endcase
  end

  // Compare the deciding pair with the crossing direction
  assign deciding = crossing[0] ? samp[3] : samp[0];
  assign early    = crossing[1] ? !deciding : deciding;

endmodule
