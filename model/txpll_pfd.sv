`timescale 1ps/1fs
// Phase-frequency detector with its reset delay t_on
module txpll_pfd (
  input  logic ref_clk,
  input  logic fb,
  output logic up,
  output logic dn
);
  real t_on_ps;
  logic clear;
  logic both;

  initial begin
    t_on_ps = txpll_params::value("t_on") * 1e12;
    if (t_on_ps <= 0.0) $fatal(1, "t_on must be positive");
    up = 1'b0;
    dn = 1'b0;
    clear = 1'b0;
  end

  always @(posedge ref_clk or posedge clear)
    if (clear) up <= 1'b0;
    else up <= 1'b1;

  always @(posedge fb or posedge clear)
    if (clear) dn <= 1'b0;
    else dn <= 1'b1;

  assign both = up & dn;

  // reset path delay
  always @(posedge both) clear <= #(t_on_ps) 1'b1;
  always @(negedge both) clear <= #(1.0) 1'b0;
endmodule
