// Binary to thermometer decoder
`timescale 1ns/1ps

module therm_decode (
  input  logic [4:0]  code,
  output logic [30:0] therm
);

  // Set bits code to 30, because a set bit shorts its unit and code k must leave k units
  for (genvar k = 0; k < 31; k++) begin : unit
    assign therm[k] = (5'(k) >= code);
  end

endmodule
