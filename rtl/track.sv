// Fine-code tracking

module track (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       load,
    input  logic       freeze,
    input  logic [5:0] ratio,
    input  logic [3:0] start_shift,
    input  logic [3:0] track_shift,
    input  logic [9:0] fine_init,
    input  logic [5:0] samp,
    input  logic       both_pairs,
    output logic [9:0] fine,
    output logic [1:0] pairs,
    output logic [3:0] gear,
    output logic [1:0] crossing,
    output logic       valid,
    output logic       early,
    output logic       agree,
    output logic       miss,
    output logic [7:0] agree_count
);

  localparam int FRACTION = 7;
  localparam int WIDTH = 10 + FRACTION;
  localparam logic [WIDTH-1:0] MIDSCALE = {1'b1, {(WIDTH - 1) {1'b0}}};
  localparam logic [7:0] ROUTE_AGREE = 8'd2;

  logic [1:0] reset_chain;
  logic reset_sync_n;
  logic [5:0] samp_held;
  logic [1:0] seen_crossing;
  logic seen_valid;
  logic seen_early;
  logic [1:0] expected;
  logic seeded;
  logic match;
  logic decided;
  logic last_early;
  logic reversal;
  logic following;
  logic load_pending;
  logic [WIDTH-1:0] level;
  logic [WIDTH:0] step;
  logic [WIDTH:0] raised;
  logic [WIDTH:0] lowered;
  logic [WIDTH-1:0] level_next;
  logic [1:0] now_crossing;
  logic now_valid;
  logic [1:0] route_crossing;
  logic holds;

  // Synchronise reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_chain <= '0;
    else reset_chain <= {reset_chain[0], 1'b1};
  end

  assign reset_sync_n = reset_chain[1];

  // Capture the samplers half a period after the strobe
  always_ff @(negedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) samp_held <= '0;
    else samp_held <= samp;
  end

  crossing_decode decode (
      .samp    (samp_held),
      .crossing(seen_crossing),
      .valid   (seen_valid),
      .early   (seen_early)
  );

  crossing_decode decode_now (
      .samp    (samp),
      .crossing(now_crossing),
      .valid   (now_valid),
      .early   ()
  );

  // Route the next pulse on the falling edge, while ref is low, so no pulse is cut or doubled
  // In quarter mode the pulse goes to the one pair whose crossing it will meet, once the
  // snapshot now in the samplers and the ones before it follow the prediction. Both pairs fire
  // during capture and after any snapshot that breaks it.
  assign route_crossing = now_crossing + ratio[1:0];
  assign holds = enable && seeded && now_valid && now_crossing == expected
                 && agree_count >= ROUTE_AGREE;

  always_ff @(negedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) pairs <= 2'b01;
    else if (ratio[0] && !both_pairs && holds) pairs <= route_crossing[0] ? 2'b10 : 2'b01;
    else pairs <= {ratio[0], 1'b1};
  end

  // Check the crossing against the ratio
  assign match = seeded && seen_crossing == expected;

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      crossing    <= '0;
      valid       <= 1'b0;
      early       <= 1'b0;
      agree       <= 1'b0;
      miss        <= 1'b0;
      agree_count <= '0;
      expected    <= '0;
      seeded      <= 1'b0;
    end else if (!enable) begin
      valid       <= 1'b0;
      agree       <= 1'b0;
      miss        <= 1'b0;
      agree_count <= '0;
      seeded      <= 1'b0;
    end else begin
      valid  <= seen_valid;
      agree  <= seen_valid && match;
      miss   <= !seen_valid;
      seeded <= seeded || seen_valid;

      if (seen_valid) begin
        crossing <= seen_crossing;
        early    <= seen_early;
        expected <= seen_crossing + ratio[1:0];
      end else begin
        expected <= expected + ratio[1:0];
      end

      if (!(seen_valid && match)) agree_count <= '0;
      else if (agree_count != '1) agree_count <= agree_count + 8'd1;
    end
  end

  // Shift down one gear at each reversal while the crossings follow the prediction
  // A slipping ring reverses its decisions at the beat, so the gain goes back to the start
  // gain on a crossing that breaks the prediction, and the ring is caught before it drops.
  assign reversal  = decided && seen_early != last_early;
  assign following = match && agree_count >= 8'd3;

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      gear       <= '0;
      decided    <= 1'b0;
      last_early <= 1'b0;
    end else if (load || load_pending || !enable) begin
      gear    <= start_shift;
      decided <= 1'b0;
    end else if (seen_valid && !freeze) begin
      decided    <= 1'b1;
      last_early <= seen_early;
      if (seeded && !match) gear <= start_shift;
      else if (reversal && following) gear <= gear > track_shift ? gear - 4'd1 : track_shift;
    end
  end

  // Step the accumulator, saturating at both ends
  assign step    = (WIDTH + 1)'(1) << gear;
  assign raised  = {1'b0, level} + step;
  assign lowered = {1'b0, level} - step;

  assign level_next = seen_early ? (lowered[WIDTH] ? '0 : lowered[WIDTH-1:0])
                                : (raised[WIDTH] ? '1 : raised[WIDTH-1:0]);

  // Sit at mid-scale in reset and load fine_init on the first edge after it
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      level        <= MIDSCALE;
      load_pending <= 1'b1;
    end else begin
      load_pending <= 1'b0;
      if (load || load_pending) level <= {fine_init, 1'b1, {(FRACTION - 1) {1'b0}}};
      else if (enable && !freeze && seen_valid) level <= level_next;
    end
  end

  assign fine = level[WIDTH-1:FRACTION];

endmodule
