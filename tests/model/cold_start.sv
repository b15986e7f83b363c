`timescale 1ps/1fs
// Cold start of the real logic around the real-number models: reset release, band search, Kv
// measurement, trim and lock at one divide ratio. Prints the lock time and the settled static
// phase error (fb minus the nearest reference edge, mean of the last 20 cycles). With +response=K
// the reference steps +step_ps earlier settle cycles after lock, and the reference and fb edges
// from four cycles before the step to K cycles after it are printed.
module cold_start;
  real period_ps, release_ps, locked_at, pumps_at, vint_sum, vprop_sum;
  localparam logic [3:0] NDIV_REGISTER = 4'h1;

  int ndiv_code, limit, settle, cycle, after_lock, samples, response;
  real step_ps, early_ps;
  bit recording = 1'b0;
  bit fb_recording = 1'b0;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic reg_we = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic [7:0] reg_rdata, cycle_count;
  logic [5:0] band;
  logic [2:0] icp;
  logic [1:0] ndiv, preset_sel;
  logic pump_en, preset_en, lock, cal_fail, lol, ck4, fb;
  real vint, vprop;
  real f_scale = 1.0;
  bit locked = 1'b0;
  realtime ref_times[$], fb_times[$];

  txpll_ctrl logic_block (
    .clk_ref(ref_clk), .rst_n, .ck4, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .band, .icp, .ndiv, .pump_en, .preset_en, .preset_sel, .lock, .cal_fail, .lol, .cycle_count
  );

  txpll_analog analog (.ref_clk, .band, .icp, .ndiv, .pump_en, .preset_en, .preset_sel, .f_scale, .ck4, .fb, .vint, .vprop);

  initial begin
    period_ps = 1e12 / txpll_params::value("f_ref");
    if (!$value$plusargs("ndiv=%d", ndiv_code)) $fatal(1, "no +ndiv=CODE given");
    if (!$value$plusargs("cycles=%d", limit)) limit = 4000;
    if (!$value$plusargs("settle=%d", settle)) settle = 1000;
    if (!$value$plusargs("response=%d", response)) response = 0;
    if (!$value$plusargs("step_ps=%g", step_ps)) step_ps = 0.0;
    if (response > 0 && settle < 8) $fatal(1, "+response needs +settle of 8 or more");
    release_ps = 10.0 * period_ps + 0.25 * period_ps;
  end

  // reference, first rising edge half a period in (later by +ref_offset_ps); a step shortens one
  // low phase
  initial begin
    real offset_ps;
    early_ps = 0.0;
    if (!$value$plusargs("ref_offset_ps=%g", offset_ps)) offset_ps = 0.0;
    #(period_ps / 2.0 + offset_ps);
    forever begin
      real low_ps;
      ref_clk = 1'b1;
      #(period_ps / 2.0);
      ref_clk = 1'b0;
      low_ps = period_ps / 2.0 - early_ps;
      early_ps = 0.0;
      #(low_ps);
    end
  end

  always @(posedge fb) if (fb_recording) $display("fb %.4f", $realtime);

  // Reset release, then the divide ratio through the register block. The write waits out the
  // logic's reset synchroniser and lands while the sequencer still waits for the ring.
  initial begin
    #(release_ps);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
    reg_addr = NDIV_REGISTER;
    reg_wdata = 8'(ndiv_code);
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  end

  always @(posedge pump_en) pumps_at = $realtime;

  // edges of the last cycles, for the static phase error
  always @(posedge ref_clk) begin
    ref_times.push_back($realtime);
    if (ref_times.size() > 24) void'(ref_times.pop_front());
  end
  always @(posedge fb) begin
    fb_times.push_back($realtime);
    if (fb_times.size() > 24) void'(fb_times.pop_front());
  end

  // fb minus the nearest reference edge, over the last 20 reference edges that have an fb edge on
  // both sides; 0 when there are too few edges
  function automatic real static_phase_error_ps(output int count);
    real sum = 0.0;
    count = 0;
    for (int r = 0; r < ref_times.size(); r++) begin
      real best = 1e30;
      bit after = 1'b0;
      foreach (fb_times[f]) begin
        real error = fb_times[f] - ref_times[r];
        if (error > 0.0) after = 1'b1;
        if ((error < 0.0 ? -error : error) < (best < 0.0 ? -best : best)) best = error;
      end
      if (after && fb_times[0] < ref_times[r] && count < 20) begin
        sum = sum + best;
        count = count + 1;
      end
    end
    return count > 0 ? sum / count : 0.0;
  endfunction

  // sequencer steps, on request
  bit trace;
  initial trace = $test$plusargs("trace");
  always @(logic_block.state)
    if (trace) $display("state %0d at %.3f us", logic_block.state, ($realtime - release_ps) / 1e6);

  // checks that need both the logic and the loop
  always @(posedge lock) assert (pump_en && !preset_en) else $error("lock raised before calibration ended");
  always @(band) assert (!lock) else $error("band moved to %0d while locked", band);

  always @(posedge ref_clk) begin
    cycle = cycle + 1;
    if (lock && !locked) begin
      locked = 1'b1;
      locked_at = $realtime;
    end
    if (locked) begin
      after_lock = after_lock + 1;
      if (after_lock > settle - 20) begin
        vint_sum = vint_sum + vint;
        vprop_sum = vprop_sum + vprop;
        samples = samples + 1;
      end
    end
    if (response > 0 && after_lock == settle - 5) fb_recording = 1'b1;
    if (response > 0 && after_lock == settle - 4) recording = 1'b1;
    if (recording) $display("ref %.4f", $realtime);
    if (response > 0 && after_lock == settle - 1) early_ps = step_ps;
    if (after_lock == settle + response || cycle == limit || cal_fail) begin
      int edges;
      real spe;
      spe = static_phase_error_ps(edges);
      $display("locked %0d", locked);
      $display("lock_s %.6e", locked ? (locked_at - release_ps) / 1e12 : -1.0);
      $display("calibrated_s %.6e", pump_en ? (pumps_at - release_ps) / 1e12 : -1.0);
      $display("kv_diff %0d", logic_block.kv_diff);
      $display("band %0d", band);
      $display("icp %0d", icp);
      $display("ndiv %0d", ndiv);
      $display("cal_fail %0d", cal_fail);
      $display("lol %0d", lol);
      $display("vint %.6f", samples > 0 ? vint_sum / samples : vint);
      $display("vprop %.6f", samples > 0 ? vprop_sum / samples : vprop);
      $display("cycles %0d", cycle);
      $display("spe_edges %0d", edges);
      if (locked) begin
        assert (edges == 20) else $error("%0d reference edges with fb on both sides, 20 needed", edges);
        $display("spe_ps %.4f", spe);
      end
      $finish;
    end
  end

  initial begin
    cycle = 0;
    after_lock = 0;
    samples = 0;
    vint_sum = 0.0;
    vprop_sum = 0.0;
  end
endmodule
