// Control logic testbench

`timescale 1ps / 1ps

module ctrl_tb;

  localparam int REF_HALF = 1250;
  localparam real REF_PERIOD = 2500.0;
  localparam int RING_STEP = 125;
  localparam real TOP_HZ = 6.0e9;
  localparam real BAND_SPAN = 4.5;
  localparam real FINE_LSB = 1.3e-4;
  localparam real FALLBACK_BETA = 0.6;
  localparam real QUARTER_BETA = 0.5;
  localparam real QUARTER_PULL = 0.01;
  localparam int STROBE_DELAY = 200;
  localparam int WAIT_LIMIT = 60000;
  localparam real EDGE_BAND_STEP = 1.12;
  localparam int EDGE_BAND = 20;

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
  localparam logic [15:0] TRACK_ON = 16'h0002;
  localparam logic [15:0] START = 16'h0003;
  localparam logic [15:0] PRESET_NOW = 16'h0006;
  localparam logic [15:0] BOTH_PAIRS = 16'h0010;
  localparam logic [5:0] PAIR_A = 6'b000001;
  localparam logic [5:0] PAIR_B = 6'b001000;
  localparam logic [5:0] PAIRS_AB = 6'b001001;
  localparam int ROUTE_WATCH = 40;
  localparam int PULL_TOLERANCE = 3;
  localparam int FEED_WAIT = 16384;
  localparam logic [3:0] IDLE = 4'd0;
  localparam logic [3:0] STOP = 4'd1;
  localparam logic [3:0] INJECT = 4'd5;

  // Routing waits for two agreeing snapshots after the one that seeds the prediction. The
  // gate rises with tracking, so the seed is the snapshot of the edge before the first pulse,
  // and at least three pulses fire on both pairs.
  localparam int CAPTURE_PULSES = 3;

  // Forms of the injection routing
  localparam int ROUTED = 0;
  localparam int BOTH = 1;
  localparam int ALONE = 2;

  logic ref_clk = 1'b0;
  logic div_clk = 1'b0;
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

  // Bench knobs
  bit ref_running = 1'b1;
  bit pair_b_dead = 1'b0;
  bit mux_stuck = 1'b0;
  bit preset_used = 1'b0;
  bit slips_allowed = 1'b0;
  bit loss_expected = 1'b0;
  bit both_pairs = 1'b0;
  real ring_scale = 1.0;
  real band_range = BAND_SPAN;
  real fine_step = FINE_LSB;
  real beta_scale = 1.0;
  real supply_step = 0.0;
  int capture = -1;

  // Ring state
  real theta = 0.0;
  real theta_time = 0.0;
  real frequency = 1.0e9;
  int last_attractor = -1;

  // Monitors
  int releases = 0;
  int injections = 0;
  int slips = 0;
  int unlocked_releases = 0;
  int band_moves_running = 0;
  int gate_rises_running = 0;
  int false_losses = 0;
  int bad_selects = 0;
  int first_crossing = -1;
  real lowest_search_hz = 1.0e12;
  int bracket_band = -1;
  int first_bracket_band = -1;
  int bracket_moves = 0;
  int enable_changes_high = 0;
  int bad_enables = 0;
  int handovers = 0;
  int handover_pulses = 0;
  int handover_b_pulses = 0;
  logic [5:0] first_enables[$];

  // Pulses of the routing watch
  bit route_watch = 1'b0;
  int watched_pulses = 0;
  int both_pulses = 0;
  int single_pulses = 0;
  int alone_pulses = 0;
  int wrong_pair_pulses = 0;
  int repeated_pulses = 0;
  logic [5:0] last_enables = '0;

  // Second instance with the product's feed wait, on a register bus and reset of its own
  logic waiting_rst_n = 1'b1;
  logic waiting_sel = 1'b0;
  logic waiting_we = 1'b0;
  logic [3:0] waiting_addr = '0;
  logic [15:0] waiting_wdata = '0;
  logic [15:0] waiting_rdata;
  int waiting_edges = 0;
  int waiting_left_at = -1;
  logic [3:0] waiting_entered = '0;

  int passed = 0;
  int failed = 0;
  string missed[$];

  // The bench checks the sequence from the first write, so the feed wait is left out here
  ocafracmult_ctrl #(
      .FEED_WAIT(0)
  ) dut (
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

  ocafracmult_ctrl waiting (
      .\ref          (ref_clk),
      .div_clk       (div_clk),
      .rst_n         (waiting_rst_n),
      .reg_sel       (waiting_sel),
      .reg_we        (waiting_we),
      .reg_addr      (waiting_addr),
      .reg_wdata     (waiting_wdata),
      .reg_rdata     (waiting_rdata),
      .samp          (samp),
      .out_stopped   (1'b1),
      .band          (),
      .fine          (),
      .inj_en        (),
      .inj_gate      (),
      .out_sel       (),
      .pw_trim       (),
      .locked        (),
      .quarter_failed(),
      .cal_failed    (),
      .ref_lost      ()
  );

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      missed.push_back(what);
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Reference with gaps that keep its phase
  always #REF_HALF if (ref_running) ref_clk = !ref_clk;

  // Ring frequency from band and fine
  function automatic real ring_hz(input logic [5:0] band_code, input logic [9:0] fine_code);
    ring_hz = ring_scale * TOP_HZ * (1.0 + supply_step) * band_range ** (-real'(band_code) / 63.0)
              * (1.0 + fine_step * (real'(fine_code) - 512.0));
  endfunction

  // Fine code that sets the ring to a frequency in a band
  function automatic real fine_for(input logic [5:0] band_code, input real hz);
    fine_for = 512.0 + (hz / ring_hz(band_code, 10'd512) - 1.0) / fine_step;
  endfunction

  // Pull that the tracking should record over a search code at 29/4. One pair a pulse adds
  // none. The samplers read the ring after the pulse, so with both pairs the tracking centres
  // the phase after the static pull, and the ring must gain pull / (1 - beta) every cycle.
  function automatic real expected_pull(input logic [15:0] codes, input bit both);
    real target;
    target = 2.9e9 * (1.0 + (both ? QUARTER_PULL / (1.0 - QUARTER_BETA) / 7.25 : 0.0));
    expected_pull = fine_for(codes[15:10], target) - real'(codes[9:0]);
  endfunction

  function automatic real phase_now();
    phase_now = theta + frequency * ($realtime - theta_time) * 1.0e-12;
  endfunction

  function automatic real fraction(input real value);
    fraction = value - $floor(value);
  endfunction

  // Advance the ring and place each divider edge at its own time
  always #RING_STEP begin
    real next_theta;
    real boundary;
    theta = phase_now();
    theta_time = $realtime;
    frequency = ring_hz(band, fine);
    next_theta = theta + frequency * RING_STEP * 1.0e-12;
    boundary = 4.0 * $ceil(theta / 4.0);
    if (boundary <= theta) boundary += 4.0;
    if (boundary < next_theta)
      div_clk <= #($rtoi((boundary - theta) / frequency * 1.0e12)) !(int'($floor(theta / 4.0)) % 2 == 1);
    if (dut.sequencer.current == 2 && frequency < lowest_search_hz) lowest_search_hz = frequency;
  end

  // Nearest crossing c (0 to 3) that a pulse on the given pairs ({B, A}) attracts
  function automatic int nearest_attractor(input real phase, input logic [1:0] fired);
    real distance;
    real best;
    nearest_attractor = 0;
    best = 1.0;
    for (int c = 0; c < 4; c++) begin
      distance = fraction(phase - 0.25 * c + 0.5) - 0.5;
      if (distance < 0.0) distance = -distance;
      if ((fired == 2'b00 || fired[c % 2]) && distance < best) begin
        best = distance;
        nearest_attractor = c;
      end
    end
  endfunction

  // Pull the ring towards the nearest crossing of the pairs that the pulse reaches. Both pairs
  // together pull as the quarter injection with its static pull, one pair as in fallback, and
  // a dead pair B takes no part.
  always @(posedge ref_clk) begin
    real phase;
    real error;
    logic [1:0] fired;
    int attractor;
    logic [5:0] signs;
    phase = phase_now();
    if (inj_gate) begin
      fired = {inj_en[3] && !pair_b_dead, inj_en[0]};
      if (capture >= 0 && injections == 0) begin
        phase = $floor(phase) + 0.25 * capture + 0.06;
        first_crossing = capture;
      end
      attractor = nearest_attractor(phase, fired);
      error = fraction(phase - 0.25 * attractor + 0.5) - 0.5;
      if (fired == 2'b11)
        phase -= beta_scale * QUARTER_BETA * error + QUARTER_PULL;
      else if (fired != 2'b00)
        phase -= beta_scale * FALLBACK_BETA * error;
      watch_route(attractor);
      if (last_attractor >= 0 && attractor != (last_attractor + dut.track_ratio) % 4 && out_sel == 2'b01
          && !slips_allowed && ref_running) begin
        slips++;
        if (slips == 1) $display("slip at %0t ps: crossing %0d after %0d", $time, attractor, last_attractor);
      end
      last_attractor = attractor;
      injections++;
      theta = phase;
      theta_time = $realtime;
    end else begin
      last_attractor = -1;
      injections = 0;
    end
    for (int k = 0; k < 6; k++) signs[k] = fraction(phase - k / 12.0) > 0.0 && fraction(phase - k / 12.0) < 0.5;
    samp <= #STROBE_DELAY signs;
  end

  // Count the forms of the routed pulses while watched
  task automatic watch_route(input int attractor);
    if (inj_en != PAIR_A && inj_en != PAIR_B && inj_en != PAIRS_AB) bad_enables++;
    if (injections < 12 && dut.track_ratio[0]) first_enables.push_back(inj_en);
    if (route_watch) begin
      watched_pulses++;
      if (inj_en == PAIRS_AB) both_pulses++;
      if (inj_en == PAIR_A) alone_pulses++;
      if (inj_en == PAIR_A || inj_en == PAIR_B) begin
        single_pulses++;
        if (inj_en != (attractor % 2 ? PAIR_B : PAIR_A)) wrong_pair_pulses++;
        if (inj_en == last_enables) repeated_pulses++;
      end
      last_enables = inj_en;
    end
  endtask

  // Clock mux acknowledge
  always #1000 begin
    static int stopped_for = 0;
    stopped_for = out_sel == 2'b00 ? (stopped_for < 10 ? stopped_for + 1 : 10) : 0;
    out_stopped = stopped_for >= 4 && !mux_stuck;
  end

  // Watch the rules of the output and injection
  always @(out_sel) begin
    if (out_sel == 2'b11) bad_selects++;
    if (out_sel == 2'b01) begin
      releases++;
      if (!locked && !preset_used) unlocked_releases++;
    end
  end

  always @(band) if (out_sel != 2'b00 || !out_stopped) band_moves_running++;
  always @(posedge inj_gate) if (out_sel != 2'b00 && !preset_used) gate_rises_running++;
  always @(posedge ref_lost) if (!loss_expected) false_losses++;

  // The enables may change only while ref is low, so that no pulse is cut or doubled
  always @(inj_en) begin
    if (!$isunknown(inj_en) && ref_clk !== 1'b0) begin
      enable_changes_high++;
      if (enable_changes_high <= 5)
        $display("inj_en changed to %b at %0t ps with ref high", inj_en, $time);
    end
  end

  // Count pulses from the fallback lock to the quarter search. The sequencer goes from LOCK to
  // STOP with an odd ratio only at this handover. The pulse on the edge that sees the fallback
  // lock is the last one at the fallback ratio, and none may follow it before the quarter search.
  always @(posedge ref_clk) begin
    static bit handing_over = 1'b0;
    static int last_state = 0;
    if (dut.sequencer.current == 1 && last_state == 6 && dut.track_ratio[0]) begin
      handing_over = 1'b1;
      handovers++;
    end else if (dut.sequencer.current != 1) begin
      handing_over = 1'b0;
    end
    if (handing_over && inj_gate) begin
      handover_pulses++;
      if (inj_en == PAIR_B) handover_b_pulses++;
      $display("pulse on inj_en %b at %0t ps after the fallback lock", inj_en, $time);
    end
    last_state = dut.sequencer.current;
  end

  // Follow the band through the bracket check
  always @(posedge ref_clk) begin
    if (dut.sequencer.current == 3) begin
      if (bracket_band < 0 && first_bracket_band < 0) first_bracket_band = band;
      if (bracket_band >= 0 && int'(band) != bracket_band) bracket_moves++;
      bracket_band = band;
    end else begin
      bracket_band = -1;
    end
  end

  // Register access on the falling edge of the reference
  task automatic write(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_sel   = 1'b1;
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_sel = 1'b0;
    reg_we  = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_sel  = 1'b1;
    reg_we   = 1'b0;
    reg_addr = address;
    @(negedge ref_clk);
    reg_sel = 1'b0;
    data = reg_rdata;
  endtask

  // Register access of the waiting instance
  task automatic write_waiting(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    waiting_sel   = 1'b1;
    waiting_we    = 1'b1;
    waiting_addr  = address;
    waiting_wdata = data;
    @(negedge ref_clk);
    waiting_sel = 1'b0;
    waiting_we  = 1'b0;
  endtask

  task automatic read_waiting(input logic [3:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    waiting_sel  = 1'b1;
    waiting_we   = 1'b0;
    waiting_addr = address;
    @(negedge ref_clk);
    waiting_sel = 1'b0;
    data = waiting_rdata;
  endtask

  // Count reference edges from the waiting instance's reset release, and note the first edge
  // that takes its sequencer out of IDLE
  always begin
    @(posedge ref_clk);
    #1;
    if (!waiting_rst_n) begin
      waiting_edges = 0;
      waiting_left_at = -1;
      waiting_entered = '0;
    end else begin
      waiting_edges++;
      if (waiting_left_at < 0 && waiting.state != IDLE) begin
        waiting_left_at = waiting_edges;
        waiting_entered = waiting.state;
      end
    end
  end

  // Reset the waiting instance and release it between two edges
  task automatic reset_waiting();
    @(negedge ref_clk);
    waiting_rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    waiting_rst_n = 1'b1;
  endtask

  // Write requests right after reset release and check that the sequencer takes the last one
  // on the edge after the wait. Release takes two edges in the reset synchroniser, then the
  // wait runs for FEED_WAIT edges, and the sequencer moves on the next one.
  task automatic check_feed_wait(input string name, input logic [15:0] first,
                                 input logic [15:0] second, input logic [3:0] expected);
    logic [15:0] data;
    $display("%s", name);
    reset_waiting();

    // Writes are lost until the reset synchroniser has released the register block
    repeat (4) @(posedge ref_clk);
    write_waiting(CONTROL, first);
    if (second != 16'h0000) write_waiting(CONTROL, second);
    read_waiting(STATUS, data);
    check(!data[6], $sformatf("%s: feed_ready set during the wait", name));
    while (waiting_edges < FEED_WAIT + 8) @(posedge ref_clk);
    $display("  left IDLE for state %0d on edge %0d after release", waiting_entered, waiting_left_at);
    check(waiting_left_at == FEED_WAIT + 3, $sformatf("%s: left IDLE on edge %0d, expected %0d", name,
                                                      waiting_left_at, FEED_WAIT + 3));
    check(waiting_entered == expected, $sformatf("%s: entered state %0d, expected %0d", name,
                                                 waiting_entered, expected));
    read_waiting(STATUS, data);
    check(data[6], $sformatf("%s: feed_ready clear after the wait", name));
  endtask

  // Wait a bounded number of reference cycles for the output to be released
  task automatic wait_release(input int limit, output int cycles);
    cycles = 0;
    while (!(out_sel == 2'b01 && locked) && !cal_failed && cycles < limit) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  // Measure the ring against a ratio over a number of reference cycles
  task automatic ring_error(input int cycles, input int ratio, output real error);
    real start;
    @(posedge ref_clk);
    #1;
    start = phase_now();
    repeat (cycles) @(posedge ref_clk);
    #1;
    error = (phase_now() - start) / (cycles * ratio / 4.0) - 1.0;
  endtask

  task automatic cold_start(input int ratio, input string name, output int cycles);
    $display("%s: cold start to %0d/4", name, ratio);
    write(RATIO, 16'(ratio));
    releases = 0;
    write(CONTROL, START | (both_pairs ? BOTH_PAIRS : 16'h0000));
    first_enables.delete();
    repeat (2) @(posedge ref_clk);

    // Forget slips that the bench caused by changing the ring before the stop
    slips = 0;
    wait_release(WAIT_LIMIT, cycles);
    if (cal_failed) $display("  failed after %0d reference cycles, band %0d fine %0d", cycles, band, fine);
    else $display("  released after %0d reference cycles, band %0d fine %0d", cycles, band, fine);
  endtask

  task automatic check_rules(input string name);
    check(unlocked_releases == 0, $sformatf("%s: %0d releases without lock", name, unlocked_releases));
    check(band_moves_running == 0, $sformatf("%s: band moved %0d times with the output running", name,
                                             band_moves_running));
    check(gate_rises_running == 0, $sformatf("%s: injection enabled %0d times with the output running",
                                             name, gate_rises_running));
    check(false_losses == 0, $sformatf("%s: %0d false reference losses", name, false_losses));
    check(bad_selects == 0, $sformatf("%s: out_sel 11 seen", name));
    check(bad_enables == 0, $sformatf("%s: %0d pulses with inj_en outside A, B and both", name,
                                      bad_enables));
    check(enable_changes_high == 0, $sformatf("%s: inj_en changed %0d times with ref high", name,
                                              enable_changes_high));
    check(slips == 0, $sformatf("%s: %0d slips with the output released", name, slips));
    check(handover_pulses == 0, $sformatf("%s: %0d pulses (%0d on B alone) after the fallback lock", name,
                                          handover_pulses, handover_b_pulses));
    unlocked_releases = 0;
    band_moves_running = 0;
    gate_rises_running = 0;
    false_losses = 0;
    bad_selects = 0;
    bad_enables = 0;
    enable_changes_high = 0;
    slips = 0;
    handover_pulses = 0;
    handover_b_pulses = 0;
  endtask

  // Watch a number of pulses and check that each went where the routing sends it: one pair a
  // pulse, alternating and on the pair of the crossing met, both pairs on every pulse, or
  // pair A alone
  task automatic check_routes(input string name, input int form);
    watched_pulses = 0;
    both_pulses = 0;
    single_pulses = 0;
    alone_pulses = 0;
    wrong_pair_pulses = 0;
    repeated_pulses = 0;
    last_enables = '0;
    @(negedge ref_clk);
    route_watch = 1'b1;
    repeat (ROUTE_WATCH) @(posedge ref_clk);
    #1;
    route_watch = 1'b0;
    $display("  %0d pulses watched: %0d on both pairs, %0d on one (%0d on A)", watched_pulses,
             both_pulses, single_pulses, alone_pulses);
    check(watched_pulses == ROUTE_WATCH, $sformatf("%s: %0d pulses watched", name, watched_pulses));
    case (form)
      BOTH: check(both_pulses == ROUTE_WATCH, $sformatf("%s: %0d of %0d pulses on both pairs", name,
                                                        both_pulses, ROUTE_WATCH));
      ALONE: check(alone_pulses == ROUTE_WATCH, $sformatf("%s: %0d of %0d pulses on pair A alone",
                                                          name, alone_pulses, ROUTE_WATCH));
      default: begin
        check(single_pulses == ROUTE_WATCH, $sformatf("%s: %0d of %0d pulses on one pair", name,
                                                      single_pulses, ROUTE_WATCH));
        check(wrong_pair_pulses == 0 && repeated_pulses == 0,
              $sformatf("%s: %0d pulses on the wrong pair, %0d repeats", name, wrong_pair_pulses,
                        repeated_pulses));
      end
    endcase
  endtask

  // The quarter injection starts on both pairs until the prediction holds
  task automatic check_capture(input string name, input bit both);
    string listed;
    int leading;
    listed = "";
    foreach (first_enables[i]) listed = {listed, $sformatf(" %b", first_enables[i])};
    $display("  first quarter pulses:%s", listed);
    leading = 0;
    while (leading < first_enables.size() && first_enables[leading] == PAIRS_AB) leading++;
    check(first_enables.size() == 12, $sformatf("%s: %0d quarter pulses recorded", name,
                                                first_enables.size()));
    if (both)
      check(leading == first_enables.size(), $sformatf("%s: capture left both pairs", name));
    else check(leading >= CAPTURE_PULSES && leading < first_enables.size(),
               $sformatf("%s: %0d pulses on both pairs before routing", name, leading));
  endtask

  task automatic check_quarter_lock(input string name);
    real error;
    check(out_sel == 2'b01 && locked, $sformatf("%s: not released in lock", name));
    check(!quarter_failed && !cal_failed, $sformatf("%s: quarter_failed %b cal_failed %b", name,
                                                     quarter_failed, cal_failed));
    check_routes(name, both_pairs ? BOTH : ROUTED);
    ring_error(400, 29, error);
    check(error < 1.0e-5 && error > -1.0e-5, $sformatf("%s: ring off 29/4 by %.2e", name, error));
  endtask

  initial begin
    logic [15:0] data;
    logic [15:0] fallback_codes;
    logic [15:0] search_codes;
    int cycles;
    int held_fine;
    int pull;
    int gate_low_at;
    int missing;
    real error;
    real div_period;
    static int quarter_ends[2] = '{25, 39};

    // Reset
    $display("reset");
    #100;
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    band_moves_running = 0;

    // Register defaults and refused ratios
    $display("registers");
    read(TRIM, data);
    check(data == 16'h0002 && pw_trim == 2'b10, $sformatf("TRIM reset %h", data));
    read(GAIN, data);
    check(data == 16'h0049, $sformatf("GAIN reset %h", data));
    read(RATIO, data);
    check(data == 16'd32, $sformatf("RATIO reset %0d", data));
    write(RATIO, 16'd23);
    read(RATIO, data);
    check(data == 16'd32, $sformatf("ratio 23 accepted as %0d", data));
    read(STATUS, data);
    check(data[4], "ratio 23 raised no error");
    write(RATIO, 16'd41);
    read(RATIO, data);
    check(data == 16'd32, $sformatf("ratio 41 accepted as %0d", data));
    read(STATUS, data);
    check(data[4], "ratio 41 raised no error");
    write(RATIO, 16'd40);
    read(RATIO, data);
    check(data == 16'd40, $sformatf("ratio 40 refused, read %0d", data));
    read(STATUS, data);
    check(!data[4], "error kept after ratio 40");
    write(RATIO, 16'd24);
    read(RATIO, data);
    check(data == 16'd24, $sformatf("ratio 24 refused, read %0d", data));
    read(CONTROL, data);
    check(data == TRACK_ON, $sformatf("CONTROL reset %h", data));
    write(CONTROL, TRACK_ON | BOTH_PAIRS);
    read(CONTROL, data);
    check(data == (TRACK_ON | BOTH_PAIRS) && dut.both_pairs,
          $sformatf("CONTROL both_pairs read %h", data));
    write(CONTROL, TRACK_ON);
    read(CONTROL, data);
    check(data == TRACK_ON && !dut.both_pairs,
          $sformatf("CONTROL both_pairs cleared, read %h", data));
    check(out_sel == 2'b00 && !inj_gate && !locked, "idle state not stopped");

    // Cold start to 8 on the product windows
    cold_start(32, "ratio 8", cycles);
    check(out_sel == 2'b01 && locked, "ratio 8: not released in lock");
    check_routes("ratio 8", ALONE);
    check(!quarter_failed && !cal_failed, "ratio 8: failure flag set");
    ring_error(400, 32, error);
    check(error < 1.0e-5 && error > -1.0e-5, $sformatf("ratio 8: ring off 8 by %.2e", error));
    read(SEARCH, search_codes);
    error = ring_hz(search_codes[15:10], search_codes[9:0]) / 3.2e9 - 1.0;
    $display("  search code %0d leaves the free-running ring off by %.3f %%", search_codes[9:0], 100.0 * error);
    check(error < 3.0e-4 && error > -3.0e-4, $sformatf("ratio 8: search off by %.2e", error));
    check_rules("ratio 8");

    // Cold start to 29/4 with shortened windows
    write(WINDOW, 16'd2);
    handovers = 0;
    cold_start(29, "ratio 29/4", cycles);
    check(handovers == 1, $sformatf("ratio 29/4: %0d handovers from the fallback lock", handovers));
    check_capture("ratio 29/4", 1'b0);
    check_quarter_lock("ratio 29/4");
    check(releases == 1, $sformatf("ratio 29/4: %0d releases", releases));
    read(FALLBACK, fallback_codes);
    read(SEARCH, search_codes);
    read(PULL, data);
    $display("  fallback band %0d fine %0d, quarter band %0d search fine %0d, pull %0d",
             fallback_codes[15:10], fallback_codes[9:0], search_codes[15:10], search_codes[9:0],
             $signed(data));
    check(fallback_codes[15:10] != band, "ratio 29/4: fallback and quarter in the same band");
    error = ring_hz(search_codes[15:10], search_codes[9:0]) / 2.9e9 - 1.0;
    $display("  quarter search leaves the free-running ring off by %.3f %%", 100.0 * error);
    check(error < 1.5e-3 && error > -1.5e-3, $sformatf("ratio 29/4: search off by %.2e", error));
    error = $signed(data) - expected_pull(search_codes, 1'b0);
    check(error <= PULL_TOLERANCE && error >= -PULL_TOLERANCE,
          $sformatf("ratio 29/4: pull %0d, expected %.1f", $signed(data),
                    expected_pull(search_codes, 1'b0)));
    check_rules("ratio 29/4");

    // Cold start to 29/4 with the shortest windows
    write(WINDOW, 16'd3);
    cold_start(29, "ratio 29/4, window shift 3", cycles);
    check_quarter_lock("ratio 29/4, window shift 3");
    check_rules("ratio 29/4, window shift 3");
    write(WINDOW, 16'd2);

    // The ends of the quarter range
    foreach (quarter_ends[i]) begin
      cold_start(quarter_ends[i], $sformatf("ratio %0d/4", quarter_ends[i]), cycles);
      check(out_sel == 2'b01 && locked && !quarter_failed,
            $sformatf("ratio %0d/4: not released in quarter lock", quarter_ends[i]));
      check_capture($sformatf("ratio %0d/4", quarter_ends[i]), 1'b0);
      check_routes($sformatf("ratio %0d/4", quarter_ends[i]), ROUTED);
      ring_error(400, quarter_ends[i], error);
      check(error < 1.0e-5 && error > -1.0e-5,
            $sformatf("ratio %0d/4: ring off by %.2e", quarter_ends[i], error));
      read(FALLBACK, fallback_codes);
      $display("  fallback band %0d, quarter band %0d", fallback_codes[15:10], band);
      check(fallback_codes[15:10] != band, $sformatf("ratio %0d/4: one band for both", quarter_ends[i]));
      check_rules($sformatf("ratio %0d/4", quarter_ends[i]));
    end

    // A new ratio waits for a restart
    $display("ratio write while locked");
    write(RATIO, 16'd32);
    repeat (200) @(posedge ref_clk);
    check(out_sel == 2'b01 && locked, "ratio write disturbed the lock");
    check_routes("ratio write while locked", ROUTED);
    write(RATIO, 16'd29);

    // Start injection in each of the four capture points
    for (int point = 0; point < 4; point++) begin
      capture = point;
      cold_start(29, $sformatf("capture point %0d", point), cycles);
      check(first_crossing == point, $sformatf("capture point %0d: first crossing %0d", point,
                                               first_crossing));
      check_capture($sformatf("capture point %0d", point), 1'b0);
      check_quarter_lock($sformatf("capture point %0d", point));
      check_rules($sformatf("capture point %0d", point));
    end
    capture = -1;

    // Both pairs on every pulse through CONTROL bit 4, then switched off and on in lock
    both_pairs = 1'b1;
    cold_start(29, "both pairs", cycles);
    read(CONTROL, data);
    check(data == (TRACK_ON | BOTH_PAIRS), $sformatf("both pairs: CONTROL read %h", data));
    read(SEARCH, search_codes);
    read(PULL, data);
    $display("  pull %0d, %.1f expected with both pairs and %.1f with one", $signed(data),
             expected_pull(search_codes, 1'b1), expected_pull(search_codes, 1'b0));
    error = $signed(data) - expected_pull(search_codes, 1'b1);
    check(error <= PULL_TOLERANCE && error >= -PULL_TOLERANCE,
          $sformatf("both pairs: pull %0d, expected %.1f", $signed(data),
                    expected_pull(search_codes, 1'b1)));
    check_capture("both pairs", 1'b1);
    check_quarter_lock("both pairs");
    check_rules("both pairs");
    $display("  both_pairs cleared in lock");
    write(CONTROL, TRACK_ON);
    both_pairs = 1'b0;
    repeat (4) @(posedge ref_clk);
    check_quarter_lock("both pairs cleared");
    $display("  both_pairs set in lock");
    write(CONTROL, TRACK_ON | BOTH_PAIRS);
    both_pairs = 1'b1;
    repeat (4) @(posedge ref_clk);
    check_quarter_lock("both pairs set again");
    check(releases == 1, $sformatf("both pairs: %0d releases", releases));
    check_rules("both pairs switched in lock");
    write(CONTROL, TRACK_ON);
    both_pairs = 1'b0;

    // Quarter failure and return to N - 1
    pair_b_dead = 1'b1;
    cold_start(29, "quarter failure", cycles);
    read(FALLBACK, fallback_codes);
    check(out_sel == 2'b01 && locked, "quarter failure: not released in lock");
    check(quarter_failed && !cal_failed, "quarter failure: flags");
    check_routes("quarter failure", ALONE);
    check(band == fallback_codes[15:10], "quarter failure: fallback band not restored");
    ring_error(400, 28, error);
    check(error < 1.0e-5 && error > -1.0e-5, $sformatf("quarter failure: ring off 28/4 by %.2e", error));
    check_rules("quarter failure");
    pair_b_dead = 1'b0;

    // Reference loss and return
    cold_start(29, "reference loss", cycles);
    check_quarter_lock("reference loss");
    check_rules("reference loss lock");
    read(PULL, data);
    pull = $signed(data);
    $display("reference loss: stopping the reference for 4 us");
    loss_expected = 1'b1;
    @(negedge ref_clk);
    held_fine = dut.fine_tracked - pull;
    ref_running = 1'b0;
    div_period = REF_PERIOD * 32.0 / 29.0;
    gate_low_at = -1;
    for (int step = 0; step < 500; step++) begin
      #100;
      if (gate_low_at < 0 && !inj_gate) gate_low_at = step * 100;
    end
    $display("  injection off %0d ps after the last edge (%.1f div_clk cycles)", gate_low_at,
             (gate_low_at + REF_HALF) / div_period);
    check(gate_low_at >= 0 && gate_low_at + REF_HALF < 10.5 * div_period,
          $sformatf("reference loss: injection off after %0d ps", gate_low_at));
    check(ref_lost, "reference loss: not flagged");
    check(int'(fine) == held_fine, $sformatf("reference loss: held fine %0d, expected %0d", fine, held_fine));
    check(out_sel == 2'b01, "reference loss: output stopped in holdover");
    #1000000;
    begin
      real start;
      start = phase_now();
      #1000000;
      error = (phase_now() - start) / 2900.0 - 1.0;
    end
    $display("  holdover frequency error %.3f %%, held fine %0d, pull %0d, search fine %0d", 100.0 * error,
             fine, pull, dut.search_codes[9:0]);
    check(int'(fine) - int'(dut.search_codes[9:0]) <= 2 && int'(dut.search_codes[9:0]) - int'(fine) <= 2,
          "reference loss: held code away from the search code");

    // One count of the shortened long window is 0.11 % at 29/4, so the search
    // alone can leave that much
    check(error < 1.5e-3 && error > -1.5e-3, $sformatf("reference loss: holdover off by %.2e", error));
    #2000000;
    $display("  reference back");
    ref_running = 1'b1;
    begin
      bit stopped_first;
      stopped_first = 1'b0;
      cycles = 0;
      while (!inj_gate && cycles < WAIT_LIMIT) begin
        @(posedge ref_clk);
        if (out_sel == 2'b00 && out_stopped) stopped_first = 1'b1;
        cycles++;
      end
      check(stopped_first, "reference return: injection before the output stopped");
    end
    wait_release(WAIT_LIMIT, cycles);
    check(!ref_lost, "reference return: loss still flagged");
    check_quarter_lock("reference return");
    loss_expected = 1'b0;
    check_rules("reference return");

    // A gap one reference cycle shorter than the threshold
    missing = int'($floor(6.0 * REF_PERIOD * 32.0 / 29.0 / REF_PERIOD)) - 1;
    $display("short gap: %0d reference cycles missing", missing);
    releases = 0;
    slips_allowed = 1'b1;
    @(posedge ref_clk);
    #(REF_HALF + 10);
    ref_running = 1'b0;
    begin
      bit held;
      held = 1'b0;
      for (int step = 0; step < missing * 25; step++) begin
        #100;
        if (dut.hold || !inj_gate) held = 1'b1;
      end
      ref_running = 1'b1;
      repeat (20) begin
        @(posedge ref_clk);
        if (dut.hold) held = 1'b1;
      end
      check(!held, "short gap: reference monitor held the codes");
    end
    check(!ref_lost, "short gap: loss flagged");
    wait_release(WAIT_LIMIT, cycles);
    slips_allowed = 1'b0;
    $display("  %0d new releases (the skipped crossings end the lock)", releases);
    check_quarter_lock("short gap");
    check_rules("short gap");

    // A supply step beyond the lock range after release
    $display("supply step of 2.5 %% in quarter lock");
    releases = 0;
    slips_allowed = 1'b1;
    supply_step = 0.025;
    cycles = 0;
    while (locked && cycles < 4000) begin
      @(posedge ref_clk);
      cycles++;
    end
    check(!locked, "supply step: lock not lost");
    begin
      int stop_cycles;
      stop_cycles = 0;
      while (out_sel != 2'b00 && stop_cycles < 100) begin
        @(posedge ref_clk);
        stop_cycles++;
      end
      $display("  lock lost after %0d cycles, output stopped %0d cycles later", cycles, stop_cycles);
      check(out_sel == 2'b00, "supply step: output not stopped");
    end
    slips_allowed = 1'b0;
    slips = 0;
    wait_release(WAIT_LIMIT, cycles);
    check_quarter_lock("supply step relock");
    check_rules("supply step relock");

    $display("supply back to nominal");
    slips_allowed = 1'b1;
    supply_step = 0.0;
    cycles = 0;
    while (locked && cycles < 4000) begin
      @(posedge ref_clk);
      cycles++;
    end
    repeat (4) @(posedge ref_clk);
    slips_allowed = 1'b0;
    slips = 0;
    wait_release(WAIT_LIMIT, cycles);
    check_quarter_lock("supply return relock");
    check_rules("supply return relock");

    // Preset codes release at once
    $display("preset");
    read(CODES, data);
    write(PRESET, {band, fine});
    preset_used = 1'b1;
    write(CONTROL, PRESET_NOW);
    repeat (10) @(posedge ref_clk);
    check(out_sel == 2'b01 && inj_gate, "preset: output not released");
    wait_release(4000, cycles);
    check_quarter_lock("preset");
    preset_used = 1'b0;
    check_rules("preset");

    // A ring slipping at 0.3 % must not report lock
    $display("slipping ring");
    write(CONTROL, START);
    repeat (2) @(posedge ref_clk);
    cycles = 0;
    while (!(out_sel == 2'b00 && out_stopped) && cycles < 100) begin
      @(posedge ref_clk);
      cycles++;
    end
    beta_scale = 0.02;
    preset_used = 1'b1;
    write(CONTROL, 16'h0000);
    write(PRESET, {search_codes[15:10], search_codes[9:0] + 10'd23});
    write(CONTROL, 16'h0004);
    begin
      bit ever_locked;
      ever_locked = 1'b0;
      repeat (4000) begin
        @(posedge ref_clk);
        if (locked) ever_locked = 1'b1;
      end
      check(!ever_locked, "slipping ring: lock reported");
    end
    beta_scale = 1.0;
    preset_used = 1'b0;
    write(CONTROL, TRACK_ON);
    slips = 0;
    releases = 0;

    // Injection that never locks ends in a failure after one retry
    beta_scale = 0.0;
    cold_start(32, "no injection lock", cycles);
    check(cal_failed && out_sel == 2'b00 && !inj_gate, "no injection lock: no failure");
    check(releases == 0, $sformatf("no injection lock: %0d releases", releases));
    check_rules("no injection lock");
    beta_scale = 1.0;

    // Band search past a ring near 1.6 GHz
    ring_scale = 0.5724;
    lowest_search_hz = 1.0e12;
    cold_start(24, "slow ring", cycles);
    $display("  slowest ring in the band search %.2f GHz", lowest_search_hz / 1.0e9);
    check(lowest_search_hz < 1.7e9, "slow ring: search never met 1.6 GHz");
    check(out_sel == 2'b01 && locked && !cal_failed, "slow ring: not released in lock");
    check_rules("slow ring");

    // Widely spaced bands with narrow fine ranges, and a target 8.5 % below
    // the middle of band 20, under its fine range but inside that of band 21
    band_range = EDGE_BAND_STEP ** 63.0;
    fine_step = 0.06 / 512.0;
    ring_scale = 1.0;
    ring_scale = 3.2e9 / ring_hz(EDGE_BAND, 10'd512) / 0.915;
    $display("band edge: band %0d from %.3f to %.3f GHz, band %0d from %.3f to %.3f GHz",
             EDGE_BAND, ring_hz(EDGE_BAND, 10'd0) / 1.0e9, ring_hz(EDGE_BAND, 10'd1023) / 1.0e9,
             EDGE_BAND + 1, ring_hz(EDGE_BAND + 1, 10'd0) / 1.0e9,
             ring_hz(EDGE_BAND + 1, 10'd1023) / 1.0e9);
    check(ring_hz(EDGE_BAND + 1, 10'd512) < 3.2e9 && ring_hz(EDGE_BAND, 10'd0) > 3.2e9
          && ring_hz(EDGE_BAND + 1, 10'd1023) > 3.2e9, "band edge: bench table misses the case");
    first_bracket_band = -1;
    bracket_moves = 0;
    cold_start(32, "band edge", cycles);
    $display("  bracket check began in band %0d and moved %0d times", first_bracket_band, bracket_moves);
    check(first_bracket_band == EDGE_BAND, $sformatf("band edge: mid-code search chose band %0d",
                                                     first_bracket_band));
    check(out_sel == 2'b01 && locked && !cal_failed, "band edge: not released in lock");
    check(band == EDGE_BAND + 1, $sformatf("band edge: locked in band %0d", band));
    read(SEARCH, search_codes);
    check(search_codes[15:10] == EDGE_BAND + 1, $sformatf("band edge: search band %0d", search_codes[15:10]));
    ring_error(400, 32, error);
    check(error < 1.0e-5 && error > -1.0e-5, $sformatf("band edge: ring off 8 by %.2e", error));
    check_rules("band edge");

    // Narrower fine ranges leave a gap between bands 20 and 21, and the target in it
    fine_step = 0.02 / 512.0;
    ring_scale = 1.0;
    ring_scale = 3.2e9 / ring_hz(EDGE_BAND, 10'd512) / 0.945;
    check(ring_hz(EDGE_BAND, 10'd0) > 3.2e9 && ring_hz(EDGE_BAND + 1, 10'd1023) < 3.2e9,
          "band gap: bench table misses the case");
    first_bracket_band = -1;
    bracket_moves = 0;
    cold_start(32, "band gap", cycles);
    $display("  bracket check began in band %0d and moved %0d times", first_bracket_band, bracket_moves);
    check(first_bracket_band == EDGE_BAND && bracket_moves == 3,
          $sformatf("band gap: began in band %0d, %0d moves", first_bracket_band, bracket_moves));
    check(cal_failed && out_sel == 2'b00 && !inj_gate && !locked, "band gap: no failure");
    read(STATUS, data);
    check(data[11:8] == 4'd9 && data[2], $sformatf("band gap: status %h", data));
    check_rules("band gap");
    band_range = BAND_SPAN;
    fine_step = FINE_LSB;

    // A calibration that cannot succeed
    ring_scale = 0.3;
    cold_start(32, "ring too slow", cycles);
    check(cal_failed, "ring too slow: cal_failed not set");
    check(out_sel == 2'b00 && !inj_gate && !locked, "ring too slow: output not stopped");
    read(STATUS, data);
    check(data[11:8] == 4'd9 && data[2], $sformatf("ring too slow: status %h", data));
    check_rules("ring too slow");
    ring_scale = 1.0;

    // A clock mux that never acknowledges stop
    mux_stuck = 1'b1;
    write(CONTROL, START);
    repeat (400) @(posedge ref_clk);
    check(cal_failed && out_sel == 2'b00 && !inj_gate, "stuck mux: no failure");
    mux_stuck = 1'b0;

    // Requests during the feed wait, each after a reset of its own
    check_feed_wait("feed wait: start", START, 16'h0000, STOP);
    check_feed_wait("feed wait: preset after a second reset", PRESET_NOW, 16'h0000, INJECT);
    check_feed_wait("feed wait: start, then preset", START, PRESET_NOW, INJECT);
    check_feed_wait("feed wait: preset, then start", PRESET_NOW, START, STOP);
    check_feed_wait("feed wait: start and preset in one write", START | PRESET_NOW, 16'h0000, STOP);

    // A start after the wait moves both instances on the same edge
    $display("feed wait: start after the wait");
    read(STATUS, data);
    check(data[6], $sformatf("start after the wait: status %h with no wait", data));
    reset_waiting();
    while (waiting_edges < FEED_WAIT + 8) @(posedge ref_clk);
    check(waiting.state == IDLE, $sformatf("start after the wait: state %0d with no request",
                                           waiting.state));
    begin
      logic [3:0] main_before;
      main_before = dut.state;
      fork
        write(CONTROL, START);
        write_waiting(CONTROL, START);
      join
      check(dut.state == main_before && waiting.state == IDLE,
            "start after the wait: a state moved on the write edge");
      @(posedge ref_clk);
      #1;
      check(main_before != STOP && dut.state == STOP && waiting.state == STOP,
            $sformatf("start after the wait: states %0d and %0d from %0d and %0d", dut.state,
                      waiting.state, main_before, IDLE));
    end

    $display("%0d passed, %0d failed", passed, failed);
    foreach (missed[i]) $display("miss: %s", missed[i]);
    if (failed != 0) $fatal(1, "ctrl_tb failed");
    $finish;
  end

endmodule
