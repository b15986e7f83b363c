`timescale 1ps/1fs
// Counter from ck4 to fb, dividing by M = 4 + ndiv
module txpll_div (
  input  logic       ck4,
  input  logic [1:0] ndiv,
  output logic       fb
);
  real delay_ps;
  logic [2:0] count;
  logic terminal;

  initial begin
    delay_ps = txpll_params::value("div_delay") * 1e12;
    if (delay_ps < 0.0) $fatal(1, "div_delay must not be negative");
  end

  initial begin
    count = 3'd0;
    terminal = 1'b0;
    fb = 1'b0;
  end

  always @(posedge ck4) begin
    assert (!$isunknown(ndiv)) else $error("ndiv unknown while the divider runs");
    if (count == 3'd0) count <= 3'(3 + ndiv);
    else count <= count - 3'd1;
    terminal <= count == 3'd0;
  end

  // one delayed assignment per edge
  always @(posedge terminal) fb <= #(delay_ps) 1'b1;
  always @(negedge terminal) fb <= #(delay_ps) 1'b0;
endmodule
