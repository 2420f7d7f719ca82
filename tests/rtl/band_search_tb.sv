// Band search on a measured band table

`timescale 1ps / 1fs

module band_search_tb;

  localparam int FIRST_RATIO = 24;
  localparam int LAST_RATIO = 40;
  localparam int TARGET_CYCLES = 200000;
  localparam int BANDS = 64;
  localparam int FINE_TOP = 1023;

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] RATIO = 4'h1;
  localparam logic [3:0] WINDOW = 4'h4;
  localparam logic [3:0] SEARCH = 4'hA;

  localparam logic [3:0] BAND_STATE = 4'd2;
  localparam logic [3:0] BRACKET_STATE = 4'd3;
  localparam logic [3:0] FINE_STATE = 4'd4;
  localparam logic [3:0] INJECT_STATE = 4'd5;
  localparam logic [3:0] LOCK_STATE = 4'd6;
  localparam logic [3:0] FAIL_STATE = 4'd9;

  logic ref_clock = 1'b0;
  logic div_clk = 1'b0;
  logic rst_n = 1'b1;
  logic reg_sel = 1'b0;
  logic reg_we = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [5:0] samp = '0;
  logic out_stopped;
  logic [5:0] band;
  logic [9:0] fine;
  logic [5:0] inj_en;
  logic inj_gate;
  logic [1:0] out_sel;
  logic [1:0] pw_trim;
  logic locked;
  logic quarter_failed;
  logic cal_failed;
  logic ref_lost;

  real f_low[BANDS];
  real f_high[BANDS];
  logic [15:0] ring_codes;
  real f_ring;
  real f_search_max = 0.0;
  logic [1:0] stop_chain = '0;
  int window_shift = 0;

  ocafracmult_ctrl dut (
      .\ref          (ref_clock),
      .div_clk       (div_clk),
      .rst_n         (rst_n),
      .reg_sel       (reg_sel),
      .reg_we        (reg_we),
      .reg_addr      (reg_addr),
      .reg_wdata     (reg_wdata),
      .reg_rdata     (reg_rdata),
      .samp          (samp),
      .out_stopped   (out_stopped),
      .band          (band),
      .fine          (fine),
      .inj_en        (inj_en),
      .inj_gate      (inj_gate),
      .out_sel       (out_sel),
      .pw_trim       (pw_trim),
      .locked        (locked),
      .quarter_failed(quarter_failed),
      .cal_failed    (cal_failed),
      .ref_lost      (ref_lost)
  );

  // Reference at 400 MHz
  always #1250 ref_clock = ~ref_clock;

  // Clock mux acknowledges a stop two reference cycles later
  always_ff @(posedge ref_clock) stop_chain <= {stop_chain[0], out_sel == 2'b00};
  assign out_stopped = stop_chain[1];

  // Ring divided by 8, linear in the fine code between the measured band ends
  assign ring_codes = {band, fine};

  always begin
    if ($isunknown(ring_codes)) begin
      @(ring_codes);
    end else begin
      f_ring = f_low[band] + (f_high[band] - f_low[band]) * fine / FINE_TOP;
      if (!(f_ring > 0.0)) $fatal(1, "band_search_tb: no frequency at band %0d fine %0d", band, fine);
      if ((dut.state == BAND_STATE || dut.state == BRACKET_STATE || dut.state == FINE_STATE)
          && f_ring > f_search_max)
        f_search_max = f_ring;
      #(4.0e12 / f_ring) div_clk = ~div_clk;
    end
  end

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clock);
    reg_sel   = 1'b1;
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clock);
    reg_sel = 1'b0;
    reg_we  = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge ref_clock);
    reg_sel  = 1'b1;
    reg_we   = 1'b0;
    reg_addr = address;
    @(negedge ref_clock);
    reg_sel = 1'b0;
    @(negedge ref_clock);
    data = reg_rdata;
  endtask

  // Load the band table: band, frequency at fine 0 and at the top code, in Hz
  task automatic load_table(input string path);
    int file;
    int code;
    real low;
    real high;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "band_search_tb: cannot open %s", path);
    for (int row = 0; row < BANDS; row++) begin
      if ($fscanf(file, "%d %f %f", code, low, high) != 3 || code != row)
        $fatal(1, "band_search_tb: bad row %0d in %s", row, path);
      f_low[row]  = low;
      f_high[row] = high;
    end
    $fclose(file);
  endtask

  initial begin
    string path;
    logic [15:0] codes;
    int cycles;
    bit done;

    if (!$value$plusargs("table=%s", path)) $fatal(1, "band_search_tb: give +table=FILE");
    void'($value$plusargs("window=%d", window_shift));
    load_table(path);

    // Reset, with an edge so that every asynchronous reset acts
    #100 rst_n = 1'b0;
    repeat (4) @(posedge ref_clock);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clock);
    write_register(WINDOW, 16'(window_shift));

    for (int ratio = FIRST_RATIO; ratio <= LAST_RATIO; ratio++) begin
      // Start the sequence at this ratio, tracking on
      write_register(RATIO, 16'(ratio));
      write_register(CONTROL, 16'h0003);
      $display("band_search_tb: ratio %0d started at %0t", ratio, $time);

      // Let a failed earlier ratio leave FAIL first, so that its state is not read as this one's
      for (cycles = 0; cycles < 16 && dut.state == FAIL_STATE; cycles++) @(posedge ref_clock);

      // Wait for the search at the ratio itself. A quarter ratio first locks its fallback,
      // which needs the samplers, so the lock is forced there and released after it.
      done = 1'b0;
      for (cycles = 0; cycles < TARGET_CYCLES && !done; cycles++) begin
        @(posedge ref_clock);
        if (dut.state == FAIL_STATE) begin
          done = 1'b1;
        end else if (dut.state == INJECT_STATE && dut.track_ratio == ratio) begin
          done = 1'b1;
        end else if (dut.state == LOCK_STATE && dut.track_ratio != ratio) begin
          force dut.locked = 1'b1;
        end else begin
          release dut.locked;
        end
      end
      release dut.locked;

      // Report the codes of the search and the ratio it ran at, which is the fallback ratio
      // where a quarter ratio failed before its own search
      read_register(SEARCH, codes);
      if (!done)
        $display("search ratio=%0d timeout state=%0d", ratio, dut.state);
      else if (cal_failed)
        $display("search ratio=%0d searched=%0d band=%0d fine=%0d failed", ratio, dut.track_ratio,
                 band, fine);
      else
        $display("search ratio=%0d searched=%0d band=%0d fine=%0d", ratio, dut.track_ratio,
                 codes[15:10], codes[9:0]);
    end

    $display("search_f_max_hz = %e", f_search_max);
    $finish;
  end

endmodule
