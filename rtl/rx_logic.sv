// -----------------------------------------------------------------------------
// rx_logic.sv  Receiver lane logic top
// -----------------------------------------------------------------------------

module rx_logic (
  input  logic        rst_n,

  // Analog lane
  input  logic        clk_250,
  input  logic [7:0]  data,
  input  logic [7:0]  edges,
  input  logic        clk_ref,
  input  logic        cal_hi,
  output logic [4:0]  trim,
  output logic [15:0] therm_i,
  output logic [1:0]  sign_i,
  output logic [15:0] therm_q,
  output logic [1:0]  sign_q,
  output logic        en_bias,
  output logic        en_clk,
  output logic        div_rst,
  output logic        cal_strobe,

  // Register port on clk_ref
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready
);

  // ---------------------------------------------------------------------------
  // Clocks and resets
  // ---------------------------------------------------------------------------

  logic clk_word;
  logic rst_ref_n, rst_250_n, rst_word_n;

  // Each domain leaves reset on its own clock. The data path stays in reset
  // until its clocks run, which is after the first en_clk.
  rx_sync ref_reset_sync (
    .clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));

  rx_sync fast_reset_sync (
    .clk(clk_250), .rst_n(rst_n), .d(1'b1), .q(rst_250_n));

  rx_sync word_reset_sync (
    .clk(clk_word), .rst_n(rst_n), .d(1'b1), .q(rst_word_n));

  // ---------------------------------------------------------------------------
  // Data path on clk_word
  // ---------------------------------------------------------------------------

  logic [15:0] word_data, word_edges;
  logic [4:0]  early_count, late_count, mismatch_count;
  logic [5:0]  code_i, applied_i, applied_q;
  logic signed [15:0] integral;
  logic        freeze, freeze_ack, acquire;
  logic [1:0]  acquire_step;
  // The loop takes the decoded gains; the shifts stay visible to the bench.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [3:0]  kp_acq_shift, kp_track_shift, ki_shift;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [12:0] kp_acq_gain, kp_track_gain, ki_gain;
  logic [5:0]  hop_threshold;
  logic        override_enable, pattern, clear_errors, lock;
  logic [5:0]  override_code;
  logic [15:0] error_count;

  rx_gearbox gearbox (
    .clk_250    (clk_250),
    .rst_250_n  (rst_250_n),
    .rst_word_n (rst_word_n),
    .data       (data),
    .edges      (edges),
    .clk_word   (clk_word),
    .word_data  (word_data),
    .word_edges (word_edges));

  ee_vote vote (
    .clk         (clk_word),
    .rst_n       (rst_word_n),
    .data        (word_data),
    .edges       (word_edges),
    .early_count    (early_count),
    .late_count     (late_count),
    .mismatch_count (mismatch_count));

  cdr_filter filter (
    .clk             (clk_word),
    .rst_n           (rst_word_n),
    .early_count     (early_count),
    .late_count      (late_count),
    .mismatch_count  (mismatch_count),
    .acquire         (acquire),
    .acquire_step    (acquire_step),
    .kp_acq_gain     (kp_acq_gain),
    .kp_track_gain   (kp_track_gain),
    .ki_gain         (ki_gain),
    .hop_threshold   (hop_threshold),
    .freeze          (freeze),
    .override_enable (override_enable),
    .override_code   (override_code),
    .code_i          (code_i),
    .integral        (integral),
    .freeze_ack      (freeze_ack));

  // The line ports come straight from the pi_code flops.
  pi_code interpolator (
    .clk       (clk_word),
    .rst_n     (rst_word_n),
    .freeze    (freeze),
    .code_i    (code_i),
    .therm_i   (therm_i),
    .sign_i    (sign_i),
    .therm_q   (therm_q),
    .sign_q    (sign_q),
    .applied_i (applied_i),
    .applied_q (applied_q));

  prbs_check prbs (
    .clk         (clk_word),
    .rst_n       (rst_word_n),
    .data        (word_data),
    .pattern     (pattern),
    .restart     (freeze),
    .clear       (clear_errors),
    .lock        (lock),
    .error_count (error_count));

  // ---------------------------------------------------------------------------
  // Control on clk_ref
  // ---------------------------------------------------------------------------

  logic       restart, idle_request, recal_at_wake, idle;
  logic       handshake_timeout, settings_open, settings_load;
  logic [3:0] state_code;
  logic [7:0] cal_settle;
  logic [9:0] cal_timeout;
  logic [4:0] cal_trim;
  logic       cal_start, cal_busy, cal_done, cal_fail, cal_timed_out;

  term_cal calibration (
    .clk            (clk_ref),
    .rst_n          (rst_ref_n),
    .start          (cal_start),
    .settle_cycles  (cal_settle),
    .timeout_cycles (cal_timeout),
    .cal_hi         (cal_hi),
    .strobe         (cal_strobe),
    .trim           (cal_trim),
    .busy           (cal_busy),
    .done           (cal_done),
    .fail           (cal_fail),
    .timed_out      (cal_timed_out));

  rx_seq sequencer (
    .clk_ref           (clk_ref),
    .rst_ref_n         (rst_ref_n),
    .restart           (restart),
    .idle_request      (idle_request),
    .recal_at_wake     (recal_at_wake),
    .cal_busy          (cal_busy),
    .cal_start         (cal_start),
    .en_bias           (en_bias),
    .en_clk            (en_clk),
    .div_rst           (div_rst),
    .idle              (idle),
    .state_code        (state_code),
    .handshake_timeout (handshake_timeout),
    .settings_open     (settings_open),
    .clk_word          (clk_word),
    .rst_word_n        (rst_word_n),
    .freeze_ack        (freeze_ack),
    .freeze            (freeze),
    .settings_load     (settings_load),
    .acquire           (acquire),
    .acquire_step      (acquire_step));

  rx_regs registers (
    .clk_ref           (clk_ref),
    .rst_ref_n         (rst_ref_n),
    .psel              (psel),
    .penable           (penable),
    .pwrite            (pwrite),
    .paddr             (paddr),
    .pwdata            (pwdata),
    .prdata            (prdata),
    .pready            (pready),
    .restart           (restart),
    .idle_request      (idle_request),
    .recal_at_wake     (recal_at_wake),
    .cal_settle        (cal_settle),
    .cal_timeout       (cal_timeout),
    .cal_trim          (cal_trim),
    .cal_done          (cal_done),
    .cal_fail          (cal_fail),
    .cal_timed_out     (cal_timed_out),
    .idle              (idle),
    .state_code        (state_code),
    .handshake_timeout (handshake_timeout),
    .settings_open     (settings_open),
    .trim              (trim),
    .clk_word          (clk_word),
    .rst_word_n        (rst_word_n),
    .settings_load     (settings_load),
    .kp_acq_shift      (kp_acq_shift),
    .kp_track_shift    (kp_track_shift),
    .ki_shift          (ki_shift),
    .kp_acq_gain       (kp_acq_gain),
    .kp_track_gain     (kp_track_gain),
    .ki_gain           (ki_gain),
    .hop_threshold     (hop_threshold),
    .override_enable   (override_enable),
    .override_code     (override_code),
    .pattern           (pattern),
    .clear_errors      (clear_errors),
    .code_i            (code_i),
    .applied_i         (applied_i),
    .applied_q         (applied_q),
    .integral          (integral),
    .lock              (lock),
    .acquire           (acquire),
    .error_count       (error_count));

endmodule
