`timescale 1ns / 1ps

module mdiv_model #(
    // untyped, since icarus cannot pass a string-typed parameter down
    parameter PARAMS = "mdiv.params",
    parameter real   STEP_NS = 1.0
) (
    input  real        iin1,
    input  real        iin2,
    input  real        iin3,
    input  real        iref,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    output real        iout,
    output real        ik,
    output logic       cal_done,
    output logic [5:0] trim
);

  logic cmp;
  logic cal;
  logic cen;

  mdiv_cal logic_part (
      .clk,
      .rst_n,
      .cal_en,
      .cmp,
      .trim,
      .cal,
      .cen,
      .cal_done
  );

  mdiv_analog_model #(
      .PARAMS (PARAMS),
      .STEP_NS(STEP_NS)
  ) analog_part (
      .iin1,
      .iin2,
      .iin3,
      .iref,
      .clk,
      .cal,
      .cen,
      .trim,
      .cmp,
      .iout,
      .ik
  );

endmodule
