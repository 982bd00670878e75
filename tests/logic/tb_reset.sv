`timescale 1ns / 1ps

module tb_reset;

  logic [7:0] mode, good, ck;
  logic [7:0] rst_n;
  wire [7:0] en, held, run;

  // each strap and GOOD level, with CK known or not
  genvar i;
  for (i = 0; i < 8; i++) begin : power_up
    iw_strobe dut (.CK(ck[i]), .MODE(mode[i]), .RST_N(rst_n[i]), .GOOD(good[i]),
                   .EN(en[i]), .HELD(held[i]), .RUN(run[i]));
  end

  integer unknown_outputs = 0;

  task automatic count(input string when);
    for (int k = 0; k < 8; k++)
      foreach_output(when, k);
  endtask

  task automatic foreach_output(input string when, input int k);
    logic [2:0] outputs;
    outputs = {en[k], held[k], run[k]};
    for (int b = 0; b < 3; b++)
      if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown %s, %s: MODE %b GOOD %b CK %b, EN HELD RUN = %b",
                 when, b == 2 ? "EN" : b == 1 ? "HELD" : "RUN",
                 mode[k], good[k], ck[k], outputs);
      end
  endtask

  initial begin
    // supply up: registers and latch at x, every input unknown but the reset
    rst_n = '0;
    #10;
    mode = 8'b1010_1010;
    good = 8'b1100_1100;
    ck = 8'bxxxx_0000;
    #10;
    count("in reset");
    ck = '0;
    #10;
    count("in reset, CK at 0");
    // release with the supply good
    good = '1;
    #10;
    rst_n = '1;
    #10;
    count("after release");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
