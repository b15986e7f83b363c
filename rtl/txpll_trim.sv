// Proportional pump current from the measured integral gain and the ring's Kvp/Kvi
module txpll_trim #(
  parameter int CROSSOVER_KHZ = 6600
) (
  input  logic [12:0] kv_diff,
  input  logic [1:0]  ndiv,
  input  logic        kv_long,
  input  logic [7:0]  kv_ratio,
  output logic [2:0]  icp
);

  // Trim constant for a 128-cycle window and Kvp/Kvi = 1, times 16 x 256, with 2 pi as 710 / 113.
  // The ratio comes in as kv_ratio / 256, so it multiplies the count side instead of dividing K.
  localparam longint F_REF_KHZ      = 250000;
  localparam longint PRESET_SPAN_MV = 150;
  localparam longint IU_RP_MV       = 130;
  localparam longint K_NUMERATOR    = 16 * 256 * 710 * longint'(CROSSOVER_KHZ) * 128 * PRESET_SPAN_MV;
  localparam longint K_DENOMINATOR  = 113 * F_REF_KHZ * IU_RP_MV;
  localparam int     K_SCALED       = int'((K_NUMERATOR + K_DENOMINATOR / 2) / K_DENOMINATOR);

  // (7 + icp) = round(K M / (kv_diff x ratio)), clamped to 7..14
  logic [23:0] target;
  logic [20:0] weighted;
  logic [28:0] threshold [7];

  always_comb begin
    target   = 24'(K_SCALED) * 24'(4 + ndiv) * (kv_long ? 24'd2 : 24'd1);
    weighted = 21'(kv_diff) * 21'(kv_ratio);
    icp = '0;
    for (int j = 0; j < 7; j++) begin
      threshold[j] = 29'(15 + 2 * j) * 29'(weighted) * 29'd8;
      if (29'(target) >= threshold[j])
        icp = icp + 3'd1;
    end
  end

endmodule
