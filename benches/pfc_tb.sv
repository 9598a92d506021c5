`timescale 1ns / 1ps

module pfc_tb;

  localparam real PEAK = 200e-6;
  localparam real LINE_HZ = 50.0;
  localparam real PI = 3.14159265358979;

  // error amplifier and feedforward currents, held over the half-cycle
  localparam real IIN2 = 60e-6;
  localparam real IIN3 = 100e-6;
  localparam real START_NS = 20000.0;

  real iin1 = 0.0;
  real iout, ik;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_done;
  logic [5:0] trim;
  int file;

  always #500 clk = ~clk;

  // a 20 ns loop step, about a fifth of the loop's time constant
  mdiv_model #(
      .PARAMS ("mdiv.params"),
      .STEP_NS(20.0)
  ) dut (
      .iin1,
      .iin2(IIN2),
      .iin3(IIN3),
      .iref(50e-6),
      .clk,
      .rst_n,
      .cal_en(1'b1),
      .iout,
      .ik,
      .cal_done,
      .trim
  );

  initial begin
    #4000 rst_n = 1'b1;
    #(START_NS - 4000);
    if (cal_done !== 1'b1) $fatal(1, "pfc: calibration not done at the start of the half-cycle");
    $display("trim_code = %0d", trim);

    // rectified line, one sample a microsecond
    file = $fopen("pfc.txt", "w");
    for (int k = 0; k <= 10000; k++) begin
      iin1 = PEAK * $abs($sin(2 * PI * LINE_HZ * k * 1e-6));
      #1000 $fdisplay(file, "%.9g %.9g %.9g %.9g %.9g", k * 1e-6, iin1, IIN2, IIN3, iout);
    end
    $fclose(file);
    $finish(0);
  end

endmodule
