// Temperature code filter
`timescale 1ns/1ps

module temp_filter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] temp_code,
  output logic [3:0] accepted,
  output logic       changed
);

  localparam int STABLE_CYCLES = 4;

  logic [3:0] synced;
  logic [3:0] last;
  logic [1:0] stable;
  logic       valid;

  sync_bits #(.WIDTH(4)) sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (temp_code),
    .q     (synced)
  );

  // Accept a code held for four samples. The first code after reset is no change.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last     <= '0;
      stable   <= '0;
      valid    <= 1'b0;
      accepted <= '0;
      changed  <= 1'b0;
    end else begin
      last    <= synced;
      changed <= 1'b0;
      if (synced != last)
        stable <= '0;
      else if (stable != 2'(STABLE_CYCLES - 1))
        stable <= stable + 2'd1;
      if (synced == last && stable == 2'(STABLE_CYCLES - 2) && (!valid || synced != accepted)) begin
        accepted <= synced;
        valid    <= 1'b1;
        changed  <= valid;
      end
    end
  end

endmodule
