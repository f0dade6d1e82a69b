`timescale 1ns / 1ps

module lifecap_readout (
    input  logic        pd,
    input  logic [15:0] sel,
    input  logic        reset,
    input  logic        sample,
    input  logic        sample_wide,
    input  logic        hold,
    input  logic        ref_vref1,
    input  logic        ref_vcm,
    input  real         vref1,
    input  real         vcm,
    output real         vout
);

  localparam int UNITS = 16;
  localparam int DEFAULT_NOISE_SEED = 16180;

  // capacitances from +units=FILE
  real unit_c[UNITS];
  real feedback_c;

  // block-run figures from +blocks=FILE
  real gain;
  real offset_v;
  real parasitic_c;
  real feedback_wiring_c;
  real top_injection_c;
  real reset_injection_c;
  real hold_injection_c;
  real bottom_injection_c;
  real additive_v;
  real tau_s;
  real buffer_offset_v;
  real buffer_gain;

  // noise from +noise=FILE, sigma at each opening and of each held sample
  bit  noise_on;
  real unit_noise_v;
  real island_noise_v;
  real hold_low_noise_v;
  real hold_high_noise_v;
  int  seed;

  real settle_step_ns;
  int  protocol_errors = 0;

  // charge state of the half
  int  unit = -1;
  bit  high_half;
  real reference_v;
  real unit_charge;
  real sum_charge;
  real island_charge;
  real settle_from_v;
  real settle_to_v;
  real settle_start_ns;
  bit  settling = 1'b0;
  int  transfer_count = 0;

  // file reading
  task automatic read_figures(input string plusarg, input string names[], output real values[]);
    string path, name;
    int    handle, status;
    real   value;
    bit    found[];

    if (!$value$plusargs({plusarg, "=%s"}, path)) $fatal(1, "lifecap_readout: +%s=FILE not given", plusarg);
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "lifecap_readout: cannot open %s", path);
    values = new[names.size()];
    found  = new[names.size()];

    while (!$feof(handle)) begin
      status = $fscanf(handle, "%s %f\n", name, value);
      if (status == -1) break;
      if (status != 2) $fatal(1, "lifecap_readout: %s: unreadable line after %s", path, name);
      begin
        bit known = 1'b0;
        foreach (names[index]) begin
          if (names[index] == name) begin
            if (found[index]) $fatal(1, "lifecap_readout: %s: %s given twice", path, name);
            values[index] = value;
            found[index]  = 1'b1;
            known         = 1'b1;
          end
        end
        if (!known) $fatal(1, "lifecap_readout: %s: unknown name %s", path, name);
      end
    end
    $fclose(handle);

    foreach (names[index])
      if (!found[index]) $fatal(1, "lifecap_readout: %s: no %s", path, names[index]);
  endtask

  function automatic real gaussian();
    real first, second;
    first  = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    second = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  function automatic real draw(input real sigma);
    return noise_on ? sigma * gaussian() : 0.0;
  endfunction

  initial begin
    string unit_names[], block_names[], noise_names[], noise_path;
    real   values[];

    unit_names = new[UNITS + 1];
    for (int index = 0; index < UNITS; index++) unit_names[index] = $sformatf("unit%0d", index);
    unit_names[UNITS] = "feedback";
    read_figures("units", unit_names, values);
    for (int index = 0; index < UNITS; index++) unit_c[index] = values[index];
    feedback_c = values[UNITS];

    block_names = '{"gain", "offset_v", "parasitic_f", "feedback_wiring_f", "top_injection_c",
                    "reset_injection_c", "bottom_injection_c", "hold_injection_c", "additive_v", "tau_s",
                    "buffer_offset_v", "buffer_gain"};
    read_figures("blocks", block_names, values);
    gain               = values[0];
    offset_v           = values[1];
    parasitic_c        = values[2];
    feedback_wiring_c  = values[3];
    top_injection_c    = values[4];
    reset_injection_c  = values[5];
    bottom_injection_c = values[6];
    hold_injection_c   = values[7];
    additive_v         = values[8];
    tau_s              = values[9];
    buffer_offset_v    = values[10];
    buffer_gain        = values[11];

    foreach (unit_c[index])
      if (!(unit_c[index] > 0.0)) $fatal(1, "lifecap_readout: unit%0d = %g F", index, unit_c[index]);
    if (!(feedback_c > 0.0)) $fatal(1, "lifecap_readout: feedback = %g F", feedback_c);
    if (!(gain > 0.0) || !(tau_s > 0.0) || parasitic_c < 0.0 || !(buffer_gain > 0.0))
      $fatal(1, "lifecap_readout: gain %g, tau_s %g, parasitic_f %g, buffer_gain %g out of range",
             gain, tau_s, parasitic_c, buffer_gain);

    // noise is either sized from a file or switched off, never left to a default
    noise_on = $value$plusargs("noise=%s", noise_path);
    if (noise_on == $test$plusargs("noise_off"))
      $fatal(1, "lifecap_readout: give exactly one of +noise=FILE and +noise_off");
    unit_noise_v = 0.0;
    island_noise_v = 0.0;
    hold_low_noise_v = 0.0;
    hold_high_noise_v = 0.0;
    if (noise_on) begin
      noise_names = '{"unit_sample_uv", "island_reset_uv", "hold_low_uv", "hold_high_uv"};
      read_figures("noise", noise_names, values);
      unit_noise_v      = 1e-6 * values[0];
      island_noise_v    = 1e-6 * values[1];
      hold_low_noise_v  = 1e-6 * values[2];
      hold_high_noise_v = 1e-6 * values[3];
    end
    if (!$value$plusargs("seed=%d", seed)) seed = DEFAULT_NOISE_SEED;

    // The default step is a quarter tick, so a grid point falls on the end of tick 15, seven
    // ticks after the transfer starts, also in the last half, where hold stays high.
    if (!$value$plusargs("settle_step_ns=%f", settle_step_ns)) settle_step_ns = 15.625;
    if (!(settle_step_ns > 0.0)) $fatal(1, "lifecap_readout: settle_step_ns must be positive");

    vout = 0.0;
  end

  // OTA in its loop: v(sum) = vcm + Vos - (v(ota_out) - vcm) / A
  function automatic real reset_level();
    return vcm + offset_v * gain / (1.0 + gain);
  endfunction

  // Charge balance of the summing island, the feedback unit and its wiring to the OTA output, Cp
  // to ground and, once it has joined, the selected unit to its bottom plate; solved for the OTA
  // output.
  function automatic real island_output(input real charge, input real joined_c, input real bottom_v);
    real coupling_c, total_c;
    coupling_c = feedback_c + feedback_wiring_c;
    total_c = parasitic_c + coupling_c + joined_c;
    return (total_c * (vcm + offset_v + vcm / gain) - joined_c * bottom_v - charge)
           / (coupling_c + total_c / gain);
  endfunction

  function automatic real pin(input real ota_out);
    return vcm + buffer_offset_v + buffer_gain * (ota_out - vcm);
  endfunction

  function automatic real settled_output(input real now_ns);
    return settle_to_v + (settle_from_v - settle_to_v) * $exp(-(now_ns - settle_start_ns) * 1e-9 / tau_s);
  endfunction

  function automatic int selected_unit();
    int found = -1;
    for (int index = 0; index < UNITS; index++) begin
      if (sel[index]) begin
        if (found >= 0) begin
          protocol_errors++;
          $error("lifecap_readout: sel %b selects more than one unit", sel);
        end
        found = index;
      end
    end
    return found;
  endfunction

  // power-down: the buffer pulls the pin low
  always @(pd) begin
    settling = 1'b0;
    if (pd) begin
      unit = -1;
      vout = 0.0;
    end else if (reset) begin
      vout = pin(reset_level());
    end
  end

  // reset: feedback unit shorted, selected top plate on vcm
  always @(posedge reset) begin
    settling = 1'b0;
    unit = -1;
    if (!pd) vout = pin(reset_level());
  end

  // fall of reset: the selected top plate and the summing node are isolated together
  always @(negedge reset) begin
    if (!pd) begin
      // The first half after the wake count opens reset in tick 0 with the bottom plate off the
      // reference line. That opening measures nothing, and tick 1 resets the plates again.
      unit = sample ? selected_unit() : -1;
      high_half = ref_vref1;
      if (ref_vref1 && ref_vcm) begin
        protocol_errors++;
        $error("lifecap_readout: reference line on vref1 and vcm at once");
      end
      reference_v = ref_vref1 ? vref1 : vcm;

      // top plate of the unit at vcm, bottom plate on the reference line
      if (unit >= 0)
        unit_charge = unit_c[unit] * (vcm - reference_v) + top_injection_c + unit_c[unit] * draw(unit_noise_v);
      else
        unit_charge = 0.0;

      // summing node at the reset level, feedback unit discharged
      sum_charge = parasitic_c * reset_level() + reset_injection_c
                   + (feedback_c + feedback_wiring_c) * draw(island_noise_v);

      vout = pin(island_output(sum_charge, 0.0, 0.0));
    end
  end

  // hold, as sample falls: the top plate joins the summing node, and the bottom plate floats where
  // the opening reference switch left it; the closing hold gate's channel and the top plate's own
  // parasitic add their charge
  always @(posedge hold) begin
    if (!pd && unit >= 0 && !reset) begin
      island_charge = unit_charge + sum_charge + hold_injection_c;
      vout = pin(island_output(island_charge, unit_c[unit], reference_v + bottom_injection_c / unit_c[unit]));
    end
  end

  // fall of sample_wide: the bottom plate returns to vcm and the charge moves onto the feedback unit
  always @(negedge sample_wide) begin
    if (!pd && unit >= 0 && hold && !reset) begin
      settle_from_v   = vout;
      settle_to_v     = pin(island_output(island_charge, unit_c[unit], vcm))
                        + (high_half ? additive_v : 0.0)
                        + draw(high_half ? hold_high_noise_v : hold_low_noise_v);
      settle_start_ns = $realtime;
      settling        = 1'b1;
      transfer_count++;
    end
  end

  // end of hold: the output is frozen where the settling left it
  always @(negedge hold) begin
    if (settling) vout = settled_output($realtime);
    settling = 1'b0;
  end

  always begin
    int transfer;
    wait (settling);
    transfer = transfer_count;
    while (settling && transfer == transfer_count) begin
      #(settle_step_ns);
      if (settling && transfer == transfer_count) vout = settled_output($realtime);
    end
  end

endmodule
