=======================
TRESA design failures
=======================

Each design failure met on the way is kept here with its cause and its fix,
newest last. Figures name the bench and corner that showed them.

1. Hold leakage through a wide gate PMOS
========================================

The first tresa_hold used a 2 um hv PMOS in its transmission gate. droop at
fast_hot gave 9.0 LSB over 600 us (about 40 pA). The cause is the PMOS drain
junction on VOUT into the VDDA n-well, with gate-induced drain leakage on top
while the gate sits at 3.6 V and the drain at 0.3 V. The PMOS was narrowed to
0.8 um with two fingers sharing one drain on VOUT, which gave 3.6 LSB.

2. Hold too slow with a narrow PMOS
===================================

With a 0.6 um PMOS the gate resistance reached about 9.6 kOhm at 2.3 V (tt),
where the NMOS no longer conducts, and the hold did not settle in two periods.
The PMOS was set to 0.8 um, R_h lowered to 22 kOhm and the NMOS widened to
1 um.

3. rhigh drifts too far for R_h
===============================

rhigh was rejected for R_h. Its temperature coefficient and its wcs sheet
resistance give about 44% more resistance at slow_cold, which breaks the
170 ns limit on R_h x C_h. rppd moves by about 10% and is used instead.

4. Supply levels inside .control
================================

The first ls_delay and fastpass decks wrote ``{vdd}`` inside ``.control``,
where ngspice does not substitute parameters, so their measures found nothing.
The decks now read the supply nodes themselves.

5. d_cosim port width
=====================

The first co-simulation wrapper passed all 107 sequencer inputs in one port.
ngspice's d_cosim with Icarus carried only the low 32 bits of a port, so the
upper code bits arrived as X and Z and channels dwelt at the wrong codes. The
wrapper now takes its inputs in ports of at most 24 bits. It also lists each
port's bits from the most significant one.

6. No operating point for the whole circuit
===========================================

The first fastpass run stopped with "Transient op failed". The latches of the
phase generator and of the level shifters leave the operating point ambiguous,
and gmin and source stepping both failed. The bench now starts from a 1 us
power-up ramp of both supplies with ``uic`` and releases RST_N after 12 us,
as a chip would start.

7. Coarse step short of 64 fine steps
=====================================

The coarse step falls short of 64 fine steps by more than the specification's
1 LSB at tt on the schematic. The cause is not settled. Three attempts are
recorded, each with a short deck of 10 periods (four fine steps after a reset,
then coarse steps), the real bias and the demultiplexer with open gates:

1. The SUM switch of the unit was narrowed from 0.5 um to 0.3 um, since its
   channel charge was the first suspect. The error went from -2.42 LSB to
   -1.34 LSB (then -1.48 LSB with the present cells), and the switch stays at
   0.3 um.
2. F_P2H was loaded with a 90 fF MIM so that its edge would match the slower
   edge of C_P2H. The fine step grew and the error went to -2.68 LSB, so the
   load was removed. Edge rate of the SUM switch gates is not the cause.
3. The VREF decoupling was raised from 1.35 pF to 5.4 pF, in case the charge
   that 64 ph1e switches dump on VREF was sampled unevenly onto the plates.
   The error stayed at -1.51 LSB, so that is not the cause either. A 13.5 pF
   trial stopped with a time step too small at VREF.

The row coarse_step stays in ``signoff/pending`` with its best figure.

8. Phase generator runs that took too long
==========================================

The first phase_gaps deck ran for 11 minutes for 5.6 us, because ``tran
0.1n`` also set the largest time step to 0.1 ns. The benches now give the
largest step (20 ns) explicitly.

9. Reset charge in the first step
=================================

Every short ramp showed a first step after reset of 1.5 to 1.7 LSB. The reset
switch opens at the start of the first stepping period, so its channel charge
lands in that step. This is an offset of the code-0 level, which every error
is taken against, so the bottom DNL window starts one step after the reset.

10. OTA bias start-up
=====================

The first start-up pull-up of tresa_bias (L = 20 um) drew 2.3 uA for good. It
was lengthened to 100 um, which draws 0.46 uA with an unchanged start-up. The
start-up release transistor was at first too weak (2/2 um) to switch the
start-up off, and the bias ran 2.4 times high. It is now 8/2 um.

11. Open holds in AC benches
============================

A hold whose gate is open floats at DC, so the operating point of ota_loop
and noise failed and ngspice fell back to a transient operating point, which
put RAMP at 0.3 V in every case. Each hold in those two benches gets a 1 GOhm
bleed to RAMP, which moves nothing above 1 Hz, and the DC level of RAMP is set
by a source behind a 1 GH inductor, which closes the loop at DC only.

12. Simulation cost
===================

The first whole-circuit run cost about 16 s of CPU per clock period, four
times the budget. XSPICE had cut trtol to 1 because of the sequencer's
bridges (``set xtrtol`` restores it), and 40 dummy units carried switches
onto SUM (they are now bare plates on VSS). Nine tenths of what remains is
device evaluation of about 900 PSP transistors. The ramp bench was cut from
225 to 161 periods, and it loads RAMP with the eight holds alone, because
the select latches (moved from tresa_phase into tresa_demux for this) and
the level shifters of the demultiplexer stand still through that run.

13. Time step too small at VREF
===============================

Long runs stop with "timestep too small", nearly always at VREF. The stops
fall 7 to 18 ns after a phase edge, in a quiet stretch where the time step
has been growing, and the step then collapses to 2.5e-20 s. Which run stops
and where changes with any small change of circuit, options or corner, but a
given run stops at the same time every time. The cause is not found.

The following were tried, each on a run that stopped:

- KLU in place of the default solver: more stops, at slow_cold, fast_hot
  and in most mismatch samples.
- abstol 1e-10 and chgtol 1e-13, reltol 3e-4 and reltol 1e-3: more stops.
- trtol 20: stops at slow_cold and in mismatch samples.
- itl4 = 100: the stop stays at the same time, so the step is not cut for
  want of Newton iterations.
- gmin 1e-10: the same stop. rshunt 1e12 and pivrel 0.1: earlier stops.
- maxord 1: one run went past its stop, another stopped in its first
  period.
- a largest time step of 10 and 5 ns: one 21 us run went through at 10 ns,
  the same run stopped at 5 ns.
- VREF decoupling of 1.35, 5.4 and 13.5 pF: no change.
- cshunt 1e-17 (a small capacitor from every node to ground): stops at
  other times.
- As a diagnosis only, the unit's cap_cmim replaced by a plain capacitor:
  the ramp run at tt went past its stop, but the run at slow_cold still
  stopped, so the MIM model alone is not the cause.

The stops fall in the intervals where both plates of the stepped units
float between their switches, or just after. Every MIM device of the kit
carries a 55 mOhm series resistor, and the PSP transistors are compiled
models (OSDI). Either may be involved. Until the cause is found the whole
circuit and ramp rows stay in ``signoff/pending``. One fastpass run with KLU
finished at tt before the select latches moved (run record, section 3).

14. Planted fault too slow for CI
=================================

signoff plants a fault only after every other check has ended, so a planted
fault on fast_pass_error_tt adds one whole fastpass run of about 40 minutes
after the spec runs of about 70 minutes. That would take CI close to its
limit of 120 minutes. The fault runs as ``make fault-fastpass`` on a copy
instead, and its result is kept in the run record.

15. Ramp bench samples before the switch charge
===============================================

The one ramp run of the CI that finished (fast_hot) gave a worst DNL of
11.6 LSB and coarse errors of -13.6 and -25.4 LSB, although its fine steps
were 608.8, 608.7 and 608.5 uV in the three windows and its coarse steps
37.54 mV. The first coarse step after fine steps came out 28.0 mV and the
first fine step after coarse steps 10.2 mV. The bench samples RAMP 10 ns
before the rising clock edge, while the SUM switches of the period are still
closed, so the charge that those switches release when they open is counted
in the next period. At every change of gear one step then carries the other
gear's switch charge. A hold sees RAMP after the switches have opened, so
the bench now samples at the end of ph1 of the following period. Run again
that way at fast_hot, the same bench gave a worst DNL of 0.0004 LSB and
coarse errors of -2.33 and -2.31 LSB.

16. Coarse step short of 64 fine steps, by design
=================================================

With one switch set per gear, 2 fF of wire load on each unit plate and wire
loads on every net of tresa_phase and tresa_ls, the ten-period steps deck
at tt gave a coarse step 2.88 LSB short of 64 fine steps. SUM fell by 130 mV
at the instant the coarse SUM switches stopped conducting. SUM and VREF are
shared by both gears, so 64 units move them 64 times further than one, and
whatever they carry at a switch's turn-off is not the same per unit in both
gears. The attempts, each on the steps deck at tt:

1. The SUM-switch gate given an RC turn-off edge (about 65 ns, both lines
   padded to about 260 fF, resistor ideal in a copy of the deck): -1.64 LSB.
   SUM was then within 0.16 mV at the turn-off, but it dipped 14 mV earlier,
   when the bottom switches opened while the SUM switches still conducted.
2. A designed opening order: the bottom switch of a gear holds until its
   SUM-switch gate is sensed low, so the top plate is cut off first and the
   bottom plate's charge cannot reach SUM: -0.79 LSB.
3. The same edge twice as slow: -0.79 LSB, so the edge was slow enough.
   Diagnostic copies then gave -0.91 LSB with VREF from a stiff source,
   -0.71 LSB with the fine trunk's wire load equal to the coarse one per
   unit, and showed VREF falling 9.4 mV as the 64 ph1e switches cut off.
   The rest is the channel charge of the top-plate switches, which the two
   gears share out through SUM and VREF in different proportions.
4. Every switch at the least width of its device (0.15 um a finger, from
   0.5 um and 0.3 um): -0.14 LSB at tt and -0.25 LSB at fast_hot, with the
   shaped edge now made by tresa_edge (rhigh and a 200 fF MIM). The extracted
   core gave -0.26 LSB at tt.

The rule in force: the SUM switch turns off on a shaped edge, the same in
both gears, before the bottom switch opens, and the switches carry the least
channel charge. The steps bench prints SUM and VREF at the turn-off of both
gears, and project rows hold them within 1 mV.

17. Steps deck stopped at slow_cold
===================================

The first steps run at slow_cold stopped with a time step too small at VREF
at 9.230 us. That is 230 ns after a rising clock edge, where the coarse ph1e
and ph1 switches turn on: 64 bottom plates charge from VSS to VREF through
the 1 kOhm reference source. It follows the slow tail of the shaped SUM-switch
edge, which is slowest at -40 C, and the 10 ns RC delay before ph1e, so the
step had grown to its 2 ns limit. Breakpoints every 2 ns up to 200 ns after
each rising edge left the stop at the same instant, since it lies beyond
them. Up to 320 ns the run finished. The deck now places them there.

18. A planted Miller-capacitor slip that no row catches
=======================================================

The first planted circuit fault typed the Miller capacitor on the NMOS
output gate of tresa_ota at a tenth of its size. ota_loop at tt then gave
88 to 105 deg of phase margin, more than the clean 76 to 82 deg, because
the Miller capacitor on the PMOS output gate still compensates the loop.
The patch stays in tests/faults as a listed miss, and the planted circuit
fault is the hold PMOS typed ten times wide, which hold_droop_low catches.

19. Fast pass stopped at tt where ph1e rose
===========================================

With the breakpoints of section 17 and a largest step of 20 ns, the fast
pass at tt stopped with a time step too small at VREF at 111.125 us. A rerun
that saved the phase generator's nets stopped at the same instant, 125 ns
after a rising clock edge of a fine step: the fine SUM-switch line had
fallen to 0.40 V, the bottom switch had opened, the RC node of the ph1e delay
was crossing its inverter's threshold and ph1e was about to rise. The step
was 0.38 ns, inside the breakpoint window, so the step size at the edge was
not the cause. Three candidates were run on the whole pass at tt:

1. A largest step of 5 ns: finished, 111.5 cycles, worst error 0.37 LSB,
   13.6 s of CPU a period, the same as the run that stopped.
2. Damped trap (xmu 0.49): stopped at 74.13 us, at 23.7 s a period.
3. Breakpoints every 1 ns in the same windows: stopped by hand after 34 min
   of CPU, unfinished, to free the machine for the CI run.

The long decks took a largest step of 5 ns from then on (section 20).

20. Ramp mismatch sample stopped with a 5 ns largest step
========================================================

In the first CI run with the 5 ns largest step, the ramp of mismatch sample
6 stopped with a time step too small at VREF at 8.111 us. That is 111 ns
after the rising clock edge of a fine step, the instant at which ph1e rises
at tt in the rerun of section 19. A copy of that deck cut to 12 us stopped at
the same instant, and finished with a largest step of 2 ns, of 1 ns, or with
2 fF from every node to ground (cshunt). The ramp and fastpass decks now take
2 ns, as the steps deck does. Which long runs of CI finish with it is kept in
the run record.

21. Long runs that still stop with a 2 ns largest step
======================================================

In the CI run with the 2 ns largest step (run record, section 4), 13 of 16
long runs finished. Three stopped with a time step too small at VREF: the
ramps of mismatch samples 5 and 6 at 137.125 and 139.111 us, and the fast
pass at slow_cold at 39.241 us, 240 ns after a rising clock edge, where ph1e
rises at slow_cold. The ramp stops lie 125 and 111 ns after a rising edge,
where ph1e rises at tt. The copy of the project with the planted R_h slip
(``make fault-fastpass``) stopped at 8.001 us, 0.7 ns after a rising edge.
These stops were not rerun with saved nets, so what each Newton attempt
met is not known beyond its instant. Their rows stand in ``signoff/pending``
with reasons that start with "tool:". Each stop so far falls where ph1e or
the clock edge switches the phase lines of a gear, which is where the next
attempt at step control or at a gentler ph1e edge should look.

On the circuit before the shaped SUM-switch edge (one switch set per gear,
wire loads, 10 ns delays), damped trap (xmu 0.49) with breakpoints every 2 ns
for 64 ns after each clock edge finished all 16 long runs of the CI set in
hand runs of the signoff decks, and saving the nets before six gear stops
showed each failing attempt spanning the switching of the inverter at the end
of an RC delay of tresa_phase (ph1e after D1, the ph2 gates after D2). Its
coarse errors were 0.04 LSB off gear at reltol 1e-5 at tt. With the shaped
edge, damped trap stopped the fast pass at tt (section 19), so it was not
taken over.

22. Fast pass at slow_cold, rerun with saved nets
=================================================

The fast pass at slow_cold was run again through ``signoff sim`` on the
extracted core, and it stopped at 39.2414 us as in CI. A copy of its deck
that saved every node from 38.9 us stopped at the same instant, so the
saving did not change the step sequence. In the last 12 ns the steps were
0.1 to 1 ns, and VREF, SUM and RAMP stood still within 10 uV. What moved was
the ph1e delay of tresa_phase: the RC node D1_B fell through 0.51 V, the
threshold of the inverter after it, whose output P2LOWD had risen from 0.07
to 0.68 V in 3.6 ns, and the input stage of the AND gate that makes PH1E was
half switched. The coarse SUM-switch gate was still falling on its shaped
tail (0.23 V). So the failing Newton attempt is two cascaded gates in their
high-gain region at a step of 0.3 ns, not a large step or an event at VREF,
whose name ngspice reports only as the node that failed its convergence
test. A delay without an RC node crossing a logic threshold, or a Schmitt
input, is the design change that this points to; it is not tried yet.

23. No model fault that model_inl catches yet
=============================================

The planted circuit fault that must move a figure of the model was sought
with the OTA block deck and the model's 4096-step ramp at tt, slow_cold and
fast_hot. The OTA and C_int are inside the drawn tresa_core, so a slip in
cells/tresa_ota.sch alone moves nothing that the benches simulate; a patch
must change the device table in layout/tresa_core.tcl as well. The slips
tried and the largest model INL that each gave:

1. An OTA length shortened (mirror, input pair, output NMOS or PMOS):
   0.93 LSB.
2. An OTA width cut by ten (output stage, tail, bias): 0.89 LSB.
3. An OTA length typed 8 um for 0.8 um (MND1, MNO, MPO 0.55 LSB, MPD1
   0.85 LSB).
4. The reset switch ten times wider: 0.36 LSB.
5. The reset switch drawn as sg13_lv_nmos: 2.52 LSB at fast_hot. With its
   body tied to SUM as well, 152 LSB at tt, but that is two slips.

The OTA keeps 77 to 84 dB of gain at tt, so no single slip of its sizes
takes the finite-gain bow past 4 LSB. The fault stays pending.

24. Damped trap on the long runs that gear stops
================================================

The three long runs that stop with gear (failure log, section 21) were run
again by hand from their signoff decks with method=trap xmu=0.49 and the
same breakpoints and 2 ns largest step. All three finished: the fast pass
at slow_cold (0.43 LSB, 111.5 cycles, 109 uW) and the ramps of mismatch
samples 5 and 6 (coarse errors -0.66 and -0.48 LSB, DNL at most 0.002 LSB).
Full ramps at tt and fast_hot with damped trap also finished, with coarse
errors of -0.26 and -0.48 LSB against gear's -0.26 and -0.49 LSB in CI, so
the two methods agree within 0.01 LSB there. Damped trap took 1954 s of CPU
for the ramp at tt, 12.1 s a period against about 7 s with gear, so CI
with it everywhere would take about 95 minutes on 8 cores. The fast passes
at tt and fast_hot with damped trap had not finished when these runs were
written down, so it is not yet known whether it finishes every long run of
CI, and the decks still use gear.

25. Model OTA deck stopped at slow_cold
=======================================

The block deck that measures the OTA's input error against RAMP level for
the model stopped at slow_cold in its DC sweep, with abstol at 1e-15 A.
The currents that the sweep resolves are pA leakages on SUM, so abstol was
set to 1e-14 A, still two decades below the smallest leakage that the model
takes. The deck then ran at all three corners.

26. Sequencer route stuck at about 740 violations
==================================================

The first runs of the stock flow on the sequencer left detailed routing at
about 740 violations after its iterations. The platform's tracks do not
fall on the standard cells' pin grid, so pin access was poor. Tracks on
the cells' own grid (0.48 um across, 0.42 um along the rows, in
``flow/make_tracks.tcl``) and 30% of each routing layer held back for global
routing (``flow/fastroute.tcl``) gave a route with no violation.

27. Sequencer hold slack of 0.086 ns
====================================

With the clock tree built, the fast corner's hold slack was 0.086 ns, a
margin too thin for a 5% derate on the hold paths. The flow's hold repair
now works to a margin of 0.25 ns (HOLD_SLACK_MARGIN), which gave 0.24 ns of
hold slack after routing with the derate.

28. The reset synchroniser adds one period
==========================================

RST_N reached the sequencer's registers without a synchronising register,
so its release could meet a clock edge. One register now releases the
internal reset. The first pass then begins one clock later: the fast pass
takes 112.5 cycles in place of 111.5, on transistors at tt and in the
model, and the model's tests were changed to the new count.

29. Fast pass at slow_cold stops at 6.0 us after the synchroniser
=================================================================

With the reset synchroniser, the gear fast pass at slow_cold stopped with
a time step too small at VREF at 6.00091 us, 0.9 ns after a rising clock
edge, early in the first pass, where before it stopped at 39.24 us. The
stop moved with the shift of one period, so it is a property of the step
sequence and not of the event at that edge, as section 22 found.

The CI run of that commit was ended at its 2 h limit inside ``signoff
run``, and its log does not show which run held it up. The model bench
repeats the fast pass that the fastpass bench runs, since benches share no
results, so each corner simulates it twice.

30. A smaller largest step on the stopped long runs
===================================================

The runs that stop with gear and a 2 ns largest step were run again by hand
from their signoff decks with other step control, one change at a time,
while about ten runs shared the machine:

1. Fast pass at slow_cold, largest step 1.8 ns: finished, 0.43 LSB, 112.5
   cycles, 109 uW, 1000.6 ns from the last gate to the reset, 2258 s of
   transient analysis (19.1 s a period).
2. Fast pass at slow_cold, largest step 1.5 ns, reltol 0.8e-4 or trtol 5:
   each had passed 6.0 us without a stop when it was ended, unfinished, to
   free the machine.
3. Fast pass at tt with damped trap (xmu 0.49) and the 2 ns step: stopped at
   19.13 us, so damped trap does not finish every fast pass either.
4. Ramp, mismatch samples 5 and 6, largest step 1.8 ns: both finished, with
   coarse errors of -0.66 and -0.48 LSB (damped trap gave the same, section
   24) and a DNL of at most 0.0019 LSB. The same step made sample 4 stop at
   4.0004 us, on the first clock edge, where it finishes with 2 ns.

5. Fast pass at tt and fast_hot, largest step 1.8 ns, run by hand after
   the CI run of commit 28b9cbc: both finished, with worst errors of 0.374
   and 0.171 LSB against 0.376 and 0.172 LSB with 2 ns, the same 112.5
   cycles and 1000.6 ns, and 1934 to 2010 s of transient analysis.

A smaller step moves the stops rather than removing them, as the failing
Newton attempt of section 22 predicts, so each deck keeps the step whose
finishes were counted. The fast pass takes 1.8 ns, with which it finished
at all three corners (2 ns stopped at slow_cold), and its figures moved by
at most 0.002 LSB. The ramp keeps 2 ns, with which 11 of its 13 CI runs
finish, since 1.8 ns stopped a sample that 2 ns finishes.

31. Damped trap and more Newton iterations on the ramp
======================================================

Two more step controls were tried on the ramp by hand, each from the
signoff decks of the CI run of commit 7e11cf2 (the same circuit as now),
run one at a time in folders of their own with the kit's ``.spiceinit``:

1. Damped trap (method=trap xmu=0.49), with the deck's breakpoints and 2 ns
   largest step, on the nine ramps of CI that section 24 had not run
   (slow_cold and mismatch samples 1 to 4 and 7 to 10). Samples 7 and 8
   stopped with a time step too small at VREF at 39.1156 and 37.1271 us,
   116 and 127 ns after a rising clock edge, where ph1e rises at tt, as in
   the gear stops of samples 5 and 6. The other seven were ended unfinished
   once two had stopped, since damped trap could no longer finish every
   ramp.
2. itl4 = 1000 in place of 100 on sample 4 with a 1.8 ns largest step,
   whose stop at 4.0004 us (trouble with node rst) a deck cut to 8 us
   shows within a minute: the same stop at the same instant. So the
   attempt that fails is not one that more iterations would finish.

Over the three step controls counted on this circuit, gear at 2 ns stops
two of the thirteen ramps of CI (samples 5 and 6), gear at 1.8 ns stops
sample 4, and damped trap stops samples 7 and 8, each at the edge where
ph1e rises or at a clock edge. No step control found finishes every ramp,
so the ramp keeps gear at 2 ns and its two mismatch rows stay pending as
a limit of the simulator. The design change that section 22 points to, a
ph1e delay whose RC node does not cross a logic threshold, is not tried:
any change of the circuit draws a new set of stops, and only a whole CI
run can count them.

32. More model-fault candidates
===============================

Section 23's search was carried on with the model bench's block decks and
the model's 4096-step ramp, run by hand without the transistor fast pass,
on the extracted core of the CI run of commit 7e11cf2 with one device of
its netlist changed. Largest model INL of each slip, at the corners run:

1. The output bias of tresa_bias (MNO) typed 40 um wide for 4 um, ten
   times IB: 0.47 LSB at tt, 0.49 at slow_cold, 0.77 at fast_hot (gain
   43 dB at 0.3 V there).
2. The bias resistor typed 8.2 um long for 82 um: 0.80 LSB at slow_cold;
   at fast_hot the OTA no longer reaches 1.65 V, so the model bench fails
   and the slip is no catch.
3. The reset switch drawn as sg13_lv_nmos: 2.79 LSB at fast_hot, with a
   SUM leakage of 11 pA at 0.5 V rising to 39 pA at 2.75 V; with the lv
   device's own 0.13 um length, 1.60 LSB (8 to 17 pA).
4. The OTA's output NMOS drawn as sg13_lv_nmos: 1.84 LSB at slow_cold, 0.16
   at fast_hot. Its output PMOS as sg13_lv_pmos: 1.94 and 0.76 LSB.
5. The floating class-AB NMOS as sg13_lv_nmos: 1.04 and 0.06 LSB; its PMOS
   as sg13_lv_pmos: 1.33 LSB at slow_cold.
6. The OTA's NMOS current source into the first stage given four fingers
   for two: the OTA no longer covers the range, so the model bench fails.
   Its PMOS source into the class-AB gate given four for two: 0.22 LSB.

The model's INL has two causes only: SUM's error against the RAMP level,
through which each step scales with SUM, and the SUM leakage integrated
over the 4.1 ms of the precise ramp. A leakage that grows in proportion to
the level bows the ramp by about G dV T / (8 C_int), so 4 LSB needs some
50 pA of leakage across C_int at 2.4 V, more than the lv reset switch
gives. The class-AB OTA holds its gain against each single slip of a size
or a device kind that still lets it cover the range, so the model fault
stays pending.

33. Ramp stops where ph1e rises, and at a clock edge
====================================================

The ramp of mismatch sample 5 was run again by hand with gear and the 2 ns
step, every node saved from 137.0 us, and it stopped at 137.1246 us as in
CI, 124.5 ns after the rising clock edge. In the last 3 ns the steps were
0.08 to 0.7 ns. The RC node D1_B of tresa_phase fell from 0.66 to 0.59 V
through the threshold of the inverter after it, whose output P2LOWD rose
from 0.05 to 0.51 V, and the input stage of the AND gate that makes PH1E
was half switched, exactly as in the fast pass at slow_cold (section 22).
The stop of sample 4 with a 1.8 ns step (4.0004 us, section 30) was read
the same way: the step had doubled from 13 to 208 ps along the linear
1 ns clock edge, and the attempt after it carried the clock buffer's input
across its threshold in one step.

So both kinds of stop are a step that grows across a slow edge into a
standard cell. A second breakpoint source in the ramp deck puts a corner
every 0.1 ns over each clock edge and every 0.5 ns from 90 to 150 ns after
each rising edge, where ph1e rises at tt, so that the step stays near 0.1
and 0.2 ns there. The fast pass deck keeps its own step control, with
which all six of its runs finished in CI.

With it, all thirteen ramps of CI (tt, slow_cold, fast_hot and the ten
mismatch samples) finished in hand runs of the signoff decks, at 8.3 to
9.1 s of CPU a period with eight runs sharing the machine, against 7.3 to
8.1 s before. The coarse errors moved by at most 0.01 LSB against the CI
run of commit 7e11cf2 (-0.272 against -0.263 LSB at tt, -0.490 against
-0.489 LSB at fast_hot), and the largest DNL stayed at 0.021 LSB.

34. Where the ramp's time points fall
=====================================

The ramp deck of commit 1cdbc8c cut to ten periods (reset, three fine, three
coarse, one without gear, one fine) took 24,120 time points at tt, about
2,000 in each stepping period: 75 over the rising edge, 245 from 1.2 to
90 ns, 600 from 90 to 150 ns under the 0.5 ns train (steps 0.02 to 0.27 ns),
375 from 150 to 320 ns under the 2 ns train (steps up to 1.04 ns, 0.45 ns on
average), 93 from 320 to 500 ns at the 2 ns largest step, 75 over the
falling edge, 300 from 501 to 564 ns and 221 from 564 to 1000 ns. The trains
placed about 1,200 of them. Half VDDL is crossed by the SUM-switch gate at
23, 37 and 66 ns after the rising edge at fast_hot, tt and slow_cold, by
D1_B at 66, 128 and 230 ns (ph1e follows within 3 ns), by D3_B and D2_B at
73, 143 to 155 and 255 to 263 ns, and after the falling edge by D3_B, D2_B,
the ph2 gates and D1_B between 508 and 575 ns. The 0.5 ns train covered ph1e
at tt only.

35. Step governors in place of breakpoint trains
================================================

Each attempt ran on the ten-period ramp deck at tt unless named:

1. Governors whose windows were built on B-source nodes of their own (window
   A 0.8 ns, window B 0.2 ns on D1_B), the 0.1 ns corners over the clock
   edges, a 2 ns largest step: stopped with a time step too small at VREF at
   9.50589 us, 5.9 ns after the falling edge of the last coarse period,
   while the bench's COARSE control fell over 2 ns into the latches of
   tresa_phase. A rerun that saved every node from 9.40 us stopped at the
   same instant after steps of 0.07 to 0.27 ns, so this is again a slow edge
   into a standard cell. The run also took 6.0 Newton iterations a point.
2. The windows written as functions of time inside the governors' own
   sources, and corners every 0.1 ns over each 2 ns control edge: finished,
   19,552 points, 2.9 iterations a point.
3. Clock-edge and control-edge corners alone: 13,467 points. Not taken, since
   nothing held the step where ph1e rises.
4. Window A at 1 ns, 2 ns largest step, whole ramp with presets at tt and
   slow_cold: both finished, 1,534 and 1,587 points a period, figures within
   0.0004 LSB of attempt 5.
5. Window A opened 12 ns ahead of each edge and held to 620 ns, 4 ns largest
   step (the deck now): ten-period deck 16,964 points at tt, 24 to 29% less
   CPU than the trains side by side at the three corners. The coarse error
   moved by at most 0.0006 LSB, and by 0.0076 LSB at reltol 1e-5. All
   thirteen ramps finished with it (run record, section 4).

Two more cuts were measured on the ten-period deck at tt and not taken,
because no long run was counted with them: a three-phase governor in place
of the pair (7% fewer iterations, the same figures) and a 10 ns largest
step (4% fewer, fast_hot's coarse error moved by 0.003 LSB). Both
together were then run on the whole ramp, five runs at a time: fast_hot,
slow_cold and sample 2 finished with 27 to 32% less CPU than with the
deck's step control and coarse errors within 0.003 LSB, but tt stopped at
82.109 us and sample 1 at 64.111 us, each about 110 ns after a rising clock
edge, where ph1e rises, with a time step too small at VREF. So the deck
keeps the pair of governors and the 4 ns step.

The same governors were tried once on the steps deck at tt, in place of its
2 ns breakpoint train: 183 s of CPU for the run and its rerun at reltol
1e-5 against 202 s, with the machine more heavily loaded, but the rerun's
change grew from 0.0008 to 0.0076 LSB. The steps deck keeps its train.

A run of the ten-period deck of attempt 2 with ``rusage all`` spent 61.0 s
of its 69.3 s of transient analysis loading the matrix, that is evaluating
the devices, 4.2 s factoring and 1.6 s solving. So the cost of a time
point is the devices' own: 228 of the ramp's 288 PSP devices are in
tresa_drive, 180 of them in tresa_phase, whose three sg13g2_dlhq_1 latches
alone hold 54.

36. The model's output range and the planted model fault
========================================================

The model's OTA deck swept RAMP to 2.95 V, and the model held its
input-error table beyond it, so a model ramp past the OTA's range went on
rising. The deck now sweeps RAMP less SUM in 5 mV steps to VDDA less 0.2 V,
and the range ends where the loop's incremental DC gain first falls below
40 dB above 1.5 V. The model holds RAMP there. On the extracted core the
range ends at 3.259 V at tt, 2.974 V at slow_cold and 3.534 V at fast_hot,
427, 161 and 666 mV above the model's code 4095, so the clean ramp does not
clip (model INL 0.293, 0.273 and 0.359 LSB).

Two slips of C_int were tried, each in a copy with the core drawn and
extracted again:

1. Both plates typed 45.8 um for 64.8 um in the schematic and the drawing:
   the wiring, placed for the larger plates, shorted SUM to RAMP, the
   extraction refused the core and the build failed, which is no catch.
2. The second plate left out of the schematic and the drawing: the
   extraction matched, C_int was 6.32 pF and the fine step 1236 uV at tt,
   and the model's ramp reached the output range at code 2394 and stayed
   there. Model INL was 2096.5 LSB at tt, 2134.3 at slow_cold and 2041.4 at
   fast_hot. This is the planted fault.

37. Probes in place of breakpoint trains in the fast pass
=========================================================

The fast pass deck with the 2 ns trains spent 1,462 accepted time points a
period in periods 4 to 13 at tt: about 1,010 in the two trains, about 100
at the clock edges and about 350 elsewhere. Three 21 us runs with the nodes
of the phase generator saved placed its fast internal edges. The sense
inverter's output rises 58, 109 to 115 and 205 to 212 ns after the rising
edge at fast_hot, tt and slow_cold, ph1e 66 to 71, 125 to 131 and 231 to
242 ns, and D2 and D3 79, 140 to 146 and 257 to 267 ns. After the falling
edge D3 moves at 509 to 524 ns, D2 at 517 to 550 ns and D1 at 526 to
577 ns, so the slow_cold D1 edge lay past the 564 ns train. Each attempt
ran on a 14 us deck at tt unless named:

1. Fixed windows over the three corners' edges still cover about 320 ns a
   period, about 8% fewer points by count. Not run.
2. Probes on the slow edges into gates, active from t = 0: 20,722 points,
   only 3% fewer, because the probes ran through the whole supply ramp
   (6,995 points in the first microsecond). Each probe is a d_osc that
   runs fast only while its node is near its gate's threshold, and a
   dac_bridge into a resistor turns its edges into breakpoints.
3. Probes from 1.1 us: 14,425 points (33% fewer) and 29% fewer iterations.
   The long runs at tt, slow_cold and fast_hot and the RST_N case
   finished.
4. The pass from holds at 2.7 V stopped at 61.1154 us with a time step too
   small, and at the same instant and point count with every node saved
   from 60.8 us. The stop is 115.4 ns after a rising edge of a coarse step.
   The sense inverter's output c_p2hn rose at about 80 mV/ns through 0.55
   VDDL, the NAND that drives the 64-finger bottom-switch gate fell from
   1.04 to 0.75 V, and the steps were 0.04 to 0.37 ns between probe edges
   1 ns apart. The sense output moves about three times faster than the RC
   delays, so a second band at 0.25 ns from 0.3 to 0.7 VDDL was added on
   f_p2hn and c_p2hn. With it the pass from 2.7 V finished, as did tt,
   slow_cold and fast_hot (the deck now).

Side by side on the 14 us deck, the deck now took 28% less CPU than the
trains at tt (131.0 against 182.4 s) and 19% less at slow_cold (150.2
against 186.3 s). At reltol 1e-5 the trains left each coarse step 1.7 uV
short, and the probes were within about 0.2 uV a step after the first.

38. The holds did not start where the bench said
================================================

With ``uic``, the fast pass deck's ``.ic`` on VOUT was lost at the kit's
cap_cmim, whose inner node behind its 55 mOhm resistor starts at 0 V, so
``make fastpass-high`` had started from 0 V. Each attempt ran on a 3.6 us
deck at tt:

1. ``.ic`` on VOUT and on the MIM's inner node: VOUT was 2.61 V at 1 ns,
   2.03 V at 10 ns and 1.00 V from 0.5 us. The drain junction of the gate
   PMOS into the VDDA well discharged the hold while VDDA ramped.
2. VDDA up from t = 0 as well: VOUT fell to 0.287 V by 0.5 us. The select
   level shifters, with VDDA up and VDDL low, latched both outputs high, so
   the gate NMOS conducted into RAMP, and the run stopped at 1.00055 us.
3. The select level shifters also started with their gates open: VOUT held
   2.698 V from 1 ns to 3.4 us, and the whole pass finished.

The start levels that the deck now prints showed that the holds did not
start at 0 V either with the supplies ramped together: 64.5 mV at tt,
341 mV at slow_cold and 0.32 mV at fast_hot, charged through the undefined
level shifters during the ramp. The specification's fast pass starts from
holds at 0 V, so every pass now starts as in attempt 3, with VDDA up and
VDDL ramped.

39. CI over 4 h of CPU
======================

The CI run of commit 4eda723 took 4.53 h of CPU against 4 h, 3.82 h of it in
the 16 long runs. 88% of a ramp's CPU was device evaluation, so the lever
was the device count of the drive and the demultiplexer, which the fast
pass and the ramps simulate at every time point. The ramp deck held 288
PSP devices and the fast pass 618, and 54 of the ramp's and 198 of the
fast pass's were in the kit's sg13g2_dlhq_1 latches (18 devices each),
whose clock buffers every latch of a row repeats.

1. Own static latch (tresa_latch, eight devices, input and feedback
   transmission gates on LATCH and its complement, one inverter for the
   complement in tresa_phase and one in tresa_demux).
2. tresa_ls with one output and without its second input inverter. The
   drive used only one output of each level shifter, and the other drove a
   wire load alone. The SUM-switch lines now leave tresa_phase from NAND3
   gates in place of AND3 gates, so that the level shifter's only output
   is the complement that tresa_edge takes.
3. tresa_gate for each channel: the select latch, the level-shifting latch
   and one inverter for each gate of the hold, 16 devices where the latch
   and the level shifter took 34.

Side by side at tt on the extracted core, the steps deck (ten periods and
its tight-reltol rerun) took 151.5 s of CPU against 196.1 s (23% less),
with the fine step unchanged and the coarse error -0.2618 against -0.2614
LSB. The whole ramp took 4.67 s a period (509 s over 109 periods), and the
fast pass 9.35 s a period (1103 s over 118 periods, 1,304 points a
period), against 6.58 and 13.80 s in the CI run of 4eda723, with fewer
runs beside them. The hold's gate edges changed order: each gate now rises
fast and falls on the level shifter's weak pull-up. The pedestal moved by
at most 0.44 LSB (2.1 V), the fast-pass error at tt rose from 0.381 to
0.479 LSB and model match from 0.394 to 0.428 LSB, and the droop rows
stayed at 3.62 and 0.48 LSB at fast_hot.

The first CI run of this circuit (commit ef5f9ae) finished 15 of its 16
long runs. Mismatch sample 9 of the ramp stopped at 21.1079 us with a time
step too small at VREF. Its deck, rerun to 21.2 us with every node saved,
stopped at the same instant after the same 27,240 points. There, 108 ns
after a rising clock edge in a fine period, the fine SUM-switch gate F_P2H
stood at 0.52 V on its shaped turn-off, the sense inverter's output F_P2HN
rose through 0.64 V at about 100 mV/ns, and the NAND behind it had taken
the fine bottom-plate gate F_P2 from 1.20 to 0.65 V within 0.7 ns, all
under window A's steps of about 1 ns. The fast pass deck holds this edge
with a band on F_P2HN and C_P2HN (section 37, attempt 4), and the ramp deck
had none. A sense governor like window B (0.2 to 0.8 VDDL on F_P2HN and
C_P2HN, in the first 450 ns after a rising edge, about 0.2 ns) took the
same deck past the instant (29,443 points to 22.2 us), and the whole
sample-9 ramp finished with it: 473 s of CPU, 1,391 points a period, DNL
0.0019 LSB and coarse errors -0.010 and -0.013 LSB.

The CI run of commit a8d60e2 finished all 16 long runs and took 1964 s on
8 cores and 3.27 h of CPU (run record, section 4). The ramps took 4.42 to
5.04 s a period and the fast passes 6.97 to 9.36 s.

40. Switch charge in the fine step
==================================

With C_int drawn as two MIMs, the steps deck's first pass gave a fine step
of 618.10 uV at tt on the extracted core. Part of it was C_int's ratio
(section 41), and the schematic's +0.7% at tt, +0.1% at slow_cold and
+1.4% at fast_hot was switch charge and offset. The OTA's offset at tt
without mismatch is -0.026 mV, so the residual was switch charge. The
top-plate switch to VREF (ph1e) opened in about 1 ns, and part of its
channel charge stayed on the floating top plate, which ph2 then moved onto
C_int. Each attempt ran on the steps deck's first pass on that core, at tt
unless named:

1. A series resistor on the fine ph1e line alone, as a probe of the
   effect: 616.11 uV at 1 MOhm, 613.91 uV at 5 MOhm and 612.51 uV at
   20 MOhm. A slow turn-off takes about 5.6 uV (0.9%) off the step.
2. A driver with a shaped turn-off for each gear's ph1e line
   (tresa_edge_lv: fast pull-up, pull-down through about 64 kOhm of rhigh,
   22 um long, into a 97 fF MIM), ph1 still 15 ns after ph1e: 613.25 uV at
   tt, 618.25 uV at fast_hot (627.28 before) and 608.96 uV at slow_cold
   (610.61 before). ph1e then led ph1 by only 4.40 ns at fast_hot, below
   the 5 ns of row ph1e_lead.
3. rhigh 15 um and ph1 delayed by an 80 um rhigh in tresa_phase (about
   20 ns): the run at tt stopped with a time step too small at 54 ns,
   during power-up at VREF, at the same instant when repeated.
4. rhigh 15 um and a 75 um delay: 613.70 uV, ph1e 15.9 ns ahead of ph1.
5. rhigh 16 um (about 47 kOhm) and an 80 um delay, which is the circuit
   now: 613.62 uV at tt (ph1e 16.97 ns ahead), 618.78 uV at fast_hot
   (8.11 ns) and 609.14 uV at slow_cold (30.6 ns). The coarse error also
   fell, from -0.26 to -0.07 LSB at tt, from -0.49 to -0.12 LSB at fast_hot
   and from -0.10 to -0.03 LSB at slow_cold.

The shaped edge takes 0.77% off the step at tt, 1.45% at fast_hot and
0.25% at slow_cold, which is the switch-charge residual of the schematic.
The fine line carries one gate and 1 fF of wire against the coarse line's
64 gates and 14 fF, so a 4.6 um MIM on the fine line gives both lines the
same edge. The whole steps bench at tt, with both passes, gave 613.63 uV
and -0.068 LSB with this circuit and C_int of two MIMs.

41. C_int of two MIMs
=====================

The extracted fine step was 610.7 to 627.0 uV over the corners (+4.2 to
+7.0%) while the schematic's was +0.7%. Each unit's top-plate strap couples
about 1.1 fF to its bottom plate, which adds to Cu, and C_int's two 64.8 um
MIMs had neither the straps nor the unit's ratio of edge to area. The kit
scales the MIM area term by 0.9 at bcs and 1.1 at wcs and leaves the
sidewall and strap terms alone, so the error also moved with the capacitor
corner. C_int is now 512 units of tresa_unit's drawing with the same straps
and trunks and a ring of dummies, bottom plates on RAMP. With the shaped
ph1e edge of section 40, ``signoff sim signoff/tresa.toml steps --corner
tt`` on the extracted core gave 587.16 uV (+0.21%) and -0.059 LSB, and the
ramp at tt 586.78 uV (+0.14%) with a DNL of 0.0016 LSB.

Two side effects were met on the way. 512 separate cap_cmim devices in a
``uic`` run each drift by about 0.16 pA per volt on their plate in
ngspice, which moved the fine step by 1.8 uV, so the finger merge joins
C_int's units into one device for simulation (one mismatch draw for all).
The one-plate fault of C_int no longer exists in an array of units, so the
planted model fault is now C_int drawn with half of its rows.

42. The mismatch run's coarse step and the fine step's spread
==============================================================

The CI run of commit 0a1ee96 gave a mean coarse error of -0.56 LSB over
its ten mismatch samples against -0.27 LSB at tt. Three causes were
tested, each on the steps deck at tt on the extracted core:

1. The models. In a copy of the kit's models with every mismatch sigma set
   to zero, the mismatch sections gave 587.159 uV and -0.0589 LSB, exactly
   the corner run's figures, so a sample run differs from the corner run
   only by its draws.
2. A one-way draw. The kit's resistor models draw the number of standard
   deviations as ``gauss(1, 1)``, so every resistor of a sample sits one
   sigma high on average. Applied alone, that shift moved the fine step by
   0.008 uV and the coarse error by 0.001 LSB.
3. The OTA's offset. The ten samples of the steps deck (after section 41)
   gave offsets of SUM less VREF at reset from -5.46 to +8.35 mV (mean
   +1.56 mV, sigma 4.2 mV). The fine-step error followed them at 0.51% per
   mV, against the 0.33% per mV of Cu x offset alone, and the coarse error
   at about -0.065 LSB per mV, with little left over. The top-plate nets
   are charged by the offset each period as well as Cu, which the larger
   slope points to.

So the mean of ten samples moves with their mean offset, whose own sigma
is 4.2 / sqrt(10) = 1.3 mV, or about 0.09 LSB of coarse error. An op deck
of the OTA with a gate source of one Pelgrom sigma on each device in turn
(kit coefficients 7 mV um for hv NMOS and 4.5 mV um for hv PMOS) gave
3.97 mV in all: MNB 2.25 mV, MNS 1.61, MN1 and MN2 1.58 each, MP1 and MP2
1.01 each, MPC 0.84 and MPS 0.60. The class-AB sink MNS and its diode MNB
put their current error straight onto the first stage's output. This is
random, not a one-way device, and it is cut in the circuit:

1. NMOS mirror, MNB, MNS and MNP at L 4u with four times the area, input
   pair 40u/1u: 1.89 mV in the op deck, but the phase margin fell to
   59.4 deg at fast_hot and 56.3 deg at the crossing ss_bcs, because the
   pair's gm rose with its width.
2. The same with the input pair at 40u/2u, which keeps its gm (the
   circuit now): 2.18 mV in the op deck, phase margin 64.4 deg at tt and
   60.4 deg at ss_bcs. The ten steps samples gave offsets from -2.20 to
   +4.10 mV (sigma 2.5 mV), fine-step errors from -0.99 to +2.57% against
   +0.38% at tt, and coarse errors from -0.52 to +0.37 LSB. The ramp's ten
   samples gave -1.03 to +2.52% (samples 1 and 3 at 2.43 and 2.52%), so
   row fine_step_mismatch stays unmet. The pair's 5 um fingers took the
   core's box to 60754 um2, past its row, so the pair is drawn in 10 um
   fingers, which gives 56349 um2.
3. The NMOS mirror, MNB, MNS and MNP at W/L 0.5 and L 8u, for a lower gm
   at the same area, in the op deck only: 1.64 mV, but the mirror's drains
   then stand 0.3 V apart and the offset without mismatch rose to
   +3.0 mV, +1.6% on the fine step at tt. Not taken further.

The remaining offset is spread over the PMOS current sources MPC and MPS
(0.86 and 0.61 mV), MNB (1.12 mV) and the pair and mirror (0.5 and
0.8 mV each). Ten samples within 2% need about 1.3 mV, roughly three times
the area of every one of those devices, and the phase margin is already
61.0 deg at the crossing ss_bcs. An offset that does not enter the step at
all (the top plates sampled at SUM's own level, or the OTA zeroed during
reset) is the way to the row, and is not built.

43. The model no longer matches the fast pass
=============================================

In the CI run of commit fdc7459 the model's held levels stood above the
transistors' by an amount that grows with the code: at tt 0.32, 1.26,
2.27 and 2.97 LSB at codes 644, 1930, 3213 and 4002, and row model_match
failed at every corner (2.97 LSB at tt, 1.08 at slow_cold and 2.12 at
fast_hot) against 0.43 to 0.54 LSB before C_int of units. The model takes
its steps from the model_steps deck at the bottom of the range (37.604 mV
coarse and 588.35 uV fine at tt), while the same run's ramp gives a coarse
step of 37.603 mV at 0.32 V, 37.591 mV at 1.45 V and 37.574 to 37.582 mV
at 2.6 V, and fine steps of 587.98, 587.85 and 587.77 uV in its three
windows. Over the 62 coarse steps of the fast pass that is about 1.5 LSB.

The fast pass at tt was run again with the OTA of before (commit ba294ce),
with only its input pair enlarged and with only its NMOS devices enlarged:
model_match was 2.92, 2.95 and 3.04 LSB, so the OTA's sizes are not the
cause. The level dependence came with C_int of units or the shaped ph1e
edge, and is not found yet. The row stands in ``signoff/pending``.
