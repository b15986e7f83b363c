// Control logic of the transmit PLL. A ring / 4 counter runs on ck4 and its Gray count is read
// every reference cycle, so every measurement here is ck4 edges over a window of reference cycles.
// After reset the sequencer waits for the ring, searches the band, measures Kv, trims icp and
// enables the pumps, and the lock detector then watches the slip against 32 M counts a window.
module txpll_ctrl #(
  parameter logic       SKIP_CAL      = 1'b0,
  parameter logic [5:0] OVERRIDE_BAND = 6'd32,
  parameter logic [2:0] OVERRIDE_ICP  = 3'd3,
  parameter logic [1:0] OVERRIDE_NDIV = 2'd2,
  parameter int         CROSSOVER_KHZ = 6600,
  parameter logic [7:0] KV_RATIO      = 8'd67
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       ck4,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [5:0] band,
  output logic [2:0] icp,
  output logic [1:0] ndiv,
  output logic       pump_en,
  output logic       preset_en,
  output logic [1:0] preset_sel,
  output logic       lock,
  output logic       cal_fail,
  output logic       lol,
  output logic [7:0] cycle_count
);

  logic       rst_ref_n;
  logic [4:0] gray;
  logic [4:0] delta;

  txpll_reset_sync reset_sync (.clk(clk_ref), .rst_n, .rst_sync_n(rst_ref_n));

  // counting domain
  txpll_ck4_counter ck4_counter (.ck4, .rst_n, .gray);

  txpll_count_sync count_sync (.clk_ref, .rst_n(rst_ref_n), .gray, .delta);

  assign cycle_count = {3'b000, delta};

  // registers
  logic        enable, restart_on_loss, band_override, icp_override, skip_cal, kv_long;
  logic        restart, restart_write, ndiv_changed;
  logic [5:0]  band_value;
  logic [2:0]  icp_value;
  logic [7:0]  startup_wait, preset_settle, band_settle, pull_in, kv_ratio;
  logic [3:0]  state;
  logic [12:0] kv_diff;
  logic [1:0]  slip;
  logic        locked, loss, running, detector_clear, restart_request;

  txpll_regs #(
    .SKIP_CAL(SKIP_CAL), .OVERRIDE_BAND(OVERRIDE_BAND), .OVERRIDE_ICP(OVERRIDE_ICP), .OVERRIDE_NDIV(OVERRIDE_NDIV),
    .KV_RATIO(KV_RATIO)
  ) regs (
    .clk_ref, .rst_n(rst_ref_n), .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .enable, .restart_on_loss, .band_override, .icp_override, .skip_cal, .kv_long, .restart,
    .restart_write, .ndiv, .ndiv_changed, .band_value, .icp_value, .startup_wait, .preset_settle,
    .band_settle, .pull_in, .kv_ratio, .lock, .loss, .cal_fail, .state, .band, .icp, .kv_diff, .slip, .lol
  );

  // sequencer
  txpll_sequencer #(
    .SKIP_CAL(SKIP_CAL), .OVERRIDE_BAND(OVERRIDE_BAND), .OVERRIDE_ICP(OVERRIDE_ICP),
    .CROSSOVER_KHZ(CROSSOVER_KHZ)
  ) sequencer (
    .clk_ref, .rst_n(rst_ref_n), .delta,
    .enable, .restart, .ndiv_changed, .restart_on_loss, .loss, .skip_cal,
    .band_override, .band_value, .icp_override, .icp_value, .kv_long, .kv_ratio, .ndiv,
    .startup_wait, .preset_settle, .band_settle, .pull_in,
    .band, .icp, .pump_en, .preset_en, .preset_sel, .cal_fail,
    .state_code(state), .kv_diff, .running, .detector_clear
  );

  // lock detector
  // A restart clears the detector on its write edge and again while the sequencer takes it, so
  // lock can neither stay up on the old divide ratio nor come back for a cycle.
  logic detector_reset;

  assign restart_request = restart || ndiv_changed;
  assign detector_reset  = detector_clear || restart_write || restart_request;

  txpll_lock_detect lock_detect (
    .clk_ref, .rst_n(rst_ref_n), .clear(detector_reset), .delta, .ndiv, .locked, .loss, .slip
  );

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n)
      lock <= 1'b0;
    else
      lock <= locked && running && !cal_fail && !restart_write && !restart_request;

endmodule
