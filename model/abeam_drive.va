// abeam-drive behavioural model
//
// The model is quasi-static, so it shows no bias memory. After a rise in drive the balun
// centre tap, the slowest bias node, settles with a time constant of 2.5 to 2.9 ns over the
// corners, and after a fall in drive with 4 to 6 ns at tt (model bench, extracted core). At
// a 10 MHz envelope this moves the third-order products of a two-tone drive by a few tenths
// of a dB (twotone bench, tt). The onset of the expansion has its own sharpness, which sets
// those products well below P1dB.
// The compression holds near fc, where the derivative of the input is its quadrature.

`include "constants.vams"
`include "disciplines.vams"

module abeam_drive(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical quad, tank1, tank2, wind1, wind2;

    // ports
    parameter real rin = 50.0 from (0:inf);
    parameter real rout = 50.0 from (0:inf);

    // AM-AM against the input amplitude, at the carrier fc
    parameter real fc = 1.9e9 from (0:inf);
    parameter real expansion = 0.0 from [0:inf);
    parameter real vexp = 0.1 from (0:inf);
    parameter real sharpness = 1.0 from [1:inf);
    parameter real vsat = 1.0 from (0:inf);
    parameter real knee = 2.0 from [1:inf);

    // AM-PM in degrees, four steps an octave apart in input amplitude, the last at vpm
    parameter real pm1 = 0.0;
    parameter real pm2 = 0.0;
    parameter real pm3 = 0.0;
    parameter real pm4 = 0.0;
    parameter real vpm = 1.0 from (0:inf);

    // band, two coupled tanks of 1 ohm characteristic impedance
    parameter real f1 = 1.5e9 from (0:inf);
    parameter real f2 = 1.9e9 from (0:inf);
    parameter real q = 2.0 from (0:inf);
    parameter real k = 0.3 from [0:1);
    parameter real gain = 1.0;

    real x, xq, r2, onset, expand, drive, compression, phase, core, tau1, tau2, mutual;

    analog begin
        tau1 = 1.0 / (2.0 * `M_PI * f1);
        tau2 = 1.0 / (2.0 * `M_PI * f2);
        mutual = k * sqrt(tau1 * tau2);

        // input
        I(rfin) <+ V(rfin) / rin;

        // envelope squared from the input and its quadrature
        x = V(rfin);
        I(quad) <+ V(quad) - ddt(x / (2.0 * `M_PI * fc));
        xq = V(quad);
        r2 = x * x + xq * xq;

        // class-AB expansion, then saturation with a knee
        onset = pow(r2 / (vexp * vexp), sharpness);
        expand = 1.0 + expansion * onset / (1.0 + onset);
        drive = r2 * expand * expand / (vsat * vsat);
        compression = expand / pow(1.0 + pow(drive, knee), 0.5 / knee);

        // phase turned by mixing in the quadrature, which leads x by 90 degrees at fc
        phase = `M_PI / 180.0 * (pm1 * r2 / (vpm * vpm / 64.0 + r2) + pm2 * r2 / (vpm * vpm / 16.0 + r2)
                                 + pm3 * r2 / (vpm * vpm / 4.0 + r2) + pm4 * r2 / (vpm * vpm + r2));
        core = compression * (cos(phase) * x + sin(phase) * xq);

        // tank 1 driven by the core, tank 2 coupled to it by mutual inductance
        I(tank1) <+ ddt(tau1 * V(tank1)) + V(tank1) / q + V(wind1) - core;
        I(wind1) <+ ddt(tau1 * V(wind1) + mutual * V(wind2)) - V(tank1);
        I(tank2) <+ ddt(tau2 * V(tank2)) + V(tank2) / q + V(wind2);
        I(wind2) <+ ddt(tau2 * V(wind2) + mutual * V(wind1)) - V(tank2);

        // output
        I(rfout) <+ (V(rfout) - 2.0 * gain * V(tank2)) / rout;
    end
endmodule
