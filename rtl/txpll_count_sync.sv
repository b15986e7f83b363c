// Gray count into the reference domain, and ck4 edges per reference cycle
module txpll_count_sync (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic [4:0] gray,
  output logic [4:0] delta
);

  logic [4:0] gray_meta, gray_sync, binary, previous;

  // gray to binary
  always_comb
    for (int i = 0; i < 5; i++)
      binary[i] = ^(gray_sync >> i);

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      previous  <= '0;
      delta     <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      previous  <= binary;
      delta     <= binary - previous;
    end

endmodule
