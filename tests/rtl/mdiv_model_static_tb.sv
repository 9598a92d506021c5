`timescale 1ns / 1ps

module mdiv_model_static_tb;

  real iout, ik;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_done;
  logic [5:0] trim;

  always #500 clk = ~clk;

  mdiv_model #(.PARAMS("mdiv.params")) dut (
      .iin1(30e-6),
      .iin2(40e-6),
      .iin3(60e-6),
      .iref(50e-6),
      .clk,
      .rst_n,
      .cal_en(1'b0),
      .iout,
      .ik,
      .cal_done,
      .trim
  );

  // calibration off: the mid code from reset on, the inputs on the pins
  initial begin
    #2000 rst_n = 1'b1;
    #18000;
    $display("trim_code = %0d", trim);
    $display("iout_a = %.9g", iout);
    $finish(0);
  end

endmodule
