// Feedback Gray counter
`timescale 1ns/1ps

module fb_gray_counter #(
  parameter int DIVIDE  = 1,
  parameter bit FALLING = 1'b0
) (
  input  logic       fb,
  input  logic       rst_n,
  output logic [7:0] gray
);

  logic [7:0] count;
  logic [7:0] next;
  logic [1:0] prescale;
  logic       advance;
  logic       clock;

  assign next    = count + 8'd1;
  assign advance = prescale == 2'(DIVIDE - 1);

  // Count on the chosen edge of fb
  assign clock = FALLING ? !fb : fb;

  // Register the Gray code itself so that the clk domain samples no decode glitch. With DIVIDE = 2 the code moves
  // on every second fb edge, so a 437 MHz fb moves it at most once between two 250 MHz samples.
  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      prescale <= '0;
      count    <= '0;
      gray     <= '0;
    end else begin
      prescale <= advance ? 2'd0 : prescale + 2'd1;
      if (advance) begin
        count <= next;
        gray  <= next ^ (next >> 1);
      end
    end
  end

endmodule
