// Register block on the reference clock
module txpll_regs #(
  parameter logic       SKIP_CAL      = 1'b0,
  parameter logic [5:0] OVERRIDE_BAND = 6'd32,
  parameter logic [2:0] OVERRIDE_ICP  = 3'd3,
  parameter logic [1:0] OVERRIDE_NDIV = 2'd2,
  parameter logic [7:0] KV_RATIO
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  // control
  output logic       enable,
  output logic       restart_on_loss,
  output logic       band_override,
  output logic       icp_override,
  output logic       skip_cal,
  output logic       kv_long,
  output logic       restart,
  output logic       restart_write,
  output logic [1:0] ndiv,
  output logic       ndiv_changed,
  output logic [5:0] band_value,
  output logic [2:0] icp_value,
  output logic [7:0] startup_wait,
  output logic [7:0] preset_settle,
  output logic [7:0] band_settle,
  output logic [7:0] pull_in,
  output logic [7:0] kv_ratio,

  // status
  input  logic       lock,
  input  logic       loss,
  input  logic       cal_fail,
  input  logic [3:0] state,
  input  logic [5:0] band,
  input  logic [2:0] icp,
  input  logic [12:0] kv_diff,
  input  logic [1:0] slip,
  output logic       lol
);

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
  localparam logic [3:0] KV_RATIO_REG  = 4'hE;

  logic write_control, write_ndiv;

  assign write_control = reg_we && reg_addr == CONTROL;
  assign write_ndiv    = reg_we && reg_addr == NDIV;

  // Lock must fall on the edge that switches the divider, a cycle before the sequencer sees the
  // restart, so this one is taken straight from the write port.
  assign restart_write = (write_control && reg_wdata[7]) || (write_ndiv && reg_wdata[1:0] != ndiv);

  // writes
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      enable          <= 1'b1;
      restart_on_loss <= 1'b1;
      band_override   <= SKIP_CAL;
      icp_override    <= SKIP_CAL;
      skip_cal        <= SKIP_CAL;
      kv_long         <= 1'b0;
      restart         <= 1'b0;
      ndiv            <= OVERRIDE_NDIV;
      ndiv_changed    <= 1'b0;
      band_value      <= OVERRIDE_BAND;
      icp_value       <= OVERRIDE_ICP;
      startup_wait    <= 8'd4;
      preset_settle   <= 8'd4;
      band_settle     <= 8'd4;
      pull_in         <= 8'd0;
      kv_ratio        <= KV_RATIO;
      lol             <= 1'b0;
    end else begin
      restart      <= write_control && reg_wdata[7];
      ndiv_changed <= write_ndiv && reg_wdata[1:0] != ndiv;
      if (write_control)
        {kv_long, skip_cal, icp_override, band_override, restart_on_loss, enable} <= reg_wdata[5:0];
      if (write_ndiv)
        ndiv <= reg_wdata[1:0];
      if (reg_we && reg_addr == BAND_VALUE)
        band_value <= reg_wdata[5:0];
      if (reg_we && reg_addr == ICP_VALUE)
        icp_value <= reg_wdata[2:0];
      if (reg_we && reg_addr == STARTUP_WAIT)
        startup_wait <= reg_wdata;
      if (reg_we && reg_addr == PRESET_SETTLE)
        preset_settle <= reg_wdata;
      if (reg_we && reg_addr == BAND_SETTLE)
        band_settle <= reg_wdata;
      if (reg_we && reg_addr == PULL_IN)
        pull_in <= reg_wdata;
      if (reg_we && reg_addr == KV_RATIO_REG)
        kv_ratio <= reg_wdata;

      // A loss in the same cycle as the clearing write wins, so none is missed.
      if (loss)
        lol <= 1'b1;
      else if (reg_we && reg_addr == STATUS && reg_wdata[1])
        lol <= 1'b0;
    end

  // reads, one cycle after the address
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)
      reg_rdata <= '0;
    else
      case (reg_addr)
        CONTROL:       reg_rdata <= {2'b00, kv_long, skip_cal, icp_override, band_override, restart_on_loss, enable};
        NDIV:          reg_rdata <= {6'b0, ndiv};
        BAND_VALUE:    reg_rdata <= {2'b0, band_value};
        ICP_VALUE:     reg_rdata <= {5'b0, icp_value};
        STARTUP_WAIT:  reg_rdata <= startup_wait;
        PRESET_SETTLE: reg_rdata <= preset_settle;
        BAND_SETTLE:   reg_rdata <= band_settle;
        PULL_IN:       reg_rdata <= pull_in;
        STATUS:        reg_rdata <= {state, 1'b0, cal_fail, lol, lock};
        BAND:          reg_rdata <= {2'b0, band};
        ICP:           reg_rdata <= {5'b0, icp};
        KV_DIFF_LOW:   reg_rdata <= kv_diff[7:0];
        KV_DIFF_HIGH:  reg_rdata <= {{3{kv_diff[12]}}, kv_diff[12:8]};
        SLIP:          reg_rdata <= {{6{slip[1]}}, slip};
        KV_RATIO_REG:  reg_rdata <= kv_ratio;
        default:       reg_rdata <= '0;
      endcase

endmodule
