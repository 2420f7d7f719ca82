// ocafracmult control logic

module ocafracmult_ctrl #(
    // Reference cycles from reset release to the first request the sequencer may take
    parameter int unsigned FEED_WAIT = 16384
) (
    // ref is a keyword, so the reference port is an escaped identifier
    input  logic        \ref ,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        reg_sel,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    input  logic [5:0]  samp,
    input  logic        out_stopped,
    output logic [5:0]  band,
    output logic [9:0]  fine,
    output logic [5:0]  inj_en,
    output logic        inj_gate,
    output logic [1:0]  out_sel,
    output logic [1:0]  pw_trim,
    output logic        locked,
    output logic        quarter_failed,
    output logic        cal_failed,
    output logic        ref_lost
);

  localparam int unsigned WAIT_BITS = FEED_WAIT > 0 ? $clog2(FEED_WAIT + 1) : 1;

  logic [1:0] reset_chain;
  logic reset_n;

  logic [WAIT_BITS-1:0] wait_left;
  logic feed_ready;
  logic start_held;
  logic preset_held;
  logic request;
  logic seq_start;
  logic seq_preset;

  logic start;
  logic preset;
  logic track_on;
  logic bypass;
  logic both_pairs;
  logic [1:0] pairs;
  logic [5:0] ratio;
  logic ratio_error;
  logic [1:0] window_shift;
  logic [3:0] start_shift;
  logic [3:0] track_shift;
  logic [15:0] preset_codes;

  logic [15:0] ticks;
  logic [9:0] fine_init;
  logic track_load;
  logic track_enable;
  logic [5:0] track_ratio;
  logic [9:0] fine_tracked;
  logic agree;
  logic lock_enable;
  logic gate_request;
  logic hold_ack;
  logic hold;
  logic [1:0] seq_out_sel;
  logic signed [10:0] pull;
  logic [15:0] fallback_codes;
  logic [15:0] search_codes;
  logic [3:0] state;

  // Synchronise reset release to the reference
  always_ff @(posedge \ref  or negedge rst_n) begin
    if (!rst_n) reset_chain <= '0;
    else reset_chain <= {reset_chain[0], 1'b1};
  end

  assign reset_n = reset_chain[1];

  // Count the feed filter's settling from reset release
  always_ff @(posedge \ref  or negedge reset_n) begin
    if (!reset_n) wait_left <= WAIT_BITS'(FEED_WAIT);
    else if (wait_left != '0) wait_left <= wait_left - 1'b1;
  end

  assign feed_ready = wait_left == '0;

  // Hold back requests until the feed has settled. Each request replaces the one held before
  // it, and a write of start and preset together keeps both, so the sequencer takes start.
  always_ff @(posedge \ref  or negedge reset_n) begin
    if (!reset_n) begin
      start_held  <= 1'b0;
      preset_held <= 1'b0;
    end else if (feed_ready) begin
      start_held  <= 1'b0;
      preset_held <= 1'b0;
    end else if (start || preset) begin
      start_held  <= start;
      preset_held <= preset;
    end
  end

  // Pass the held request on the first ready cycle unless a new one arrives with it
  assign request    = start || preset;
  assign seq_start  = feed_ready && (request ? start : start_held);
  assign seq_preset = feed_ready && (request ? preset : preset_held);

  regs registers (
      .clk           (\ref ),
      .rst_n         (reset_n),
      .reg_sel       (reg_sel),
      .reg_we        (reg_we),
      .reg_addr      (reg_addr),
      .reg_wdata     (reg_wdata),
      .reg_rdata     (reg_rdata),
      .locked        (locked),
      .quarter_failed(quarter_failed),
      .cal_failed    (cal_failed),
      .ref_lost      (ref_lost),
      .released      (out_sel == 2'b01),
      .feed_ready    (feed_ready),
      .state         (state),
      .band          (band),
      .fine          (fine_tracked),
      .pull          (pull),
      .fallback_codes(fallback_codes),
      .search_codes  (search_codes),
      .start         (start),
      .preset        (preset),
      .track_enable  (track_on),
      .bypass        (bypass),
      .both_pairs    (both_pairs),
      .ratio         (ratio),
      .ratio_error   (ratio_error),
      .window_shift  (window_shift),
      .start_shift   (start_shift),
      .track_shift   (track_shift),
      .pw_trim       (pw_trim),
      .preset_codes  (preset_codes)
  );

  fcount counter (
      .div_clk(div_clk),
      .clk    (\ref ),
      .rst_n  (rst_n),
      .ticks  (ticks)
  );

  track tracker (
      .clk        (\ref ),
      .rst_n      (rst_n),
      .enable     (track_enable),
      .load       (track_load),
      .freeze     (!track_on),
      .ratio      (track_ratio),
      .start_shift(start_shift),
      .track_shift(track_shift),
      .fine_init  (fine_init),
      .samp       (samp),
      .both_pairs (both_pairs),
      .fine       (fine_tracked),
      .pairs      (pairs),
      .gear       (),
      .crossing   (),
      .valid      (),
      .early      (),
      .agree      (agree),
      .miss       (),
      .agree_count()
  );

  lockdet detector (
      .clk         (\ref ),
      .rst_n       (reset_n),
      .enable      (lock_enable),
      .ratio       (track_ratio),
      .window_shift(window_shift),
      .agree       (agree),
      .ticks       (ticks),
      .locked      (locked),
      .lost        ()
  );

  seq sequencer (
      .clk           (\ref ),
      .rst_n         (reset_n),
      .start         (seq_start),
      .preset        (seq_preset),
      .preset_codes  (preset_codes),
      .ratio_setting (ratio),
      .window_shift  (window_shift),
      .bypass        (bypass),
      .out_stopped   (out_stopped),
      .hold          (hold),
      .ticks         (ticks),
      .locked        (locked),
      .fine_tracked  (fine_tracked),
      .fine_held     (fine),
      .band          (band),
      .fine_init     (fine_init),
      .track_load    (track_load),
      .track_enable  (track_enable),
      .track_ratio   (track_ratio),
      .gate_request  (gate_request),
      .hold_ack      (hold_ack),
      .lock_enable   (lock_enable),
      .out_sel       (seq_out_sel),
      .quarter_failed(quarter_failed),
      .cal_failed    (cal_failed),
      .pull          (pull),
      .fallback_codes(fallback_codes),
      .search_codes  (search_codes),
      .state         (state)
  );

  refmon monitor (
      .clk         (\ref ),
      .div_clk     (div_clk),
      .rst_n       (rst_n),
      .gate_request(gate_request),
      .hold_ack    (hold_ack),
      .fine_tracked(fine_tracked),
      .pull        (pull),
      .hold        (hold),
      .inj_gate    (inj_gate),
      .fine        (fine)
  );

  assign ref_lost = hold;

  // Enable pair A (0) and pair B (3) as the tracker routes the next pulse
  assign inj_en = {2'b00, pairs[1], 2'b00, pairs[0]};

  // Bypass sends the reference to the output whatever the sequencer does
  assign out_sel = bypass ? 2'b10 : seq_out_sel;

endmodule
