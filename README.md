# hopspan-events

hopspan-events is the temporal-difference event generator of a 64x64 motion-trigger vision chip in IHP SG13G2.
A pixel holds its previous frame on an in-pixel capacitor, both frames are read through two column pMOS
followers, and one class-AB buffer passes them in turn to a switched-capacitor amplifier with correlated
double sampling. The amplifier resets its feedback capacitor to vref while it samples the present frame, so
its output in the next phase is vref + (C_in/C_fb)·D with D = V(col_cur) − V(col_pre), free of its own
offset. A pMOS follower lifts that level into the range of two clocked comparators, which flag Evt_high above
V_th,H and Evt_low below V_th,L. A SystemVerilog sequencer makes the phases from the 500 kHz pixel clock and
two taps of an RC delay cell, and registers the events.

```
 iph -> pixel --col_pre--> mux --> buffer --> C_in --> amplifier --> shift follower --> comparator H --+
        (3T, S/H) --col_cur-->  ^                  (C_fb, phi1/phi2)                  --> comparator L --+
                   tp_pre, tp_cur (test)                                                               |
 clk -> delay cell -> sequencer (1.2 V) --> level shifters (3.3 V) --> switches       evt_high, evt_low <-+
```

## Ports

| port | direction | domain | function |
|---|---|---|---|
| vdda, vddd, vss | supply | | 3.0 to 3.6 V analog, 1.08 to 1.32 V logic, common ground |
| clk | input | 1.2 V | 500 kHz pixel clock, 50% duty |
| rst_n | input | 1.2 V | asynchronous reset, active low; must be low over at least one clock period |
| gain1, gain0 | input | 1.2 V | C_in/C_fb: 00 and 11 give ten, 01 five, 10 two |
| test | input | 1.2 V | high selects tp_cur and tp_pre in place of the column lines |
| tp_pre, tp_cur | input | 3.3 V | analog test pins |
| vth_h, vth_l | input | 3.3 V | comparator thresholds |
| ibias | input | 3.3 V | 5 uA reference current sunk by the block |
| vref | input | 3.3 V | 1.1 V rest level of the amplifier output |
| iph | input | pixel | photodiode cathode; the photocurrent is sunk from it |
| evt_high, evt_low | output | 1.2 V | registered events, never both high, each lasting one clock |

## Timing

The sequencer runs on clk and on two copies of it delayed by the RC cell (clk_d1 and clk_d2, about 42
and 84 ns at typical, at least 30 ns a step at every corner), so no gap depends on a gate delay. The
read slot and the first interval of the slot after it are split as follows, and the mux follows the
same pattern in every period:

| interval of the period | phi1 | phi2 | mux | strobe, in the period after a read slot |
|---|---|---|---|---|
| rising edge of clk to that of clk_d1 | open | closed | col_pre | high |
| clk_d1 rising to clk_d2 rising | open | open | none | high |
| clk_d2 rising to clk falling | closed | open | col_cur | high |
| clk falling to clk_d1 falling | open | open | col_cur | low |
| clk_d1 falling to clk_d2 falling | open | closed | none | low |
| clk_d2 falling to the next rising edge | open | closed | col_pre | low |

The comparators decide on the strobe's rising edge, 40 ns before phi2 opens. From the rise of clk_d2
after the strobe to the fall of clk in the next read slot, phi1 stays closed and phi2 open, so the
amplifier rests in reset while the column lines are idle. Its output then never rails, and its filtered
bias gates are not kicked. A pixel takes four periods, or slots, in the benches:

| slot | pixel switches |
|---|---|
| read | row select closed, the amplifier samples col_cur and then col_pre, the strobe follows at the next edge |
| store | store and compensation close as clk_d2 rises; store opens as clk falls, compensation as clk_d1 falls, row select as clk_d2 falls |
| reset | reset closes as clk_d2 rises and opens as clk falls |
| integrate | the photocurrent integrates; row select closes as clk_d2 falls |

An event of a pixel whose read slot starts at a rising clock edge is registered at the falling edge 1.5
periods later and cleared at the next falling edge. While rst_n is low the photodiode is held in reset.

## Results

The buffer and the amplifier are drawn (doc/figures). Their own configurations judge DRC, LVS and one
row each on Magic's extracted netlist, and signoff/events.toml simulates them from the same extraction
with the fingers of each device merged again (`make extracted`, for the reason in the design notes).
Every other block is simulated from its schematic with estimated wire loads. The figures marked
extracted below come from `signoff sim signoff/events.toml BENCH --corner CORNER`, one run a corner,
and the others still come from the schematic runs named. Figures not yet met stand in signoff/pending.

| row | specification | figure | source | run |
|---|---|---|---|---|
| events_typ, events | no pixel of the 64-pixel pattern wrong, gain ten | 0 wrong at tt (extracted), 0 wrong at slow and fast (schematic) | extracted at tt, schematic at slow and fast | `events` by `signoff sim` at tt, clean-clone run of 7d84244 at slow and fast |
| gain | within 6% of C_in/C_fb at ten | 0.79%, 0.79% and 0.85% at tt, slow and fast | extracted | `gain` by `signoff sim` |
| gain_five, gain_two (project rows) | within 6% through the gain pins | 2.39% and 1.48% at tt (0.40% and 0.16% on the schematic) | extracted | `gain_pins` by `signoff sim` |
| noise | at most 400 uV rms | 345.8, 305.3 and 390.1 uV at tt, slow and fast (worst gain, two) | extracted | `noise` by `signoff sim` |
| offset_high, offset_low | sigma at most 3 mV | 0.66 and 0.70 mV over 30 samples | schematic | `offset` by `signoff sim --samples 30`, both gains in one deck |
| offset_high_two, offset_low_two (project rows) | sigma at most 3 mV | 4.01 and 3.22 mV over 30 samples, not met | schematic | the same run |
| settling | 1 mV within 400 ns at slow, into the amplifier | 299.2 ns | extracted | `settling` by `signoff sim` |
| testpin | within 5 mV at tt and slow | 0.040 mV at tt (0.034 mV at slow on the schematic, not rerun) | extracted at tt | `testpin` by `signoff sim` at tt, clean-clone run of 7d84244 at slow |
| current | at most 170 uA at tt | 109.4 uA | extracted | `current` by `signoff sim` |
| stability_buffer | at least 60 degrees | 72.1, 79.7 and 64.9 at tt, slow and fast | extracted | `stability` by `signoff sim` |
| stability_amplifier | at least 60 degrees | 81.9, 83.2 and 81.0 at tt, slow and fast | extracted | `stability` by `signoff sim` |
| guard, edge_gaps, power_up (project rows) | at least 30 ns, at least 10 ns, no event | 39.0 and 30.6 ns at the worst corner (fast), no event | schematic | `timing`, clean-clone run of 7d84244 |
| hold_droop (project row) | at most 10 mV over 8.2 ms at fast | 0.78 mV with the 12 um by 0.75 um pixel inputs, 0.45 mV before | schematic | `hold` at fast by `signoff sim` at 0a347bd and at af4725c |
| buffer_range (project row) | at most 2 mV over 0.3 to 2.85 V | 0.087 mV at tt, 0.052 mV at slow, 0.450 mV at fast | extracted buffer | `range` in signoff/buffer_core.toml |
| amplifier_rest (project row) | rest level within 3 mV of vref | 0.39 mV at tt, 0.56 mV at slow, 1.55 mV at fast | extracted amplifier | `amplifier_rest` in signoff/amplifier_loop.toml |
| pixel_offset (project row) | sigma of still-scene D at most 3 mV | 2.45 mV over 30 samples, mean 1.51 mV, with the 12 um by 0.75 um pixel inputs (3.70 mV and 1.16 mV with 8 um by 0.5 um) | schematic | `pixel_offset` by `signoff sim --samples 30` at 0a347bd (clean-clone run of 7d84244 before) |
| pixel transfer (printed, not bound) | none | follower gain 0.831 on both lines, dark level 2.839 V, lowest col_cur with 90% of the gain 1.003 V, photodiode 518.7 fF at tt with the 12 um by 0.75 um pixel inputs, against 0.829, 2.812 V, 0.981 V and 518.7 fF before | schematic | `transfer` at tt by `signoff sim` at 0a347bd and at af4725c |
| decision_time, delay_step (project rows) | at most 10 ns at slow, at least 30 ns | 5.3 ns, 34.8 ns at fast | schematic | `decision`, `delay`, clean-clone run of 7d84244 |
| logic_reset | no unknown output after reset | 0 | RTL | `logic` (Icarus) |

The column follower inputs of the pixel grew from 8 um by 0.5 um to 12 um by 0.75 um after the
clean-clone run of 7d84244, for the pixel offset (design notes, under Pixel). The rows above that name
0a347bd were run again with the new inputs, each at the corners given, and the same command at af4725c
gives the figures before the change. The current, gain-pin and test-pin rows and the other corners of
events, noise and timing have not been run with the new inputs yet.

The noise row is an estimate, since ngspice has no periodic noise analysis. It takes the noise frozen on
C_in as phi1 opens (with the capacitance at the inverter input measured on the simulated amplifier), the
noise across each comparator's sampling capacitors in phi2 with the amplifier at its 1.1 V rest level,
and the latch's own decision noise. The decision noise comes from an S-curve of 210 decisions of the high
comparator with seeded noise currents sized from .noise in the middle of the integration (216 uV at the
comparator at tt, 164 uV at fast, 110 and 84 uV at the column lines at gain two, extracted). The gates of the
amplifier's current source, the shift follower's source and the column sources are fed through RC
filters with a corner near 130 kHz, because the bias chains' noise otherwise dominated. These filters
settle within two frames after power-up, so the benches judge nothing in the first two frames. The
photodiode's reset, hold and shot noise are calculated and printed by the noise bench (74, 103 and 394 uV
at tt through the follower), not bound.

A clean-clone run of 7d84244 (`.ci/run` with an empty HOME) took 61 minutes on 8 cores and 392 CPU
minutes. The events bench took 57, 78 and 61 CPU minutes at tt, slow and fast (a calibration run and two
legs side by side, about 25 minutes of wall time a corner), the offset samples about 200 CPU minutes for
30 samples at both gains, and the test pins 18 and 14 CPU minutes at tt and slow; all runs shared the
cores, so each figure is longer than on an idle machine. No whole-circuit run stopped. This is far over
the 150 CPU minutes that CI allows for a small machine (see signoff/pending). The whole-circuit decks run
at reltol 1e-3 and the core decks at 1e-4, both with a longest step of 5 ns, for the reasons in the
design notes; the core decks went back from reltol 3e-4 to 1e-4 after that run, in which two offset
samples stopped; at 1e-4 the 30 samples ran without a stop in 216 CPU minutes on shared cores.

Those figures are from the schematic. On the extracted core, run bench by bench against the schematic
with three other workers on the machine, the longer benches took within about 10% of the schematic's CPU,
and the events bench at tt took 18.2 CPU minutes and 11 minutes of wall time (design notes). Magic's
netlist with one device a finger cost 27 to 35% more than the merged one.

## Use

```
make events     # the whole circuit at typical: calibration run, 64-pixel pattern, frame table
make check      # builds the sequencer, runs signoff on every configuration, prints signoff/pending, runs the tests
```

`make events CORNER=slow` runs the same pattern at another corner. `make trip` reads both trip points from a
test-pin staircase with `scripts/trip.py`. `make layout` draws the buffer and the amplifier from the kit's
PCells into build/gds/, writes the pictures in doc/figures/, and writes their extracted netlists with the
fingers merged into build/merged/ (`make extracted`). `make crossings` runs the shortest bench of
each block at the crossings of process, supply and temperature outside the sign-off corners (its table is
in the design notes).

## Tools

The project needs ngspice 45 with XSPICE and the Icarus co-simulation bridge (d_cosim), Icarus Verilog,
tclsh with tcllib, Python 3 with pytest, KLayout's Python module in $PYTHON_EXE (default
/opt/eda/bin/python3), the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off
command installed on the machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit for each leaf block |
| cells/top/ | the wrappers that close the buffer and amplifier loops, the core (mux to comparators) and the whole circuit, included by the benches |
| layout/ | KLayout scripts that draw buffer_core and amplifier_loop from the kit's PCells |
| rtl/ | the sequencer |
| benches/ | ngspice decks and the Tcl drivers of the whole-circuit benches |
| scripts/ | the trip-point reader and the finger merge of the extracted netlists |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the project's own measurement code, inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design notes and the design review |
