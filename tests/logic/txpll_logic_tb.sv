`timescale 1ps/1fs
// Self-checking testbench of txpll_ctrl closed around the real-number model, one case a run
module txpll_logic_tb;

  localparam real REF_PERIOD = 4000.0;
  localparam real F_REF      = 250.0e6;
  localparam int  MAX_CYCLES = 30000;

  // The trim law, typed here rather than taken from the design: crossover 6.6 MHz, 0.15 V between
  // the Kv taps and Ip Rp = (7 + icp) x 0.13 V give this constant for a 128-cycle window and
  // Kvp = Kvi. It is divided by the Kvp/Kvi ratio that the trim is told (67/256 from reset).
  localparam real PI             = 3.14159265358979;
  localparam real TRIM_K         = 2.0 * PI * 6.6e6 * 128.0 * 0.15 / (F_REF * 0.13);
  localparam real KV_RATIO_RESET = 67.0 / 256.0;

  // register map
  localparam logic [3:0] CONTROL       = 4'h0;
  localparam logic [3:0] NDIV          = 4'h1;
  localparam logic [3:0] BAND_VALUE    = 4'h2;
  localparam logic [3:0] ICP_VALUE     = 4'h3;
  localparam logic [3:0] STARTUP_WAIT  = 4'h4;
  localparam logic [3:0] PRESET_SETTLE = 4'h5;
  localparam logic [3:0] BAND_SETTLE   = 4'h6;
  localparam logic [3:0] PULL_IN       = 4'h7;
  localparam logic [3:0] STATUS        = 4'h8;
  localparam logic [3:0] BAND          = 4'h9;
  localparam logic [3:0] ICP           = 4'hA;
  localparam logic [3:0] KV_DIFF_LOW   = 4'hB;
  localparam logic [3:0] KV_DIFF_HIGH  = 4'hC;
  localparam logic [3:0] SLIP          = 4'hD;
  localparam logic [3:0] KV_RATIO      = 4'hE;

  // control bits
  localparam logic [7:0] ENABLE          = 8'h01;
  localparam logic [7:0] RESTART_ON_LOSS = 8'h02;
  localparam logic [7:0] BAND_OVERRIDDEN = 8'h04;
  localparam logic [7:0] ICP_OVERRIDDEN  = 8'h08;
  localparam logic [7:0] SKIP_CAL        = 8'h10;
  localparam logic [7:0] KV_LONG         = 8'h20;
  localparam logic [7:0] RESTART         = 8'h80;
  localparam logic [7:0] CONTROL_RESET   = ENABLE | RESTART_ON_LOSS;

  localparam logic [3:0] STATE_IDLE = 4'd0;
  localparam logic [3:0] STATE_RUN  = 4'd12;

  // case settings
  string case_name;
  int    ndiv_setting = 2;
  int    phase_ps = 0;
  real   fscale = 1.0;

  // design and model
  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;
  logic [5:0] band;
  logic [2:0] icp;
  logic [1:0] ndiv;
  logic       pump_en, preset_en;
  logic [1:0] preset_sel;
  logic       lock, cal_fail, lol;
  logic [7:0] cycle_count;
  logic       ck4, ck4_model, ck4_ideal = 1'b0;
  int         ck4_source = 0;
  logic       fb;
  real        vint, vprop;

  assign ck4 = ck4_source == 0 ? ck4_model : ck4_source == 1 ? ck4_ideal : 1'b0;

  txpll_ctrl dut (
    .clk_ref, .rst_n, .ck4, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .band, .icp, .ndiv, .pump_en, .preset_en, .preset_sel, .lock, .cal_fail, .lol, .cycle_count
  );

  txpll_analog model (
    .ref_clk(clk_ref), .band, .icp, .ndiv, .pump_en, .preset_en, .preset_sel, .f_scale(fscale),
    .ck4(ck4_model), .fb, .vint, .vprop
  );

  // A second copy of the model, held at a preset, measures the bands that the design chose.
  logic [5:0] probe_band = 6'd32;
  logic [1:0] probe_sel = 2'b01;
  logic       probe_ck4, probe_fb;
  real        probe_vint, probe_vprop;

  real        probe_scale = 1.0;

  txpll_analog probe (
    .ref_clk(clk_ref), .band(probe_band), .icp(3'd0), .ndiv, .pump_en(1'b0), .preset_en(1'b1),
    .preset_sel(probe_sel), .f_scale(probe_scale), .ck4(probe_ck4), .fb(probe_fb), .vint(probe_vint),
    .vprop(probe_vprop)
  );

  // Standalone trim for the rounding-edge sweep
  logic [12:0] trim_diff = '0;
  logic [1:0]  trim_ndiv = '0;
  logic        trim_long = 1'b0;
  logic [7:0]  trim_ratio = 8'd64;
  logic [2:0]  trim_icp;

  txpll_trim trim (.kv_diff(trim_diff), .ndiv(trim_ndiv), .kv_long(trim_long), .kv_ratio(trim_ratio),
                   .icp(trim_icp));

  // checks
  int errors = 0;

  function automatic void fail(string message);
    errors++;
    $display("  check failed at %0.1f ns: %s", $realtime / 1000.0, message);
  endfunction

  function automatic void finish_case();
    $display("case %s %s", case_name, errors == 0 ? "PASS" : "FAIL");
    $finish;
  endfunction

  // reference clock
  initial begin
    void'($value$plusargs("phase_ps=%d", phase_ps));
    #(real'(phase_ps) + REF_PERIOD / 2.0);
    forever #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;
  end

  // cycle count and watchdog
  int cycles = 0;

  always @(posedge clk_ref) begin
    cycles++;
    if (cycles > MAX_CYCLES) begin
      fail($sformatf("no end after %0d reference cycles", MAX_CYCLES));
      finish_case();
    end
  end

  // state trace on +trace
  logic [3:0] last_state = 4'hf;

  always @(negedge clk_ref)
    if ($test$plusargs("trace") && rst_n && dut.state != last_state) begin
      $display("  %0.1f ns: state %0d, band %0d, preset %b/%b, pumps %b, vint %0.4f", $realtime / 1000.0,
               dut.state, band, preset_en, preset_sel, pump_en, vint);
      last_state = dut.state;
    end

  always @(negedge clk_ref)
    if ($test$plusargs("trace") && pump_en && dut.lock_detect.cycle == 5'd31)
      $display("  %0.1f ns: window %0d counts, slip %0d, vint %0.4f, vprop %0.4f", $realtime / 1000.0,
               dut.lock_detect.window_total, $signed(dut.lock_detect.slip_next), vint, vprop);

  always @(posedge lock or negedge lock or posedge lol)
    if ($test$plusargs("trace"))
      $display("  %0.1f ns: lock %b, lol %b, slip %0d, vint %0.4f", $realtime / 1000.0, lock, lol,
               $signed(dut.slip), vint);

  // rules that hold in every case
  logic lock_seen = 1'b0, cal_fail_seen = 1'b0, lol_seen = 1'b0;

  always @(negedge clk_ref)
    if (rst_n) begin
      if (lock && cal_fail) fail("lock together with cal_fail");
      if (lock) lock_seen = 1'b1;
      if (cal_fail) cal_fail_seen = 1'b1;
      if (lol) lol_seen = 1'b1;
    end

  // When lock rises the ring must be on target by the bench's own count. Over the detector's four
  // windows the slip may move by two, and the bench's count is lag-free, so three is the limit.
  // The count of the cycle that just ended may not be written yet, so the sum stops before it.
  always @(posedge lock) begin
    int total, expected;
    total = 0;
    expected = 4 * 32 * (4 + int'(ndiv));
    for (int k = cycles - 4 * 32; k < cycles; k++) total += k >= 0 ? bench_counts[k] : 0;
    if (total < expected - 3 || total > expected + 3)
      fail($sformatf("lock with %0d ck4 edges in the last four windows, %0d expected", total, expected));
  end

  // The pumps may come on only after vint was held at both Kv taps for a window each since the
  // last start, unless the bench itself set SKIP_CAL.
  bit calibration_skipped = 1'b0;
  int held_low = 0, held_high = 0;
  bit low_measured = 1'b0, high_measured = 1'b0;

  always @(negedge clk_ref) begin
    held_low = preset_en && preset_sel == 2'b00 ? held_low + 1 : 0;
    held_high = preset_en && preset_sel == 2'b10 ? held_high + 1 : 0;
    if (held_low >= 128) low_measured = 1'b1;
    if (held_high >= 128) high_measured = 1'b1;
    if (!rst_n) begin
      low_measured = 1'b0;
      high_measured = 1'b0;
    end
  end

  always @(negedge pump_en) begin
    low_measured = 1'b0;
    high_measured = 1'b0;
  end

  always @(posedge pump_en)
    if (rst_n && !calibration_skipped && !(low_measured && high_measured))
      fail("pumps on without vint held at both Kv taps");

  // ck4 edges per reference cycle, as the bench counts them and as the design reports them
  int ck4_edges = 0, ck4_last = 0;
  int bench_counts [MAX_CYCLES + 2];
  int design_counts [MAX_CYCLES + 2];

  always @(posedge ck4) ck4_edges++;

  always @(posedge clk_ref) begin
    bench_counts[cycles] = ck4_edges - ck4_last;
    ck4_last = ck4_edges;
  end

  always @(negedge clk_ref) design_counts[cycles] = int'(cycle_count);

  // Lock must be low right after the edge that switches the divider.
  always @(ndiv) begin
    #1;
    if (rst_n && lock) fail($sformatf("lock still high after ndiv changed to %0d", ndiv));
  end

  // The design's counts must sum to the bench's over a span, within the crossing's delay.
  function automatic void check_counts(int first, int last, string what);
    int best = 1 << 30;
    int design_total = 0;
    for (int k = first; k <= last; k++) design_total += design_counts[k];
    for (int lag = 1; lag <= 6; lag++) begin
      int bench_total = 0;
      int difference;
      for (int k = first; k <= last; k++) bench_total += bench_counts[k - lag];
      difference = design_total > bench_total ? design_total - bench_total : bench_total - design_total;
      if (difference < best) best = difference;
    end
    if (best > 2)
      fail($sformatf("%s: design counted %0d ck4 edges, %0d away from the bench", what, design_total, best));
  endfunction

  // register port
  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk_ref);
    if (address == CONTROL) calibration_skipped = (data & SKIP_CAL) != 0;
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    @(negedge clk_ref);
    data = reg_rdata;
  endtask

  task automatic expect_register(input logic [3:0] address, input logic [7:0] expected, input string what);
    logic [7:0] data;
    read_register(address, data);
    if (data !== expected)
      fail($sformatf("%s: register %h reads %h, expected %h", what, address, data, expected));
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(negedge clk_ref);
  endtask

  task automatic reset_design();
    calibration_skipped = 1'b0;
    rst_n = 1'b0;
    wait_cycles(4);
    rst_n = 1'b1;
    wait_cycles(3);
  endtask

  // waits, bounded by cycles
  task automatic wait_lock(input int limit, output int taken);
    taken = 0;
    while (!lock && taken < limit) begin
      @(negedge clk_ref);
      taken++;
    end
  endtask

  task automatic wait_state(input logic [3:0] state, input int limit, output bit reached);
    logic [7:0] status;
    reached = 1'b0;
    for (int k = 0; k < limit && !reached; k += 2) begin
      read_register(STATUS, status);
      reached = status[7:4] == state;
    end
  endtask

  // probe frequency of ck4 in a band at a preset tap, Hz
  task automatic probe_frequency(input logic [5:0] code, input logic [1:0] tap, output real frequency);
    real start;
    probe_scale = fscale;
    probe_band = code;
    probe_sel = tap;
    #(400000.0);
    @(posedge probe_ck4);
    start = $realtime;
    repeat (256) @(posedge probe_ck4);
    frequency = 256.0 / (($realtime - start) * 1e-12);
  endtask

  function automatic real relative_error(real frequency, int m);
    real error = frequency / (m * F_REF) - 1.0;
    return error < 0.0 ? -error : error;
  endfunction

  // The band must be nearer the target at the 0.325 V tap than both neighbours, within one
  // count of the 32-cycle search window.
  task automatic check_band(input int m);
    real here, lower, upper, faster, slower;
    int  code = int'(band);
    probe_frequency(band, 2'b01, here);
    faster = 1.0e30;
    slower = 1.0e30;
    if (code > 0) begin
      probe_frequency(6'(code - 1), 2'b01, lower);
      faster = relative_error(lower, m);
    end
    if (code < 63) begin
      probe_frequency(6'(code + 1), 2'b01, upper);
      slower = relative_error(upper, m);
    end
    $display("  band %0d: ck4 %0.4f GHz for %0.4f GHz, error %0.2f %%", code, here / 1e9, m * F_REF / 1e9,
             100.0 * (here / (m * F_REF) - 1.0));
    if (relative_error(here, m) > (faster < slower ? faster : slower) + 1.5 / (32.0 * m))
      fail($sformatf("band %0d is not the nearest to the target (errors %0.4f here, %0.4f faster, %0.4f slower)",
                     code, relative_error(here, m), faster, slower));
  endtask

  // The Kv count within 3 of the probe's, and icp the nearest step of the trim law applied to that
  // count. The law's constants are the bench's own, so a wrong constant or reset value in the
  // design shows here. The crossover that icp gives with the corner's own pump currents, Rp and
  // Kvp/Kvi is printed beside it.
  task automatic check_trim(input int m, input real window);
    real low, high, difference, quotient, clamped, kvi, ip, crossover;
    logic [7:0] diff_low, diff_high;
    int reported, nearest;
    probe_frequency(band, 2'b00, low);
    probe_frequency(band, 2'b10, high);
    difference = (high - low) / F_REF * window;
    read_register(KV_DIFF_LOW, diff_low);
    read_register(KV_DIFF_HIGH, diff_high);
    reported = int'({diff_high[4:0], diff_low});
    if (real'(reported) - difference > 3.0 || difference - real'(reported) > 3.0)
      fail($sformatf("Kv count %0d against %0.1f from the probe", reported, difference));
    if (reported <= 0) begin
      fail($sformatf("Kv count %0d in a cold start", reported));
      return;
    end

    quotient = window / 128.0 * TRIM_K / KV_RATIO_RESET * m / real'(reported);
    clamped = quotient < 7.0 ? 7.0 : quotient > 14.0 ? 14.0 : quotient;
    nearest = int'($floor(clamped + 0.5));
    kvi = 4.0 * (high - low) / (txpll_params::value("preset_high") - txpll_params::value("preset_low"));
    ip = txpll_params::value("ip_offset") + (7.0 + icp) * txpll_params::value("iu");
    crossover = txpll_params::value("kvp_ratio") * kvi * ip * txpll_params::value("rp") / (2.0 * PI * 4 * m);
    $display("  Kv count %0d (probe %0.1f), icp %0d for a law quotient 7 + icp of %0.2f, crossover %0.2f MHz",
             reported, difference, icp, quotient, crossover / 1e6);
    // a quotient on a rounding edge may go either way
    if (7 + icp != nearest && !(clamped - $floor(clamped) > 0.48 && clamped - $floor(clamped) < 0.52
                                && 7 + icp >= $floor(clamped) && 7 + icp <= $floor(clamped) + 1))
      fail($sformatf("icp %0d where the law gives %0d (7 + icp = %0.2f)", icp, nearest - 7, quotient));
  endtask

  // lock held for a number of windows, every window at 32 M counts within one
  task automatic check_held(input int windows, input int m);
    int first;
    for (int w = 0; w < windows; w++) begin
      int total = 0;
      first = cycles;
      wait_cycles(32);
      for (int k = first; k < first + 32; k++) total += design_counts[k];
      if (total < 32 * m - 1 || total > 32 * m + 1)
        fail($sformatf("window of %0d counts in lock, expected %0d", total, 32 * m));
    end
    if (!lock) fail("lock dropped while held");
    if (lol) fail("loss of lock while held");
    if (vint < 0.20 || vint > 0.45) fail($sformatf("lock with vint at %0.4f V, outside 0.20 to 0.45 V", vint));
  endtask

  // cold start to lock with every check
  task automatic cold_start(input int setting);
    int taken;
    int m = 4 + setting;
    real window = 128.0;
    reset_design();
    write_register(NDIV, 8'(setting));
    if ($test$plusargs("kv_long")) begin
      write_register(CONTROL, CONTROL_RESET | KV_LONG);
      window = 256.0;
    end
    wait_lock(8000, taken);
    if (!lock) begin
      fail($sformatf("no lock within 8000 cycles at N = %0d", 4 * m));
      return;
    end
    $display("  lock at N = %0d after %0.2f us", 4 * m, $realtime / 1e6);
    if (cal_fail_seen) fail("cal_fail raised on a cold start");
    check_held(8, m);
    check_band(m);
    check_trim(m, window);
    if (!lock || lol) fail("lock lost during the probe measurements");
  endtask

  // cases

  task automatic case_cold();
    cold_start(ndiv_setting);
  endtask

  task automatic case_cal_fail();
    int taken;
    reset_design();
    write_register(NDIV, 8'(ndiv_setting));
    for (taken = 0; taken < 8000 && !cal_fail; taken++) @(negedge clk_ref);
    if (!cal_fail) fail("no cal_fail on a calibration that cannot succeed");
    wait_cycles(1000);
    if (!cal_fail) fail("cal_fail not held");
    if (lock_seen) fail("lock raised on a failed calibration");
    if (pump_en) fail("pumps enabled after a failed calibration");
  endtask

  task automatic case_ndiv_change();
    int taken;
    bit left;
    cold_start(2);
    if ($test$plusargs("no_restart_on_loss")) write_register(CONTROL, CONTROL_RESET & ~RESTART_ON_LOSS);
    write_register(NDIV, 8'd3);
    wait_state(STATE_RUN, 4, left);
    if (left) fail("sequencer stayed in RUN after an ndiv change");
    wait_lock(8000, taken);
    if (!lock) begin
      fail("no new lock at N = 28");
      return;
    end
    $display("  new lock at N = 28 after %0d cycles", taken);
    check_held(8, 7);
    check_band(7);
  endtask

  task automatic case_loss(input bit restart);
    int taken;
    bit reached;
    logic [7:0] status;
    cold_start(2);
    if (!restart) write_register(CONTROL, CONTROL_RESET & ~RESTART_ON_LOSS);
    fscale = fscale * 1.15;
    for (taken = 0; taken < 2000 && !lol; taken++) @(negedge clk_ref);
    if (!lol) begin
      fail("no loss of lock after a 15 % frequency jump");
      return;
    end
    $display("  loss of lock %0d cycles after the jump", taken);
    if (lock) fail("lock and lol together");
    if (restart) begin
      wait_state(4'd3, 8, reached);
      if (!reached && !preset_en) fail("no restart after a loss with restart enabled");
      wait_lock(8000, taken);
      if (!lock) fail("no new lock after the restart");
      else $display("  new lock %0d cycles after the restart", taken);
      if (!lol) fail("lol not sticky");
    end else begin
      for (int k = 0; k < 50; k++) begin
        read_register(STATUS, status);
        if (status[7:4] != STATE_RUN) begin
          fail($sformatf("sequencer left RUN (state %0d) with restart disabled", status[7:4]));
          break;
        end
      end
      if (!pump_en || preset_en) fail("pumps or preset changed with restart disabled");
      if (!lol) fail("lol not sticky");
      write_register(STATUS, 8'h02);
      wait_cycles(2);
      if (lol) fail("lol not cleared by writing 1");
    end
  endtask

  task automatic case_registers();
    logic [7:0] status;
    logic [7:0] control_patterns [3] = '{8'h3e, 8'h14, 8'h2a};
    logic [7:0] value_patterns [4] = '{8'h00, 8'h3f, 8'h15, 8'h2a};
    reset_design();

    // reset values
    expect_register(CONTROL, CONTROL_RESET, "reset");
    expect_register(NDIV, 8'h02, "reset");
    expect_register(BAND_VALUE, 8'd32, "reset");
    expect_register(ICP_VALUE, 8'd3, "reset");
    expect_register(STARTUP_WAIT, 8'd4, "reset");
    expect_register(PRESET_SETTLE, 8'd4, "reset");
    expect_register(BAND_SETTLE, 8'd4, "reset");
    expect_register(PULL_IN, 8'd0, "reset");
    expect_register(KV_DIFF_LOW, 8'h00, "reset");
    expect_register(KV_DIFF_HIGH, 8'h00, "reset");
    expect_register(SLIP, 8'h00, "reset");
    expect_register(KV_RATIO, 8'd67, "reset");
    expect_register(4'hF, 8'h00, "unmapped");

    // stop the sequencer, then write and read back every writable register
    write_register(CONTROL, 8'h00);
    wait_cycles(2);
    expect_register(STATUS, {STATE_IDLE, 4'b0000}, "disabled");
    if (pump_en || !preset_en) fail("pumps on or preset off while disabled");
    foreach (control_patterns[i]) begin
      logic [7:0] pattern = control_patterns[i];
      write_register(CONTROL, pattern);
      write_register(CONTROL, pattern);
      expect_register(CONTROL, pattern & 8'h3f, "control");
      write_register(CONTROL, 8'h00);
    end
    for (int value = 0; value < 4; value++) begin
      write_register(NDIV, 8'(value) | 8'hfc);
      expect_register(NDIV, 8'(value), "ndiv");
      if (ndiv != 2'(value)) fail("ndiv output does not follow its register");
    end
    foreach (value_patterns[i]) begin
      logic [7:0] pattern = value_patterns[i];
      write_register(BAND_VALUE, pattern | 8'hc0);
      expect_register(BAND_VALUE, pattern, "band override");
      write_register(ICP_VALUE, pattern);
      expect_register(ICP_VALUE, pattern & 8'h07, "icp override");
      write_register(STARTUP_WAIT, pattern ^ 8'ha5);
      expect_register(STARTUP_WAIT, pattern ^ 8'ha5, "startup wait");
      write_register(PRESET_SETTLE, pattern ^ 8'h5a);
      expect_register(PRESET_SETTLE, pattern ^ 8'h5a, "preset settle");
      write_register(BAND_SETTLE, pattern ^ 8'hc3);
      expect_register(BAND_SETTLE, pattern ^ 8'hc3, "band settle");
      write_register(PULL_IN, pattern ^ 8'h3c);
      expect_register(PULL_IN, pattern ^ 8'h3c, "pull-in");
      write_register(KV_RATIO, pattern ^ 8'h96);
      expect_register(KV_RATIO, pattern ^ 8'h96, "Kv ratio");
    end

    // overrides reach the outputs, and the band and icp status follow them
    write_register(BAND_VALUE, 8'd17);
    write_register(ICP_VALUE, 8'd6);
    write_register(CONTROL, BAND_OVERRIDDEN | ICP_OVERRIDDEN);
    wait_cycles(2);
    if (band != 6'd17 || icp != 3'd6) fail($sformatf("overrides not on the outputs (band %0d, icp %0d)", band, icp));
    expect_register(BAND, 8'd17, "band status");
    expect_register(ICP, 8'd6, "icp status");

    // status registers are read-only
    write_register(BAND, 8'h3f);
    write_register(ICP, 8'h07);
    write_register(KV_DIFF_LOW, 8'hff);
    expect_register(BAND, 8'd17, "band status after a write");
    expect_register(ICP, 8'd6, "icp status after a write");
    expect_register(KV_DIFF_LOW, 8'h00, "Kv count after a write");

    // restart is a pulse and reads back as 0
    write_register(CONTROL, ENABLE | RESTART);
    expect_register(CONTROL, ENABLE, "restart bit");
    read_register(STATUS, status);
    if (status[7:4] == STATE_IDLE) fail("enable did not start the sequencer");
    if (status[3:0] != 4'b0000) fail($sformatf("status flags %b during start-up", status[3:0]));
  endtask

  task automatic case_skip_cal();
    int taken;
    logic [5:0] locked_band;
    logic [2:0] locked_icp;
    cold_start(2);
    locked_band = band;
    locked_icp = icp;
    write_register(BAND_VALUE, 8'(locked_band));
    write_register(ICP_VALUE, 8'(locked_icp));
    write_register(CONTROL, ENABLE | BAND_OVERRIDDEN | ICP_OVERRIDDEN | SKIP_CAL | KV_LONG | RESTART);
    wait_cycles(6);
    if (lock) fail("lock not cleared by the restart");
    if (!pump_en || preset_en) fail("skipped calibration does not run the pumps at once");
    wait_lock(400, taken);
    if (!lock) fail("no lock within 400 cycles with calibration skipped");
    else $display("  lock %0d cycles after the restart with calibration skipped", taken);
    if (band != locked_band || icp != locked_icp) fail("overrides not on the outputs");
    check_held(8, 6);
  endtask

  // The ring at 80/64 of the target, then stopped, must never lock; ck4 exactly on target with
  // its edges jittered about the reference edge must lock and hold for 200 windows.
  task automatic ideal_ck4(input real period, input real jitter, input int length);
    real base = $realtime;
    for (int k = 1; k <= length; k++) begin
      real next = base + k * period + jitter * ($urandom_range(2000) / 1000.0 - 1.0);
      if (next > $realtime) #(next - $realtime);
      ck4_ideal = 1'b1;
      #(period / 2.0);
      ck4_ideal = 1'b0;
    end
  endtask

  task automatic case_r7();
    int taken;
    logic [7:0] status;
    reset_design();
    write_register(NDIV, 8'd2);
    // A restart is ignored while the ring starts, so SKIP_CAL is taken from IDLE.
    write_register(CONTROL, 8'h00);
    write_register(CONTROL, ENABLE | SKIP_CAL | BAND_OVERRIDDEN | ICP_OVERRIDDEN);
    read_register(STATUS, status);
    if (status[7:4] != STATE_RUN) fail($sformatf("state %0d, not RUN, with SKIP_CAL", status[7:4]));
    lock_seen = 1'b0;

    ck4_source = 1;
    fork
      ideal_ck4(REF_PERIOD / 6.0 * 64.0 / 80.0, 0.0, 200 * 32 * 8);
      wait_cycles(200 * 32);
    join_any
    disable fork;
    if (lock_seen) fail("lock with the ring at 80/64 of the target");

    ck4_source = 2;
    wait_cycles(200 * 32);
    if (lock_seen) fail("lock with ck4 stopped");

    // on target, edges on the reference edge
    ck4_source = 1;
    write_register(CONTROL, ENABLE | SKIP_CAL | BAND_OVERRIDDEN | ICP_OVERRIDDEN | KV_LONG | RESTART);
    @(posedge clk_ref);
    fork
      ideal_ck4(REF_PERIOD / 6.0, 3.0, 210 * 32 * 6);
      begin
        wait_lock(6 * 32, taken);
        if (!lock) fail("no lock with ck4 on target and jittered about the reference edge");
        wait_cycles(200 * 32);
      end
    join_any
    disable fork;
    if (!lock || lol_seen) fail("lock not held for 200 windows with ck4 jittered about the reference edge");

    // cold start with ck4 stopped
    ck4_source = 2;
    write_register(CONTROL, CONTROL_RESET);
    reset_design();
    for (taken = 0; taken < 8000 && !cal_fail; taken++) @(negedge clk_ref);
    if (!cal_fail) fail("no cal_fail with ck4 stopped from reset");
  endtask

  // W7: ck4 a quarter count a window fast. Four windows cannot tell it from a locked ring, so lock
  // rises after the fourth, and the slip reaches two by the eighth, which is a loss. With restart
  // cleared the detector then starts again, so lock keeps coming back for at most four windows.
  task automatic case_w7();
    int taken, held, longest, locks;
    bit was_locked;
    reset_design();
    write_register(NDIV, 8'd2);
    write_register(CONTROL, 8'h00);
    ck4_source = 1;
    @(posedge clk_ref);
    fork
      ideal_ck4(REF_PERIOD / 6.0 * (32.0 * 6.0) / (32.0 * 6.0 + 0.25), 0.0, 60 * 32 * 7);
      begin
        // the detector starts once the bench's ck4 runs, so its first window sees no switch-over
        wait_cycles(8);
        write_register(CONTROL, ENABLE | SKIP_CAL | BAND_OVERRIDDEN | ICP_OVERRIDDEN);
        wait_lock(6 * 32, taken);
        if (!lock) fail("no lock after four windows a quarter count fast");
        else begin
          $display("  lock %0d cycles after the restart", taken);
          for (taken = 0; taken < 5 * 32 && !lol; taken++) @(negedge clk_ref);
          if (!lol) fail("no loss within four windows of lock with ck4 a quarter count a window fast");
          else $display("  loss of lock %0d cycles after lock", taken);
          if (lock) fail("lock still high after the loss");
          longest = 0;
          held = 0;
          locks = 0;
          was_locked = 1'b0;
          repeat (40 * 32) begin
            @(negedge clk_ref);
            held = lock ? held + 1 : 0;
            if (held > longest) longest = held;
            if (lock && !was_locked) locks++;
            was_locked = lock;
          end
          $display("  %0d locks in the next 40 windows, the longest %0d cycles", locks, longest);
          if (locks == 0) fail("no lock again after the loss with restart cleared");
          if (longest > 4 * 32 + 2) fail($sformatf("lock held for %0d cycles with ck4 a quarter count a window fast", longest));
        end
      end
    join_any
    disable fork;
  endtask

  // ndiv change in lock with calibration skipped: lock falls on the write edge and stays low with
  // ck4 still at the old target
  task automatic case_ndiv_skip_cal();
    int taken;
    reset_design();
    write_register(CONTROL, 8'h00);
    write_register(CONTROL, ENABLE | SKIP_CAL | BAND_OVERRIDDEN | ICP_OVERRIDDEN);
    ck4_source = 1;
    @(posedge clk_ref);
    fork
      ideal_ck4(REF_PERIOD / 6.0, 3.0, 80 * 32 * 6);
      begin
        wait_lock(20 * 32, taken);
        if (!lock) fail("no lock with ck4 on target");
        else begin
          wait_cycles(5);
          @(negedge clk_ref);
          reg_we = 1'b1;
          reg_addr = NDIV;
          reg_wdata = 8'd3;
          @(posedge clk_ref);
          #1;
          if (ndiv != 2'd3) fail("ndiv not written");
          if (lock) fail("lock high after the edge that wrote ndiv");
          @(negedge clk_ref);
          reg_we = 1'b0;
          lock_seen = 1'b0;
          wait_cycles(40 * 32);
          if (lock_seen) fail("lock with ck4 at 6/7 of the new target");
        end
      end
    join_any
    disable fork;
  endtask

  // V7: Kv measured in the fastest band at ff with the ring scaled to run ck4 at 3.6 GHz at the
  // 0.40 V tap (the ring's top band at ff reaches 14.18 GHz, ck4 3.55 GHz), every ck4 edge
  // counted, then a search at the corner's own speed
  task automatic case_v7();
    int  taken;
    int  first;
    real fastest;
    reset_design();
    write_register(CONTROL, 8'h00);
    write_register(NDIV, 8'd3);
    #(3000000.0);
    probe_frequency(6'd0, 2'b10, fastest);
    fscale = 3.6e9 / fastest;
    $display("  band 0 at the 0.40 V tap: ck4 %0.3f GHz, ring scaled by %0.4f", fastest / 1e9, fscale);

    write_register(BAND_VALUE, 8'd0);
    write_register(CONTROL, ENABLE | RESTART_ON_LOSS | BAND_OVERRIDDEN);
    // inside the 128-cycle Kv window at the tap, after vint has settled
    while (!(preset_sel == 2'b10 && preset_en) && cycles < 8000) @(negedge clk_ref);
    wait_cycles(24);
    first = cycles;
    wait_cycles(112);
    check_counts(first, cycles - 1, "band 0 at the 0.40 V tap");
    begin
      int total = 0;
      for (int k = first; k < cycles; k++) total += bench_counts[k];
      fastest = real'(total) / real'(cycles - first) * F_REF;
    end
    $display("  ck4 in band 0 at the 0.40 V tap: %0.3f GHz", fastest / 1e9);
    if (fastest < 3.55e9) fail($sformatf("ck4 reached %0.3f GHz only, short of 3.55 GHz", fastest / 1e9));
    for (taken = 0; taken < 2000 && !cal_fail && !pump_en; taken++) @(negedge clk_ref);
    if (!cal_fail) fail("no cal_fail with band 0 held for N = 28");

    fscale = 1.0;
    write_register(CONTROL, CONTROL_RESET | RESTART);
    wait_lock(8000, taken);
    if (!lock) begin
      fail("no lock after the search");
      return;
    end
    check_held(4, 7);
    check_band(7);
  endtask

  // R5: trim at the rounding edges for Kvp/Kvi from 0.22 to 0.30. The nearest step must come out
  // for exact counts in both windows. With counts off by up to 2 either way the step must be within
  // one in the 256-cycle window. The 128-cycle window cannot promise that at N = 16, where
  // 7 + icp near 14 means a Kv count of only 23 to 27.
  task automatic case_r5();
    logic [7:0] ratios [3] = '{8'd56, 8'd67, 8'd76};
    foreach (ratios[r])
      for (int setting = 0; setting < 4; setting++)
        for (int long_window = 0; long_window < 2; long_window++) begin
          real target = TRIM_K / (real'(ratios[r]) / 256.0) * (4 + setting) * (long_window != 0 ? 2.0 : 1.0);
          for (int steps = 7; steps < 14; steps++) begin
            real rounding_edge = target / (steps + 0.5);
            for (int count = int'($ceil(rounding_edge - 2.0)); count <= int'($floor(rounding_edge + 2.0)); count++) begin
              real ideal = target / count;
              real clamped = ideal < 7.0 ? 7.0 : ideal > 14.0 ? 14.0 : ideal;
              real rounded;
              trim_diff = 13'(count);
              trim_ndiv = 2'(setting);
              trim_long = long_window[0];
              trim_ratio = ratios[r];
              #1;
              if (long_window != 0 && (7.0 + trim_icp - (steps + 0.5) > 1.0 || (steps + 0.5) - 7.0 - trim_icp > 1.0))
                fail($sformatf("icp %0d from count %0d at the edge %0d.5 (M %0d, ratio %0d/256)", trim_icp, count,
                               steps, 4 + setting, ratios[r]));
              rounded = $floor(clamped + 0.5);
              if (clamped - $floor(clamped) > 0.48 && clamped - $floor(clamped) < 0.52) rounded = 7.0 + trim_icp;
              if (7.0 + trim_icp != rounded)
                fail($sformatf("icp %0d from count %0d, the nearest is %0.0f (ideal %0.3f, ratio %0d/256)", trim_icp,
                               count, rounded - 7.0, ideal, ratios[r]));
            end
          end
        end
    cold_start(2);
  endtask

  string kind;

  // R8: the target 1 % inside the fastest band's reach at the 0.40 V tap, or the slowest band's at
  // the 0.25 V tap (lock, with vint between those taps), or 1 % outside (cal_fail). The reach is
  // the probe's frequency at the tap, and the model's ring is scaled to place it. With +params of
  // a ring whose curve bends away from a parabola below the taps (W6), the parabola through three
  // taps would promise a slow reach that the ring does not have.
  task automatic case_window_end();
    string window_end;
    real   margin, reach, target;
    int    taken;
    int    m = 4 + ndiv_setting;
    if (!$value$plusargs("end=%s", window_end)) $fatal(1, "+end=fast|slow missing");
    if (!$value$plusargs("margin=%f", margin)) $fatal(1, "+margin=X missing");
    if (window_end != "fast" && window_end != "slow") $fatal(1, "+end=%s is neither fast nor slow", window_end);
    target = m * F_REF;
    fscale = 1.0;
    reset_design();
    write_register(CONTROL, 8'h00);
    write_register(NDIV, 8'(ndiv_setting));
    #(3000000.0);
    if (window_end == "fast") begin
      probe_frequency(6'd0, 2'b10, reach);
      fscale = target * (1.0 + margin) / reach;
    end else begin
      probe_frequency(6'd63, 2'b00, reach);
      fscale = target * (1.0 - margin) / reach;
    end
    $display("  %s end: ring scaled by %0.4f, target %0.1f %% inside the window", window_end, fscale, 100.0 * margin);
    write_register(CONTROL, CONTROL_RESET);
    for (taken = 0; taken < 8000 && !lock && !cal_fail; taken++) @(negedge clk_ref);
    if (margin > 0.0) begin
      if (cal_fail) fail("cal_fail with the target inside the window");
      else if (!lock) fail("no lock with the target inside the window");
      else begin
        check_held(4, m);
        $display("  vint in lock %0.4f V", vint);
        if (vint < txpll_params::value("preset_low") || vint > txpll_params::value("preset_high"))
          fail($sformatf("lock with vint at %0.4f V, outside the outer taps", vint));
      end
    end else begin
      if (!cal_fail) fail("no cal_fail with the target outside the window");
      wait_cycles(500);
      if (lock_seen) fail("lock with the target outside the window");
    end
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "+case=NAME missing");
    void'($value$plusargs("ndiv=%d", ndiv_setting));
    void'($value$plusargs("fscale=%f", fscale));
    $display("case %s starts: ndiv %0d, reference phase %0d ps, f_scale %0.3f", case_name, ndiv_setting, phase_ps,
             fscale);
    if (!$value$plusargs("kind=%s", kind)) $fatal(1, "+kind=KIND missing");
    case (kind)
      "cold":         case_cold();
      "cal_fail":     case_cal_fail();
      "ndiv_change":  case_ndiv_change();
      "loss_restart": case_loss(1'b1);
      "loss_hold":    case_loss(1'b0);
      "registers":    case_registers();
      "skip_cal":     case_skip_cal();
      "lock_detect":  case_r7();
      "lock_edge":    case_w7();
      "ndiv_skip_cal": case_ndiv_skip_cal();
      "fastest_band": case_v7();
      "trim_edges":   case_r5();
      "window_end":   case_window_end();
      default:        fail($sformatf("unknown case kind %s", kind));
    endcase
    finish_case();
  end

endmodule
