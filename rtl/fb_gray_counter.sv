// Feedback Gray counter
`timescale 1ns/1ps

module fb_gray_counter (
  input  logic       fb,
  input  logic       rst_n,
  output logic [7:0] gray
);

  logic [7:0] count;
  logic [7:0] next;

  assign next = count + 8'd1;

  // Register the Gray code itself so that the clk domain samples no decode glitch
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next;
      gray  <= next ^ (next >> 1);
    end
  end

endmodule
