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
