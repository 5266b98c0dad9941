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

RESULTS_TABLE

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
| `doc/` | Datasheet, design review and design failures |
| `tests/` | Tests of the project's own scripts and logic, and their inputs in `tests/cases/` |
