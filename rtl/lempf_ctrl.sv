module lempf_ctrl (
  input  logic code0,
  input  logic code1,
  input  logic code2,
  input  logic pd,
  output logic en1,
  output logic en2,
  output logic en3,
  output logic en4,
  output logic en5,
  output logic en1_b,
  output logic en2_b,
  output logic en3_b,
  output logic en4_b,
  output logic en5_b
);

  logic [2:0] code;
  logic [2:0] level;
  logic [5:1] unit_on;

  assign code = {code2, code1, code0};

  // effective code
  always_comb begin
    if (code == 3'd0)
      level = 3'd1;
    else if (code > 3'd5)
      level = 3'd5;
    else
      level = code;
  end

  // thermometer decode
  always_comb
    for (int k = 1; k <= 5; k++)
      unit_on[k] = level >= k;

  // power-down gating is the last operation, so pd = 1 gives known outputs
  // even when the code inputs are unknown
  assign en1 = ~pd & unit_on[1];
  assign en2 = ~pd & unit_on[2];
  assign en3 = ~pd & unit_on[3];
  assign en4 = ~pd & unit_on[4];
  assign en5 = ~pd & unit_on[5];

  assign en1_b = pd | ~unit_on[1];
  assign en2_b = pd | ~unit_on[2];
  assign en3_b = pd | ~unit_on[3];
  assign en4_b = pd | ~unit_on[4];
  assign en5_b = pd | ~unit_on[5];

endmodule
