// sylrosc behavioural model

`include "constants.vams"
`include "disciplines.vams"

// one ladder tap, weighted by a smooth window around its code
`define TAP(b, k) bsum = bsum + (b) * window(c - (k), code_width);

module sylrosc_model(vdd, vss, vref, ibias, en, trim5, trim4, trim3, trim2, trim1, trim0, clk, ready);
inout vdd, vss, vref, ibias, en, trim5, trim4, trim3, trim2, trim1, trim0, clk, ready;
electrical vdd, vss, vref, ibias, en, trim5, trim4, trim3, trim2, trim1, trim0, clk, ready;
electrical rail, x, y, fbslow;

// Code -1 reads TRIM5..TRIM0, and 0-63 overrides the pins. Any other value stops the simulator.
parameter integer code = -1;

// ladder ratio V(fb)/V(rail) at each code, defaults as drawn at tt
parameter real beta0 = 0.775177, beta1 = 0.771875, beta2 = 0.768603, beta3 = 0.765358;
parameter real beta4 = 0.762141, beta5 = 0.758951, beta6 = 0.755787, beta7 = 0.752649;
parameter real beta8 = 0.749462, beta9 = 0.745893, beta10 = 0.742360, beta11 = 0.738869;
parameter real beta12 = 0.735400, beta13 = 0.731963, beta14 = 0.728559, beta15 = 0.725188;
parameter real beta16 = 0.721856, beta17 = 0.718544, beta18 = 0.715265, beta19 = 0.712013;
parameter real beta20 = 0.708790, beta21 = 0.705566, beta22 = 0.701967, beta23 = 0.698414;
parameter real beta24 = 0.694888, beta25 = 0.691404, beta26 = 0.687948, beta27 = 0.684534;
parameter real beta28 = 0.681145, beta29 = 0.677798, beta30 = 0.674476, beta31 = 0.671194;
parameter real beta32 = 0.667937, beta33 = 0.664476, beta34 = 0.660897, beta35 = 0.657349;
parameter real beta36 = 0.653845, beta37 = 0.650379, beta38 = 0.646943, beta39 = 0.643548;
parameter real beta40 = 0.640192, beta41 = 0.636870, beta42 = 0.633576, beta43 = 0.630181;
parameter real beta44 = 0.626601, beta45 = 0.623055, beta46 = 0.619556, beta47 = 0.616095;
parameter real beta48 = 0.612673, beta49 = 0.609289, beta50 = 0.605935, beta51 = 0.602623;
parameter real beta52 = 0.599281, beta53 = 0.595710, beta54 = 0.592177, beta55 = 0.588690;
parameter real beta56 = 0.585244, beta57 = 0.581840, beta58 = 0.578473, beta59 = 0.575142;
parameter real beta60 = 0.571852, beta61 = 0.568331, beta62 = 0.564810, beta63 = 0.561339;

// LDO loop
parameter real tau = 0.804e-6 from (0:inf);

// READY's window on fb, against a copy of fb slower than the loop
parameter real window_half = 12e-3 from (0:inf);
parameter real tau_window = 10e-6 from (0:inf);

// ln f(rail) = lnf0 + lnf1 u + lnf2 u^2 + lnf3 u^3, u = rail - rail_mid, fitted on rail_lo..rail_hi.
// Defaults: the model bench at tt (signoff sim signoff/sylrosc.toml model --corner tt).
parameter real lnf0 = 15.3387;
parameter real lnf1 = 2.8449;
parameter real lnf2 = -3.3909;
parameter real lnf3 = 4.5617;
parameter real rail_mid = 0.9214 from (0:inf);
parameter real rail_lo = 0.754 from (0:inf);
parameter real rail_hi = 1.0888 from (0:inf);

// Fixed shape of the model, not fitted
localparam real vswitch = 0.03;       // logic input threshold width (V)
localparam real code_width = 0.1;     // code window edge width (codes)
localparam real rail_soft = 5e-3;     // fit-range clamp softness (V)
localparam real rail_run = 0.4;       // the ring stops below this rail (V)
localparam real run_width = 0.02;
localparam real famp = 1e6;           // amplitude loop rate (Hz), a quarter of the clock
localparam real edge_width = 0.05;    // CLK edge width, against the unit amplitude
localparam real leak = 1e-3;          // keeps the states' matrix regular at zero amplitude
localparam real kick = 0.1;           // start-up push, decays in tkick
localparam real tkick = 10e-9;
localparam real rbias = 5e6;          // IBIAS pin: 0.5 V at 100 nA
localparam real rout = 1e3;           // CLK output, 20 ps into 20 fF
localparam real cnorm = 1e-12;        // internal state nodes: charge scale
localparam real window_edge = 0.05;   // READY's window edge, against the window's width
localparam real hold_leak = 1e-3;     // the slow copy's pull while held

real en_on, b5, b4, b3, b2, b1, b0, c, bsum, wsum, beta, target;
real vr, rc, u, lnf, run, w, wa, amp, r2, g, clk_on, fb, inside, ready_on;

analog function real window;
    input u, s;
    real u, s;
    begin
        window = 0.5 * (tanh((u + 0.5) / s) - tanh((u - 0.5) / s));
    end
endfunction

analog function real softplus;
    input z, s;
    real z, s;
    begin
        softplus = max(z, 0.0) + s * ln(1.0 + exp(-abs(z) / s));
    end
endfunction

analog function real logic;
    input v, vhigh, s;
    real v, vhigh, s;
    begin
        logic = 0.5 * (1.0 + tanh((v - 0.5 * vhigh) / s));
    end
endfunction

analog begin
    // reject a code that six pins cannot give
    if (code < -1 || code > 63)
        $fatal(1, "sylrosc_model: code %d is outside 0-63 (-1 reads the TRIM pins)", code);

    // pins to levels
    en_on = logic(V(en, vss), V(vdd, vss), vswitch);
    b5 = logic(V(trim5, vss), V(vdd, vss), vswitch);
    b4 = logic(V(trim4, vss), V(vdd, vss), vswitch);
    b3 = logic(V(trim3, vss), V(vdd, vss), vswitch);
    b2 = logic(V(trim2, vss), V(vdd, vss), vswitch);
    b1 = logic(V(trim1, vss), V(vdd, vss), vswitch);
    b0 = logic(V(trim0, vss), V(vdd, vss), vswitch);
    if (code >= 0)
        c = code;
    else
        c = 32 * b5 + 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0;

    // ladder ratio: taps weighted by windows whose sum telescopes
    bsum = 0.0;
    `TAP(beta0, 0) `TAP(beta1, 1) `TAP(beta2, 2) `TAP(beta3, 3)
    `TAP(beta4, 4) `TAP(beta5, 5) `TAP(beta6, 6) `TAP(beta7, 7)
    `TAP(beta8, 8) `TAP(beta9, 9) `TAP(beta10, 10) `TAP(beta11, 11)
    `TAP(beta12, 12) `TAP(beta13, 13) `TAP(beta14, 14) `TAP(beta15, 15)
    `TAP(beta16, 16) `TAP(beta17, 17) `TAP(beta18, 18) `TAP(beta19, 19)
    `TAP(beta20, 20) `TAP(beta21, 21) `TAP(beta22, 22) `TAP(beta23, 23)
    `TAP(beta24, 24) `TAP(beta25, 25) `TAP(beta26, 26) `TAP(beta27, 27)
    `TAP(beta28, 28) `TAP(beta29, 29) `TAP(beta30, 30) `TAP(beta31, 31)
    `TAP(beta32, 32) `TAP(beta33, 33) `TAP(beta34, 34) `TAP(beta35, 35)
    `TAP(beta36, 36) `TAP(beta37, 37) `TAP(beta38, 38) `TAP(beta39, 39)
    `TAP(beta40, 40) `TAP(beta41, 41) `TAP(beta42, 42) `TAP(beta43, 43)
    `TAP(beta44, 44) `TAP(beta45, 45) `TAP(beta46, 46) `TAP(beta47, 47)
    `TAP(beta48, 48) `TAP(beta49, 49) `TAP(beta50, 50) `TAP(beta51, 51)
    `TAP(beta52, 52) `TAP(beta53, 53) `TAP(beta54, 54) `TAP(beta55, 55)
    `TAP(beta56, 56) `TAP(beta57, 57) `TAP(beta58, 58) `TAP(beta59, 59)
    `TAP(beta60, 60) `TAP(beta61, 61) `TAP(beta62, 62) `TAP(beta63, 63)
    wsum = 0.5 * (tanh((c + 0.5) / code_width) - tanh((c - 63.5) / code_width));
    beta = bsum / wsum;

    // first-order rail, to VSS when EN is low
    target = en_on * V(vref, vss) / beta;
    I(rail, vss) <+ cnorm * (V(rail, vss) - target) / tau;
    I(rail, vss) <+ ddt(cnorm * V(rail, vss));

    // READY: fb within its window around the slow copy, and EN high. The copy holds while fb is
    // out of the window, and rests at VREF while EN is low, so READY waits for the rail's start
    // as the macro's ready latch does. The loop always brings fb back to VREF, so the hold never
    // locks READY low; a small leak keeps the operating point unique.
    fb = beta * V(rail, vss);
    inside = window((fb - V(fbslow, vss)) / (2 * window_half), window_edge);
    I(fbslow, vss) <+ cnorm * (V(fbslow, vss) - en_on * fb - (1 - en_on) * V(vref, vss))
                      * (1 - en_on + en_on * (inside + hold_leak)) / tau_window;
    I(fbslow, vss) <+ ddt(cnorm * V(fbslow, vss));
    ready_on = en_on * inside;
    I(ready, vss) <+ (V(ready, vss) - V(vdd, vss) * ready_on) / rout;

    // frequency of the rail, held inside the fitted range
    vr = V(rail, vss);
    rc = rail_lo + softplus(vr - rail_lo, rail_soft) - softplus(vr - rail_hi, rail_soft);
    u = rc - rail_mid;
    lnf = lnf0 + u * (lnf1 + u * (lnf2 + u * lnf3));
    run = 0.5 * (1.0 + tanh((vr - rail_run) / run_width));
    w = `M_TWO_PI * exp(lnf) * run;

    // Quadrature oscillator on unit amplitude. The phase turns at w exactly; the amplitude
    // settles at rate wa. The push in the first tkick moves the state off the operating point,
    // which is an equilibrium, so the oscillator also starts from an operating point.
    wa = `M_TWO_PI * famp;
    amp = en_on * run;
    r2 = V(x, vss) * V(x, vss) + V(y, vss) * V(y, vss);
    g = wa * (amp * amp - r2 - leak);
    I(x, vss) <+ ddt(cnorm * V(x, vss));
    I(x, vss) <+ -cnorm * (-w * V(y, vss) + g * V(x, vss));
    I(y, vss) <+ ddt(cnorm * V(y, vss));
    I(y, vss) <+ -cnorm * (w * V(x, vss) + g * V(y, vss) + wa * kick * exp(-$abstime / tkick));

    // CLK: low while EN is low or the oscillation is small
    clk_on = en_on * 0.5 * (1.0 + tanh((r2 - 0.25) / 0.05));
    I(clk, vss) <+ (V(clk, vss) - V(vdd, vss) * clk_on * 0.5 * (1.0 + tanh(V(x, vss) / edge_width))) / rout;

    // pin loads
    I(ibias, vss) <+ V(ibias, vss) / rbias;
end

endmodule
