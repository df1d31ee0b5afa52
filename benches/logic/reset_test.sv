// Reset test for instra_ctrl
`timescale 1ns/1ps

module reset_test;

  localparam int CYCLES = 4000;
  localparam int SEED   = 20261220;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        fb = 1'b0;
  logic        comp = 1'b0;
  logic [3:0]  temp_code = '0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic [7:0]  reg_rdata;
  logic [4:0]  band;
  logic        hold;
  logic        holdb;
  logic        cp_en;
  logic [31:0] main_s;
  logic [31:0] rep_s;
  logic        mode;
  logic        strobe;
  logic        az;
  logic        xchg;
  logic        lock;
  logic [84:0] outputs;

  int seed = SEED;
  int unknown = 0;
  int checked = 0;
  int cycle = 0;
  int fb_half_ps;

  instra_ctrl dut (.*);

  assign outputs = {reg_rdata, band, hold, holdb, cp_en, main_s, rep_s, mode, strobe, az, xchg, lock};

  always #2 clk = !clk;

  // Run fb at a random rate, stepped now and then
  initial begin
    fb_half_ps = 1500 + ($unsigned($random(seed)) % 1500);
    forever begin
      #(fb_half_ps * 1ps) fb = !fb;
      if ($unsigned($random(seed)) % 512 == 0)
        fb_half_ps = 500 + ($unsigned($random(seed)) % 4000);
    end
  end

  // Drive random inputs away from the clock edge
  always @(negedge clk) begin
    comp      <= $random(seed);
    reg_we    <= ($unsigned($random(seed)) % 16) == 0;
    reg_addr  <= $random(seed);
    reg_wdata <= $random(seed);
    if ($unsigned($random(seed)) % 64 == 0)
      temp_code <= $random(seed);
  end

  // Count unknown output bits in the middle of every cycle after the first edge
  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (cycle >= 1) begin
      #1;
      for (int i = 0; i < $bits(outputs); i++) begin
        if (outputs[i] === 1'bx || outputs[i] === 1'bz)
          unknown = unknown + 1;
      end
      checked = checked + 1;
    end
  end

  // Release reset, then reset once more in the middle of the run without regard to the clock
  initial begin
    #10.3 rst_n = 1'b1;
    #(CYCLES * 2ns + 1.7ns) rst_n = 1'b0;
    #9.1 rst_n = 1'b1;
    #(CYCLES * 2ns) ;
    $display("checked_cycles = %0d", checked);
    $display("output_bits = %0d", $bits(outputs));
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
