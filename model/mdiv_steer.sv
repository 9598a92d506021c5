`timescale 1ns / 1ps

module mdiv_steer_model #(
    // untyped, since icarus cannot pass a string-typed parameter down
    parameter PARAMS = "mdiv_steer.params"
) (
    input  real  core,
    input  logic sx,
    input  logic sy,
    input  logic cal_done,
    output logic p,
    output real  iout
);

  localparam BLOCK = "mdiv_steer";
  localparam int POINTS = 6;
  localparam int NAMES = 3 * POINTS;

  // slots of the parameter file
  localparam int TABLE = 0;
  localparam int SOURCE = POINTS;
  localparam int SINK = 2 * POINTS;

  function automatic string name_of(input int slot);
    if (slot < SOURCE) return $sformatf("table_a_%0d", slot - TABLE);
    if (slot < SINK) return $sformatf("source_%0d", slot - SOURCE);
    return $sformatf("sink_%0d", slot - SINK);
  endfunction

  `include "read_params.svh"

  initial begin
    read_params(PARAMS);
    check_table(PARAMS, TABLE);
    for (int k = SOURCE; k < NAMES; k++)
      if (values[k] <= 0) $fatal(1, "mdiv_steer model: %s holds a ratio that is not positive", PARAMS);
  end

  // p = sx xor sy, held at 0 until the calibration is done
  assign p = cal_done & (sx ^ sy);

  // iout = core * r_source(core) out of the pin for p = 0, core * r_sink(core) into it for p = 1
  assign iout = p ? -core * between(core, TABLE, SINK) : core * between(core, TABLE, SOURCE);

endmodule
