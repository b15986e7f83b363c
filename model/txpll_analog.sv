`timescale 1ps/1fs
// Real-number model of the analog loop: detector, pumps, filter, ring and dividers
module txpll_analog (
  input  logic       ref_clk,
  input  logic [5:0] band,
  input  logic [2:0] icp,
  input  logic [1:0] ndiv,
  input  logic       pump_en,
  input  logic       preset_en,
  input  logic [1:0] preset_sel,
  input  real        f_scale,
  output logic       ck4,
  output logic       fb,
  output real        vint,
  output real        vprop
);
  logic up, dn;
  real i_int, i_prop;
  int changes, segment;
  real segment_time, segment_vint, segment_rate, segment_final, segment_tau, segment_vprop, segment_vprop_final;

  txpll_pfd detector (.ref_clk, .fb, .up, .dn);

  txpll_pumps pumps (.up, .dn, .pump_en, .icp, .vint, .i_int, .i_prop, .changes);

  txpll_lpf filter (
    .i_int, .i_prop, .changes, .preset_en, .preset_sel, .vint, .vprop,
    .segment, .segment_time, .segment_vint, .segment_rate, .segment_final, .segment_tau, .segment_vprop, .segment_vprop_final
  );

  txpll_ring ring (
    .band, .f_scale,
    .segment, .segment_time, .segment_vint, .segment_rate, .segment_final, .segment_tau, .segment_vprop, .segment_vprop_final,
    .ck4
  );

  txpll_div divider (.ck4, .ndiv, .fb);
endmodule
