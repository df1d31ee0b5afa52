// Control registers
`timescale 1ns/1ps

module ctrl_regs (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              reg_we,
  input  logic [3:0]        reg_addr,
  input  logic [7:0]        reg_wdata,
  output logic [7:0]        reg_rdata,
  input  logic [4:0]        band,
  input  logic [4:0]        main_code,
  input  logic [3:0]        temperature,
  input  logic signed [5:0] difference,
  input  logic              lock,
  input  logic              loss,
  input  logic              reference_lost,
  input  logic              search_failed,
  input  logic              trim_done,
  input  logic              trim_fail,
  input  logic              mode,
  input  logic              retrim_running,
  input  logic              searching,
  input  logic              runt,
  input  logic              count_valid,
  input  logic [11:0]       count,
  output logic              enable,
  output logic              force_mirror,
  output logic              band_override,
  output logic              trim_override,
  output logic              restart,
  output logic              resume,
  output logic [4:0]        band_value,
  output logic              code_write,
  output logic [4:0]        code_written,
  output logic [7:0]        window_length,
  output logic [7:0]        window_count
);

  localparam logic [3:0] CONTROL       = 4'h0;
  localparam logic [3:0] BAND          = 4'h1;
  localparam logic [3:0] TRIM          = 4'h2;
  localparam logic [3:0] STATUS        = 4'h3;
  localparam logic [3:0] TEMPERATURE   = 4'h4;
  localparam logic [3:0] LAST_COUNT    = 4'h5;
  localparam logic [3:0] WINDOW_LENGTH = 4'h6;
  localparam logic [3:0] WINDOW_COUNT  = 4'h7;
  localparam logic [3:0] DIFFERENCE    = 4'h8;
  localparam logic [3:0] ACTIVITY      = 4'h9;

  // Clamp the window to four cycles, because agreement within one count says little over a shorter window
  localparam logic [7:0] SHORTEST_WINDOW = 8'd4;

  logic       lost;
  logic       lost_reference;
  logic       glitch;
  logic [7:0] last_count;
  logic [7:0] difference_byte;

  assign difference_byte = {{2{difference[5]}}, difference};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable            <= 1'b1;
      force_mirror      <= 1'b0;
      band_override     <= 1'b0;
      trim_override     <= 1'b0;
      restart           <= 1'b0;
      resume            <= 1'b0;
      band_value        <= 5'd16;
      code_write        <= 1'b0;
      code_written      <= '0;
      window_length     <= 8'd32;
      window_count      <= 8'd8;
      lost              <= 1'b0;
      lost_reference    <= 1'b0;
      glitch            <= 1'b0;
      last_count        <= '0;
    end else begin
      restart    <= 1'b0;
      code_write <= 1'b0;

      if (count_valid)
        last_count <= (count > 12'd255) ? 8'd255 : count[7:0];

      if (reg_we) begin
        case (reg_addr)
          CONTROL: begin
            enable        <= reg_wdata[0];
            force_mirror  <= reg_wdata[1];
            band_override <= reg_wdata[2];
            trim_override <= reg_wdata[3];
            restart       <= reg_wdata[4];
            resume        <= reg_wdata[5];
          end
          BAND:          band_value <= reg_wdata[4:0];
          TRIM: begin
            code_write   <= 1'b1;
            code_written <= reg_wdata[4:0];
          end
          STATUS: begin
            if (reg_wdata[4])
              lost <= 1'b0;
            if (reg_wdata[5])
              lost_reference <= 1'b0;
          end
          WINDOW_LENGTH: window_length <= (reg_wdata < SHORTEST_WINDOW) ? SHORTEST_WINDOW : reg_wdata;
          WINDOW_COUNT:  window_count <= (reg_wdata == 8'd0) ? 8'd1 : reg_wdata;
          ACTIVITY: begin
            if (reg_wdata[1])
              glitch <= 1'b0;
          end
          default: ;
        endcase
      end

      if (loss)
        lost <= 1'b1;
      if (reference_lost)
        lost_reference <= 1'b1;
      if (runt)
        glitch <= 1'b1;
    end
  end

  always_comb begin
    case (reg_addr)
      CONTROL:       reg_rdata = {2'd0, resume, 1'b0, trim_override, band_override, force_mirror, enable};
      BAND:          reg_rdata = {3'd0, band};
      TRIM:          reg_rdata = {3'd0, main_code};
      STATUS:        reg_rdata = {search_failed, searching, lost_reference, lost, mode, trim_fail, trim_done, lock};
      TEMPERATURE:   reg_rdata = {4'd0, temperature};
      LAST_COUNT:    reg_rdata = last_count;
      WINDOW_LENGTH: reg_rdata = window_length;
      WINDOW_COUNT:  reg_rdata = window_count;
      DIFFERENCE:    reg_rdata = difference_byte;
      ACTIVITY:      reg_rdata = {6'd0, glitch, retrim_running};
      default:       reg_rdata = 8'd0;
    endcase
  end

endmodule
