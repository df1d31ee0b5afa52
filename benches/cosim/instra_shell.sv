// instra_ctrl co-simulation shell
`timescale 1ns/1ps

module instra_shell #(
  parameter int BAND          = -1,
  parameter int MAIN_CODE     = -1,
  parameter int REPLICA_CODE  = -1,
  parameter int WINDOW_LENGTH = 32,
  parameter int WINDOW_COUNT  = 8,
  parameter int MIRROR_CYCLE  = -1,
  parameter int RELEASE_CYCLE = -1
) (
  // ivlng passes at most 32 bits a port, and a wider port stops ngspice, so the outputs take three vectors
  input  logic [3:0]  inputs,
  output logic [12:0] outputs,
  output logic [31:0] main_s,
  output logic [31:0] rep_s
);

  localparam int WRITES = 5;

  logic        refclk;
  logic        fb;
  logic        comp;
  logic        rst_n;
  logic        ready;
  logic [4:0]  band;
  logic        hold;
  logic        holdb;
  logic        cp_en;
  logic        mode;
  logic        strobe;
  logic        az;
  logic        xchg;
  logic        lock;
  logic [31:0] logic_rep_s;
  logic [31:0] replica_s;
  logic        reg_we;
  logic [3:0]  reg_addr;
  logic [7:0]  reg_wdata;
  logic [7:0]  reg_rdata;
  logic [3:0]  step;
  logic [31:0] cycle;
  logic        mirror_write;
  logic        release_write;
  logic        reads_waiting;

  int band_code     = BAND;
  int main_code     = MAIN_CODE;
  int replica_code  = REPLICA_CODE;
  int window_length = WINDOW_LENGTH;
  int window_count  = WINDOW_COUNT;
  int mirror_cycle  = MIRROR_CYCLE;
  int release_cycle = RELEASE_CYCLE;
  int failures      = 0;

  assign {refclk, fb, comp, rst_n} = inputs;
  assign outputs = {band, hold, holdb, cp_en, mode, strobe, az, xchg, lock};

  // Take the settings from plusargs, which override the parameters
  initial begin
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("main_code=%d", main_code));
    void'($value$plusargs("replica_code=%d", replica_code));
    void'($value$plusargs("window_length=%d", window_length));
    void'($value$plusargs("window_count=%d", window_count));
    void'($value$plusargs("mirror_cycle=%d", mirror_cycle));
    void'($value$plusargs("release_cycle=%d", release_cycle));
    if (band_code > 31 || main_code > 31 || replica_code > 31 || (replica_code >= 0 && main_code < 0)
        || window_length < 4 || window_length > 255 || window_count < 1 || window_count > 255
        || (release_cycle >= 0 && (release_cycle < WRITES || band_code < 0))
        || (mirror_cycle >= 0 && mirror_cycle < 2 * WRITES + ((release_cycle >= 0) ? release_cycle - WRITES + 1 : 0)))
    begin
      $display("instra_shell error: settings out of range");
      failures++;
    end
    $display("instra_shell: band %0d, main code %0d, replica code %0d, window %0d x %0d, mirror cycle %0d, %s %0d",
             band_code, main_code, replica_code, window_length, window_count, mirror_cycle, "release cycle",
             release_cycle);
  end

  // Control goes first, so that the trim override stops the start-up trim after a single cycle. The band and the
  // trim code follow at once, so that the ring and the driver settle early in a run.
  function automatic logic [3:0] address(input logic [3:0] index);
    case (index)
      4'd0:    return 4'h0;
      4'd1:    return 4'h1;
      4'd2:    return (main_code >= 0) ? 4'h2 : 4'h7;
      4'd3:    return 4'h6;
      default: return 4'h7;
    endcase
  endfunction

  // With a release cycle the loop starts disabled with resume set, and the release write enables it
  function automatic logic [7:0] control(input logic enabled);
    return {2'd0, release_cycle >= 0, 1'b0, main_code >= 0, band_code >= 0, 1'b0, enabled};
  endfunction

  function automatic logic [7:0] value(input logic [3:0] index);
    case (index)
      4'd0:    return control(release_cycle < 0);
      4'd1:    return (band_code >= 0) ? 8'(band_code) : 8'd16;
      4'd2:    return (main_code >= 0) ? 8'(main_code) : 8'(window_count);
      4'd3:    return 8'(window_length);
      default: return 8'(window_count);
    endcase
  endfunction

  // CONTROL reads back as last written
  function automatic logic [7:0] expected(input logic [3:0] index);
    return (index == 4'd0) ? control(1'b1) : value(index);
  endfunction

  // Start the writer with the same synchroniser as the logic's registers
  reset_sync shell_reset (.clk(refclk), .rst_n(rst_n), .rst_n_sync(ready));

  // Write in the first cycles after reset, read each register back, and set force mirror at the given cycle.
  // The first write is presented as soon as the synchroniser releases, because the registers leave reset at
  // the same edge. With a release cycle the reads wait until the release write is done.
  assign release_write = release_cycle >= 0 && cycle == 32'(release_cycle);
  assign reads_waiting = release_cycle >= 0 && cycle <= 32'(release_cycle);
  assign mirror_write  = mirror_cycle >= 0 && cycle == 32'(mirror_cycle);
  assign reg_we    = ready && (step < 4'(WRITES) || release_write || mirror_write);
  assign reg_addr  = (step < 4'(WRITES)) ? address(step)
                   : (step < 4'(2 * WRITES) && !reads_waiting) ? address(step - 4'(WRITES)) : 4'h0;
  assign reg_wdata = (step < 4'(WRITES)) ? value(step) : mirror_write ? (control(1'b1) | 8'h02) : control(1'b1);

  always_ff @(posedge refclk or negedge ready) begin
    if (!ready) begin
      step  <= '0;
      cycle <= '0;
    end else begin
      if (step < 4'(WRITES) || (step < 4'(2 * WRITES) && !reads_waiting))
        step <= step + 4'd1;
      if (release_write)
        $display("instra_shell: loop enabled with resume at %0t ps", $time);
      cycle <= cycle + 32'd1;
    end
  end

  // Check the read data before the clock edge ends the read
  always @(posedge refclk) begin
    if (ready && step >= 4'(WRITES) && step < 4'(2 * WRITES) && !reads_waiting) begin
      if (reg_rdata !== expected(step - 4'(WRITES))) begin
        $display("instra_shell error: register 0x%0h reads 0x%02h, written 0x%02h", reg_addr, reg_rdata,
                 expected(step - 4'(WRITES)));
        failures++;
      end
      if (step == 4'(2 * WRITES - 1) && failures == 0)
        $display("instra_shell: registers written and read back by %0t ps", $time);
    end
  end

  instra_ctrl logic_core (
    .clk       (refclk),
    .rst_n     (rst_n),
    .fb        (fb),
    .comp      (comp),
    .temp_code (4'd0),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .band      (band),
    .hold      (hold),
    .holdb     (holdb),
    .cp_en     (cp_en),
    .main_s    (main_s),
    .rep_s     (logic_rep_s),
    .mode      (mode),
    .strobe    (strobe),
    .az        (az),
    .xchg      (xchg),
    .lock      (lock)
  );

  // Drive the replica string from the given code once the writes are done. The register map holds no replica
  // code, and the logic leaves its own at 0 while the trim is overridden.
  always_ff @(posedge refclk or negedge ready) begin
    if (!ready)
      replica_s <= 32'd1;
    else if (step == 4'(WRITES))
      replica_s <= 32'd1 << replica_code;
  end

  assign rep_s = (replica_code >= 0) ? replica_s : logic_rep_s;

endmodule
