// A top that Verilator must refuse: the library build has to fail on it
module cosim_broken (
  input  logic [1:0] din,
  output logic [3:0] count
);

  assign count = din +;

endmodule
