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
  logic [7:0] fall_now;
  logic [7:0] fall_before;
  logic [3:0] fall_single;
  logic       found;

  // In lock fb falls half a period from each refclk edge, so every sample holds exactly one fall and the lock
  // windows count falls. fb rises within tens of ps of the edge, so a sample's rise count is ambiguous by one. A runt
  // splits a period in two, and the part without a fall is the sample in fall_now; its rise goes missing in the same
  // or an adjacent sample. A slip whose phase moves less than a quarter fb period a cycle misses its rise at least
  // two samples from its fall, so it is counted. Where the runt's own pump pulse pulls fb's rise across the sampling
  // edge, the rise goes missing about 25 cycles later, as for a slow slip, and the runt is counted as a slip.
  // Single falls in the three samples before and the one after keep a dead or half-rate fb out.
  assign found = enable && fall_now == 8'd0 && fall_step == 8'd1 && &fall_single[3:1]
                 && (rise_step == 8'd0 || rise_now == 8'd0 || rise_before == 8'd0);

  // Hold the steps two samples, until the rule has seen the sample after each, and give a runt's sample its fall back
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_now    <= '0;
      rise_before <= '0;
      fall_now    <= '0;
      fall_before <= '0;
      fall_single <= '0;
      edges       <= '0;
      runt        <= 1'b0;
    end else begin
      rise_now    <= rise_step;
      rise_before <= rise_now;
      fall_now    <= fall_step;
      fall_before <= fall_now + {7'd0, found};
      fall_single <= {fall_single[2:0], fall_step == 8'd1};
      edges       <= edges + {4'd0, fall_before};
      runt        <= found;
    end
  end

endmodule
