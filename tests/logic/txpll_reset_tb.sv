`timescale 1ps/1fs
// Reset test: every output of txpll_ctrl must be known at every clock edge once reset is asserted
module txpll_reset_tb;

  parameter logic SKIP_CAL = 1'b0;
  localparam int CYCLES = 3000;

  logic       clk_ref = 1'b0;
  logic       ck4 = 1'b0;
  logic       rst_n = 1'bx;
  logic [7:0] reg_rdata;
  logic [5:0] band;
  logic [2:0] icp;
  logic [1:0] ndiv, preset_sel;
  logic       pump_en, preset_en, lock, cal_fail, lol;
  logic [7:0] cycle_count;

  txpll_ctrl #(.SKIP_CAL(SKIP_CAL)) dut (
    .clk_ref, .rst_n, .ck4, .reg_we(1'b0), .reg_addr(4'h0), .reg_wdata(8'h00), .reg_rdata,
    .band, .icp, .ndiv, .pump_en, .preset_en, .preset_sel, .lock, .cal_fail, .lol, .cycle_count
  );

  always #2000 clk_ref = ~clk_ref;
  always #331 ck4 = ~ck4;

  // outputs that were ever unknown, one bit each
  localparam int OUTPUTS = 11;
  logic [OUTPUTS-1:0] unknown = '0;
  logic               checking = 1'b0;
  string names [OUTPUTS] = '{"reg_rdata", "band", "icp", "ndiv", "pump_en", "preset_en", "preset_sel",
                             "lock", "cal_fail", "lol", "cycle_count"};

  task automatic sample();
    logic [OUTPUTS-1:0] now;
    now = {^cycle_count === 1'bx, ^lol === 1'bx, ^cal_fail === 1'bx, ^lock === 1'bx,
           ^preset_sel === 1'bx, ^preset_en === 1'bx, ^pump_en === 1'bx, ^ndiv === 1'bx, ^icp === 1'bx,
           ^band === 1'bx, ^reg_rdata === 1'bx};
    unknown = unknown | now;
  endtask

  always @(posedge clk_ref) if (checking) sample();
  always @(negedge clk_ref) if (checking) sample();
  always @(posedge ck4) if (checking) sample();

  initial begin
    #1000 rst_n = 1'b0;
    #1000 checking = 1'b1;
    repeat (8) @(posedge clk_ref);
    #100 rst_n = 1'b1;
    repeat (CYCLES) @(posedge clk_ref);
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i]) $display("unknown output: %s", names[i]);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
