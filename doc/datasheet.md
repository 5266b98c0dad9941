# Bectap analog test port

Bectap lets a production tester read the internal analog nodes of a microcontroller on one pad. Four nodes reach a 4-to-1 multiplexer: the bandgap (IN0), the core LDO's feedback tap (IN1), the temperature sensor's VBE (IN2) and the LDO rail itself (IN3). In a buffered read a unity-gain buffer drives the pad, so the tester's cable and load never touch the node. In bypass the buffer is powered down with its output high-impedance, and the tester reaches the node directly through the switches, to read it with its own meter or to force it. The port runs from VDDA of 3.0 to 3.6 V over -40 to 125 C on SKY130's g5v0d10v5 devices, and its controls come from 1.8 V sky130_fd_sc_hd logic. A 7-bit code trims the buffer's offset, and code 0 leaves it untrimmed. A second bus joins any one node to a second pad, PADS, beside whatever the first does, for a Kelvin read of a forced node or a force beside a buffered read.

## Operation

The port is locked after reset. The tester unlocks it by shifting the 16-bit key A5C3 (MSB first, one bit a clock) into test_pin. The controller compares the last 16 bits at every clock, so any idle bits may come before the key. A wrong bit only restarts the comparison, and once unlocked, test_pin is ignored until the next reset.

With the port unlocked and en_req high, sel_req[1:0] selects the channel and byp_req selects bypass. Every change goes through a break: the controller opens every path, holds them open for 6 clocks while BUS is parked at VSS, and then closes the new one. Entering bypass turns the buffer off before the bypass switch closes. Leaving bypass, or enabling the port, wakes the buffer on the parked bus two clocks before the channel closes. In a buffered read `ready` rises once the path has settled by design time. In bypass it rises on the same counts while the buffer's hold is still moving the pad and the node by a few millivolts: once the bypass conducts, the hold pulls STAGE1, the output device's gate, down over microseconds, and that charge passes through the compensation capacitor and PADI into the bypass path and the node's source resistance. A tester that reads in bypass waits longer than `ready`.

| Mode | Buffer | Selected channel | Other channels | Bypass switch | Pad |
|---|---|---|---|---|---|
| Locked, disabled or VCCD absent | off, high-impedance | open | open | open | high-impedance |
| Buffered read | on | closed | open, shunted to the guard | open | driven by the buffer |
| Bypass | off, high-impedance | closed | open, shunted to the guard | closed | tied to the node |

| Event | `ready` rises after |
|---|---|
| Enable, or leaving bypass | 80 clocks (8 us at 10 MHz) after the buffer wakes, two clocks before the new path is made |
| Channel change in a buffered read | 60 clocks (6 us) after the new path is made |
| Both on one clock | the later of the two |
| Bus B channel made or changed | 350 clocks (35 us) after its channel closes, 30 clocks after the request |

An open channel's middle node is shunted to a guard. In a buffered read the guard follows PADI, so the open switches see only the buffer's offset. Otherwise it rests a little above VSS, where the off switches' own leakage holds it (about 0.12 V at ff, 125 C), so that every off NMOS from a node above it has its gate below its source.

The 80 clocks cover a wake from a pad left near VDDA by a bypass, when the output must come down to 0.2 V. Any channel may be read through the buffer, but IN3 lies above the buffer's input range, so its buffered value has no meaning. IN3 is read in bypass.

The offset trim is a sign-magnitude code on trim_req[6:0]. The controller passes it to the buffer only while the port is unlocked, clears it on reset, and restarts the settle count on every change of code, so `ready` falls and rises again 60 clocks after the last change. A positive code raises the pad against the node by one step a count (about 0.19 mV at tt), and both zero codes leave the buffer untrimmed. While VCCD is low the shifters hold the code at 0. The tester finds the code at 27 C on a node it knows, for example the bandgap forced in bypass and then read through the buffer. It takes the sign from the error at code 0 and then sets each magnitude bit from the MSB down, keeping a bit while the error keeps its sign. It then reads both neighbours of the code it found and keeps the one of the three with the smallest error. With the read of the node in bypass that is ten reads, the search that gives the trim table below, and the tester then holds the code on trim_req for the reads that follow.

A typical test reads the three nodes in turn. Unlock, raise en_req with sel_req = 0, wait for `ready`, read the pad, then change sel_req and wait for `ready` again. The requests pass two synchronising flip-flops, so `ready` can stay high on the old path for up to two clocks after a request changes, and the tester lets more than two clocks pass before it waits for `ready`. To read the LDO rail, set byp_req with sel_req = 3 and read the pad with the tester's own high-impedance meter. In bypass the tester's 1 Mohm load draws current through the path, so a node behind 10 kohm reads about 1.1 % low (bypass path resistance in the table below).

The bank sinks IREF to VSS whenever the buffer is off, so at every enable and every wake from a bypass the reference must recharge whatever capacitance the pin carries before the buffer's bias is back. The project's benches drive IREF from an ideal current source. With tens of picofarads on the pin, as a cable or a decoupling capacitor gives, the read at the rise of `ready` after an enable or a wake fails its 3 mV.

### Second bus

Bus B joins one input to PADS through its own T-switch, one from each input, and a path switch, behind a second protection. It is unbuffered in both directions. With the port unlocked and en_req high, busb_req makes bus B's path and selb_req[1:0] picks its channel, on the same input as bus A or another, in a buffered read or a bypass. `ready` then waits for the later of the two buses' counts. Disabling or locking the port opens both buses.

The controller closes the path switch first, onto BUSB parked at VSS, and closes the channel 30 clocks later. The path switch stays closed through every channel change of bus B, and BUSB is parked in each break, so the tester's 20 pF on PADS is emptied by the park and never by an input. The channel then closes slowly. Its NMOS charges BUSB and PADS from the node as a follower of ON, which rises at no more than 0.4 V/us, and its PMOS turns on only once ON is near VDDA, so the node's source resistance carries a few microamps. The one exception found so far is the LDO rail at 1.98 V at ff, -40 C and 3.6 V, a crossing of the corners, where the join moves the rail behind 10 kohm by 103 mV against the 100 mV limit that every other case meets. A channel closes in about 19 us at tt and up to 33 us at ss, 125 C, 3.0 V (PADS within 1 mV of a 1.8 V node, from a deck of the whole port run outside the project's benches, schematic), and `ready` rises 350 clocks after it is made. Dropping busb_req opens the channel and the path switch at once, and leaves PADS at its last voltage.

| Mode of bus B | Path switch | Its channel | Other channels | BUSB | PADS |
|---|---|---|---|---|---|
| Off, or the port disabled or locked | open | open | open | parked at VSS | high-impedance |
| Break | closed | open | open | parked at VSS | emptied by the park |
| Made | closed | closed | open, shunted to the guard | tied to the node | tied to the node |

A Kelvin read of the LDO rail takes both buses. Set byp_req with sel_req = 3 and force the rail on PAD, and set busb_req with selb_req = 3 and read PADS with a high-impedance meter. Bus B meets IN3 at the input's own wire, so PADS carries only the meter's current and none of the forced current. To check the LDO's divider, force the rail on PADS while the buffer reads the tap (sel_req = 1) on PAD. The tester must release PADS, and stop any force on it, before it asks for a new bus B channel or a new bus B path, because the park then empties PADS through the path switch.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | Analog supply |
| VCCD | supply | 1.62 to 1.98 V | Logic supply of the controller and the shifters' inputs |
| VSS | ground | 0 V | The one ground |
| IN0 to IN3 | analog input | 0 to VDDA | Bandgap, LDO feedback tap, VBE, LDO rail |
| PAD | analog inout | 0 to VDDA | Test pad, behind the secondary protection |
| PADS | analog inout | 0 to VDDA | Second test pad for bus B, behind its own secondary protection |
| IREF | input | 5 uA | Reference current into the bias bank, from an ideal current source in the benches (see Operation) |
| clk, rst_n | input | VCCD | Controller clock (10 MHz) and asynchronous reset, active low |
| test_pin | input | VCCD | Serial key |
| sel_req[1:0], byp_req, en_req | input | VCCD | Requested channel, bypass and enable, synchronised in the controller |
| trim_req[6:0] | input | VCCD | Offset trim code, TRIM[6] the sign and TRIM[5:0] the magnitude, synchronised in the controller |
| selb_req[1:0], busb_req | input | VCCD | Bus B's channel and path request, synchronised in the controller |
| ready, unlocked | output | VCCD | The path of a buffered read has settled (a bypass read waits longer, see Operation), and the key was accepted |

## Electrical characteristics

Every figure below comes from one run of `signoff run signoff/bectap.toml` on 2026-12-26, made by `.ci/run` in a clean clone of commit 3ba4f16. Every bench holds the trim at code 0. The corners are tt (3.3 V, 27 C, VCCD 1.8 V), ss_cold (3.0 V, -40 C, VCCD 1.62 V, resistors and capacitors high) and ff_hot (3.6 V, 125 C, VCCD 1.98 V, resistors and capacitors low). In every transistor run the buffer core is extracted from its layout and every other block is on its schematic. The model rows compare the real-number model with such a transistor run. A dash marks a corner where the row is not run.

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

The leakage row is the worst input over every state of both buses, with IN3 at the corner's VCCD, and over bypasses of each input with the nodes at their levels and with IN0 to IN2 at either rail. Its worst is a Kelvin read of IN2 forced to VDDA, where both pads and both buses sit at the rail. Without bus B the worst bypass is 3.92 nA, of IN3 with IN0 to IN2 at VSS, and the worst buffered read or disabled state 1.30 nA. PAD and PADS carry no meter in these states. A tester's 1 Mohm on PAD or 100 Mohm on PADS would add its own current to the node.

The offset in the table's rows is untrimmed, as the specification gives it. It is a sigma over 40 fixed-seed mismatch samples of the buffer and its bias bank, at tt and code 0: 1.30 mV at -40 C, 1.29 mV at 27 C and 1.29 mV at 125 C with the core extracted (offset_sigma), and 1.28, 1.27 and 1.26 mV with the core on its schematic (offset_sigma_schematic). The limit is 3 mV and the stretch goal 1.5 mV.

The trim's figures come from the whole run on bc95577, with the core extracted and 40 fixed-seed samples at tt. The sigma at 27 C, which no row holds, was taken from the same run's sample folders.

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

The buffer's rows hold at both full-scale codes as well. `make fullscale` ran the stability, settle, noise, supply and kick benches on the schematic at codes -63 and +63, at tt and at ff_hot. Against code 0 the worst phase margin moved by at most 0.5 deg (61.2 deg at ff_hot and -63), the settling time by at most 0.03 us, the noise by at most 2.8 uVrms, the enabled supply current by at most 0.5 uA, and the kick and the break not at all within 0.1 mV and 5 ns.

The noise is an estimate from `.noise` of the enabled buffer, because ngspice's devices make no noise in a transient.

## Characterisation

The figures in this section are the ones a multiplexer and buffer datasheet usually gives beyond our specification rows. No row bounds them, and CI does not run them. `make datasheet-figures` runs each bench of `benches/datasheet.toml` at tt, ss_cold and ff_hot as `signoff sim benches/datasheet.toml BENCH --corner CORNER --schematic` and keeps the logs in `build/datasheet/`. The figures below come from its run on 2026-12-26, on the circuits of 3ba4f16. The Run column below gives the bench, and each figure comes from that bench at the corner of its column. Every figure comes from the schematic. All the blocks, the buffer core included, are simulated from their schematics with the top level's estimated wire loads. The benches set up the port as the other benches do: each node behind 10 kohm, IN3 at the corner's VCCD, IREF at 5 uA, trim code 0, and the tester's 100 ohm, 20 pF and 1 Mohm on the pad. A buffered read is of IN0 and a bypass is of IN3.

| Figure | Condition | Run | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| PSRR, VDDA to the pad, at DC | buffered read of IN0 at 1.2 V | ds_psrr | 95.0 dB | 89.8 dB | 98.3 dB |
| PSRR at 10 kHz | as above | ds_psrr | 70.2 dB | 69.9 dB | 70.4 dB |
| PSRR at 100 kHz | as above | ds_psrr | 50.1 dB | 49.9 dB | 50.1 dB |
| PSRR at 1 MHz | as above | ds_psrr | 30.6 dB | 31.1 dB | 30.0 dB |
| Least PSRR up to 10 MHz | as above | ds_psrr | 29.1 dB | 29.1 dB | 28.6 dB |
| Closed-loop bandwidth (-3 dB), node to pad | buffered read, IN0 at 0.8 V | ds_range | 1.07 MHz | 0.96 MHz | 1.15 MHz |
| Least closed-loop bandwidth over 0.2 to 1.4 V | at 0.2 V at every corner | ds_range | 0.83 MHz | 0.86 MHz | 0.68 MHz |
| Slew rate at the pad, rising | IN0 stepped from 0.2 to 1.4 V, 20 to 80 % | ds_slew | 0.69 V/us | 0.59 V/us | 0.81 V/us |
| Slew rate at the pad, falling | IN0 stepped from 1.4 to 0.2 V, 80 to 20 % | ds_slew | 0.71 V/us | 0.62 V/us | 0.82 V/us |
| Input range of a buffered read | half the bandwidth at 0.8 V kept, read within 3 mV | ds_range | 0.150 to 2.150 V | 0.125 to 1.725 V | 0.200 to 2.625 V |
| Largest read error over 0.2 to 1.4 V | at the tester, at 1.4 V at every corner | ds_range | 0.73 mV | 0.74 mV | 0.74 mV |
| Off-isolation at 100 kHz | port disabled, worst of IN0 to IN3 | ds_isolation | -187 dB | -192 dB | -145 dB |
| Off-isolation at 1 MHz | as above | ds_isolation | -147 dB | -152 dB | -152 dB |
| Crosstalk at 100 kHz | buffered read of IN0, worst of IN1 to IN3 | ds_isolation | -133 dB | -132 dB | -134 dB |
| Crosstalk at 1 MHz | as above | ds_isolation | -91.8 dB | -92.1 dB | -90.8 dB |
| Crosstalk in bypass at 100 kHz | bypass of IN3, worst of IN0 to IN2 | ds_isolation | -134 dB | -133 dB | -134 dB |
| Crosstalk in bypass at 1 MHz | as above | ds_isolation | -98.4 dB | -97.6 dB | -99.1 dB |
| Bypass resistance, least to most | node 0.3 V to VDDA - 0.3 V, all channels | ds_flatness | 740 to 1353 ohm | 767 to 1579 ohm | 735 to 1353 ohm |
| Bypass resistance flatness (most less least) | node 0.3 V to VDDA - 0.3 V, worst channel | ds_flatness | 613 ohm | 811 ohm | 617 ohm |
| Bypass resistance flatness | node 0 to 1.8 V, worst channel | ds_flatness | 408 ohm | 545 ohm | 465 ohm |
| Kelvin error on PADS, worst | bypass of IN3 at the rail, PAD forcing it 0.3 V either way, bus B on IN3 | ds_kelvin | 21.3 uV | 21.8 uV | 22.1 uV |
| Forced path's drop at 30 uA, most | as above | ds_kelvin | 27 mV | 35 mV | 25 mV |

**Supply rejection.** The rejection falls by 20 dB a decade from about 1 kHz with the loop gain, and it stays between 28.6 and 31.1 dB from 1 MHz up to 10 MHz. This bears on a read. A 10 mV ripple on VDDA at 1 MHz puts about 0.3 mV on the pad, which reaches the tester unless it averages over many ripple periods, while the same ripple at 100 kHz gives about 30 uV. A tester that samples the pad must therefore keep VDDA ripple near 1 MHz small or filter it out.

![PSRR from VDDA to the pad against frequency](datasheet_psrr.png)

`doc/plot_characterisation.py` draws this curve from the ds_psrr runs as the last step of `make datasheet-figures`.

**Bandwidth and slew.** The bandwidth is taken from the node's source through its 10 kohm, the closed channel and the buffer to the pad, so it is what a tester sees of a moving node. It is lowest at the bottom of the input range. A full-range step of the node slews the pad at 0.59 to 0.82 V/us, so a 1.2 V step spends about 1.5 to 2 us of the settling time in slew.

**Input range.** The range is the span of node levels around 0.8 V over which a buffered read keeps at least half of its bandwidth at 0.8 V and reads within 3 mV at the tester. Its ends are the last levels of a 25 mV sweep that pass. At every corner the bandwidth sets both ends, well before the read error reaches 3 mV. The specified input range of 0.2 to 1.4 V lies inside at every corner, with no margin at its bottom at ff_hot, where 0.175 V keeps only 48 % of the bandwidth.

**Isolation and crosstalk.** These figures rest on device capacitances until the mux is drawn, because the schematic holds no capacitance between wires. The T-switch's shunt leaves only two capacitive steps between an open input and BUS, so the coupling rises by nearly 40 dB a decade and stays below -90 dB at 1 MHz. Bus B's four open T-switches on the same inputs raise the crosstalk at 1 MHz by about 3 dB. A single femtofarad between an input wire and BUS would by itself give about -84 dB at 1 MHz in a buffered read, where BUS sits behind about 10.5 kohm, so the drawn mux's wiring will set the real figure. The off-isolation figures say only that the schematic has no other path while the port is disabled. At ff_hot the off-isolation at 100 kHz is -145 dB, against -185 dB in the run on bc95577, before the guard rested above VSS.

**Kelvin read.** The ds_kelvin bench bypasses IN3 at the LDO rail and forces PAD from 0.3 V below the rail to 0.3 V above it in 10 mV steps, so that up to 30 uA flows through the bypass path and the rail's 10 kohm, while bus B joins IN3 to PADS and the tester's voltmeter (100 ohm, 20 pF, 100 Mohm) reads it. The forced path drops up to 25 to 35 mV, and PADS stays within 18 to 22 uV of IN3 throughout. That error is the voltmeter's own 18 nA through bus B's path, and the force moves it by 4 uV at most, because the two buses meet the input only at its wire.

![Kelvin error on PADS against the forced path's drop](datasheet_kelvin.png)

`doc/plot_characterisation.py --kelvin` draws this curve from the ds_kelvin runs as the last step of `make datasheet-figures`.

**Bypass flatness.** The resistance peaks in the lower half of the range, between about 0.6 and 1.1 V as the bypass curve under Curves shows, and falls toward the top, where the switches' PMOS are strongest. ss_cold has the highest peak and so the widest spread. The four channels agree within an ohm.

## Model

`model/bectap_model.sv` is a real-number model of the whole port for Icarus. It runs with the real controller and is written as its equations: each switch as an NMOS and a PMOS in triode behind their slow gate lines, with the NMOS threshold rising by the body effect, the charge that a closing channel puts on its input, BUS parked through its stack, the buffer as a two-pole loop whose first stage saturates as tanh and slews, its wake, in which M6 pulls the output back to where STAGE1 was left floating on Cc, held at VSS by the bypass's gate or resting at its leakage level, and the protection resistor into the tester's 100 ohm, 20 pF and 1 Mohm. Bus B has its own switches, slow gate lines, park and path switch into the tester's 100 ohm, 20 pF and 100 Mohm on PADS. Each section is advanced by its exponential between events. `benches/model_params.sh` makes its parameters at the corner from seven block runs (switch resistances and a follower sweep, the buffer's steps and two wakes, STAGE1 at rest against the pad, the buffer's offset over trim codes from -63 to +63, the gate lines of three closing channels on a slice of bus A, bus B's laws on the mux alone, and bus B's gate edges on a slice of bus B). `benches/model.sh` runs a wake from a forced bypass and four 0.5 V steps on the model and on the transistors (model_settle), and `benches/model_ready.sh` checks the model's pad at every rise of `ready` (model_ready).

## Curves

The curves come from the same run of `signoff run signoff/bectap.toml` as the table, and `make datasheet-png` redraws them with `doc/plot_datasheet.py`. The settling curve is the model bench's transistor run (core extracted) beside the model at tt. The phase margin is the stability bench's, with the core extracted. The bypass resistance is the model bench's switch run on the schematics of the mux and the protection, channel and bypass switch in series with the protection resistor. The histogram holds offset_sigma's 40 samples at 27 C, with the core extracted. The trim plot holds the trim bench's 40 samples at tt, each at code 0 and at the code found at 27 C, at the three temperatures.

![Settling after a channel switch](datasheet_settle.png)

![Phase margin against pad capacitance](datasheet_phase_margin.png)

![Bypass path resistance against node voltage](datasheet_bypass.png)

![Offset over the mismatch samples](datasheet_offset.png)

![Offset before and after the trim](datasheet_trim.png)

![Drawn buffer core](bectap_buffer_core.png)

## Area

The drawn buffer core measures 3218.5 um2 (bectap_buffer_core.area_um2, from `signoff run signoff/bectap_buffer_core.toml`). The rest of the port is not drawn, so its area is an estimate. `doc/area_estimate.py 3218.5` sums every device's own area through the schematics (a MOS with 0.29 um of diffusion on each side) and scales it by 2.96, the ratio of the drawn core's area to its own devices, which covers guard rings, dummies and wiring. MIM capacitors and standard cells are counted at their own area. Bus B's four slow bits carry 2 pF and 3.2 pF of MIM each, 10500 um2 in all, which is most of the growth over the port with one bus. The MIM lies between metal 3 and metal 4, so a drawn shifter can place it over its own devices and the mux's, and the estimate is an upper bound there. The controller's area is its cell area from the OpenROAD flow at 51 % utilisation. Wiring between the blocks is not counted. The factor fell from 5.54 with the first drawn core to 2.96 with the second, so the undrawn blocks are estimated as densely as the redrawn core.

| Block | Estimated area (um2) |
|---|---|
| bectap_mux, both buses | 6612 |
| bectap_buffer (drawn core and trim included, Cc is 3481) | 10125 |
| bectap_trim, within the buffer | 2850 |
| bectap_lshift (MIM on the gate lines 12284) | 16580 |
| bectap_bias | 443 |
| bectap_protect, two | 322 |
| Control input buffers | 90 |
| bectap_ctrl (cells at 51 % utilisation) | 7840 |
| Whole port, without the pads | about 42000 |
