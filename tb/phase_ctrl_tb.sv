// Every code of phase_ctrl against a model of its weight table.
module phase_ctrl_tb #(
    parameter int I_UNITS = 0,   // select pins of the phase shifter per axis
    parameter int Q_UNITS = 0
);

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        load = 1'b0;
  logic [5:0]  code = '0;
  logic [31:0] i_sel, q_sel;
  logic        i_neg, q_neg;

  phase_ctrl dut (.*);

  initial
    if ($bits(i_sel) != I_UNITS || $bits(q_sel) != Q_UNITS)
      $fatal(1, "phase_ctrl drives %0d and %0d selects, the phase shifter has %0d and %0d units",
             $bits(i_sel), $bits(q_sel), I_UNITS, Q_UNITS);

  always #10 clk = ~clk;   // 50 MHz

  // MODEL
  // The integer pair of amplitude 29.7 to 32.5 units nearest in phase to
  // k * 5.625 deg, the larger amplitude on a tie, then rotated by quadrant.
  localparam real PI = 3.14159265358979;

  function automatic logic [11:0] nearest_pair(input int k);   // {cos weight, sin weight}
    real phase, error, best_error, amplitude, best_amplitude;
    logic [11:0] pair;
    phase = k * PI / 32.0;
    best_error = 1.0e9;
    best_amplitude = 0.0;
    for (int a = 0; a <= 32; a++)
      for (int b = 0; b <= 32; b++) begin
        amplitude = $sqrt(a * a + b * b);
        if (amplitude < 29.7 || amplitude > 32.5) continue;
        error = $atan2(b, a) - phase;
        if (error < 0.0) error = -error;
        if (error < best_error - 1.0e-12 || (error < best_error + 1.0e-12 && amplitude > best_amplitude)) begin
          best_error = error;
          best_amplitude = amplitude;
          pair = {a[5:0], b[5:0]};
        end
      end
    return pair;
  endfunction

  function automatic logic [31:0] units(input int weight);
    return weight == 0 ? 32'd0 : 32'hffff_ffff >> (32 - weight);
  endfunction

  int failures = 0;
  int cos_weight = 0, sin_weight = 0, i_weight, q_weight;
  logic i_negative, q_negative;

  task automatic check(input int value);
    {cos_weight[5:0], sin_weight[5:0]} = nearest_pair(value % 16);
    case (value / 16)
      0: begin i_weight = cos_weight; q_weight = sin_weight; i_negative = 0; q_negative = 0; end
      1: begin i_weight = sin_weight; q_weight = cos_weight; i_negative = 1; q_negative = 0; end
      2: begin i_weight = cos_weight; q_weight = sin_weight; i_negative = 1; q_negative = 1; end
      default: begin i_weight = sin_weight; q_weight = cos_weight; i_negative = 0; q_negative = 1; end
    endcase
    // the sign of an axis with no unit selected steers nothing
    if (i_sel !== units(i_weight) || q_sel !== units(q_weight)
        || (i_weight != 0 && i_neg !== i_negative) || (q_weight != 0 && q_neg !== q_negative)) begin
      failures++;
      $display("code %0d: i_sel %h q_sel %h i_neg %b q_neg %b, expected %h %h %b %b", value, i_sel, q_sel,
               i_neg, q_neg, units(i_weight), units(q_weight), i_negative, q_negative);
    end
  endtask

  // STIMULUS
  // Each code is loaded on one edge, held through a second edge with load
  // low, and checked after both.
  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int value = 0; value < 64; value++) begin
      @(negedge clk);
      code = value[5:0];
      load = 1'b1;
      @(negedge clk);
      load = 1'b0;
      code = ~value[5:0];
      check(value);
      @(negedge clk);
      check(value);
    end
    $display("codes = 64");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
