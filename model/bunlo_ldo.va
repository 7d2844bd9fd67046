// Macromodel of the Bunlo regulator, with its loop brought out at FB and its inner nodes as ports.
`include "constants.vams"
`include "disciplines.vams"

// SHAPE FUNCTIONS

// ln(1 + e^x) without overflow
`define SOFTPLUS(x) ((x) > 40.0 ? (x) : ln(1.0 + exp(x)))

// EKV interpolation of a channel end, u in thermal voltages
`define EKV(u) (`SOFTPLUS(0.5 * (u)) * `SOFTPLUS(0.5 * (u)))

// Lambert W of e^x (Winitzki's closed form), the current of a source-degenerated device
`define WEXP(x) (`SOFTPLUS(x) * (1.0 - ln(1.0 + `SOFTPLUS(x)) / (2.0 + `SOFTPLUS(x))))

module bunlo_ldo_open(VIN, VSS, REF, VOUT, FBD, FBI, G, DRV, NW);
    inout VIN, VSS, REF, VOUT, FBD, FBI, G, DRV, NW;
    electrical VIN, VSS, REF, VOUT, FBD, FBI, G, DRV, NW;
    electrical CZ, PD, PU, TRACK, NWC;

    // PASS ARRAY, REPLICA AND SENSE COPY
    parameter real pass_units = 14;
    parameter real pass_is = 1e-6;          // specific current of one unit
    parameter real pass_vth = 0.45;
    parameter real pass_n = 1.4;
    parameter real pass_lambda = 0.1;       // 1/V
    parameter real pass_body = 0.2;         // threshold shift per volt of VIN - NW
    parameter real replica_is = 1e-8;
    parameter real replica_vth = 0.45;
    parameter real replica_n = 1.4;
    parameter real sense_is = 1e-8;
    parameter real sense_vth = 0.45;
    parameter real sense_n = 1.4;
    parameter real sense_drop = 0.45;       // VIN - ISNS, the tail node's level

    // ERROR AMPLIFIER
    parameter real tail_base = 1e-6;
    parameter real tail_gain = 1.0;         // tail current per ampere of sense copy
    parameter real ota_width = 0.05;        // tanh width in FB - REF
    parameter real ota_offset = 0;
    parameter real ota_top = 0.75;          // DRV level where the FB device leaves saturation
    parameter real ota_top_width = 0.05;
    parameter real ota_bottom_width = 0.05;
    parameter real ota_early = 20;
    parameter real c_drv = 45e-15;
    parameter real c_in = 0.3e-12;

    // GATE DRIVER
    parameter real driver_a = 1e-7;         // n Vt / R of the degenerated driver
    parameter real driver_v = 0.4;
    parameter real driver_n = 1.4;
    parameter real driver_cap = 0.75e-6;
    parameter real driver_sharp = 4;
    parameter real driver_r = 169e3;        // resistance that limits the driver once G nears its floor

    // CATCHES
    parameter real down_catch_is = 1e-6;    // copy of the FB device with its source on DRV
    parameter real down_catch_vth = 0.4;
    parameter real down_catch_n = 1.4;
    parameter real up_catch_ratio = 2;      // against the REF-side current, with its source on DRV
    parameter real up_catch_n = 1.4;

    // DOWN PATH
    parameter real down_zone = 6e-9;
    parameter real down_diode_is = 1e-7;
    parameter real down_diode_vth = 0.4;
    parameter real down_diode_n = 1.4;
    parameter real down_gain = 12;
    parameter real down_cap = 4.8e-6;
    parameter real down_sharp = 4;
    parameter real down_r = 30e3;
    parameter real c_down = 50e-15;

    // UP PATH
    parameter real up_zone = 6e-9;
    parameter real up_diode_a = 1e-8;       // n Vt / R of the degenerated diode
    parameter real up_diode_v = 0.4;
    parameter real up_diode_n = 1.4;
    parameter real up_source_is = 1e-6;
    parameter real up_source_vth = 0.4;
    parameter real up_source_n = 1.4;
    parameter real up_copy_is = 1e-5;       // the G-gated replica copy that caps the up path
    parameter real up_copy_vth = 0.45;
    parameter real up_copy_n = 1.4;
    parameter real up_sharp = 4;
    parameter real c_up = 60e-15;

    // WELL PATH
    parameter real well_copy_a = 1e-8;
    parameter real well_copy_v = 0.4;
    parameter real well_copy_n = 1.4;
    parameter real well_threshold = 30e-9;
    parameter real well_knee = 3e-9;
    parameter real well_gain = 2;
    parameter real enable_level = 0.3;      // G below which the floor detector lets the pull-down act
    parameter real enable_width = 0.005;
    parameter real steer_ratio = 2;         // clamp side against well side of the steering pair
    parameter real steer_n = 1.5;
    parameter real clamp_v = 0.5;           // VIN - NA, the replica junction voltage
    parameter real junction_i = 1e-7;       // array junction current with VIN - NW at clamp_v
    parameter real junction_n = 1.5;
    parameter real r_well = 2e6;
    parameter real c_well = 7.2e-12;        // compensation plates, VIN to NWC
    parameter real r_well_zero = 50e3;      // NWC to NW, the well path's zero
    parameter real c_nw = 0.6e-12;          // NW's own capacitance

    // COMPENSATION AND NODES
    parameter real c_c = 40e-12;
    parameter real r_z = 29e3;
    parameter real c_shunt = 1.5e-12;       // across Rz
    parameter real c_g = 1e-12;
    parameter real r_top = 2e6;
    parameter real r_bottom = 1e6;
    parameter real c_ff = 0.6e-12;
    parameter real c_fb = 0.1e-12;

    // ZERO TRACKING
    parameter real track_gain = 32;         // tracking device against its bias diode
    parameter real track_is = 1e-8;         // specific current of the bias diode
    parameter real track_lag = 0.6e-6;      // time constant of the gate lag

    real vt, vsg, vsd, vth, u;
    real pass, replica, sense, tail;
    real t, feed, drain, headroom, source, sink, amplifier;
    real core, capped, driver;
    real catch_down, catch_up, diode, down_load, mirrored, down, up_load, lift, limit, up;
    real copy, excess, enable, steer, well_down, restore;
    real track_copy, inversion, bias, track;

    analog begin
        vt = $vt;
        vsg = V(VIN, G);

        // PASS ARRAY
        vsd = V(VIN, VOUT);
        vth = pass_vth - pass_body * V(VIN, NW);
        u = (vsg - vth) / (pass_n * vt);
        pass = pass_units * pass_is * (`EKV(u) - `EKV(u - vsd / vt))
               * (1.0 + pass_lambda * 0.5 * (vsd + sqrt(vsd * vsd + 1e-4)));

        // DRIVE REPLICA, A DIODE ON G
        u = (vsg - replica_vth) / (replica_n * vt);
        replica = replica_is * (`EKV(u) - `EKV(u - vsg / vt));

        // SENSE COPY AND TAIL
        u = (vsg - sense_vth) / (sense_n * vt);
        sense = sense_is * (`EKV(u) - `EKV(u - sense_drop / vt));
        tail = tail_base + tail_gain * sense;

        // ERROR AMPLIFIER
        t = tanh((V(REF, VSS) - V(FBI, VSS) - ota_offset) / ota_width);
        feed = 0.5 * tail * (1.0 + t);
        drain = 0.5 * tail * (1.0 - t);
        headroom = ota_top - V(DRV, VSS);
        source = feed * tanh(headroom / ota_top_width)
                 * (1.0 + 0.5 * (headroom + sqrt(headroom * headroom + 1e-4)) / ota_early);
        sink = drain * tanh(V(DRV, VSS) / ota_bottom_width)
               * (1.0 + 0.5 * (V(DRV, VSS) + sqrt(V(DRV, VSS) * V(DRV, VSS) + 1e-4)) / ota_early);
        amplifier = source - sink;

        // CATCHES
        u = (V(DRV, FBI) - down_catch_vth) / (down_catch_n * vt);
        catch_down = down_catch_is * (`EKV(u) - `EKV(u - V(DRV, PD) / vt));
        catch_up = up_catch_ratio * drain * limexp(-V(DRV, VSS) / (up_catch_n * vt))
                   * (1.0 - limexp(-V(PU, DRV) / vt));

        // GATE DRIVER
        core = driver_a * `WEXP((V(DRV, VSS) - driver_v) / (driver_n * vt));
        capped = core / pow(1.0 + pow(core / driver_cap, driver_sharp), 1.0 / driver_sharp);
        driver = capped * tanh(V(G, VSS) / (driver_r * capped + 1e-18));

        // DOWN PATH
        // The mirror output and the up path's devices are taken in saturation, so their currents
        // stay positive while a Newton step puts a node past its rail.
        u = (V(PD, VSS) - down_diode_vth) / (down_diode_n * vt);
        diode = down_diode_is * (`EKV(u) - `EKV(u - V(PD, VSS) / vt));
        down_load = down_zone * (1.0 - limexp(-V(PD, VSS) / vt)) + diode;
        mirrored = down_gain * down_diode_is * `EKV(u);
        mirrored = mirrored / pow(1.0 + pow(mirrored / down_cap, down_sharp), 1.0 / down_sharp);
        down = mirrored * tanh(V(G, VSS) / (down_r * mirrored + 1e-18));

        // UP PATH
        // The attoamperes keep the smooth minimum defined while the path is idle.
        up_load = up_zone * (1.0 - limexp(-V(VIN, PU) / vt))
                  + up_diode_a * `WEXP((V(VIN, PU) - up_diode_v) / (up_diode_n * vt));
        u = (V(VIN, PU) - up_source_vth) / (up_source_n * vt);
        lift = up_source_is * `EKV(u) + 1e-18;
        u = (vsg - up_copy_vth) / (up_copy_n * vt);
        limit = up_copy_is * `EKV(u) + 1e-18;
        up = lift * limit / pow(pow(lift, up_sharp) + pow(limit, up_sharp), 1.0 / up_sharp);

        // WELL PATH
        copy = well_copy_a * `WEXP((V(DRV, VSS) - well_copy_v) / (well_copy_n * vt));
        excess = well_knee * `SOFTPLUS((copy - well_threshold) / well_knee);
        enable = 0.5 * (1.0 - tanh((V(G, VSS) - enable_level) / enable_width));
        steer = 1.0 / (1.0 + steer_ratio * limexp((V(VIN, NW) - clamp_v) / (steer_n * vt)));
        well_down = well_gain * excess * enable * steer;
        restore = V(VIN, NW) / r_well + junction_i * limexp((V(VIN, NW) - clamp_v) / (junction_n * vt));

        // ZERO TRACKING
        // The copy is the replica's geometry in saturation, and its bias diode sets the tracking
        // device's drive u. TRACK holds vt u behind one siemens and track_lag farads, so track_lag
        // is the lag's time constant. The 1e-18 A keeps the logarithm finite with the copy off.
        u = (vsg - replica_vth) / (replica_n * vt);
        track_copy = replica_is * `EKV(u) + 1e-18;
        inversion = sqrt(track_copy / track_is);
        bias = 2.0 * vt * (inversion + ln(1.0 - exp(-inversion)));
        u = V(TRACK, VSS) / vt;
        track = track_gain * track_is * (`EKV(u) - `EKV(u - V(VOUT, CZ) / vt));

        // BRANCHES
        I(VIN, VOUT) <+ pass;
        I(VIN, G) <+ replica + up;
        I(G, VSS) <+ driver + down;
        I(VOUT, CZ) <+ V(VOUT, CZ) / r_z + track + c_shunt * ddt(V(VOUT, CZ));
        I(TRACK, VSS) <+ V(TRACK, VSS) - bias + track_lag * ddt(V(TRACK, VSS));
        I(CZ, G) <+ c_c * ddt(V(CZ, G));
        I(G, VSS) <+ c_g * ddt(V(G, VSS));
        I(VSS, DRV) <+ amplifier;
        I(DRV, PD) <+ catch_down;
        I(PD, VSS) <+ down_load + c_down * ddt(V(PD, VSS));
        I(PU, DRV) <+ catch_up;
        I(VIN, PU) <+ up_load + c_up * ddt(V(VIN, PU));
        I(DRV, VSS) <+ c_drv * ddt(V(DRV, VSS));
        I(VIN, NW) <+ restore + c_nw * ddt(V(VIN, NW));
        I(VIN, NWC) <+ c_well * ddt(V(VIN, NWC));
        I(NWC, NW) <+ V(NWC, NW) / r_well_zero;
        I(NW, VSS) <+ well_down;
        I(VOUT, FBD) <+ V(VOUT, FBD) / r_top + c_ff * ddt(V(VOUT, FBD));
        I(FBD, VSS) <+ V(FBD, VSS) / r_bottom + c_fb * ddt(V(FBD, VSS));
        I(FBI, VSS) <+ c_in * ddt(V(FBI, VSS));

        // LEAKAGE
        // A picosiemens on each inner node keeps the matrix regular while the driver and the
        // paths are all off, which happens during the operating-point search.
        I(DRV, VSS) <+ 1e-12 * V(DRV, VSS);
        I(G, VSS) <+ 1e-12 * V(G, VSS);
        I(NW, VSS) <+ 1e-12 * V(NW, VSS);
        I(PD, VSS) <+ 1e-12 * V(PD, VSS);
        I(PU, VSS) <+ 1e-12 * V(PU, VSS);
    end
endmodule
