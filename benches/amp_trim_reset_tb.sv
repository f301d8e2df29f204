`timescale 1ns / 1ps

module amp_trim_reset_tb;

  localparam real PERIOD = 31.25;        // ns, 32 MHz

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       en = 1'bx;
  logic       start = 1'bx;
  logic       load = 1'bx;
  logic [4:0] code_in = 5'bx;
  logic       det_out = 1'bx;
  wire  [4:0] atrim;
  wire        det_clk;
  wire        cal;
  wire        busy;
  wire        done;
  wire        low;
  wire        error;

  amp_trim dut (
    .clk(clk), .rst_n(rst_n), .en(en), .start(start), .load(load), .code_in(code_in),
    .det_out(det_out), .atrim(atrim), .det_clk(det_clk), .cal(cal), .busy(busy),
    .done(done), .low(low), .error(error)
  );

  always #(PERIOD / 2) clk = ~clk;

  int unknown_outputs = 0;
  int checks = 0;

  task automatic judge(input string when, input string name, input bit unknown);
    checks++;
    if (unknown) begin
      unknown_outputs++;
      $display("UNKNOWN %t %s: %s", $realtime, when, name);
    end
  endtask

  task automatic sample(input string when);
    judge(when, "atrim", $isunknown(atrim));
    judge(when, "det_clk", $isunknown(det_clk));
    judge(when, "cal", $isunknown(cal));
    judge(when, "busy", $isunknown(busy));
    judge(when, "done", $isunknown(done));
    judge(when, "low", $isunknown(low));
    judge(when, "error", $isunknown(error));
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 10);

    // Reset held, every input unknown
    // rst_n leaves x at 0.5 ns, because a level already low at time 0 gives the asynchronous
    // reset no edge in simulation and the flops would wait for the first clock edge.
    #0.5 rst_n = 1'b0;
    #0.5 sample("before the first clock edge");
    @(negedge clk) sample("after one clock in reset");
    repeat (3) @(negedge clk);
    sample("after four clocks in reset");
    repeat (6) @(negedge clk);
    sample("after ten clocks in reset");

    // Release with start and load low, the rest still unknown
    start = 1'b0;
    load = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    #1 sample("just after release");
    @(negedge clk) sample("one clock after release");
    @(negedge clk) sample("two clocks after release");
    repeat (8) @(negedge clk);
    sample("ten clocks after release");

    // Inputs driven and one search
    en = 1'b1;
    code_in = 5'd0;
    repeat (12) @(negedge clk);
    sample("en high for twelve clocks");
    det_out = 1'b1;
    start = 1'b1;
    @(negedge clk) sample("start taken");
    start = 1'b0;
    repeat (14) @(negedge clk);
    sample("search over");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("checks = %0d", checks);
    $finish(0);
  end

endmodule
