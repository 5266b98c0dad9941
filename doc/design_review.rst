Design review
=============

The plan was broken against concrete cases before any design work, and the
cases below held. Cases 1 to 12 were worked from the kit's model cards.
The fix is now part of the design, and the last column names the bench or
test that shows it. Cases 9 to 12 come from a second reading of the plan,
cases 13 to 19 from the waveforms of the first landing and a reading of
the changes that followed it. Cases 20 to 23 come from runs of the landed
design and a reading of the trim's plan, and cases 24 to 28 from a reading
and an extraction of the first drawn core. Cases 29 and 30 come from runs
of the landed trim and a reading of the CI time, and cases 31 and 32 from a
reading of the second bus's plan. Case 33 comes from the leakage bench's
bypass states, and case 34 from a reading of the documents against the
benches and the controller.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Buffered read of IN0 at 1.2 V, ff_hot. The three open channels' 40 um
       bus-side NMOS each see 1.2 V and leak 1.4 to 3.8 nA, and eight 40 um
       diffusions add 0.25 to 0.45 nA each, so the selected input sees 8 to
       16 nA against 5 nA.
     - serious
     - Switch NMOS cut to 10 um, with the PMOS in a switched well carrying
       the upper range. Devices folded on shared inner diffusions. Open
       channels' middle nodes shunted to a guard net that follows PADI in a
       buffered read and sits at VSS otherwise.
     - leakage bench at ff_hot, every input selected, unselected and
       disabled, IN0 to IN2 at 0.2 and 1.4 V, IN3 at 1.8 V; bypass bench at
       ss_cold
   * - 2
     - ff_hot with 30 pF on the pad. M6 at the mirror's length puts 2.8 pF
       on the first stage, so p2 falls to 1.0 to 1.4 MHz and the margin to
       52 to 56 deg. A 3 kohm Rz at res low and 125 C drops below 1/gm6 and
       the zero moves into the right half-plane.
     - serious
     - M6 at L = 1 um and the mirror's current density (about 0.35 pF at its
       gate), Rz of 5 kohm, Cc of 7 pF, 65 deg targeted at ff_hot.
     - stability bench at every corner, cpad 5 to 30 pF, vcm 0.2 and 1.4 V,
       printing the capacitance at M6's gate
   * - 3
     - VDDA up, VCCD absent. A shifter latch with both inputs low powers up
       on mismatch, so two channels can close, tie the LDO's tap to its rail
       and hold VCCD near 1.2 V for good.
     - serious
     - One VDDA-domain hold circuit senses VCCD below about 1 V and forces
       every latch to its off state.
     - powerseq bench and the rows powerseq_paths and powerseq_buffer, at
       every corner
   * - 4
     - A fixed 3.2 us wake-up raises ready while the pad still slews: after a
       bypass at 3.3 V, a read of IN2 at 0.35 V is 0.74 V off at ready.
     - moderate
     - ready after 80 clocks from an enable or a return from bypass, 60
       clocks after a channel change, both parameters of the controller.
     - read, settle and wake benches, and the row wake_read; the model's
       check of the pad at every ready is not built yet
   * - 5
     - VCCD at 1.62 V against VDDA at 3.6 V, ss, -40 C, which no locked
       corner reaches. The opposing PMOS current is up to 1.8 times that at
       3.0 V, so a shifter can pass CI and never flip.
     - moderate
     - Pull-downs sized for twice the opposing current there.
     - lshift bench and the row lshift_delay at vdd 3.0 and 3.6 V, every
       corner
   * - 6
     - IN3 reachable only in bypass, where the bench's 1 Mohm draws 1.8 uA
       through the path, and a phase-margin row that set no vcm.
     - moderate
     - Any channel may be selected for a buffered read, and the locked
       phase-margin row sets vcm to 0.2 and 1.4 V.
     - leakage bench with IN3 selected in a buffered read; stability bench
       at both vcm
   * - 7
     - .noise through a fully-on switch NMOS, whose thermal noise the kit
       makes negative, reads low (a false pass of the stretch row) or nan.
     - moderate
     - The noise bench's script replaces each on switch NMOS's channel term
       by 4kT gds from its operating point.
     - known-answer test of the script (10 kohm through one closed switch,
       12.9 uVrms in 1 MHz at 27 C) and its floor check, in ``make test``
   * - 8
     - Offset rows as whole-port transients over 240 samples cost about 3
       CPU hours.
     - moderate
     - The offset benches are operating points of the buffer and its bias
       bank in unity gain.
     - ``.ci/run`` prints its wall time
   * - 9
     - Buffered read at ff_hot. The shared well of a channel's two 80 um
       PMOS is tied to the signal, so the selected input feeds that well's
       junction to the substrate, and in bypass the bypass well's too. The
       PMOS model ends at its body terminal, so a leakage row without the
       well diode misses it.
     - moderate
     - The kit's n-well to substrate diode sits on every switched well with
       its estimated area and perimeter (24 x 14 um a channel, 12 x 14 um for
       the bypass). At 125 C its card gives 0.31 pA/um2 and 0.89 pA/um, about
       0.17 nA a channel, inside the 5 nA row.
     - leakage bench at ff_hot, with the diodes in the mux schematic
   * - 10
     - A read of IN0 at 0.2 V straight after a bypass with the pad forced to
       VDDA - 0.3 V. Power-down leaves the compensation capacitor charged to
       the old output, so the wake-up slews it through a larger step than
       the output swing alone.
     - moderate
     - The wake count is kept only where a transistor-level run of that
       sequence shows the pad settled at ``ready``; the project's row
       wake_read holds it to 3 mV at every corner. In the wake bench on the
       schematic, run by hand with its waveform written out, the pad was
       within 1 mV of the input 4.5 us (ff_hot) and 5.3 us (ss_cold) after
       the bypass switch opened, and ``ready`` rose after 8.2 us, so the
       count of 80 clocks stays.
     - wake bench and the row wake_read, at every corner
   * - 11
     - The tester leaves bypass and changes channel on the same clock. A
       controller that restarts its count on the channel change raises
       ``ready`` 60 clocks later, inside the 80 clocks that leaving bypass
       needs.
     - moderate
     - ``ready`` rises at the later of two times: the wake count after the
       buffer's enable and the settle count after the last channel change.
     - controller sequence test in ``make test``: leaving bypass with a new
       channel, and a channel change a few clocks after an enable
   * - 12
     - The tester sends the key and leaves the pin idle. A matcher that
       relocks on a wrong bit locks again on the idle level, and one that
       restarts on a wrong bit misses a key whose first bits match the idle
       bits.
     - moderate
     - A 16-bit shift register compared every clock while locked, so any
       idle bits may come before the key; once unlocked, the pin is ignored
       until reset.
     - controller sequence test in ``make test``: key after idle zeros, after
       idle ones and a 0,1 prefix, idle pin at 0 and 1 after the key, one
       wrong bit
   * - 13
     - Settle bench at tt on the schematic, read as waveforms. Every switch
       edge kicks the input that it opens or closes, for about 30 ns behind
       the 10 kohm: IN0 rose 1.17 V above its 0.2 V source and IN2 fell
       0.67 V below its 0.9 V source. A kick on IN1 moves the LDO, and an
       input below VSS forward-biases the switch's n+ junction.
     - serious
     - The well ties and the shunt are phased against the series devices,
       BUS is parked at VSS through the break, and only the series gate
       lines are slowed. The kick is held to 100 mV at every input and every
       edge of a buffered read.
     - kick bench and the rows input_kick and switch_break, at every corner;
       kick at every crossing in ``make crossings``
   * - 14
     - The bypass resistance peaks at ss, 3.0 V and 125 C (1.84 kohm on the
       schematic), where no locked corner goes. The row holds, with 26 %
       margin where ss_cold shows 41 %.
     - moderate
     - None needed in the circuit. The crossings of process, supply end and
       temperature end, and of passives against transistors, are run for
       every block.
     - ``make crossings`` and its table in doc/crossings.md
   * - 15
     - A slowed edge alone cannot meet the kick limit. The well ties share
       the series gates' ON, so through an edge they form an inverter from
       VDDA into the middle node and drive 65 to 80 uA into the input, and
       the shunt still conducts, at the old guard voltage, as the series
       NMOS turns on. These currents do not fall with the edge rate.
     - serious
     - The ties and the shunt get phases of their own. They open before the
       series devices conduct and close only after they stop.
     - kick bench
   * - 16
     - Channel change from IN3 at 1.8 V to IN2 at 0.35 V. BUS floats through
       the break at the old value, so about 0.3 pF of switches and wire and
       part of the pair's gate share their charge with the closing input,
       and the closing well tie forward-biases a bus-side PMOS junction by
       up to 1.45 V. About 0.38 pC (0.5 V) lands on IN2.
     - serious
     - BUS is parked at VSS through the break, so every channel closes as a
       follower charging it from below. The extra slew from VSS is part of
       the settling budget.
     - kick bench, with that change; settle row
   * - 17
     - Gate slopes differ by 1.3 to 1.45 times between the locked corners
       and the crossings. They are fastest at ff, -40 C and 3.6 V, where the
       kick is largest, and slowest at ss, 125 C and 3.0 V, where the break
       is shortest.
     - serious
     - The slope is sized at ff, -40 C, 3.6 V and BREAK_CLOCKS at ss, 125 C,
       3.0 V. The kick bench measures the break at the switches.
     - kick bench at every crossing, row switch_break
   * - 18
     - A shifter with a slowed output misses the 20 ns delay row, because
       its output crosses after the 200 ns input pulse has ended. At power-up
       with VCCD absent, a slow pull-up lets ONB trail a 10 us VDDA ramp by
       about 1.9 V, so channels 0 and 3 conduct together until VDDA reaches
       about 2.6 V. The power-sequencing bench looked only at ON.
     - serious
     - The delay row is taken at the latch nodes, and the gate edges get a
       figure of their own. While VCCD is low the hold circuit pulls every
       gate line directly to its off rail (ON to VSS, ONB to VDDA).
     - lshift bench and the row lshift_delay; powerseq bench with the ONB
       margins, rows powerseq_paths and powerseq_buffer
   * - 19
     - With the buffer split into a drawn core and its parent, the schematic
       offset row's script took the buffer from the run's netlist, which
       then holds only the core. Adding the parent's file brings two
       definitions of the core, so the row could simulate the layout.
     - serious
     - The schematic offset deck takes the parent and the core from their
       schematic files by name. The run's netlist brings only the bias bank,
       because signoff refuses a command bench that reads no netlist, and the
       script fails if that netlist holds a buffer or a core.
     - row offset_sigma_schematic, whose log lists the core's schematic
       devices
   * - 20
     - A disable in the middle of a break: a read of IN0 at 0.2 V, IN1 at
       1.4 V requested, ``en_req`` dropped 200 ns later, then an enable with
       IN2 at 0.7 V. At ss_cold the transient stopped at 14.62 us with PADI
       at -0.1 V on the protection diode's inner node. The power-down pulled
       stage1 down by about 1.2 V, and Cc carried the step to the output
       while the pad held its charge.
     - serious
     - The second stage is powered down by a switch in M6's source, which
       leaves stage1 and the output where they were. PADI now stays above
       69 mV at every corner.
     - disable bench at every corner, rows disable_kick, disable_read and
       disable_padi
   * - 21
     - A 6 nA current step gives 0.169 to 0.240 mV from ss_cold to ff_hot,
       so five magnitude bits reach only 5.24 mV at ss_cold. The drift of
       ID/gm of the pair had been taken the wrong way round.
     - serious
     - Seven trim bits, TRIM[6] the sign and six magnitude bits, so 63 steps
       of at least 0.15 mV reach 9.4 mV. ID/gm rises by about 22 % toward
       125 C and falls by about 15 % toward -40 C.
     - trim bench, rows trim_step, trim_range and trim_drift at every corner
   * - 22
     - A monotonicity row over the 63 steps of a sign-magnitude code fails
       by construction, because the step from -0 to +0 is zero.
     - moderate
     - The row holds the 126 steps between the 127 distinct levels, and both
       zero codes are held to the untrimmed offset within 0.1 mV.
     - trim bench, rows trim_monotonic and trim_zero
   * - 23
     - The leakage bench held IN3 at 1.8 V, but at ff_hot the LDO rail is
       VCCD at 1.98 V, where one open half leaks about 2.65 nA.
     - moderate
     - Every bench that stands IN3 for the rail sets it to the corner's
       VCCD, and the leakage budget is taken at 1.98 V.
     - leakage bench at ff_hot, row leakage
   * - 24
     - The core's offset row could not see the layout. With capacitance
       alone the operating point is the schematic's, and both gave a
       nominal offset of 0.0206 mV.
     - moderate
     - The core's configuration extracts resistance as well, and prints
       the nominal offset (mismatch off) as a row of its own. The wiring's
       resistance moves it from -0.0295 mV on the schematic to -0.0213 mV.
     - row offset_nominal of the core's configuration
   * - 25
     - Metal covered the mirror's output half unevenly, 28.3 um2 over the
       two M4 segments against 8.1 um2 over M3, because the drain tracks
       stopped mid-row and the risers crossed an M4 gate.
     - moderate
     - The mirror is turned and placed under the pair, and no metal crosses
       any mirror gate. Every pair segment has 7.52 um2 (10 %) over it.
     - metal over each gate, printed by ``make layout-png``
   * - 26
     - A loose floorplan. Devices took 42.6 % of a 6016 um2 box, the mirror
       row was 111 um long, so ABBA cancelled only linear gradients (the
       second moments of A and B differed by 686 um2), and neighbouring
       rings doubled their tap stripes.
     - moderate
     - The mirror's segments stand D A B B A D under the pair at a 7.78 um
       pitch, and neighbouring rings share their sides. The cell is
       3218.5 um2, and mirror A and B differ by 121 um2 in x2. The pair's A
       and B have equal centroids and second moments.
     - area from the core's LVS figure, second moments printed by
       ``make layout-png``
   * - 27
     - Smaller imbalances. The riser order coupled the tail 5.98 fF to the
       mirror node and 2.93 fF to STAGE1, INP was the outer gate track in
       every row (38.88 against 37.70 fF), every via had one cut, the
       switch sat 22 um past the mirror, and M5 (4.5/1 um) lay in another W
       bin than the bank's 5.6/1 um diode, with no dummies.
     - minor
     - The tail's track runs between the two drain tracks (6.80 and
       6.33 fF), the gate tracks swap between the rows (37.38 and
       37.35 fF), every via has two cuts, the switch sits by the risers, and
       M5 is one 5.6/1 um unit of the bank between two dummies.
     - DRC, LVS and the extracted capacitances
   * - 28
     - ENB (0.5 um2 of gate) and VBP reach long routes at the top level,
       and the sign-off checks no antennas.
     - minor
     - A 0.6 x 0.6 um diode_pw2nd_05v5 on ENB and on VBP inside the core,
       in the netlist as well as the layout.
     - Magic's antenna check with the kit's rules in ``make layout``, no
       violation
   * - 29
     - A bypass of IN3 at 1.5 V with the pad forced to 1.8 V, the bypass
       request toggled every 400 ns five times, then a buffered read of IN0
       at 0.2 V. The select released BUS from its park while channel 0 did
       not yet conduct, and the wake pulled PADI from 1.72 to 0.95 V within a
       nanosecond, so BUS fell to -0.54 V at tt and -0.63 V at ss_cold and
       IN0 was kicked by 56 mV.
     - serious
     - The controller wakes the buffer on the parked BUS two clocks before
       the channel closes, and M6's gate is held at VSS while the bypass
       conducts, so that a forced pad cannot carry it up through Cc and
       turn M6 on hard at the wake.
     - Kick bench case, rows bus_min, bus_min_disable, bus_min_wake and
       input_kick at every corner
   * - 30
     - CI's CPU time. ``tran 10n 1.108m`` with no step limit took 110,811
       points in the power-sequencing bench, the harness's 10 MHz clock set
       the points of every controller bench, and the shifter bench simulated
       the whole port over 60 us at a 1 ns step. The run took 209
       CPU-minutes, against 60 that two cores finish in 30 minutes.
     - serious
     - Step limits where the figures need them, the edge benches' pins
       driven from sources timed by the controller in Icarus, the shifter
       bench on the shifter and its loads, the model solved exactly between
       events, and the faults aimed at short benches.
     - ``.ci/run`` prints its CPU time; the README's CPU table
   * - 31
     - A Kelvin read moved from IN3 at 1.8 V to IN2 at 0.35 V with the
       tester's 20 pF left on PADS. Shared with IN2's 0.3 pF it lifts IN2 by
       about 1.43 V, and the channel's NMOS, its source on the input side,
       does not follow its gate. From PADS at 0 V, a bus A edge of 2.4 to
       4.1 V/us into 20.4 pF draws 49 to 120 uA through 10 kohm, against
       the 10 uA that 100 mV allows.
     - serious
     - The path switch closes first onto the parked BUSB and stays closed
       through every change of bus B's channel, so the park empties PADS in
       the break (30 clocks). Bus B's own shifter bit raises ON at no more
       than 0.36 V/us at ff, -40 C, 3.6 V, and lets ONB fall only once ON
       is within a PMOS threshold of VDDA, slowly below half of VDDA. Its
       count is 350 clocks, sized at ss, 125 C, 3.0 V. The datasheet asks
       the tester to release PADS before a new bus B request.
     - Kick bench cases IN1 joined from PADS at 0 V and IN3 at the rail
       to IN2 at 0.35 V, row input_kick at every corner and at the
       crossings; the controller's testbench and the planted fault
       ``path_with_channel.patch``
   * - 32
     - Leakage into the input that BUSB joins, ff_hot, the buffer reading
       IN0 at 0.2 V and bus B on IN3 at 1.8 V. Bus B's three open bus-side
       halves leak 3 x 2.46 nA from BUSB, bus A's open input-side half on
       IN3 adds 2.0 nA and the PADS diode 0.8 nA, 8.6 nA in all against
       5 nA.
     - serious
     - Every input-side NMOS at L = 0.6 um (1.3 nA at 1.98 V and 125 C)
       and bus B's bus-side NMOS at L = 0.8 um (0.5 nA at 1.8 V). Bus B's
       shunts share bus A's guard, so an input that the buffer reads feeds
       none of bus B's open halves. PADS is unloaded in the bench, and the
       voltmeter's own current is printed apart.
     - leakage bench at ff_hot with bus B joined to each input while the
       buffer reads another and both buses on one input, IN3 at the
       corner's VCCD, row leakage; busb bench for the path's resistance
   * - 33
     - Bypass of IN3 at 1.98 V, ff_hot: bus A's three open bus-side NMOS
       leak 2.6 nA each into the guard at VSS, 11.2 nA in all.
     - serious
     - Guard rests above VSS, lifted by leakage, and bus-side PMOS at
       L = 0.8 um.
     - leakage bench, bypass states
   * - 34
     - The documents promised ``ready`` settled in bypass and at once after
       a request, gave IREF no source, hid VCCD from the idd rows and left
       out the trim search's neighbour reads.
     - minor
     - Statements narrowed in both documents.
     - reading against the benches
