// INSTRA controller
`timescale 1ns/1ps

module instra_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        comp,
  input  logic [3:0]  temp_code,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,
  output logic [4:0]  band,
  output logic        hold,
  output logic        holdb,
  output logic        cp_en,
  output logic [31:0] main_s,
  output logic [31:0] rep_s,
  output logic        mode,
  output logic        strobe,
  output logic        az,
  output logic        xchg,
  output logic        lock
);

  logic              rst_n_clk;
  logic              rst_n_fb;
  logic [7:0]        gray;
  logic [7:0]        gray_half;
  logic [7:0]        gray_fall;
  logic [11:0]       edges_half;
  logic [7:0]        rise_step;
  logic [7:0]        fall_step;
  logic [11:0]       edges_filtered;
  logic              runt;
  logic              enable;
  logic              force_mirror;
  logic              band_override;
  logic              trim_override;
  logic              restart;
  logic              resume;
  logic              clear;
  logic [4:0]        band_value;
  logic [4:0]        search_band;
  logic              searching;
  logic              search_failed;
  logic              search_hold;
  logic              search_cp_en;
  logic              search_count_valid;
  logic [11:0]       search_count;
  logic              lock_count_valid;
  logic [11:0]       lock_count;
  logic              loss;
  logic              lock_timeout;
  logic              locked;
  logic              reference_missing;
  logic              reference_lost;
  logic              reference_stopped;
  logic              rerun;
  logic              code_write;
  logic [4:0]        code_written;
  logic [7:0]        window_length;
  logic [7:0]        window_count;
  logic [3:0]        temperature;
  logic              temperature_change;
  logic [4:0]        main_code;
  logic [4:0]        rep_code;
  logic [30:0]       main_therm;
  logic [30:0]       rep_therm;
  logic [31:0]       main_select;
  logic [31:0]       rep_select;
  logic              trim_mode;
  logic              trim_done;
  logic              trim_fail;
  logic              retrim_running;
  logic signed [5:0] difference;

  // Reset each clock domain
  reset_sync clk_reset (.clk(clk), .rst_n(rst_n), .rst_n_sync(rst_n_clk));
  // Release the fb domain only after the refclk domain, so that a fb running before refclk starts is not taken
  // for a stopped reference
  reset_sync fb_reset  (.clk(fb),  .rst_n(rst_n_clk), .rst_n_sync(rst_n_fb));

  // Count fb's rising and falling edges for the lock detector's runt filter, and every second rising edge for the
  // band search, whose trial bands can run fb faster than clk
  fb_gray_counter #(.DIVIDE(1)) fb_counter (.fb(fb), .rst_n(rst_n_fb), .gray(gray));
  fb_gray_counter #(.DIVIDE(2)) fb_half_counter (.fb(fb), .rst_n(rst_n_fb), .gray(gray_half));
  fb_gray_counter #(.DIVIDE(1), .FALLING(1'b1)) fb_fall_counter (.fb(fb), .rst_n(rst_n_fb), .gray(gray_fall));

  fb_edge_count edge_count (.clk(clk), .rst_n(rst_n_clk), .gray_async(gray), .edges(), .step(rise_step));
  fb_edge_count edge_half_count (.clk(clk), .rst_n(rst_n_clk), .gray_async(gray_half), .edges(edges_half),
                                 .step());
  fb_edge_count edge_fall_count (.clk(clk), .rst_n(rst_n_clk), .gray_async(gray_fall), .edges(), .step(fall_step));

  // Count the lock windows on fb's falls, with runt refclk edges kept out of them while locked
  runt_filter filter (
    .clk       (clk),
    .rst_n     (rst_n_clk),
    .enable    (locked),
    .rise_step (rise_step),
    .fall_step (fall_step),
    .edges     (edges_filtered),
    .runt      (runt)
  );

  // Watch refclk from the fb domain
  ref_watchdog watchdog (
    .clk       (clk),
    .rst_n_clk (rst_n_clk),
    .fb        (fb),
    .rst_n_fb  (rst_n_fb),
    .missing   (reference_missing),
    .stopped   (reference_stopped),
    .lost      (reference_lost)
  );

  temp_filter temperature_filter (
    .clk       (clk),
    .rst_n     (rst_n_clk),
    .temp_code (temp_code),
    .accepted  (temperature),
    .changed   (temperature_change)
  );

  assign clear = !enable || restart;
  assign rerun = loss || reference_lost;

  band_search search (
    .clk           (clk),
    .rst_n         (rst_n_clk),
    .clear         (clear),
    .rerun         (rerun),
    .timeout       (lock_timeout),
    .locked        (locked),
    .override      (band_override),
    .override_band (band_value),
    .resume        (resume),
    .edges         (edges_half),
    .band          (search_band),
    .hold          (search_hold),
    .cp_en         (search_cp_en),
    .searching     (searching),
    .failed        (search_failed),
    .count_valid   (search_count_valid),
    .count         (search_count)
  );

  lock_detect lock_detector (
    .clk           (clk),
    .rst_n         (rst_n_clk),
    .active        (search_cp_en && !clear),
    .trim_ready    (trim_done),
    .abort         (reference_lost),
    .edges         (edges_filtered),
    .window_length (window_length),
    .window_count  (window_count),
    .lock          (locked),
    .loss          (loss),
    .timeout       (lock_timeout),
    .count_valid   (lock_count_valid),
    .count         (lock_count)
  );

  bias_trim trim (
    .clk                (clk),
    .rst_n              (rst_n_clk),
    .clear              (clear),
    .comp               (comp),
    .locked             (locked),
    .temperature_change (temperature_change),
    .abort              (reference_stopped),
    .override           (trim_override),
    .force_mirror       (force_mirror),
    .code_write         (code_write),
    .code_written       (code_written),
    .main_code          (main_code),
    .rep_code           (rep_code),
    .az                 (az),
    .strobe             (strobe),
    .xchg               (xchg),
    .mode               (trim_mode),
    .trim_done          (trim_done),
    .trim_fail          (trim_fail),
    .retrim_running     (retrim_running),
    .difference         (difference)
  );

  ctrl_regs registers (
    .clk            (clk),
    .rst_n          (rst_n_clk),
    .reg_we         (reg_we),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_rdata      (reg_rdata),
    .band           (band),
    .main_code      (main_code),
    .temperature    (temperature),
    .difference     (difference),
    .lock           (lock),
    .loss           (loss),
    .reference_lost (reference_lost),
    .search_failed  (search_failed),
    .trim_done      (trim_done),
    .trim_fail      (trim_fail),
    .mode           (mode),
    .retrim_running (retrim_running),
    .searching      (searching),
    .runt           (runt),
    .count_valid    (search_count_valid || lock_count_valid),
    .count          (search_count_valid ? search_count : lock_count),
    .enable         (enable),
    .force_mirror   (force_mirror),
    .band_override  (band_override),
    .trim_override  (trim_override),
    .restart        (restart),
    .resume         (resume),
    .band_value     (band_value),
    .code_write     (code_write),
    .code_written   (code_written),
    .window_length  (window_length),
    .window_count   (window_count)
  );

  // Drop lock as soon as the fb domain misses refclk, because every other detector stops with refclk
  assign lock = locked && !reference_missing;

  // Decode both strings
  therm_decode main_decode (.code(main_code), .therm(main_therm));
  therm_decode rep_decode  (.code(rep_code),  .therm(rep_therm));

  // Select the tap at each thermometer's edge, where bit k is set and bit k - 1 is clear. Above bit 30 the word
  // reads as set and below bit 0 as clear, so exactly one tap is selected at every code.
  assign main_select = {1'b1, main_therm} & ~{main_therm, 1'b0};
  assign rep_select  = {1'b1, rep_therm}  & ~{rep_therm, 1'b0};

  // Register every analog control on the falling edge. No decode glitch then reaches a switch, and the pump's
  // release, a mode change or a code step lands half a period away from the phase detector's rising ref edge.
  // main_s resets to code 16, where the main code itself resets, so the tail gate never visits code 0.
  // hold is gated by clear as cp_en is, because a disable written on the first edge after reset meets the
  // search's step from IDLE to HOLD on that same edge.
  always_ff @(negedge clk or negedge rst_n_clk) begin
    if (!rst_n_clk) begin
      band   <= 5'd16;
      hold   <= 1'b0;
      holdb  <= 1'b1;
      cp_en  <= 1'b0;
      main_s <= 32'd1 << 16;
      rep_s  <= 32'd1;
      mode   <= 1'b0;
    end else begin
      band   <= search_band;
      hold   <= search_hold && !clear;
      holdb  <= !(search_hold && !clear);
      cp_en  <= search_cp_en && !clear;
      main_s <= main_select;
      rep_s  <= rep_select;
      mode   <= trim_mode;
    end
  end

endmodule
