`timescale 1ns/1ps

module lempf_ctrl_tb;

  logic [2:0] code;
  logic       pd;
  logic [5:1] en, en_b;
  logic [5:1] expected;
  integer     failures = 0;
  integer     seed = 32'h1e3f;

  lempf_ctrl dut (
    .code0(code[0]), .code1(code[1]), .code2(code[2]), .pd(pd),
    .en1(en[1]), .en2(en[2]), .en3(en[3]), .en4(en[4]), .en5(en[5]),
    .en1_b(en_b[1]), .en2_b(en_b[2]), .en3_b(en_b[3]), .en4_b(en_b[4]), .en5_b(en_b[5])
  );

  // reference model, units enabled per code
  function automatic logic [5:1] reference(input logic [2:0] code_in, input logic pd_in);
    if (pd_in)
      return 5'b00000;
    case (code_in)
      3'd0:    return 5'b00001;
      3'd1:    return 5'b00001;
      3'd2:    return 5'b00011;
      3'd3:    return 5'b00111;
      3'd4:    return 5'b01111;
      default: return 5'b11111;
    endcase
  endfunction

  task automatic check;
    #1;
    expected = reference(code, pd);
    if (en !== expected || en_b !== ~expected) begin
      failures++;
      $display("mismatch code=%0d pd=%b en=%b en_b=%b expected en=%b", code, pd, en, en_b, expected);
    end
  endtask

  initial begin
    // every input combination
    for (int vector = 0; vector < 16; vector++) begin
      {pd, code} = vector[3:0];
      check();
    end

    // random sequence
    for (int step = 0; step < 500; step++) begin
      {pd, code} = $random(seed);
      check();
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
