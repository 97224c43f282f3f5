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
electrical servo;        // injection gate vlp, less vref
electrical noise;        // input-referred noise voltage
electrical high_state;   // ovl comparator, 0 to 1
electrical low_state;    // under comparator, 0 to 1

// ------------------------------------------------------------------------------
// Parameters
// ------------------------------------------------------------------------------
// The defaults are the block fit at ff_hot_low (ff, 1.08 V, 70 C), the one CI
// corner where the field-potential band of the preamp balances.

// preamp
parameter real feedback_ratio                  = 6.167e-3   from (0:1);   // V/V, R1 / (R1 + R2)
parameter real divider_resistance              = 9.508e5    from (0:inf); // Ohm, R1 + R2, out to vref
parameter real transconductance_full           = 1.235e-4   from (0:inf); // S, input pair at its centre
parameter real transconductance_lfp            = 8.105e-6   from (0:inf); // S
parameter real pair_limit_full                 = 1.099e-5   from (0:inf); // A, input pair, tanh limit
parameter real pair_limit_lfp                  = 1.056e-6   from (0:inf); // A
parameter real output_current_full             = 4.276e-6   from (0:inf); // A, largest vo1 current
parameter real output_current_lfp              = 6.047e-7   from (0:inf); // A
parameter real output_knee_full                = 6.5        from [1:inf); // sharpness of that limit
parameter real output_knee_lfp                 = 2.875      from [1:inf);
parameter real input_offset_full               = -2.018e-3;               // V, in less vref at balance
parameter real input_offset_lfp                = -0.01332;                // V
parameter real input_bias_full                 = -1.856e-10;              // A, gate current into in
parameter real input_bias_lfp                  = 1.734e-10;               // A
parameter real input_capacitance               = 1.981e-13  from [0:inf); // F, in to vref
parameter real output_conductance_full         = 1.894e-8   from (0:inf); // S at vo1
parameter real output_conductance_lfp          = 1.554e-8   from (0:inf); // S
parameter real capacitance_band                = 1.409e-11  from (0:inf); // F, C_band at vo1
parameter real capacitance_lfp                 = 2.343e-11  from [0:inf); // F, C_lfp added by lfp

// buffer
parameter real buffer_gain                     = 1.001      from (0:inf); // V/V
parameter real buffer_bandwidth_full           = 1.988e6    from (0:inf); // Hz
parameter real buffer_bandwidth_lfp            = 6.754e5    from (0:inf); // Hz
parameter real output_low                      = 0.01003    from [0:inf); // V above vss
parameter real output_high                     = 1.058      from (0:inf); // V above vss
parameter real output_resistance               = 201.5      from (0:inf); // Ohm

// servo
parameter real injection_transconductance_full = 2.306e-5   from (0:inf); // S, injection pair at its centre
parameter real injection_transconductance_lfp  = 1.447e-6   from (0:inf); // S
parameter real injection_limit_full            = 5.329e-6   from (0:inf); // A, injection pair, tanh limit
parameter real injection_limit_lfp             = 4.72e-7    from (0:inf); // A
parameter real servo_unity                     = 5.303e-3   from (0:inf); // Hz, vlp per out, settle low
parameter real servo_gain                      = 20.7       from (0:inf); // V/V, at DC, settle low
parameter real settle_unity_full               = 49.66      from (0:inf); // Hz, settle high
parameter real settle_gain_full                = 44.58      from (0:inf); // V/V
parameter real settle_unity_lfp                = 2.136      from (0:inf); // Hz
parameter real settle_gain_lfp                 = 44.27      from (0:inf); // V/V
parameter real hold_unity                      = 1.22e-3    from (0:inf); // Hz, ovl high, settle low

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
parameter real noise_white_full                = 6.767e-16  from [0:inf); // V^2/Hz
parameter real noise_flicker_full              = 2.208e-11  from [0:inf); // V^2, density times f
parameter real noise_white_lfp                 = 1.818e-13  from [0:inf); // V^2/Hz
parameter real noise_flicker_lfp               = 1.194e-10  from [0:inf); // V^2

// supply and reference, input-referred
parameter real rejection_db                    = 56.47;                   // dB
parameter real supply_nominal                  = 1.08       from (0:inf); // V
parameter real reference_gain                  = -0.01243;                // V/V, per V of vref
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
real unity, leak, deviation;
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

    // servo: dx/dt = -2 pi (unity (out - vref) + leak x)
    // A hold slows the servo without moving its DC balance, so that the
    // operating point cannot rest in a held state.
    unity = (1 - settling) * ((1 - holding) * servo_unity + holding * hold_unity)
          + settling * (settle_unity_full + range * (settle_unity_lfp - settle_unity_full));
    leak  = (1 - settling) * ((1 - holding) * servo_unity + holding * hold_unity) / servo_gain
          + settling * (settle_unity_full / settle_gain_full
                        + range * (settle_unity_lfp / settle_gain_lfp - settle_unity_full / settle_gain_full));
    I(servo) <+ ddt(V(servo)) + `M_TWO_PI * (unity * V(out, vref) + leak * V(servo));

    // vlp held between the rails; the corner is sharp because the servo's own
    // rates are down to 1e-4 per second.
    I(servo) <+ 1e3 * (softplus(V(servo) - (supply - reference), 1e-3)
                       - softplus(-reference - V(servo), 1e-3));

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
