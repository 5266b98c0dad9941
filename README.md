# Bectap

Bectap is a buffered 4-to-1 analog test port for a microcontroller on SKY130, built from the g5v0d10v5 devices for VDDA of 3.0 to 3.6 V over -40 to 125 C. A production tester reads the bandgap, the LDO feedback tap and the temperature sensor's VBE on one pad through a unity-gain buffer. In bypass the buffer is powered down with its output high-impedance, and the tester reaches any of the four nodes directly, the LDO rail too. A 7-bit sign-magnitude code trims the buffer's offset, and code 0 leaves it untrimmed. A second, unbuffered bus joins any one node to a second pad, PADS, beside whatever the first bus does, so that the tester can read a forced node by Kelvin sensing or force a node while the buffer reads another.

```
 IN0 bandgap  -+---------------------+ BUS +---------------+ PADI +----------------+
 IN1 LDO tap  -| bectap_mux           |---->| bectap_buffer |----->| bectap_protect |--- PAD
 IN2 VBE      -| 8 T-switches, guard  |  +--| 2-stage Miller|--+-->| Rs, 2 diodes   |
 IN3 LDO rail -| bypass, BUS park     |--+  | (drawn core)  |  |   +----------------+
               | path, BUSB park      |     | bectap_trim   |  |
               +---------------------+     +---------------+  |
                 ^ slow ON/ONB,  | BUSB       ^ TRIM[6:0]     guard <-- PADI
                   open phases   |     PADSI +----------------+
                                 +---------->| bectap_protect |--- PADS
              +-----------------------+      +----------------+
              | bectap_lshift x18     |    +-------------+
              | and VCCD-low hold     |    | bectap_bias |<-- IREF 5 uA
              +-----------------------+    +-------------+
                    ^ sel[3:0], byp, buf_en, trim[6:0], selb[3:0], pathb (1.8 V)
 clk, rst_n, test_pin, requests --> bectap_ctrl (SystemVerilog) --> ready, unlocked
```
A channel closes slowly and opens in about 200 ns. Each shifter bit that drives a switch also makes an open phase, which opens the well ties and the shunt before the series devices conduct and closes them only after the series devices have stopped. BUS is parked at VSS while every path is open, so a closing channel charges it from below as a follower and never shares an old value with the measured node. Each open channel's middle node is shunted to a guard, which follows PADI in a buffered read, so that the open switches see only the buffer's offset. With the buffer off, in bypass or disabled, the guard rests a little above VSS, lifted by the off switches' own leakage to about 0.12 V at ff, 125 C, so that every off NMOS from a node above it has its gate below its source. The controller's break between channels is 6 clocks. A buffer that was off (after a disable or a bypass) wakes on the parked bus two clocks before its channel closes, because the wake moves PADI quickly and the pair's gate would carry that step into a floating BUS. While the bypass conducts, M6's gate is held at VSS, so that a pad forced above the last read cannot carry it up through Cc and turn M6 on hard at the next wake. It is synthesised, placed and routed on sky130hd by the stock OpenROAD flow (`flow/run.sh`, which signoff runs as the bench flow).

Bus B has its own four T-switches, one from each input, so that each bus meets its input at the input's own wire, and a path switch from BUSB to PADS behind a second protection. The tester's 20 pF on PADS would kick any input that a channel joined to it, so the controller closes the path switch first onto BUSB, parked at VSS, and keeps it closed through every change of bus B's channel, and the park empties PADS in each break of 30 clocks. A bus B channel then closes ten times slower than bus A's: its shifter bit raises ON at no more than 0.4 V/us, so the channel's NMOS charges BUSB and PADS from the node as a follower at a few microamps, and lets ONB fall only once ON is near VDDA and slowly below half of VDDA, so that the PMOS takes the rest of a high node's charge gently too. At ff, -40 C and 3.6 V that slow phase is still too fast for the rail at 1.98 V (`doc/crossings.md`). The 2 pF and 3.2 pF of MIM on its two lines are a quarter of the port's estimated area. `ready` waits for the later of the two buses' counts, 350 clocks for bus B. Every bus-side PMOS is 0.8 um long, because a node at VDDA leaves it no gate drive, bus B's bus-side NMOS are 0.8 um long and every input-side NMOS 0.6 um. The leakage bench adds bus B in every state and bypasses each input with the nodes at their levels and with IN0 to IN2 at either rail, alone and with bus B joined for a Kelvin read. The bench busb gives its path resistance, its Kelvin read and a read beside a force on PADS (`benches/busb.sp`).

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA, VCCD, VSS | supply | 3.0 to 3.6 V, 1.62 to 1.98 V, 0 V | Analog supply, logic supply, ground |
| IN0 to IN3 | analog input | 0 to VDDA | Bandgap, LDO feedback tap, VBE, LDO rail |
| PAD | analog inout | 0 to VDDA | Test pad of bus A, buffered or in bypass |
| PADS | analog inout | 0 to VDDA | Test pad of bus B, unbuffered |
| IREF | input | 5 uA | Reference current into the bias bank, from an ideal current source in the benches |
| clk, rst_n, test_pin | input | VCCD | Controller clock (10 MHz), reset, serial key |
| sel_req[1:0], byp_req, en_req | input | VCCD | Bus A's channel, bypass and the port's enable |
| selb_req[1:0], busb_req | input | VCCD | Bus B's channel and path |
| trim_req[6:0] | input | VCCD | Offset trim code, TRIM[6] the sign |
| ready, unlocked | output | VCCD | Every wanted path of a buffered read has settled (a bypass read waits longer, see the datasheet), and the key was accepted |

The port's own subcircuit `bectap` takes the controller's outputs as its control pins (SEL0 to SEL3, BYP, BUFEN, SELB0 to SELB3, PATHB and TRIM0 to TRIM6). The datasheet, `doc/datasheet.md`, gives the modes and the order in which a tester uses bus B.

## Results

All figures below come from one run of `signoff run signoff/bectap.toml` on 2026-12-26, made by `.ci/run` in a clean clone of commit 3ba4f16, which ended in SIGNOFF PASS. In every transistor run the buffer core is extracted from its layout and every other block is on its schematic. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C) and ff_hot (3.6 V, 125 C), with VCCD at 1.8, 1.62 and 1.98 V. A dash marks a corner where the row is not run. Every bench holds the trim at code 0 unless its row says otherwise. The same table, with the curves and the area, is in the datasheet, `doc/datasheet.md`.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Read error through the whole port (read, read_typical) | at most 3 mV | 0.631 mV | 0.639 mV | 0.649 mV | transistors |
| Settling to 1 mV after a 0.5 V channel switch (settle) | at most 10 us | 3.45 us | 3.78 us | 3.65 us | transistors |
| Phase margin, 5 to 30 pF, input at 0.2 and 1.4 V (phase_margin) | at least 55 deg | 67.5 deg | 73.9 deg | 60.8 deg | transistors |
| Leakage into any input, both buses in every state, each input bypassed (leakage) | at most 5 nA | - | - | 4.83 nA | transistors |
| Bypass resistance, 0.3 V to VDDA - 0.3 V (bypass_resistance) | at most 2.5 kohm | 1.35 kohm | 1.58 kohm | 1.35 kohm | transistors |
| Enabled supply current, VDDA alone (idd_enabled) | at most 180 uA | 70.9 uA | - | - | transistors |
| Disabled supply current, VDDA alone (idd_disabled) | at most 200 nA | - | - | 55.2 nA | transistors |
| Output noise, 10 Hz to 1 MHz (noise, stretch) | at most 150 uVrms | 43.0 uVrms | 35.3 uVrms | 55.3 uVrms | transistors, `.noise` |
| Read error at ready after a bypass at VDDA - 0.3 V (wake_read) | at most 3 mV | 0.065 mV | 0.061 mV | 0.032 mV | transistors |
| Level-shifter latch delay, VDDA 3.0 and 3.6 V (lshift_delay) | at most 20 ns | 3.24 ns | 3.45 ns | 3.32 ns | transistors |
| Paths closed, buffer on and trim set during power sequencing (powerseq_paths, powerseq_buffer, powerseq_trim) | 0 | 0, 0 and 0 | 0, 0 and 0 | 0, 0 and 0 | transistors |
| Worst input kick at a switch edge of a buffered read or of bus B (input_kick) | at most 100 mV | 54.2 mV | 53.7 mV | 35.8 mV | transistors |
| Least break between two channels at the switches (switch_break) | at least 0 ns | 503 ns | 524 ns | 452 ns | transistors |
| Lowest BUS, PADI, BUSB and PADSI through the kick bench (bus_min) | at least -0.1 V | -32 mV | -30 mV | -33 mV | transistors |
| Lowest of the four through the disable bench (bus_min_disable) | at least -0.1 V | -25 mV | -20 mV | -29 mV | transistors |
| Lowest of the four through the wake bench (bus_min_wake) | at least -0.1 V | -27 mV | -23 mV | -32 mV | transistors |
| Input kick of a disable inside a break (disable_kick) | at most 100 mV | 22.2 mV | 20.0 mV | 26.5 mV | transistors |
| Read at the next enable after that disable (disable_read) | at most 3 mV | 0.379 mV | 0.369 mV | 0.415 mV | transistors |
| Lowest PADI through that disable (disable_padi) | at least 0 V | 82 mV | 74 mV | 76 mV | transistors |
| Bus B's path resistance, PADS to each node, 0.3 V to VDDA - 0.3 V (busb_resistance) | at most 2.5 kohm | 1.56 kohm | 1.85 kohm | 1.57 kohm | transistors |
| PADS against a node that PAD forces 0.1 V off its source in a bypass (kelvin_error) | at most 1 mV | 0.025 mV | 0.023 mV | 0.028 mV | transistors |
| Buffered read on PAD while PADS forces another node (crosstalk_read) | at most 3 mV | 0.730 mV | 0.742 mV | 0.742 mV | transistors |
| Model against the transistors on settling time (model_settle) | at most 20 % | 6.54 % | 7.00 % | 9.25 % | model and transistors |
| Model's worst pad error at a rise of ready (model_ready) | at most 3 mV | 0.485 mV | 0.483 mV | 0.507 mV | model |
| Failed checks of the controller's testbench (logic_bench) | 0 | 0 | - | - | RTL and model |
| Controller outputs unknown after reset (logic_reset) | 0 | 0 | - | - | RTL |
| Routing and DRC violations of the controller (flow_violations) | 0 | 0 | - | - | routed controller |
| Worst setup slack, slow and fast corners, 5 % derate (flow_setup_slack) | at least 0 ns | 74.7 ns | - | - | routed controller |
| Worst hold slack, slow and fast corners, 5 % derate (flow_hold_slack) | at least 0 ns | 0.141 ns | - | - | routed controller |

The untrimmed offset is the specification's row. It is a sigma over 40 fixed-seed mismatch samples of the buffer and its bias bank, at tt and code 0. With the core extracted it is 1.30 mV at -40 C, 1.29 mV at 27 C and 1.29 mV at 125 C (offset_sigma), and on the schematic 1.28, 1.27 and 1.26 mV (offset_sigma_schematic), against 3 mV and the 1.5 mV stretch goal.

The rows disable_kick, disable_read and disable_padi are the project's own. Their bench reads IN0 at 0.2 V, requests IN1 at 1.4 V, drops `en_req` 200 ns later inside the break, and then enables a read of IN2 at 0.7 V. The second stage is powered down by a switch in M6's source, so PADI stays above VSS through the disable. The history of that repair is in `doc/failures.md`.

The rows bus_min, bus_min_disable and bus_min_wake are the project's own too. They hold the lowest of BUS, PADI, BUSB and PADSI through every edge of the kick, disable and wake benches, because a bus below VSS forward-biases the bus-side NMOS junctions and lets the bypass NMOS conduct while the buffer is on. The kick bench includes the case that found it: a bypass of IN3 at 1.5 V with the pad forced to 1.8 V, the bypass request toggled every 400 ns five times, then a read of IN0 at 0.2 V. Its input kick counts every input but the one that a bypass edge joins to the pad, so the read's input after a bypass of another channel is counted. The kick bench also holds bus B's edges: IN1 joined from PADS at 0 V during bus A's reads, then, with bus A reading IN0, IN3 at the rail joined from PADS left at IN1's level, and IN2 at 0.35 V after it with PADS at the rail. A bus B channel's edge owns the next 30 us of the record, because its channel closes slowly, and a bus B join is never left out. The worst kick at tt and ss_cold is now bus B's join of IN3 at the rail, in its PMOS phase, where ON - Vth of the NMOS ends a few hundred millivolts below the node and the PMOS takes the rest from the node's 10 kohm.

The rows busb_resistance, kelvin_error and crosstalk_read are the project's own, with the architecture's targets. The bench busb (`benches/busb.sp`) holds the port's pins and runs operating points. It sweeps the node behind each bus B path in 100 mV steps to find the peak on channel 0, and then each channel in 10 mV steps around it. It forces each input 0.1 V above its source through a bypass on PAD, at 0.2 V, 1.2 V and VDDA - 0.4 V, and reads it on PADS. And it reads IN0 to IN3 through the buffer in six pairs while PADS forces another input to 0.3 V and to VDDA - 0.3 V.

The kick, disable, wake, supply and power-sequencing benches and the model's transistor run drive the port's control pins from sources timed by the controller itself. `benches/lib/controls.py` reads a deck's request sources, bus B's among them, runs `rtl/bectap_ctrl.sv` on them in Icarus, and writes the controller's answer to `build/controls/NAME.spice`, which `make` keeps current. Each output there is a 0 to 1 PWL source times the deck's VCCD node, so it collapses with VCCD as the logic's own would. The read and settle benches keep the controller in ngspice through `benches/lib/harness.spice`. The power-sequencing bench makes bus B's path to IN3 during its read, so that VCCD is lost with a bus B channel closed, and it holds bus B's gate lines and their ONB margins as well.

The bypass, leakage, kick and busb benches were also run outside CI at six crossings of process, supply, temperature and passives, on 3ba4f16's circuits. The kick bench misses input_kick at ff, -40 C, 3.6 V, where bus B's join of the rail at 1.98 V moves it by 103.2 mV, and the leakage and busb benches give no figure at one crossing each. All three stand on `signoff/pending`, with their causes in `doc/failures.md`. The table is in `doc/crossings.md`. The other benches' crossings and the mismatch spreads were not rerun for the second bus or the guard's rest.

## Offset trim

A current of 6 nA a unit is sunk from one side of the first stage's mirror, through binary-weighted sinks of 1 to 32 units (`spice/bectap_trim.spice`). TRIM[6] picks the side, STAGE1 for a positive code and the mirror's diode for a negative one, and TRIM[5:0] the number of units. A step is the unit current over the pair's gm, so it follows ID/gm of the pair over temperature as the offset of a current mismatch does. The unit's reference is a stack of sixteen of the bias bank's 5.6/1 um devices at VBP into a diode of 32 units, so the step tracks IREF. Code 0 opens both sign switches and sinks nothing, and the seven extra shifter bits are held at code 0 while VCCD is low. The controller registers the code only while the port is unlocked and restarts its settle count on each change.

The trim bench (`benches/trim.sp`) runs one mismatch sample of the buffer and its bank in unity gain. It finds the code by successive approximation at 27 C, checks the two neighbouring codes, and then measures the offset with that code at the run's temperature. It also measures both zero codes against the buffer with its sign switches open. Without mismatch it then sweeps all 127 distinct levels to give the step, the full scale of each sign and the worst of the 126 steps between levels. A mismatch sample stops before that sweep, which would take nine tenths of its run. Its rows are the project's own.

The trim's figures come from the whole run on bc95577, with the core extracted and 40 fixed-seed samples at tt, and the run on 3ba4f16 gives the same rows. The sigma at 27 C, which no row holds, was taken from the sample folders of the run on bc95577.

| Figure | Row and limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Offset left after the search at 27 C, worst of 40 samples | trim_residual, at most 0.25 mV | 0.0995 mV | - | - |
| Trimmed offset at 27 C, sigma of 40 samples | none | 0.057 mV | - | - |
| Trimmed offset with the 27 C code at -40 C, sigma of 40 samples | trim_drift, at most 0.5 mV | 0.186 mV | - | - |
| Trimmed offset with the 27 C code at 125 C, sigma of 40 samples | trim_drift, at most 0.5 mV | 0.279 mV | - | - |
| Step, referred to the input | trim_step, 0.15 to 0.25 mV | 0.189 mV | 0.169 mV | 0.223 mV |
| Full scale, the smaller of the two signs | trim_range, at least 5.5 mV | 11.9 mV | 10.6 mV | 14.0 mV |
| Worst of the 126 steps between the 127 levels | trim_monotonic, 0.5 to 1.5 steps | 0.992 | 0.992 | 0.988 |
| Both zero codes against the sign switches open | trim_zero, at most 0.1 mV | 0.0007 mV | 0.0007 mV | 0.0007 mV |

The 40 samples have an untrimmed sigma of 1.28 mV and use codes from -12 to +22, so the full scale covers about eight sigma at ss_cold. The step rises from ss_cold to ff_hot with ID/gm of the pair, which is also why the trimmed offset drifts, by 0.19 to 0.28 mV sigma at the ends of the temperature range. The monotonicity row is nominal. In the trim run on a2746b3, which still swept every sample, the worst step over the 40 samples at 27 C lies between 0.16 and 2.12 steps, and at -40 C one sample has a step of -0.07 at its MSB change, because each unit sink has a spread near 4 %. The search checks both neighbours of its code, which keeps every residual within 0.1 mV.

The buffer's rows must hold at both full-scale codes as well as at code 0. `make fullscale` writes copies of the stability, settle, noise, supply and kick benches with the trim at +63 and at -63 (`benches/fullscale.py`, outputs in `build/fullscale/`) and runs them with `signoff sim` on the schematic. It was run once at tt and once at ff_hot (`make fullscale FULLSCALE_CORNER=ff_hot`), the corner of the least phase margin. Code 0 comes from `signoff sim signoff/bectap.toml BENCH --corner CORNER --schematic` on the same circuits. The disabled current is taken while the port is locked, where the controller holds the code at 0, so it does not change with the requested code.

| Figure, schematic | Limit | tt, -63 | tt, 0 | tt, +63 | ff_hot, -63 | ff_hot, 0 | ff_hot, +63 |
|---|---|---|---|---|---|---|---|
| Phase margin, worst of 5 to 30 pF and 0.2 and 1.4 V | at least 55 deg | 67.8 deg | 68.3 deg | 68.0 deg | 61.2 deg | 61.7 deg | 61.4 deg |
| Settling to 1 mV | at most 10 us | 3.38 us | 3.35 us | 3.34 us | 3.52 us | 3.52 us | 3.49 us |
| Output noise, 10 Hz to 1 MHz | at most 150 uVrms | 45.4 uVrms | 42.7 uVrms | 44.3 uVrms | 57.6 uVrms | 54.8 uVrms | 56.6 uVrms |
| Enabled supply current, VDDA alone | at most 180 uA | 70.4 uA | 70.8 uA | 70.4 uA | 72.6 uA | 73.0 uA | 72.5 uA |
| Worst input kick | at most 100 mV | 22.6 mV | 22.6 mV | 22.6 mV | 28.4 mV | 28.4 mV | 28.4 mV |
| Least break at the switches | at least 0 ns | 503 ns | 503 ns | 508 ns | 453 ns | 453 ns | 453 ns |

## Model and controller

The real-number model `model/bectap_model.sv` runs in Icarus with the real controller. Each of its first-order sections (gate lines, BUS, the tester's node and the buffer's two poles) is advanced by its exponential over intervals that restart at 1 ns at every input edge and grow while nothing moves, so the controller's testbench, which took about 320 s with backward Euler at 1 ns, ran in about 25 s with one bus and runs in about 100 s on this session's slower machine with both. Its parameters come from seven block runs that the benches make at the corner through signoff's header and netlist. The trim adds the code times its step to the model's offset, and the step is the slope of the buffer's offset over codes from -63 to +63 in the trim block run (0.189 mV at tt).

The model's wake follows STAGE1, which floats on Cc while the buffer is off. It follows a forced pad by Cc's share of its capacitance, the bypass's gate holds it at VSS, and a buffer that has been off since power-up leaves it where the off devices' leakage holds it. The wake pulls the output back to that level, no faster upward than M7 charges the pad, and the first stage slews on from there. Each of these comes from a block run: the share, the hold and the pull-up from the buffer run, and the rest level from a sweep of the pad with the buffer off (`benches/model/rest.sp`).

The model's bus B has its four switches onto BUSB with their slow gate lines, the park while every bus B channel is open, the path switch through a second protection resistor, and the tester's 100 ohm, 20 pF and 100 Mohm on PADS, with an optional force. Its parameters come from two more block runs: the mux alone with its lines held, for the switches' laws, the park and BUSB's capacitance (`benches/model/busb_law.sp`), and a slice of the port with bus B's channel 0 and path bits, for the gate edges read through the switches' currents (`benches/model/busb.sp`, on `benches/model/slices.spice`). Bus A's gate lines come from a slice of bus A in the same file.

The model bench (`benches/model.sh`) compares the model's settling with the transistors' on the steps of `benches/model/steps.sp`, with its pins timed by the controller: a wake from a bypass of IN0 with the pad forced to VDDA - 0.3 V into a read of IN2 at 0.35 V, and 0.5 V steps from IN2 up through IN1 to IN0 at 1.35 V and back. The bench model_ready (`benches/model_ready.sh`) runs the block runs and the model alone, and checks the pad at every rise of `ready` through bypasses with the pad forced near either rail, a disable, every channel change and full-scale trim changes. The planted Cc fault reruns that bench, without the transistor run.

The controller registers the trim code only while the port is unlocked, clears it on reset, and restarts the settle count on each change of code, so `ready` falls and rises again SETTLE_CLOCKS after the last change. The controller makes bus B's path with its own break (BREAKB_CLOCKS, 30) and count (SETTLEB_CLOCKS, 350), and `ready` waits for the later count of the two buses. When busb_req drops while a bus B channel is still charging PADS from the input that bus A reads, bus A's settle count restarts, because that input is still moving. The controller's testbench `tests/bectap_ctrl_tb.sv` runs 186 directed cases and 200 constrained-random requests (seed 7411, trim changes from seed 2903, bus B's requests from seed 5183) around the model and checks every rule of the controller, among them that a buffer that was off wakes on the parked bus two clocks before its channel closes and that bus B's path switch closes before its channel and stays closed through every change, with 223 pad checks at a rise of `ready`, the worst at 0.748 mV, and 63 checks of PADS against the joined node, four of them Kelvin reads, the worst at 0.019 mV. Among the directed cases are six successive-approximation searches of the trim code on the model, from offsets of -70 to +62.7 steps. The reset test drives X on every input before reset and finds no unknown output after it, no trim code during reset or while locked, and no bus B path.

The flow bench takes the controller through the stock OpenROAD flow on sky130hd at 10 MHz. It is routed with no violation, and over the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate, the worst setup slack is 75.5 ns and the worst hold slack 0.146 ns. Each output is loaded with the port's control pin, measured at tt, and 30 fF of wire. The routed design has 3998 um2 of cells at 51 % utilisation (the flow's own report).

## Planted faults

The faults check of the same run caught all five planted faults, each a patch to a copy of the project. Each reruns the shortest bench whose row it moves, at every corner. The Cc fault reruns the model_ready bench, which makes the block runs and runs the model alone, without a transistor run. The shunt fault reruns the disable bench, whose edges close and open channels as the kick bench's do in a fifth of its time.

| Fault | What it plants | Caught by |
|---|---|---|
| `tests/faults/shunt_on_series_gate.patch` | The channel's shunt back on the series gate's phase | disable_kick, 341 to 409 mV |
| `tests/faults/cc_side_doubled.patch` | Cc drawn with its side doubled, four times its area | model_ready, 23.7 to 543 mV |
| `tests/faults/ready_from_settle.patch` | `ready` from the settle count alone | logic_bench, 252 failed checks |
| `tests/faults/path_with_channel.patch` | Bus B's path switch closed with its first channel, not before it onto the parked BUSB | logic_bench, 62 failed checks |
| `tests/faults/trim_sign_swapped.patch` | The trim's two sign switches on each other's gate line | trim_step, -0.169 to -0.223 mV |

The layout fault of the core's configuration is described below.

## Drawn buffer core

The buffer's first stage, `bectap_buffer_core` (the input pair, the NMOS mirror, the tail M5, the mirror's power-down switch and two antenna diodes), is the one drawn block. `layout/bectap_buffer_core.tcl` places the kit's Magic device generators and wires them by hand, and `make layout` writes `build/layout/bectap_buffer_core.gds`. The pair's eight 15/5 um segments stand in two rows, ABBA over BAAB, with a dummy at each row end, and the A and B centroids and second moments are equal (x2 54.95 um2, y2 66.50 um2). The mirror's four 6.16/16 um segments are turned and stand D A B B A D under the pair at a 7.78 um pitch, where mirror A and B differ by 121 um2 in x2. Neighbouring guard rings share their sides. The tail M5 is one 5.6/1 um unit of the bias bank between two dummies, and a 0.6 x 0.6 um diode_pw2nd_05v5 sits on ENB and on VBP, which reach long routes at the top level. The cell measures 3218.5 um2. `make layout-png` redraws `doc/bectap_buffer_core.png` from the GDS and prints the metal over every gate and the second moments.

![Buffer core layout](doc/bectap_buffer_core.png)

Metal covers 7.52 um2 (10 %) of every pair gate and none of any mirror gate. The gate tracks swap between the rows, so INP and INN each load 37.4 fF, and the tail's riser and tracks run between MIRROR and STAGE1 (6.80 and 6.33 fF). Every via has two cuts. Magic's antenna check with the kit's rules, which `make layout` runs on a flattened copy, finds no violation.

`signoff run signoff/bectap_buffer_core.toml` ends in SIGNOFF PASS in the same CI run on 3ba4f16. It finds no DRC error in the KLayout deck or in Magic's full rules, and LVS matches 16 devices and 8 ports. The planted fault `tests/faults/pair_pattern_typo.patch` (one bottom-row segment typed as the other side) is caught by LVS. The core is extracted with resistance as well as capacitance (325 fF and 1121 resistors of wiring). Its offset sigma at tt over 40 fixed-seed samples reads 1.30, 1.29 and 1.29 mV at -40, 27 and 125 C against 3 mV. With mismatch off the layout's nominal offset is -0.0212 mV (offset_nominal), against -0.0295 mV for the schematic (`signoff sim signoff/bectap_buffer_core.toml offset --corner tt --schematic`), so the wiring's resistance moves it by 8 uV. The extracted netlist lists its devices in Magic's order, so each mismatch sample draws on other devices than in the schematic, and the two sigmas are different draws.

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

CI runs `.ci/run`, which installs what is missing and then calls `make check`, and prints its wall time and its CPU time (user and system, with every child that it waited for) on its last lines. The whole of CI must stay within 60 CPU-minutes, so that a machine with two cores finishes it in about half an hour.

On 2026-12-26 a clean clone of 3ba4f16 with an empty HOME took 563 s on 8 cores and 3359 CPU-seconds (56.0 CPU-minutes) here, with nothing else running.

The table gives each bench's and each fault's run time in that run, summed over its corners and samples, from the run folders' file times (`make bench-times`). Every run but the flow's is one ngspice or Icarus thread, so its time is its CPU time to within the machine's load. The rest of the CPU time went to the build, the tests and signoff's own netlisting and extraction.

| Bench or fault | Runs | Seconds on this machine |
|---|---|---|
| settle | 6 | 391 |
| kick | 6 | 352 |
| trim | 123 | 231 |
| read | 3 | 193 |
| lshift | 6 | 190 |
| model | 3 | 187 |
| powerseq | 3 | 163 |
| fault cc_side_doubled | 3 | 155 |
| stability | 24 | 141 |
| flow | 1 | 122 |
| busb | 3 | 118 |
| leakage | 1 | 111 |
| fault shunt_on_series_gate | 6 | 111 |
| model_ready | 3 | 92 |
| logic | 1 | 88 |
| fault path_with_channel | 2 | 86 |
| fault ready_from_settle | 2 | 84 |
| bypass | 3 | 82 |
| fault trim_sign_swapped | 3 | 77 |
| disable | 6 | 71 |
| offset_schematic | 120 | 59 |
| offset | 120 | 58 |
| wake | 3 | 54 |
| supply | 2 | 18 |
| noise | 6 | 16 |
| core configuration: offset | 121 | 71 |
| core configuration: fault pair_pattern_typo | 1 | 1 |
| all | | 3321 |

The crossing runs stay out of CI: `make crossings` redoes them and writes `doc/crossings.md`. For the second bus and the guard's rest only four benches were run, on 3ba4f16's circuits, by `make -j8 crossing-runs CROSSING_BENCHES="bypass leakage kick busb" CROSSING_SPREAD=` and then `benches/crossings_table.py` on the same folder. `make fullscale` runs the buffer's benches at both full-scale trim codes, and `make datasheet-figures` the datasheet's characterisation benches, both outside CI. After a whole sign-off run, `make datasheet-png` redraws the datasheet's curves from it.

The Makefile takes the kit from `$PDK_ROOT`, and from `/opt/pdk` when it is not set. It stops with a message that names PDK_ROOT when no sky130A kit is found there.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, the top level `bectap`, and the sizing sheets of the buffer, its core, its trim and the bias bank |
| `layout/` | The Magic script that draws the buffer core |
| `rtl/` | The controller |
| `model/` | The port's real-number model and the model bench's sequences |
| `flow/` | The controller's OpenROAD flow script, its configuration, SDC and final timing script |
| `benches/` | ngspice testbenches and their measurement scripts |
| `gmid/` | The gm/ID sizing tool and its tests |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The datasheet with its curves and area estimate and their scripts, the design review, design failures, the crossing table and the layout picture |
| `tests/` | Tests of the project's own scripts and logic, and their inputs in `tests/cases/` |
