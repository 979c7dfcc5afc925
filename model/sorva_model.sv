`timescale 1ns / 1ns

module sorva_model (
    input  real        temperature,
    input  logic       pd,
    input  logic [4:0] code,
    input  logic       shift,
    input  real        vtgt,
    input  logic       comp_clk,
    output real        vref,
    output logic       ready,
    output logic       dec
);

    localparam real K_OVER_Q = 8.617333262e-5;
    localparam real ZERO_CELSIUS = 273.15;
    localparam real T0 = ZERO_CELSIUS + 27.0;

    // diode, at the core's own bias
    real vbe_27, vg0, eta;

    // emitter ratio of q2 to q1, and the ideality of dVBE with its temperature coefficient
    real ratio, ideality, ideality_tc;

    // resistors at 27 C, with their first and second order temperature coefficients
    real r1, r1_tc1, r1_tc2;
    real r2, r2_tc1, r2_tc2;
    real r3, r3_tc1, r3_tc2;
    real unit, unit_tc1, unit_tc2;
    real half, half_tc1, half_tc2;

    // error amplifier, vb less va
    real amplifier_offset;

    // comparator, referred to its input
    real offset;

    bit loaded = 0;

    task automatic need(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "sorva_model: no +%s", name);
    endtask

    initial begin
        need("vbe_27", vbe_27);
        need("vg0", vg0);
        need("eta", eta);
        need("ratio", ratio);
        need("ideality", ideality);
        need("ideality_tc", ideality_tc);
        need("r1", r1);
        need("r1_tc1", r1_tc1);
        need("r1_tc2", r1_tc2);
        need("r2", r2);
        need("r2_tc1", r2_tc1);
        need("r2_tc2", r2_tc2);
        need("r3", r3);
        need("r3_tc1", r3_tc1);
        need("r3_tc2", r3_tc2);
        need("unit", unit);
        need("unit_tc1", unit_tc1);
        need("unit_tc2", unit_tc2);
        need("half", half);
        need("half_tc1", half_tc1);
        need("half_tc2", half_tc2);
        need("amplifier_offset", amplifier_offset);
        need("offset", offset);
        loaded = 1;
    end

    function automatic real thermal_voltage(input real celsius);
        return K_OVER_Q * (celsius + ZERO_CELSIUS);
    endfunction

    function automatic real resistor(input real at_27, input real tc1, input real tc2, input real celsius);
        real delta;
        delta = celsius - 27.0;
        return at_27 * (1.0 + tc1 * delta + tc2 * delta * delta);
    endfunction

    // vbe(T) = vg0 - (vg0 - vbe_27) T/T0 - eta VT ln(T/T0)
    function automatic real base_emitter(input real celsius);
        real kelvin;
        kelvin = celsius + ZERO_CELSIUS;
        return vg0 - (vg0 - vbe_27) * kelvin / T0 - eta * thermal_voltage(celsius) * $ln(kelvin / T0);
    endfunction

    // dVBE = n VT ln(ratio)
    function automatic real delta_base_emitter(input real celsius);
        return ideality * (1.0 + ideality_tc * (celsius - 27.0)) * thermal_voltage(celsius) * $ln(ratio);
    endfunction

    // the leg of q2, i = vb/r2 + (vb - vbe2)/r1 with vb = vbe + the amplifier's offset, the same in every mirror leg
    function automatic real branch_current(input real celsius);
        return (base_emitter(celsius) + amplifier_offset) / resistor(r2, r2_tc1, r2_tc2, celsius)
             + (delta_base_emitter(celsius) + amplifier_offset) / resistor(r1, r1_tc1, r1_tc2, celsius);
    endfunction

    // r3, the units that the code leaves in, and the half unit unless shift shorts it
    function automatic real output_resistance(input int value, input bit shorted, input real celsius);
        return resistor(r3, r3_tc1, r3_tc2, celsius)
             + value * resistor(unit, unit_tc1, unit_tc2, celsius)
             + (shorted ? 0.0 : resistor(half, half_tc1, half_tc2, celsius));
    endfunction

    function automatic real reference(input int value, input bit shorted, input real celsius);
        return branch_current(celsius) * output_resistance(value, shorted, celsius);
    endfunction

    // start-up is not modelled: ready follows pd at once
    always @(loaded, pd, code, shift, temperature) begin
        ready = ~pd;
        vref = (pd || !loaded) ? 0.0 : reference(code, shift, temperature);
    end

    // strongarm evaluates on the rising comparator clock and its latch holds the decision
    always @(posedge comp_clk)
        dec <= (vref - vtgt) > offset;

endmodule
