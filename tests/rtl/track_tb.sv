// Tracking testbench

`timescale 1ps / 1ps

module track_tb;

  localparam int HALF_PERIOD = 1250;
  localparam int STROBE_DELAY = 100;
  localparam int OFFSET = 10;
  localparam int START_SHIFT = 9;
  localparam int TRACK_SHIFT = 4;
  localparam real REF_PERIOD = 2.0 * HALF_PERIOD;
  localparam real FINE_LSB = 1.3e-4;
  localparam int SETTLE_CYCLES = 60;
  localparam int SETTLE_BAND = 3;
  localparam int CAPTURE_PULSES = 4;

  logic clk = 1'b0;
  logic rst_n;
  logic enable;
  logic load;
  logic freeze = 1'b0;
  logic [5:0] ratio;
  logic [3:0] start_shift;
  logic [3:0] track_shift;
  logic [9:0] fine_init;
  logic [5:0] samp;
  logic both_pairs = 1'b0;
  logic [9:0] fine;
  logic [1:0] pairs;
  logic [3:0] gear;
  logic [1:0] crossing;
  logic valid;
  logic early;
  logic agree;
  logic miss;
  logic [7:0] agree_count;
  logic [29:0] outputs;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;
  int pair_changes = 0;
  int pair_changes_high = 0;
  bit watching = 1'b0;

  track dut (.*);

  assign outputs = {pairs, fine, gear, crossing, valid, early, agree, miss, agree_count};

  always #HALF_PERIOD clk = !clk;

  // Count unknown outputs once reset has been applied
  always @(negedge clk) begin
    if (watching && $isunknown(outputs)) begin
      unknown_outputs++;
      $display("unknown output at %0t ps: pairs=%b fine=%b gear=%b crossing=%b valid=%b early=%b %s",
               $time, pairs, fine, gear, crossing, valid, early,
               $sformatf("agree=%b miss=%b count=%b", agree, miss, agree_count));
    end
  end

  // Count route changes, which must all fall while clk is low
  always @(pairs) begin
    if (!$isunknown(pairs)) begin
      pair_changes++;
      if (clk !== 1'b0) begin
        pair_changes_high++;
        if (pair_changes_high <= 5)
          $display("pairs changed to %b at %0t ps with clk high", pairs, $time);
      end
    end
  end

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Return the sampler signs for a ring phase in degrees
  function automatic logic [5:0] signs(input int phase);
    int angle;
    for (int k = 0; k < 6; k++) begin
      angle = ((phase - 30 * k) % 360 + 360) % 360;
      signs[k] = angle > 0 && angle < 180;
    end
  endfunction

  // Present one strobe and wait until the logic has used it
  task automatic strobe(input int phase);
    samp = signs(phase);
    @(posedge clk);
    #STROBE_DELAY;
  endtask

  task automatic set_ratio(input int n);
    ratio = 6'(n);
  endtask

  task automatic set_gain(input int start, input int tracking);
    start_shift = 4'(start);
    track_shift = 4'(tracking);
  endtask

  task automatic load_code(input int code);
    fine_init = 10'(code);
    load = 1'b1;
    @(posedge clk);
    #STROBE_DELAY;
    load = 1'b0;
    check(fine == 10'(code), $sformatf("load of %0d gave %0d", code, fine));
  endtask

  // Run a locked sequence at ratio n and check decode, polarity and agreement
  task automatic run_ratio(input int n, input int start_phase, input int cycles);
    int phase;
    int offset;
    int expected_crossing;
    int previous_fine;
    bit expected_early;
    $display("ratio %0d: %0d cycles from phase %0d", n, cycles, start_phase);
    set_ratio(n);
    enable = 1'b0;
    strobe(start_phase);
    enable = 1'b1;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      offset = (cycle % 3 == 2) ? -OFFSET : OFFSET;
      phase = start_phase + cycle * n * 90 + offset;
      expected_crossing = ((start_phase + cycle * n * 90) / 90) % 4;
      expected_early = offset > 0;
      previous_fine = fine;
      strobe(phase);
      check(valid === 1'b1, $sformatf("ratio %0d cycle %0d not valid", n, cycle));
      check(crossing == 2'(expected_crossing),
            $sformatf("ratio %0d cycle %0d crossing %0d, expected %0d", n, cycle, crossing,
                      expected_crossing));
      check(early == expected_early, $sformatf("ratio %0d cycle %0d early %b", n, cycle, early));
      check(int'(fine) == previous_fine + (expected_early ? -1 : 1),
            $sformatf("ratio %0d cycle %0d fine %0d after %0d", n, cycle, fine, previous_fine));
      check(agree == (cycle > 0), $sformatf("ratio %0d cycle %0d agree %b", n, cycle, agree));
      check(agree_count == 8'(cycle),
            $sformatf("ratio %0d cycle %0d count %0d", n, cycle, agree_count));
    end
  endtask


  // Pairs that the pulse meeting crossing c must fire once the prediction holds
  function automatic logic [1:0] routed(input int c);
    routed = c % 2 ? 2'b10 : 2'b01;
  endfunction

  // Run a locked sequence at ratio n from crossing first and check the pairs of every pulse.
  // The pairs shown after strobe k fire the next pulse, which meets crossing first + (k + 1) n.
  task automatic run_routes(input int n, input int first, input int cycles, input bit both,
                            input string name);
    int next_crossing;
    logic [1:0] expected_pairs;
    logic [1:0] previous_pairs;
    $display("%s: ratio %0d from crossing %0d, both_pairs %b", name, n, first, both);
    set_ratio(n);
    both_pairs = both;
    enable = 1'b0;
    strobe(90 * first);
    check(pairs == {n[0], 1'b1}, $sformatf("%s: pairs %b while disabled", name, pairs));
    enable = 1'b1;
    previous_pairs = pairs;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      strobe(90 * (first + cycle * n) + (cycle % 2 ? -OFFSET : OFFSET));
      next_crossing = (first + (cycle + 1) * n) % 4;
      if (n % 2 == 0) expected_pairs = 2'b01;
      else if (both || cycle < CAPTURE_PULSES - 1) expected_pairs = 2'b11;
      else expected_pairs = routed(next_crossing);
      check(pairs == expected_pairs, $sformatf("%s: cycle %0d pairs %b, expected %b (crossing %0d)",
                                               name, cycle, pairs, expected_pairs, next_crossing));
      if (n % 2 && !both && cycle >= CAPTURE_PULSES)
        check(pairs != previous_pairs,
              $sformatf("%s: cycle %0d kept pairs %b", name, cycle, pairs));
      previous_pairs = pairs;
    end
    both_pairs = 1'b0;
  endtask

  // Run a behavioural ring at 29/4 whose free-running code is target and
  // whose edge error x (ps, positive early) follows x <- (1 - beta)(x + drift)
  // Both pairs until the prediction holds again after a break at cycle 10, then routed
  task automatic check_reroute(input int first, input string what);
    for (int cycle = 1; cycle < 8; cycle++) begin
      strobe(90 * (first + (10 + cycle) * 29) + OFFSET);
      check(pairs == (cycle < CAPTURE_PULSES - 1 ? 2'b11 : routed((first + (11 + cycle) * 29) % 4)),
            $sformatf("cycle %0d after the %s pairs %b", cycle, what, pairs));
    end
  endtask

  task automatic settle(input real beta, input real target, input real start_error,
                        input int cycles);
    real error;
    real ring_period;
    real worst;
    int last_outside;
    int phase;
    int code_error;
    $display("settling at beta %.2f from code %0d to %.1f, edge %.0f ps off", beta, fine, target,
             start_error);
    set_ratio(29);
    ring_period = REF_PERIOD * 4.0 / 29.0;
    error = start_error;
    worst = 0.0;
    last_outside = 0;
    enable = 1'b0;
    strobe(0);
    enable = 1'b1;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      phase = cycle * 29 * 90 + $rtoi(error * 360.0 / ring_period + (error < 0 ? -0.5 : 0.5));
      strobe(phase);
      check(valid === 1'b1 && (cycle == 0 || agree === 1'b1),
            $sformatf("beta %.2f cycle %0d slipped (edge %.1f ps)", beta, cycle, error));
      code_error = $rtoi(int'(fine) - target + (int'(fine) < target ? -0.5 : 0.5));
      if (code_error > SETTLE_BAND || code_error < -SETTLE_BAND) last_outside = cycle + 1;
      if (cycle >= SETTLE_CYCLES && (error > worst || -error > worst)) worst = error < 0 ? -error : error;
      error = (1.0 - beta) * (error + (int'(fine) - target) * FINE_LSB * REF_PERIOD);
    end
    $display("  settled within %0d LSB after %0d cycles, edge within %.1f ps after cycle %0d, gear %0d",
             SETTLE_BAND, last_outside, worst, SETTLE_CYCLES, gear);
    check(last_outside <= SETTLE_CYCLES,
          $sformatf("beta %.2f target %.1f took %0d cycles", beta, target, last_outside));
    check(gear == 4'(TRACK_SHIFT), $sformatf("beta %.2f left in gear %0d", beta, gear));
  endtask

  initial begin
    int previous_code;
    int previous_gear;

    rst_n = 1'b0;
    enable = 1'b0;
    load = 1'b0;
    set_gain(7, 7);
    fine_init = 10'd300;
    samp = '0;
    set_ratio(29);

    // Reset with the clock running
    $display("reset");
    #1;
    watching = 1'b1;
    repeat (3) @(posedge clk);
    #STROBE_DELAY;
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #STROBE_DELAY;
    check(!$isunknown(outputs), "outputs known after reset");
    check(fine == 10'd300, $sformatf("fine_init after reset gave %0d", fine));
    check(valid == 1'b0 && agree == 1'b0 && miss == 1'b0 && agree_count == 8'd0,
          "idle flags after reset");

    // Decode every crossing, early and late
    $display("decode of the four crossings");
    set_ratio(28);
    enable = 1'b1;
    for (int c = 0; c < 4; c++) begin
      for (int direction = 0; direction < 2; direction++) begin
        previous_code = fine;
        strobe(90 * c + (direction ? OFFSET : -OFFSET));
        check(valid && crossing == 2'(c), $sformatf("crossing %0d decoded as %0d valid %b", c, crossing, valid));
        check(early == direction[0], $sformatf("crossing %0d early %b", c, early));
        check(int'(fine) == previous_code + (direction ? -1 : 1),
              $sformatf("crossing %0d fine %0d after %0d", c, fine, previous_code));
      end
    end

    // Reject patterns between crossings
    $display("invalid patterns");
    for (int phase = 35; phase < 360; phase += 90) begin
      previous_code = fine;
      strobe(phase);
      check(!valid && !agree && agree_count == 0, $sformatf("phase %0d accepted", phase));
      check(miss, $sformatf("phase %0d not counted as a miss", phase));
      check(int'(fine) == previous_code, $sformatf("phase %0d moved fine", phase));
    end

    // Predict quarter and fallback sequences
    load_code(500);
    run_ratio(29, 0, 12);
    run_ratio(29, 180, 12);
    run_ratio(28, 0, 8);
    run_ratio(28, 180, 8);
    run_ratio(30, 0, 8);
    run_ratio(30, 180, 8);

    // Break agreement with a skipped crossing
    $display("skipped crossing");
    set_ratio(29);
    for (int cycle = 0; cycle < 4; cycle++) strobe(cycle * 29 * 90 + OFFSET);
    check(agree && agree_count == 3, $sformatf("run previous_code skip count %0d", agree_count));
    strobe(6 * 29 * 90 + OFFSET);
    check(valid && !agree && agree_count == 0, "skip not flagged");
    strobe(7 * 29 * 90 + OFFSET);
    check(agree && agree_count == 1, "no agreement after reseed");

    // Disagree every cycle when the ratio is wrong
    $display("wrong ratio");
    set_ratio(30);
    enable = 1'b0;
    strobe(0);
    enable = 1'b1;
    for (int cycle = 0; cycle < 6; cycle++) begin
      strobe(cycle * 29 * 90 + OFFSET);
      check(valid && !agree && agree_count == 0, $sformatf("wrong ratio cycle %0d agreed", cycle));
    end

    // A miss clears the run but keeps the prediction
    $display("miss inside a run");
    set_ratio(29);
    for (int cycle = 0; cycle < 3; cycle++) strobe(cycle * 29 * 90 + OFFSET);
    strobe(3 * 29 * 90 + 45);
    check(!valid && agree_count == 0, "miss not flagged");
    strobe(4 * 29 * 90 + OFFSET);
    check(agree && agree_count == 1, "prediction lost across a miss");

    // Saturate the agreement count
    $display("agreement count saturation");
    set_ratio(28);
    for (int cycle = 0; cycle < 260; cycle++) strobe(cycle % 2 ? OFFSET : -OFFSET);
    check(agree && agree_count == 8'd255, $sformatf("count %0d after 260 cycles", agree_count));

    // Ignore samplers that change after the falling edge
    $display("capture on the falling edge");
    previous_code = fine;
    samp = signs(-OFFSET);
    @(negedge clk);
    #STROBE_DELAY;
    samp = signs(45);
    @(posedge clk);
    #STROBE_DELAY;
    check(valid && !early && int'(fine) == previous_code + 1, "late change reached the logic");

    // Slow the loop with a smaller gain
    $display("gain 5");
    set_gain(5, 5);
    load_code(400);
    for (int cycle = 0; cycle < 8; cycle++) strobe(-OFFSET);
    check(fine == 10'd402, $sformatf("eight late steps at gain 5 gave %0d", fine));
    for (int cycle = 0; cycle < 8; cycle++) strobe(OFFSET);
    check(fine == 10'd400, $sformatf("eight early steps at gain 5 gave %0d", fine));
    set_gain(0, 0);
    load_code(400);
    for (int cycle = 0; cycle < 64; cycle++) strobe(-OFFSET);
    check(fine == 10'd401, $sformatf("64 late steps at gain 0 gave %0d", fine));
    set_gain(7, 7);

    // Saturate at both ends
    $display("saturation");
    set_ratio(28);
    load_code(1021);
    for (int cycle = 0; cycle < 5; cycle++) strobe(-OFFSET);
    check(fine == 10'd1023, $sformatf("top saturation gave %0d", fine));
    load_code(2);
    for (int cycle = 0; cycle < 5; cycle++) strobe(OFFSET);
    check(fine == 10'd0, $sformatf("bottom saturation gave %0d", fine));
    strobe(-OFFSET);
    check(fine == 10'd1, "no recovery from bottom");

    // Hold while disabled
    $display("hold while disabled");
    enable = 1'b0;
    load_code(700);
    for (int cycle = 0; cycle < 4; cycle++) strobe(-OFFSET);
    check(fine == 10'd700 && !valid && !agree && agree_count == 0, "code moved while disabled");

    // Reset in the middle of a run
    $display("reset during a run");
    enable = 1'b1;
    fine_init = 10'd123;
    for (int cycle = 0; cycle < 4; cycle++) strobe(-OFFSET);
    rst_n = 1'b0;
    #1;
    check(!$isunknown(outputs), "outputs known in reset");
    @(posedge clk);
    #STROBE_DELAY;
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #STROBE_DELAY;
    check(fine == 10'd123, $sformatf("fine_init after second reset gave %0d", fine));

    // Halve the gain at each reversal down to the tracking gain
    $display("gear shift");
    set_ratio(28);
    set_gain(START_SHIFT, TRACK_SHIFT);
    load_code(500);
    check(gear == 4'(START_SHIFT), $sformatf("load left gear %0d", gear));
    strobe(-OFFSET);
    check(fine == 10'd504 && gear == 4'(START_SHIFT), $sformatf("first step gave %0d in gear %0d", fine, gear));
    strobe(OFFSET);
    check(gear == 4'(START_SHIFT), $sformatf("reversal before the crossings follow left gear %0d", gear));
    for (int cycle = 0; cycle < 4; cycle++) strobe(OFFSET);
    check(gear == 4'(START_SHIFT), $sformatf("steps without a reversal left gear %0d", gear));
    for (int cycle = 1; cycle < 8; cycle++) begin
      strobe(cycle % 2 ? -OFFSET : OFFSET);
      check(int'(gear) == (START_SHIFT - cycle > TRACK_SHIFT ? START_SHIFT - cycle : TRACK_SHIFT),
            $sformatf("reversal %0d left gear %0d", cycle, gear));
    end
    for (int cycle = 0; cycle < 4; cycle++) strobe(-OFFSET);
    check(gear == 4'(TRACK_SHIFT), "gear moved without a reversal");
    strobe(90 - OFFSET);
    check(gear == 4'(START_SHIFT), $sformatf("a slip left gear %0d", gear));
    load_code(500);
    check(gear == 4'(START_SHIFT), $sformatf("reload left gear %0d", gear));

    // Settle from 0.3 % off with the edge on the far side
    set_gain(START_SHIFT, TRACK_SHIFT);
    load_code(500);
    settle(0.25, 523.4, 20.0, 200);
    load_code(500);
    settle(0.25, 476.6, -20.0, 200);
    load_code(500);
    settle(0.18, 523.4, 20.0, 200);
    load_code(500);
    settle(0.18, 476.6, -20.0, 200);

    // Skip an invalid snapshot in the middle of tracking
    $display("invalid snapshot while tracking");
    enable = 1'b0;
    strobe(0);
    enable = 1'b1;
    strobe(OFFSET);
    previous_code = fine;
    previous_gear = gear;
    strobe(29 * 90 + 45);
    check(!valid && miss && !agree, "invalid snapshot not counted as a miss");
    check(int'(fine) == previous_code && int'(gear) == previous_gear,
          $sformatf("invalid snapshot moved fine %0d to %0d, gear %0d", previous_code, fine, gear));
    strobe(2 * 29 * 90 + OFFSET);
    check(valid && !miss && agree, "prediction lost after the invalid snapshot");
    set_gain(7, 7);

    // Capture on both pairs, then one pair a pulse
    for (int c = 0; c < 4; c++) begin
      run_routes(29, c, 16, 1'b0, $sformatf("route 29/4 crossing %0d", c));
      run_routes(39, c, 16, 1'b0, $sformatf("route 39/4 crossing %0d", c));
    end

    // Keep both pairs on every pulse when asked
    run_routes(29, 0, 16, 1'b1, "both pairs 29/4");
    run_routes(39, 3, 16, 1'b1, "both pairs 39/4");

    // Keep pair A alone at the fallback ratios
    run_routes(28, 0, 12, 1'b0, "fallback 28/4");
    run_routes(30, 0, 12, 1'b0, "fallback 30/4");
    run_routes(30, 1, 12, 1'b0, "fallback 30/4 on B crossings");

    // Return to both pairs after a skipped crossing, then route again
    $display("route after a skipped crossing");
    run_routes(29, 0, 10, 1'b0, "route before the skip");
    strobe(90 * (1 + 10 * 29) + OFFSET);
    check(valid && !agree && pairs == 2'b11, $sformatf("skip left pairs %b", pairs));
    check_reroute(1, "skip");

    // Return to both pairs after an invalid snapshot, then route again
    $display("route after an invalid snapshot");
    run_routes(29, 2, 10, 1'b0, "route before the invalid snapshot");
    strobe(90 * (2 + 10 * 29) + 45);
    check(!valid && miss && pairs == 2'b11, $sformatf("invalid snapshot left pairs %b", pairs));
    check_reroute(2, "invalid snapshot");

    // Follow both_pairs at once in either direction while routed
    $display("both_pairs set and cleared while routed");
    run_routes(29, 1, 10, 1'b0, "route before both_pairs");
    both_pairs = 1'b1;
    strobe(90 * (1 + 10 * 29) + OFFSET);
    check(pairs == 2'b11, $sformatf("both_pairs set left pairs %b", pairs));
    both_pairs = 1'b0;
    strobe(90 * (1 + 11 * 29) + OFFSET);
    check(pairs == routed((1 + 12 * 29) % 4), $sformatf("both_pairs cleared left pairs %b", pairs));

    // Fall back to both pairs when tracking is disabled
    enable = 1'b0;
    strobe(90 * (1 + 12 * 29) + OFFSET);
    check(pairs == 2'b11, $sformatf("disable left pairs %b", pairs));

    $display("pairs changed %0d times, %0d with clk high", pair_changes, pair_changes_high);
    check(pair_changes >= 100, $sformatf("only %0d route changes seen", pair_changes));
    check(pair_changes_high == 0, $sformatf("%0d route changes with clk high", pair_changes_high));
    check(unknown_outputs == 0, "unknown outputs seen");
    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "track_tb failed");
    $finish;
  end

endmodule
