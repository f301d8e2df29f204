// Successive-approximation trim of the VCO tail code against the tank amplitude detector.

`timescale 1ns / 1ps

module amp_trim #(
  parameter int W = 7                   // clocks of synchronised en before a start is taken
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       start,
  input  logic       load,
  input  logic [4:0] code_in,
  input  logic       det_out,
  output logic [4:0] atrim,
  output logic       det_clk,
  output logic       cal,
  output logic       busy,
  output logic       done,
  output logic       low,
  output logic       error
);

  localparam logic [4:0] RESET_CODE = 5'd20;
  localparam int COUNT_BITS = (W > 1) ? $clog2(W) : 1;
  localparam logic [COUNT_BITS-1:0] COUNT_FULL = COUNT_BITS'(W - 1);

  logic                  en_meta;
  logic                  en_sync;
  logic [COUNT_BITS-1:0] en_count;       // clocks of en_sync high, saturating
  logic                  start_last;
  logic                  start_pending;  // start seen before the en window opened
  logic [4:0]            trial_bit;      // one-hot bit under trial
  logic                  zero_check;     // extra comparison at code 0
  logic [4:0]            saved_code;     // code before start, restored on abort

  logic ready;
  logic last_bit;

  // en_count reaches W-1 once en_sync has been high for W-1 clocks, so a start sampled on
  // the next edge sees exactly W clocks of en_sync.
  assign ready      = en_sync && (en_count == COUNT_FULL);
  assign last_bit   = trial_bit[0];

  // EN SYNCHRONISER AND SETTLING COUNT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta    <= 1'b0;
      en_sync    <= 1'b0;
      en_count   <= '0;
    end else begin
      en_meta    <= en;
      en_sync    <= en_meta;
      if (!en_sync)
        en_count <= '0;
      else if (en_count != COUNT_FULL)
        en_count <= en_count + 1'b1;
    end
  end

  // SEARCH
  // det_clk doubles as the phase of a bit: low on the settling clock, high on the clock
  // that ends with the decision.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      atrim      <= RESET_CODE;
      det_clk    <= 1'b0;
      cal        <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      low        <= 1'b0;
      error      <= 1'b0;
      trial_bit  <= 5'b00000;
      zero_check <= 1'b0;
      saved_code <= RESET_CODE;
      start_last <= 1'b0;
      start_pending <= 1'b0;
    end else begin
      // The start edge is taken here and not from a continuous assignment, because a start that
      // moves with the clock edge in a cosimulation would update start_last first and be lost.
      start_last <= start;

      // A start raised with en waits for the window, and en falling drops it
      if (start && !start_last && !busy && !load)
        start_pending <= 1'b1;
      else if (!en_meta || load || busy)
        start_pending <= 1'b0;

      if (load) begin
        atrim      <= code_in;
        det_clk    <= 1'b0;
        cal        <= 1'b1;
        busy       <= 1'b0;
        done       <= 1'b0;
        low        <= 1'b0;
        error      <= 1'b0;
        zero_check <= 1'b0;
      end else if (busy && !en_sync) begin
        atrim      <= saved_code;
        det_clk    <= 1'b0;
        cal        <= 1'b1;
        busy       <= 1'b0;
        error      <= 1'b1;
        zero_check <= 1'b0;
      end else if (busy) begin
        cal <= 1'b1;
        if (!det_clk) begin
          det_clk <= 1'b1;
        end else begin
          det_clk <= 1'b0;

          // det_out high: amplitude still below target, keep the bit
          if (zero_check) begin
            atrim      <= det_out ? 5'd1 : 5'd0;
            busy       <= 1'b0;
            done       <= 1'b1;
            zero_check <= 1'b0;
          end else if (!last_bit) begin
            atrim     <= (det_out ? atrim : (atrim & ~trial_bit)) | (trial_bit >> 1);
            trial_bit <= trial_bit >> 1;
          end else if (det_out) begin
            if (atrim == 5'd31)
              low <= 1'b1;
            else
              atrim <= atrim + 5'd1;
            busy <= 1'b0;
            done <= 1'b1;
          end else if (atrim == 5'd1) begin
            // Every bit cleared leaves codes 0 and 1 apart, so code 0 gets one more strobe.
            atrim      <= 5'd0;
            zero_check <= 1'b1;
          end else begin
            busy <= 1'b0;
            done <= 1'b1;
          end
        end
      end else if ((start && !start_last || start_pending) && ready) begin
        saved_code <= atrim;
        atrim      <= 5'b10000;
        trial_bit  <= 5'b10000;
        det_clk    <= 1'b0;
        cal        <= 1'b1;
        busy       <= 1'b1;
        done       <= 1'b0;
        low        <= 1'b0;
        error      <= 1'b0;
        zero_check <= 1'b0;
      end else begin
        det_clk <= 1'b0;
        cal     <= 1'b0;
      end
    end
  end

endmodule
