// Behavioural quadrature oscillator for the loop model, continuous-time operators only.
`include "constants.vams"
`include "disciplines.vams"

module bqs_vco(ip, in, qp, qn, vtune, band0, band1, band2, run, phase, vdd, vss);
    inout ip, in, qp, qn, vtune, band0, band1, band2, run, phase, vdd, vss;
    electrical ip, in, qp, qn, vtune, band0, band1, band2, run, phase, vdd, vss;

    // BANDS, Hz at vcentre
    parameter real f0 = 3.238e9;
    parameter real f1 = 3.1814e9;
    parameter real f2 = 3.1249e9;
    parameter real f3 = 3.0683e9;
    parameter real f4 = 3.0117e9;
    parameter real f5 = 2.9551e9;
    parameter real f6 = 2.8986e9;
    parameter real f7 = 2.842e9;

    // TUNING
    parameter real kvco = 140e6;           // Hz/V at vcentre
    parameter real kcurve = 0;             // Hz/V^2
    parameter real vcentre = 0.6;

    // VTUNE LOAD, C(v) = cv0 + cv1 (v - vcentre) + cv2 (v - vcentre)^2
    parameter real cv0 = 0;                // F
    parameter real cv1 = 0;                // F/V
    parameter real cv2 = 0;                // F/V^2

    // OUTPUT
    parameter real amplitude = 0.3;        // single-ended peak
    parameter real vcm = 0.9;

    real threshold, code, fband, freq, running, angle, offset;

    analog begin
        threshold = V(vdd, vss) / 2;
        code = (V(band0, vss) > threshold) + 2 * (V(band1, vss) > threshold) + 4 * (V(band2, vss) > threshold);
        case (code)
            0: fband = f0;
            1: fband = f1;
            2: fband = f2;
            3: fband = f3;
            4: fband = f4;
            5: fband = f5;
            6: fband = f6;
            default: fband = f7;
        endcase
        offset = V(vtune, vss) - vcentre;
        freq = fband + kvco * offset + kcurve * offset * offset;

        // varactor charge, the integral of C(v) from vcentre
        I(vtune, vss) <+ ddt(cv0 * offset + cv1 * offset * offset / 2 + cv2 * offset * offset * offset / 3);

        // Phase in cycles on its own node, held at zero while run is low. The small leak gives the node a DC
        // solution, so the oscillator has an operating point with I at its positive peak. Its effect on the
        // phase is below 1e-6 cycles over a microsecond.
        running = min(max(V(run, vss) / V(vdd, vss), 0), 1);
        I(phase, vss) <+ ddt(V(phase, vss)) - running * freq + 1e-3 * V(phase, vss);

        angle = `M_TWO_PI * V(phase, vss);
        V(ip, vss) <+ vcm + amplitude * cos(angle);
        V(in, vss) <+ vcm - amplitude * cos(angle);
        V(qp, vss) <+ vcm + amplitude * sin(angle);
        V(qn, vss) <+ vcm - amplitude * sin(angle);
    end
endmodule
