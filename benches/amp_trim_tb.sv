`timescale 1ns / 1ps

module amp_trim_tb;

  localparam int W = 7;
  localparam real PERIOD = 31.25;        // ns, 32 MHz
  localparam real TARGET = 1.1;          // V differential peak
  localparam real BAND = 0.005;          // comparator answers at random within this fraction of TARGET
  localparam real SEGMENT = 50e-6;       // A, one tail finger
  localparam real OHM_PER_Q = 45.0;      // Rp against inductor Q
  localparam int MAX_CLOCKS = 12;
  localparam int LIMIT = 40;             // watchdog in clocks per search
  localparam int RANDOM_RUNS = 400;
  localparam int BAND_RUNS = 24;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       start;
  logic       load;
  logic [4:0] code_in;
  logic       det_out;
  wire  [4:0] atrim;
  wire        det_clk;
  wire        cal;
  wire        busy;
  wire        done;
  wire        low;
  wire        error;

  amp_trim #(.W(W)) dut (
    .clk(clk), .rst_n(rst_n), .en(en), .start(start), .load(load), .code_in(code_in),
    .det_out(det_out), .atrim(atrim), .det_clk(det_clk), .cal(cal), .busy(busy),
    .done(done), .low(low), .error(error)
  );

  always #(PERIOD / 2) clk = ~clk;

  // RESULTS
  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %t %s", $realtime, what);
    end
  endtask

  // AMPLITUDE MODEL
  real gain = 1.31;                      // amplitude per unit of current times Rp
  real rp = 540.0;
  real ceiling = 2.0;                    // voltage-limited amplitude
  integer curve_seed = 20240611;
  integer comparator_seed = 77;

  function automatic real amplitude(input int code);
    real linear;
    linear = gain * (22 + code) * SEGMENT * rp;
    return (linear < ceiling) ? linear : ceiling;
  endfunction

  function automatic real unit_random();
    return ($urandom(curve_seed) % 1000000) / 1000000.0;
  endfunction

  task automatic set_curve(input real a, input real q, input real top);
    gain = a;
    rp = OHM_PER_Q * q;
    ceiling = top;
  endtask

  // Least code whose amplitude exceeds level, 32 when none does.
  function automatic int first_above(input real level, input bit inclusive);
    for (int code = 0; code < 32; code++)
      if (amplitude(code) > level || (inclusive && amplitude(code) == level))
        return code;
    return 32;
  endfunction

  // COMPARATOR
  // The answer goes unknown while the comparator decides and is valid three quarters of a
  // clock after the strobe, before the edge on which amp_trim reads it.
  int strobe_code;
  real strobe_amplitude;
  int band_answers = 0;

  initial det_out = 1'bx;

  always @(posedge det_clk) begin
    #1;
    strobe_code = atrim;
    strobe_amplitude = amplitude(strobe_code);
    det_out = 1'bx;
    #(0.75 * PERIOD - 1.0);
    if (strobe_amplitude < TARGET * (1.0 - BAND))
      det_out = 1'b1;
    else if (strobe_amplitude > TARGET * (1.0 + BAND))
      det_out = 1'b0;
    else begin
      det_out = $urandom(comparator_seed) & 1;
      band_answers++;
    end
  end

  // STROBE MONITOR
  realtime strobe_rise;

  always @(posedge det_clk) strobe_rise = $realtime;

  // A reset ends a strobe early on purpose, so only strobes that end with rst_n high count.
  always @(negedge det_clk)
    if (rst_n === 1'b1)
      check($realtime - strobe_rise > PERIOD - 0.01 && $realtime - strobe_rise < PERIOD + 0.01,
            $sformatf("det_clk high for %0.2f ns, not one clock", $realtime - strobe_rise));

  always @(negedge clk)
    if (det_clk === 1'b1)
      check(busy === 1'b1, "det_clk high while not busy");

  // SEARCH
  // The search task drives start on edge s and follows the outputs after each edge s+k.
  logic [4:0] seen_code [0:LIMIT];
  logic       seen_strobe [0:LIMIT];
  logic       seen_cal [0:LIMIT];
  logic       seen_done [0:LIMIT];
  logic       seen_error [0:LIMIT];
  logic       seen_low [0:LIMIT];
  logic [4:0] final_code;
  logic       final_low;
  int         final_clocks;
  int         calibrations = 0;
  int         low_results = 0;
  int         zero_results = 0;
  int         six_strobes = 0;

  task automatic next_clock();
    @(negedge clk);
  endtask

  task automatic settle_en();
    en = 1'b1;
    repeat (W + 3) next_clock();
  endtask

  task automatic hold(input int clocks, input string name);
    logic [4:0] code;
    logic [2:0] status;
    code = atrim;
    status = {done, low, error};
    repeat (clocks) begin
      next_clock();
      check(atrim === code, $sformatf("%s: code moved from %0d to %0d while held", name, code, atrim));
      check({done, low, error} === status, $sformatf("%s: status changed while held", name));
      check(busy === 1'b0 && det_clk === 1'b0 && cal === 1'b0,
            $sformatf("%s: busy, det_clk or cal high while held", name));
    end
  endtask

  // abort_at, load_at and restart_at name the edge s+k on which en_sync is seen low, load is
  // sampled or a second start edge is sampled, and 0 leaves them out.
  task automatic search(input string name, input int abort_at, input int load_at,
                        input int restart_at, input logic [4:0] load_code);
    logic [4:0] prior;
    logic [4:0] code_after;
    logic       cal_after;
    int finish;
    int strobes;
    int lowest;
    int highest;

    prior = atrim;
    finish = -1;

    start = 1'b0;
    load = 1'b0;
    if (abort_at == 1) en = 1'b0;
    next_clock();

    for (int k = 0; k <= LIMIT && finish < 0; k++) begin
      start = (k == 0) || (restart_at > 0 && k == restart_at);
      if (abort_at > 0 && k >= abort_at - 2) en = 1'b0;
      load = (load_at > 0 && k == load_at);
      code_in = load_code;
      next_clock();
      seen_code[k] = atrim;
      seen_strobe[k] = det_clk;
      seen_cal[k] = cal;
      seen_done[k] = done;
      seen_error[k] = error;
      seen_low[k] = low;
      if (busy !== 1'b1) finish = k;
    end
    start = 1'b0;
    load = 1'b0;
    next_clock();
    code_after = atrim;
    cal_after = cal;

    check(finish != 0, $sformatf("%s: start not taken", name));
    check(finish > 0, $sformatf("%s: still busy after %0d clocks", name, LIMIT));
    if (finish > 0) begin

      // Every clock while busy
      check(seen_code[0] === 5'b10000, $sformatf("%s: first trial code %0d", name, seen_code[0]));
      for (int k = 0; k < finish; k++) begin
        check(seen_cal[k] === 1'b1, $sformatf("%s: cal low while busy, clock %0d", name, k));
        check(seen_done[k] === 1'b0 && seen_error[k] === 1'b0 && seen_low[k] === 1'b0,
              $sformatf("%s: status raised while busy, clock %0d", name, k));
      end

      // Strobes
      strobes = 0;
      for (int k = 0; k <= finish; k++)
        if (seen_strobe[k] !== 1'b0) begin
          strobes++;
          check(k >= 1 && k < finish, $sformatf("%s: strobe on clock %0d", name, k));
          if (k >= 1 && k < finish) begin
            check(seen_strobe[k - 1] === 1'b0 && seen_strobe[k + 1] === 1'b0,
                  $sformatf("%s: strobes on adjacent clocks at %0d", name, k));
            check(seen_code[k] === seen_code[k - 1],
                  $sformatf("%s: code changed on the strobe edge, clock %0d", name, k));
          end
        end

      // cal falls one clock after the last code
      check(seen_cal[finish] === 1'b1, $sformatf("%s: cal low on the final clock", name));
      check(cal_after === 1'b0, $sformatf("%s: cal still high a clock after the end", name));
      check(code_after === seen_code[finish],
            $sformatf("%s: code moved a clock after the end", name));

      final_code = seen_code[finish];
      final_low = seen_low[finish];
      final_clocks = finish;

      if (abort_at > 0) begin
        check(finish == abort_at, $sformatf("%s: stopped on clock %0d, en fell for %0d", name, finish, abort_at));
        check(seen_error[finish] === 1'b1 && seen_done[finish] === 1'b0 && seen_low[finish] === 1'b0,
              $sformatf("%s: status after en fell is done %b low %b error %b", name,
                        seen_done[finish], seen_low[finish], seen_error[finish]));
        check(final_code === prior, $sformatf("%s: code %0d after en fell, %0d before start", name, final_code, prior));
      end else if (load_at > 0) begin
        check(finish == load_at, $sformatf("%s: stopped on clock %0d, load on %0d", name, finish, load_at));
        check(seen_error[finish] === 1'b0 && seen_done[finish] === 1'b0 && seen_low[finish] === 1'b0,
              $sformatf("%s: status raised by a load", name));
        check(final_code === load_code, $sformatf("%s: code %0d after loading %0d", name, final_code, load_code));
      end else begin
        calibrations++;
        lowest = first_above(TARGET * (1.0 - BAND), 1'b1);
        highest = first_above(TARGET * (1.0 + BAND), 1'b0);
        check(seen_done[finish] === 1'b1 && seen_error[finish] === 1'b0,
              $sformatf("%s: done %b error %b at the end", name, seen_done[finish], seen_error[finish]));
        check(finish <= MAX_CLOCKS, $sformatf("%s: took %0d clocks", name, finish));
        check(finish == 2 * strobes, $sformatf("%s: %0d clocks for %0d strobes", name, finish, strobes));
        check(strobes == 5 || (strobes == 6 && final_code <= 1),
              $sformatf("%s: %0d strobes ending at code %0d", name, strobes, final_code));
        if (final_low === 1'b1) begin
          low_results++;
          check(final_code === 5'd31 && highest == 32,
                $sformatf("%s: low raised at code %0d, codes %0d to %0d expected", name, final_code, lowest, highest));
        end else begin
          check(final_low === 1'b0 && !$isunknown(final_code) && final_code >= lowest && final_code <= highest,
                $sformatf("%s: code %0d low %b, codes %0d to %0d expected", name, final_code, final_low, lowest, highest));
        end
        if (final_code === 5'd0) zero_results++;
        if (strobes == 6) six_strobes++;
      end
    end
    hold(3, name);
  endtask

  // START PULSE AFTER EN
  // en low for four clocks, then raised before edge p1, and start high for edge pj alone
  task automatic start_after_en(input int j, output logic [4:0] prior);
    en = 1'b0;
    repeat (4) next_clock();
    prior = atrim;
    en = 1'b1;
    for (int i = 1; i <= j; i++) begin
      start = (i == j);
      next_clock();
    end
    start = 1'b0;
  endtask

  // START BEFORE THE EN WINDOW
  // en is raised before edge p1, so en_sync is high from p2 and the window opens on edge pW+2. A
  // start sampled on edge pj waits for it, so the search begins on edge p(max(j, W + 2)).
  task automatic early_start(input int j);
    logic [4:0] prior;
    string name;
    name = $sformatf("start %0d clocks after en", j);
    start_after_en(j, prior);
    for (int i = j + 1; i <= W + 2; i++) begin
      check(busy === 1'b0 && cal === 1'b0 && det_clk === 1'b0 && atrim === prior,
            $sformatf("%s: taken before the en window", name));
      next_clock();
    end
    check(busy === 1'b1, $sformatf("%s: not taken", name));
    repeat (LIMIT) if (busy === 1'b1) next_clock();
    check(busy === 1'b0 && done === 1'b1, $sformatf("%s: did not finish", name));
  endtask

  // START DROPPED WITH EN
  task automatic start_dropped(input int j);
    logic [4:0] prior;
    string name;
    name = $sformatf("start %0d clocks after en, en low before the window", j);
    start_after_en(j, prior);
    en = 1'b0;
    repeat (2) next_clock();
    en = 1'b1;
    repeat (W + 6) begin
      next_clock();
      check(busy === 1'b0 && det_clk === 1'b0 && atrim === prior, $sformatf("%s: search ran", name));
    end
  endtask

  // RESET DURING A SEARCH
  task automatic reset_during(input int clocks, input real delay);
    string name;
    name = $sformatf("reset %0d clocks into a search", clocks);
    start = 1'b1;
    next_clock();
    start = 1'b0;
    repeat (clocks) next_clock();
    #(delay);
    rst_n = 1'b0;
    #1;
    check(atrim === 5'd20, $sformatf("%s: code %0d", name, atrim));
    check({busy, done, low, error, cal, det_clk} === 6'b0, $sformatf("%s: outputs not cleared", name));
    next_clock();
    next_clock();
    rst_n = 1'b1;
    repeat (W + 1) begin
      next_clock();
      check(atrim === 5'd20 && {busy, done, low, error, cal, det_clk} === 6'b0,
            $sformatf("%s: outputs moved after release", name));
    end
    next_clock();
    search($sformatf("%s, next search", name), 0, 0, 0, 5'd0);
  endtask

  // LOAD WHILE IDLE
  task automatic load_idle(input logic [4:0] code);
    load = 1'b1;
    code_in = code;
    next_clock();
    load = 1'b0;
    code_in = 5'bx;
    check(atrim === code && cal === 1'b1 && {busy, done, low, error} === 4'b0,
          $sformatf("load of %0d while idle", code));
    next_clock();
    check(cal === 1'b0 && atrim === code, $sformatf("load of %0d: cal or code a clock later", code));
  endtask

  // CURVES
  task automatic random_curve();
    int kind;
    int code;
    kind = $urandom(curve_seed) % 4;
    gain = 1.25 + 0.07 * unit_random();
    rp = OHM_PER_Q * (7.0 + 13.0 * unit_random());
    ceiling = 2.0;
    case (kind)
      1: ceiling = 1.0 + 0.5 * unit_random();
      2: begin
        code = $urandom(curve_seed) % 32;
        rp = TARGET * (1.0 + 0.008 * (unit_random() - 0.5)) / (gain * (22 + code) * SEGMENT);
      end
      3: ceiling = TARGET * (1.0 + 0.008 * (unit_random() - 0.5));
      default: ;
    endcase
  endtask

  task automatic corner_runs(input string corner, input real a, input real top);
    for (int q = 9; q <= 15; q += 3) begin
      set_curve(a, q, top);
      search($sformatf("%s Q %0d", corner, q), 0, 0, 0, 5'd0);
    end
  endtask

  // TESTS
  int band_code;
  bit band_low_seen;
  bit band_high_seen;

  initial begin
    $timeformat(-9, 2, " ns", 10);
    rst_n = 1'b0;
    en = 1'b0;
    start = 1'b0;
    load = 1'b0;
    code_in = 5'd0;
    repeat (3) next_clock();
    check(atrim === 5'd20 && {busy, done, low, error, cal, det_clk} === 6'b0, "outputs in reset");
    rst_n = 1'b1;

    // Start with en low
    start = 1'b1;
    next_clock();
    start = 1'b0;
    repeat (3) begin
      next_clock();
      check(busy === 1'b0 && atrim === 5'd20, "start taken with en low");
    end

    // Corners and inductor Q
    settle_en();
    corner_runs("slow", 1.25, 1.27);
    corner_runs("tt", 1.31, 1.6);
    corner_runs("fast", 1.32, 1.8);

    // Ceiling below target
    set_curve(1.31, 12.0, 1.05);
    search("ceiling below target", 0, 0, 0, 5'd0);
    check(final_low === 1'b1 && final_code === 5'd31, "ceiling below target: low not raised at code 31");

    // Code 0 already above target
    set_curve(1.32, 20.0, 2.0);
    search("code 0 above target", 0, 0, 0, 5'd0);
    check(final_code === 5'd0 && final_clocks == 12, "code 0 above target: not code 0 in 12 clocks");

    // Code 1 is the least, after all bits cleared
    set_curve(1.31, 12.0, 2.0);
    rp = TARGET * 0.97 / (1.31 * 22 * SEGMENT);
    search("code 1 least", 0, 0, 0, 5'd0);
    check(final_code === 5'd1 && final_clocks == 12, "code 1 least: not code 1 in 12 clocks");

    // Code 31 is the least
    rp = TARGET * 1.01 / (1.31 * 53 * SEGMENT);
    search("code 31 least", 0, 0, 0, 5'd0);
    check(final_code === 5'd31 && final_low === 1'b0, "code 31 least: not code 31 without low");

    // One code inside the random band
    band_code = 13;
    band_low_seen = 0;
    band_high_seen = 0;
    set_curve(1.31, 12.0, 2.0);
    rp = TARGET * 1.002 / (1.31 * (22 + band_code) * SEGMENT);
    repeat (BAND_RUNS) begin
      search("code 13 in the band", 0, 0, 0, 5'd0);
      if (final_code === band_code) band_low_seen = 1;
      if (final_code === band_code + 1) band_high_seen = 1;
    end
    check(band_low_seen && band_high_seen, "code 13 in the band: comparator never answered both ways");

    // Ceiling inside the band
    set_curve(1.31, 15.0, TARGET * 1.001);
    repeat (BAND_RUNS) search("ceiling in the band", 0, 0, 0, 5'd0);

    // Start while busy, one extra edge on each clock
    set_curve(1.31, 12.0, 2.0);
    for (int k = 2; k <= 10; k++)
      search($sformatf("start again on clock %0d", k), 0, 0, k, 5'd0);

    // Start moved on the rising clock edge, as a cosimulation can deliver it
    @(posedge clk) start = 1'b1;
    repeat (2) next_clock();
    start = 1'b0;
    check(busy === 1'b1, "start moved on the clock edge: lost");
    repeat (LIMIT) if (busy === 1'b1) next_clock();
    check(done === 1'b1, "start moved on the clock edge: no result");
    next_clock();

    // Start held high after done
    start = 1'b1;
    next_clock();
    repeat (LIMIT) if (busy === 1'b1) next_clock();
    repeat (4) begin
      next_clock();
      check(busy === 1'b0 && det_clk === 1'b0, "start held high: a second search ran");
    end
    start = 1'b0;
    next_clock();

    // Start before W clocks of en, then raised early and held
    for (int j = 1; j <= W + 3; j++) early_start(j);
    for (int j = 1; j <= W; j++) start_dropped(j);
    en = 1'b0;
    repeat (4) next_clock();
    en = 1'b1;
    start = 1'b1;
    repeat (W + 1) begin
      next_clock();
      check(busy === 1'b0, "start raised with en and held: taken before the window");
    end
    next_clock();
    check(busy === 1'b1, "start raised with en and held: not taken at the window");
    repeat (LIMIT) if (busy === 1'b1) next_clock();
    check(done === 1'b1, "start raised with en and held: no result");
    repeat (4) begin
      next_clock();
      check(busy === 1'b0 && det_clk === 1'b0, "start raised with en and held: a second search ran");
    end
    start = 1'b0;
    next_clock();

    // Load while idle, and held over three clocks
    load_idle(5'd9);
    load_idle(5'd27);
    load = 1'b1;
    for (int i = 0; i < 3; i++) begin
      code_in = 5'd3 + 5'(i);
      next_clock();
      check(atrim === 5'd3 + 5'(i) && cal === 1'b1, $sformatf("held load, clock %0d", i));
    end
    load = 1'b0;
    next_clock();
    check(cal === 1'b0 && atrim === 5'd5, "held load: cal or code after release");

    // Load during a search, on every clock
    set_curve(1.32, 20.0, 2.0);
    for (int k = 1; k <= 12; k++)
      search($sformatf("load on clock %0d", k), 0, k, 0, 5'(k + 3));

    // Load and start on the same edge
    start = 1'b1;
    load = 1'b1;
    code_in = 5'd11;
    next_clock();
    start = 1'b0;
    load = 1'b0;
    check(busy === 1'b0 && atrim === 5'd11 && cal === 1'b1, "load and start together: load not taken alone");
    hold(4, "load and start together");

    // en falling on each clock of each bit, then during the comparison at code 0
    set_curve(1.31, 12.0, 2.0);
    for (int k = 1; k <= 10; k++) begin
      load_idle(5'(k + 2));
      search($sformatf("en falls on clock %0d, bit %0d", k, 4 - (k - 1) / 2), k, 0, 0, 5'd0);
      settle_en();
    end
    set_curve(1.32, 20.0, 2.0);
    for (int k = 11; k <= 12; k++) begin
      load_idle(5'd25);
      search($sformatf("en falls on clock %0d, code 0", k), k, 0, 0, 5'd0);
      settle_en();
    end

    // en falling while idle
    load_idle(5'd25);
    en = 1'b0;
    repeat (4) begin
      next_clock();
      check(error === 1'b0 && busy === 1'b0 && atrim === 5'd25, "en fell while idle: status or code moved");
    end
    settle_en();

    // Reset during a search
    set_curve(1.31, 12.0, 2.0);
    for (int k = 0; k <= 11; k++) begin
      reset_during(k, 2.0 + 0.9 * k);
      settle_en();
    end

    // Random curves
    for (int run = 0; run < RANDOM_RUNS; run++) begin
      random_curve();
      if ($urandom(curve_seed) % 4 == 0) load_idle($urandom(curve_seed) % 32);
      search($sformatf("random curve %0d", run), 0, 0, 0, 5'd0);
    end

    // Coverage
    check(low_results > 0 && zero_results > 0 && six_strobes > 0 && band_answers > 0,
          "coverage: no low result, code 0, sixth strobe or band answer");
    $display("calibrations %0d, low %0d, code 0 %0d, six strobes %0d, band answers %0d",
             calibrations, low_results, zero_results, six_strobes, band_answers);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish(0);
  end

endmodule
