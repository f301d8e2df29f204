// Pin vectors of amp_trim for its cosimulation with the macro in ngspice.

`timescale 1ns / 1ps

module amp_trim_cosim (
  input  wire [10:0] pins_in,   // clk rst_n en start load code_in[4:0] det_out, first is the MSB
  output wire [10:0] pins_out   // atrim[4:0] det_clk cal busy done low error
);

  amp_trim trim (
    .clk     (pins_in[10]),
    .rst_n   (pins_in[9]),
    .en      (pins_in[8]),
    .start   (pins_in[7]),
    .load    (pins_in[6]),
    .code_in (pins_in[5:1]),
    .det_out (pins_in[0]),
    .atrim   (pins_out[10:6]),
    .det_clk (pins_out[5]),
    .cal     (pins_out[4]),
    .busy    (pins_out[3]),
    .done    (pins_out[2]),
    .low     (pins_out[1]),
    .error   (pins_out[0])
  );

endmodule
