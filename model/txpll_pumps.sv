`timescale 1ps/1fs
// Integral and proportional pumps as switched currents
module txpll_pumps (
  input  logic       up,
  input  logic       dn,
  input  logic       pump_en,
  input  logic [2:0] icp,
  input  real        vint,
  output real        i_int,
  output real        i_prop,
  output int         changes
);
  real ii_up, ii_dn, ii_slope, iu, ip_offset, ip_mismatch;
  real source, sink, ip;
  bit ready = 1'b0;

  initial begin
    ii_up = txpll_params::value("ii_up");
    ii_dn = txpll_params::value("ii_dn");
    ii_slope = txpll_params::value("ii_slope");
    iu = txpll_params::value("iu");
    ip_offset = txpll_params::value("ip_offset");
    ip_mismatch = txpll_params::value("ip_mismatch");
    i_int = 0.0;
    i_prop = 0.0;
    changes = 0;
    ready = 1'b1;
    update();
  end

  // The up-minus-down difference follows vint with ii_slope, split evenly between the two sources.
  task automatic update();
    if (!ready) return;
    if (pump_en && $isunknown(icp)) $error("icp unknown while the pumps are on");
    source = ii_up + 0.5 * ii_slope * (vint - 0.325);
    sink = ii_dn - 0.5 * ii_slope * (vint - 0.325);
    ip = ip_offset + (7.0 + real'(icp)) * iu;
    if (pump_en) begin
      i_int = (up ? source : 0.0) - (dn ? sink : 0.0);
      i_prop = (up ? ip * (1.0 + 0.5 * ip_mismatch) : 0.0) - (dn ? ip * (1.0 - 0.5 * ip_mismatch) : 0.0);
    end else begin
      i_int = 0.0;
      i_prop = 0.0;
    end
    changes = changes + 1;
  endtask

  always @(up or dn or pump_en or icp) update();
endmodule
