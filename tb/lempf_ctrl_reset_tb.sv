`timescale 1ns/1ps

module lempf_ctrl_reset_tb;

  logic [2:0] code;
  logic       pd = 1'b1;
  logic [5:1] en, en_b;
  integer     unknown_outputs = 0;

  lempf_ctrl dut (
    .code0(code[0]), .code1(code[1]), .code2(code[2]), .pd(pd),
    .en1(en[1]), .en2(en[2]), .en3(en[3]), .en4(en[4]), .en5(en[5]),
    .en1_b(en_b[1]), .en2_b(en_b[2]), .en3_b(en_b[3]), .en4_b(en_b[4]), .en5_b(en_b[5])
  );

  task automatic check;
    #1;
    for (int k = 1; k <= 5; k++) begin
      if (en[k] !== 1'b0)
        unknown_outputs++;
      if (en_b[k] !== 1'b1)
        unknown_outputs++;
    end
  endtask

  initial begin
    code = 3'bxxx;
    check();

    code = 3'bzzz;
    check();

    // single unknown bits among known ones
    for (int vector = 0; vector < 8; vector++)
      for (int bit_index = 0; bit_index < 3; bit_index++) begin
        code = vector[2:0];
        code[bit_index] = 1'bx;
        check();
        code[bit_index] = 1'bz;
        check();
      end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
