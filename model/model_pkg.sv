// Loop model parameters and tables
package model_pkg;

  localparam int TABLE_POINTS = 5;
  localparam int BAND_BITS = 5;
  localparam int TAPS = 3;
  localparam int FILTER_PARTS = 3;
  localparam int LOCK_SWITCHES = 4;
  localparam int HOLD_SWITCHES = 4;
  localparam int PRESET_SWITCHES = 3;
  localparam int CHARGE_POINTS = 8;
  localparam int CURVE_POINTS = 8;

  // Reference period, over which the charge curve counts one cycle
  localparam real REFERENCE_PERIOD = 4e-9;

  // Names of a complete file, in the order of the contract
  string known_names[] = '{
    "vdd", "temp", "ring_volts", "ring_t0", "ring_unit", "ring_weights", "divider_max_hz",
    "pfd_reset_s", "pfd_skew_s", "pfd_near_early_s", "pfd_near_late_s",
    "pump_unit_a", "pump_offset", "pump_volts", "pump_up_scale", "pump_dn_scale", "pump_leak_a",
    "filter_r", "filter_r2a", "filter_c1", "filter_c2", "filter_r3", "filter_c3", "filter_c_mid",
    "filter_held", "filter_lock_r", "filter_hold_r", "filter_preset_r", "filter_trim_r",
    "follower_offset_v", "follower_slew_v_s", "follower_bandwidth_hz", "tap_volts",
    "frac_offset_s", "frac_charge_s"};

  // Fixed filter step between events, set by the harness
  real filter_step_s = 250e-12;

  // Monotone cubic through the table points
  // Beyond the ends the curve goes on with the end slope, or with a slope that
  // fades over `fade` volts when fade is positive, so that a ring table neither
  // stops nor runs away far outside its range.
  class curve;
    int count;
    real x[CURVE_POINTS];
    real y[CURVE_POINTS];
    real slope[CURVE_POINTS];
    real fade;

    function void fit(input real xs[$], input real ys[$], input real fade_v);
      real h[CURVE_POINTS-1];
      real secant[CURVE_POINTS-1];
      int last;
      count = xs.size();
      last = count - 1;
      fade = fade_v;
      for (int k = 0; k < count; k++) begin
        x[k] = xs[k];
        y[k] = ys[k];
      end
      for (int k = 0; k < last; k++) begin
        h[k] = x[k+1] - x[k];
        secant[k] = (y[k+1] - y[k]) / h[k];
      end

      // set inner slopes by the weighted harmonic mean
      for (int k = 1; k < last; k++)
        if (secant[k-1] * secant[k] <= 0.0)
          slope[k] = 0.0;
        else
          slope[k] = 3.0 * (h[k-1] + h[k])
                     / ((2.0 * h[k] + h[k-1]) / secant[k-1] + (h[k] + 2.0 * h[k-1]) / secant[k]);

      // set end slopes from three points, kept monotone
      slope[0] = end_slope(h[0], h[1], secant[0], secant[1]);
      slope[last] = end_slope(h[last-1], h[last-2], secant[last-1], secant[last-2]);
    endfunction

    static function real end_slope(input real h0, input real h1, input real d0, input real d1);
      real m;
      m = ((2.0 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
      if (m * d0 <= 0.0)
        return 0.0;
      if (d0 * d1 <= 0.0 && m * m > 9.0 * d0 * d0)
        return 3.0 * d0;
      return m;
    endfunction

    function real value(input real at);
      int k, last;
      real h, t, t2, t3;
      last = count - 1;
      if (at < x[0])
        return y[0] - slope[0] * beyond(x[0] - at);
      if (at > x[last])
        return y[last] + slope[last] * beyond(at - x[last]);
      k = 0;
      while (k < last - 1 && at > x[k+1])
        k++;
      h = x[k+1] - x[k];
      t = (at - x[k]) / h;
      t2 = t * t;
      t3 = t2 * t;
      return (2.0 * t3 - 3.0 * t2 + 1.0) * y[k] + (t3 - 2.0 * t2 + t) * h * slope[k]
             + (-2.0 * t3 + 3.0 * t2) * y[k+1] + (t3 - t2) * h * slope[k+1];
    endfunction

    function real beyond(input real distance);
      if (fade > 0.0)
        return fade * (1.0 - $exp(-distance / fade));
      return distance;
    endfunction
  endclass

  // Points of a table as a queue, for curve::fit
  function automatic void table_queue(input real values[TABLE_POINTS], output real points[$]);
    points.delete();
    for (int k = 0; k < TABLE_POINTS; k++)
      points.push_back(values[k]);
  endfunction

  // One operating condition, read from a parameter file
  class parameter_set;
    string path;
    real vdd;
    real temp;
    real ring_volts[TABLE_POINTS];
    real ring_t0[TABLE_POINTS];
    real ring_unit[TABLE_POINTS];
    real ring_weights[BAND_BITS];
    real divider_max_hz;
    real pfd_reset_s;
    real pfd_skew_s;
    real pfd_near_early_s;
    real pfd_near_late_s;
    real pump_unit_a;
    real pump_offset;
    real pump_volts[TABLE_POINTS];
    real pump_up_scale[TABLE_POINTS];
    real pump_dn_scale[TABLE_POINTS];
    real pump_leak_a;
    real filter_r;
    real filter_r2a;
    real filter_c1;
    real filter_c2;
    real filter_r3;
    real filter_c3;
    real filter_c_mid;
    real filter_held[FILTER_PARTS];
    real filter_lock_r[LOCK_SWITCHES];
    real filter_hold_r[HOLD_SWITCHES];
    real filter_preset_r[PRESET_SWITCHES];
    real filter_trim_r;
    real follower_offset_v;
    real follower_slew_v_s;
    real follower_bandwidth_hz;
    real tap_volts[TAPS];
    real frac_offset_s[CHARGE_POINTS];
    real frac_charge_s[CHARGE_POINTS];

    curve log_t0;
    curve log_unit;
    curve up_scale;
    curve dn_scale;
    curve charge;

    // Charge of the offset sink in one reference cycle, in seconds of up current
    real sink_s;

    function new();
      log_t0 = new;
      log_unit = new;
      up_scale = new;
      dn_scale = new;
      charge = new;
    endfunction

    // Values each name takes, 0 for an unknown name
    static function int count_of(input string name);
      case (name)
        "frac_offset_s", "frac_charge_s": return 8;
        "ring_volts", "ring_t0", "ring_unit", "ring_weights",
        "pump_volts", "pump_up_scale", "pump_dn_scale": return 5;
        "filter_lock_r", "filter_hold_r": return 4;
        "tap_volts", "filter_held", "filter_preset_r": return 3;
        "vdd", "temp", "divider_max_hz", "pfd_reset_s", "pfd_skew_s",
        "pfd_near_early_s", "pfd_near_late_s", "pump_unit_a", "pump_offset",
        "pump_leak_a", "filter_r", "filter_r2a", "filter_c1", "filter_c2",
        "filter_r3", "filter_c3", "filter_c_mid", "filter_trim_r", "follower_offset_v",
        "follower_slew_v_s", "follower_bandwidth_hz": return 1;
        default: return 0;
      endcase
    endfunction

    static function bit is_space(input byte c);
      return c == " " || c == "\t" || c == "\n" || c == "\r";
    endfunction

    static function bit is_digit(input byte c);
      return c >= "0" && c <= "9";
    endfunction

    // Accept a decimal number with an optional exponent, nothing else
    static function bit is_number(input string text);
      int k, digits, length;
      length = text.len();
      k = 0;
      digits = 0;
      if (k < length && (text[k] == "+" || text[k] == "-"))
        k++;
      while (k < length && is_digit(text[k])) begin
        k++;
        digits++;
      end
      if (k < length && text[k] == ".") begin
        k++;
        while (k < length && is_digit(text[k])) begin
          k++;
          digits++;
        end
      end
      if (digits == 0)
        return 0;
      if (k < length && (text[k] == "e" || text[k] == "E")) begin
        k++;
        if (k < length && (text[k] == "+" || text[k] == "-"))
          k++;
        digits = 0;
        while (k < length && is_digit(text[k])) begin
          k++;
          digits++;
        end
        if (digits == 0)
          return 0;
      end
      return k == length;
    endfunction

    // Read a parameter file, returning an empty string or the first error
    function string load(input string file_path);
      int fd, line_number, position, length;
      string line, token, name;
      string tokens[$];
      real values[string][$];

      path = file_path;
      fd = $fopen(file_path, "r");
      if (fd == 0)
        return $sformatf("%s: cannot open", file_path);
      line_number = 0;
      while (!$feof(fd)) begin
        line = "";
        if ($fgets(line, fd) == 0)
          break;
        line_number++;

        // split the line before any comment
        tokens.delete();
        token = "";
        length = line.len();
        for (position = 0; position < length && line[position] != "#"; position++)
          if (is_space(line[position])) begin
            if (token.len() > 0)
              tokens.push_back(token);
            token = "";
          end else
            token = {token, string'(line[position])};
        if (token.len() > 0)
          tokens.push_back(token);
        if (tokens.size() == 0)
          continue;

        // check the name, the count and every value
        name = tokens[0];
        if (count_of(name) == 0) begin
          $fclose(fd);
          return $sformatf("%s:%0d: unknown name %s", file_path, line_number, name);
        end
        if (values.exists(name)) begin
          $fclose(fd);
          return $sformatf("%s:%0d: %s given twice", file_path, line_number, name);
        end
        if (tokens.size() - 1 != count_of(name)) begin
          $fclose(fd);
          return $sformatf("%s:%0d: %s needs %0d values, found %0d", file_path, line_number,
                           name, count_of(name), tokens.size() - 1);
        end
        for (int k = 1; k < tokens.size(); k++) begin
          if (!is_number(tokens[k])) begin
            $fclose(fd);
            return $sformatf("%s:%0d: %s: %s is not a number", file_path, line_number, name, tokens[k]);
          end
          values[name].push_back(tokens[k].atoreal());
        end
      end
      $fclose(fd);

      // every name once
      foreach (known_names[k])
        if (!values.exists(known_names[k]))
          return $sformatf("%s: %s is missing", file_path, known_names[k]);

      vdd = values["vdd"][0];
      temp = values["temp"][0];
      for (int k = 0; k < TABLE_POINTS; k++) begin
        ring_volts[k] = values["ring_volts"][k];
        ring_t0[k] = values["ring_t0"][k];
        ring_unit[k] = values["ring_unit"][k];
        pump_volts[k] = values["pump_volts"][k];
        pump_up_scale[k] = values["pump_up_scale"][k];
        pump_dn_scale[k] = values["pump_dn_scale"][k];
      end
      for (int k = 0; k < BAND_BITS; k++)
        ring_weights[k] = values["ring_weights"][k];
      divider_max_hz = values["divider_max_hz"][0];
      pfd_reset_s = values["pfd_reset_s"][0];
      pfd_skew_s = values["pfd_skew_s"][0];
      pfd_near_early_s = values["pfd_near_early_s"][0];
      pfd_near_late_s = values["pfd_near_late_s"][0];
      pump_unit_a = values["pump_unit_a"][0];
      pump_offset = values["pump_offset"][0];
      pump_leak_a = values["pump_leak_a"][0];
      filter_r = values["filter_r"][0];
      filter_r2a = values["filter_r2a"][0];
      filter_c1 = values["filter_c1"][0];
      filter_c2 = values["filter_c2"][0];
      filter_r3 = values["filter_r3"][0];
      filter_c3 = values["filter_c3"][0];
      filter_c_mid = values["filter_c_mid"][0];
      for (int k = 0; k < FILTER_PARTS; k++)
        filter_held[k] = values["filter_held"][k];
      for (int k = 0; k < LOCK_SWITCHES; k++)
        filter_lock_r[k] = values["filter_lock_r"][k];
      for (int k = 0; k < HOLD_SWITCHES; k++)
        filter_hold_r[k] = values["filter_hold_r"][k];
      for (int k = 0; k < PRESET_SWITCHES; k++)
        filter_preset_r[k] = values["filter_preset_r"][k];
      filter_trim_r = values["filter_trim_r"][0];
      follower_offset_v = values["follower_offset_v"][0];
      follower_slew_v_s = values["follower_slew_v_s"][0];
      follower_bandwidth_hz = values["follower_bandwidth_hz"][0];
      for (int k = 0; k < TAPS; k++)
        tap_volts[k] = values["tap_volts"][k];
      for (int k = 0; k < CHARGE_POINTS; k++) begin
        frac_offset_s[k] = values["frac_offset_s"][k];
        frac_charge_s[k] = values["frac_charge_s"][k];
      end
      return check();
    endfunction

    // Refuse values that no block could have
    function string check();
      real log_t0_values[TABLE_POINTS];
      real log_unit_values[TABLE_POINTS];
      real xs[$];
      real ys[$];
      for (int k = 1; k < TABLE_POINTS; k++) begin
        if (ring_volts[k] <= ring_volts[k-1])
          return $sformatf("%s: ring_volts must rise", path);
        if (pump_volts[k] <= pump_volts[k-1])
          return $sformatf("%s: pump_volts must rise", path);
      end
      for (int k = 0; k < TABLE_POINTS; k++) begin
        if (ring_t0[k] <= 0.0 || ring_unit[k] <= 0.0)
          return $sformatf("%s: ring_t0 and ring_unit must be positive", path);
        if (pump_up_scale[k] < 0.0 || pump_dn_scale[k] < 0.0)
          return $sformatf("%s: pump scales must not be negative", path);
        log_t0_values[k] = $ln(ring_t0[k]);
        log_unit_values[k] = $ln(ring_unit[k]);
      end
      for (int k = 0; k < BAND_BITS; k++)
        if (ring_weights[k] < 0.0)
          return $sformatf("%s: ring_weights must not be negative", path);
      if (vdd <= 0.0 || divider_max_hz <= 0.0 || pump_unit_a <= 0.0)
        return $sformatf("%s: vdd, divider_max_hz and pump_unit_a must be positive", path);
      if (pfd_reset_s < 0.0)
        return $sformatf("%s: pfd_reset_s must not be negative", path);
      if (-abs(pfd_near_early_s) > pfd_near_late_s)
        return $sformatf("%s: the near window is empty", path);
      if (filter_r <= 0.0 || filter_r2a <= 0.0 || filter_r3 <= 0.0 || smallest_switch() <= 0.0)
        return $sformatf("%s: filter resistances must be positive", path);
      if (filter_c1 <= 0.0 || filter_c2 <= 0.0 || filter_c3 <= 0.0 || filter_c_mid <= 0.0)
        return $sformatf("%s: filter capacitances must be positive", path);
      foreach (filter_held[k])
        if (filter_held[k] <= 0.0 || filter_held[k] >= 1.0)
          return $sformatf("%s: held fractions must lie between 0 and 1", path);
      if (follower_slew_v_s <= 0.0 || follower_bandwidth_hz <= 0.0)
        return $sformatf("%s: follower slew and bandwidth must be positive", path);

      // The charge curve must rise with the lead, or the loop would push away
      // from its lock point. A falling curve is a sign slip in the fit.
      if (frac_offset_s[0] <= 0.0)
        return $sformatf("%s: frac_offset_s must be positive leads of the reference", path);
      for (int k = 1; k < CHARGE_POINTS; k++) begin
        if (frac_offset_s[k] <= frac_offset_s[k-1])
          return $sformatf("%s: frac_offset_s must rise", path);
        if (frac_charge_s[k] <= frac_charge_s[k-1])
          return $sformatf("%s: frac_charge_s must rise with the offset", path);
      end
      if (frac_charge_s[0] >= 0.0 || frac_charge_s[CHARGE_POINTS-1] <= 0.0)
        return $sformatf("%s: frac_charge_s must change sign within frac_offset_s", path);
      if (pfd_reset_s <= 0.0)
        return $sformatf("%s: the charge curve needs a positive pfd_reset_s", path);

      table_queue(ring_volts, xs);
      table_queue(log_t0_values, ys);
      log_t0.fit(xs, ys, 0.1);
      table_queue(log_unit_values, ys);
      log_unit.fit(xs, ys, 0.1);
      table_queue(pump_volts, xs);
      table_queue(pump_up_scale, ys);
      up_scale.fit(xs, ys, 0.0);
      table_queue(pump_dn_scale, ys);
      dn_scale.fit(xs, ys, 0.0);
      xs.delete();
      ys.delete();
      for (int k = 0; k < CHARGE_POINTS; k++) begin
        xs.push_back(frac_offset_s[k]);
        ys.push_back(frac_charge_s[k]);
      end
      charge.fit(xs, ys, 0.0);
      sink_s = sink_charge();
      return "";
    endfunction

    // Sink charge of a cycle: the curve's straight-line fit, less its value at zero lead
    // A pulse of zero width carries no up charge, so the line's intercept is
    // what the sink takes. The pump puts the rest of the curve into the
    // overlap of its pulses.
    function real sink_charge();
      real mean_x, mean_y, sum_xy, sum_xx;
      mean_x = 0.0;
      mean_y = 0.0;
      for (int k = 0; k < CHARGE_POINTS; k++) begin
        mean_x += frac_offset_s[k] / CHARGE_POINTS;
        mean_y += frac_charge_s[k] / CHARGE_POINTS;
      end
      sum_xy = 0.0;
      sum_xx = 0.0;
      for (int k = 0; k < CHARGE_POINTS; k++) begin
        sum_xy += (frac_offset_s[k] - mean_x) * (frac_charge_s[k] - mean_y);
        sum_xx += (frac_offset_s[k] - mean_x) * (frac_offset_s[k] - mean_x);
      end
      return sum_xy / sum_xx * mean_x - mean_y;
    endfunction

    // Smallest resistance of a filter switch
    function real smallest_switch();
      real smallest;
      smallest = filter_trim_r;
      foreach (filter_lock_r[k])
        smallest = filter_lock_r[k] < smallest ? filter_lock_r[k] : smallest;
      foreach (filter_hold_r[k])
        smallest = filter_hold_r[k] < smallest ? filter_hold_r[k] : smallest;
      foreach (filter_preset_r[k])
        smallest = filter_preset_r[k] < smallest ? filter_preset_r[k] : smallest;
      return smallest;
    endfunction

    static function real abs(input real value);
      return value < 0.0 ? -value : value;
    endfunction

    // Band weight of a code
    function real units(input logic [BAND_BITS-1:0] band);
      real sum;
      sum = 0.0;
      for (int k = 0; k < BAND_BITS; k++)
        if (band[k])
          sum += ring_weights[k];
      return sum;
    endfunction

    // Ring period at a control voltage, held between 0 and vdd
    function real ring_period(input real volts, input real band_units);
      real v;
      v = volts < 0.0 ? 0.0 : (volts > vdd ? vdd : volts);
      return $exp(log_t0.value(v)) + band_units * $exp(log_unit.value(v));
    endfunction

    // Control voltage that gives a period, by bisection over 0 to vdd
    function real control_for(input real period, input real band_units);
      real low, high, middle;
      low = 0.0;
      high = vdd;
      for (int k = 0; k < 60; k++) begin
        middle = 0.5 * (low + high);
        if (ring_period(middle, band_units) > period)
          low = middle;
        else
          high = middle;
      end
      return 0.5 * (low + high);
    endfunction

    // Pump currents, up and down, at a code and an output voltage
    function real up_current(input logic [4:0] code, input real volts);
      real scale;
      if (volts >= vdd)
        return 0.0;
      scale = up_scale.value(volts);
      return scale > 0.0 ? pump_unit_a * (pump_offset + real'(code)) * scale : 0.0;
    endfunction

    function real dn_current(input logic [4:0] code, input real volts);
      real scale;
      if (volts <= 0.0)
        return 0.0;
      scale = dn_scale.value(volts);
      return scale > 0.0 ? pump_unit_a * (pump_offset + real'(code)) * scale : 0.0;
    endfunction
  endclass

  // Parameters every block runs with, and a count of changes
  parameter_set active;
  int active_serial = 0;

  function automatic void make_active(input parameter_set set);
    active = set;
    active_serial++;
  endfunction

endpackage
