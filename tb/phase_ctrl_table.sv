// Prints the selects and signs that phase_ctrl drives for every code, one line a code.
module phase_ctrl_table;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        load = 1'b0;
  logic [5:0]  code = '0;
  logic [31:0] i_sel, q_sel;
  logic        i_neg, q_neg;

  phase_ctrl dut (.*);

  always #10 clk = ~clk;

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    load = 1'b1;
    for (int value = 0; value < 64; value++) begin
      code = value[5:0];
      @(negedge clk);
      $display("code %0d %b %b %b %b", value, i_sel, q_sel, i_neg, q_neg);
    end
    $finish;
  end

endmodule
