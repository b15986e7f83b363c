// Lock detector: 32-cycle windows of ck4 counts against 32 M, with the slip kept from pump enable
module txpll_lock_detect (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       clear,
  input  logic [4:0] delta,
  input  logic [1:0] ndiv,
  output logic       locked,
  output logic       loss,
  output logic [1:0] slip
);

  logic [4:0]  cycle;
  logic [9:0]  window_count;
  logic [1:0]  good_windows;
  logic [9:0]  window_total;
  logic [11:0] slip_next;
  logic        slip_small;

  assign window_total = window_count + 10'(delta);
  assign slip_next    = 12'($signed(slip)) + 12'(window_total) - 12'(32 * (4 + int'(ndiv)));
  assign slip_small   = ($signed(slip_next) >= -12'sd1) && ($signed(slip_next) <= 12'sd1);

  // Before lock a failing window starts the slip again, because div_count starts at any phase.
  // After lock the slip runs on, and 2 or more is a loss.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      cycle        <= '0;
      window_count <= '0;
      good_windows <= '0;
      slip         <= '0;
      locked       <= 1'b0;
      loss         <= 1'b0;
    end else if (clear) begin
      cycle        <= '0;
      window_count <= '0;
      good_windows <= '0;
      slip         <= '0;
      locked       <= 1'b0;
      loss         <= 1'b0;
    end else begin
      cycle <= cycle + 5'd1;
      loss  <= 1'b0;
      if (cycle != 5'd31)
        window_count <= window_total;
      else begin
        window_count <= '0;
        if (!slip_small) begin
          slip         <= '0;
          good_windows <= '0;
          loss         <= locked;
          locked       <= 1'b0;
        end else begin
          slip <= slip_next[1:0];
          if (!locked) begin
            good_windows <= good_windows + 2'd1;
            locked       <= good_windows == 2'd3;
          end
        end
      end
    end

endmodule
