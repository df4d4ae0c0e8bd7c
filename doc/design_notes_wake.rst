Design notes: trim code sense and wake
======================================

Each section records a failure met while building lullwake, its cause and
its fix, or says that the fix is still open.

Both trim codes at 0 oscillated at the fast corner
--------------------------------------------------

With both trim codes at 0 at the fast corner, the loop oscillated at full
scale: in 100 clocks of a -6 dBFS tone through the whole modulator, 68 of 92
codes were 0 or 7, and V1 peaked at 1.20 V and V2 at 1.24 V (design review,
R23).

Cause: code 0 was the smallest capacitor, about 0.56 of design at fast, so
both integrators ran at almost twice their design gain. A trim register that
resets to 0, or a part enabled before its trim is written, leaves the loop
there.

Fix: the banks count the other way. A set trim bit now opens its units, so
code 0 is the largest capacitor, and the schematic banks follow the law
C(code) = (1.32 - 0.045 code) of design. The drawn first integrator departs
from the law (below).
The gate drive of each bit's switches is swapped in ``circuits/capbank1.sp``
and ``capbank2.sp``, and the drawn first integrator follows, because
``layout/integrator1.py`` reads its nets from the netlist. The trim search
solves its first point at code 0, where every bank switch is on. The
``integrator1_alone`` row is read at code 7, the capacitor of the old code
8. Its 2.32 to 3.90 MHz bounds are set from the law, under which code 7 is
the capacitor nearest design and codes 2 to 13 can reach the design
frequency. ``bank_ron`` takes the MSB step between codes 7 and 15, and
``ota1_ol`` and ``quantizer_tran`` moved their fixed code from 8 to 7 to keep
their capacitor.

Code figures recorded before commit ``ed2f1de`` (the datasheet, the
crossings, the loop-filter notes and the sign-off run of ``8a16209``) are in
the first sense: code c there is code 15 - c now.

These runs check the change:

.. list-table::
   :header-rows: 1

   * - run
     - result
   * - ``signoff run signoff/integrator1.toml``, commit ``00611aa``
     - SIGNOFF PASS: DRC, LVS and extraction pass; unity-gain frequency at
       code 7 2.887, 2.448 and 3.459 MHz at typical, slow and fast
       (2.89, 2.45 and 3.46 MHz at the old code 8 in the run of
       ``8a16209``); 1.3 minutes of wall time, 2.0 CPU minutes
   * - ``signoff sim signoff/lullwake.toml bank_ron --corner typical``,
       commit ``ed2f1de``, schematic
     - bank 1 1.644 pF at code 0 and 0.800 pF at code 15, bank 2 1.604 and
       0.781 pF, MSB switch Ron x C 0.129 ns

The ``trim_zero`` bench (``make trim-zero``) runs the -6 dBFS 500 kHz tone
through the whole modulator with both codes at 0 for 212 clocks after PD
falls 40 ns into the run. It prints the histogram of the output codes (the
number of ones in D[6:0]), the peak V1 and V2 between samples and the sine
fit of two spans: the 100 clocks after the hold (clocks 12 to 111) and the
next 100 (clocks 112 to 211). No row uses it. The first span still holds the
recovery from the integrators that the hold leaves saturated (see the
banks below), so the second span shows the loop itself. The control run puts the
banks of commit ``0b54e99`` back for one run, which makes code 0 the smallest
capacitor again.

.. list-table:: Both codes at 0, extracted first integrator, the rest schematic
   :header-rows: 1

   * - run
     - clocks
     - codes 0 to 7
     - 0 or 7
     - peak V1, V2
     - amplitude
   * - fast, commit ``f0d0090``
     - 12 to 111
     - 2 9 17 24 20 14 6 8
     - 10%
     - 0.898, 1.238 V
     - -5.56 dBFS
   * -
     - 112 to 211
     - 0 10 19 21 19 22 9 0
     - 0%
     - 0.276, 0.386 V
     - -5.95 dBFS
   * - slow, commit ``f0d0090``
     - 12 to 111
     - 10 13 18 10 13 5 11 20
     - 30%
     - 0.805, 1.087 V
     - -5.25 dBFS
   * -
     - 112 to 211
     - 3 6 15 29 26 9 7 5
     - 8%
     - 0.288, 0.481 V
     - -6.06 dBFS
   * - fast, control: banks of ``0b54e99``
     - 12 to 111
     - 45 2 1 2 2 3 1 44
     - 89%
     - 1.162, 1.238 V
     - -6.21 dBFS
   * -
     - 112 to 211
     - 43 1 2 2 4 1 4 43
     - 86%
     - 1.122, 1.238 V
     - -5.51 dBFS

The run at both corners took 18.9 minutes of wall time and 36.5 CPU minutes
(``make trim-zero``), the control run 15.4 CPU minutes. Commit ``f0d0090``
lacks the hold mirror's series switch (next section), so its hold ends
about 10 ns earlier than in the present circuit.

At fast, code 0 now gives a working loop once it has recovered from the
hold, with swings close to those of the signed-off tone (0.29 and 0.38 V).
At slow, code 0 puts the integrators at about 0.6 of their design gain. The
loop converts the tone, but 8% of its codes are 0 or 7 and V2 reaches
0.48 V, against the plan's 0.44 V, so code 0 at slow is a degraded loop
rather than a trimmed one. The model sweep of both codes at each corner,
which would give the stable range for the datasheet, is not built yet.

The drawn TRIM1 bank's steps are smaller than the law
-----------------------------------------------------

In the drawn first integrator the TRIM1 steps are smaller than the law and
uneven, so its code 15 stays above 0.645 of design. TRIM1 is therefore set
by the trim search, which measures the integrator in circuit, and never
computed from the law.

Cause: the layout puts wiring capacitance on each bit's switched plate node,
which keeps part of an opened unit in circuit. In the extracted netlist of
commit ``8c3f845`` (``signoff extract signoff/integrator1.toml
integrator1``), bit 0's plate node on the positive side has 6.2 fF to
ground and 3.0 to 4.3 fF to each of the other bits' plate nodes. The unit
sizes in ``circuits/capbank1.sp`` subtract only the switches' own off-state
part. The ``bank_ron`` bench measures the capacitance by code on the
schematic banks only, so it does not show the drawn bank's steps.

Fix: none in the circuit. The trim search absorbs the smaller steps, and
the ``ugf`` row, which holds the searched code, is met at every corner in
the sign-off run of commit ``8a16209`` (worst 4.18% against 8%, extracted
first integrator).

The hold's mirror had a floating series switch
----------------------------------------------

In the quantizer's power block, a minimum-length NMOS switch (xm4) sits in
series with the 6 um mirror (xm5) that discharges the hold capacitor. In PD
the node between them was left between two off NMOS.

The first fix dropped the switch, because the mirror's gate is grounded in
PD. The pd bench at fast then read 0.701 uA against 0.699 uA with the
switch, with no logic node between 10% and 90% of VDD. The slow wake run of
commit ``f0d0090`` then stopped with a time step too small at 713.4 ns,
213 ns after PD fell (``signoff sim signoff/lullwake.toml wake --corner
slow``). A copy of its deck cut at 0.9 us shows why: without the switch the
mirror draws a little more current, and the hold ends 10 ns earlier, 3 ns
after a rising clock edge. The hold is not timed to the clock, so the
comparator clock then starts in the middle of a high phase, in the same
instant as the flip-flops and drivers leave reset. With the switch the hold
ends 3 ns after a falling edge and the cut deck runs through.

Fix: the switch stays and a minimum NMOS on pd (xm12) clears the node below
it in PD. The cut deck runs through with the release 2 ns after a falling
edge, and the pd bench at fast (commit ``9559336``, extracted first
integrator) reads 0.6994 uA, the quantizer's share 0.4925 uA, and no logic
node at mid-rail.

The release still lands wherever the ramp puts it, only 2 to 3 ns into a low
clock phase at slow. A release retimed to the clock's low phase would remove
that hazard. It needs the clock in the power block or a change to the
quantizer's clock buffer, and it is not made.

Banks shorted through the hold latch the op-amps
------------------------------------------------

The design review (R24) asks that the banks stay shorted until the
quantizer's hold ends, so that the loop starts from empty integrators with
its first decision, and that the hold cover OTA2's start-up at slow with 30%
margin under mismatch. This is not in the circuit. Both op-amps latch with
their outputs at 0 V when their banks stay shorted after PD falls, so the
banks are still shorted in PD alone, and the loop still starts from the
integrators that the input has driven into saturation during the hold.

The ``start_up`` bench of ``studies/lullwake.toml`` (``make start-up``,
outside CI) shows it. It copies both integrators' schematics with their
bank reset on a port of its own, drives that port from the power block's
``rst``, and releases the loop filter from PD with a dc input at half full
scale and every DAC switch open, as the hold leaves them. It then reads both
op-amps' output common mode as the hold ends, and would time OTA2's start-up
against the hold (row ``hold_margin``, at least 1.3 at slow and fast with
four mismatch samples). The whole configuration is schematic, because the
bench must rewire the integrators. In this deck ``rst`` drives only the
banks' reset and not the flip-flops and DAC drivers, so its hold can differ a
little from the whole modulator's (187 to 198 ns over the slow samples
below, 198 ns in the design review's run of ``0b54e99``).

.. list-table:: ``make start-up``, commit ``9559336``, four mismatch samples a corner, schematic
   :header-rows: 1

   * - corner
     - hold
     - OTA1 and OTA2 output common mode as the hold ends
   * - slow
     - 186.9 to 197.5 ns
     - 8.0 to 8.1 mV, 0.1 mV
   * - fast
     - 150.5 to 158.7 ns
     - 10.9 to 11.0 mV, 0.3 mV

Every sample fails the ``hold_margin`` row, because OTA2 never starts. The
eight runs took 1.0 minute of wall time and 1.9 CPU minutes. Runs without
mismatch at commit ``f0d0090``, before the mirror's series switch came back,
gave the same picture at typical, slow and fast (holds 172.4, 189.0 and
157.0 ns, OTA2 at 0.2, 0.1 and 0.3 mV).

Cause: with the reset switches closed, each op-amp's input common mode
follows its output, which is the same second solution that the first trim
search met (design notes, "Trim search latched the op-amps at ground"). The
start-up order leads into it. At slow, saving more nodes of the same deck
(commit ``f0d0090``), the bias current reaches the op-amps 15 to 45 ns after
PD falls and turns on their second-stage current sources at once, while each first stage's
cascode gate follows the slow PMOS load gate pb and rises only about 60 ns
(OTA2) and 80 ns (OTA1) after PD falls. In between, the outputs and with
them the virtual grounds fall from about 0.6 V to below 0.25 V within 40 ns
and to about 0.05 V within 80 ns.
When the cascodes turn on, the input pairs see their gates near 0 V and stay
off, the first-stage outputs return to VDD, and the second stages hold the
outputs at 0 V.

A variant closed the banks later instead, from a second timer in the power
block: open when PD falls, closed about 100 to 200 ns later, open again when
the hold ends (probe runs of the same bench on uncommitted circuits,
schematic, no mismatch). The reset switches then had to grow from 1 um to
16 um NMOS and 20 um PMOS, because with 1 um switches the input current
through them left V1 at -0.23 V and V2 at +0.22 V at slow. With the larger
switches, typical and slow ended the hold with both op-amps started (V1
-28 mV, V2 +4.5 mV at slow), but at fast OTA2 latched at 0 V after the banks
closed, both 100 ns and 165 ns after PD fell. At 100 ns OTA2 had not started
yet. At 165 ns the bank closed on a saturated output, OTA2's input common
mode jumped with it to about 0.9 V, and OTA2's CMFB, which steers 7 of the
40 uA of each first-stage load, could not pull the stage back.

What remains open: shorting the banks through the hold needs op-amps that
start with their second stage held off until the cascode bias is up, and
whose common-mode loop keeps the input pair in range when the output is
tied to the input. Those are changes to ``ota1`` and ``ota2``. Once they are
made, ``make start-up`` gives the hold margin with mismatch, and the hold
can be sized from it.

Wake settling
-------------

The wake bench prints how soon the loop settles after PD falls:
``settle_time_us`` is the end of the first 64-clock mean after which every
64-clock mean of the run stays within 1% FS of the input. The loop has
settled at that instant or at most one clock earlier. The bench also prints
the peak differential V1 and V2 over the first 30 clocks after PD falls,
between samples too (``v1_peak_first_v``, ``v2_peak_first_v``). A run that
ends before 64 means have stayed in the band gives no figure and fails.

Because the banks are still released when PD falls, the figures stay those
of the saturated start that the design review describes. Every mean that
ends before the hold plus 64 clocks holds codes from the hold, so a loop
that started from empty integrators could settle at best about 1.5 us after
PD falls.

.. list-table:: ``signoff sim signoff/lullwake.toml wake --corner typical,slow``, commit ``9559336``, extracted first integrator, the rest schematic
   :header-rows: 1

   * - corner
     - settle time
     - peak V1, V2 in the first 30 clocks
     - worst mean 3 to 4.5 us (row ``wake``)
     - static error
     - TRIM1, TRIM2
   * - typical
     - 1.749 us
     - 1.165, 1.184 V
     - 0.446% FS
     - +0.0057% FS
     - 9, 8
   * - slow
     - 1.789 us
     - 1.111, 1.128 V
     - 0.893% FS
     - +0.0438% FS
     - 13, 12

The two runs took 20.1 minutes of wall time and 39.9 CPU minutes together.
The settle times agree with the 1.75 and 1.79 us of the design review's
reading of the sign-off run of ``0b54e99``. At slow the worst mean of the
row is two quantizer steps from the input (0.893% FS, at 4.27 us), where the
sign-off run of ``8a16209`` read one step (0.446% FS). The row holds, and
the architecture allows a ripple of two steps over 64 clocks, but the slow
corner now has one step of margin left. Its cause was not analysed beyond
this: the circuit differs from that run only by the code sense, which
leaves every bank switch in the same state, and by the clear under the
hold mirror's switch, which moves the release by about 1 ns.
