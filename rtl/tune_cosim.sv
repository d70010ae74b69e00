// Tuning loop for ngspice d_cosim

`timescale 1ns / 1ps

// Wrap the logic in one input and one output vector
// Verilator's vlnggen reorders ports, and d_cosim under Icarus needs the timescale above.
// ngspice maps the first node of each list to the vector's most significant bit, so an
// instance lists its nodes as
//   a1 [decision rst_n clk] [strobe integrate discharge enable done code2 code1 code0] model
module tune_cosim (
  input  logic [2:0] inputs,
  output logic [7:0] outputs
);

  tune u_tune (
    .clk      (inputs[0]),
    .rst_n    (inputs[1]),
    .decision (inputs[2]),
    .code     (outputs[2:0]),
    .done     (outputs[3]),
    .enable   (outputs[4]),
    .discharge(outputs[5]),
    .integrate(outputs[6]),
    .strobe   (outputs[7])
  );

endmodule
