// Divider clock counter

module fcount (
    input  logic        div_clk,
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] ticks
);

  logic [1:0] ref_reset_chain;
  logic ref_reset_n;
  logic [1:0] div_reset_chain;
  logic div_reset_n;
  logic [15:0] binary;
  logic [15:0] binary_next;
  logic [15:0] gray;
  logic [15:0] gray_meta;
  logic [15:0] gray_sync;
  logic [15:0] decoded;

  // Synchronise reset release in both domains
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ref_reset_chain <= '0;
    else ref_reset_chain <= {ref_reset_chain[0], 1'b1};
  end

  assign ref_reset_n = ref_reset_chain[1];

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) div_reset_chain <= '0;
    else div_reset_chain <= {div_reset_chain[0], 1'b1};
  end

  assign div_reset_n = div_reset_chain[1];

  // Count div_clk edges and register the Gray code
  assign binary_next = binary + 16'd1;

  always_ff @(posedge div_clk or negedge div_reset_n) begin
    if (!div_reset_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // Bring the Gray code into the reference domain
  always_ff @(posedge clk or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  // Convert back to binary
  always_comb begin
    for (int i = 0; i < 16; i++) decoded[i] = ^(gray_sync >> i);
  end

  always_ff @(posedge clk or negedge ref_reset_n) begin
    if (!ref_reset_n) ticks <= '0;
    else ticks <= decoded;
  end

endmodule

// Count window on the reference clock

module count_window (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [12:0] length,
    input  logic [15:0] ticks,
    output logic        busy,
    output logic        done,
    output logic [15:0] count
);

  logic [15:0] first;
  logic [12:0] remaining;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first     <= '0;
      remaining <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        first     <= ticks;
        remaining <= length - 13'd1;
        busy      <= 1'b1;
      end else if (busy) begin
        if (remaining == '0) begin
          count <= ticks - first;
          busy  <= 1'b0;
          done  <= 1'b1;
        end else begin
          remaining <= remaining - 13'd1;
        end
      end
    end
  end

endmodule
