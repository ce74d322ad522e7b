// Lanvara core as its gyrator resonator between the tank node x and the internal node y

`include "disciplines.vams"

module resonator(xp, xn, yp, yn, q0, q1, q2, q3, q4, q5, b0, b1, vdd, vss);
    inout xp, xn, yp, yn;
    input q0, q1, q2, q3, q4, q5, b0, b1, vdd, vss;
    electrical xp, xn, yp, yn, q0, q1, q2, q3, q4, q5, b0, b1, vdd, vss;

    // Every value is per side of the half circuit. A side swings vx = V(xp, xn) / 2 and
    // carries i = Y vx, so a pair's gm is that of one device.

    // x: capacitance, loss, and negx as a tanh-limited negative conductance
    parameter real c1 = 140e-15 from (0:inf);
    parameter real g1 = 0.6e-3 from [0:inf);
    parameter real gx = 0.35e-3 from [0:inf);
    parameter real vlimx = 0.14 from (0:inf);

    // y at band 3; a band pin at 0 V adds its varactor units
    parameter real c2 = 285e-15 from (0:inf);
    parameter real g2 = 0.56e-3 from [0:inf);
    parameter real cb0 = 34e-15;
    parameter real gb0 = 0;
    parameter real cb1 = 70e-15;
    parameter real gb1 = 0;

    // gyrator: pair 1 from x onto y, pair 2 from y back onto x
    parameter real gm1 = 3.4e-3 from (0:inf);
    parameter real vlim1 = 0.13 from (0:inf);
    parameter real gm2 = 3.5e-3 from (0:inf);
    parameter real vlim2 = 0.13 from (0:inf);

    // negr: gn and its capacitance at code_ref, each a power of the code elsewhere
    parameter real gn_ref = 1e-3 from [0:inf);
    parameter real cn_ref = 0;
    parameter real code_ref = 39 from (0:63];
    parameter real gn_power = 0.7;
    parameter real cn_power = 1;
    parameter real vlimn = 0.1 from (0:inf);

    // operating point: x common mode and the DC current into the core at each x
    parameter real vx0 = 0.6;
    parameter real ixp = 0;
    parameter real ixn = 0;
    parameter real vy0 = 0.6;
    parameter real gcm = 10e-3 from (0:inf);

    // code pins read against half the supply
    parameter real vbit = 20e-3 from (0:inf);

    real vx, vy, threshold, code, high0, high1, gn, cn, cy, gy;

    analog function real high;
        input v, level, width;
        real v, level, width;
        high = 0.5 * (1 + tanh((v - level) / width));
    endfunction

    analog begin
        vx = V(xp, xn) / 2;
        vy = V(yp, yn) / 2;

        // static pins
        threshold = V(vdd, vss) / 2;
        code = high(V(q0, vss), threshold, vbit) + 2 * high(V(q1, vss), threshold, vbit)
             + 4 * high(V(q2, vss), threshold, vbit) + 8 * high(V(q3, vss), threshold, vbit)
             + 16 * high(V(q4, vss), threshold, vbit) + 32 * high(V(q5, vss), threshold, vbit);
        high0 = high(V(b0, vss), threshold, vbit);
        high1 = high(V(b1, vss), threshold, vbit);

        // negr at this code; code 0 leaves its pair without current
        if (code > 0.5) begin
            gn = gn_ref * pow(code / code_ref, gn_power);
            cn = cn_ref * pow(code / code_ref, cn_power);
        end else begin
            gn = 0;
            cn = 0;
        end
        cy = c2 + (1 - high0) * cb0 + (1 - high1) * cb1 + cn;
        gy = g2 + (1 - high0) * gb0 + (1 - high1) * gb1;

        // tank node x
        I(xp, xn) <+ ddt(c1 * vx) + g1 * vx - gx * vlimx * tanh(vx / vlimx)
                     - gm2 * vlim2 * tanh(vy / vlim2);

        // internal node y
        I(yp, yn) <+ ddt(cy * vy) + gy * vy + gm1 * vlim1 * tanh(vx / vlim1)
                     - gn * vlimn * tanh(vy / vlimn);

        // common modes held, x at the core's operating point
        I(xp, vss) <+ ixp + gcm * ((V(xp, vss) + V(xn, vss)) / 2 - vx0);
        I(xn, vss) <+ ixn + gcm * ((V(xp, vss) + V(xn, vss)) / 2 - vx0);
        I(yp, vss) <+ gcm * ((V(yp, vss) + V(yn, vss)) / 2 - vy0);
        I(yn, vss) <+ gcm * ((V(yp, vss) + V(yn, vss)) / 2 - vy0);
    end
endmodule
