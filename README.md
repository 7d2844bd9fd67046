# Bunlo

Bunlo is a capless low-dropout regulator hard macro on SKY130 for the always-on domain of an
energy-harvesting sensor node. It regulates a 1.0 to 1.5 V storage capacitor (VIN) down to a
0.9 V rail (VOUT) for loads of 1 to 200 uA, with 300 pF of on-chip MIM decoupling and no
external capacitor, over 0 to 70 C.

The pass device is an array of pfet_01v8 units whose n-well (NW) is a net of its own. When the
loop runs out of gate drive at low VIN and heavy load, a well-bias generator pulls NW below VIN.
The forward-biased source junction lowers the pass threshold through body effect, and a
diode-replica clamp keeps that forward bias below junction turn-on at every temperature. At
light load NW returns to VIN and the junction draws nothing.

A 1.8 V test domain, powered only by a tester, holds a 4-bit load sink, a window comparator and
a SystemVerilog self-test controller that steps the sink through its codes and reports PASS.

## Block diagram

```
            VIN ─────────┬──────────────┬──────────────────────┐
                         │              │                      │
   REF ─10k─┐     ┌──────┴─────┐  G ┌───┴──────────────────┐   │
            └─────┤ bunlo_ota  ├────┤ bunlo_core           │   │
   FB ────────────┤ 5T OTA     │DRV │ pass array, NW       │   │
            ┌─────┤ gate driver├────┤ drive replica, sense │   │
            │     │ bias, Cc   │ISNS│ well-bias generator  │   │
            │     └────────────┘    │ diode-replica clamp  │   │
            │                       └──────────┬───────────┘   │
            │   ┌──────────────┐               │ VOUT          │
            └───┤ bunlo_divider├───────────────┼── 300 pF MIM
                └──────────────┘               │
        VTEST domain (1.8 V, tester only)      │
     ┌──────────────┐  CODE[3:0]  ┌────────────┴─┐   OKH, OKL  ┌──────────────┐
     │ selftest.sv  ├────────────►│ bunlo_sink   │             │ bunlo_window │◄─ VWH, VWL
     │ controller   │◄────────────┼──────────────┼─────────────┤ 2 CT comps   │
     └──┬───────────┘             └──────────────┘             └──────────────┘
   CLK, TM in; PASS, DONE, FAIL[3:0] out
```

| Block | File | Content |
|---|---|---|
| bunlo_core | circuits/bunlo_core.sp | pass array, drive replica and sense copy, well-bias generator, diode-replica clamp |
| bunlo_ota | circuits/bunlo_ota.sp | lvt-input 5T OTA, bias with start-up, gate driver, Miller capacitor, transient booster, release path |
| bunlo_divider | circuits/bunlo_divider.sp | 3:1 res_xhigh_po divider with dummies and a feed-forward MIM |
| bunlo_sink | circuits/bunlo_sink.sp | binary nfet load sink, unit current from REF |
| bunlo_window | circuits/bunlo_window.sp | two continuous-time comparators with hysteresis |
| bunlo_ldo | circuits/bunlo_ldo.sp | top level, wiring only |
| selftest | rtl/selftest.sv | self-test sequencer |

RESULTS_TABLE

## Use

The project needs `signoff`, the project's sign-off command, installed on the machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`. The project also uses ngspice, Icarus Verilog and
Python 3 with numpy, scipy, pytest and matplotlib. The make targets install the Python packages.

| Command | What it does |
|---|---|
| `make typ` | typical corner: VOUT at 1.2 V and 100 uA, the VIN and load sweep, the load steps and the loop gain |
| `make test` | the pytest suite, then `signoff run` on every configuration in signoff/ |
| `make mc SEED=7 N=30 VIN=1.0` | Monte Carlo at ss, 0 C |
| `make selftest CORNER=ss` | production test mode at one corner (tt, ss or ff) |
| `make startslow` | start-up on a 100 ms VIN ramp at the three corners |
| `make pex`, `make model`, `make datasheet` | not built yet, and listed in signoff/pending |

`.ci/run` installs what CI needs and runs `make test`.

Benches are plain ngspice decks in `benches/`, one for each row group of the specification. Each
writes its waveforms and a `POINT` line for each run, and `python3 -m bunlo.post BENCH` turns them
into figures. A point that did not reach its stop time or did not settle is printed as nan and
fails.

## Status

The whole circuit is at first cut, as schematics with estimated wire loads. The Verilog-A model,
the controller's cocotb bench, reset test and OpenROAD flow, the layout and extraction, the
datasheet and the planted faults are not built yet. `signoff/pending` lists them, with every row
that is not met and its figure.
