# Bectap

Bectap is a buffered 4-to-1 analog test port for a microcontroller on SKY130, built from the g5v0d10v5 devices for VDDA of 3.0 to 3.6 V over -40 to 125 C. A production tester reads the bandgap, the LDO feedback tap and the temperature sensor's VBE on one pad through a unity-gain buffer. In bypass the buffer is powered down with its output high-impedance, and the tester reaches any of the four nodes directly, the LDO rail too. The buffer's offset is untrimmed.

```
 IN0 bandgap  -+--------------------+ BUS +---------------+ PADI +----------------+
 IN1 LDO tap  -| bectap_mux          |---->| bectap_buffer |----->| bectap_protect |--- PAD
 IN2 VBE      -| 4 T-switches, guard |  +--| 2-stage Miller|--+-->| Rs, 2 diodes   |
 IN3 LDO rail -| bypass switch       |--+  +---------------+  |   +----------------+
               +--------------------+ guard <--------- PADI --+
                    ^ VDDA controls              ^ VBP, enable
              +-----------------------+    +-------------+
              | bectap_lshift x6      |    | bectap_bias |<-- IREF 5 uA
              | and VCCD-low hold     |    +-------------+
              +-----------------------+
                    ^ sel[3:0], byp, buf_en (1.8 V)
 clk, rst_n, test_pin, requests --> bectap_ctrl (SystemVerilog) --> ready, unlocked
```

## Results

All figures below come from one run of `signoff run signoff/bectap.toml` on 2026-12-25, on the schematic netlists of every block (no layout is drawn yet). The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C) and ff_hot (3.6 V, 125 C), with VCCD at 1.8, 1.62 and 1.98 V. A dash marks a corner where the row is not run.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Read error through the whole port (read, read_typical) | at most 3 mV | 0.583 mV | 0.606 mV | 0.563 mV |
| Settling to 1 mV after a 0.5 V channel switch (settle) | at most 10 us | 2.35 us | 2.44 us | 2.42 us |
| Phase margin, 5 to 30 pF, vcm 0.2 and 1.4 V (phase_margin) | at least 55 deg | 74.7 deg | 79.9 deg | 69.3 deg |
| Capacitance at M6's gate (printed beside the margin) | | 0.089 to 0.097 pF | 0.091 to 0.099 pF | 0.087 to 0.096 pF |
| Leakage into any input (leakage) | at most 5 nA | - | - | 2.46 nA |
| Bypass resistance, 0.3 V to VDDA - 0.3 V (bypass_resistance) | at most 2.5 kohm | 1.28 kohm | 1.48 kohm | 1.28 kohm |
| Enabled supply current (idd_enabled) | at most 180 uA | 69.4 uA | - | - |
| Disabled supply current (idd_disabled) | at most 200 nA | - | - | 22.5 nA |
| Output noise, 10 Hz to 1 MHz (noise, stretch) | at most 150 uVrms | 44.9 uVrms | 37.3 uVrms | 56.8 uVrms |
| Read error at ready after a bypass at VDDA - 0.3 V (wake_read) | at most 3 mV | 0.008 mV | 0.022 mV | 0.072 mV |
| Level-shifter flip delay, VDDA 3.0 and 3.6 V (lshift_delay) | at most 20 ns | 4.88 ns | 4.86 ns | 5.36 ns |
| Paths closed and buffer on during power sequencing (powerseq_paths, powerseq_buffer) | 0 | 0 and 0 | 0 and 0 | 0 and 0 |

The untrimmed offset is a sigma over 40 fixed-seed mismatch samples of the buffer and its bias bank, at tt. It is 1.48 mV at -40 C, 1.44 mV at 27 C and 1.41 mV at 125 C, against 3 mV (offset_sigma, offset_sigma_schematic) and the 1.5 mV stretch goal. Until the buffer core is drawn, offset_sigma is taken from the schematic as well.

The real-number model, the controller's self-checking bench, reset test and flow, the drawn buffer core and the planted faults are not built yet. Their rows fail and stand in `signoff/pending`.

## Getting started

The machine needs the SKY130 kit under `$PDK_ROOT`, ngspice with its Icarus co-simulation library, Icarus Verilog and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first builds the gm/ID tables and the controller and reads the three nodes through the whole port at the typical corner:

```
make read
```

The second runs every test and then `signoff run` on each configuration in `signoff/`, and prints the pending list:

```
make check
```

CI runs `.ci/run`, which installs what is missing and then calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, the top level `bectap`, and the sizing sheets of the buffer and the bias bank |
| `rtl/` | The controller |
| `benches/` | ngspice testbenches and their measurement scripts |
| `gmid/` | The gm/ID sizing tool and its tests |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review and design failures |
| `tests/` | Tests of the project's own scripts and logic, and their inputs in `tests/cases/` |
