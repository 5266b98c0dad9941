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
