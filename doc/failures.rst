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

KLU factored the matrix several times faster than the default solver, but
runs with it stopped with "timestep too small" at VREF, at F_P1 or inside the
phase generator, at slow_cold, fast_hot and in most mismatch samples. A
looser abstol (1e-10) or reltol (3e-4 and 1e-3) did the same with the default
solver, in the power-up of fastpass and in ramp runs, and so did trtol 20 in
the first CI run (slow_cold and three mismatch samples). A larger Newton
iteration limit (itl4 = 100) did not move the stop, so the time step is cut
by the truncation error, not by Newton. The same 10-period deck that stopped
with KLU ran through with the default solver. Every MIM device of the kit
carries a 55 mOhm series resistor, which makes VREF and the plate nodes very
stiff, and that is the likely cause, though it is not shown. The configuration
keeps the default solver, reltol 1e-4 and trtol 7, with itl4 = 100.

14. Planted fault too slow for CI
=================================

signoff plants a fault only after every other check has ended, so a planted
fault on fast_pass_error_tt adds one whole fastpass run of about 40 minutes
after the spec runs of about 70 minutes. That would take CI close to its
limit of 120 minutes. The fault runs as ``make fault-fastpass`` on a copy
instead, and its result is kept in the run record.
