// Phase code to unit selects and signs of the vector-projection phase shifter.
module phase_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [5:0]  code,     // phase = code * 5.625 deg
    output logic [31:0] i_sel,    // I units steered to the output, thermometer from bit 0
    output logic [31:0] q_sel,
    output logic        i_neg,    // selected I units steer to the crossed pair
    output logic        q_neg
);

  // WEIGHT TABLE
  // cos and sin weights of k * 5.625 deg within a quadrant: the integer pair
  // of amplitude 29.7 to 32.5 units nearest in phase (0.185 deg at most,
  // 0.73 dB of amplitude ripple).
  logic [5:0] cos_weight, sin_weight;

  always_comb begin
    case (code[3:0])
      4'd0:  begin cos_weight = 6'd32; sin_weight = 6'd0;  end
      4'd1:  begin cos_weight = 6'd30; sin_weight = 6'd3;  end
      4'd2:  begin cos_weight = 6'd30; sin_weight = 6'd6;  end
      4'd3:  begin cos_weight = 6'd30; sin_weight = 6'd9;  end
      4'd4:  begin cos_weight = 6'd29; sin_weight = 6'd12; end
      4'd5:  begin cos_weight = 6'd28; sin_weight = 6'd15; end
      4'd6:  begin cos_weight = 6'd27; sin_weight = 6'd18; end
      4'd7:  begin cos_weight = 6'd23; sin_weight = 6'd19; end
      4'd8:  begin cos_weight = 6'd22; sin_weight = 6'd22; end
      4'd9:  begin cos_weight = 6'd19; sin_weight = 6'd23; end
      4'd10: begin cos_weight = 6'd18; sin_weight = 6'd27; end
      4'd11: begin cos_weight = 6'd15; sin_weight = 6'd28; end
      4'd12: begin cos_weight = 6'd12; sin_weight = 6'd29; end
      4'd13: begin cos_weight = 6'd9;  sin_weight = 6'd30; end
      4'd14: begin cos_weight = 6'd6;  sin_weight = 6'd30; end
      default: begin cos_weight = 6'd3; sin_weight = 6'd30; end
    endcase
  end

  // QUADRANT
  // (I, Q) is (c, s), (-s, c), (-c, -s) or (s, -c) for quadrants 0 to 3.
  logic [5:0] i_weight, q_weight;
  logic       i_negative, q_negative;

  always_comb begin
    i_weight   = code[4] ? sin_weight : cos_weight;
    q_weight   = code[4] ? cos_weight : sin_weight;
    i_negative = code[5] ^ code[4];
    q_negative = code[5];
  end

  function automatic logic [31:0] thermometer(input logic [5:0] weight);
    for (int unit = 0; unit < 32; unit++)
      thermometer[unit] = unit < weight;
  endfunction

  // OUTPUT REGISTER
  // Every select and sign changes on the same edge, so a code step never
  // passes through another phase.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      i_sel <= 32'hffff_ffff;
      q_sel <= '0;
      i_neg <= 1'b0;
      q_neg <= 1'b0;
    end else if (load) begin
      i_sel <= thermometer(i_weight);
      q_sel <= thermometer(q_weight);
      i_neg <= i_negative;
      q_neg <= q_negative;
    end
  end

endmodule
