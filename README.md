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

## Results

Every figure below comes from one `signoff run signoff/bunlo.toml` (sign-off version 1.6c), the
run that `.ci/run` made on a clean clone of this commit on 2026-12-25, simulated from the
schematics with estimated wire loads. No
figure is from the model or from an extracted layout yet. Corners: typ is tt, 1.2 V, 27 C;
slow is ss, 1.0 V, 0 C; fast is ff, 1.5 V, 70 C.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| VOUT at 1.2 V, 100 uA | 0.855 to 0.945 V | 0.9037 V | | | met |
| Lowest VOUT, VIN 1.0 to 1.5 V, 1 to 200 uA | at least 0.855 V | 0.9014 V | 0.9000 V | 0.9099 V | met |
| Highest VOUT, same sweep | at most 0.945 V | 0.9087 V | 0.9072 V | 0.9167 V | met |
| Mean less 3 sigma of VOUT, 30 samples, 1.0 V, 200 uA | at least 0.85 V | | 0.8829 V | | met on the schematic; extracted core not built |
| Quiescent current, 1.2 V, no load | at most 2.5 uA | 0.875 uA | | | met |
| Ground current, 70 C, 1.0 V, 200 uA | at most 5 uA | 3.06 uA | 2.74 uA | 3.43 uA | met on the schematic; extracted core not built |
| Undershoot, 10 to 100 uA in 1 us | at most 200 mV | 117 mV | 110 mV | 130 mV | met |
| Phase margin at 1 uA | at least 45 deg | 53.1 deg | 48.3 deg | 69.8 deg | met |
| Phase margin at 200 uA | at least 45 deg | 94.1 deg | 59.8 deg | 85.2 deg | met |
| VOUT at 400 us, VIN ramped from 0 in 100 us | 0.855 to 0.945 V | 0.9083 V | 0.9060 V | 0.9250 V | met |
| Self-test PASS | 1 | 1 | 1 | 1 | met |
| Clocks from TM to PASS | at most 100 | 87 | 87 | 87 | met |
| PSRR at 1 kHz, 100 uA (stretch) | at least 30 dB | 47.8 dB | 23.5 dB | 46.0 dB | missed at slow |
| Model against transistors on undershoot | at most 20 % | | | | not built |
| Controller bench, reset test, flow | | | | | not built |

Our own rows, from the same run:

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| Overshoot after 100 to 10 and 200 to 1 uA releases | at most 200 mV | 174 mV | 99 mV | 161 mV |
| Time to re-enter the window after those releases | at most 50 us | 31.6 us | 26.1 us | 24.0 us |
| VOUT after a 100 ms VIN ramp from the zero-current state | 0.855 to 0.945 V | 0.9083 V | 0.9067 V | 0.9167 V |
| Drive available at 1.0 V, 200 uA point | at least 400 uA | | 771 uA | |
| Load-sink current at code 15 | 150 (slow) to 250 (fast) uA | | 169.9 uA | 219.2 uA |

The pole table and the loop at other loads are in the regulator design notes, sections Poles
at typical and Loop outside CI.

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
