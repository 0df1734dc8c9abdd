Design notes
============

Each entry is a failure met while designing, with its cause and the fix now in the design or the
benches. Figures are from the schematic with estimated wire loads unless an entry names the extracted layout.

Whole circuit
-------------

Sequencer outputs glitched through the bridges
   With the analog-to-digital bridges at 0.4 and 0.8 V, every clock edge passed through an unknown
   state for about 1 ns. Unknown levels reached the level shifters as half-supply inputs and a
   measurement at half supply never crossed. The input bridges now switch at one threshold, half the
   logic supply.

Flip-flops stayed unknown after a short reset
   The co-simulated sequencer sees rst_n low from time zero without an edge, so its asynchronous reset
   never fires if rst_n is released before the first clock edge. Every bench holds rst_n low over two
   clock periods, and the ports table says that the reset must span a clock period.

No operating point for the whole circuit
   At a DC start the photodiode, the hold node and the latches float, and the operating point failed
   and silently turned into a transient one. The benches now ramp the logic supply first and the analog
   supply after it, hold every analog input at zero until the analog supply rises (so no junction of
   the mux or the comparator inputs is forward biased), and give unknown logic outputs a low level. The
   sequencer also holds the photodiode in reset while rst_n is low, so the photodiode never floats at
   power-up.

Transient steps too small in the whole circuit
   With the default tolerances the whole-circuit runs stopped with "timestep too small" at the
   photodiode or at an idle column line, at different times depending on the step. Gear integration
   with reltol of 1e-4 runs through every bench. ngspice also cuts trtol to 1 when XSPICE devices are
   present, which tripled the time points of the co-simulated runs; xtrtol=7 keeps the usual value.
   The print step of 50 ns keeps the largest internal step from being set by the print step.

Stop at a strobe edge of the unloaded comparators
   With the steered events pattern the up leg at fast stopped with "timestep too small" at 135.004 us,
   the strobe of frame 16, and it stopped at the same instant with the photocurrent source scaled
   differently. A copy of the deck with every node saved showed the comparators' strobe inverters
   (early_n, track, track_n and the clock) swinging 2.6 to 3.2 V within a single step of 0.2 ns. Those
   nodes carried no wire estimate at all, only the gates of a few minimum devices, so their edges were
   far faster than a drawn cell would give, and a step across such an edge is where the kit's MOS model
   turns a far Newton iterate into NaN (see the entry on long steps on slewing nodes). The comparator
   now carries estimated wires on its inner nets (1 to 3 fF, as its schematic must until it is drawn),
   and the same up leg then ran through. This is one deck run through, not a proof that no step of this
   kind is left.

Held levels jittered with trapezoidal steps
   Under steady light a bank's hold node still tracks a moving follower output when its store opens.
   With trapezoidal steps (xmu 0.45) the held level of a repeated frame changed by up to 0.9 mV from
   frame to frame at 290 nA, and with light that changed every frame by up to 1.3 mV even at xmu 0.2.
   Gear integration at the same reltol of 1e-3 holds repeated frames to 0.05 mV at tt and 0.4 mV at
   fast and costs about a quarter more CPU time (plain ngspice runs of eight-frame whole-circuit decks
   built by the bench's own procedures, on work trees before b6f6f47). The whole-circuit decks now
   integrate with gear.

Events aims under steady light
   With the light on through the store and the read, the steered frames of the events legs landed up to
   1.8 mV from their aims at fast and 1.3 mV at tt, where frames with the light in the integrate slot only
   had stayed within 0.4 mV. Repeated frames at a constant or alternating light land within 0.4 mV at
   fast, so the scatter comes with the changing light and the steering, and its cause was not found.
   Frames aimed at 61 and 19 mV missed their class at tt and fast, so the pattern now aims at 62 and
   18 mV, and the bench prints the closest D of each class as before.

Events bench on transistors took an hour
   The first whole circuit had 391 transistors, of which the 15 level shifters and 17 kit output
   buffers were more than half. The buffers between the co-simulated logic and the level shifters were
   dropped, because the level shifter has its own kit inverter at the input.

Stops with "timestep too small" came from long steps on slewing nodes
   The whole circuit stopped now and then with "timestep too small", and such a deck used to be run
   again with other settings. ngspice named the photodiode node, its junction or nothing as the
   trouble, which pointed at the circuit around the photodiode. It is not: the photodiode node is
   node 1 of every deck, because the pixel is the first instance of the event generator, and ngspice
   names the first node that fails its convergence test. With ``set ngdebug`` every stop showed
   ``node iph is nan``: the whole Newton solution had turned to NaN. Reordering the instances moved
   the named node to whatever came first (the column bias, a level shifter, col_cur). A plain 520 fF
   capacitor in place of the photodiode, linear resistors in place of the kit's poly resistors, the
   sequencer replaced by its recorded waveforms, the KLU solver, rshunt, itl4 = 100 and the default
   gmin all still stopped.

   The buffer alone reproduces it: a unity-gain buffer with an input step of 0.8 V stopped in 7 of 8
   seeded step patterns at reltol 1e-3, and in 1 of 8 even at reltol 1e-4, each time during the slew.
   A diagnostic copy of the kit's models with impact ionization switched off in the pMOS model
   (swimpact = 0) stopped in none of the 8; switching it off in one group of pMOS alone (input pairs,
   folded stage, class-AB control, output) only lowered the count, so no single device is the cause.
   The kit's PSP model has no junction limiting, so a long step that meets a node in the middle of a
   slew can give a far Newton iterate, and there the impact-ionization current, which grows with the
   drain voltage times the drain current, is the term that turns it into NaN (inferred from the
   swimpact trial; the iterate itself cannot be printed). ngspice's loader for compiled Verilog-A
   models evaluates them at the previous Newton iterate, and a rejected step does not reset it (read
   in ngspice's source), so once the iterate is NaN every retry at one eighth of the step is NaN too,
   until the step falls below its floor. The diagnostic model copy was used for this test only.

   The step is therefore held short: every whole-circuit deck and the core decks run with a longest
   step of 5 ns, which keeps each Newton iterate near the slewing nodes. With steps that short the
   relative tolerance can be 1e-3. Four-frame decks at typical with the test pins at six levels
   (1.5 to 2.8 V), CPU seconds with the other runs sharing the cores:

   ==============================  ===========  ==============  =========================================
   integration                     stops        CPU             col_cur, col_pre against the last row
   ==============================  ===========  ==============  =========================================
   trap, reltol 1e-4, step 50 ns   4 of 6       145 to 219 s    0.6 to 0.8 mV low
   trap, reltol 3e-4, step 10 ns   0 of 6       125 to 189 s    0.5 mV high
   trap, reltol 1e-3, step 5 ns    0 of 6       121 to 128 s    0.16 and 0.24 mV high
   trap, reltol 3e-4, step 5 ns    0 of 6       237 to 251 s    within 0.04 mV
   trap, reltol 1e-4, step 5 ns    0 of 6       313 to 323 s    reference
   ==============================  ===========  ==============  =========================================

   The differences are on frames that discharge the photodiode by 0.9 V; the longer steps of the old
   setting were the least accurate of all. The core decks of the offset bench first ran at reltol 3e-4,
   which agreed with 1e-4 within one bisection step on four mismatch samples, but in the clean-clone
   run 2 of 30 samples stopped just after a strobe edge, with steps already down to 50 ps, and run again
   outside CI the same two samples put the low trip point 6 mV off or never flipped the low
   comparator, while gear at 3e-4 and trap at 1e-4 agreed with each other. So the short step does not
   cover every stop: near the latch's decision the tolerance matters too, and the core decks keep
   reltol 1e-4 with the 5 ns step. The first trials, before the cause was known, were:

   ========================================  ==========  ==========  ================================
   integration                               CPU         points      stop
   ========================================  ==========  ==========  ================================
   trap, xmu 0.45, reltol 1e-4, xtrtol 7      177 s       13341       none
   gear, reltol 5e-4, xtrtol 7                132 s       10171       none
   trap, xmu 0.45, reltol 3e-4, xtrtol 7      54 s        3123        12.59 us, photodiode junction
   trap, xmu 0.45, reltol 1e-4, xtrtol 15     58 s        3604        12.57 us, photodiode junction
   trap, xmu 0.45, reltol 1e-3, xtrtol 7      15 s        510         5.29 us, unrecorded
   gear, reltol 1e-3, xtrtol 7                42 s        2700        12.59 us, photodiode junction
   gear, reltol 5e-4, xtrtol 12               7 s         71          0.90 us, photodiode node
   ========================================  ==========  ==========  ================================

CI over its CPU budget
   With the 5 ns step a whole-circuit frame costs about 14 CPU seconds at typical on an idle core
   (an eight-frame deck with a photocurrent staircase to 480 nA: 18170 time points in 69 us, 3.15
   Newton iterations a point, 84% of the time in the kit's MOS model), so the events bench alone is
   about 60 CPU minutes over the three corners, and the clean-clone run of 7d84244 took 392 CPU
   minutes on eight shared cores. Three attempts were made on the step, and one on the core decks.

   First, the same eight-frame deck ran at reltol 1e-3 with longest steps of 10, 20 and 50 ns, with gear
   integration at 20 and 50 ns, with the default gmin, with rshunt of 1e10 ohm and with itl4 of 3 and
   5. Every one stopped, most at 5.28 us, where the buffer comes off the rail after the priming frame
   (col_pre at vdda) and the node between the folded cascode and the floating current source (mid2)
   jumps by 1.3 V within one 9 ns step. Second, as a diagnostic only, 100 fF on the folding nodes of the
   buffer (top1, top2, mid2) moved the first stop at 20 ns to 36.5 us, at the end of a 0.9 V slew,
   where the mirror-side folding node (bot1) jumped instead. Capacitance added to the buffer for the
   simulator's sake would cost settling and phase margin, so it was not kept. The whole-circuit decks
   stay at 5 ns.

   Third, the core decks. At reltol 1e-3 an offset sample took half the time, but 5 of 60 decks of the
   30 samples stopped, at strobe edges and during power-up, so the core decks keep reltol 1e-4. At 1e-4
   a longest step of 20 ns gave the trip points of the 5 ns runs to the last bisection step on four
   samples at each gain, with 32% fewer time points, and all 30 samples ran through on the schematic
   core. In the clean-clone run of ee8dddf on the extracted core, sample 12 stopped at the strobe edge at
   9 us, while the same deck ran through at 10 ns and at 5 ns with the same trip points, so the core
   decks went back to 5 ns. Both gains now run in one deck that switches the feedback groups after the
   gain-ten search and measures the gain-two rest level in the next period, and each trip point is found
   in six bisection steps (0.28 mV at gain ten, 0.56 mV at gain two, against sigmas of 0.7 and 3.5 mV).
   A sample takes about 120 CPU seconds at 5 ns against 186 for the two decks before. The test-pin bench
   searches in five steps in place of seven (0.8 mV through the test pins, 0.4 mV on the pixel path,
   against the 5 mV limit), 24 frames in place of 32.

   Fourth, the stop of sample 12 at 20 ns was taken apart on its own. It stops at exactly 9 us, the
   strobe edge, with steps cut from 0.2 ns down to 2.5e-20 s, so no step is short enough. Every node is
   smooth up to 9 us in the saved run, and the same deck runs through with ngspice's default gmin (1e-12
   in place of 1e-15), with xmu 0.5, or with gear. The core decks had taken gmin 1e-15 over from the
   whole-circuit decks, and they hold no floating photodiode or hold node, so they now run with the
   default gmin and a 20 ns longest step. All 30 samples ran
   through on the extracted core, and every trip point matched the 5 ns run of 532d214 except one at gain
   ten in each of two samples, which moved by one bisection step (0.28 mV). A nominal sample takes 107
   CPU seconds in place of 127. The whole-circuit decks stay at 5 ns: with the default gmin and 20 ns the
   calibration deck stopped at 28.3 us on the photodiode junction.

   Fifth, the events bench no longer simulates the whole circuit for its transfer curve. The photocurrent
   aims come from the pixel and column alone, with the pixel switches and the mux driven as the sequencer
   drives them and a 100 fF load for the buffer input, which takes 8 CPU seconds in place of about 3 CPU
   minutes. Its levels sit 0.7 to 1.1 mV below the whole circuit's on both column lines at tt, so D
   moves by less than 0.2 mV, and every frame's D of the first run at tt was within 0.2 mV of the run of
   532d214. The thresholds come from each leg's own rest level at the strobe of frame 1 and are set by
   alter within the run, as in the test-pin bench. The events bench took 13.7 CPU minutes at tt. The
   benches now print the CPU seconds of their ngspice runs as cpu_s, read from /proc as each run is
   reaped, where they printed wall seconds before. With the model bench and the flow added, the
   clean-clone run of 038285c took 147.3 CPU minutes and 22.4 minutes on 8 cores, against 150 and 35.
   The next clean-clone runs, of 87e4dbc and 18015bc with the same benches, took 200.2 and 158.5 CPU
   minutes, with every bench 35 to 40% and about 8% slower in CPU seconds, so the host's speed moves the
   figure by more than the margin.


Sequencer not loaded in a clone with capitals in its path
   ngspice lowercases the path given to the co-simulation model, so in a checkout whose path held capital
   letters the sequencer loaded nothing, the co-simulator reported no ports and every switch stayed idle
   (the column lines sat at vdda). The compiled sequencer is now copied into each run folder and named
   relative to it, and a run whose co-simulator reports no ports fails.

Events legs side by side
   The events pattern runs as an up leg and a down leg in two ngspice runs at once, each with its own
   priming and rest-level frames, so the wall time of the bench is about that of one leg. The first
   version read the two legs' logs into a Tcl array named like the calibration's log, a plain variable,
   so the bench failed after both legs at every corner, as a clean-clone run of that version showed at
   tt. The logs now have names of their own, and the judging code was run on the logs of a finished tt
   run before the next clean-clone run.


Events pattern inside the class bounds
   The pattern aimed at 66 and 14 mV from the transfer curve alone. Its closest large D was 63.9 mV and
   its largest small one 14.3 mV, so a trip point at 62 or 17 mV would have passed a row that asks for
   every 60 mV difference flagged and no 20 mV one. The aims are now 61 and 19 mV, 1 mV inside each
   bound, and each leg steers its photocurrent within the run. After the read of a frame it stops, sets
   the target of the next col_cur to the level just read plus the pedestal of the next store plus the
   next aim, and maps the target to a current through the transfer curve, corrected by the curve's
   error at the level just read.

   Three things set the accuracy. The transfer curve first ended at 1.31 V, because the open-loop aiming
   needed col_pre of the frame after each step and dropped the last one, while the down leg reaches
   1.07 V, since every store lowers the level by its pedestal of about 4 mV. Extrapolated there, the
   curve's slope was 3.5% off and a 61 mV frame landed at 59.2 mV. The staircase now runs to 600 nA in
   50 nA steps, and the inverse is a parabola through three neighbouring points, because a straight
   segment of 150 mV missed a 60 mV step by up to 0.7 mV at fast. The pedestal also follows the
   difference that the store overwrites, by about -1% of it at fast (-6.19 mV after 19 mV and -6.58 mV
   after 61 mV), so it is predicted from the last pedestal and the slope between the last two frames
   whose differences lie 20 mV apart. The pedestal measured at frame 2 follows the large step stored in
   frame 1, so steering starts after frame 3, which repeats the start level and is not judged.

   Every frame then landed within 0.11, 0.21 and 0.39 mV of its aim at tt, slow and fast, with no pixel
   wrong (``events`` by ``signoff sim`` at 7b7d2ae). With a straight inverse and no pedestal slope the
   frames at fast had landed up to 0.86 mV off.

CPU of the extracted core
   The merged netlists hold the schematic's 42 devices of the buffer and 26 of the amplifier, against
   127 and 35 in Magic's netlists, plus 227 and 201 wiring capacitors. Each bench that lists the two
   cells was run once on them and once with ``--schematic``, and two of them also on Magic's netlists
   as written. The figures are the user and system seconds of ``signoff sim`` at one corner, with
   three other workers sharing the cores.

   ==================  ======  =========  =========  ===============
   bench               corner  schematic  extracted  Magic's netlist
   ==================  ======  =========  =========  ===============
   gain                tt      7.5        8.1
   settling            slow    3.7        6.9
   stability           tt      14.2       13.0
   stability           fast    12.2       17.2
   noise               tt      255.1      252.0
   testpin             tt      403.5      423.9
   offset, 2 samples   tt      356.3      343.7
   current             tt      27.7       28.1       37.5
   gain_pins           tt      100.4      108.7      137.3
   events              tt                 1093.2
   ==================  ======  =========  =========  ===============

   The longer benches cost within about 10% of the schematic on the extracted core, and the short
   settling and stability decks a few seconds more, the stability deck at fast for its transient
   fallback at 1.5 V. Magic's netlist costs 27 to 35% more for the same figures (gain_pins gave
   2.3867% and 2.3866% at five). The events bench was not run on the schematic for this
   table. Its 57 CPU minutes at tt in the clean-clone run of 7d84244 came with every bench of CI
   sharing the cores and cannot be set against the 18.2 CPU minutes here.


CPU over the budget again
   The clean-clone run of c8d2f3a took 149.8 CPU minutes and that of 3cf4bf7 151.3, against 150. The
   model bench grew from about 2.2 to 5.3 CPU minutes a corner with its decision-noise S-curve (136 CPU
   seconds of it a corner, as in the noise bench) and its block run through the level shifters, while
   the noise bench fell from about 4.2 to 3.1. Two cuts were made: the offset bench searches the
   gain-ten trip points in five steps over a 9 mV window (about 14 sigma either side, with the same
   0.28 mV step), and the model's transistor trip run uses the core decks' 20 ns longest step. A 5 ns
   longest step in place of 1 ns in the S-curve saved only 6% of it, because its 50 ps noise samples set
   the step. The offset decks then went to a 5 ns step (the entry on stops at the first search strobe),
   which costs more than the cuts saved, and the clean-clone run of 6b2b712 took 181.1 CPU minutes, about 15 minutes of it on a host shared
   with another sign-off run, and its offset bench alone 67.4 CPU minutes against 50.8 in the run of
   3cf4bf7. The item
   stays on the pending list.

Startup run four times slower at slow
   The startup run took 156 CPU seconds at tt and fast and 547 at slow in the clean-clone run of
   193e07d, while the events legs cost the same per simulated microsecond as it at tt. Over its first
   12 us at slow it took the same 3202 time points and 10076 iterations as an events leg, yet 2.4
   times the CPU. The 1 Ohm in series with vdda made the difference (the deck with vdda on its source
   took 48 CPU seconds for those 12 us, with the resistor 122 to 128, and with 1 nF at the pin the
   same), because vdda then becomes a node of the matrix that touches every device, and the default
   Sparse 1.3 solver fills it in. With the KLU solver the same 12 us took 29 CPU seconds, and the
   whole run at slow 129.6 CPU seconds with every frame's D equal to the last printed digit, except the
   unstrobed first frame after power-up (1.02486 against 1.02485 V). The whole-circuit and core decks
   now run with KLU. The noise decks keep the default solver, because KLU breaks .noise.


Pixel
-----

Photodiode drift during the hold
   In the kit's model the dantenna junction leaks a fixed 0.45 nA at typical (1.35 nA at fast) whatever
   its area, so a small photodiode kept discharging between the col_cur sample and the store, and a
   still scene read as +12 mV of D at typical. The photodiode was made 30 um x 30 um (about 520 fF),
   which left 1.9 to 2.3 mV of still-scene offset at typical and up to 6.7 mV at fast. With the two hold
   banks (entry below) a frame is read from the capacitor that keeps it, so this drift no longer reaches D.

Photodiode drained before the read of a real frame
   The photodiode reset ran in the slot after the store, so in a real frame of 8.2 ms the photodiode
   integrated the kit junction's fixed reverse current for the whole frame, and at fast that uses up
   its range within about 0.6 ms. The sequencer now sets the exposure. Between frames the reset slot
   repeats with the photodiode reset closed, a frame is started by frame_start, and the reset opens
   3.0 us + 8 us x exposure before the frame is taken (3.96 us before the col_cur sample until the hold
   banks), so the leak acts over the exposure alone. The
   frame bench runs a pixel over two real frames. Its row holds the column range left above a dark
   pixel at the read to at least 1.30 V, the 1.28 V that the events pattern uses below a 20 mV top
   margin. At fast the range left falls with the exposure (schematic, plain ngspice runs of the frame
   bench at fast with signoff's corner header, on the tree committed as 193e07d):

   ========  ==========  =============  ==============
   exposure  T_exp (us)  dark drop (V)  range left (V)
   ========  ==========  =============  ==============
   28        228         0.341          1.418
   32        260         0.382          1.377
   36        292         0.421          1.338
   39        316         0.450          1.309
   40        324         0.459          1.2997
   ========  ==========  =============  ==============

   The bench runs an exposure of 32 rows, and the datasheet gives that as the longest at 85 C. The
   frame_range row reads 1.377 V at fast in the clean-clone run of 193e07d.

   The reverse current of the kit's dantenna model at 2.9 V is 0.354 nA at 27 C and 1.107 nA at 85 C
   for junctions of 10 um, 30 um and 60 um squares alike (plain ngspice runs of the diode alone). It
   comes from the breakdown terms of the area card darea in the kit's diode models (bv 11.64 V, ibv
   0.346 uA, nbv 48.9). The simulator takes ibv as an absolute current, so the knee sits at the same
   current for every area, and the emission coefficient of 48.9 stretches it into a tail of one decade
   in 2.9 V. Without bv and ibv the same card gives 0.2 fA at 27 C and 0.49 pA at 85 C for 900 um2.
   The card is marked as an initial model for the reverse direction, without statistics. The tail is
   therefore most likely a fit of the breakdown region carried 8.7 V below it and not the junction's
   leak. The design is still held to it, because it is what the kit simulates. The range row allows
   about 0.55 V of dark drop at fast, 0.29 pC into 520 fF, so the pixel tolerates a dark current of
   1.10 nA over an exposure of 32 rows and 35 pA over a full 8.2 ms exposure. A junction with the
   area terms alone would allow exposures up to the frame at every temperature.

Still scene flagged under steady light
   The stored frame was taken when store opened, at the end of the store slot's first half, 2 us after
   phi1 had sampled col_cur, and the photodiode kept integrating in between. A still scene therefore
   read D = +(2 us / T_exp) of the column signal, positive for a lit pixel (col_pre below col_cur),
   about 150 mV at 50 nA whatever the exposure. The benches drove the light in the integrate slot only,
   which hid it. The still_scene row, the whole circuit at tt with a steady 50 nA at the shortest
   exposure, read D = +161 mV and set Evt_high at all three strobed reads, while a dark pixel read
   +3.6 mV (``still`` by ``signoff sim`` on the tree committed as 8ca9846, extracted core).

   With one hold capacitor the frame cannot be stored at the col_cur sample, because col_pre must still
   show the previous frame in phi2. The opposite mux order (col_pre in phi1, col_cur in phi2, store at
   the strobe) inverts the amplifier's sign, so Evt_high, which flags the level above V_th,H, would flag
   a negative D. A column capacitor that copies col_pre before the store shares its charge with the
   buffer's input pairs (about 100 fF) and loses about 5% of D on 2 pF. The pixel now has two hold
   banks that take the frames in turn. The current bank's store closes with row select in the second
   half of the last integrate slot and opens 40 ns into the read slot, and phi1 samples that bank's
   line a phase later. The same capacitor then keeps the frame as the previous one of the next read,
   while the mux takes the other bank's line in phi2. Both frames pass the same switches, so the
   pedestal cancels and a still scene reads the banks' mismatch. The exposure now ends as the store
   opens, 3.0 us + 8 us x exposure after the reset opens. The still_scene row now reads +0.61 mV lit and
   +0.57 mV dark with no event, and a still frame of 32 rows in the frame bench +0.61 mV at fast against
   11.89 mV before (clean-clone run of b6f6f47). The mend was the first attempt.

Photodiode drained to ground after the read
   Under steady light the photodiode kept integrating from the store until its reset closed in the reset
   slot, 4 us later, so a pixel at the bottom of the column range fell through 0 V. At fast the up leg of
   the events bench stopped there with "timestep too small" at the photodiode junction, the model's step
   near 0.08 V, and in silicon the junction would inject into its neighbours. The photodiode reset now
   closes in the middle of the read slot, 920 ns after compensation opens, and stays closed until the
   next exposure starts, so the photodiode integrates only during its exposure and the first microsecond
   after the store. No line reads the photodiode any more, so the reset no longer waits for row select
   to open, only for the store and compensation switches.

Frames referenced to different supplies
   The hold capacitor was a pMOS gate capacitor on vdda and the photodiode reset to vdda and then
   floated against vss. A vdda sag after the exposure started moved col_pre by 0.985 of it and col_cur
   not at all. The photodiode now resets to vrst, a quiet 2.9 V reference pin, and the hold capacitor
   is a MIM capacitor (cap_cmim, 13.4 um x 13.4 um, 271 fF) to vss, linear over the held range where
   the pMOS capacitor moved from 287 to 278 fF. The reset pMOS keeps its well on vdda. D shift for each
   100 mV of a sag with a 10 ns edge through 1 Ohm, pixel and column with compressed frames, sag lasting
   past the read (schematic, plain ngspice runs of the deck that ``make supply`` runs, on the tree
   committed as 193e07d; the previous pixel from the tree of 6250fc2):

   ==============================  =====  =====  =====  ============  ==============
   sag                             tt     slow   fast   previous, tt  previous, fast
   ==============================  =====  =====  =====  ============  ==============
   just after the store            -0.23  -0.28  -0.12  21.5          20.9
   during the reset                -0.19  -0.28  -0.14  21.4          20.8
   just after the exposure starts  -0.43  -0.51  -0.33  98.5          98.4
   mid exposure                    -0.37  -0.44  -0.27  98.5          98.5
   just before the read            -0.19  -0.30  -0.02  98.8          98.9
   ==============================  =====  =====  =====  ============  ==============

   The worst instant is just after the exposure starts, when the photodiode first floats and couples
   to vdda through the reset pMOS well and the follower drain. The startup run puts its 50 mV sag
   0.46 us after the exposure of frame 8 starts and its recovery 0.46 us after that of frame 9, with
   the whole circuit on the same 1 Ohm source. There D moves by 2.83, 2.31 and 3.23 mV for each
   100 mV at tt, slow and fast (clean-clone run of 193e07d), several times the pixel's own figure. The
   startup run samples col_cur and col_pre 1 us apart on a supply that carries the whole circuit's
   current, and which part of the difference that explains was not measured. A reset level of 2.9 V leaves the dark column level at
   slow 0.444 V below vdda (transfer bench at slow, 2.556 V), with the column range reaching 1.070 V.

   With the two hold banks, steady light and the photodiode held in reset after the read, the same deck
   gives, at tt, slow and fast, -0.27, -0.35 and -0.18 mV just after the store, -0.27, -0.34 and
   -0.17 mV during the reset, -0.41, -0.50 and -0.31 mV just after the exposure starts, -0.39, -0.47
   and -0.30 mV mid exposure, and +0.30, +0.26 and +0.39 mV just before the read, when both frames
   already sit on their capacitors (``make supply`` on the tree committed as b6f6f47). That deck now runs at
   a reltol of 1e-6, because at 1e-4 its step error moved D by up to 0.2 mV, the size of the shifts it
   measures.

Store switch below the kit's narrowest
   The store switch was 0.15 um wide, under the 0.30 um that the kit's PCell draws for an HV nMOS. At
   0.30 um its charge doubles, and with the MIM capacitor the pedestal at fast went from -1.16 to
   -3.85 mV, the hold droop over 8.2 ms at fast from 0.78 to 1.60 mV, and the mean still-scene D of
   the pixel offset samples from 1.51 to 4.61 mV, with its sigma from 2.45 to 2.80 mV (30 samples at
   tt; the clean-clone run of 193e07d against that of 038285c). The sigma rose with
   the MIM capacitor and not with the switch (2.80 mV with either width), and over 100 seeds of plain
   ngspice runs it is 2.61 mV against 2.41 mV for the previous pixel. The events bench aims each frame
   from its own transfer curve, so the mean offset moves no event.

Frame bench measures named after nodes
   In the first frame bench a line ``let cur_dark = -99`` replaced the saved vector of node cur_dark,
   so every measure of that node failed and kept its sentinel. Measured values are now named apart from
   every node. The bottom pixel of the same bench first sat at 0.6 V, where col_cur still followed the
   photodiode with a slope of 0.23 at fast. Its light now folds back below 0.45 V and then 0.4 V, and
   the slope between the two reads (0.03 at fast against a follower gain of 0.82) shows the flat bottom.

Column bias line without its load gates
   The column's bias line vbn carried 150 fF for 64 load gates and the line. The 63 idle pixels' loads
   have their drains pulled to vss, so each adds its whole channel, about 29 fF for 3 um by 2 um, and
   1.8 pF in all. The column now repeats the load as a kit device with m of 63 on vbn, beside 250 fF for
   2.5 mm of metal2. The pixel offset sigma went from 2.80 to 2.68 mV and its mean from 4.61 to 5.06 mV
   (``pixel_offset`` by ``signoff sim --samples 30`` at tt), and the hold droop at fast from 1.60 to
   1.54 mV (``hold``), both on the working tree of 0ab5456.

Photodiode stopped the simulator near 0.1 V
   The same model has a step in its leakage near 0.08 V, and a photodiode drained that far stops the run.
   Every bench keeps the photodiode above 0.4 V.

Large pedestal on the held level
   With the store switch on the follower side and the compensation switch on the hold side, col_pre
   sat 6 to 11 mV low. The switches were swapped: store, a minimum-width switch, is on the hold side and
   opens first, so the charge of the compensation switch never reaches the hold node. The pedestal is
   now -1.3 to -1.4 mV with a 270 fF hold capacitor.

Hold droop read on a settling line
   The hold bench compared col_pre 4 us and 3 us after row select closed, while the column's
   source-gate filter was still recovering and the lines drifted by about 0.6 mV/us, so most of its
   1.52 mV at fast was the line and not the hold node, which drooped 0.16 to 0.24 mV. The bench now reads
   the held bank's line at the strobe of its own frame and again at the strobe of the next, with row
   select closed for the same time before both, and it keeps the other bank written every frame through
   the shared middle node. It reads 0.413 mV at fast (clean-clone run of b6f6f47, schematic).

Failed operating point faked a hold droop
   In 4 of 10 mismatch samples of the hold bench the operating point failed, and the floating hold node
   was left on a leak of a few pS, which read as 173 mV of droop. The hold bench starts with every switch
   closed.

Long switches leaked more
   The plan asked for long-channel store and compensation switches. With the held level above 0.3 V both
   open switches have a negative gate-source voltage and leak only through one junction, a few fA, while
   a 1 um switch at zero gate-source voltage leaked 200 fA at fast and 85 C. The switches are 0.45 um
   long, and the droop at fast over 8.2 ms is 0.19 mV.

Mux moved on the sampling edges
   Switching the mux on the very edge at which a column line is sampled shared 5 mV of charge with the
   buffer input. The sequencer moves the mux 40 ns after each sampling edge and 40 ns before the next.

Pixel offset above 3 mV
   The still-scene D had a sigma of 3.70 mV over 30 samples at typical, against the 3 mV row. Column
   sources four times larger left it at 3.72 mV, so the two column follower inputs of the pixel, 8 um by
   0.5 um each, set it. They are now 12 um by 0.75 um, with the same w/l, so they stay in weak inversion
   at 8 uA and the line levels move by less than 30 mV. The sigma is 2.45 mV and the mean 1.51 mV
   (``pixel_offset`` by ``signoff sim --samples 30`` at tt, at 0a347bd).

   The inputs cannot simply be made larger, because the 63 idle rows repeat them on each column line,
   and in the worst case every idle channel is inverted. The selected follower pulls a line down, but
   only the 8 uA column source pulls it up. When a dark level is stored after a bright frame, col_pre
   must rise by up to 1.8 V while store is closed (0.92 us), and the part of that rise still left when
   store opens couples through the follower gate into the hold node. The stored level then reads high
   in the next frame, so a still pixel reads a negative D. Inputs of 16 um by 1 um gave 1.90 mV of
   sigma but left up to 60 mV on the hold node, more than the 40 mV of D that trips an event at gain
   ten:

   ================  ==========  =========  =====  =====================  =====================
   inputs            gate area   line load  sigma  error, 1.4 V step      error, 1.8 V step
   ================  ==========  =========  =====  =====================  =====================
   8 um x 0.5 um     4 um2       1.65 pF    3.70   0.2 mV at most         0.2 mV at most
   12 um x 0.75 um   9 um2       3.10 pF    2.45   0.1 mV at most         0.3 mV at most
   14 um x 0.875 um  12.25 um2   4.03 pF    2.13   0.1, 0.4 and 1.1 mV    6.3, 12.9 and 19.0 mV
   16 um x 1 um      16 um2      5.10 pF    1.90   9.6, 14.1 and 19.9 mV  42.6, 52.6 and 60.3 mV
   ================  ==========  =========  =====  =====================  =====================

   Every row has the 400 fF wire estimate. The sigma is in mV from ``pixel_offset`` at tt, and the line
   load is the capacitance of col_pre at 2.2 V in an ac run of the column alone. The error is the change
   of col_pre - col_cur between a dark frame stored after a dark one and a dark frame stored after the
   brightest (450 nA and 600 nA of photocurrent, 1.4 V and 1.8 V of step at the column), at slow, tt and
   fast in turn, from copies of the transfer deck run with plain ngspice. The 12 um by 0.75 um inputs are
   the largest of these whose line settles at every corner. A smaller offset needs more column current,
   not more gate area.

   The inputs take 18 um2 of gate in each pixel against 8 um2 before, about 2% of the 900 um2 photodiode
   in a pitch of about 39 um (2.5 mm of column over 64 rows), and add 1.5 pF to each column line. The
   estimate for the wire and the follower wells on each line went from 400 to 450 fF for the larger
   wells. At tt the dark level on the column rose from 2.812 to 2.839 V, the follower gain from 0.829 to
   0.831 and the lowest col_cur with 90% of that gain from 0.981 to 1.003 V, and the photodiode stays at
   518.7 fF (``transfer``). An ac run puts the selected hold node at 287 fF against 286 fF before,
   because the follower bootstraps most of its gate. The hold droop at fast went from 0.45 to 0.78 mV
   (``hold``). A copy of that deck with the hold node saved shows that the hold node itself moves 0.14 mV
   (0.09 mV before). The rest is a change of col_pre at the same hold level between the read just after
   the store and the read 8.2 ms later, after the line has sat at vdda, and it grew with the new inputs.
   The noise at gain two fell from 344.4 to 336.3 uV at tt and from 388.7 to 378.6 uV at fast
   (``noise``), mostly in the part sampled on C_in as phi1 opens, which holds the noise of the column
   lines. The events pattern at tt still has no pixel wrong, with 64.4 mV as the smallest large D and
   14.3 mV as the largest small one (``events``). These runs are by ``signoff sim`` at 0a347bd and, for
   the figures before, at af4725c.

   With the two hold banks the still-scene D is taken between the banks' lines, and its sigma over the
   same 30 samples is 2.02 mV, mean 0.25 mV (clean-clone run of b6f6f47).

Buffer
------

Noise spread to 100 MHz
   Compensating into the cascode sources of the summing stage gave 70 degrees of margin but left the
   output noise flat to about 100 MHz, about 300 uV rms in total. Plain Miller capacitors of 0.5 pF,
   each behind a 16 kOhm zero resistor (a MOS in triode), bring the integrated noise to 190 uV at
   typical.

No operating point for the buffer
   Gmin and source stepping failed with NaN on ib. Three causes were found by bisection: an rppd
   resistor as the zero resistor, the bulk of the pMOS pair and current switch tied to their common
   source, and filter capacitors on the cascode bias nodes. The zero resistor is a MOS in triode, the
   bulks are at vdda, and the filter capacitors were removed.

Slew rate below the plan
   The input pairs must stay in weak inversion to hold their gm within 15% over the range, which ties
   the slew rate to the unity-gain frequency at about 1.8 per volt. The buffer slews at about 9 V/us,
   not 20 V/us, so slewing takes 250 ns of the 294 ns settling at slow.

Low margin at fast and cold
   At fast and -20 C the margin was 57.5 degrees with a 14 kOhm zero resistor. 16 kOhm gives 62 degrees.

Stability against a stand-in load
   The buffer's stability deck loaded the buffer with the input array of the amplifier and a 6.7 kOhm
   resistor to an ideal 0.9 V source in place of the inverter in auto-zero. The deck now loads it with
   the amplifier itself in phi1 at gain ten, its switch gates held at the rails through 2 kOhm as in the
   settling deck, and the loop is still broken at the buffer's own feedback input. The least margin is
   64.2 degrees at fast against 64.9 with the stand-in, and 70.9 and 78.2 degrees at tt and slow
   (``stability`` by ``signoff sim`` on the working tree of 0ab5456, extracted buffer and amplifier).

Stability bench at half bias
   The first stability deck fed both buffer copies from one ib node, so each ran at 1 uA. Each copy has
   its own bias source.

No operating point for the extracted buffer
   Magic writes each finger as a device of its own, 127 MOS devices in the extracted buffer against 42
   in the schematic. With that netlist the operating point of the buffer alone, in unity feedback at
   ten input levels from 0.3 to 2.85 V, failed gmin and source stepping at 4 levels at tt and 8 at slow
   and was found only by ngspice's transient fallback, while the schematic converged at every level.
   With ``set ngdebug`` each failure read ``node ib is nan``: ib is the first node of that deck, and as
   in the transient stops (whole circuit, above) the whole Newton solution had turned NaN in a step of
   the homotopy, after which every retry stayed NaN. The failure does not belong to one device. With
   the fingers of a single group left apart and the rest merged, 5 of the 21 groups gave a fallback at
   one of the levels 1.2, 1.5, 1.8 and 2.85 V, a different one each time, and with every group apart
   all four levels fell back. The merged netlist also falls back at one level in two of three
   shuffled device orders. So the homotopy runs close to such a step in any case, and a netlist of
   three times as many instances meets it far more often. Nodesets from a schematic run, a shunt of
   1e10 to 1e12 ohm and a larger gmin did not help.

   ``make extracted`` therefore runs ``signoff extract`` on both drawn cells and merges the fingers of
   each device again (scripts/merge_fingers.py) into build/merged/, and signoff/events.toml simulates
   that netlist through its ``extracted`` key. The merge adds up w, ng and Magic's junction areas and
   perimeters (swapping them for fingers drawn the other way round), drops the shorted dummies, as LVS
   does, and keeps every wiring capacitance. The buffer alone then converges by gmin stepping at every
   level and corner. The stability deck still needs the transient fallback at fast for its 1.5 V
   level, where the schematic buffer converges, so it keeps its 10 ns fallback steps (optran), as the
   range deck of the buffer's own configuration does on Magic's netlist as written.

Offset at gain two
   At gain two the trip points had a sigma of 3.62 mV (Evt_high) and 2.90 mV (Evt_low) over 30 samples
   at typical, against the 3 mV of the project rows, while gain ten gave 0.87 and 0.63 mV (clean-clone
   runs of 038285c and 882ac4d). The offset bench holds tp_pre at 1.4 V, where the input pairs hand over,
   so at gain two the frames reach the buffer about 200 mV apart and pass it on different mixes of the
   pMOS and nMOS pairs, and the double sampling keeps the change of the buffer's offset between the two
   levels. A dc sweep of the schematic buffer alone in unity gain over the same 30 seeds gave a sigma of
   2.09 mV for that change from 1.4 to 1.6 V and 0.31 mV from 1.4 to 1.2 V. Sweeps with the mismatch of
   one group of devices made negligible pointed at the input pairs and the nMOS mirror of the folded
   stage, whose current goes from about 4 to 14 uA across the handover.

   Three buffers were tried first. Pairs and mirror of four times the area brought the change to
   0.98 mV but left 49 degrees of margin at fast. Both pairs at twice the length with a larger mirror
   gave 1.28 mV and 3.59 mV at gain two, but the operating point of the phi1 noise deck then failed at
   typical. The nMOS pair alone at twice the length (40 um by 2 um), a 6 um by 2.4 um mirror and
   0.54 pF Miller capacitors gave 1.46 mV in the sweep and 3.79 and 3.21 mV at gain two (``offset`` by
   ``signoff sim --samples 30``, schematic, on the two-deck bench), at the cost of settling, margin and
   noise. The buffer kept its size, because over the samples both trip points followed the rest level
   at the comparator inputs, with a sigma of 4.9 mV at both gains (correlation 0.98 between them), which
   gain two divides by only about 1.97 on its way back to the column lines.

   That rest level is set by the shift follower. Its shift is the source-gate voltage of xmf at the
   current that xms copies from the bias cell, so a copy error moves the shift by Id/gm of xmf times the
   relative error, and the first cut ran xmf at 12 um by 2 um with an Id/gm of 167 mV. Each group's
   share was found on an operating-point deck of the bias cell and the follower alone, input at 1.1 V
   through 1 kOhm, over 300 seeds at typical, with the mismatch of every other device switched off
   through the kit's mm_ok instance parameter (sigma of the shift in mV):

   ======================  =========  ===========  ===========
   devices                 first cut  xmf 96 x 1   xmf 48 x 2
   ======================  =========  ===========  ===========
   xmb0, xmb1              3.69       0.66         1.04
   xref, xsink             3.10       0.54         0.86
   xmb2, xms               1.96       0.37         0.58
   xmaster, xout_shift     1.34       0.24         0.38
   xmf                     0.98       0.54         0.49
   all devices             5.25       1.08         1.55
   ======================  =========  ===========  ===========

   Every pair of the chain now has four times its first area at the same w/l, which keeps gm/Id and
   halves the copy error, and xmf runs in moderate inversion. The bias cell's other outputs have the
   master's size, so their currents follow it (2.105 uA against 2.089 uA before, from the longer
   reference pair). Two followers were run through the offset bench (``signoff sim --samples 30`` at tt,
   schematic follower, bias and comparators, extracted buffer and amplifier, on the tree of a5ab684
   with the new cells). Sigmas in mV at the column lines, the rest level in mV at the comparator inputs:

   =================  =========  =========  =========  =========  ==========  =======
   xmf                high, ten  low, ten   high, two  low, two   rest, two   samples
   =================  =========  =========  =========  =========  ==========  =======
   12 um by 2 um      0.87       0.63       3.62       2.90       4.9         30
   96 um by 1 um      0.470      0.317      2.738      1.113      0.999       27
   48 um by 2 um      0.435      0.355      2.536      1.339      1.573       28
   =================  =========  =========  =========  =========  ==========  =======

   The missing samples stopped at 9 us (see the entry on stops at the first search strobe), and run
   through with a 5 ns longest step they complete the sets to 2.617 and 1.110 mV, and 2.539 and
   1.296 mV. What remains of Evt_high at gain two is mostly the buffer's handover, which does not follow
   the rest level (correlation -0.03 over the samples). The design keeps xmf at 48 um by 2 um (Id/gm
   94 mV, shift 0.79 V at tt), because the 96 um by 1 um follower puts the comparator inputs too low for
   their decision time (next entry). These are the first and second attempts on the follower chain,
   and the first meets both rows.

Comparator inputs lowered by the follower
   A follower in moderate inversion shifts less, so the rest level at the comparator inputs moved from
   2.06 V to 1.88 V at typical, and the bottom of the amplifier's range reaches the comparators at
   1.18 V at fast instead of about 1.36 V, where they decide more slowly. Decision times from the
   decision bench (1 mV overdrive, worst of its three input levels, single runs), in ns:

   ==================  ======  ======  ============
   xmf                 slow    fast    fast_hot_low
   ==================  ======  ======  ============
   12 um by 2 um       5.3             7.53
   96 um by 1 um       7.11    11.45   10.90
   48 um by 2 um       6.26    9.32    9.12
   ==================  ======  ======  ============

   The decision row was judged at slow only, on the belief that the decision is slowest there, but it is
   slowest hot at the bottom of the range, so the row now holds at every corner. With the comparator's
   wire estimates the 48 um follower gives 6.57 ns at slow and 9.64 ns at fast (``decision`` by
   ``signoff sim`` at 7b7d2ae with the follower merged). At slow, with the amplifier at the top of its
   range (1.7 V), xms keeps 0.42 V across it against a saturation voltage of 0.15 V, where the first cut
   lost saturation above 1.7 V. The wider gate loads the amplifier output, and the amplifier's margin
   at fast fell from 81.0 to 72.4 degrees (``stability``).

Offset thresholds from the gain-two rest level
   The offset bench prints two rest levels. The gain-ten one is read at 6.995 us, in the first period
   after power-up, while the amplifier output still rises (35 mV over the last 0.7 us of that period).
   The gain-two one is read after the gain-ten searches and agrees with the rest level implied by the
   trip points at both gains. The thresholds now follow the gain-two rest level of the nominal run at
   typical, 1.88116 V, and the decks that held the old rest level use 2.28 V and 1.48 V.

Stops at the first search strobe
   Five offset samples stopped with "timestep too small" at exactly 9 us, the strobe of the first
   bisection step at gain ten (samples 9, 12 and 19 with the 96 um follower, 23 and 25 with the 48 um
   one). Every step after the last accepted point, from 0.2 ns down to 2.5e-20 s, gave NaN at every node.
   The nominal deck cut after 9.5 us stopped at 7 of 25 threshold levels with the 96 um follower and at
   none of 11 with the first cut, and with the first cut and vref lowered to 0.8 V, which puts the
   comparator inputs where the new follower puts them, at 4 of 10. So the stop follows the comparators'
   input level. Impact ionization switched off in a diagnostic copy of the kit's models, in the
   comparators' pair and tail, latch, strobe chain or the level shifters alone, removed it. This is the
   stop of the entry on the strobe edge of the unloaded comparators: those runs had no wire estimate
   inside the comparator. With the estimates in place all 30 samples of the 48 um follower ran through
   at the bench's 20 ns longest step, and gave 0.31 and 0.33 mV at gain ten and 2.40 and 1.29 mV at gain
   two (``offset`` by ``signoff sim --samples 30`` at tt on the cells of a5f2eec). With the auto-zero
   dummy at 0.34 um, samples 16 and 19 of the clean-clone run of 3cf4bf7 stopped in the same way at
   9 us, so the estimates do not remove it. The stop comes after the last accepted point at every step
   size, which points at the state that the long steps before the strobe leave, and reruns of every
   stopped sample at a 5 ns longest step went through. The offset deck now holds its longest step
   to 5 ns, as the whole-circuit decks do, at about 20% more CPU a sample. Which device turns the
   solution into NaN was not found.

Devices over the kit's largest size
   The kit's PCell table gives 10 um as the largest w and l of an HV device. The follower's filter
   (24 um by 20 um in two fingers) was over it and is now 48 um by 10 um in six fingers, and the column's
   filter the same. The pixel's column follower inputs and their idle copies on the lines, 12 um in one
   finger, now have two fingers of 6 um; the pixel offset sigma is 2.70 mV and its mean 4.02 mV
   (``pixel_offset`` by ``signoff sim --samples 30`` at tt at a5f2eec). In the drawn cells the
   amplifier's filter (24 um by 20 um), the buffer's input pairs and switch (12 um fingers) and its
   cascode diode (24 um long) are still over it, and come within it when those cells are redrawn.

Amplifier and comparators
-------------------------

Operating point of the phi2 noise decks at fast
   With the extracted amplifier, the operating points of the phi2 noise decks failed at fast once the
   source that moves the output to its 1.1 V rest level was set (gain five, and two in an earlier
   run). The transient fallback then stopped with "timestep too small", because it cannot settle the
   1e9 H inductor that gave x its dc path. Removing only the extracted junction areas of the auto-zero
   dummy (1.15 um2 and 12.8 um on its x side, 0.12 um2 in the schematic) made the deck converge, so
   this is again a homotopy close to a NaN step rather than a fault of the cell. The dc path of x is
   now a transconductance of 1 uS that pulls x to the output plus the shift, with both controls passed
   through a low-pass near 1e-10 Hz. It sets the same operating point and injects nothing in the noise
   band, and unlike the inductor it is a plain conductance to the homotopy, which then converges by
   source stepping. At tt the estimate is 345.8 uV with either dc path. With the sign of the
   transconductance reversed the deck converged at tt to a second solution with the output at 3.1 V,
   so the noise bench fails when the rest level is not 1.1 V.

Lower gain at five and two on the extracted amplifier
   Through the gain pins at tt the extracted amplifier gives 4.881 and 1.970 where the schematic gives
   4.980 and 1.997 (`gain_pins`, one run each), errors of 2.39% and 1.48% against 0.40% and 0.16%.
   The extraction holds 3.7 fF from plate2 and 6.1 fF from plate3 to x, which add to C_fb when a group
   is selected, against 15.7 fF from the input to x. Both rows stay within 6%.

Floating bias pin
   The amplifier's bias diode first sat on an internal node, so ib floated. It now terminates on ib.

Comparator kickback decided the wrong way
   With the input pair's gates on the pins, the strobe pulled the shift-follower output down by 0.8 V
   and a 23 mV input was decided the wrong way. Both inputs are now sampled onto 150 fF, and the sampling
   switches open about 1 ns before the tail turns on, so the charge of the input pair comes from the
   capacitors.

Injection offset of the sampling switches
   The sampling switches then left a systematic offset above 1 mV. Minimum-size switches on 150 fF bring
   it to 0.1 to 0.3 mV.

Comparator offset sigma of 4.9 mV
   Turning mismatch off device by device showed that the input pair and the latch both matter. A
   current-limiting tail, a 40 um / 1 um input pair and 8 um / 1 um latch devices bring the sigma to
   2.1 mV at the rest level, at the cost of decision time (up to 7.9 ns, inside the 10 ns budget).

Release kick on the shift follower
   Reconnecting the sampling switches while the tail was still on disturbed the follower output by
   0.3 V. The switches are driven by a NOR of the strobe and the tail clock, which leaves about 0.2 V
   at the start of phi2, settled long before the strobe.

Rest level off by the auto-zero injection
   With a half-size dummy on the auto-zero switch the rest level sat 6 mV high. A 0.36 um dummy kept it
   within 1.2 mV of vref at every corner, but only with phi1 and phi1_n switching at the same instant
   from ideal sources.

Auto-zero dummy ahead of its switch
   In the level shifter the rising output leads the falling one, so phi1_n rose about 1.6 ns before
   phi1 fell. The dummy then took its charge from the amplifier output through the closed switch, and
   cancelled nothing. With the phases driven through the level shifters (logic-level sources with 2 ns
   edges through 500 ohm, the rest bench's drive since), the extracted amplifier rested 8.8, 9.4 and
   8.9 mV below vref at tt, slow and fast, against 3 mV in the amplifier rest row.

   The dummy and plate1's pMOS reset switch are now driven by a complement cell beside the amplifier,
   an inverter at vdda whose input is phi1 itself, so the dummy turns on only after the switch has
   opened, whatever the drive. The cell sits in the amplifier's wrapper, so every bench gets it. Its
   width was then tuned on the same drive (extracted amplifier, rest level at the end of phi2 in the
   fifth period):

   ==========  ======  ======  ======
   dummy       tt      slow    fast
   ==========  ======  ======  ======
   0.30 um     +7.0    +3.9    +10.4
   0.36 um     +2.2    +0.5    +3.5
   0.38 um     +0.5    -0.6    +1.2
   ==========  ======  ======  ======

   The dummy was drawn at 0.38 um, and ``signoff run signoff/amplifier_loop.toml`` on the working tree of
   cde2894 gave 0.72, 0.21 and 1.27 mV at tt, slow and fast. The larger shift follower then loaded the
   amplifier output and moved the level to -3.22, -1.97 and -4.74 mV (clean-clone run of c8d2f3a), and
   0.41 um made it worse, so the dummy is now 0.34 um, which gave 0.02, 0.23 and 0.18 mV in the same
   configuration's run on the working tree after c8d2f3a.

Cascode bias and currents differ from the plan
   The nMOS cascode gate sits near 1.2 V, not vdda/2, because its source must stay near 0.3 V for the
   output to reach 0.5 V. The amplifier draws 20.5 uA and the follower 11.5 uA, against 12 and 8 uA
   in the plan, and the whole circuit draws 109 uA at typical.

Noise above the limit
   The first noise estimate at typical is 512 uV rms at gain ten and 581 uV at gain two, against the
   specification's 400 uV. The largest parts are the noise frozen on C_in when phi1 opens (350 uV,
   buffer and auto-zero), the phi2 noise at the comparator input (290 uV at ten, 391 uV at two) and the
   two column lines (174 and 158 uV, integrated over their own bandwidth, so an overestimate). The
   buffer alone gives 190 uV against the 150 uV it was given. This is the first recorded attempt on
   the noise row.

Bias noise through the current sources
   The device listing of the noise runs (the summary of ngspice's noise command) showed that about
   two thirds of the phi1 sample and of the phi2 noise came from the bias chains, not from the signal
   path. The noise of the bias generator and of each block's own mirror reached the gate of the
   amplifier's current source (xm4), the shift follower's source and the column sources, and went on
   to x and to the comparator inputs at the full bandwidth of the bias nodes. Each of those gates is
   now fed through 220 squares of rhigh (357 kOhm at tt) and held by about 2 pF of pMOS capacitance to vdda. An ac run of
   the filter alone, with the pMOS at the follower's gate bias, puts the corner at 239 kHz at tt, 193 kHz
   at slow and 339 kHz at fast (an earlier estimate of 130 kHz was wrong by a factor of two). This is
   the second recorded attempt on the noise row.

   The bench was corrected at the same time. The column lines are now driven by the pixel and column
   in the phase runs, so their noise reaches the sampled nodes through the mux and buffer bandwidth,
   instead of being counted once more over the lines' own bandwidth. The phi2 noise is taken across
   each comparator's two sampling capacitors, which holds the sampling switches' kT/C, so the kT/C of
   150 fF is no longer added a second time.

Pixel trip points moved by the bias filters
   With the filters in place the pixel-path trip points of the test-pin bench at typical moved by
   about +1.3 mV against the test-pin ones, which had not moved (0.07 mV apart before). While a row
   was idle the column line sat at vdda, the amplifier in phi2 railed its output, and the drain of
   its current source went to vdda. That kicked the filtered gate by about 10 mV, and the gate was
   still recovering (about 1 us) between the end of phi1 and the strobe, so the inverter's trip point
   moved within the read. The shift follower's source saw the same kick from its railing output.
   Runs with one filter removed at a time showed both contributions, of opposite sign. The sequencer
   now holds the amplifier in phi1 from the slot after the read until phi1 opens in the next read,
   so the output rests at the trip point and the filtered gates stay within 0.1 mV.

Offset runs stopped at an idle column line
   Two of 30 mismatch samples of the offset bench stopped with "timestep too small" at a column line
   that was driven only through 10 kOhm, and after the lines were given their 400 fF of line
   capacitance three samples still stopped at other nodes. The test-pin bench also stopped once at typical,
   at the corner diode of the photodiode. Both benches then ran through a deck runner that repeated a
   stopped run with a shorter print step. That repeat was removed once the cause of the stops was found
   (see the entry on long steps on slewing nodes).

Whole-circuit runs stopped at the photodiode
   The events pattern stopped with "timestep too small" at the photodiode, 300 ns after the row select
   closed, at a time that moved with the print step and the tolerances. Printing the last time points
   before a stop showed the switch gates and an idle column node alternating by 0.1 mV from one point to
   the next, the ringing of trapezoidal integration. The benches use trapezoidal integration with reltol
   of 1e-4 and a gmin of 1e-15, and the whole-circuit driver repeats a stopped run with a print step of
   40 ns and then 30 ns, and last with gear integration. In the sign-off run the events bench needed the
   third try at typical and the second at slow, and the test-pin bench at typical stopped on its first
   two tries. Gear integration ran the first 150 us of the typical pattern without a stop but takes
   about 40% longer and has not been run over a whole bench.

   A damped trapezoidal rule (xmu of 0.45 in place of 0.5) makes stops rarer but does not end them.
   The test-pin run at typical that had stopped at 50 ns and again at 40 ns ran through on its first
   try with it, while an xmu of 0.49 still stopped, at 220 us at the photodiode. In the clean-clone
   sign-off run with xmu of 0.45 the events pattern at typical and one of 30 offset samples still
   stopped once and ran through on a repeat. Every trapezoidal bench runs with xmu of 0.45, the short
   whole-circuit decks (timing, current and gain pins) went through the repeating deck runner as well.
   The repeats were removed later, when the stops were traced to long steps on slewing nodes.

Comparator decision noise
   The noise estimate holds the latch's own noise at the decision. The high comparator is run behind
   the shift follower at the rest level, and its trip point is found by bisection, judged on the second
   of two decisions 200 ns apart. A decision at the trip point gives the bias of every latch node at
   instants 0.5 ns apart, from 1 ns before the tail turns on to 2 ns after the latch nodes have split by
   0.5 V (6.0, 6.5 and 6.4 ns at tt, slow and fast). At each instant .noise, with the latch nodes held
   at that bias, gives the density of the difference of the two drain currents of the input pair. An
   S-curve then runs with seeded white noise currents that follow this density through the decision,
   50 ps a sample, into the two drains. The sigma of a normal fit by maximum likelihood is the decision
   noise at the comparator input, referred to the column lines through the path gain of each setting.

   The S-curve has 112 decisions, 14 at each of eight levels 0.5, 1, 1.5 and 2 units either side of the
   trip point, where the unit is 0.6 of the density estimate of the entry on the long S-curve. The
   levels then lie at about 0.5 to 2 sigma, where a decision tells most about sigma, and the fit finds
   its own centre. The standard error is about 15%, which moves the gain-two total by about 3 uV at
   fast. The noise and model benches each run this method with the same seed, and both gave 167.7,
   147.4 and 193.8 uV at tt, slow and fast, with standard errors of 24.5, 21.4 and 28.0 uV (noise and
   model benches on cde2894 with the method in place, extracted buffer and amplifier).

   The method before this one ended its noise window 3.49 ns after the strobe, while at fast the latch
   nodes stay within 0.1 V of each other until 5.9 ns, and it took one density, that of halfway through
   the integration (5.06 pA/rtHz at fast, where the density rises to 6.4 pA/rtHz while the nodes are
   balanced and to 10.8 pA/rtHz as they split). Its trip point came from the first decision after the
   operating point, which sees the input about 0.19 mV away from the later ones, and its outer levels
   lay up to 5 sigma out, where a decision tells nothing about sigma.

Memory of the S-curve decisions
   With decisions 100 ns apart the sampling capacitors had not settled, and a decision at 0 mV saw
   1.27 mV across them after one at +2 mV and -1.05 mV after one at -2 mV, against 0.50 mV with
   decisions 200 ns or 2 us apart (noiseless runs at fast). The S-curve makes a decision every 200 ns.
   In the long S-curve of the next entries, the fitted centres after a flagged and after an unflagged
   decision lie 2.3 uV apart, a likelihood-ratio statistic of 0.01 against 3.84 at 5%.

Sampled noise of the unselected feedback plates
   At gains ten and five the phi1 sample left out the unselected feedback groups, whose plates sit on
   vref in phi1 and stay on x. The charge on x is frozen when the auto-zero switch opens, and in phi2 the
   unselected plates stay on vref while the selected ones move to the output, so every plate's phi1
   noise enters the frozen charge alike, and the sample no longer depends on the gain. Taken alone the
   unselected plates add 81.1 uV at ten and 64.8 uV at five, but their noise also reached x through
   their capacitors and was already in the inverter-input term, which their own terms cancel. The sample
   at fast therefore fell from 291.1 to 275.5 uV at ten and from 286.1 to 275.5 uV at five (a phi1 noise
   run at fast with both sums side by side). The noise bench on cde2894 with both changes gave, in uV at
   the column lines:

   ============  ==========  ==========  ==========
   gain          tt          slow        fast
   ============  ==========  ==========  ==========
   ten           280.6       246.3       324.8
   five          289.3       253.4       335.1
   two           330.1       288.1       383.0
   ============  ==========  ==========  ==========

Rest level of the phi2 noise runs
   The phi2 noise decks gave the floating amplifier input its dc path from x to the output, so the
   output sat at the inverter's trip point, 0.894 V, instead of the 1.1 V rest level.
   A source in that path now moves the output to 1.1 V in two corrections of the operating point.

Amplifier layout coupling
   In the first layout the filtered source gate of the amplifier ran beside phi1 under the array
   (12.8 fF), which moved the rest level by 104 mV. The bus was reordered so that vdda shields the
   filtered gate, the drive wires were moved away from x, and the TopMetal1 plate over the array is
   cut over the bottom-plate channels, which halved the coupling of the second and third feedback groups
   to x.

Sequencer
---------

The sequencer is judged by the logic bench (the reset test and the self-checking bench around the
real-number model, both in Icarus) and has not been changed for it.

False event at the first read after a reset
   At power-up the hold node keeps whatever the supply ramp left on its capacitor, and after a reset
   inside a frame it keeps an old frame, yet the first read after release was strobed. The startup
   run shows the size of it at tt: frame 1 after power-up reads D = 1.076 V. The sequencer now strobes
   only a read whose hold node was stored since the release. A primed flag is cleared by the internal
   reset and set by the store slot, so the first read after release is never strobed and the second
   one is. The release comes through the reset slot, so the photodiode reset always ends at the same
   point of the frame, and the first store after release carries a full exposure. The logic bench
   gives every first read after a release a D that would set an event, and the planted fault without
   the primed flag fails it.

Photodiode reset closed before store opened
   rst_n closed the photodiode reset through one gate, while store and compensation opened only after
   the slot register had reset and the decode had followed, so a reset inside the store slot pulled
   the hold node toward the reset level. The photodiode reset within rst_n is now a pulse once a period,
   from the rise of clk_d2 after a rising clk edge that found the internal reset asserted. The first
   such pulse comes at least the delay of clk_d2 after rst_n falls, while store and compensation open
   as the slot register resets. The flag that arms the pulse has no reset and is unknown until the
   first clock edge. It is gated by the taps, which are low until then, so no output is unknown in the
   reset test. The startup run measures 1588 ns from compensation opening to the photodiode reset
   closing at tt, with rst_n falling 0.42 us into the store window.

Release near a clock edge
   rst_n was timed as an input released 100 to 700 ns after clk_d2 fell, so a release elsewhere in the
   slot could break recovery at the slot register. The release now passes a two-stage synchroniser on
   the fall of clk_d2, and the flow times the synchroniser's output as the reset of every other
   register. rst_n carries no timing. The benches release it 0.3 us into a slot and the logic bench
   at four other instants, among them 1 ns before and after the fall of clk_d2.

Lines swapped at a reset
   With the two hold banks the bank register and its copy for the previous-frame window were first
   cleared as rst_n fell, so a reset inside a window of bank b dropped one line and joined the other at
   the same instant. Both registers now clear only at their own clock edges, while their windows are
   shut, and the column lines stay off the mux from rst_n falling to the first rising edge after the
   release. The logic bench checks break before make inside the reset window too, and a planted case
   with the asynchronous clear fails it.

Test pin moved the mux without a break
   The test pin reaches the mux enables through gates alone, so a change of test inside a mux window
   drops en_cur and raises en_tcur (or the col_pre pair) at the same instant, and for the overlap of the
   level shifters the column line is joined to the test pin. The logic bench showed it on the unchanged
   sequencer with test changed 400 ns into a mux window of the integrate slot: en_tcur rose at 123.438 us
   with en_cur low for 0 ns, and en_cur rose at 169.438 us with en_tcur low for 0 ns, against 10 ns
   for break before make, at both tap settings. Test is a static pin set by the test station, so the bench
   changes it only between the windows (from the rise of clk_d1 to that of clk_d2), and the case is
   not covered by any row. A register on test clocked where no window is open would remove it.


Sequencer flow
--------------

Delay buffers on clk_d1 choked the router
   In the first run of the stock flow the clock tree builder inserted 499 delay buffers on clk_d1, the
   core grew from 12% to 90% utilization, and the detailed router stopped at about 3,000 violations.
   The sequencer gates clk with the taps (phases, mux enables, pixel switches), so the tree builder
   balances the latencies of the trees that meet at those gates. 499 buffers of about 60 ps make up the
   30 ns start of clk_d1's waveform, so the balancer took that offset for latency (inferred from the
   count). The option -delay_buffer_derate 0 left the count unchanged. The trees are now built with
   -no_insertion_delay, which inserts no delay buffer, and the router ends with no violation after
   three iterations.

Reset release checked against the next tap edge
   With rst_n timed from the falling edge of clk (200 to 800 ns after it), the recovery check of sel, a
   register on the falling edge of clk_d2, was taken against the tap's fall 60 ns after clk's and failed
   by 740 ns, although the release comes after that fall and is caught by the next one. The release is
   now timed from the falling edge of clk_d2 (100 to 700 ns after it), the same window, and the timer
   pairs it with the right edges: recovery and removal hold with 179.5 and 40.1 ns. Since the release
   passes a synchroniser (Sequencer, release near a clock edge), rst_n is a false path and the timer
   checks the synchroniser's output against each register instead.


Real-number model
-----------------

Model rest level from the block runs
   The first model bench took the rest level from the amplifier and shift follower driven from ideal
   phase sources, which gave 2.0599 V at tt while the core with its level shifters settled to 2.0505 V,
   because phi1_n rose 1.6 ns before phi1 fell (see the entry on the auto-zero dummy). The bench then
   took the rest level from the core's own trip run and placed the thresholds around it, so the rest
   level cancelled in the model row, which tested only the gain and the comparator offsets.

   The model's block run now drives the amplifier, follower and comparators through the level shifters
   from logic-level sources (2 ns edges through 500 ohm, supplies ramped from zero), reads the rest
   level at D = 0 5 ns before the fifth strobe, and then the gains from D = -30 and +30 mV at each
   setting. That rest level is the model's REST_V. The thresholds are placed 0.4 V either side of it
   before the transistor trip run starts, so a core that rests away from the blocks moves both
   transistor trip points against the model's and the row sees it. The trip run prints its own rest
   level for comparison.

   ========================================  ==========  ==========  ==========
   model bench                               tt          slow        fast
   ========================================  ==========  ==========  ==========
   REST_V from the block runs (V)            2.0604      2.1386      1.9725
   rest level of the trip run (V)            2.0603      2.1385      1.9719
   transistor trip points (mV)               +/-40.438   40.562,     +/-40.438
                                                         -40.438
   trip_error_mv (at most 4)                 0.016       0.072       0.028
   ========================================  ==========  ==========  ==========

   These are the model bench's figures on cde2894 with the new block run in place.

Decision noise checked by a long S-curve
   The noise bench's S-curve of 210 decisions gave 164.2 uV at fast and the model bench's density
   estimate 345.1 uV (both at cde2894), and with 345 uV the gain-two total at fast would have been
   409.7 uV. The density estimate takes the input-referred density of the pair halfway through the
   integration over a noise bandwidth of 1/(2 T), with T the 0.16 ns in which the drains fall from
   0.05 to 0.7 V below vdda, while the pair integrates until the latch nodes split, several
   nanoseconds later.

   The method of the comparator entry was run once outside CI at fast with 896 decisions, 112 at each
   of eight levels 75, 150, 225 and 300 uV either side of the trip point (seed 20270101). A probit fit
   with levels from 0.5 to 2 sigma leaves sigma a standard error of about 1/sqrt(0.43 N), 5% for 896
   decisions. Decisions flagged, from -300 to +300 uV: 10, 17, 27, 48, 71, 83, 99 and 101 of 112. The
   fit gives 219.3 uV with a 95% profile-likelihood interval of 198.5 to 247.3 uV, in 1216 CPU
   seconds. The interval holds neither the old S-curve's 164.2 uV nor the density estimate's 340.6 uV,
   so both benches now use the S-curve of the comparator entry, whose 193.8 uV at fast lies 0.8 of its
   standard error below the check. A density estimate corrected by a factor was not chosen, because the
   factor (0.65 from the check at fast, 0.55 and 0.54 from the benches at tt and slow) moves with the
   corner. With the check's figure the gain-two total at fast would be 386.6 uV, and 390.9 uV at the
   top of its interval.

   The model bench repeats the noise bench's runs, so its noise at each setting equals the noise bench's
   total. The S-curve of 112 centred decisions costs less than the 210 of before, and the noise bench
   took 166.8 to 168.1 CPU seconds a corner; the model bench took 287.5 to 307.3, about 2.8 CPU minutes
   a corner more than before for the S-curve and its longer block run.

Comparisons in ngspice's let
   The comparator deck's check of the decisions 1 mV either side of the trip point first used
   ``let flagged = decided > half``. ngspice reads ``>`` in a ``let`` line as a redirection of the
   output, so the vector was never made and the check compared nothing, with only a warning. The deck
   now uses ``gt`` and ``lt``.

Parameter values given to Icarus
   ``iverilog -P`` with a value that is not a number prints an error and still exits 0, and the
   parameter keeps its default. The model bench runs iverilog through Tcl's exec, which fails on any
   output to stderr, and the probability script checks stderr in the same way.


Crossings
---------

The shortest bench of each block was run once, outside CI, at the crossings of process, supply and
temperature that the three sign-off corners leave out. The run is ``make crossings``, on the schematic
with estimated wire loads, two simulations at a time. The hold droop row was run again on its own
(``signoff sim benches/crossings.toml hold`` at the five crossings) with the pixel's 12 um by 0.75 um
follower inputs; the other rows do not simulate the pixel. The last crossing is the shortest delay step
(fast, cold, highest logic supply).

====================  =======  ========  ======  ======  ===========
crossing              process  res, cap  vdda    vddd    temperature
====================  =======  ========  ======  ======  ===========
slow_cold_high        ss       wcs       3.6 V   1.08 V  -20 C
fast_hot_low          ff       bcs       3.0 V   1.08 V  85 C
slow_fast_passives    ss       bcs       3.0 V   1.08 V  -20 C
fast_slow_passives    ff       wcs       3.6 V   1.32 V  85 C
fast_cold_logic_high  ff       bcs       3.0 V   1.32 V  -20 C
====================  =======  ========  ======  ======  ===========

Every block works at every crossing and meets its row. The level shifter has no row among the
sign-off ones, so it is held to the 10 ns edge gap for its slowest output edge and to 10 mV of lost
swing at either rail.

=================  ==========  ==============  ============  ==================  ==================  ====================
row                limit       slow_cold_high  fast_hot_low  slow_fast_passives  fast_slow_passives  fast_cold_logic_high
=================  ==========  ==============  ============  ==================  ==================  ====================
level_delay        10 ns       2.05            2.43          2.21                1.94                1.60
level_swing        10 mV       below 0.001     below 0.001   below 0.001         below 0.001         below 0.001
delay_step         30 ns min   53.3            34.6          36.6                51.4                33.8
decision_time      10 ns       5.67            7.53          5.46                7.36                4.94
buffer_range       2 mV        0.054           0.438         0.052               0.450               0.067
settling           400 ns      271             239           244                 264                 237
gain               6 %         0.79            0.91          0.84                0.86                0.83
hold_droop         10 mV       0.38            0.65          0.49                0.57                0.55
=================  ==========  ==============  ============  ==================  ==================  ====================

The closest margins are the delay step at fast and cold with the 1.32 V logic supply (33.8 ns) and the
comparator decision when hot at the low analog supply (7.5 ns), which is slower there than at the slow
corner. The whole run took 8.8 CPU minutes. The decision bench took about 50 s a crossing, the range
bench about 25 s, and every other bench under 17 s.
