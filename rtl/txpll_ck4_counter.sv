// Ring / 4 cycle counter, Gray coded for the crossing to the reference domain
module txpll_ck4_counter (
  input  logic       ck4,
  input  logic       rst_n,
  output logic [4:0] gray
);

  // This domain runs up to 3.6 GHz (ck4 of the ring's top band at ff), so it holds only a 5-bit
  // incrementer and one XOR rank. Five bits are enough because the reference domain reads the
  // count every 4 ns and sees at most 15 new counts.
  logic       rst_ck4_n;
  logic [4:0] binary;

  txpll_reset_sync reset_sync (.clk(ck4), .rst_n(rst_n), .rst_sync_n(rst_ck4_n));

  always_ff @(posedge ck4 or negedge rst_ck4_n)
    if (!rst_ck4_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 5'd1;
      gray   <= binary ^ (binary >> 1);
    end

endmodule
