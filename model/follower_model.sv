// Class AB follower on the held capacitors
module follower_model
  import model_pkg::*;
(
  input  logic tap1,
  input  logic tap0,
  input  real  vin,
  input  real  sample_time,
  input  real  sample_span,
  input  int   sample_serial,
  output real  hold,
  output int   request
);

  real time_last = 0.0;
  real input_last = 0.0;
  logic [1:0] tap_applied = 2'b00;

  initial request = 0;

  function automatic real input_voltage(input logic [1:0] tap, input real node);
    return tap == 2'b00 ? node : active.tap_volts[tap - 1];
  endfunction

  // Move the output over one span, the input ramping from start to finish
  // The output slews while the error would ask for more than the slew rate,
  // and follows as a single pole after that. A ramp that outruns the slew
  // rate inside the linear part is not caught, since vctrl moves mV a cycle.
  function automatic real follow(input real start, input real finish, input real span, input real output_start);
    real omega, slew, ramp, level, error, left, slewing, direction, output_volts;
    omega = 2.0 * 3.14159265358979 * active.follower_bandwidth_hz;
    slew = active.follower_slew_v_s;
    ramp = (finish - start) / span;
    level = start + active.follower_offset_v;
    output_volts = output_start;
    left = span;

    // slew until the error falls within slew / omega
    error = level - output_volts;
    if (omega * (error < 0.0 ? -error : error) > slew) begin
      direction = error > 0.0 ? 1.0 : -1.0;
      slewing = (error - direction * slew / omega) / (direction * slew - ramp);
      if (slewing < 0.0 || slewing >= left) begin
        output_volts += direction * slew * left;
        return output_volts;
      end
      output_volts += direction * slew * slewing;
      level += ramp * slewing;
      left -= slewing;
    end

    // follow the ramp as a single pole
    return level + ramp * left - ramp / omega
           + (output_volts - level + ramp / omega) * $exp(-omega * left);
  endfunction

  // Start from a preset output
  function automatic void preset_all(input real volts);
    hold = volts;
    input_last = volts;
  endfunction

  always @(sample_serial) begin
    real finish;
    finish = input_voltage(tap_applied, vin);
    if (sample_span > 0.0 && sample_time > time_last)
      hold = follow(input_last, finish, sample_time - time_last, hold);
    time_last = sample_time;
    tap_applied = {tap1, tap0};
    input_last = input_voltage(tap_applied, vin);
  end

  // Ask for a sample when the input changes
  always @(tap1 or tap0)
    request++;

endmodule
