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

All figures below come from one run of `signoff run signoff/bectap.toml` on 2026-12-25, with the buffer core extracted from its layout and every other block on its schematic. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C) and ff_hot (3.6 V, 125 C), with VCCD at 1.8, 1.62 and 1.98 V. A dash marks a corner where the row is not run.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Read error through the whole port (read, read_typical) | at most 3 mV | 0.584 mV | 0.605 mV | 0.566 mV |
| Settling to 1 mV after a 0.5 V channel switch (settle) | at most 10 us | 3.46 us | 4.02 us | 3.46 us |
| Phase margin, 5 to 30 pF, vcm 0.2 and 1.4 V (phase_margin) | at least 55 deg | 69.7 deg | 75.5 deg | 63.6 deg |
| Capacitance at M6's gate (printed beside the margin) | | 0.132 to 0.140 pF | 0.135 to 0.142 pF | 0.130 to 0.138 pF |
| Leakage into any input (leakage) | at most 5 nA | - | - | 2.46 nA |
| Bypass resistance, 0.3 V to VDDA - 0.3 V (bypass_resistance) | at most 2.5 kohm | 1.28 kohm | 1.48 kohm | 1.28 kohm |
| Enabled supply current (idd_enabled) | at most 180 uA | 69.4 uA | - | - |
| Disabled supply current (idd_disabled) | at most 200 nA | - | - | 25.8 nA |
| Output noise, 10 Hz to 1 MHz (noise, stretch) | at most 150 uVrms | 44.7 uVrms | 36.6 uVrms | 57.5 uVrms |
| Read error at ready after a bypass at VDDA - 0.3 V (wake_read) | at most 3 mV | 0.011 mV | 0.021 mV | 0.059 mV |
| Level-shifter latch delay, VDDA 3.0 and 3.6 V (lshift_delay) | at most 20 ns | 3.23 ns | 3.43 ns | 3.30 ns |
| Paths closed and buffer on during power sequencing (powerseq_paths, powerseq_buffer) | 0 | 0 and 0 | 0 and 0 | 0 and 0 |
| Worst input kick at a switch edge of a buffered read (input_kick) | at most 100 mV | 41.8 mV | 43.7 mV | 36.5 mV |
| Least break between two channels at the switches (switch_break) | at least 0 ns | 508 ns | 529 ns | 453 ns |

The untrimmed offset is a sigma over 40 fixed-seed mismatch samples of the buffer and its bias bank, at tt. With the core extracted it is 1.21 mV at -40 C, 1.19 mV at 27 C and 1.18 mV at 125 C (offset_sigma), and on the schematic 1.29, 1.28 and 1.27 mV (offset_sigma_schematic), against 3 mV and the 1.5 mV stretch goal.

The worst kick is the disable, where the buffer powers down while the channel is still opening and IN2 is pulled 44 mV below its source. Before the switches were phased and slowed, the kick bench read 1395 mV at tt on the schematic. The park and the slow closing edge cost settling time, which went from 2.4 to about 4 us, still well inside the row. The history of that repair is in `doc/failures.md`.

The planted circuit fault `tests/faults/shunt_on_series_gate.patch` puts the shunt back on the series gate's phase. The faults check of the same run found it through input_kick.

Every block was also run outside CI at six crossings of process, supply, temperature and passives, and no row is missed there. The table, with the spread of the kick and shifter benches over 20 mismatch samples, is in `doc/crossings.md`.

The controller's flow bench, run by `signoff run signoff/bectap.toml --only spec` on 2026-12-25, routes the controller with no DRC or antenna violation. Over the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, with a 5 % derate, the worst setup slack is 75.86 ns and the worst hold slack 0.150 ns. Each output is loaded with 31.3 fF, the 1.33 fF of the port's control pin at tt and 30 fF of wire. The whole flow takes some 2.5 minutes on two threads.

The real-number model, the controller's self-checking bench and reset test, and the planted logic fault and the circuit fault that must move a figure of the model are not built yet. Their rows fail and stand in `signoff/pending`.

## Drawn buffer core

The buffer's first stage, `bectap_buffer_core` (the input pair, the NMOS mirror, the tail M5 and the mirror's power-down switch), is the one drawn block. `layout/bectap_buffer_core.tcl` places the kit's Magic device generators and wires them by hand, and `make layout` writes `build/layout/bectap_buffer_core.gds`. The pair's eight 15/5 um segments stand in two rows, ABBA over BAAB, with a shorted dummy at each end of each row. The mirror is one row of four 6.16/16 um segments, ABBA between two dummies, with the switch at its end. Every device has its own guard ring, tied to VDDA in the pair's n-well and to VSS around the NMOS. The cell measures 6016 um2. `make layout-png` redraws `doc/bectap_buffer_core.png` from the GDS.

![Buffer core layout](doc/bectap_buffer_core.png)

`signoff run signoff/bectap_buffer_core.toml` on 2026-12-25 ends in SIGNOFF PASS. It finds no DRC error in the KLayout deck or in Magic's full rules, and LVS matches 14 devices and 7 ports. The planted fault `tests/faults/pair_pattern_typo.patch` (one bottom-row segment typed as the other side) is caught by LVS. Its one row, the offset sigma on the extracted core at tt over 40 fixed-seed samples, reads 1.21 mV at -40 C, 1.19 mV at 27 C and 1.18 mV at 125 C against 3 mV.

The mirror was lengthened from 8 to 16 um to keep the stretch offset goal with a margin, because a wider mirror at the same current only moved to a higher gm/ID. The extracted wiring on STAGE1 adds some 40 fF at M6's gate, and the longer mirror puts its pole near 3 MHz, so the worst phase margin fell from 69.3 degrees on the first schematic to 63.6 degrees at ff_hot with 30 pF and the input at 1.4 V.

## Getting started

The machine needs the SKY130 kit under `$PDK_ROOT`, ngspice with its Icarus co-simulation library, Icarus Verilog, Magic and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first builds the gm/ID tables, the controller and the drawn core, and reads the three nodes through the whole port at the typical corner:

```
make read
```

The second runs every test and then `signoff run` on each configuration in `signoff/`, and prints the pending list:

```
make check
```

CI runs `.ci/run`, which installs what is missing and then calls `make check`. The crossing runs take about 40 minutes on 8 cores and stay out of CI: `make crossings` redoes them and writes `doc/crossings.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, the top level `bectap`, and the sizing sheets of the buffer, its core and the bias bank |
| `layout/` | The Magic script that draws the buffer core |
| `rtl/` | The controller |
| `flow/` | The controller's OpenROAD flow script, its configuration, SDC and final timing script |
| `benches/` | ngspice testbenches and their measurement scripts |
| `gmid/` | The gm/ID sizing tool and its tests |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design failures, the crossing table and the layout picture |
| `tests/` | Tests of the project's own scripts and logic, and their inputs in `tests/cases/` |
