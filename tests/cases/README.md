# Measurement test cases

The decks here are hand-written ngspice inputs. The tests run each one in a temporary folder, so every case reads files that ngspice itself wrote under `wr_singlescale` and `wr_vecnames`.

| Deck | Circuit | Used for |
|---|---|---|
| `reg_rc.sp` | RC divider swept over 4 VIN by 5 loads | reg figures, and a point that aborts with "timestep too small" when `abort_point` is set |
| `supply_rc.sp` | RC divider at 1.2 V and 10 uA | iq and ignd figures, the sign of `i(vin)` |
| `drive_rc.sp` | the same divider, 10 uA and then a 1 uA/us load ramp | mc figures: the settled VOUT and the drive at 0.855 V |
| `loop_rc.sp` | three RC poles and a gain of 100 in VCVS, broken by a Tian probe | loop figures against the closed form |
| `psrr_rc.sp` | RC low-pass from VIN | supply rejection and complex columns |
| `logic/` | cocotb results files, reset-test logs and a per-corner slack report of the flow | the controller's result parsers: known answers, garbled and missing inputs |

`synthetic.py` writes the remaining run folders at test time, in the same file format, from waveforms with a known answer. Nothing in this folder is generated ahead of the tests.

`datasheet_run.py` writes a whole project root at test time (configurations, both sign-off run folders with `values.csv`, `report.json` and every bench folder the datasheet reads) from waveforms with a known answer.
