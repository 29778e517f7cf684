// Trimmed gm-C low-pass filter, behavioural view with the pins of the lowpass subcircuit

`include "constants.vams"
`include "disciplines.vams"

module lowpass_model(vdd, vss, inp, inn, outp, outn, vcm, vref, test_mode, x1_reset, strobe,
                     half_step, sign, code0, code1, code2, code3, code4, code5, code6, code7, cmp);
    inout vdd, vss, inp, inn, outp, outn, vcm, vref, test_mode, x1_reset, strobe, half_step, sign;
    inout code0, code1, code2, code3, code4, code5, code6, code7, cmp;
    electrical vdd, vss, inp, inn, outp, outn, vcm, vref, test_mode, x1_reset, strobe, half_step, sign;
    electrical code0, code1, code2, code3, code4, code5, code6, code7, cmp;
    electrical x1;  // differential voltage of the first integrator

    // short-circuit differential transconductances
    parameter real g1 = 7.1e-6 from (0:inf);
    parameter real g2 = 7.1e-6 from (0:inf);
    parameter real g3 = 7.1e-6 from (0:inf);
    parameter real g4 = 7.1e-6 from (0:inf);
    // DC gains with their own load removed
    parameter real gain1 = 1000 from (0:inf);
    parameter real gain2 = 1000 from (0:inf);
    parameter real gain3 = 1000 from (0:inf);
    parameter real gain4 = 1000 from (0:inf);
    // differential capacitance of each integrating node, parasitics included
    parameter real c1 = 16.5e-12 from (0:inf);
    parameter real c2 = 8.3e-12 from (0:inf);
    // differential output swing of each integrator
    parameter real swing1 = 0.8 from (0:inf);
    parameter real swing2 = 0.8 from (0:inf);
    parameter real swing_softness = 0.01 from (0:inf);
    // untrimmed input-referred offset at tnom and its drift, of each part
    (*type="instance"*) parameter real offset = 0;
    (*type="instance"*) parameter real drift = 0;
    parameter real tnom = 27;
    // The step is VREF over R_REF in tail resistor units and over the units of the reference branch.
    parameter real reference_resistor_units = 34 from (0:inf);
    parameter real reference_branch_units = 98 from (0:inf);
    (*type="instance"*) parameter real step_error = 0;
    (*type="instance"*) parameter real step_tc = 0;
    // switches, common mode and supply
    parameter real reset_conductance = 1e-4 from [0:inf);
    parameter real common_mode_conductance = 1e-3 from (0:inf);
    parameter real vcm_resistance = 50e3 from (0:inf);
    parameter real supply_current = 50e-6 from [0:inf);
    parameter real logic_width = 0.02 from (0:inf);
    parameter real comparator_width = 1e-4 from (0:inf);

    real temperature, vdd_level, vin, vout, vin1, vin2, x;
    real test, reset, half, negative, code, signed_code, step, trim, input_offset;
    real output_current, common_mode;

    // logic level of a pin, from 0 to 1 about half the supply
    analog function real level;
        input value, supply, width;
        real value, supply, width;
        level = 0.5 * (1 + tanh((value - 0.5 * supply) / width));
    endfunction

    analog function real softplus;
        input z;
        real z;
        softplus = (z > 30) ? z : ln(1 + exp(z));
    endfunction

    // current that holds a node inside its swing, zero well inside it
    analog function real clamp;
        input value, limit, softness;
        real value, limit, softness;
        clamp = softness * (softplus((value - limit) / softness) - softplus((-value - limit) / softness));
    endfunction

    analog begin
        temperature = $temperature - `P_CELSIUS0;
        vdd_level = V(vdd, vss);
        vin = V(inp, inn);
        vout = V(outp, outn);
        x = V(x1, vss);

        test = level(V(test_mode, vss), vdd_level, logic_width);
        reset = level(V(x1_reset, vss), vdd_level, logic_width);
        half = level(V(half_step, vss), vdd_level, logic_width);
        negative = level(V(sign, vss), vdd_level, logic_width);
        code = level(V(code0, vss), vdd_level, logic_width)
             + 2 * level(V(code1, vss), vdd_level, logic_width)
             + 4 * level(V(code2, vss), vdd_level, logic_width)
             + 8 * level(V(code3, vss), vdd_level, logic_width)
             + 16 * level(V(code4, vss), vdd_level, logic_width)
             + 32 * level(V(code5, vss), vdd_level, logic_width)
             + 64 * level(V(code6, vss), vdd_level, logic_width)
             + 128 * level(V(code7, vss), vdd_level, logic_width);

        // trim voltage, with the half step against the active code
        signed_code = (1 - 2 * negative) * code;
        step = V(vref, vss) / (reference_resistor_units * reference_branch_units)
             * (1 + step_error) * (1 + step_tc * (temperature - tnom));
        trim = step * (signed_code - 0.5 * half * (1 - 2 * negative));
        input_offset = offset + drift * (temperature - tnom) + trim;

        // In test mode OTA1 takes the output and OTA2 takes vcm.
        vin1 = (1 - test) * vin + test * vout;
        vin2 = (1 - test) * x;

        // first integrator: OTA1 in, OTA3 back from the output
        I(x1, vss) <+ c1 * ddt(x);
        I(x1, vss) <+ -g1 * (vin1 + input_offset) + g3 * vout;
        I(x1, vss) <+ (g1 / gain1 + g3 / gain3) * x;
        I(x1, vss) <+ 100 * g1 * clamp(x, swing1, swing_softness);
        I(x1, vss) <+ reset * reset_conductance * x;

        // second integrator on the pins: OTA2 drives, OTA4 damps
        output_current = g2 * vin2 - g4 * vout - (g2 / gain2 + g4 / gain4) * vout
                       - 100 * g2 * clamp(vout, swing2, swing_softness);
        common_mode = 0.5 * (V(outp, vss) + V(outn, vss)) - V(vcm, vss);
        I(outp, outn) <+ c2 * ddt(vout);
        I(outp, vss) <+ -output_current + common_mode_conductance * common_mode;
        I(outn, vss) <+ output_current + common_mode_conductance * common_mode;

        // comparator on x1, unclocked
        V(cmp, vss) <+ vdd_level * level(x, 0, comparator_width);

        I(vcm, vss) <+ (V(vcm, vss) - 0.5 * vdd_level) / vcm_resistance;
        I(vdd, vss) <+ supply_current;
    end

endmodule
