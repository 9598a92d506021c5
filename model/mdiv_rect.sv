`timescale 1ns / 1ps

module mdiv_rect_model #(
    // untyped, since icarus cannot pass a string-typed parameter down
    parameter PARAMS = "mdiv_rect.params",
    parameter real   STEP_NS = 1.0
) (
    input  real  pin,
    output real  out,
    output logic s
);

  localparam BLOCK = "mdiv_rect";
  localparam int POINTS = 6;
  localparam int NAMES = 3 * POINTS + 4;

  // slots of the parameter file
  localparam int TABLE = 0;
  localparam int POSITIVE = POINTS;
  localparam int NEGATIVE = 2 * POINTS;
  localparam int CROSS_POSITIVE = 3 * POINTS;
  localparam int CROSS_NEGATIVE = 3 * POINTS + 1;
  localparam int SIGN_ON = 3 * POINTS + 2;
  localparam int SIGN_OFF = 3 * POINTS + 3;

  function automatic string name_of(input int slot);
    if (slot < POSITIVE) return $sformatf("table_a_%0d", slot - TABLE);
    if (slot < NEGATIVE) return $sformatf("positive_%0d", slot - POSITIVE);
    if (slot < CROSS_POSITIVE) return $sformatf("negative_%0d", slot - NEGATIVE);
    case (slot)
      CROSS_POSITIVE: return "cross_positive_as2";
      CROSS_NEGATIVE: return "cross_negative_as2";
      SIGN_ON: return "sign_on_a";
      default: return "sign_off_a";
    endcase
  endfunction

  `include "read_params.svh"

  function automatic int polarity(input real current);
    return current > 0 ? 1 : (current < 0 ? -1 : 0);
  endfunction

  // out = |pin| * r(|pin|), with r taken from the half that carries the sign
  function automatic real magnitude(input real current);
    if (current > 0) return current * between(current, TABLE, POSITIVE);
    return -current * between(-current, TABLE, NEGATIVE);
  endfunction

  // side: sign of the last input that was not zero; half: the follower that conducts (+1 pmos,
  // -1 nmos), 0 while the amplifier output crosses the gap between the follower gates
  int side, half;
  real charge, travel, limit;

  initial begin
    read_params(PARAMS);
    check_table(PARAMS, TABLE);
    if (values[CROSS_POSITIVE] < 0 || values[CROSS_NEGATIVE] < 0 || values[SIGN_ON] >= values[SIGN_OFF])
      $fatal(1, "mdiv_rect model: %s holds a value out of range", PARAMS);
    for (int k = POSITIVE; k < CROSS_POSITIVE; k++)
      if (values[k] <= 0) $fatal(1, "mdiv_rect model: %s holds a ratio that is not positive", PARAMS);
    side = 0;
    half = 0;
    charge = 0;
    travel = 0;
    s = 1'b0;
    forever begin
      #(STEP_NS);

      // zero crossing: both followers off, the pin takes the input on its capacitance
      if (polarity(pin) != 0 && polarity(pin) != side) begin
        side = polarity(pin);
        half = 0;
        charge = 0;
        travel = 0;
      end

      // the amplifier's travel is its integral of the pin's charge; the new half conducts once
      // the double integral of the input reaches C_pin * V_gap / w_u
      if (half == 0 && side != 0) begin
        charge += pin * STEP_NS * 1e-9;
        travel += charge * STEP_NS * 1e-9;
        limit = side > 0 ? values[CROSS_POSITIVE] : values[CROSS_NEGATIVE];
        if (side * travel >= limit) half = side;
      end

      // sign comparator with hysteresis, high while the input flows out of the pin
      if (pin < values[SIGN_ON]) s = 1'b1;
      else if (pin > values[SIGN_OFF]) s = 1'b0;
    end
  end

  assign out = (half != 0 && polarity(pin) == half) ? magnitude(pin) : 0.0;

endmodule
