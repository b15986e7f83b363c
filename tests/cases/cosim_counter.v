// Bit-order case for d_cosim: counts rising edges of din[1] while din[0] is high
module cosim_counter (
  input  logic [1:0] din,
  output logic [3:0] count
);

  always_ff @(posedge din[1])
    if (din[0])
      count <= count + 4'd1;

endmodule
