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

At light load every current that moves the gate scales with the load, so two class-B gate paths,
driven from the error amplifier's own pair, move the gate on a wake-up load step or a release and
carry nothing at rest.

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
| bunlo_core | circuits/bunlo_core.sp, layout/bunlo_core.tcl | pass array, drive replica and sense copy, well-bias generator with resistive pull-up and floor detector, diode-replica clamp with steering pair; drawn |
| bunlo_ota | circuits/bunlo_ota.sp | lvt-input 5T OTA, bias with start-up, gate driver, Miller capacitor with a resistor that tracks the load, class-B down and up gate paths |
| bunlo_divider | circuits/bunlo_divider.sp | 3:1 res_xhigh_po divider with dummies and a feed-forward MIM |
| bunlo_sink | circuits/bunlo_sink.sp | binary nfet load sink, unit current from REF |
| bunlo_window | circuits/bunlo_window.sp | two continuous-time comparators with hysteresis |
| bunlo_ldo | circuits/bunlo_ldo.sp | top level, wiring only |
| selftest | rtl/selftest.sv | self-test sequencer |
| model | model/bunlo_ldo.va, bunlo/model.py | Verilog-A macromodel and its fit from block runs (`model` bench) |
| controller bench and flow | benches/rtl, benches/reset, flow/ | cocotb bench, reset test and OpenROAD flow script (`rtl`, `reset` and `flow` benches) |

The drawn core is 91.3 by 208.6 um (19 039 um2 in `signoff run signoff/bunlo_core.toml`). The
22 resistor units (well pull-up, well threshold and floor detector) stand in a column at the left
and the four well MIM plates at the right, behind the well path's 50 kOhm unit, which stands
above the array. Between them sit the pass array in its NW well with the clamp's replica beside
it, the VIN well with the drive replica, the sense copy and the floor detector's replica copy,
and below them the NMOS row of the well generator, floor detector and steering pair. The picture
is made from the GDS by `layout/plot.py` (`make layout`, then `$PYTHON_EXE layout/plot.py`).

![bunlo_core layout](doc/bunlo_core.png)

## Results

Every figure below comes from one `signoff run signoff/bunlo.toml` (sign-off version 1.6c) on
2026-12-26, with `bunlo_core` simulated from its drawn layout (extracted, capacitance only) and
the other blocks from their schematics. Sign-off's netlist column says "schematic" for such a
mix; the runs' `cells.spice` hold the extracted core. The model row compares the Verilog-A model
with the transistors, and the controller rows come from its RTL and its routed netlist. Corners:
typ is tt, 1.2 V, 27 C; slow is ss, 1.0 V, 0 C; fast is ff, 1.5 V, 70 C. `make datasheet` writes
the same run, with every row and its plots, into [doc/datasheet.rst](doc/datasheet.rst).

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| VOUT at 1.2 V, 100 uA | 0.855 to 0.945 V | 0.9039 V | | | met |
| Lowest VOUT, VIN 1.0 to 1.5 V, 1 to 200 uA, each load from its own operating point | at least 0.855 V | 0.8976 V | 0.8968 V | 0.8982 V | met |
| Highest VOUT, same sweep | at most 0.945 V | 0.9096 V | 0.9077 V | 0.9182 V | met |
| Mean less 3 sigma of VOUT, 30 samples, 1.0 V, 200 uA | at least 0.85 V | | 0.8784 V | | met, extracted core |
| Quiescent current, 1.2 V, no load | at most 2.5 uA | 1.101 uA | | | met |
| Ground current, 70 C, 1.0 V, 200 uA | at most 5 uA | 3.47 uA | 3.26 uA | 4.01 uA | met, extracted core (also in `signoff/bunlo_core.toml`) |
| Undershoot, 10 to 100 uA in 1 us | at most 200 mV | 72 mV | 72 mV | 78 mV | met |
| Phase margin at 1 uA | at least 45 deg | 55.5 deg | 49.2 deg | 50.4 deg | met |
| Phase margin at 200 uA | at least 45 deg | 78.9 deg | 89.8 deg | 103.1 deg | met |
| VOUT at 400 us, VIN ramped from 0 in 100 us | 0.855 to 0.945 V | 0.9091 V | 0.9072 V | 0.9182 V | met |
| Self-test PASS | 1 | 1 | 1 | 1 | met |
| Clocks from TM to PASS | at most 100 | 87 | 87 | 87 | met |
| PSRR at 1 kHz, 100 uA (stretch) | at least 30 dB | 45.1 dB | 22.2 dB | 42.0 dB | missed at slow |
| Model against transistors on undershoot | at most 20 % | 0.3 % | 3.9 % | 8.3 % | met (model) |
| Failed checks of the controller bench | 0 | 0 of 42 tests | | | met (RTL) |
| Unknown controller outputs after reset | 0 | 0 | | | met (RTL) |
| Routing violations of the controller | 0 | 0 | | | met (routed) |
| Worst setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 7997 ns, 0.102 ns | | | met (routed) |

The regulation rows take each load and VIN from its own operating point. VOUT after a load step
is held by the step bench's rows below: after a 1 to 200 uA wake-up with a 1 us edge it comes
back into the window at VIN 1.0, 1.2 and 1.5 V on every corner (own row wake_vout).

Our own rows, from the same run (mismatch rows: 30 samples at each corner, worst sample shown):

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| Undershoot on the 1 to 200 uA wake-up step in 1 us | at most 200 mV | 147 mV | 155 mV | 165 mV | met |
| The same, 30 mismatch samples | at most 200 mV | 167 mV | 172 mV | 190 mV | met |
| VOUT's mean 180 to 200 us after that wake-up, VIN 1.0, 1.2 and 1.5 V | 0.855 to 0.945 V | 0.8976 to 0.9027 V | 0.8968 to 0.9009 V | 0.8982 to 0.9118 V | met |
| Overshoot after 100 to 10 and 200 to 1 uA releases | at most 200 mV | 124 mV | 104 mV | 128 mV | met |
| The same, 30 mismatch samples | at most 200 mV | 130 mV | 113 mV | 135 mV | met |
| Time to re-enter the window after those releases | at most 50 us | 32.0 us | 27.0 us | 33.5 us | met |
| The same, 30 mismatch samples | at most 50 us | 36.2 us | 27.7 us | 79.2 us | missed at fast, 2 of 30 |
| Time for VIN - NW to come within 5 mV after the 200 to 1 uA release | at most 100 us | | 70.1 us | | met |
| Phase margin at 1 and 200 uA, VIN 1.0, 1.1, 1.2, 1.3, 1.35, 1.4 and 1.5 V | at least 45 deg | 52.0 deg | 49.2 deg | 47.2 deg | met |
| Phase margin with a gate path held on, 1, 10 and 200 uA | at least 45 deg | 17.8 deg | 21.6 deg | 14.8 deg | missed at 1 uA, and at 200 uA at typ and fast |
| VOUT after a 100 ms VIN ramp from the zero-current state | 0.855 to 0.945 V | 0.9091 V | 0.9072 V | 0.9182 V | met |
| Drive available at 1.0 V, 200 uA point | at least 400 uA | | 1000 uA | | met |
| Load-sink current at code 15 | 150 (slow) to 250 (fast) uA | | 169.4 uA | 219.6 uA | met |
| Sink follower phase margin | at least 45 deg | 77.5 deg | 80.6 deg | 77.3 deg | met |
| Sink follower settling after VTEST powers up | at most 20 us | 8.0 us | 9.4 us | 8.7 us | met |
| Forward bias at 1 to 100 uA, VIN 1.0 V, 0 and 70 C | at most 5 mV | 0.05 mV | 1.89 mV | 0.05 mV | met |
| Array junction current to 2 mA, VIN 1.0 V, 0 and 70 C | at most 0.3 uA | 0.014 uA | 0.022 uA | 0.007 uA | met |
| NW past the clamp reference, same sweep | at most 0 mV | -105 mV | -78 mV | -144 mV | met |

The two missed own rows are listed in `signoff/pending` with their reasons, and so is the PSRR
stretch row. With a gate path held on by a DC current, the loop keeps 68 to 79 deg at 10 uA and
111 to 122 deg with the down path at 200 uA, but not at 1 uA or with the up path at 200 uA at
typ and fast (see the regulator notes, section Gate paths). `signoff run
signoff/bunlo_core.toml` ends SIGNOFF PASS: zero DRC errors, an LVS match, its ground-current
row met on the extracted core, and the layout fault caught. The routed controller takes
2477 um2 of core area with 128 cells (flow bench). The crossings of process, supply and
temperature, the well table and the pole table are in the regulator design notes.

## Use

The project needs `signoff`, the project's sign-off command, installed on the machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`. The project also uses ngspice, OpenVAF (the model), Icarus Verilog, Yosys and OpenROAD with
its stock flow (the controller), Magic (the layout), KLayout's Python module (the layout
picture) and Python 3 with numpy, scipy, pytest, matplotlib and cocotb. The make targets
install the Python packages.

| Command | What it does |
|---|---|
| `make typ` | typical corner: VOUT at 1.2 V and 100 uA, the VIN and load sweep, the load steps and the loop gain |
| `make test` | the pytest suite, the layout, then `signoff run` on every configuration in signoff/ |
| `make mc SEED=7 N=30 VIN=1.0` | Monte Carlo at ss, 0 C |
| `make selftest CORNER=ss` | production test mode at one corner (tt, ss or ff) |
| `make startslow` | start-up on a 100 ms VIN ramp at the three corners |
| `make layout` | draws `bunlo_core` with Magic into build/layout/bunlo_core.gds |
| `make pex` | draws and extracts the core, then runs typ, step and loop on it at typical |
| `make crossings` | each block's benches at the crossings of the specification's ranges (outside CI, about 60 minutes on 8 cores); like `signoff sim`, it ends in an error while a row misses or gives no value at a crossing |
| `make model CORNER=tt` | fits the Verilog-A model from block runs at one corner and compares its load step with the transistors' |
| `make rtl-bench`, `make reset-bench` | the controller's cocotb bench and its reset test in Icarus |
| `make flow` | the controller through the stock OpenROAD flow (sky130hd), 100 kHz, slow and fast Liberty |
| `make datasheet` | doc/datasheet.rst and its plots from the last sign-off runs of both configurations |

`.ci/run` installs what CI needs, runs `make typ` on its clean checkout, where the core is not
drawn yet, and then runs `make test`.

Benches are plain ngspice decks in `benches/`, one for each row group of the specification. Each
writes its waveforms, its operating-point listing and a `POINT` line for each run, and
`python3 -m bunlo.post BENCH` turns them into figures. A point that did not reach its stop time,
did not settle, or has a node of its operating point outside the rails is printed as nan and
fails.

## Status

The whole specification is built: every block at transistor level, with `bunlo_core` drawn,
checked and extracted and every regulator bench simulating the extracted core, the Verilog-A
model fitted at each corner, the controller's bench, reset test and flow, four planted faults
and the datasheet. The gate drive and the well generator hold no state: two class-B gate paths
take the wake-up and the release, and the well has a resistive pull-up, a floor-gated pull-down
and a steering clamp. The Miller resistor tracks the load, so the gate paths settle at heavy
load, and after a wake-up VOUT comes back into the window at every VIN. It rings for 3 to 6 us
while it recovers at ss with VIN 1.2 V and above. A zero in the well path, 50 kOhm in series
with the well plates, keeps the loop's margin at 200 uA where the well pull-down is partly on
(ss, 0 C, VIN 1.1 to 1.4 V), so the loop keeps 45 deg at 1 and 200 uA at every VIN
(`pm_vin`).

`signoff run signoff/bunlo.toml` ends SIGNOFF OPEN because two own rows are missed: two of 90
mismatch samples re-enter the window late after the release (`reentry_mc`), and the loop has too
little margin with a gate path held on at 1 uA, and with the up path at 200 uA at typ and fast
(`pm_active`).
`signoff/pending` lists them, with the PSRR stretch row, the divider, sink and window
comparator, which are not drawn yet, and one void mismatch run of `make crossings`.
