hopspan-events datasheet
========================

hopspan-events is the temporal-difference event generator of one column of a 64x64 motion-trigger
imager in IHP SG13G2. Each pixel takes its frames on two hold capacitors in turn, so one holds the
present frame and the other the previous one. In its read slot both frames pass through the pixel's two
column pMOS followers, one a bank, and one class-AB buffer into a switched-capacitor amplifier, which
samples the present frame against a reset to vref and then amplifies the difference D (the present
frame's line minus the previous frame's line) by C_in/C_fb. Correlated double sampling removes the
amplifier's own offset.
A pMOS follower lifts the amplified level into the range of two clocked comparators. Evt_high is set
when the level is above V_th,H and Evt_low when it is below V_th,L, never both, registered at 1.2 V and
held for one clock.

.. code-block:: text

    iph -> pixel --col_a--> mux --> buffer --> C_in --> amplifier --> shift follower --> comparator H -------+
        (3T, 2 x S/H) --col_b-->  ^                (C_fb, phi1/phi2)                  --> comparator L ------+
                      tp_pre, tp_cur (test)                                                                  |
    clk -> delay cell -> sequencer (1.2 V) --> level shifters (3.3 V) --> switches       evt_high, evt_low <-+

The analog blocks use the kit's 3.3 V devices (sg13_hv) and the sequencer its 1.2 V standard cells. The
buffer and the amplifier with its capacitor array are drawn from the kit's PCells.

.. image:: figures/buffer_core.png
   :width: 45%
.. image:: figures/amplifier_loop.png
   :width: 45%

Pins
----

=================  =========  =======  ==============================================================
pin                direction  domain   function
=================  =========  =======  ==============================================================
vdda, vddd, vss    supply              analog 3.0 to 3.6 V, logic 1.08 to 1.32 V, common ground
clk                input      1.2 V    500 kHz pixel clock, 50% duty
rst_n              input      1.2 V    asynchronous reset, active low, see below
gain1, gain0       input      1.2 V    C_in/C_fb: 00 and 11 give ten, 01 five, 10 two
test               input      1.2 V    high selects tp_cur and tp_pre in place of the column lines
frame_start        input      1.2 V    starts the next frame, see below; held high, frames follow back to back
exposure5..0       input      1.2 V    rows of 8 us added to the shortest exposure of 3.0 us
tp_pre, tp_cur     input      3.3 V    analog test pins
vth_h, vth_l       input      3.3 V    comparator thresholds
ibias              input      3.3 V    5 uA reference current sunk by the block
vref               input      3.3 V    1.1 V rest level of the amplifier output
vrst               input      3.3 V    2.9 V photodiode reset level, a quiet reference independent of vdda
iph                input      pixel    photodiode cathode, the photocurrent is sunk from it
evt_high, evt_low  output     1.2 V    registered events, never both high, each lasting one clock
=================  =========  =======  ==============================================================

Operating conditions
--------------------

============  ====================  ===============================================================
quantity      range                 note
============  ====================  ===============================================================
vdda          3.0 to 3.6 V
vddd          1.08 to 1.32 V
temperature   -20 to 85 C
clk           500 kHz, 50% duty     2 ns edges in the benches
ibias         5 uA
vref          1.1 V
vrst          2.9 V                 at most vdda, from a source independent of vdda
vth_h, vth_l  rest level +/- 0.4 V  the shifted rest level of each part, read through the test pins
column level  1.0 to 2.50 V         a line with at least 90% of the follower gain at tt
============  ====================  ===============================================================

The thresholds are set from the shifted rest level, which a test station reads through the test pins
with tp_cur equal to tp_pre. At gain ten a threshold 0.4 V from the rest level trips at about 40 mV of D.

Operation
---------

The sequencer runs on clk and on two copies of it delayed by the RC cell (clk_d1 and clk_d2, about 42
and 84 ns at typical, at least 30 ns a step at every corner), so no gap depends on a gate delay. The
read slot and the first interval of the slot after it are split as follows, and the mux follows the
same pattern in every period:

.. list-table::
   :header-rows: 1

   * - interval of the period
     - phi1
     - phi2
     - mux
     - strobe, in the period after a read slot
   * - rising edge of clk to that of clk_d1
     - open
     - closed
     - previous bank's line
     - high
   * - clk_d1 rising to clk_d2 rising
     - open
     - open
     - none
     - high
   * - clk_d2 rising to clk falling
     - closed
     - open
     - present bank's line
     - high
   * - clk falling to clk_d1 falling
     - open
     - open
     - present bank's line
     - low
   * - clk_d1 falling to clk_d2 falling
     - open
     - closed
     - none
     - low
   * - clk_d2 falling to the next rising edge
     - open
     - closed
     - previous bank's line
     - low


The comparators decide on the strobe's rising edge, 40 ns before phi2 opens. From the rise of clk_d2
after the strobe to the fall of clk in the next read slot, phi1 stays closed and phi2 open, so the
amplifier rests in reset while the column lines are idle. Its output then never rails, and its filtered
bias gates are not kicked. The present bank is bank a in the first frame read after a release and
alternates from frame to frame, and the mux takes its line in the first window of each period and the
other bank's line in the second. A frame takes four periods, or slots, at the shortest exposure:

.. list-table::
   :header-rows: 1

   * - slot
     - pixel switches
   * - read
     - the present bank's store opens as clk_d1 rises and compensation as clk_d2 rises; the amplifier samples the present bank's line as phi1 opens and then the previous bank's line, the strobe follows at the next edge; reset closes as clk_d1 falls
   * - decide
     - the comparators decide at the rising edge; row select opens as clk_d2 falls
   * - reset
     - reset opens as clk_d1 falls; while frame_start is low at the fall of clk the slot repeats and the reset stays closed
   * - integrate
     - the photocurrent integrates for 1 + 4 x exposure slots; in the last one row select, compensation and the present bank's store close as clk_d2 falls

The exposure runs from the reset opening to the present bank's store opening, 3.0 us + 8 us x
exposure at typical taps, and every frame has the same exposure. A real frame is started by a pulse
of frame_start once per frame (for example every 8.2 ms), which must cover a falling edge of clk in a
reset slot. From the middle of the read slot to the start of the next exposure, and between frames,
the photodiode stays in reset, so a bright pixel never drains to ground, and the banks keep their
frames.
frame_start and exposure change 100 to 500 ns after a rising edge of clk, and exposure is read at the
end of each reset slot.

The kit's junction model gives the photodiode a fixed dark current of about 0.35 nA at 27 C and 1.1 nA
at 85 C, so the dark level falls with the exposure. At an exposure of 32 rows (259 us) and 85 C a dark
pixel drops by 0.383 V and leaves 1.381 V of column range at the read of an 8.2 ms frame, against the
1.30 V that the events pattern uses (frame bench at fast, schematic). 32 rows is the longest exposure
given for 85 C; at 27 C the drop is 0.138 V.

A frame is read from the same hold capacitor that keeps it for the next read, so a still scene under
steady light reads only the mismatch of the two banks and their droop over a frame. At the shortest
exposure and tt a lit pixel (50 nA, about 0.24 V of column signal) reads D = +0.61 mV and a dark one
+0.57 mV, with no event in three strobed reads (still_scene row, extracted core). A still frame of
32 rows reads +0.61 mV at fast in the frame bench (schematic). The benches drive light that stays
on through the store and the read and changes only between frames.

The photodiode resets to vrst and both hold capacitors are referred to vss, so no frame follows
vdda. A vdda sag between a store and the next read moves D by at most 0.49 mV for each 100 mV, worst
just after the exposure starts (the deck of make supply, pixel and column at slow, run on the tree
committed as b6f6f47, schematic). In the whole circuit a 50 mV sag and its recovery through 1 Ohm
set no event at gain ten and moved D at the column lines by up to 3.03 mV for each 100 mV at tt
(startup run, extracted core).

An event of a pixel whose read slot starts at a rising clock edge is registered at the falling edge 1.5
periods later and cleared at the next falling edge.

Reset
-----

rst_n is asynchronous and may fall and rise at any time. As it falls every switch returns to its reset
state at once, store and compensation open, and the photodiode reset (opened, where the read slot had
closed it) closes at the next rise of clk_d2 after a rising clk edge and then once a period, while phi1 and row select stay closed. The column
lines leave the mux as rst_n falls and return at the first rising edge of clk after the release,
and the first frame after a release is taken on bank a. The release
passes a two-stage synchroniser on the fall of clk_d2 and reaches the slots at the second fall of
clk_d2 after rst_n rises. The sequencer then ends a reset slot, runs the exposure, and reads the pixel
without a strobe, because the previous-frame bank holds no frame taken since the release. That frame
primes the block, and the read of the next frame is the first one strobed, so no event can appear
before the second read after a release. rst_n must stay low for at least two clock periods for the
photodiode to be reset.

test reaches the mux without a register, so it must change between mux windows or while rst_n is low. A
change inside a window joins a column line to a test pin for a moment.

Results
-------

Every figure below comes from the clean-clone run of b6f6f47 (``.ci/run`` in a fresh clone with an empty HOME, which
runs ``signoff run`` on each configuration) unless the row names another run. "Extracted core" means
that the buffer and the amplifier are simulated from Magic's extraction of their layout, with the
fingers of each device merged again, and every other block (the shift follower, comparators and the
amplifier's phi1 complement among them) from its schematic with estimated wire loads. Corners are tt (3.3 V, 1.2 V, 27 C), slow (ss, 3.0 V, 1.08 V, -20 C, passives wcs) and fast
(ff, 3.6 V, 1.32 V, 85 C, passives bcs), and the worst corner is given first.

.. list-table::
   :header-rows: 1
   :widths: 22 26 34 18

   * - row
     - limit
     - figure
     - source
   * - events_typ, events
     - every +/-60 mV pixel flagged and no +/-20 mV one, gain ten, 64 pixels
     - 0 wrong at tt, slow and fast; aims of 62 and 18 mV, smallest large D 61.00 mV (fast), largest small D 19.16 mV (fast)
     - extracted core
   * - still_scene (project row)
     - no event in three strobed reads of a still scene under steady light at tt, gain ten, shortest exposure
     - no event; D of +0.61 mV lit (50 nA) and +0.57 mV dark
     - extracted core
   * - gain
     - within 6% of C_in/C_fb at ten
     - 0.84%, 0.79% and 0.79% at fast, tt and slow
     - extracted core
   * - gain_five, gain_two (project rows)
     - within 6% through the gain pins, at tt
     - 2.38% and 1.48%
     - extracted core
   * - noise
     - at most 400 uV rms, an estimate
     - 364.5, 310.6 and 268.8 uV at fast, tt and slow (gain two, the worst)
     - extracted core
   * - noise_stretch
     - at most 200 uV rms at tt, stretch
     - 310.6 uV, not met
     - extracted core
   * - offset_high, offset_low
     - sigma at most 3 mV over 30 samples, gain ten
     - 0.38 and 0.30 mV
     - extracted core
   * - offset_high_two, offset_low_two (project rows)
     - sigma at most 3 mV over 30 samples, gain two
     - 2.50 mV (Evt_high) and 1.21 mV (Evt_low)
     - extracted core
   * - settling
     - 1 mV within 400 ns into the amplifier, slow
     - 299.2 ns
     - extracted core
   * - testpin
     - test-pin and pixel-path trip points within 5 mV, tt and slow
     - 0.12 mV at tt, 0.10 mV at slow
     - extracted core
   * - current
     - at most 170 uA over a pixel period at tt
     - 109.8 uA, averaged over the read slot of the first strobed frame
     - extracted core
   * - stability_buffer, stability_amplifier
     - phase margin at least 60 degrees
     - 64.2 and 72.4 degrees at fast, the buffer loaded by the amplifier in phi1
     - extracted buffer, extracted amplifier
   * - model
     - model trip points within 4 mV of the transistors'
     - 0.129, 0.037 and 0.030 mV at slow, fast and tt
     - model against the extracted core
   * - guard, edge_gaps, power_up (project rows)
     - at least 30 ns, at least 10 ns, no event after power-up
     - 36.8 and 34.4 ns at fast, no event at any corner
     - extracted core
   * - power_up_pixel, reset_order (project rows)
     - no event after power-up and after rst_n while a bank takes a frame, each released mid-slot, pixel path
       with a lit still scene under steady light; store and compensation open at least 10 ns before the photodiode reset closes
     - no event at any corner; 574 ns at fast
     - extracted core
   * - supply_step (project row)
     - no event at gain ten for a 50 mV vdda sag through 1 ohm just after an exposure starts, and its recovery
     - no event at any corner; D moved by 3.03 mV per 100 mV at tt (2.36 at fast, 1.98 at slow)
     - extracted core
   * - frame_range (project row)
     - at least 1.30 V of column range above a dark pixel at the read of an 8.2 ms frame, exposure of 32 rows
     - 1.381 V at fast, 1.579 V at tt, 1.630 V at slow
     - schematic
   * - hold_droop (project row)
     - at most 10 mV over 8.2 ms at fast
     - 0.41 mV
     - schematic
   * - pixel_offset (project row)
     - sigma of still-scene D at most 3 mV over 30 samples
     - 2.02 mV, mean 0.25 mV, D between the two banks
     - schematic
   * - decision_time, delay_step (project rows)
     - at most 10 ns, at least 30 ns
     - 9.64 ns and 34.8 ns at fast
     - schematic
   * - buffer_range, amplifier_rest (project rows)
     - at most 2 mV over 0.3 to 2.85 V, rest within 3 mV of vref
     - 0.45 mV at fast; 0.23 mV at slow, through the level shifters
     - extracted buffer, extracted amplifier
   * - logic_reset, logic_bench
     - no unknown output after reset, no failure of the self-checking testbench
     - 0 and 0
     - RTL with the model
   * - flow_routing, flow_setup, flow_hold
     - no routing violation, no negative slack at slow and fast with a 5% derate
     - 0, 29.02 ns (slow), 0.118 ns (fast)
     - routed sequencer after extraction

Both drawn cells are DRC clean in the kit's KLayout deck and match their schematics in LVS in the same
run. The gain at five and two is lower than at ten on the extracted amplifier, because the extraction
holds 3.7 fF from plate2 and 6.1 fF from plate3 to node x, which add to C_fb.

At gain two the path divides the rest level at the comparator inputs by only about 1.97 on its way
back to the column lines, so the shift follower and its bias copies are sized for matching (moderate
inversion, bias pairs at four times their first area). What remains of Evt_high at gain two is mostly
the buffer's input-pair handover.

Transfer and thresholds
-----------------------

.. image:: figures/column_transfer.png
   :width: 60%

The column followers have a gain of 0.823 from the photodiode at tt, the dark level is 2.501 V with the
photodiode reset to vrst, and a line keeps 90% of that gain down to 0.994 V (``transfer`` by ``signoff
sim`` on the tree committed as b6f6f47, schematic). The curve is drawn by ``make figures`` from the
transfer bench's ramp pixel at each corner (schematic, run on the tree committed as 193e07d, before the
hold banks, whose transfer bench gives the same levels within 1%).

The shifted rest level, around which the thresholds are placed, and the events pattern's margins, from
the events bench on the extracted core:

==================================  ========  ========  ========
figure                              tt        slow      fast
==================================  ========  ========  ========
rest level (V)                      1.8825    1.9778    1.7722
span of the present line (V)        1.280     1.279     1.279
smallest large D (mV)               61.61     61.25     61.00
largest small D (mV)                18.98     18.64     19.16
==================================  ========  ========  ========

Gain and noise
--------------

.. image:: figures/gain_noise.png
   :width: 80%

The gain and noise curves are drawn by ``make figures`` from the gain and noise benches on the extracted
core, run on the tree committed as 193e07d, before the present shift follower and decision-noise
method, so they do not show the figures of the tables below.

ngspice has no periodic noise analysis, so the noise is an estimate from .noise plus sampled kT/C. It
sums the noise frozen on C_in as phi1 opens, the noise across each comparator's sampling capacitors in
phi2 with the amplifier at its 1.1 V rest level, and the latch's own decision noise from an S-curve of
112 decisions around the trip point, with seeded noise currents that follow the density given by .noise
through the decision. A check of 896 decisions at fast gave 219 uV at the comparator input (95% interval
199 to 247 uV). The figures come from the noise bench on the extracted core and are referred to the
column lines, in uV rms:

=============================  ========  ========  ========
component                      tt        slow      fast
=============================  ========  ========  ========
total at gain ten              257.8     225.9     298.5
total at gain five             267.6     233.6     310.8
total at gain two              310.6     268.8     364.5
sampled on C_in, every gain    209.9     184.7     244.5
phi2, gain two                 209.3     177.6     242.0
decision, gain two             92.7      81.3      120.4
decision at the comparator     182.4     160.0     236.6
=============================  ========  ========  ========

The photodiode's own noise is calculated, not bound, and referred through the follower, each for one
frame: reset noise 74.1, 68.0 and 80.9 uV, hold-capacitor noise 102.8, 94.4 and 112.3 uV, and shot
noise 393.8 uV at every corner (tt, slow and fast). Both frames of a read are taken on a hold
capacitor, so D carries the hold-capacitor noise of two samples, and the in-pixel follower's noise
reaches the column lines through those samples, not in the sample on C_in.

Real-number model
-----------------

model/event_generator.sv models the path from the column lines to the registered events as
V_s = V_rest + G_k (D + n), with n a seeded normal draw of the input-referred noise, Evt_high when
V_s - vth_h exceeds the high comparator's offset and Evt_low when vth_l - V_s exceeds the low one's,
gated against each other and registered like the sequencer's events. Its parameters come from the
model bench at each corner in the same run. The rest level and the gains come from the amplifier,
follower and comparators driven through the level shifters, the rest level at D = 0 and the gains as
the slope between D = -30 and +30 mV. The offsets come from bisections of each comparator behind the
follower at its own threshold, without mismatch, and the noise repeats the noise bench's runs, its
decision noise included, so NOISE_V equals the noise row's figure. The transistor trip points that the
model is compared with come from the core through the test pins, with the thresholds placed 0.4 V
either side of the block runs' rest level before that run starts.

==========================================  =====================  =====================  =====================
parameter                                   tt                     slow                   fast
==========================================  =====================  =====================  =====================
G_k at ten, five and two                    9.897, 4.869, 1.966    9.890, 4.876, 1.967    9.897, 4.861, 1.964
REST_V (V)                                  1.8854                 1.9797                 1.7762
NOISE_V at ten, five and two (uV rms)       257.8, 267.6, 310.6    225.9, 233.6, 268.8    298.5, 310.8, 364.5
OFFSET_HIGH_V, OFFSET_LOW_V (mV)            0.094, -0.094          0.094, -0.031          0.156, -0.156
DECISION_NS                                 6.21                   5.07                   7.67
transistor trip points (mV)                 40.438, -40.438        40.562, -40.312        40.438, -40.438
model trip points (mV)                      40.426, -40.407        40.454, -40.441        40.432, -40.401
==========================================  =====================  =====================  =====================

.. image:: figures/event_probability.png
   :width: 100%

The event-probability curves give the share of frames that the model flags against the magnitude of D at each
setting and corner, Evt_high for D > 0 and Evt_low for D < 0, with 2000 seeded frames a point. They
are model figures, drawn by ``make probability`` from the model bench's parameters, run on the tree
committed as 038285c, before the present shift follower and noise method.

Sequencer implementation
------------------------

The sequencer is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, ihp-sg13g2
platform) through flow/run.tcl, with flow/config.mk and flow/constraint.sdc. The flow repairs and reports
the slow corner (1.08 V, 125 C) and the fast one (1.32 V, -40 C) together, with a 5% derate on cell and
wire delays, early and late, and reads the slack of each corner after extraction. The constraints are
these:

.. list-table::
   :header-rows: 1

   * - port
     - constraint
   * - clk
     - clock of 2 us
   * - clk_d1
     - clock of 2 us whose edges arrive 30 to 60 ns after those of clk
   * - clk_d2
     - clock of 2 us whose edges arrive 60 to 120 ns after those of clk
   * - cmp_high, cmp_low
     - change 1000 to 1030 ns after the falling edge of clk, that is within the 30 ns guard after the strobe rises
   * - rst_n
     - rises 100 to 700 ns after the falling edge of clk_d2
   * - gain, test
     - not timed, since they change only between frames and reach no register
   * - outputs
     - 10 fF each and not timed, since the edge gaps of the switch controls are judged on the whole circuit


The earliest tap edges are the delay cell's shortest step of 30 ns (the delay_step row), and the latest
are the 54.7 and 109.5 ns of the delay bench at slow with some margin. Each tap is a clock whose waveform
starts 30 or 60 ns after clk's and whose source latency spans the rest of its range, so its capturing
edge is the one after the clk edge that moves the slot. The comparators' set-reset latches move only on
a decision and hold through the reset phase.

The setup slack is set by the 30 ns between clk and the earliest clk_d1 (slot to idle_d1), and the hold
slack by the slot counter's own loop at fast. The router ends with no violation after three iterations.
