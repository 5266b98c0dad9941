# Bectap

Bectap is a buffered 4-to-1 analog test port for a microcontroller on SKY130, built from the g5v0d10v5 devices for VDDA of 3.0 to 3.6 V over -40 to 125 C. A production tester reads the bandgap, the LDO feedback tap and the temperature sensor's VBE on one pad through a unity-gain buffer. In bypass the buffer is powered down with its output high-impedance, and the tester reaches any of the four nodes directly, the LDO rail too. The buffer's offset is untrimmed.

```
 IN0 bandgap  -+--------------------+ BUS +---------------+ PADI +----------------+
 IN1 LDO tap  -| bectap_mux          |---->| bectap_buffer |----->| bectap_protect |--- PAD
 IN2 VBE      -| 4 T-switches, guard |  +--| 2-stage Miller|--+-->| Rs, 2 diodes   |
 IN3 LDO rail -| bypass, BUS park    |--+  | (drawn core)  |  |   +----------------+
               +--------------------+   +---------------+  |
                 ^ slow ON/ONB, open phases  guard <-- PADI -+
              +-----------------------+    +-------------+
              | bectap_lshift x6      |    | bectap_bias |<-- IREF 5 uA
              | and VCCD-low hold     |    +-------------+
              +-----------------------+         ^ VBP, enable
                    ^ sel[3:0], byp, buf_en (1.8 V)
 clk, rst_n, test_pin, requests --> bectap_ctrl (SystemVerilog) --> ready, unlocked
```

A channel closes slowly and opens in about 200 ns. Each shifter bit that drives a switch also makes an open phase, which opens the well ties and the shunt before the series devices conduct and closes them only after the series devices have stopped. BUS is parked at VSS while every path is open, so a closing channel charges it from below as a follower and never shares an old value with the measured node. The controller's break between channels is 6 clocks. It is synthesised, placed and routed on sky130hd by the stock OpenROAD flow (`flow/run.sh`, which signoff runs as the bench flow).

## Results

All figures below come from one run of `signoff run signoff/bectap.toml` on 2026-12-25, on the circuits of commit 00d953a, which ended in SIGNOFF PASS. In every transistor run the buffer core is extracted from its layout and every other block is on its schematic. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C) and ff_hot (3.6 V, 125 C), with VCCD at 1.8, 1.62 and 1.98 V. A dash marks a corner where the row is not run. The same table, with the curves and the area, is in the datasheet, `doc/datasheet.md`.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Read error through the whole port (read, read_typical) | at most 3 mV | 0.584 mV | 0.605 mV | 0.566 mV | transistors |
| Settling to 1 mV after a 0.5 V channel switch (settle) | at most 10 us | 3.46 us | 4.02 us | 3.46 us | transistors |
| Phase margin, 5 to 30 pF, input at 0.2 and 1.4 V (phase_margin) | at least 55 deg | 69.7 deg | 75.5 deg | 63.6 deg | transistors |
| Leakage into any input (leakage) | at most 5 nA | - | - | 2.46 nA | transistors |
| Bypass resistance, 0.3 V to VDDA - 0.3 V (bypass_resistance) | at most 2.5 kohm | 1.28 kohm | 1.48 kohm | 1.28 kohm | transistors |
| Enabled supply current (idd_enabled) | at most 180 uA | 69.4 uA | - | - | transistors |
| Disabled supply current (idd_disabled) | at most 200 nA | - | - | 25.8 nA | transistors |
| Output noise, 10 Hz to 1 MHz (noise, stretch) | at most 150 uVrms | 44.7 uVrms | 36.6 uVrms | 57.5 uVrms | transistors, `.noise` |
| Read error at ready after a bypass at VDDA - 0.3 V (wake_read) | at most 3 mV | 0.011 mV | 0.021 mV | 0.059 mV | transistors |
| Level-shifter latch delay, VDDA 3.0 and 3.6 V (lshift_delay) | at most 20 ns | 3.23 ns | 3.43 ns | 3.30 ns | transistors |
| Paths closed and buffer on during power sequencing (powerseq_paths, powerseq_buffer) | 0 | 0 and 0 | 0 and 0 | 0 and 0 | transistors |
| Worst input kick at a switch edge of a buffered read (input_kick) | at most 100 mV | 41.8 mV | 43.7 mV | 36.5 mV | transistors |
| Least break between two channels at the switches (switch_break) | at least 0 ns | 508 ns | 529 ns | 453 ns | transistors |
| Model against the transistors on settling time (model_settle) | at most 20 % | 7.92 % | 11.06 % | 8.56 % | model and transistors |
| Model's worst pad error at a rise of ready (model_ready) | at most 3 mV | 0.430 mV | 0.443 mV | 0.416 mV | model |
| Failed checks of the controller's testbench (logic_bench) | 0 | 0 | - | - | RTL and model |
| Controller outputs unknown after reset (logic_reset) | 0 | 0 | - | - | RTL |
| Routing and DRC violations of the controller (flow_violations) | 0 | 0 | - | - | routed controller |
| Worst setup slack, slow and fast corners, 5 % derate (flow_setup_slack) | at least 0 ns | 75.4 ns | - | - | routed controller |
| Worst hold slack, slow and fast corners, 5 % derate (flow_hold_slack) | at least 0 ns | 0.147 ns | - | - | routed controller |

The untrimmed offset is a sigma over 40 fixed-seed mismatch samples of the buffer and its bias bank, at tt. With the core extracted it is 1.21 mV at -40 C, 1.19 mV at 27 C and 1.18 mV at 125 C (offset_sigma), and on the schematic 1.29, 1.28 and 1.27 mV (offset_sigma_schematic), against 3 mV and the 1.5 mV stretch goal.

The worst kick is the disable, where the buffer powers down while the channel is still opening and IN2 is pulled 44 mV below its source. Before the switches were phased and slowed, the kick bench read 1395 mV at tt on the schematic. The park and the slow closing edge cost settling time, which went from 2.4 to about 4 us, still well inside the row. The history of that repair is in `doc/failures.md`.

Every block was also run outside CI at six crossings of process, supply, temperature and passives, and no row is missed there. The table, with the spread of the kick and shifter benches over 20 mismatch samples, is in `doc/crossings.md`. Those runs were made before the model and the controller's bypass fix, which changed no analog block.

## Model and controller

The real-number model `model/bectap_model.sv` runs in Icarus with the real controller. Its parameters come from block runs that the model bench makes at the corner through signoff's header and netlist, and the bench then runs the settle bench's requests on the model and on the transistors. The model's settling time is within 11.1 % of the transistors' at every corner. It also checks the pad at every rise of `ready` through bypasses with the pad forced near either rail, a disable and every channel change, and its worst error is 0.44 mV.

The controller's testbench `tests/bectap_ctrl_tb.sv` runs 83 directed cases and 200 constrained-random requests (seed 7411) around the model and checks every rule of the controller, with 133 pad checks at a rise of `ready`. It found the bypass closing on the clock that turned the buffer off, when a bypass request met the last clock of a channel change's break. The controller now holds the break one more clock in that case. The reset test drives X on every input before reset and finds no unknown output after it.

The flow bench takes the controller through the stock OpenROAD flow on sky130hd at 10 MHz. It is routed with no violation, and over the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate, the worst setup slack is 75.4 ns and the worst hold slack 0.147 ns. Each output is loaded with the port's control pin, measured at tt, and 30 fF of wire. The routed block has 314 cells on a 6547 um2 die.

## Planted faults

The faults check of the same run caught all three planted faults, each a patch to a copy of the project.

| Fault | What it plants | Caught by |
|---|---|---|
| `tests/faults/shunt_on_series_gate.patch` | The channel's shunt back on the series gate's phase | input_kick, 620 to 658 mV |
| `tests/faults/cc_side_doubled.patch` | Cc drawn with its side doubled, four times its area | model_ready, 70 to 256 mV |
| `tests/faults/ready_from_settle.patch` | `ready` from the settle count alone | logic_bench, 584 failed checks |

With Cc planted, the model bench extracted a slew rate of 0.15 to 0.24 V/us in place of 0.51 to 0.66 V/us and a unity-gain frequency of 0.18 to 0.19 MHz in place of 0.70 to 0.71 MHz, and the model's settling time grew from 3.2 to 3.7 us to 8.3 to 9.4 us. On that slower circuit the model's settling time differs from the transistors' by 23 to 32 %, so the 20 % agreement holds for the design as it stands and not for a buffer four times slower. The layout fault of the core's configuration is described below.

## Drawn buffer core

The buffer's first stage, `bectap_buffer_core` (the input pair, the NMOS mirror, the tail M5 and the mirror's power-down switch), is the one drawn block. `layout/bectap_buffer_core.tcl` places the kit's Magic device generators and wires them by hand, and `make layout` writes `build/layout/bectap_buffer_core.gds`. The pair's eight 15/5 um segments stand in two rows, ABBA over BAAB, with a shorted dummy at each end of each row. The mirror is one row of four 6.16/16 um segments, ABBA between two dummies, with the switch at its end. Every device has its own guard ring, tied to VDDA in the pair's n-well and to VSS around the NMOS. The cell measures 6016 um2. `make layout-png` redraws `doc/bectap_buffer_core.png` from the GDS.

![Buffer core layout](doc/bectap_buffer_core.png)

`signoff run signoff/bectap_buffer_core.toml` on 2026-12-25 ends in SIGNOFF PASS. It finds no DRC error in the KLayout deck or in Magic's full rules, and LVS matches 14 devices and 7 ports. The planted fault `tests/faults/pair_pattern_typo.patch` (one bottom-row segment typed as the other side) is caught by LVS. Its one row, the offset sigma on the extracted core at tt over 40 fixed-seed samples, reads 1.21 mV at -40 C, 1.19 mV at 27 C and 1.18 mV at 125 C against 3 mV.

The mirror was lengthened from 8 to 16 um to keep the stretch offset goal with a margin, because a wider mirror at the same current only moved to a higher gm/ID. The extracted wiring on STAGE1 adds some 40 fF at M6's gate, and the longer mirror puts its pole near 3 MHz, so the worst phase margin fell from 69.3 degrees on the first schematic to 63.6 degrees at ff_hot with 30 pF and the input at 1.4 V.

## Getting started

The machine needs the SKY130 kit under `$PDK_ROOT`, ngspice with its Icarus co-simulation library, Icarus Verilog, Magic, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Yosys and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first builds the gm/ID tables, the controller and the drawn core, and reads the three nodes through the whole port at the typical corner:

```
make read
```

The second runs every test and then `signoff run` on each configuration in `signoff/`, and prints the pending list:

```
make check
```

CI runs `.ci/run`, which installs what is missing and then calls `make check`. The whole sign-off of `signoff/bectap.toml` took 11 minutes on 8 cores on 2026-12-25, the faults check included. The crossing runs take about 40 minutes and stay out of CI: `make crossings` redoes them and writes `doc/crossings.md`. After a whole sign-off run, `make datasheet-png` redraws the datasheet's curves from it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, the top level `bectap`, and the sizing sheets of the buffer, its core and the bias bank |
| `layout/` | The Magic script that draws the buffer core |
| `rtl/` | The controller |
| `model/` | The port's real-number model and the model bench's sequences |
| `flow/` | The controller's OpenROAD flow script, its configuration, SDC and final timing script |
| `benches/` | ngspice testbenches and their measurement scripts |
| `gmid/` | The gm/ID sizing tool and its tests |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The datasheet with its curves and area estimate and their scripts, the design review, design failures, the crossing table and the layout picture |
| `tests/` | Tests of the project's own scripts and logic, and their inputs in `tests/cases/` |
