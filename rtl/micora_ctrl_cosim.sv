// micora_ctrl as one input and one output vector, for ngspice's d_cosim under Icarus
`timescale 1ns / 1ps

// inputs = {trim_pins[3:0], vco, ref, en}, outputs = {trim[3:0], lock}, the MSB first in d_cosim's node lists
module micora_ctrl_cosim (
    input  logic [6:0] inputs,
    output logic [4:0] outputs
);

  micora_ctrl ctrl (
      .ref_clk(inputs[1]),
      .vco_clk(inputs[2]),
      .en(inputs[0]),
      .trim_pins(inputs[6:3]),
      .trim(outputs[4:1]),
      .lock(outputs[0])
  );

endmodule
