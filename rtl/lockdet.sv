// Lock detector

module lockdet (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [5:0]  ratio,
    input  logic [1:0]  window_shift,
    input  logic        agree,
    input  logic [15:0] ticks,
    output logic        locked,
    output logic        lost
);

  logic started;
  logic clean;
  logic window_start;
  logic window_busy;
  logic window_done;
  logic [15:0] count;
  logic [15:0] target;
  logic [12:0] length;
  logic near;

  // Count over 1024 cycles against 32 N
  assign length = 13'd1024 >> window_shift;
  assign target = {5'd0, ratio, 5'd0} >> window_shift;
  assign near   = count == target || count == target + 16'd1 || count + 16'd1 == target;

  // Start the first window on the first agreeing snapshot, then run back to back
  assign window_start = enable && !window_busy && (started || agree);

  count_window window (
      .clk   (clk),
      .rst_n (rst_n),
      .start (window_start),
      .length(length),
      .ticks (ticks),
      .busy  (window_busy),
      .done  (window_done),
      .count (count)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started <= 1'b0;
      clean   <= 1'b0;
      locked  <= 1'b0;
      lost    <= 1'b0;
    end else if (!enable) begin
      started <= 1'b0;
      clean   <= 1'b0;
      locked  <= 1'b0;
      lost    <= 1'b0;
    end else begin
      lost <= 1'b0;

      // Clear everything on a single miss
      if (started && !agree) begin
        clean  <= 1'b0;
        locked <= 1'b0;
        lost   <= locked;
      end else if (window_start) begin
        started <= 1'b1;
        clean   <= 1'b1;
      end

      // Judge each finished window
      if (window_done && started && agree) begin
        locked <= clean && near;
        lost   <= locked && !(clean && near);
      end
    end
  end

endmodule
