// phase_ctrl with vector ports for ngspice's d_cosim through Icarus.
`timescale 1ns / 1ps

// The Icarus shim hands over at most 32 bits a port and stalls on a wider
// one, so the selects leave on three ports. Within a port the first node of
// the A device is the most significant bit.
module phase_ctrl_cosim (
    input  logic [8:0]  pins,     // {clk, rst_n, load, code[5:0]}
    output logic [31:0] i_sel,
    output logic [31:0] q_sel,
    output logic [1:0]  signs     // {i_neg, q_neg}
);

  phase_ctrl dut (
      .clk   (pins[8]),
      .rst_n (pins[7]),
      .load  (pins[6]),
      .code  (pins[5:0]),
      .i_sel (i_sel),
      .q_sel (q_sel),
      .i_neg (signs[1]),
      .q_neg (signs[0])
  );

endmodule
