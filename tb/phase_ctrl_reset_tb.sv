// phase_ctrl out of reset with its inputs unknown.
module phase_ctrl_reset_tb #(
    parameter int I_UNITS = 0,   // select pins of the phase shifter per axis
    parameter int Q_UNITS = 0
);

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        load = 1'bx;
  logic [5:0]  code = 'x;
  logic [31:0] i_sel, q_sel;
  logic        i_neg, q_neg;

  phase_ctrl dut (.*);

  initial
    if ($bits(i_sel) != I_UNITS || $bits(q_sel) != Q_UNITS)
      $fatal(1, "phase_ctrl drives %0d and %0d selects, the phase shifter has %0d and %0d units",
             $bits(i_sel), $bits(q_sel), I_UNITS, Q_UNITS);

  always #10 clk = ~clk;

  int unknown = 0;
  int wrong = 0;

  // Outputs are read on every falling edge from the first one, with reset
  // low for three cycles and then released with load low and code unknown.
  task automatic sample;
    logic [65:0] outputs;
    outputs = {i_sel, q_sel, i_neg, q_neg};
    for (int bit_index = 0; bit_index < 66; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown++;
    if (outputs !== {32'hffff_ffff, 32'd0, 1'b0, 1'b0}) wrong++;
  endtask

  initial begin
    #1;
    repeat (3) begin
      @(negedge clk);
      sample();
    end
    rst_n = 1'b1;
    load = 1'b0;
    repeat (4) begin
      @(negedge clk);
      sample();
    end
    $display("unknown_bits = %0d", unknown);
    $display("reset_state_errors = %0d", wrong);
    $finish;
  end

endmodule
