// Reference watchdog
`timescale 1ns/1ps

module ref_watchdog (
  input  logic clk,
  input  logic rst_n_clk,
  input  logic fb,
  input  logic rst_n_fb,
  output logic missing,
  output logic stopped,
  output logic lost
);

  // fb cycles without a change of the reference's toggle before the reference counts as stopped. With the
  // synchroniser's two, missing rises at most 32 fb cycles after the last reference edge. The toggle changes every
  // 8 reference cycles, which is 14 cycles of a 437 MHz fb.
  localparam int TIMEOUT_CYCLES = 30;

  // Changes of the toggle seen before a stopped reference counts as back. The clk domain samples missing on the
  // first reference edges, long before the second change.
  localparam int RETURN_CHANGES = 2;

  logic [2:0] divider;
  logic       toggle;
  logic       toggle_fb;
  logic       toggle_seen;
  logic [5:0] quiet;
  logic [1:0] returns;
  logic       missing_seen;

  // Toggle every 8 reference cycles
  always_ff @(posedge clk or negedge rst_n_clk) begin
    if (!rst_n_clk) begin
      divider <= '0;
      toggle  <= 1'b0;
    end else begin
      divider <= divider + 3'd1;
      if (divider == 3'd7)
        toggle <= !toggle;
    end
  end

  // Count fb cycles since the toggle last moved
  sync_bits #(.WIDTH(1)) toggle_sync (.clk(fb), .rst_n(rst_n_fb), .d(toggle), .q(toggle_fb));

  always_ff @(posedge fb or negedge rst_n_fb) begin
    if (!rst_n_fb) begin
      toggle_seen <= 1'b0;
      quiet       <= '0;
      returns     <= '0;
      missing     <= 1'b0;
    end else begin
      toggle_seen <= toggle_fb;
      if (toggle_fb != toggle_seen) begin
        quiet <= '0;
        if (missing) begin
          returns <= returns + 2'd1;
          if (returns == 2'(RETURN_CHANGES - 1)) begin
            missing <= 1'b0;
            returns <= '0;
          end
        end
      end else if (quiet != 6'(TIMEOUT_CYCLES - 1)) begin
        quiet <= quiet + 6'd1;
      end else begin
        missing <= 1'b1;
        returns <= '0;
      end
    end
  end

  // Report the stop once the reference is back
  sync_bits #(.WIDTH(1)) missing_sync (.clk(clk), .rst_n(rst_n_clk), .d(missing), .q(stopped));

  always_ff @(posedge clk or negedge rst_n_clk) begin
    if (!rst_n_clk) begin
      missing_seen <= 1'b0;
      lost         <= 1'b0;
    end else begin
      missing_seen <= stopped;
      lost         <= stopped && !missing_seen;
    end
  end

endmodule
