Design review
=============

The plan was read against the specification by reviewers who had no part in it. Each finding below is a
case worked through the plan that failed, with the fix taken into the design and the bench or run in this
repository that covers it. A second reading of the plan added the cases R1 to R3. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At slow, -20 C and 3.0 V the dark column level sits near 2.8 V while a buffer with a 0.5 to 2.5 V
       range clips it, so a +60 mV frame near the dark level reaches the amplifier as almost nothing.
     - blocks events at slow
     - Buffer range of 0.3 to 2.85 V at 3.0 V, and the dark column level at least 0.3 V below vdda at slow.
     - ``range`` bench (buffer sweep at slow), ``transfer`` bench (dark level), up leg of ``events``
   * - 2
     - A 5 ns gap between the strobe and phi2 opening is shorter than a near-trip decision at slow, and the
       0.8 V kick of phi2 opening then decides instead of D.
     - loses offset and test-pin margin
     - A guard of at least 30 ns from the strobe to any move of the amplifier, from an RC delay cell.
     - ``decision`` bench (1 mV overdrive at slow), ``timing`` bench (guard at every corner)
   * - 3
     - A minimum store switch at fast and 85 C leaks 0.1 to 1 pA off a 30 fF hold node, which droops by far
       more than 15 mV over an 8.2 ms frame, and the leak follows the scene.
     - blocks real frames when hot
     - Long-channel store and compensation switches and a hold capacitor sized to the leak.
     - ``hold`` bench at fast (droop at the column over 8.2 ms)
   * - 4
     - The level shifter at 1.08 V drive against a 3.6 V load, ss and -20 C, and the shortest gap at ff,
       cold and 1.32 V, lie outside the three corners.
     - may stop switching
     - Long-channel pMOS loads, and gaps from an RC cell instead of gate delays.
     - crossing runs of ``level`` and ``delay`` (``make crossings``, table in the design notes)
   * - 5
     - The first judged frame compares against a hold node left by the operating point, and set-reset
       latches without reset register a power-up state.
     - false event at power-up
     - A priming frame, latches cleared by rst_n, no capture before the first strobe after reset.
     - priming frame of ``events``, ``timing`` bench (power-up from zero supplies)
   * - 6
     - A 2 V step runs between the ends of the range where only one input pair is on, so settling takes
       about 465 ns, and doubling the gain instead costs phase margin.
     - blocks settling or stability
     - Input-pair gm held within 15% across the range, settling in both directions, phase margin at three
       input levels.
     - ``settling`` and ``stability`` benches
   * - 7
     - A 5 ns gap built from kit delay cells needs about 105 of them, and the events run became 20 to 80
       CPU minutes long.
     - blocks the CI time
     - RC delay cell, unselected rows as kit devices with m=63, and a four-frame deck timed first.
     - CPU seconds printed by ``events``
   * - 8
     - A 0.5 mV staircase over both trip points needs about 185 periods a sample, so 30 samples take
       hours, and the pixel path cannot step by 0.5 mV at all.
     - blocks the offset rows or the CI time
     - Bisection inside one run, and alternating frames of +(40 + s) and -(40 + s) mV on the pixel path.
     - ``offset`` (core, bisection inside one run) and ``testpin`` (whole circuit) benches
   * - 9
     - Under steady light the store came 2 us after the col_cur sample, so a lit still scene read
       +161 mV.
     - false events
     - Two hold banks in turn, each frame read from its own capacitor.
     - ``still``, steady light in ``events``
   * - 10
     - A shuffled balanced pattern covers only 0.4 V of the column range, and stimuli aimed exactly at
       60 and 20 mV land on either side of the judging bounds.
     - the row does not measure its claim
     - Up leg and down leg, photocurrents aimed from a transfer curve of the same corner and steered
       frame by frame (finding 33), and a stimulus that misses its class fails the bench.
     - ``events`` prints the base-level span and the smallest and largest difference of each class
   * - 11
     - Reset closing on the edge that opens the store pulls the held level towards dark, and the store
       closing during a decision kicks col_pre.
     - blocks events
     - Row select opens before reset closes, store closes only after phi2 opens, 10 ns at the switch
       gates.
     - ``timing`` bench (every ordered gap at every corner)
   * - 12
     - In phi2 the amplifier input has no DC path, so .noise and .ac find a railed operating point.
     - the noise and stability rows measure nothing
     - A large resistor marked noisy=0, and a check that the output rests at vref.
     - ``stability`` and ``noise`` benches
   * - 13
     - The noise budget left out the pixel and column followers, and the buffer alone gives about 200 uV.
     - loses margin
     - Budget revised to 330 uV; the stretch goal needs a larger C_in and a band-limited buffer.
     - ``noise`` bench, which prints each contribution
   * - 14
     - Gating Evt_high against Evt_low after the registers lets both be high for a moment.
     - breaks the rule of never both
     - Gating ahead of the registers.
     - sequencer RTL; ``logic_bench`` with swapped thresholds, where no event may be set
   * - 15
     - Averaging the current over a period without the row selected drops about 19 uA.
     - understates the current
     - Average over a read period with the row selected.
     - ``current`` bench
   * - 16
     - A gain from one point picks up the offset of the rest level.
     - loses gain accuracy
     - Slope between D = -30 and +30 mV.
     - ``gain`` bench
   * - 17
     - The kit's dantenna has its anode on the substrate, so an injected current integrates the wrong way.
     - the pixel integrates backwards
     - Cathode at the photodiode node, the bench sinks the photocurrent.
     - ``transfer`` bench and the ``events`` transfer curve
   * - 18
     - A dummy compensation transistor opened after store adds injection instead of cancelling it.
     - loses pedestal margin
     - The compensation device is a series switch on the hold side that opens after store.
     - ``hold`` bench (store pedestal)
   * - 19
     - A group of one or three units cannot be common-centroid in a 4x4 array.
     - cosmetic
     - Capacitors written as half units for a 4x8 array with a dummy ring.
     - amplifier netlist and its drawn array
   * - R1
     - The noise limit names no gain, but the budget holds only at ten. The comparators' noise through a
       gain of two reaches the whole 400 uV at the column.
     - ships a setting that misses the limit
     - Noise judged at all three gain settings. The bias gates of the amplifier, shift follower and
       column sources are filtered, which brings gain two under the limit at every corner.
     - ``noise`` bench, worst of the three gains and of the two comparators
   * - R2
     - With the strobe firing every period, a store period pulls col_pre towards vdda and flags a false
       Evt_low; with the decision held, an event would be registered for four clocks.
     - false or merged events
     - The strobe fires only at the end of the read slot, and the registers capture at the following
       falling edge and clear at the next one, so an event lasts one clock.
     - sequencer RTL; ``events`` samples the registers in the clock after capture
   * - R3
     - Gain settings five and two are never measured, so swapped controls of the second and third
       feedback groups would pass every row while setting five gives 2.5.
     - wrong trip points at setting five
     - Gain measured at all three settings through the gain pins on the whole circuit at typical.
     - ``gain`` bench prints all three; ``gain_pins`` bench with the rows gain_five and gain_two

Drawn core, model, logic flow and CI time
-----------------------------------------

A later reading of the plan's sections on the drawn core, the real-number model, the logic bench and
flow, the planted faults and the CI time added the cases 20 to 24.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Once the buffer is drawn, signoff supplies only the flat extracted buffer, so decks that break its
       loop inside the cell stop on an unknown subcircuit, and a deck with its own copy of the amplifier
       keeps a schematic figure. The noise estimate took the capacitance at x from a fixed ratio.
     - blocks CI once the buffer is drawn
     - The drawn cells are buffer_core and amplifier_loop with their loops open at the ports, and the
       wrappers that close them are in cells/top/. No deck holds its own copy of a cell.
     - ``range`` and ``amplifier_rest`` on the extracted cells in their own configurations; every bench
       of signoff/events.toml that lists the two cells simulates their extraction, and the noise bench
       measures the capacitance at x on the simulated amplifier
   * - 21
     - The whole sign-off run took 211 to 340 CPU minutes, far past a 2-core machine's share of CI's
       120 minutes, and a looser reltol stopped the whole-circuit runs with "timestep too small".
     - CI times out on a small machine
     - The stops came from long steps that met slewing nodes, where a far Newton iterate turned the
       kit's MOS model to NaN; the photodiode node was only named because it is node 1 (design notes).
       The whole-circuit decks hold their longest step to 5 ns, the repeat of a stopped run is removed,
       the events legs run side by side with their transfer curve from the pixel alone, and the core
       decks run at 20 ns with the default gmin. The clean-clone run of 038285c took 147.3 CPU minutes,
       those of 87e4dbc and 18015bc 200.2 and 158.5 with the same benches. With the whole-circuit and
       core decks on the KLU solver the clean-clone run of 882ac4d took 142.9 CPU minutes, the startup
       run of the real-operation rows included.
     - the integration table in the design notes; CPU table in the README
   * - 22
     - Gating the events after the registers instead of before gives the same outputs in a zero-delay
       simulation, so such a planted logic fault is never caught.
     - the faults check fails
     - The logic fault changes the sequence instead (phi2 from clk, or swapped group decode).
     - the [[fault]] phi2 from clk, caught by ``logic_bench``; the swapped decode as a pytest case of
       the same bench
   * - 23
     - A fault patched into the amplifier's schematic alone moves no figure once the rows simulate the
       extracted layout.
     - the model-moving fault is not delivered
     - The circuit fault patches the schematic and the layout script together and rebuilds the layout.
     - the [[fault]] with a feedback unit of 3.4 um in both, rebuilt by ``make layout`` and caught by the
       gain row (14.3% at tt in a trial run); the layout fault is caught by LVS
   * - 24
     - An asynchronous reset inside a frame moves every switch at once, so order checks fail on the
       clean RTL.
     - blocks the logic bench
     - From rst_n falling to the first read slot after release, reset states are checked instead.
     - ``logic_bench`` with resets inside the read, store and reset slots at two tap settings

Circuit as built, in real operation
-----------------------------------

A reading of the circuit as built (cells, benches, layout scripts, RTL, flow and the logs of a
clean-clone run) added the cases 25 to 40. Findings 36 to 39 concern the drawn layout and are not yet
built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The first read after rst_n is released compares the photodiode with a hold node that no store has
       written since (at power-up whatever the supply ramp left, after a reset an old frame), and its
       strobe registers an event. The power-up row runs through the test pins with D = 0.
     - a false event at every power-up and reset
     - The sequencer strobes only a read whose hold node was stored since the release (a primed flag),
       and the release always comes through the reset slot, so the first store carries a full exposure.
     - ``power_up_pixel`` row (startup run through the pixel path with a lit still scene, power-up and a
       reset inside the store slot, each released mid-slot); ``logic_bench`` expects no strobe at the first
       read after each release, and the [[fault]] without the primed flag fails it
   * - 26
     - rst_n falling inside the store slot closes the photodiode reset through one gate, before store and
       compensation open through the slot register and its decode.
     - corrupts a stored frame
     - Within rst_n the photodiode reset closes only from the rise of clk_d2 after a rising clk edge, so
       store and compensation open first.
     - ``reset_order`` row (startup run); ``logic_bench`` order check inside the reset window, with a
       pytest case that closes the reset from rst_n at once
   * - 27
     - The kit junction under the photodiode drains the photodiode long before the read of an 8.2 ms frame.
     - no events in real frames, most of all when hot
     - The sequencer sets the exposure (frame_start and exposure pins): the photodiode is held in reset
       between frames, and its reset opens a stated time before the read.
     - ``frame_range`` row (pixel over two real 8.2 ms frames at fast); ``logic_bench`` exposure check
   * - 28
     - A vdda sag between store and read moves col_pre by about 0.94 of it and col_cur not at all.
     - false events over the whole array on supply droop
     - The photodiode resets to a quiet reference pin (vrst) and the hold capacitor is a MIM capacitor to
       vss, so neither frame follows vdda.
     - ``supply_step`` row (startup run, 50 mV sag and recovery through 1 ohm, D shift printed)
   * - 29
     - At gain two the trip points follow the rest level at the comparator inputs (sigma 4.9 mV), which
       the shift follower's bias chain sets through its Id/gm of 167 mV; the three recorded attempts had
       resized the buffer.
     - blocks the release (3.62 mV against 3 mV)
     - The follower's bias pairs and the bias cell's at four times the area, the follower at 48 um by
       2 um in moderate inversion; contributions found one group at a time.
     - ``offset_high_two`` and ``offset_low_two`` (2.50 and 1.21 mV in the clean-clone run of 6b2b712);
       the attempts in the design notes
   * - 30
     - The comparator's decision noise came from two methods with the same bias, 164 uV at fast from
       the noise bench's S-curve and 345 uV from the model bench's density estimate, and with the latter
       the gain-two total at fast passes 400 uV.
     - the noise row may be met by a method the project contradicts
     - One S-curve method in both benches, each running it with the same seed, checked once outside CI
       by 896 decisions at fast (219 uV, 95% interval 199 to 247 uV).
     - ``noise`` and ``model`` print the same decision noise at each corner; the check in the design notes
   * - 31
     - Driven through the level shifters the amplifier rests 7 to 10 mV below its level with ideal
       drive, because phi1_n rises before phi1 falls and the auto-zero dummy takes its charge through the
       closed switch; the amplifier rest row met 3 mV only with ideal simultaneous edges.
     - a met row that does not measure the circuit as driven
     - The dummy and plate1's pMOS reset switch are driven by a complement of phi1 beside the amplifier,
       so the dummy follows the switch whatever the drive, and the dummy was tuned on that drive.
     - ``amplifier_rest`` through the level shifters at every corner
   * - 32
     - The buffer's stability deck loads the buffer with an ideal source through 6.7 kOhm in place of
       the amplifier's inverter.
     - a locked row measured against a stand-in
     - The amplifier in phi1 at gain ten is the load, gates held through 2 kOhm.
     - ``stability_buffer``
   * - 33
     - The events pattern aims at 66 and 14 mV, so trip points at 62 or 17 mV would pass.
     - the row cannot fail in the band that defines it
     - Aims of 61 and 19 mV, each frame's photocurrent steered in the run from the levels just read.
     - ``events``, which prints the closest D of each class and fails on a frame outside its class
   * - 34
     - The model took its rest level and thresholds from the transistor trip run it is compared with,
       so the rest level cancelled in the model row.
     - the model row cannot see a rest-level error
     - The rest level comes from the block runs through the level shifters, and the trip run gets its
       thresholds, 0.4 V either side of that level, before it starts.
     - ``model``, which prints both rest levels
   * - 35
     - At gains ten and five the sampled noise left out the unselected feedback plates, which sit on
       vref in phi1 and stay on x.
     - understates the per-gain noise
     - Every plate on x in each gain's sample.
     - ``noise``
   * - 36
     - In the drawn amplifier the bridges of the x plane cross the trunks of plate2, plate3 and in, so
       the feedback side carries 3% at ten and the gain errors at five and two are 2.4% and 1.5%.
     - loses gain accuracy
     - Trunks that start at their first unit, only the input trunk under x.
     - not built yet
   * - 37
     - A slip in the amplifier's placement pattern that keeps every group's count passes DRC, LVS and
       the gain row.
     - the common-centroid array is unguarded
     - A test of the placement pattern with the slip as a planted case.
     - not built yet
   * - 38
     - The buffer's input pairs alternate two-finger units, and its two tail sources stand 20 um apart.
     - systematic offset under a gradient
     - Common-centroid pairs of single fingers and interleaved sources.
     - not built yet
   * - 39
     - The buffer's layout script places its risers by a search loop.
     - not the readable floorplan of the plan
     - A fixed table of riser positions per net.
     - not built yet
   * - 40
     - The pixel's store switch was under the kit's 0.30 um, the column's bias line carried 150 fF for
       64 load gates of about 1.8 pF, and the bias filter's corner was given as 130 kHz.
     - sizes a PCell cannot draw and loads the benches did not carry
     - Store switch at 0.30 um, the 63 idle load gates repeated on the bias line, the filter corner from
       an ac run (190 to 340 kHz over the corners).
     - ``pixel_offset``, ``hold`` and ``events``
