// txpll_ctrl for ngspice's d_cosim, with one input vector and one output vector. The logic skips
// its calibration and starts in RUN on the override codes. d_cosim holds every output at 0 until
// its first evaluation, so each control bit leaves as its difference from the reset level, and the
// deck inverts the bits whose line resets low. The lines are then right from time 0.
module txpll_cosim #(
  parameter int OVERRIDE_BAND = 32,
  parameter int OVERRIDE_ICP  = 3,
  parameter int OVERRIDE_NDIV = 2
) (
  input  logic [2:0]  din,
  output logic [20:0] dout
);

  // integers here, because vlnggen hands -G values to a shell that takes a sized literal's quote
  localparam logic [5:0] BAND = 6'(OVERRIDE_BAND);
  localparam logic [2:0] ICP  = 3'(OVERRIDE_ICP);
  localparam logic [1:0] NDIV = 2'(OVERRIDE_NDIV);
  localparam logic [14:0] RESET_LINES = {BAND, NDIV, ICP, 1'b1, 1'b0, 2'b01};

  logic [5:0] band;
  logic [2:0] icp;
  logic [1:0] ndiv;
  logic       pump_en, preset_en, lock;
  logic [1:0] preset_sel;
  logic [7:0] cycle_count;
  logic [7:0] reg_rdata;
  logic       cal_fail, lol;

  txpll_ctrl #(
    .SKIP_CAL(1'b1), .OVERRIDE_BAND(BAND), .OVERRIDE_ICP(ICP), .OVERRIDE_NDIV(NDIV)
  ) ctrl (
    .clk_ref(din[2]), .ck4(din[1]), .rst_n(din[0]),
    .reg_we(1'b0), .reg_addr(4'h0), .reg_wdata(8'h00), .reg_rdata,
    .band, .icp, .ndiv, .pump_en, .preset_en, .preset_sel, .lock, .cal_fail, .lol, .cycle_count
  );

  assign dout = {{band, ndiv, icp, pump_en, preset_en, preset_sel} ^ RESET_LINES, cycle_count[4:0], lock};

  // register read-back and status flags stay inside
  logic unused;
  assign unused = ^{reg_rdata, cal_fail, lol, cycle_count[7:5]};

endmodule
