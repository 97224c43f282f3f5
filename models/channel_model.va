// ==============================================================================
// channel_model.va  Behavioural recording channel for long records
// ==============================================================================

`include "disciplines.vams"
`include "constants.vams"

// vpr is ignored, as the servo level it sets is part of the fitted corners.
// iref is loaded by a resistor to vss in place of the bias diode.

module channel_model(vdd, vss, in, vref, vpr, iref, lfp, settle, ovl, under, out);
inout vdd, vss, in, vref, vpr, iref, lfp, settle, ovl, under, out;
electrical vdd, vss, in, vref, vpr, iref, lfp, settle, ovl, under, out;

// Internal states, each a deviation in volts from the simulator ground
electrical stage;        // preamp output vo1, less vref
electrical bottom;       // bottom plate of C_lfp
electrical buffered;     // buffer output, less vref
electrical integrator;   // servo integrator vint, from its level at rest
electrical servo;        // injection gate vlp, less vref
electrical noise;        // input-referred noise voltage
electrical high_state;   // ovl comparator, 0 to 1
electrical low_state;    // under comparator, 0 to 1

// ------------------------------------------------------------------------------
// Parameters
// ------------------------------------------------------------------------------
// The defaults are the block fit at ff_hot_low (ff, 1.08 V, 70 C) of the
// preamp before its injection tail change. The present preamp's block run
// finds no operating point there, and its channel supply rejection at that
// corner is within 0.2 dB of rejection_db.

// preamp
parameter real feedback_ratio                  = 6.074e-3   from (0:1);   // V/V, R1 / (R1 + R2)
parameter real divider_resistance              = 4.781e5    from (0:inf); // Ohm, R1 + R2, out to vref
parameter real transconductance_full           = 1.25e-4    from (0:inf); // S, input pair at its centre
parameter real transconductance_lfp            = 8.501e-6   from (0:inf); // S
parameter real pair_limit_full                 = 1.155e-5   from (0:inf); // A, input pair, tanh limit
parameter real pair_limit_lfp                  = 1.456e-6   from (0:inf); // A
parameter real output_current_full             = 6.926e-6   from (0:inf); // A, largest vo1 current
parameter real output_current_lfp              = 5.784e-7   from (0:inf); // A
parameter real output_knee_full                = 5.2        from [1:inf); // sharpness of that limit
parameter real output_knee_lfp                 = 2.925      from [1:inf);
parameter real input_offset_full               = -2.614e-3;               // V, in less vref at balance
parameter real input_offset_lfp                = -0.0121;                 // V
parameter real input_bias_full                 = -1.532e-10;              // A, gate current into in
parameter real input_bias_lfp                  = 9.061e-11;               // A
parameter real input_capacitance               = 1.848e-13  from [0:inf); // F, in to vref
parameter real output_conductance_full         = 2.22e-8    from (0:inf); // S at vo1
parameter real output_conductance_lfp          = 4.021e-9   from (0:inf); // S
parameter real capacitance_band                = 1.185e-11  from (0:inf); // F, C_band at vo1
parameter real capacitance_lfp                 = 1.883e-11  from [0:inf); // F, C_lfp added by lfp

// buffer
parameter real buffer_gain                     = 1.001      from (0:inf); // V/V
parameter real buffer_bandwidth_full           = 1.942e6    from (0:inf); // Hz
parameter real buffer_bandwidth_lfp            = 6.314e5    from (0:inf); // Hz
parameter real output_low                      = 0.01097    from [0:inf); // V above vss
parameter real output_high                     = 1.045      from (0:inf); // V above vss
parameter real output_resistance               = 201.5      from (0:inf); // Ohm

// servo
parameter real injection_transconductance_full = 2.921e-5   from (0:inf); // S, injection pair at its centre
parameter real injection_transconductance_lfp  = 1.815e-6   from (0:inf); // S
parameter real injection_limit_full            = 1.58e-5    from (0:inf); // A, injection pair, tanh limit
parameter real injection_limit_lfp             = 1.292e-6   from (0:inf); // A
parameter real servo_gain_full                 = 8.671      from (0:inf); // V/V, out to vint at DC, settle low
parameter real servo_gain_lfp                  = 9.759      from (0:inf); // V/V
parameter real servo_corner_full               = 2.198e-3   from (0:inf); // Hz, R_p C_int with the leakage at vint
parameter real servo_corner_lfp                = 2.574e-3   from (0:inf); // Hz
parameter real hold_gain_full                  = 4.658      from (0:inf); // V/V, ovl high, settle low
parameter real hold_gain_lfp                   = 6.491      from (0:inf); // V/V
parameter real hold_corner_full                = 1.309e-3   from (0:inf); // Hz
parameter real hold_corner_lfp                 = 1.407e-3   from (0:inf); // Hz
parameter real settle_gain_full                = 8.602      from (0:inf); // V/V, settle high
parameter real settle_gain_lfp                 = 9.905      from (0:inf); // V/V
parameter real settle_corner_full              = 674.5      from (0:inf); // Hz, amplifier and switch into C_int
parameter real settle_corner_lfp               = 763.2      from (0:inf); // Hz
parameter real follower_gain_full              = 0.7311     from (0:inf); // V/V, vint to vlp at DC, gate loaded
parameter real follower_gain_lfp               = 0.6364     from (0:inf); // V/V
parameter real lowpass_corner_full             = 1.299      from (0:inf); // Hz, R_lp C_lp
parameter real lowpass_corner_lfp              = 0.851      from (0:inf); // Hz
parameter real servo_offset_full               = 0.02062;                 // V, out less vref with the servo at rest
parameter real servo_offset_lfp                = 3.616e-3;                // V
parameter real servo_level_full                = -0.1494;                 // V, vlp less vref at rest, vref nominal
parameter real servo_level_lfp                 = -0.117;                  // V

// window comparators, thresholds from vref
parameter real overload_set                    = 0.4075     from (0:inf); // V, ovl rises above
parameter real overload_clear                  = 0.3675     from (0:inf); // V, ovl falls below
parameter real under_set                       = 0.1745     from (0:inf); // V, under rises below minus
parameter real under_clear                     = 0.1455     from (0:inf); // V, under falls above minus
parameter real comparator_width                = 2e-3       from (0:inf); // V
parameter real comparator_time                 = 1e-6       from (0:inf); // s
parameter real logic_resistance                = 1000       from (0:inf); // Ohm, ovl and under
parameter real logic_width                     = 0.02       from (0:inf); // V, lfp and settle

// noise, input-referred
parameter real noise_white_full                = 1.594e-15  from [0:inf); // V^2/Hz
parameter real noise_flicker_full              = 2.99e-12   from [0:inf); // V^2, density times f
parameter real noise_white_lfp                 = 3.186e-14  from [0:inf); // V^2/Hz
parameter real noise_flicker_lfp               = 8.26e-12   from [0:inf); // V^2

// supply and reference, input-referred
parameter real rejection_db                    = 53.06;                   // dB
parameter real supply_nominal                  = 1.08       from (0:inf); // V
parameter real reference_gain                  = -8.391e-3;               // V/V, per V of vref
parameter real reference_nominal               = 0.45       from (0:inf); // V

// pins
parameter real reference_resistance            = 4.5e5      from (0:inf); // Ohm, iref to vss
parameter real input_leakage                   = 1e-12      from [0:inf); // S, lfp and settle

// ------------------------------------------------------------------------------
// Smooth functions
// ------------------------------------------------------------------------------

analog function real step;
    input x, width;
    real x, width;
    step = 0.5 * (1 + tanh(x / width));
endfunction

analog function real softplus;
    input x, width;
    real x, width;
    softplus = (x > 0) ? x + width * ln(1 + exp(-x / width)) : width * ln(1 + exp(x / width));
endfunction

analog function real clip;
    input x, low, high, width;
    real x, low, high, width;
    clip = x - softplus(x - high, width) + softplus(low - x, width);
endfunction

// x / (1 + |x|^knee)^(1/knee): slope 1 at zero, limit 1
analog function real saturate;
    input x, knee;
    real x, knee;
    saturate = x / pow(1 + pow(x * x + 1e-12, 0.5 * knee), 1 / knee);
endfunction

// ------------------------------------------------------------------------------
// Equations
// ------------------------------------------------------------------------------

real supply, reference, range, settling, holding;
real transconductance, pair_limit, output_current, output_knee, offset, bias, conductance, bandwidth;
real injection_transconductance, injection_limit;
real drive, pair_current, injection_current, level;
real servo_gain, servo_corner, hold_gain, hold_corner, settle_gain, settle_corner;
real follower_gain, lowpass_corner, servo_offset, servo_level;
real mode_gain, mode_corner, target, follower, deviation;
real over_centre, over_half, under_centre, under_half;

analog begin
    supply    = V(vdd, vss);
    reference = V(vref, vss);

    // range and mode selects, 0 to 1
    range    = step(V(lfp, vss) - 0.5 * supply, logic_width);
    settling = step(V(settle, vss) - 0.5 * supply, logic_width);
    holding  = V(high_state) * (1 - settling);

    transconductance = transconductance_full + range * (transconductance_lfp - transconductance_full);
    pair_limit       = pair_limit_full + range * (pair_limit_lfp - pair_limit_full);
    output_current   = output_current_full + range * (output_current_lfp - output_current_full);
    output_knee      = output_knee_full + range * (output_knee_lfp - output_knee_full);
    offset           = input_offset_full + range * (input_offset_lfp - input_offset_full);
    bias             = input_bias_full + range * (input_bias_lfp - input_bias_full);
    conductance      = output_conductance_full + range * (output_conductance_lfp - output_conductance_full);
    bandwidth        = buffer_bandwidth_full + range * (buffer_bandwidth_lfp - buffer_bandwidth_full);
    injection_transconductance = injection_transconductance_full
                               + range * (injection_transconductance_lfp - injection_transconductance_full);
    injection_limit  = injection_limit_full + range * (injection_limit_lfp - injection_limit_full);
    servo_gain       = servo_gain_full + range * (servo_gain_lfp - servo_gain_full);
    servo_corner     = servo_corner_full + range * (servo_corner_lfp - servo_corner_full);
    hold_gain        = hold_gain_full + range * (hold_gain_lfp - hold_gain_full);
    hold_corner      = hold_corner_full + range * (hold_corner_lfp - hold_corner_full);
    settle_gain      = settle_gain_full + range * (settle_gain_lfp - settle_gain_full);
    settle_corner    = settle_corner_full + range * (settle_corner_lfp - settle_corner_full);
    follower_gain    = follower_gain_full + range * (follower_gain_lfp - follower_gain_full);
    lowpass_corner   = lowpass_corner_full + range * (lowpass_corner_lfp - lowpass_corner_full);
    servo_offset     = servo_offset_full + range * (servo_offset_lfp - servo_offset_full);
    servo_level      = servo_level_full + range * (servo_level_lfp - servo_level_full);

    // input pins
    I(in, vref)    <+ input_capacitance * ddt(V(in, vref));
    I(in, vss)     <+ bias;
    I(iref, vss)   <+ V(iref, vss) / reference_resistance;
    I(lfp, vss)    <+ input_leakage * V(lfp, vss);
    I(settle, vss) <+ input_leakage * V(settle, vss);

    // input-referred noise
    I(noise) <+ V(noise);
    I(noise) <+ white_noise(noise_white_full + range * (noise_white_lfp - noise_white_full), "white");
    I(noise) <+ flicker_noise(noise_flicker_full + range * (noise_flicker_lfp - noise_flicker_full), 1, "flicker");

    // input pair: input less divider, with noise, supply and reference
    drive = V(in, vref) - offset + V(noise) - feedback_ratio * V(out, vref)
          + (supply - supply_nominal) * pow(10, -rejection_db / 20)
          + (reference - reference_nominal) * reference_gain;
    pair_current = pair_limit * tanh(transconductance * drive / pair_limit);

    // injection pair, its gate vlp driven by the servo
    injection_current = injection_limit * tanh(injection_transconductance * V(servo) / injection_limit);

    // vo1 with C_band, and C_lfp through the range switch
    // The folding branches limit the sum of both pairs' currents. Both
    // capacitors return to vss, so they carry vref's own movement too.
    I(stage) <+ -output_current * saturate((pair_current + injection_current) / output_current, output_knee);
    I(stage) <+ conductance * V(stage);
    I(stage) <+ capacitance_band * ddt(V(stage) + reference);
    I(stage, bottom) <+ capacitance_lfp * ddt(V(stage) + reference - V(bottom));
    I(bottom) <+ (1e-12 + range * 1e-3) * V(bottom);

    // vo1 held inside the output swing
    I(stage) <+ 1e-3 * (softplus(V(stage) - (output_high - reference), 10e-3)
                        - softplus((output_low - reference) - V(stage), 10e-3));

    // buffer, one pole
    I(buffered) <+ V(buffered) - buffer_gain * V(stage) + ddt(V(buffered)) / (`M_TWO_PI * bandwidth);
    level = clip(reference + V(buffered), output_low, output_high, 10e-3);
    I(out, vss) <+ (V(out, vss) - level) / output_resistance;

    // The divider returns its current into vref, which moves a driven reference.
    I(out, vref) <+ V(out, vref) / divider_resistance;

    // servo: the difference amplifier drives vint through R_p, or through the
    // switch in settle, and the follower's low-pass carries vint to vlp. Both
    // are taken from the servo's rest, the channel's state with settle high.
    //   d vint / dt = 2 pi f_c (-A (out - vref - offset) - vint)
    //   d vlp / dt  = 2 pi f_lp (level + A_f vint - (1 - A_f) (vref - vref_0) - vlp)
    // vint and vlp are taken from vref, where C_int and C_lp return. The
    // follower works from vss, so below f_lp a move of vref reaches vlp too.
    // The leakage at vint sets its own DC gain in each mode. A hold leaves only
    // the stack's off current and that leakage, so vint keeps a DC level and
    // the operating point cannot rest in a held state.
    mode_gain   = (1 - settling) * ((1 - holding) * servo_gain + holding * hold_gain) + settling * settle_gain;
    mode_corner = (1 - settling) * ((1 - holding) * servo_corner + holding * hold_corner) + settling * settle_corner;

    // The target is clipped where its image at vlp meets a rail, so that vint
    // cannot wind up beyond what vlp can follow during an overload. Written as
    // -A (out - vref - offset), it raised the compiled model's tone gain by
    // 0.11 dB in AC and transient alike (OpenVAF), so keep this form.
    target = clip(mode_gain * (servo_offset - V(out, vref)), (-reference - servo_level) / follower_gain,
                  (supply - reference - servo_level) / follower_gain, 10e-3);
    I(integrator) <+ ddt(V(integrator)) + `M_TWO_PI * mode_corner * (V(integrator) - target);

    follower = servo_level + follower_gain * V(integrator) - (1 - follower_gain) * (reference - reference_nominal);
    I(servo) <+ ddt(V(servo)) + `M_TWO_PI * lowpass_corner * (V(servo) - follower);

    // window comparators with hysteresis
    deviation    = V(out, vref);
    over_centre  = 0.5 * (overload_set + overload_clear);
    over_half    = 0.5 * (overload_set - overload_clear);
    under_centre = 0.5 * (under_set + under_clear);
    under_half   = 0.5 * (under_set - under_clear);
    I(high_state) <+ comparator_time * ddt(V(high_state)) + V(high_state)
                   - step(deviation - over_centre + over_half * (2 * V(high_state) - 1), comparator_width);
    I(low_state)  <+ comparator_time * ddt(V(low_state)) + V(low_state)
                   - step(-deviation - under_centre + under_half * (2 * V(low_state) - 1), comparator_width);
    I(ovl, vss)   <+ (V(ovl, vss) - V(high_state) * supply) / logic_resistance;
    I(under, vss) <+ (V(under, vss) - V(low_state) * supply) / logic_resistance;
end

endmodule
