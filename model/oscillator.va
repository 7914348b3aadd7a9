// Boomspine line oscillator, divided by 32, for the behavioural loop

`include "constants.vams"
`include "disciplines.vams"

module boomspine_oscillator(vctrl, vtrack, band0, band1, band2, band3, band4, drift, phase, fb);
inout vctrl, vtrack, band0, band1, band2, band3, band4, drift, phase, fb;
electrical vctrl, vtrack, band0, band1, band2, band3, band4, drift, phase, fb;

// divider, reference and output edge
parameter real ndiv = 32 from (0:inf);
parameter real fref = 250e6 from (0:inf);
parameter real vdd = 1.2 from (0:inf);
parameter real sharpness = 20 from (0:inf);
parameter real bit_level = 0.5;

// The phase node holds cycles of the divided clock ahead of fref, on a charge of cphase per cycle,
// so 1 A into it adds 1/cphase cycles a second.
parameter real cphase = 1e-9 from (0:inf);

// band frequencies at the shape's zero, and spans from knot 0 to knot 4
parameter real f0 = 8e9;
parameter real f1 = 8e9;
parameter real f2 = 8e9;
parameter real f3 = 8e9;
parameter real f4 = 8e9;
parameter real f5 = 8e9;
parameter real f6 = 8e9;
parameter real f7 = 8e9;
parameter real f8 = 8e9;
parameter real f9 = 8e9;
parameter real f10 = 8e9;
parameter real f11 = 8e9;
parameter real f12 = 8e9;
parameter real f13 = 8e9;
parameter real f14 = 8e9;
parameter real f15 = 8e9;
parameter real f16 = 8e9;
parameter real f17 = 8e9;
parameter real f18 = 8e9;
parameter real f19 = 8e9;
parameter real f20 = 8e9;
parameter real f21 = 8e9;
parameter real f22 = 8e9;
parameter real f23 = 8e9;
parameter real f24 = 8e9;
parameter real f25 = 8e9;
parameter real f26 = 8e9;
parameter real f27 = 8e9;
parameter real f28 = 8e9;
parameter real f29 = 8e9;
parameter real f30 = 8e9;
parameter real f31 = 8e9;
parameter real span0 = 60e6;
parameter real span1 = 60e6;
parameter real span2 = 60e6;
parameter real span3 = 60e6;
parameter real span4 = 60e6;
parameter real span5 = 60e6;
parameter real span6 = 60e6;
parameter real span7 = 60e6;
parameter real span8 = 60e6;
parameter real span9 = 60e6;
parameter real span10 = 60e6;
parameter real span11 = 60e6;
parameter real span12 = 60e6;
parameter real span13 = 60e6;
parameter real span14 = 60e6;
parameter real span15 = 60e6;
parameter real span16 = 60e6;
parameter real span17 = 60e6;
parameter real span18 = 60e6;
parameter real span19 = 60e6;
parameter real span20 = 60e6;
parameter real span21 = 60e6;
parameter real span22 = 60e6;
parameter real span23 = 60e6;
parameter real span24 = 60e6;
parameter real span25 = 60e6;
parameter real span26 = 60e6;
parameter real span27 = 60e6;
parameter real span28 = 60e6;
parameter real span29 = 60e6;
parameter real span30 = 60e6;
parameter real span31 = 60e6;

// shared tuning shape against vctrl: knots, values (share of the span) and slopes (1/V)
parameter real knot0 = 0.3;
parameter real knot1 = 0.5;
parameter real knot2 = 0.6;
parameter real knot3 = 0.7;
parameter real knot4 = 0.9;
parameter real shape0 = -0.5;
parameter real shape1 = -0.17;
parameter real shape2 = 0.0;
parameter real shape3 = 0.17;
parameter real shape4 = 0.5;
parameter real slope0 = 0.5;
parameter real slope1 = 2.0;
parameter real slope2 = 2.0;
parameter real slope3 = 2.0;
parameter real slope4 = 0.5;

// track varactor, relative frequency at three vtrack points
parameter real track_knot0 = 0.2;
parameter real track_knot1 = 0.6;
parameter real track_knot2 = 1.0;
parameter real track0 = 0.01007;
parameter real track1 = 0.0;
parameter real track2 = -0.01016;

real code, fmid, span, v, t, h, s, vt, track, f;

analog function real hermite;
    input x, x0, x1, y0, y1, d0, d1;
    real x, x0, x1, y0, y1, d0, d1, h, t;
    begin
        h = x1 - x0;
        t = (x - x0) / h;
        hermite = (2 * t * t * t - 3 * t * t + 1) * y0 + (t * t * t - 2 * t * t + t) * h * d0
                + (-2 * t * t * t + 3 * t * t) * y1 + (t * t * t - t * t) * h * d1;
    end
endfunction

analog begin
    // band code from the five bank inputs
    code = (V(band0) > bit_level ? 1 : 0) + (V(band1) > bit_level ? 2 : 0) + (V(band2) > bit_level ? 4 : 0)
         + (V(band3) > bit_level ? 8 : 0) + (V(band4) > bit_level ? 16 : 0);
    fmid = f0;
    span = span0;
    case (code)
        0: begin fmid = f0; span = span0; end
        1: begin fmid = f1; span = span1; end
        2: begin fmid = f2; span = span2; end
        3: begin fmid = f3; span = span3; end
        4: begin fmid = f4; span = span4; end
        5: begin fmid = f5; span = span5; end
        6: begin fmid = f6; span = span6; end
        7: begin fmid = f7; span = span7; end
        8: begin fmid = f8; span = span8; end
        9: begin fmid = f9; span = span9; end
        10: begin fmid = f10; span = span10; end
        11: begin fmid = f11; span = span11; end
        12: begin fmid = f12; span = span12; end
        13: begin fmid = f13; span = span13; end
        14: begin fmid = f14; span = span14; end
        15: begin fmid = f15; span = span15; end
        16: begin fmid = f16; span = span16; end
        17: begin fmid = f17; span = span17; end
        18: begin fmid = f18; span = span18; end
        19: begin fmid = f19; span = span19; end
        20: begin fmid = f20; span = span20; end
        21: begin fmid = f21; span = span21; end
        22: begin fmid = f22; span = span22; end
        23: begin fmid = f23; span = span23; end
        24: begin fmid = f24; span = span24; end
        25: begin fmid = f25; span = span25; end
        26: begin fmid = f26; span = span26; end
        27: begin fmid = f27; span = span27; end
        28: begin fmid = f28; span = span28; end
        29: begin fmid = f29; span = span29; end
        30: begin fmid = f30; span = span30; end
        31: begin fmid = f31; span = span31; end
        default: begin fmid = f0; span = span0; end
    endcase

    // tuning shape, straight beyond the outer knots
    v = V(vctrl);
    if (v < knot0)
        s = shape0 + slope0 * (v - knot0);
    else if (v < knot1)
        s = hermite(v, knot0, knot1, shape0, shape1, slope0, slope1);
    else if (v < knot2)
        s = hermite(v, knot1, knot2, shape1, shape2, slope1, slope2);
    else if (v < knot3)
        s = hermite(v, knot2, knot3, shape2, shape3, slope2, slope3);
    else if (v < knot4)
        s = hermite(v, knot3, knot4, shape3, shape4, slope3, slope4);
    else
        s = shape4 + slope4 * (v - knot4);

    // track varactor: the parabola through its three points, held at its ends beyond them
    vt = V(vtrack);
    if (vt < track_knot0)
        vt = track_knot0;
    if (vt > track_knot2)
        vt = track_knot2;
    track = track0 * (vt - track_knot1) * (vt - track_knot2) / ((track_knot0 - track_knot1) * (track_knot0 - track_knot2))
          + track1 * (vt - track_knot0) * (vt - track_knot2) / ((track_knot1 - track_knot0) * (track_knot1 - track_knot2))
          + track2 * (vt - track_knot0) * (vt - track_knot1) / ((track_knot2 - track_knot0) * (track_knot2 - track_knot1));

    f = (fmid + span * s) * (1 + track) * (1 + V(drift));

    // excess divided phase, and the divided clock's tanh edges
    I(phase) <+ cphase * ddt(V(phase)) - cphase * (f / ndiv - fref);
    V(fb) <+ vdd / 2 * (1 + tanh(sharpness * sin(2 * `M_PI * (fref * $abstime + V(phase)))));
end
endmodule
