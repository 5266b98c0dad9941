# Design failures

Each entry is a failure met while building the port: what failed, its cause and its fix.

## Controller saw extra clock edges through the input bridge

The first whole-port run raised `ready` 6.9 us after the read was made, where 80 clocks give 8 us. The adc_bridge in front of the controller had separate low and high thresholds, so every edge passed through the unknown state, and Icarus counted the 0-to-X and X-to-1 steps as two rising edges on some transitions. Both thresholds are now at half of VCCD, and `ready` comes exactly 80 clocks after `buf_en`.

## Transient stopped when a channel closed at the bottom of the range

The settle bench stopped at the first read ("timestep too small" on the well of channel 0) at every setting of reltol. When a channel closes on a 0.2 V input, its well first falls from VDDA to the signal, and then the falling PMOS gates, which do not invert at that level, couple their whole gate area into the well. In the settle bench at tt on the schematic, run by hand in ngspice to 3.3 us, the well, MID, BUS and the input all went to about -0.27 V through the 10 kohm source and came back in some 30 ns. The undershoot is real and stays below any junction's turn-on. The stop was numerical: with a forward-biased NMOS drain junction on the well tie and the default gmin of 1e-12 S, the Newton iteration did not converge. Removing the well diode, changing the integration method or the maximum step did not help. A gmin of 3e-12 S lets every bench run, and it adds at most 11 pA to a reverse junction at 3.6 V, which the leakage row can carry. The well ties were made stronger at the same time (8 um from the well to MID, 4 um to VDDA), so that the well follows MID through the edge.

## gm/ID tables fold back at low current density

gm/ID against VGS peaks in weak inversion and falls again below it, so a lookup by gm/ID has two answers there. The table writer keeps only the branch from the peak upwards, which is the one a designer sizes on.

## Impact ionisation in the short PMOS bin

The first buffer sized some of its PMOS at L = 0.5 um. The kit's bin for that length models impact ionisation, which at the buffer's drain voltages adds substrate current to the device's own. Every PMOS that carries bias or signal current is now at L = 1 um or longer, and L = 0.5 um is kept for switches.

## Second-stage load landed in another width bin

M7 drawn as one 56 um device copied the 5.6 um VBP diode with 8 % less current, because the model picks a different bin for the wide device. M7 is now ten copies of the diode, in one fold of ten fingers.

## Bias bank could rest with no current

With every NMOS sink cascoded, the bank had a stable state with VCN at VSS and every branch off while IREF flowed into the diode. The branch that makes VCN is now fed by an uncascoded sink (MN7), which cannot turn off while IREF flows.

## Stale figure in the stability deck

The stability deck's search for the loop's crossing starts from a large sentinel margin, and a loop that never crossed 0 dB once printed that sentinel as its margin. The deck now prints nan unless the loop has a crossing, at least 20 dB of gain at low frequency and a phase within 45 degrees there.

## Stretch offset row met with almost no margin

With the mirror at L = 8 um, the stretch offset row (1.5 mV) read 1.48 mV at -40 C on the schematic (tt, 40 fixed-seed samples). Making the mirror four times wider at the same length only brought it to 1.39 mV, because a wider mirror at the same current moves to a higher gm/ID, and the threshold spread referred to the input then stays about the same. Only a longer channel at the same gm/ID shrinks it. The gm/ID tables stopped at 8 um, so the sweep now also runs 12 and 16 um. The mirror is now L = 16 um at gm/ID 8, two segments a side, which gives 1.29 mV on the schematic and 1.21 mV on the extracted core (both at -40 C). On the schematic, the phase margin at ff_hot with 30 pF and the input at 1.4 V fell from 69.4 to 64.3 degrees, because the mirror's pole moved down to about 3 MHz, some five times the loop's unity-gain frequency.

## Guard ring corners broke the contact rules

The first drawing asked the kit's generator for metal on all four sides of every guard ring, and Magic found 382 errors (mcon.1, mcon.2, met1.1, met1.2), all where the contact rows of two sides meet in a ring's corners. The rings now have metal along their top and bottom only, and the bridges that join neighbouring rings are drawn on those sides.

## Supply labels landed on no metal

VDDA and VSS were first labelled on guard-ring metal, which the generator draws inside each device's own cell. Magic moved both labels to space in the top cell, where they name no net. They now sit on the ring bridges, which are painted in the top cell.

## The schematic offset row read no netlist

Once the core was drawn, the schematic offset script took its buffer and core from their schematic files and left `$SIGNOFF_NETLIST` out, and signoff refused every run ("never read $SIGNOFF_NETLIST"). The bench now lists the bias bank as its cell, so the netlist brings the bank, and the script still takes the buffer and the core by name. The script also fails when the netlist holds a buffer or a core.

## Switch edges kicked the measured inputs

Every switch edge pushed charge into the input that it opened or closed. The kick bench (`benches/kick.sp`) runs a buffered read through enable, 0.5 V channel changes at both ends of the input range, a change from IN3 at 1.8 V to IN2 at 0.35 V, and disable, and it prints the worst deviation of any input pin from its source behind the 10 kohm. Before the change it gave 1395 mV at tt on the schematic, on IN2 just after it closed behind IN3 at 1.8 V. IN1 is the LDO's feedback tap, so such a kick moves VCCD, and an input pulled below VSS forward-biases the switch's n+ junction into the substrate.

Three causes added up:
- The series gates switched in about 3 ns, so the 80 um PMOS and their channels moved their charge faster than 10 kohm could follow.
- The well ties (XPU, XNW, XPW) and the shunt (XNS) shared ON and ONB with the series devices. During an edge XPU and the signal-side ties conducted together and formed an inverter from VDDA into MID, and XNS still tied MID to the guard while the input side started to conduct.
- BUS floated through the break at the old value, so a closing channel shared that charge with its input. After IN3 at 1.8 V, the bus-side PMOS junctions were forward-biased by the closing well tie.

The fix has three parts, one for each cause.
- BUS is parked at VSS by a stack of five NMOS in the mux, one gated by the open phase of each channel and of the bypass. A closing NMOS then charges BUS from below as a follower, and the current it draws from the input is set by the slope of ON.
- Each switch bit of the shifter derives an open phase in the VDDA domain. It goes low with the fast request, before either series gate moves, and rises only once the request is off, ON has fallen below an NMOS threshold and ONB has risen past a PMOS one. The phase drives XNS and XPU, the park, and two clamps that end the slow tails of the lines. XPW stays on ONB, where it acts as a follower and takes the well down from VDDA at the gate's slope. XNW is kept weak (0.42/20) because a wide one dumps the well's 0.3 pF into the input as soon as ON passes its threshold.
- Only the series gate lines are slowed, by long-channel limiters behind short switching devices, with kit MIM capacitors setting the loads. A closing edge is slow (ON rises in about 1 us, and ONB falls only once ON is well up, through limiters gated by ON). An opening edge moves no charge across the switch and takes about 200 ns. `BREAK_CLOCKS` is now 6.

We chose to derive the phase from the shifter outputs rather than add controller bits. The phase then follows the real gate voltages at every corner, no clock count has to cover the slowest edge, and the top level keeps its ports.

Three attempts, all on the schematic:

| Attempt | Change | Corner | peak_mv | break_ns |
|---|---|---|---|---|
| 1 | Phases, park, both lines about 0.5 us from long-channel inverters, `BREAK_CLOCKS` 16 | tt | 123.6 | 1256 |
| 1 | | ss_cold | 141.3 | 1262 |
| 2 | ONB falls after ON, switch and limiter drivers | ff, 3.6 V, -40 C | 60.1 | 1583 |
| 2 | | ss_cold | 32.5 | 1599 |
| 3 | Opening edges slowed to about 200 ns, `BREAK_CLOCKS` 6 | ff, 3.6 V, -40 C | 40.6 | 542 |
| 3 | | ss, 3.0 V, 125 C | 22.5 | 433 |
| 3 | | tt | 31.5 | 503 |

The final circuit (attempt 3, with the ONB load capacitor tied to VDDA as described in the next entry) gives these figures from the kick bench on the schematic. The crossing corners were run from a scratch configuration with the same benches, before that capacitor was moved, which leaves the switching unchanged because VDDA is a DC source in the bench.

| Corner | peak_mv | break_ns |
|---|---|---|
| tt | 31.5 | 503 |
| ss_cold | 32.6 | 527 |
| ff_hot | 28.5 | 453 |
| ff, 3.6 V, -40 C | 40.6 | 542 |
| ff, 3.0 V, -40 C | 35.2 | 555 |
| ff, 3.0 V, 125 C | 24.9 | 463 |
| ss, 3.6 V, -40 C | 36.6 | 512 |
| ss, 3.0 V, 125 C | 22.5 | 433 |

The worst edges are now the closings at the bottom of the range and the disable, where the buffer powers down while the channel is still opening. The park adds a slew from VSS to every channel change, so settling after a 0.5 V step (settle bench, schematic) grew from the first whole-port run's 2.35, 2.44 and 2.42 us to 3.64 us at tt, 4.11 us at ss_cold and 3.49 us at ff_hot.

In the first attempt ONB fell about three times faster than ON rose. On the close onto IN3 at 1.8 V, the PMOS then conducted before the NMOS follower had brought BUS up, and it took the rest of the bus charge from the input. At 3.0 V the NMOS follower alone cannot reach 1.8 V, so the PMOS must always finish that charge, and its line must be slow there. The same attempt showed a 20 mV dip at every opening, which came from the fast request edge coupling through the large gates of the long-channel drivers into ONB. The limiters now have their gates on fixed rails (or on ON), and only small switching devices see the fast edge.

The open phase and the park add no static current, only off-state leakage. The disabled supply current at ff_hot rose from 22.5 to 25.8 nA, and the leakage into an input stayed at 2.46 nA (supply and leakage benches, schematic). The gate lines' direct hold paths (ON to VSS, ONB to VDDA while VCCD is low) stand in for the slow drivers during a fast VDDA ramp, because the drivers alone would let ONB trail VDDA and close channels at power-up.

## ONB trailed a slow VDDA ramp at ss and -40 C

With the slow gate drivers, the power-sequencing bench at ss_cold on the schematic counted 5 gate lines closed: during the 1 ms VDDA ramp with VCCD absent, every ONB stayed 0.31 V below half of VDDA. We read the cause as the hold asserting late at ss and -40 C. SENSE sits about one PMOS threshold below VDDA, and the RUN inverter needs about 1.1 V on its gate, so RUN falls only once VDDA is near 2.2 V. Below that, nothing conducted well enough to charge the 0.67 pF of ONB. The MIM capacitor that loads ONB now goes to VDDA in place of VSS, so ONB follows a ramp from the start. It changes nothing for the switching slope, because VDDA is an AC ground. The same bench then gave 0 lines closed, with ONB at least 0.36 V above half of VDDA.

## Stability deck lost its port wiring

The stability deck wires the blocks itself, so that it can open the loop at INN, and the new open phases left its shifter and mux instances short of ports. The fault check's clean run (every row on the schematic) gave no phase margin at any corner. The deck now carries the ten phase nets between the two blocks, as the top level does.

## Crossing runs found two benches too short for the slow gate lines

The first `make crossings` after the kick mend, with the core extracted, lost three figures. The leakage bench found the selected input still drifting at the end of its 10 us states at ss, 125 C, 3.0 V and at both ff, 125 C crossings (1.74 nA averaged over the last 4 us against 0.54 nA over the last 1 us on IN0 at ss, 125 C, 3.0 V). After a slow close the switched well comes down to the signal through the weak tie XNW, and the input feeds that tail for several microseconds. The lshift bench lost its gate-edge figure at ss, 125 C and 3.0 V, because ONB of the channels at 0.9, 1.2 and 1.8 V had not reached 10 % of VDDA within the 4 us pulse. There the PMOS inverts during the fall and adds its channel charge to the line. Both benches now hold each state twice as long (20 us a leakage state, 8 us a shifter pulse).

## Disabling the buffer with every path open stalled ngspice

The lshift bench at ss_cold with VDDA at 3.6 V stopped 8 ns after the buffer's enable fell ("timestep too small" on the inner node of the protection's diode to VSS). In that bench the buffer was enabled with no channel made, so BUS was parked at VSS and the output sat near 30 mV. Power-down then pulled stage1 from 1.58 to 0.37 V through XMOFFS, and Cc took PADI to -0.1 V, where the diode's series-resistance node stalled the step control. The circuit is not harmed by this, because 0.1 V does not forward-bias the diode. The bench now makes channel 0 together with the enable, as the controller does. A disable in the middle of a break (en_req dropped during a channel change) reaches the same state, and no bench runs it yet.

## First model settled 14 % early at the top of the input range

The first cut of the model, against the transistors at tt through the settle bench's requests, settled 2.99 us after the 0.9 to 1.4 V step where the transistors took 3.46 us. The switch law had one NMOS threshold, fitted to full-on resistances, and that fit put it at 0.31 V. A closing channel charges BUS as a follower of its slow ON line, and there the threshold with its body effect is 0.76 V plus 0.2 V per volt of source, so the model's BUS rose too early. The switch run now sweeps the NMOS as a follower to fit that law, and the full-on resistances then fix the slopes. The hard slew clamp also ended each slew too sharply. The first stage now saturates as tanh of its input, as a differential pair does, which gives the soft end that the transistors show. The error at tt fell to 9.2 %.

## Model's injection from one input level

The charge that a closing channel puts on its input was first fitted at 0.7 V alone. At 0.2 V the transistors' input dips by 3.7 mV as ONB falls, against 2.6 mV in the model, and at 1.4 V the PMOS conducts during the fall and the charge changes sign. The gate run now closes a channel at 0.2, 0.7 and 1.4 V, and the model takes C(ONB) between them by the input voltage.

## Model missed a slow buffer's wake

A first planted fault drew Cc at twice its area. The transistors' wake bench then read 9.1 mV at ready at tt, and the model's ready check read 0.47 mV. Two causes were found. The buffer run measured the output's floor at a fixed time, which the slow buffer had not reached, so the model got a floor of 0.99 V. That measurement now fails unless the output has stopped moving. The model's wake also raised the output at the first stage's slew rate for a fixed time. In the transistors the second stage's load pulls the output up at about 3.5 V/us, until the first stage has lifted M6's gate to where M6 takes over. That gate follows the output's rise through Cc and climbs at the slew rate on its own, so the charge that the forced pad left on Cc sets the wake: 0.45 us from a pad at 0.3 V and 1.09 us from VDDA - 0.3 V at tt. The buffer run now wakes from both, and the bias delay (0.26 us) and the takeover level (0.78 V) that fit both are the model's wake parameters.

With those changes the model read 0.08 mV at ready on the doubled Cc, where the transistors read 8.8 mV on the same case. The transistors settle slowly in the last few millivolts at 0.2 V, where M6 is close to leaving saturation, and the model's loop has one bandwidth, taken at 0.7 V. So the model cannot resolve a miss of a few millivolts at the bottom of the range, and the planted fault is now Cc with its side doubled (four times the area). That fault misses wake_read by 1444 mV in the transistors and model_ready by 121 mV in the model, at tt.

## Bypass closed on the clock that turned the buffer off

The logic bench found the controller raising `byp` on the same clock edge at which it dropped `buf_en`. Through the break of a buffered channel change the buffer stays on. When a bypass request reaches the controller on the last clock of that break, the one clock both turns the buffer off and makes the bypass path, so the buffer is not off before the bypass closes. The bench meets it in its sweep of bypass requests 0 to 9 clocks into a change, at exactly 6 clocks (BREAK_CLOCKS) after the change at the pins, and once among the 200 random requests. At every other delay of the sweep the buffer is off for at least one clock before the bypass closes.

The controller now holds the break one more clock when a bypass request finds `buf_en` still high at the break's last clock, so the buffer is turned off on that clock and the bypass closes on the next.

## A disable in the middle of a break stalled ngspice at ss_cold

A read of IN0 at 0.2 V, then IN1 at 1.4 V requested, then `en_req` dropped 200 ns later inside the break, then an enable with IN2 at 0.7 V. At ss_cold the transient stopped with "timestep too small" at 14.63 us, with PADI at -0.1 V on the protection diode's inner node. At tt and ff_hot it completed with PADI 25 to 87 mV below VSS. The power-down pulled stage1 from about 1.6 V down by 1.1 to 1.2 V through XMOFFS. Cc carried that step to the output while the pad's 20 pF still held the 0.2 V of the last read, so PADI went below VSS. The pull-down on stage1 was the cause, not the order of the switches, because any switch that moves stage1 moves the output with it.

The second stage is now powered down by a switch in M6's source (XMOFFS, 40/0.5 in four fingers, about 110 ohm at 50 uA). It opens M6 and leaves stage1 where it was, so the output only drifts up through the M7 load, which the bank turns off with VBP. The disable bench runs the case at every corner, and its rows hold the input kick at that edge, the read after the next enable and the lowest PADI, so a stall leaves the rows without a figure and fails them. At tt, ss_cold and ff_hot PADI now stays above 74, 79 and 69 mV, the kick is 20.4, 16.1 and 23.5 mV, and the read after the enable is within 0.38, 0.37 and 0.41 mV (schematic, `signoff sim signoff/bectap.toml disable --corner CORNER --schematic`).

## The model's wake no longer fitted the buffer with its new power-down

With the power-down switch moved into M6's source, the model bench at tt stopped in its parameter script with "no bias delay fits both wakes". The old wake law rested on STAGE1 pulled to VSS while the buffer was off, so that M7 raised the output until the first stage lifted M6's gate. Now STAGE1 floats on Cc while the buffer is off and keeps its level. On the enable M6 pulls the output back to the level it had before the disable, or to at most 2.2 V below a pad forced above that (at tt), and the loop then slews on from there. The model's wake now follows that law with one fitted figure, the headroom below VDDA (buffer_wake_headroom), in place of the bias delay, the wake rise and the takeover level. The buffer run checks the law on the wake from 0.3 V, where it misses by 23.5 mV at tt, and the model rows hold at every corner.

## The trim search reported the offset of a rejected code

The first whole run gave a trimmed offset at 27 C that differed from the search's residual at the same code by up to 0.2 mV in most samples. The search took its residual from the last bit's trial, which is the offset at the rejected code whenever the LSB overshoots, and compared the two neighbours against that figure. The bench now keeps the offset of each accepted code, starting from code 0, so the residual and the choice among the neighbours use the offset at the found code.

## BUS pulled below VSS when the buffer wakes after a forced bypass

A bypass of IN3 at 1.5 V with the pad forced to 1.8 V, the bypass request toggled every 400 ns five times, then a buffered read of IN0 at 0.2 V. The controller raised `buf_en` and `sel[0]` on the same clock. The select dropped OPEN0 at once, so the park let go of BUS, while the slow ON0 kept channel 0 from conducting for a few hundred nanoseconds. In that time the wake pulled PADI down by about 0.8 V within a nanosecond, and the input pair's gate carried it into the floating BUS: -0.54 V at tt and -0.63 V at ss_cold, with IN0 kicked by 56 mV. The wake bench's own case reached only -38 mV, so no row saw it.

The mend has two parts, found in four tries at tt in the kick bench with this case added.
1. The controller wakes the buffer on the parked bus, PARK_WAKE_CLOCKS (two clocks) before the channel closes, and starts the 80-clock wake count at `buf_en`. In the case above, run alone after the key, BUS then stays above -83 mV at tt and -32 mV at ss_cold and ff_hot. In the kick bench the same case follows a read of IN2 and a disable, and BUS still fell to -0.22 V. The cause was M6's gate. STAGE1 floats on Cc while the buffer is off, so forcing the pad from 0.35 to 1.72 V carried STAGE1 up by about as much. At the wake M6 turned on hard, the output dropped by 0.65 V in 2 ns, and STAGE1's fall reached BUS through the pair's gate-drain capacitance faster than the park (about 17 ns) could hold it.
2. The park stack at 8 um in place of 2 um, for a quarter of its resistance. BUS then fell to -0.12 V at the channel's close instead, because OPEN0's fast edge injects the wider park device's channel charge as it lets go. Reverted.
3. The power-down switch in M6's source closed slowly, through a long pull-up on its gate. With one 0.42/20 um pull-up the gate ramps in about 150 ns, but M6 still turns on within 20 ns once the switch passes its threshold, and BUS fell to -0.16 V. With four in series the wake moved past the channel's close, where BUS is no longer parked: -0.30 V, and an input kick of 141 mV. Reverted.
4. M6's gate is held at VSS while the bypass conducts (XNHOLD, gated by the bypass's own slow ON line). The step that it puts through Cc goes down the bypass path to the node, which the kick bench's rule leaves out for the bypassed input, and a forced pad can no longer carry STAGE1 up. At the wake M6 starts off, the output rises until the first stage lifts M6's gate, and the loop then slews down to the parked bus. BUS now stays above -30, -25 and -33 mV through the whole kick bench at tt, ss_cold and ff_hot, with the worst input kick at 32, 28 and 33 mV (schematic, `signoff sim` of the kick bench). A pull-down at every disable was the cause of the stall in a disable inside a break (above), so this one acts only while the bypass conducts, never while the pad floats.

Parts 1 and 4 stay, and the rows bus_min, bus_min_disable and bus_min_wake hold the lowest BUS and PADI of the kick, disable and wake benches at -0.1 V.

The first hold was a 1/1 um device. The shifter bench then stopped with "timestep too small" at ss_cold, ss_cold_3v6, ff_cold_3v6 and ss_cold_rclow, because it pulsed the bypass with no channel made. The hold moved STAGE1 from 1.38 to 0.1 V, and Cc put that charge into the tester's 20 pF, which nothing else held, so PADI fell to -0.32 V onto the protection diode. The controller never closes the bypass without a channel, so the bench now makes channel 3 with it, and the hold is a 0.42/20 um device, so that the charge reaches the node as a few uA over about a microsecond instead of a spike into the LDO's tap or rail. The kick bench's figures did not move with the weaker hold.

## The model's buffer run was too short for the weak hold

The first whole run with the 0.42/20 um hold on M6's gate met every row, but the planted Cc fault was not caught. Its model_ready runs stopped in the parameter script with "no falling crossing" of STAGE1, because the buffer run held the bypass for 4.4 us and the weak hold needs several time constants of Cc, four times longer with the fault's Cc. A fault that stops its bench is no catch. The buffer run now holds the bypass for 34 us (`benches/model/buffer.sp`), which the fault's buffer also completes, and model_ready then misses by 49.5, 3.17 and 544 mV at tt, ss_cold and ff_hot with the fault, against 0.485, 0.483 and 0.507 mV without it.

## Bus B's PMOS took a high node's charge too fast

Bus B's first slow bit was bus A's with ten times the limiters' length, so its ONB fell once ON passed an NMOS threshold, as bus A's does. Into the tester's 20 pF that is too early. In a block run of one channel closing onto a node at 1.8 V behind 10 kohm, BUSB was still 0.44 V below the node when ONB reached 0.9 V at ff, -40 C, 3.6 V, and the PMOS then took that charge within a few hundred nanoseconds: the input fell by 190 mV. The follower phase alone gives 60 mV there.

The mend took three tries in the same block run.
1. ONB's limiters gated by a detector (ONH) that trips only when ON is within a PMOS threshold of VDDA. The kick at ss, -40 C, 3.0 V with the node at 1.62 V was still 85 mV, because there ON - Vth(body) stops about 0.45 V below the node, and ONB's single slope crossed the PMOS's threshold too fast.
2. ONB pulled quickly to two NMOS thresholds through a pair of diode-connected devices, and slowly below. At ss, 125 C, 3.0 V the two thresholds lie below the point where the PMOS of a 1.8 V node turns on, and the kick rose to 100.7 mV.
3. ONB pulled quickly only while it is above half of VDDA (ONBHI, two inverters), and slowly below through six L = 20 limiters into 3.4 pF. The kick is 59, 48, 61 and 56 mV at ss, -40 C (node at 1.62 V), ss, 125 C, 3.0 V, ff, -40 C, 3.6 V and tt (node at 1.8 V).

The third stays. The limiters sit above their switch and conduct while the bit is open, so that no node of the chain floats.

## One T-switch length for both buses raised the bypass's resistance

The leakage budget takes bus B's bus-side NMOS to L = 0.8 um. With the T-switch cell at that length on both buses, the bypass's resistance at tt rose from 1.28 to 1.535 kohm, because bus A's bus-side NMOS is in the bypass path and bus A's own guard already covers its leakage. The cell now takes the bus-side length as a parameter, 0.5 um on bus A and 0.8 um on bus B, and every input-side NMOS is at 0.6 um. The bypass is then 1.345 kohm at tt.

## The leakage bench stalled with PADS bare

With no tester on PADS, the leakage bench stopped with "timestep too small" on the inner node of the PADS protection's diode at the first bus B request. A pad has its own capacitance, and the bench now gives PADS 2 pF and no voltmeter. The first state of each bus B selection also still drifted at 16 us, because the slow channel closes in about 18 us at ff_hot, so each such selection starts with two states that are not measured.

## The KLU solver doubled the Newton iterations of the harness benches

The sparse solver was set to KLU for every bench to save time. On the leakage bench it cut the run from 292 to 222 s with the same figure, but on the read bench through the controller harness it took 11221 Newton iterations in 6 us against 6397 with the default solver, and the run took twice as long. The default solver is back.

## Bus B's model block runs cost two minutes each

The first block runs for bus B's model parameters simulated two and three whole ports, about 90 and 34 s a corner. They run in every bench that makes model parameters, eleven times a CI run. The static laws now come from the mux alone with its lines held (`benches/model/busb_law.sp`), and the gate edges from a slice with only channel 0's and the path's bits, the mux and both protections (`benches/model/slices.spice`), in about 13 s together. The gate lines of bus A come from a slice of bus A in the same file, with the buffer, its bank and its trim at code 0, in place of the whole port.

## The busb bench's fine window was narrower than its coarse step

At the crossing ff, 125 C, 3.0 V the bus B path's peak lay more than 50 mV from the best point of the 100 mV sweep, so each channel's 10 mV sweep of 50 mV either side peaked at its edge, and the bench failed without a figure. The fine sweep now spans 100 mV either side, one coarse step. At tt, ss_cold and ff_hot the figure is unchanged. At the same crossing one of the twelve cross-talk cases (a read of IN2 while PADS forces IN1 to 0.3 V) came out with IN1 330 mV from the force in place of 590 mV, and the bench's own check rejected it as no read beside a force. That operating point was not examined further, and the crossing has no busb figure.

## Bus B's join of the LDO rail kicks it past the limit at ff, -40 C, 3.6 V

At that crossing VCCD, and so the rail on IN3, is 1.98 V. The kick bench's join of IN3 by bus B moves it by 127.8 mV, 9 us after the channel's request, in the PMOS phase. Every locked corner meets the limit (70.6, 67.2 and 40.7 mV), and so do the other five crossings (75.4 mV at most). ONB's slow phase, six L = 20 limiters into 3.4 pF, falls at about 1.2 V/us at ff, -40 C, and BUSB is still some 0.2 V behind a 1.98 V node when the PMOS turns on. A slower slow phase lengthens bus B's count at ss, 125 C, 3.0 V, which is 35 us now. It is not mended yet, and the crossing stands on `signoff/pending`.

## The leakage bench's lead is too short at ss, 125 C, 3.0 V

There bus B's channel closes in about 34 us, so the first measured state of each bus B selection, 40 us after the request, still drifts, and the bench gives no figure. The ff, 125 C corner that the row holds closes in about 18 us. It stands on `signoff/pending`.

## A bypass fed the open channels' leakage from the bypassed node

With the buffer off the guard was tied to VSS, so in a bypass every open channel of bus A had the whole node across its bus-side NMOS, and the bypassed input supplied it. At ff_hot a bypass of IN3 at 1.98 V drew 11.2 nA, 12.7 nA with bus B joined to it, and a bypass of IN1 at VDDA 22.7 nA, with 5.0 nA into IN3 left at VDDA (operating points on the schematic). The leakage bench held the bypass request low throughout, so it never saw this. It now bypasses each input at the nodes' levels and with IN0 to IN2 at either rail, alone and with bus B joined, and on the old mux it reads 27.2 nA.

The guard now rests on a diode-connected NMOS through XNH instead of on VSS, so every off NMOS half from a node above the rest has its gate below its source. Three sizings were tried:
1. A feed of 20 um of off NMOS from VDDA lifted the rest to 0.23 V, and the bypass of IN3 fell to 0.73 nA. But a node at VSS then took the feed through the bus-side NMOS: 4.1 nA bypassed and 6.2 nA with bus B joined. At VDDA the bus-side PMOS, which no guard helps, still leaked 0.65 nA each, 5.2 nA in all.
2. Bus-side halves lengthened. A PMOS at L = 0.8 um leaks 0.09 nA against 0.54 nA and costs the bypass 20 ohm and bus B's path 45 ohm at ss, 125 C, 3.0 V. An NMOS of bus A at L = 0.6 cost the bypass 110 ohm there for 0.4 nA at VSS and was not kept.
3. A feed of 2 um and then none. With no feed the rest is lifted by the leakage of the higher nodes alone, about 0.12 V with the nodes at their levels, and with every bus-side PMOS at 0.8 um the worst state was 4.83 nA, a Kelvin read of a node forced to VDDA, against 4.93 nA with the 2 um feed (a Kelvin read at VSS).

The third is kept. On bus B the longer PMOS also adds a third to the gate through which the fast first fall of ONB couples into the switched well. At ff, -40 C, 3.6 V a join of a node at 0.2 V then drove the well to 0.32 V below VSS, and the leakage bench stopped on a time step too small. That fall's pull-down, XNONBF1, went from L = 2 to 10 um. The fall from 3.2 to 2.2 V then takes 160 ns, about three times as long, the well stays above -0.08 V, and the kick bench's join of the rail at that corner fell from 127.8 to 103.1 mV (schematic). At L = 20 the kick was 92.8 mV, but PADS then came within 1 mV of a 1.8 V node 34.3 us after the channel's request at ss, 125 C, 3.0 V, against the 35 us of its count, where L = 10 takes 33.3 us and L = 2 took 31.5 us (a deck of the whole port with a 1.8 V node behind 10 kohm and the tester on PADS, run outside the project's benches, schematic). L = 10 is kept. The leakage bench's worst is then 4.83 nA, a Kelvin read of a node forced to VDDA (ff_hot, schematic).

## Five statements of the documents said more than the design does

The datasheet's Operation and both pin tables said that `ready` means a settled path, but in bypass the hold on STAGE1 still moves the pad and the node by a few millivolts after the count, and for two clocks after a request changes `ready` still reports the old path, while the request passes the synchronising flip-flops. The pin tables gave IREF as 5 uA and said nothing of its source, though the bank empties the pin whenever the buffer is off. The rows idd_enabled and idd_disabled measure VDDA alone, and their tables called them the supply current. Operation gave the trim search as eight reads, while the trim table's figures come from the bench's search, which also reads both neighbours of the found code. Each statement now says what holds: a buffered read in the pin tables, a longer wait in bypass, more than two clocks before waiting for `ready`, the ideal source of the benches and what a loaded pin does, "VDDA alone", and ten reads.
