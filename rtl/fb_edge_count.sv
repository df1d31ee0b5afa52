// Feedback edge count
`timescale 1ns/1ps

module fb_edge_count (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  gray_async,
  output logic [11:0] edges,
  output logic [7:0]  step
);

  logic [7:0] gray;
  logic [7:0] binary;
  logic [7:0] previous;

  function automatic logic [7:0] gray_to_binary(input logic [7:0] code);
    logic [7:0] result;
    for (int i = 0; i < 8; i++)
      result[i] = ^(code >> i);
    return result;
  endfunction

  sync_bits #(.WIDTH(8)) sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (gray_async),
    .q     (gray)
  );

  assign binary = gray_to_binary(gray);
  assign step   = binary - previous;

  // Extend the 8-bit count so that a 256-cycle window can't wrap it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      edges    <= '0;
    end else begin
      previous <= binary;
      edges    <= edges + {4'd0, step};
    end
  end

endmodule
