`timescale 1ns / 1ps

module mdiv4q_model #(
    // untyped, since icarus cannot pass a string-typed parameter down
    parameter PARAMS = "mdiv.params",
    parameter RECT_PARAMS = "mdiv_rect.params",
    parameter STEER_PARAMS = "mdiv_steer.params",
    parameter real STEP_NS = 1.0
) (
    input  real        ix,
    input  real        iy,
    input  real        iz,
    input  real        iref,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    output real        iout,
    output real        ik,
    output logic       cal_done,
    output logic [5:0] trim,
    output logic       sx,
    output logic       sy
);

  real magnitude_x, magnitude_y, core_out;
  logic p;

  mdiv_rect_model #(
      .PARAMS (RECT_PARAMS),
      .STEP_NS(STEP_NS)
  ) rect_x (
      .pin(ix),
      .out(magnitude_x),
      .s  (sx)
  );

  mdiv_rect_model #(
      .PARAMS (RECT_PARAMS),
      .STEP_NS(STEP_NS)
  ) rect_y (
      .pin(iy),
      .out(magnitude_y),
      .s  (sy)
  );

  // the core as in cusp-mdiv, iz straight into iin3
  mdiv_model #(
      .PARAMS (PARAMS),
      .STEP_NS(STEP_NS)
  ) core (
      .iin1(magnitude_x),
      .iin2(magnitude_y),
      .iin3(iz),
      .iref,
      .clk,
      .rst_n,
      .cal_en,
      .iout(core_out),
      .ik,
      .cal_done,
      .trim
  );

  mdiv_steer_model #(.PARAMS(STEER_PARAMS)) steer (
      .core(core_out),
      .sx,
      .sy,
      .cal_done,
      .p,
      .iout
  );

endmodule
