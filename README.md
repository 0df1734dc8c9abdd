# hopspan-events

hopspan-events is the temporal-difference event generator of a 64x64 motion-trigger vision chip in IHP SG13G2.
A pixel takes its frames on two hold capacitors in turn, so that each frame is read from the capacitor
that keeps it for the next read. Both frames are read through two column pMOS followers, and one class-AB
buffer passes them in turn to a switched-capacitor amplifier with correlated double sampling. The amplifier
resets its feedback capacitor to vref while it samples the present frame, so its output in the next phase
is vref + (C_in/C_fb)·D, with D the present frame's column line minus the previous frame's, free of its
own offset. A pMOS follower lifts that level into the range of two clocked comparators, which flag Evt_high above
V_th,H and Evt_low below V_th,L. A SystemVerilog sequencer makes the phases from the 500 kHz pixel clock and
two taps of an RC delay cell, and registers the events.

```
 iph -> pixel --col_a--> mux --> buffer --> C_in --> amplifier --> shift follower --> comparator H -------+
     (3T, 2 x S/H) --col_b-->  ^                (C_fb, phi1/phi2)                  --> comparator L ------+
                   tp_pre, tp_cur (test)                                                                  |
 clk -> delay cell -> sequencer (1.2 V) --> level shifters (3.3 V) --> switches       evt_high, evt_low <-+
```

The datasheet (doc/datasheet.rst) gives the pins, operating conditions, timing, every result with its
run and source, the model's parameters and the curves.

## Results

From the clean-clone run of b6f6f47 (`.ci/run` with an empty HOME and the shared folder beside it,
exit 0, SIGNOFF PASS for amplifier_loop, buffer_core and events). "Extracted core" means the buffer and
the amplifier from their extracted layout and every other block from its schematic. Figures not yet met
stand in signoff/pending.

| row | specification | figure, worst corner | source |
|---|---|---|---|
| events_typ, events | 64-pixel pattern at gain ten, aims of 62 and 18 mV, no pixel wrong | 0 wrong at tt, slow and fast | extracted core |
| still_scene (project row) | no event in three strobed reads of a still scene under steady light, lit (50 nA) and dark, at tt | 0 events, D of +0.61 and +0.57 mV | extracted core |
| gain | within 6% of C_in/C_fb at ten, every corner | 0.84% at fast | extracted core |
| noise | at most 400 uV rms, an estimate | 364.5 uV at fast, gain two | extracted core |
| offset_high, offset_low | sigma at most 3 mV, 30 samples | 0.38 and 0.30 mV | extracted core |
| offset_high_two, offset_low_two (project rows) | the same at gain two | 2.50 and 1.21 mV | extracted core |
| settling | 1 mV within 400 ns at slow | 299.2 ns | extracted core |
| testpin | within 5 mV at tt and slow | 0.12 mV at tt | extracted core |
| current | at most 170 uA at tt | 109.8 uA | extracted core |
| stability_buffer, stability_amplifier | at least 60 degrees | 64.2 and 72.4 degrees at fast | extracted cells |
| model | model trip points within 4 mV | 0.129 mV at slow | model against the extracted core |
| power_up_pixel (project row) | no event after power-up and after a reset while a bank takes a frame, pixel path, lit still scene | 0 events at tt, slow and fast | extracted core |
| reset_order (project row) | store and compensation open at least 10 ns before the photodiode reset closes | 574 ns at fast | extracted core |
| supply_step (project row) | no event for a 50 mV vdda sag and recovery through 1 ohm at gain ten | 0 events at every corner, D moved 3.03 mV per 100 mV at tt | extracted core |
| frame_range (project row) | at least 1.30 V of column range left above a dark pixel at the read of an 8.2 ms frame, exposure 32 rows | 1.381 V at fast | schematic (pixel and column) |
| hold_droop, pixel_offset (project rows) | at most 10 mV over 8.2 ms at fast; sigma at most 3 mV | 0.41 mV; 2.02 mV | schematic |
| decision_time (project row) | at most 10 ns with 1 mV overdrive, every corner | 9.64 ns at fast | schematic |
| amplifier_rest (project row) | rest within 3 mV of vref, phases through the level shifters | 0.23 mV at slow | extracted amplifier |
| logic_reset, logic_bench | no unknown output, no failure | 0 and 0 | RTL with the model |
| flow_routing, flow_setup, flow_hold | no violation, no negative slack | 0, 29.02 ns, 0.118 ns | routed sequencer |

Both drawn cells pass DRC and LVS, and the four planted faults of signoff/events.toml and the layout
fault of signoff/amplifier_loop.toml are caught. The noise and model benches print the same decision
noise of the comparators at each corner (182.4, 160.0 and 236.6 uV at tt, slow and fast).

`signoff run signoff/events.toml --release` was not run on this tree. signoff/pending holds
cpu_budget, because the clean-clone run is over its 150 CPU minutes, so a release stays barred until
that item is closed.

### CPU time

The run took 58.8 minutes on 8 cores and 435.2 CPU minutes (432.5 user and 2.7 system, for the whole
`.ci/run`), against 150 CPU minutes for a 2-core machine, so cpu_budget stands in signoff/pending. The
host of this run is about twice as slow per CPU second as the host of the earlier runs: the offset
bench, which the hold banks do not touch, took 133.9 CPU minutes against 67.4, and the startup deck of
the tree of 558f712 took 274 CPU seconds there by `signoff sim` at tt against 2.4 minutes in the run of
6b2b712. The benches print the CPU seconds of their ngspice runs as `cpu_s`:

| bench | corners or samples | CPU minutes, run of 6b2b712 | CPU minutes, run of b6f6f47 (slower host) |
|---|---|---|---|
| events | tt, slow, fast | 17.4, 17.7, 18.4 | 47.9, 47.7, 48.2 |
| offset | 30 samples at tt | 67.4 | 133.9 |
| model | tt, slow, fast | 5.6, 5.6, 5.9 | 12.1, 12.2, 14.0 |
| testpin | tt, slow | 5.5, 5.6 | 16.3, 16.0 |
| noise | tt, slow, fast | 3.4, 3.3, 3.7 | 7.7, 7.3, 9.8 |
| startup | tt, slow, fast | 2.4, 2.4, 2.5 | 7.2, 6.8, 6.9 |
| still | tt | | 7.4 |
| timing | tt, slow, fast | 0.7, 0.7, 0.9 | 2.6, 2.5, 2.5 |

Against the host factor of about two, the whole-circuit decks cost 40% (events) to 90% (timing) more
than before. They now integrate with gear, which a still scene under steady light needs
(design notes), and the events calibration has 19 steps in place of 13. The whole-circuit decks run at
reltol 1e-3 with a longest step of 5 ns, and the core decks at 1e-4 with 5 ns (offset) and 20 ns (the
model's trip run), all with the KLU solver.

## Use

```
make events     # the whole circuit at typical: transfer curve, 64-pixel pattern, frame table
make check      # builds the sequencer, runs signoff on every configuration, prints signoff/pending, runs the tests
make flow       # the sequencer through the stock OpenROAD flow into build/flow/, then its three figures
```

`make events CORNER=slow` runs the same pattern at another corner. `make supply` runs the pixel under a vdda sag at five instants between store and read. `make trip` reads both trip points from a
test-pin staircase with `scripts/trip.py`. `make layout` draws the buffer and the amplifier from the kit's
PCells into build/gds/, writes the pictures in doc/figures/, and writes their extracted netlists with the
fingers merged into build/merged/ (`make extracted`). `make crossings` runs the shortest bench of
each block at the crossings of process, supply and temperature outside the sign-off corners (its table is
in the design notes). `make probability` runs the model bench at the three corners into build/model/ and
draws the event-probability curves from the figures in its logs. `make figures` runs the transfer, gain
and noise benches at the three corners into build/figures/ and draws the datasheet's other curves.

## Tools

The project needs ngspice 45 with XSPICE and the Icarus co-simulation bridge (d_cosim), Icarus Verilog,
tclsh with tcllib, Python 3 with pytest, OpenROAD-flow-scripts under $FLOW_HOME with openroad and yosys on
the path, KLayout's Python module in $PYTHON_EXE (default
/opt/eda/bin/python3), the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off
command installed on the machine. The curves of doc/figures are drawn with matplotlib, which the make targets
`figures` and `probability` need and CI does not. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit for each leaf block |
| cells/top/ | the wrappers that close the buffer and amplifier loops (the amplifier's with the complement of phi1 that drives its auto-zero dummy), the core (mux to comparators) and the whole circuit, included by the benches |
| layout/ | KLayout scripts that draw buffer_core and amplifier_loop from the kit's PCells |
| rtl/ | the sequencer |
| model/ | the real-number model of the path from the column lines to the registered events |
| flow/ | the sequencer's flow script, its configuration and constraints, and its report reader |
| benches/ | ngspice decks and the Tcl drivers of the whole-circuit benches |
| scripts/ | the trip-point reader, the finger merge of the extracted netlists and the event-probability curves |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the project's own measurement code, inputs in tests/cases/, copies of flow reports in tests/fixtures/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, design notes, the design review and the figures |
