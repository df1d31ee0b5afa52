// Refclk runt filter
`timescale 1ns/1ps

module runt_filter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [7:0]  rise_step,
  input  logic [7:0]  fall_step,
  output logic [11:0] edges,
  output logic        runt
);

  logic [7:0] rise_now;
  logic [7:0] rise_before;
  logic       fall_none;
  logic [3:0] fall_single;
  logic       found;
  logic       credit_newest;
  logic       credit_now;
  logic       credit_before;

  // In lock fb rises within tens of ps of each refclk edge, so a sample's rise count is ambiguous by one, while fb
  // falls half a period from it and each reference period holds exactly one fall. A runt splits a period in two.
  // The part without a fall is sample i, and the rise goes missing in the same or an adjacent sample. A slip whose
  // phase moves less than a quarter fb period a cycle misses its rise at least two samples from its fall, so it is
  // counted. The rule assumes that the runt's own pump pulse does not pull fb's rise across the sampling edge. Where
  // it does, the rise goes missing about 25 cycles later, as for a slow slip, and the runt is counted as a slip.
  // The falls of three samples before and one after must be single, which keeps a dead or half-rate fb out.
  assign found = enable && fall_none && fall_step == 8'd1 && &fall_single[3:1]
                 && (rise_step == 8'd0 || rise_now == 8'd0 || rise_before == 8'd0);

  // Credit the sample that lost its rise, so that the window whose count the runt shortened gets it back
  always_comb begin
    credit_newest = 1'b0;
    credit_now    = 1'b0;
    credit_before = 1'b0;
    if (found) begin
      if (rise_now == 8'd0)
        credit_now = 1'b1;
      else if (rise_before == 8'd0)
        credit_before = 1'b1;
      else
        credit_newest = 1'b1;
    end
  end

  // Hold the rise steps two samples, until the runt rule has seen the sample after each
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_now    <= '0;
      rise_before <= '0;
      fall_none   <= 1'b0;
      fall_single <= '0;
      edges       <= '0;
      runt        <= 1'b0;
    end else begin
      rise_now    <= rise_step + {7'd0, credit_newest};
      rise_before <= rise_now + {7'd0, credit_now};
      fall_none   <= fall_step == 8'd0;
      fall_single <= {fall_single[2:0], fall_step == 8'd1};
      edges       <= edges + {4'd0, rise_before} + {11'd0, credit_before};
      runt        <= found;
    end
  end

endmodule
