// Control logic reset test

`timescale 1ps / 1ps

module ctrl_reset_tb;

  localparam int REF_HALF = 1250;
  localparam int DIV_HALF = 1379;
  localparam int FEED_WAIT = 16384;
  localparam logic [3:0] STATUS = 4'h2;

  logic ref_clk = 1'b0;
  logic div_clk = 1'b0;
  logic ref_running = 1'b1;
  logic rst_n = 1'b1;
  logic reg_sel = 1'b0;
  logic reg_we = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [5:0] samp = '0;
  logic out_stopped = 1'b0;
  logic [15:0] reg_rdata;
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

  bit watching = 1'b0;
  bit [13:0] seen_unknown = '0;
  int unknown_outputs = 0;
  int passed = 0;
  int failed = 0;

  ocafracmult_ctrl dut (
      .\ref          (ref_clk),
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

  always #REF_HALF if (ref_running) ref_clk = !ref_clk;
  always #DIV_HALF div_clk = !div_clk;

  // Note every output port that is ever unknown while watched
  function automatic bit [13:0] unknown_ports();
    logic [15:0] rdata_now;
    logic [5:0] band_now;
    logic [9:0] fine_now;
    logic [5:0] inj_en_now;
    rdata_now  = reg_rdata;
    band_now   = band;
    fine_now   = fine;
    inj_en_now = inj_en;
    unknown_ports = {$isunknown(rdata_now), $isunknown(band_now), $isunknown(fine_now),
                     $isunknown(inj_en_now), $isunknown(inj_gate), $isunknown(out_sel[1]),
                     $isunknown(out_sel[0]), $isunknown(pw_trim[1]), $isunknown(pw_trim[0]),
                     $isunknown(locked), $isunknown(quarter_failed), $isunknown(cal_failed),
                     $isunknown(ref_lost), 1'b0};
  endfunction

  always @(posedge div_clk or negedge div_clk) begin
    if (watching) seen_unknown |= unknown_ports();
  end

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Read a register on the falling edges of the reference
  task automatic read(input logic [3:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_sel  = 1'b1;
    reg_addr = address;
    @(negedge ref_clk);
    reg_sel = 1'b0;
    data = reg_rdata;
  endtask

  // Reset, release and watch for a while
  task automatic reset_run(input string name, input bit running);
    $display("reset with %s", name);
    seen_unknown = '0;
    ref_running = running;
    #100;
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    #20000;
    check(unknown_ports() == '0, $sformatf("%s: outputs unknown in reset (%b)", name, unknown_ports()));
    rst_n = 1'b1;
    #200000;
    check(unknown_ports() == '0, $sformatf("%s: outputs unknown after release (%b)", name, unknown_ports()));
    check(seen_unknown == '0, $sformatf("%s: outputs unknown while watched (%b)", name, seen_unknown));
    check(out_sel == 2'b00 && !inj_gate, $sformatf("%s: output not stopped with injection off", name));
    check(pw_trim == 2'b10, $sformatf("%s: pw_trim %b", name, pw_trim));
    if (!running) check(ref_lost, $sformatf("%s: reference loss not flagged", name));
    else check(!ref_lost, $sformatf("%s: reference loss flagged", name));
    unknown_outputs += $countones(seen_unknown);
    watching = 1'b0;
  endtask

  initial begin
    logic [15:0] data;

    reset_run("ref running", 1'b1);

    // Read a register to show the read path is alive
    @(negedge ref_clk);
    reg_sel  = 1'b1;
    reg_addr = 4'h6;
    @(negedge ref_clk);
    reg_sel = 1'b0;
    check(reg_rdata == 16'h0002, $sformatf("TRIM read %h", reg_rdata));

    // Read feed_ready before and after the wait
    read(STATUS, data);
    check(!data[6], $sformatf("feed_ready set during the wait, status %h", data));
    repeat (FEED_WAIT) @(posedge ref_clk);
    read(STATUS, data);
    check(data[6], $sformatf("feed_ready clear after the wait, status %h", data));

    reset_run("ref stopped", 1'b0);
    reset_run("ref running again", 1'b1);

    // Reset again halfway through the wait, then check that the wait starts over
    $display("reset halfway through the wait");
    repeat (FEED_WAIT / 2) @(posedge ref_clk);
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (FEED_WAIT / 2 + 100) @(posedge ref_clk);
    read(STATUS, data);
    check(!data[6], $sformatf("feed_ready set before the restarted wait ended, status %h", data));
    repeat (FEED_WAIT / 2) @(posedge ref_clk);
    read(STATUS, data);
    check(data[6], $sformatf("feed_ready clear after the restarted wait, status %h", data));

    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "ctrl_reset_tb failed");
    $finish;
  end

endmodule
