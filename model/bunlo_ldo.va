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

module bunlo_ldo_open(VIN, VSS, REF, VOUT, FBD, FBI, G, DRV, SB, NW);
    inout VIN, VSS, REF, VOUT, FBD, FBI, G, DRV, SB, NW;
    electrical VIN, VSS, REF, VOUT, FBD, FBI, G, DRV, SB, NW;
    electrical CZ;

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
    parameter real tail_base = 0.5e-6;
    parameter real tail_gain = 1.0;         // tail current per ampere of sense copy
    parameter real ota_width = 0.05;        // tanh width in FB - REF
    parameter real ota_offset = 0;
    parameter real ota_top = 0.7;           // DRV level where the pair runs out of drain
    parameter real ota_top_width = 0.05;
    parameter real ota_bottom_width = 0.05;
    parameter real ota_early = 20;
    parameter real c_drv = 45e-15;
    parameter real c_in = 0.3e-12;

    // GATE DRIVER AND BOOSTER
    parameter real driver_a = 1e-7;         // n Vt / R of the degenerated driver
    parameter real driver_v = 0.4;
    parameter real driver_n = 1.4;
    parameter real driver_cap = 0.75e-6;
    parameter real driver_sharp = 4;
    parameter real driver_r = 169e3;        // resistance that limits the driver once G nears its floor
    parameter real sink_a = 2.5e-8;
    parameter real sink_v = 0.4;
    parameter real sink_n = 1.4;
    parameter real sink_r = 671e3;
    parameter real boost_is = 1e-7;
    parameter real boost_vp = 0.1;
    parameter real boost_m = 1.0;          // slope factor in the source voltage
    parameter real c_boost = 2e-12;

    // RELEASE PATH
    parameter real release_trip = 0.014;
    parameter real release_width = 0.005;
    parameter real pullup_is = 1e-6;
    parameter real pullup_vth = 0.45;
    parameter real pullup_n = 1.4;
    parameter real pullup_max = 100e-6;
    parameter real pullup_hold = 20e-9;     // the hold latch, taken as set with the comparator
    parameter real pullup_leak = 0;
    parameter real dump = 1.3e-6;

    // WELL PATH
    parameter real copy_a = 1e-8;
    parameter real copy_v = 0.4;
    parameter real copy_n = 1.4;
    parameter real well_threshold = 30e-9;
    parameter real well_knee = 3e-9;
    parameter real well_gain = 2;
    parameter real gate_is = 1e-7;
    parameter real gate_vth = 0.4;
    parameter real gate_n = 1.4;
    parameter real well_up = 20e-9;
    parameter real well_up_width = 0.05;
    parameter real clamp_v = 0.5;
    parameter real clamp_i = 1e-9;
    parameter real clamp_n = 1.5;
    parameter real c_well = 7.2e-12;

    // COMPENSATION AND NODES
    parameter real c_c = 40e-12;
    parameter real r_z = 29e3;
    parameter real c_g = 1e-12;
    parameter real r_top = 2e6;
    parameter real r_bottom = 1e6;
    parameter real c_ff = 0.6e-12;
    parameter real c_fb = 0.1e-12;

    real vt, vsg, vsd, vth, u;
    real pass, replica, sense, tail;
    real t, headroom, source, sink, amplifier;
    real core, capped, driver, standing, boost;
    real q, lift, discharge;
    real copy, excess, down, gate, up, clamp;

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
        headroom = ota_top - V(DRV, VSS);
        source = 0.5 * (1.0 + t) * tanh(headroom / ota_top_width)
                 * (1.0 + 0.5 * (headroom + sqrt(headroom * headroom + 1e-4)) / ota_early);
        sink = 0.5 * (1.0 - t) * tanh(V(DRV, VSS) / ota_bottom_width)
               * (1.0 + 0.5 * (V(DRV, VSS) + sqrt(V(DRV, VSS) * V(DRV, VSS) + 1e-4)) / ota_early);
        amplifier = tail * (source - sink);

        // GATE DRIVER
        core = driver_a * `WEXP((V(DRV, VSS) - driver_v) / (driver_n * vt));
        capped = core / pow(1.0 + pow(core / driver_cap, driver_sharp), 1.0 / driver_sharp);
        driver = capped * tanh(V(G, VSS) / (driver_r * capped + 1e-18));

        // BOOSTER
        standing = sink_a * `WEXP((V(DRV, VSS) - sink_v) / (sink_n * vt));
        standing = standing * tanh(V(SB, VSS) / (sink_r * standing + 1e-18));
        boost = boost_is * (`EKV((boost_vp - V(SB, VSS)) / (boost_m * vt))
                            - `EKV((boost_vp - V(G, VSS)) / (boost_m * vt)));

        // RELEASE PATH
        q = 0.5 * (1.0 + tanh((V(FBI, VSS) - V(REF, VSS) - release_trip) / release_width));
        u = (vsg - pullup_vth) / (pullup_n * vt);
        lift = pullup_is * (`EKV(u) - `EKV(u - vsg / vt));
        lift = q * (pullup_hold + lift * pullup_max / sqrt(lift * lift + pullup_max * pullup_max))
               + pullup_leak * tanh(vsg / 0.05);
        discharge = q * dump * tanh(V(VOUT, VSS) / 0.05);

        // WELL PATH
        copy = copy_a * `WEXP((V(DRV, VSS) - copy_v) / (copy_n * vt));
        excess = well_knee * `SOFTPLUS((copy - well_threshold) / well_knee);
        u = (V(NW, G) - gate_vth) / (gate_n * vt);
        gate = gate_is * `EKV(u);
        down = well_gain * excess * gate / sqrt(pow(well_gain * excess, 2) + pow(gate, 2) + 1e-36);
        up = well_up * tanh(V(VIN, NW) / well_up_width);
        clamp = clamp_i * limexp((V(VIN, NW) - clamp_v) / (clamp_n * vt));

        // BRANCHES
        I(VIN, VOUT) <+ pass;
        I(VOUT, VSS) <+ discharge;
        I(VIN, G) <+ replica + lift;
        I(G, VSS) <+ driver;
        I(G, SB) <+ boost;
        I(SB, VSS) <+ standing;
        I(VOUT, SB) <+ c_boost * ddt(V(VOUT, SB));
        I(VOUT, CZ) <+ V(VOUT, CZ) / r_z;
        I(CZ, G) <+ c_c * ddt(V(CZ, G));
        I(G, VSS) <+ c_g * ddt(V(G, VSS));
        I(VSS, DRV) <+ amplifier;
        I(DRV, VSS) <+ c_drv * ddt(V(DRV, VSS));
        I(VIN, NW) <+ up + clamp + c_well * ddt(V(VIN, NW));
        I(NW, VSS) <+ down;
        I(VOUT, FBD) <+ V(VOUT, FBD) / r_top + c_ff * ddt(V(VOUT, FBD));
        I(FBD, VSS) <+ V(FBD, VSS) / r_bottom + c_fb * ddt(V(FBD, VSS));
        I(FBI, VSS) <+ c_in * ddt(V(FBI, VSS));

        // LEAKAGE
        // A picosiemens on each inner node keeps the matrix regular while the booster and its sink
        // are both off, which happens during the operating-point search.
        I(SB, VSS) <+ 1e-12 * V(SB, VSS);
        I(DRV, VSS) <+ 1e-12 * V(DRV, VSS);
        I(G, VSS) <+ 1e-12 * V(G, VSS);
        I(NW, VSS) <+ 1e-12 * V(NW, VSS);
    end
endmodule
