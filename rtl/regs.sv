// Register block

module regs (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              reg_sel,
    input  logic              reg_we,
    input  logic [3:0]        reg_addr,
    input  logic [15:0]       reg_wdata,
    output logic [15:0]       reg_rdata,
    input  logic              locked,
    input  logic              quarter_failed,
    input  logic              cal_failed,
    input  logic              ref_lost,
    input  logic              released,
    input  logic              feed_ready,
    input  logic [3:0]        state,
    input  logic [5:0]        band,
    input  logic [9:0]        fine,
    input  logic signed [10:0] pull,
    input  logic [15:0]       fallback_codes,
    input  logic [15:0]       search_codes,
    output logic              start,
    output logic              preset,
    output logic              track_enable,
    output logic              bypass,
    output logic              both_pairs,
    output logic [5:0]        ratio,
    output logic              ratio_error,
    output logic [1:0]        window_shift,
    output logic [3:0]        start_shift,
    output logic [3:0]        track_shift,
    output logic [1:0]        pw_trim,
    output logic [15:0]       preset_codes
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] RATIO = 4'h1;
  localparam logic [3:0] STATUS = 4'h2;
  localparam logic [3:0] CODES = 4'h3;
  localparam logic [3:0] WINDOW = 4'h4;
  localparam logic [3:0] GAIN = 4'h5;
  localparam logic [3:0] TRIM = 4'h6;
  localparam logic [3:0] PULL = 4'h7;
  localparam logic [3:0] PRESET = 4'h8;
  localparam logic [3:0] FALLBACK = 4'h9;
  localparam logic [3:0] SEARCH = 4'hA;

  logic write;
  logic read;
  logic [1:0] lost_chain;
  logic lost_sync;
  logic [4:0] pull_sign;
  logic [15:0] selected;

  assign write = reg_sel && reg_we;
  assign read  = reg_sel && !reg_we;

  // Write the control fields
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start        <= 1'b0;
      preset       <= 1'b0;
      track_enable <= 1'b1;
      bypass       <= 1'b0;
      both_pairs   <= 1'b0;
      ratio        <= 6'd32;
      ratio_error  <= 1'b0;
      window_shift <= 2'd0;
      start_shift  <= 4'd9;
      track_shift  <= 4'd4;
      pw_trim      <= 2'b10;
      preset_codes <= {6'd32, 10'd512};
    end else begin
      start  <= write && reg_addr == CONTROL && reg_wdata[0];
      preset <= write && reg_addr == CONTROL && reg_wdata[2];

      if (write) begin
        case (reg_addr)
          CONTROL: begin
            track_enable <= reg_wdata[1];
            bypass       <= reg_wdata[3];
            both_pairs   <= reg_wdata[4];
          end
          RATIO: begin
            // Refuse ratios outside 24 to 40 and keep the old one
            if (reg_wdata >= 16'd24 && reg_wdata <= 16'd40) begin
              ratio       <= reg_wdata[5:0];
              ratio_error <= 1'b0;
            end else begin
              ratio_error <= 1'b1;
            end
          end
          WINDOW: window_shift <= reg_wdata[1:0];
          GAIN: begin
            start_shift <= reg_wdata[3:0];
            track_shift <= reg_wdata[7:4];
          end
          TRIM: pw_trim <= reg_wdata[1:0];
          PRESET: preset_codes <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // Synchronise the monitor's flag for reading
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) lost_chain <= '0;
    else lost_chain <= {lost_chain[0], ref_lost};
  end

  assign lost_sync = lost_chain[1];
  assign pull_sign = {5{pull[10]}};

  // Select and register the read data
  always_comb begin
    case (reg_addr)
      CONTROL:  selected = {11'd0, both_pairs, bypass, 1'b0, track_enable, 1'b0};
      RATIO:    selected = {10'd0, ratio};
      STATUS:   selected = {4'd0, state, 1'b0, feed_ready, released, ratio_error, lost_sync,
                            cal_failed, quarter_failed, locked};
      CODES:    selected = {band, fine};
      WINDOW:   selected = {14'd0, window_shift};
      GAIN:     selected = {8'd0, track_shift, start_shift};
      TRIM:     selected = {14'd0, pw_trim};
      PULL:     selected = {pull_sign, pull};
      PRESET:   selected = preset_codes;
      FALLBACK: selected = fallback_codes;
      SEARCH:   selected = search_codes;
      default:  selected = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= '0;
    else if (read) reg_rdata <= selected;
  end

endmodule
