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

Every figure below comes from the schematic with estimated wire loads, since no layout is drawn yet.
Figures not yet met or not yet measured stand in signoff/pending with their reason.

| row | specification | figure (schematic) | run |
|---|---|---|---|
| events_typ, events | no pixel of the 64-pixel pattern wrong, gain ten | 0 wrong at tt, slow and fast | `events` |
| gain | within 6% of C_in/C_fb at ten | 0.84% at tt, 0.81% at slow, 0.92% at fast | `gain` |
| gain_five, gain_two (project rows) | within 6% through the gain pins | 0.41% and 0.16% at tt (0.84% at ten) | `gain_pins` |
| noise | at most 400 uV rms | 326 uV at tt, 282 uV at slow, 376 uV at fast (worst gain, two) | `noise` (estimate from .noise plus sampled kT/C) |
| offset_high, offset_low | sigma at most 3 mV | 0.77 and 0.71 mV over 30 samples | `offset`, fixed-seed samples at tt |
| settling | 1 mV within 400 ns at slow | 294 ns | `settling` |
| testpin | within 5 mV at tt and slow | 0.064 mV at tt, 0.066 mV at slow | `testpin` |
| current | at most 170 uA at tt | 109.4 uA | `current` |
| stability_buffer | at least 60 degrees | 76.0 at tt, 83.7 at slow, 71.3 at fast | `stability` |
| stability_amplifier | at least 60 degrees | 77.4 at tt, 79.9 at slow, 75.3 at fast | `stability` |
| guard (project row) | at least 30 ns | 45.4 ns at tt, 56.2 ns at slow, 36.7 ns at fast | `timing` |
| edge_gaps (project row) | at least 10 ns | 41.1 ns at tt, 51.9 ns at slow, 33.5 ns at fast | `timing` |
| power_up (project row) | no event | 0 at every corner | `timing` |
| hold_droop (project row) | at most 10 mV over 8.2 ms at fast | 0.45 mV | `hold` |
| buffer_range (project row) | at most 2 mV over 0.3 to 2.85 V at slow | 0.05 mV | `range` |
| decision_time (project row) | at most 10 ns at slow | 5.3 ns | `decision` |
| delay_step (project row) | at least 30 ns | 42.4 ns at tt, 53.3 ns at slow, 34.8 ns at fast | `delay` |
| logic_reset | no unknown output after reset | 0 | `logic` (Icarus) |

| corner | base-level span | smallest +/-60 mV difference | largest +/-20 mV difference | rest level |
|---|---|---|---|---|
| tt | 1.35 V | 63.4 mV | 14.2 mV | 2.065 V |
| slow | 1.33 V | 63.4 mV | 14.2 mV | 2.142 V |
| fast | 1.41 V | 62.2 mV | 14.2 mV | 1.977 V |

The events run judged every frame right at each corner. Each figure above comes from one run of `make
check` on a clean clone (`signoff run signoff/events.toml`). The noise row is an estimate, since ngspice
has no periodic noise analysis. It takes the noise frozen on C_in as phi1 opens and the noise across each
comparator's sampling capacitors in phi2, with the pixel and column in both runs. The latch's own noise
at the decision is not simulated. The gates of the amplifier's current source, the shift follower's
source and the column sources are fed through RC filters with a corner near 130 kHz, because the bias
chains' noise otherwise dominated. These filters settle within two frames after power-up, so the benches
judge nothing in the first two frames.

The same run took 51 minutes on 8 cores and 211 CPU minutes. CPU time of each bench in it:

| bench | CPU time |
|---|---|
| events | 34 min at tt (first try stopped, second ran through), 50 min at slow, 34 min at fast |
| testpin | 12 min at tt, 17 min at slow |
| offset | 52 min over 30 samples (one sample stopped twice and ran through on its third try) |
| gain_pins, timing, current | 3.3 min, 1 to 2 min a corner, 0.8 min |
| noise, stability | under 1 min a corner |
| gain, settling, hold, range, decision, delay | under 1 min each (wall time of the run) |

## Use

```
make events     # the whole circuit at typical: calibration run, 64-pixel pattern, frame table
make check      # builds the sequencer, runs signoff on every configuration, prints signoff/pending, runs the tests
```

`make events CORNER=slow` runs the same pattern at another corner. `make trip` reads both trip points from a
test-pin staircase with `scripts/trip.py`. `make layout` draws the buffer and the amplifier from the kit's
PCells into build/gds/ and writes the pictures in doc/figures/. `make crossings` runs the shortest bench of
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
| scripts/ | the trip-point reader |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the project's own measurement code, inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design notes and the design review |
