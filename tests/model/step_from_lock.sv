`timescale 1ps/1fs
// The real-number loop around the real logic started in lock from a given state, as the transistor
// runs start: the logic holds the calibrated codes from reset, and the reference steps +step_ps
// earlier from edge +step_cycle on. Prints every reference and fb rising edge.
module step_from_lock #(
  parameter logic [5:0] BAND = 6'd32,
  parameter logic [2:0] ICP  = 3'd3,
  parameter logic [1:0] NDIV = 2'd2
);
  real period_ps, first_ps, step_ps, next_ps;
  int step_cycle, cycles;

  logic ref_clk = 1'b0;
  logic boot = 1'b0;
  logic logic_clk;
  logic rst_n = 1'b0;
  logic [7:0] reg_rdata, cycle_count;
  logic [5:0] band;
  logic [2:0] icp;
  logic [1:0] ndiv, preset_sel;
  logic pump_en, preset_en, lock, cal_fail, lol, ck4, fb;
  real vint, vprop;
  real f_scale = 1.0;

  txpll_ctrl #(.SKIP_CAL(1'b1), .OVERRIDE_BAND(BAND), .OVERRIDE_ICP(ICP), .OVERRIDE_NDIV(NDIV)) logic_block (
    .clk_ref(logic_clk), .rst_n, .ck4, .reg_we(1'b0), .reg_addr(4'h0), .reg_wdata(8'h00), .reg_rdata,
    .band, .icp, .ndiv, .pump_en, .preset_en, .preset_sel, .lock, .cal_fail, .lol, .cycle_count
  );

  txpll_analog analog (.ref_clk, .band, .icp, .ndiv, .pump_en, .preset_en, .preset_sel, .f_scale, .ck4, .fb, .vint, .vprop);

  // The simulator starts every flop at 0 with no reset edge, so one clock pulse in reset loads the
  // reset values before the first reference edge.
  assign logic_clk = ref_clk | boot;

  initial begin
    #1 boot = 1'b1;
    #1 boot = 1'b0;
    #1;
    assert (pump_en && !preset_en && band == BAND && icp == ICP && ndiv == NDIV)
      else $error("the logic does not hold the calibrated codes from reset: pump_en %b preset_en %b band %0d icp %0d ndiv %0d", pump_en, preset_en, band, icp, ndiv);
  end

  initial begin
    period_ps = 1e12 / txpll_params::value("f_ref");
    if (!$value$plusargs("first_ps=%g", first_ps)) $fatal(1, "no +first_ps given");
    if (!$value$plusargs("step_ps=%g", step_ps)) $fatal(1, "no +step_ps given");
    if (!$value$plusargs("step_cycle=%d", step_cycle)) $fatal(1, "no +step_cycle given");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles given");
    if (first_ps < 2.0 * step_ps + 10.0) $fatal(1, "the first reference edge must come after the reset release");
    fork
      begin
        #(first_ps / 2.0);
        rst_n = 1'b1;
      end
      // reference edges on a fixed schedule
      for (int k = 0; k <= cycles; k++) begin
        next_ps = first_ps + real'(k) * period_ps - (k >= step_cycle ? step_ps : 0.0);
        #(next_ps - $realtime);
        ref_clk = 1'b1;
        $display("ref %.4f", $realtime);
        #(period_ps / 2.0);
        ref_clk = 1'b0;
      end
    join
    #(period_ps / 2.0);
    $finish;
  end

  always @(posedge fb) $display("fb %.4f", $realtime);

  always @(posedge ref_clk) begin
    assert (!$isunknown(cycle_count)) else $error("the logic's count is unknown");
    assert (!cal_fail && !lol) else $error("calibration failure or loss of lock flagged in the run");
  end
endmodule
