// Reference monitor

module refmon (
    input  logic              clk,
    input  logic              div_clk,
    input  logic              rst_n,
    input  logic              gate_request,
    input  logic              hold_ack,
    input  logic [9:0]        fine_tracked,
    input  logic signed [10:0] pull,
    output logic              hold,
    output logic              inj_gate,
    output logic [9:0]        fine
);

  localparam logic [2:0] THRESHOLD = 3'd6;

  logic [1:0] ref_reset_chain;
  logic ref_reset_n;
  logic [1:0] div_reset_chain;
  logic div_reset_n;
  logic [2:0] binary;
  logic [2:0] binary_next;
  logic [2:0] gray;
  logic [2:0] gray_meta;
  logic [2:0] gray_sync;
  logic [2:0] gray_last;
  logic [2:0] unchanged;
  logic lost;
  logic request_meta;
  logic request_sync;
  logic ack_meta;
  logic ack_sync;
  logic signed [11:0] stepped;
  logic [9:0] fine_held;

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

  // Step a Gray counter on every reference edge
  assign binary_next = binary + 3'd1;

  always_ff @(posedge clk or negedge ref_reset_n) begin
    if (!ref_reset_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // Sample it with div_clk and count samples without a change
  always_ff @(posedge div_clk or negedge div_reset_n) begin
    if (!div_reset_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      gray_last <= '0;
      unchanged <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      gray_last <= gray_sync;
      if (gray_sync != gray_last) unchanged <= '0;
      else if (unchanged != THRESHOLD) unchanged <= unchanged + 3'd1;
    end
  end

  assign lost = unchanged == THRESHOLD;

  // Bring the sequencer's handshake into the div_clk domain
  always_ff @(posedge div_clk or negedge div_reset_n) begin
    if (!div_reset_n) begin
      request_meta <= 1'b0;
      request_sync <= 1'b0;
      ack_meta     <= 1'b0;
      ack_sync     <= 1'b0;
    end else begin
      request_meta <= gate_request;
      request_sync <= request_meta;
      ack_meta     <= hold_ack;
      ack_sync     <= ack_meta;
    end
  end

  // Drop the recorded pull from the held code
  assign stepped = $signed({2'b00, fine_tracked}) - pull;

  // Hold on a loss until the sequencer has seen it and withdrawn its gate
  // request. The reference-domain codes are static by the time the loss is
  // seen, so they are captured here without a synchroniser.
  always_ff @(posedge div_clk or negedge div_reset_n) begin
    if (!div_reset_n) begin
      hold      <= 1'b0;
      fine_held <= '0;
    end else if (lost && !hold) begin
      hold      <= 1'b1;
      fine_held <= stepped < 0 ? '0 : stepped > 12'sd1023 ? '1 : stepped[9:0];
    end else if (hold && !lost && ack_sync && !request_sync) begin
      hold <= 1'b0;
    end
  end

  assign inj_gate = gate_request && !hold;
  assign fine     = hold ? fine_held : fine_tracked;

endmodule
