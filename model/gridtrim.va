// gridtrim-pga behavioural model: the closed-loop amplifier about VCM with its
// trimmed input offset, fitted from block runs of the same corner

`include "constants.vams"
`include "disciplines.vams"

// smooth clip of x to [low, high], the identity well inside it; softplus is
// written so that exp never overflows
`define softplus(z) (max((z), 0) + ln(1 + exp(-abs(z))))
`define clip(x, low, high, width) ((x) - (width) * `softplus(((x) - (high)) / (width)) + (width) * `softplus(((low) - (x)) / (width)))

module gridtrim(vin, vcm, vout);
    inout vin, vcm, vout;
    electrical vin, vcm, vout;
    electrical first, second;

    // op amp
    parameter real a0 = 1e4 from (1:inf);
    parameter real gbw = 7e6 from (0:inf);
    parameter real fp2 = 20e6 from (0:inf);
    parameter real rout = 10 from (0:inf);
    // The first stage saturates at this level, as a real one does. Unbounded, its
    // node reached 10 kV in overdrive, and Newton's method then accepted a false
    // solution with the output at a rail.
    parameter real drive = 5 from (0:inf);

    // ladder: feedback factor of each tap, and the selected gain code
    parameter real beta0 = 1.0 from (0:1];
    parameter real beta1 = 0.50119 from (0:1];
    parameter real beta2 = 0.25119 from (0:1];
    parameter real beta3 = 0.12589 from (0:1];
    parameter real beta4 = 0.063096 from (0:1];
    parameter integer gain = 4 from [0:7];

    // offset and trim at tnom, with their temperature terms
    parameter real tnom = 27;
    parameter real vos = 0;
    parameter real vos_tc1 = 0;
    parameter real vos_tc2 = 0;
    parameter real lsb = 230e-6 from (0:inf);
    parameter real lsb_tc1 = 0;
    parameter real lsb_tc2 = 0;
    parameter integer code = 64 from [0:127];
    parameter integer centre = 0 from [0:1];

    // linear range: input reach of the follower, output limits
    parameter real vil = 0.7;
    parameter real vih = 2.1;
    parameter real vol = 0.05;
    parameter real voh = 2.95;
    parameter real knee = 5e-3 from (0:inf);

    real dt, offset, step, beta, error, low, high, fp1;

    analog begin
        dt = $temperature - (tnom + `P_CELSIUS0);

        // input-referred offset: mid-code offset plus the DAC's steps from mid-code;
        // the centring cell takes half a step off while the search runs
        step = lsb * (1 + lsb_tc1 * dt + lsb_tc2 * dt * dt);
        offset = vos + vos_tc1 * dt + vos_tc2 * dt * dt + step * (code - 64) - 0.5 * step * centre;

        // codes 5 to 7 select 24 dB, as the logic decodes them
        if (gain == 0)
            beta = beta0;
        else if (gain == 1)
            beta = beta1;
        else if (gain == 2)
            beta = beta2;
        else if (gain == 3)
            beta = beta3;
        else
            beta = beta4;

        // The input reach is taken to the output through the gain, so one clip
        // holds both ends. A clip on VIN itself let Newton's method settle on a
        // false operating point at a rail.
        low = max(vol, V(vcm) + (vil - V(vcm)) / beta);
        high = min(voh, V(vcm) + (vih - V(vcm)) / beta);
        error = V(vin) + offset - V(vcm) - beta * V(vout, vcm);

        // dominant pole at gbw / a0, then the output pole
        fp1 = gbw / a0;
        I(first) <+ V(first) - drive * tanh(a0 * error / drive);
        I(first) <+ ddt(V(first)) / (`M_TWO_PI * fp1);
        I(second) <+ V(second) - V(first);
        I(second) <+ ddt(V(second)) / (`M_TWO_PI * fp2);

        I(vout) <+ (V(vout) - `clip(V(vcm) + V(second), low, high, knee)) / rout;
    end
endmodule
