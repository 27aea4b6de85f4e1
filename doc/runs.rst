=================
TRESA run record
=================

1. Source of the figures
========================

Each figure below names the run that made it, its corner and its view. The
view is the schematic (the kit's devices with estimated wire loads) or the
extracted core (tresa_core drawn by ``layout/tresa_core.tcl`` and extracted
by Magic with capacitance only, every other block as schematic). Since the
core is drawn, every bench of ``signoff/tresa.toml`` that holds tresa_core
simulates its extracted netlist, with the equal parallel fingers that Magic
gives merged by ``scripts/merge_fingers.py`` (the steps deck at tt moved by
0.0005 LSB on the coarse error with the merge). The model's figures
compare the real-number model with these transistors at the same corner.

2. Block benches
================

These figures come from ``signoff sim signoff/tresa.toml ota_loop
bias_startup droop noise ls_delay --corner tt,slow_cold,fast_hot`` on the
schematic. The table gives the figures that rows hold, and the loop gain.
The droop and ls_delay lines were run again at commit ef5f9ae, whose gate
drivers and level shifter they simulate, and the other lines come from the
earlier run, whose blocks that commit left as they were.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - slow_cold
     - fast_hot
   * - ota_loop
     - least phase margin of six configurations
     - 75.7 deg
     - 74.8 deg
     - 75.3 deg
   * - ota_loop
     - DC loop gain at RAMP = 0.3 / 1.5 / 2.7 V
     - 76.3 / 83.9 / 83.6 dB
     - 78.7 / 84.6 / 83.4 dB
     - 70.3 / 82.3 / 82.0 dB
   * - bias_startup
     - start-up from a 10 us supply ramp
     - 8.12 us
     - 8.34 us
     - 7.96 us
   * - droop
     - hold at 0.3 V / 2.7 V over 600 us
     - 0.013 / 0.000 LSB
     - 0.001 / 0.000 LSB
     - 3.62 / 0.48 LSB
   * - droop
     - hold at 0.3 V / 2.7 V over 4.1 ms (no row)
     - 0.090 / -0.005 LSB
     - 0.007 / -0.003 LSB
     - 24.6 / 3.27 LSB
   * - noise
     - output noise after 4095 fine steps (estimate)
     - 107 uV
     - not printed
     - 119 uV
   * - ls_delay
     - rise / fall delay into a coarse edge shaper
     - 0.87 / 0.38 ns
     - 0.98 / 0.56 ns
     - 0.87 / 0.32 ns

The noise figure is an estimate: ngspice has no periodic noise analysis, so
the bench adds the sampled kT/C of Cu over 4095 steps, the OTA's noise on SUM
from ``.noise`` and the hold's own kT/C. At slow_cold its check of the poly
resistor noise fails, so it prints no total there (the row is set at tt).
The 4.1 ms droop is the droop between refreshes in precise mode, which no
row limits. At fast_hot it is 24.6 LSB, far from the 3 pA a hold that the
plan aimed at.

3. Integrator steps
===================

The steps bench runs ten periods (two of reset, four fine steps, four coarse
steps) and prints the fine step, the coarse error, SUM and VREF at the
instant each gear's SUM switches stop conducting, and the terms of ph2. It
reruns itself at reltol 1e-5. The extracted rows below come from the CI run
of commit 6172a09 (section 4). The schematic row comes from ``signoff sim signoff/tresa.toml
steps --corner tt --schematic`` before the leaner drive of commit ef5f9ae,
which moved the extracted coarse error at tt by 0.0004 LSB side by side
(failure log, section 39).

.. list-table::
   :header-rows: 1

   * - Corner, view
     - Fine step
     - Coarse error
     - SUM at turn-off
     - Least gap
     - ph2 (coarse)
     - reltol 1e-5 change
   * - tt, schematic
     - 589.9 uV
     - -0.136 LSB
     - -0.08 mV
     - 15.3 ns
     - 220 ns
     - 0.010 LSB
   * - tt, extracted
     - 588.2 uV
     - -0.065 LSB
     - -0.04 mV
     - 15.4 ns
     - 246 ns
     - 0.0019 LSB
   * - slow_cold, extracted
     - 587.2 uV
     - -0.031 LSB
     - -0.06 mV
     - 26.8 ns
     - 308 ns
     - 0.0009 LSB
   * - fast_hot, extracted
     - 589.2 uV
     - -0.155 LSB
     - -0.06 mV
     - 8.3 ns
     - 193 ns
     - 0.0033 LSB

VREF moved by at most 10 uV at the turn-off in every run. The schematic
row predates C_int of units, the shaped ph1e edge and the OTA's larger
devices, and was not rerun. With C_int drawn as 512 units the extracted
fine step is within 0.6% of 585.9 uV at every corner (failure log,
sections 40 and 41).

The other integration method was compared once: the extracted deck at tt
with trap in place of gear gave a coarse error of -0.2606 LSB against
-0.2609 LSB and a fine step 0.02 uV apart. On the schematic at tt, the coarse
set simulated as 64 devices of one finger gave -0.093 LSB against -0.136 LSB
as one device of 64 fingers.

The coarse error came down in four recorded attempts (failure log, section
16), from -2.88 LSB with wire loads and fast edges to -0.14 LSB on the
schematic at tt.

4. Long runs
============

The ramp runs 109 periods. It reaches its middle and top windows from
presets of C_int that repeat the run's own coarse step 29 times, each
followed by a period without gear and a real coarse step, and the preset
current is an exact zero with no conductance outside its two periods. Its
step control is gear at reltol 1e-4 with a largest step of 4 ns, corners
every 0.1 ns over the clock and control edges, and step governors
(``benches/ramp_steps.spice``) that hold the step near 1 ns in the first
320 ns after each rising edge and 120 ns after each falling one, and near
0.2 ns while D1_B falls through the threshold of its inverter (failure log,
section 35) and while the sense outputs F_P2HN and C_P2HN rise through
theirs (section 39). The fast pass runs 118 periods with gear at reltol 1e-4, a
largest step of 1.8 ns and probes that turn each slow edge into a gate into
breakpoints only while it is near the gate's threshold (failure log,
section 37). ngspice counts rejected steps among its time points, about a
quarter of them in the ramp.

The changed ramp was run beside the full 161-period ramp of the CI run of
commit 0a1ee96, by hand through ``signoff sim`` at commit 5f3dcf4 with five
to eight runs sharing the machine. The table gives tt and the mismatch
sample with the largest coarse error.

.. list-table::
   :header-rows: 1

   * - Run
     - Periods
     - DNL
     - Coarse errors, bottom and top
     - Mean fine step
     - Preset errors
   * - tt, full ramp (CI of 0a1ee96)
     - 161
     - 0.0016 LSB
     - -0.272, -0.277 LSB
     - 618 uV
     -
   * - tt, with presets
     - 109
     - 0.0016 LSB
     - -0.2721, -0.2773 LSB
     - 617.95 uV
     - -0.026, -0.056 LSB
   * - sample 1, full ramp (CI of 0a1ee96)
     - 161
     - 0.0019 LSB
     - -0.774 LSB (worse of the two)
     -
     -
   * - sample 1, with presets
     - 109
     - 0.0018 LSB
     - -0.7697, -0.7737 LSB
     - 635.6 uV
     - -0.017, -0.025 LSB

The CPU per period was compared on ten-period decks run side by side at the
same moment, since a long run's CPU per period moves with the load of the
machine. Against the step control of commit 1cdbc8c, the ramp's deck took
24% less CPU at tt (64.9 against 85.2 s), 29% less at slow_cold and 19%
less at fast_hot, and 24% fewer Newton iterations. The fast pass's 14 us
deck took 28% less at tt (131.0 against 182.4 s) and 19% less at slow_cold
(150.2 against 186.3 s), with 30% and 22% fewer time points.

The table gives every long run of one ``.ci/run`` on a clean clone of
commit 6172a09 (empty HOME, CI=true, 8 cores), with C_int of 512 units, the
shaped ph1e edge and the OTA's larger devices, on the extracted core. Every
run finished. CPU per period is ngspice's transient analysis time over the
simulated periods (109 and 118), with every core busy.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU per period
     - Time points per period
     - VREF range
     - Figures
   * - ramp, tt
     - 6.64 s
     - 1,402
     - 0.277 to 0.304 V
     - DNL 0.0016 LSB, coarse errors -0.049 and -0.062 LSB, fine step +0.33%
   * - ramp, slow_cold
     - 6.96 s
     - 1,461
     - 0.277 to 0.304 V
     - DNL 0.02 LSB, coarse errors -0.045 and -0.070 LSB, fine step +0.23%
   * - ramp, fast_hot
     - 6.17 s
     - 1,376
     - 0.278 to 0.306 V
     - DNL 0.00054 LSB, coarse errors -0.120 and -0.114 LSB, fine step +0.47%
   * - ramp, sample 1
     - 6.50 s
     - 1,401
     - 0.277 to 0.304 V
     - DNL 0.0016 LSB, coarse errors -0.293 and -0.309 LSB, fine step +0.31%
   * - ramp, sample 2
     - 6.80 s
     - 1,413
     - 0.277 to 0.305 V
     - DNL 0.0014 LSB, coarse errors -0.352 and -0.366 LSB, fine step +2.27%
   * - ramp, sample 3
     - 6.33 s
     - 1,419
     - 0.277 to 0.305 V
     - DNL 0.0016 LSB, coarse errors -0.072 and -0.085 LSB, fine step +0.21%
   * - ramp, sample 4
     - 6.67 s
     - 1,399
     - 0.277 to 0.304 V
     - DNL 0.0018 LSB, coarse errors 0.136 and 0.123 LSB, fine step +0.69%
   * - ramp, sample 5
     - 6.20 s
     - 1,409
     - 0.277 to 0.305 V
     - DNL 0.0015 LSB, coarse errors -0.594 and -0.607 LSB, fine step +2.41%
   * - ramp, sample 6
     - 6.37 s
     - 1,404
     - 0.277 to 0.304 V
     - DNL 0.0015 LSB, coarse errors -0.015 and -0.029 LSB, fine step +0.47%
   * - ramp, sample 7
     - 6.20 s
     - 1,401
     - 0.277 to 0.305 V
     - DNL 0.0016 LSB, coarse errors 0.464 and 0.447 LSB, fine step -2.08%
   * - ramp, sample 8
     - 6.09 s
     - 1,418
     - 0.277 to 0.304 V
     - DNL 0.0017 LSB, coarse errors -0.037 and -0.052 LSB, fine step +0.68%
   * - ramp, sample 9
     - 5.89 s
     - 1,405
     - 0.277 to 0.305 V
     - DNL 0.0017 LSB, coarse errors 0.106 and 0.097 LSB, fine step -0.03%
   * - ramp, sample 10
     - 5.79 s
     - 1,403
     - 0.277 to 0.304 V
     - DNL 0.0016 LSB, coarse errors -0.361 and -0.374 LSB, fine step +0.63%
   * - fastpass, tt
     - 11.79 s
     - 1,356
     - 0.277 to 0.304 V
     - worst error 0.356 LSB, 112.5 cycles, 166 uW, 1000.1 ns, SUM 0.088 to 1.760 V, lv 0.568 V, holds at 0.2 mV at the start, model match 2.975 LSB
   * - fastpass, slow_cold
     - 14.34 s
     - 1,631
     - 0.277 to 0.304 V
     - worst error 0.376 LSB, 112.5 cycles, 108 uW, 1000.1 ns, SUM 0.092 to 1.613 V, lv 0.572 V, holds at 0.2 mV at the start, model match 1.084 LSB
   * - fastpass, fast_hot
     - 10.32 s
     - 1,191
     - 0.278 to 0.306 V
     - worst error 0.287 LSB, 112.5 cycles, 270 uW, 1000.2 ns, SUM 0.082 to 1.736 V, lv 0.564 V, holds at 0.3 mV at the start, model match 2.117 LSB

That CI run took 2675 s of wall time and 4.54 h of CPU (16,268 s user and
74 s system), over both of CI's limits of 45 minutes and 4 h. The ramps
took 9,005 s and the fast passes 4,302 s, against 6,548 and 2,853 s in the
CI run of commit a8d60e2: with about as many time points a period, the
CPU per period rose by 38% in the ramp and 51% in the fast pass.
A first run of commit fdc7459, whose circuit and decks are the same, gave
the same figures in 2189 s and 3.95 h of CPU.

A ``.ci/run`` on a clean clone of commit 8f915b8 (empty HOME, CI=true, 8
cores), whose circuit and decks are those of commit 6172a09 but for a
redundant m=1 dropped from the kit's rhigh in tresa_edge_lv, gave the same
worst figure in every row and the same time points per period in every one
of its 16 long runs, and every run finished. It took 1951 s of wall time and
11,652 s (3.24 h) of CPU (11,622 s user and 30 s system): 6,472 s in the
ramps, 2,898 s in the fast passes and 2,282 s in the rest. That is within
CI's 45 minutes and 4 h, and about the price of the CI run of commit
a8d60e2 before C_int of units. With the same time points, the rise of 38%
and 51% in CPU per period in the run of commit 6172a09 is the machine's
speed at the time and not the circuit's, and the same computation has taken
from 3.24 to 4.54 h of CPU in the three runs of this circuit. CI's margin
to 4 h of CPU is therefore 19% in this run, and it has been exceeded once. The table gives
each long run of the run of commit 8f915b8, with CPU per period as above.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU per period
     - Time points per period
   * - ramp, tt
     - 4.66 s
     - 1,402
   * - ramp, slow_cold
     - 4.93 s
     - 1,461
   * - ramp, fast_hot
     - 4.46 s
     - 1,376
   * - ramp, sample 1
     - 4.59 s
     - 1,401
   * - ramp, sample 2
     - 4.81 s
     - 1,413
   * - ramp, sample 3
     - 4.54 s
     - 1,419
   * - ramp, sample 4
     - 4.45 s
     - 1,399
   * - ramp, sample 5
     - 4.46 s
     - 1,409
   * - ramp, sample 6
     - 4.52 s
     - 1,404
   * - ramp, sample 7
     - 4.48 s
     - 1,401
   * - ramp, sample 8
     - 4.57 s
     - 1,418
   * - ramp, sample 9
     - 4.47 s
     - 1,405
   * - ramp, sample 10
     - 4.45 s
     - 1,403
   * - fastpass, tt
     - 8.04 s
     - 1,356
   * - fastpass, slow_cold
     - 9.55 s
     - 1,631
   * - fastpass, fast_hot
     - 6.98 s
     - 1,191

The table below gives the earlier CI run of commit a8d60e2, before C_int of
units.

The table gives every long run of one ``.ci/run`` on a clean clone of
commit a8d60e2 (empty HOME, CI=true, 8 cores), on the extracted core. Every
run finished. CPU per period is ngspice's transient analysis time over the
simulated periods (109 and 118), with every core busy. The mismatch samples
draw on the circuit's devices in netlist order, so with the leaner drive of
commit ef5f9ae each sample is a new draw, and its coarse errors are not
those of the sample of the same number before.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU per period
     - Time points per period
     - VREF range
     - Figures
   * - ramp, tt
     - 4.68 s
     - 1,401
     - 0.289 to 0.312 V
     - DNL 0.0016 LSB, coarse errors -0.272 and -0.277 LSB
   * - ramp, slow_cold
     - 5.04 s
     - 1,461
     - 0.290 to 0.310 V
     - DNL 0.021 LSB, coarse errors -0.116 and -0.133 LSB
   * - ramp, fast_hot
     - 4.42 s
     - 1,373
     - 0.287 to 0.314 V
     - DNL 0.00046 LSB, coarse errors -0.492 and -0.493 LSB
   * - ramp, sample 1
     - 4.64 s
     - 1,393
     - 0.289 to 0.311 V
     - DNL 0.0017 LSB, coarse errors 0.111 and 0.106 LSB
   * - ramp, sample 2
     - 4.69 s
     - 1,401
     - 0.289 to 0.312 V
     - DNL 0.0018 LSB, coarse errors -0.405 and -0.405 LSB
   * - ramp, sample 3
     - 4.60 s
     - 1,412
     - 0.289 to 0.312 V
     - DNL 0.0016 LSB, coarse errors -0.671 and -0.675 LSB
   * - ramp, sample 4
     - 4.52 s
     - 1,401
     - 0.289 to 0.312 V
     - DNL 0.0015 LSB, coarse errors -0.302 and -0.306 LSB
   * - ramp, sample 5
     - 4.54 s
     - 1,399
     - 0.289 to 0.312 V
     - DNL 0.0017 LSB, coarse errors -0.294 and -0.301 LSB
   * - ramp, sample 6
     - 4.59 s
     - 1,399
     - 0.289 to 0.312 V
     - DNL 0.0018 LSB, coarse errors -0.192 and -0.203 LSB
   * - ramp, sample 7
     - 4.46 s
     - 1,385
     - 0.289 to 0.312 V
     - DNL 0.0015 LSB, coarse errors -0.229 and -0.233 LSB
   * - ramp, sample 8
     - 4.64 s
     - 1,390
     - 0.289 to 0.311 V
     - DNL 0.0016 LSB, coarse errors 0.440 and 0.432 LSB
   * - ramp, sample 9
     - 4.66 s
     - 1,391
     - 0.289 to 0.312 V
     - DNL 0.0018 LSB, coarse errors -0.010 and -0.013 LSB
   * - ramp, sample 10
     - 4.59 s
     - 1,385
     - 0.289 to 0.311 V
     - DNL 0.0016 LSB, coarse errors -0.150 and -0.164 LSB
   * - fastpass, tt
     - 7.85 s
     - 1,304
     - 0.289 to 0.312 V
     - worst error 0.479 LSB, 112.5 cycles, 167 uW, 1000.1 ns, SUM 0.061 to 1.789 V, lv 0.442 V, holds at 0.2 mV at the start, model match 0.428 LSB
   * - fastpass, slow_cold
     - 9.36 s
     - 1,567
     - 0.290 to 0.310 V
     - worst error 0.499 LSB, 112.5 cycles, 109 uW, 1000.1 ns, SUM 0.068 to 1.625 V, lv 0.483 V, holds at 0.2 mV at the start, model match 0.231 LSB
   * - fastpass, fast_hot
     - 6.97 s
     - 1,160
     - 0.287 to 0.314 V
     - worst error 0.438 LSB, 112.5 cycles, 273 uW, 1000.2 ns, SUM 0.052 to 1.785 V, lv 0.431 V, holds at 0.3 mV at the start, model match 0.544 LSB

Against the CI run of commit 4eda723 (5.76 to 6.84 s and about 1,430
points a period for the ramp, 12.49 to 16.24 s and 1,219 to 1,621 points
for the fast pass), the ramp's CPU per period came down by 25% on average
(6.20 to 4.62 s) and the fast pass's by 43% (14.18 to 8.06 s), with about
as many points a period. The cut is in the devices, not the step control
(failure log, section 39): the leaner drive and demultiplexer took the ramp
deck from 288 to 238 PSP devices and the fast pass from 618 to 426.

The price of that CI run by bench follows. It took 1964 s of wall time and
11,771 s (3.27 h) of CPU, as ``times`` in ``.ci/run`` reports it (11,713 s
user and 58 s system). The long-run figures are ngspice's transient
analysis times from the logs, and the rest is the remainder of the total
(short benches at three corners, the model's block decks in both command
benches, the three faults, DRC, LVS, extraction, the flow and the unit
tests), not split further.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU
   * - ramp
     - 13
     - 6,548 s (1.82 h)
   * - fastpass, whole circuit
     - 3
     - 2,853 s (0.79 h)
   * - everything else
     -
     - 2,370 s (0.66 h)

So CI is within 45 minutes on 8 cores and within 4 h of CPU. On a machine
of 2 cores it would take about 1.7 h, within CI's two hours.

A second ``.ci/run`` on a clean clone of commit 7bf5216, whose changes to
the decks only regroup the ramp's step governors and add start prints to
the droop deck, gave the same figures and the same time points in every
one of its 16 long runs, and every run finished. It took 2226 s of wall
time and 13,720 s (3.81 h) of CPU: 7,768 s in the ramps (4.88 to 6.50 s a
period), 3,772 s in the fast passes (9.49 to 12.27 s a period) and 2,180 s
in the rest. The same computation thus took 17% more CPU in one run than
in the other on this virtual machine, so CI's margin to 4 h of CPU lies
between 5% and 18%.

The CI run of commit ef5f9ae, the leaner circuit before the ramp deck's
sense governor, finished 15 of its 16 long runs. Mismatch sample 9 of the
ramp stopped at 21.1079 us, and the governor that mends it is in failure
log section 39. That run's ramps took 4.31 to 5.81 s a period and its fast
passes 9.24 to 11.55 s, with more runs sharing the machine at its start.

Three runs outside CI used the fast pass deck of commit ef5f9ae, which
a8d60e2 leaves as it is, through ``signoff sim`` at tt on the extracted
core, and each finished:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU per period
     - Figures
   * - ``make fastpass-high``, holds from 2.7 V
     - 8.70 s over 118 periods
     - every VOUT 2.6983 V at the start, worst error 0.474 LSB, 112.5 cycles, 166.3 uW, SUM 0.111 to 1.789 V, lv 0.442 V, model match 0.413 LSB
   * - RST_N low for 3 us from 50.2 us (``--at rst_pause_at=50.2e-6``)
     - 9.48 s over 168 periods
     - worst error 0.486 LSB, 112.5 cycles from the second release, 167.7 uW, model match 0.414 LSB
   * - the fast pass from 0 V
     - 9.35 s over 118 periods
     - worst error 0.479 LSB, 167.4 uW, 1,304 points a period

These ran beside two to six other runs, and the RST_N case partly beside a
CI run, so their CPU per period does not compare run for run with CI's.

5. Crossings
============

Each block's shortest bench ran once at the crossings of the
specification's ranges, outside CI, through a configuration of its own that
adds these corners (``signoff sim`` with ``--corner``). The ota_loop and
steps rows come from runs at commit fc19620, whose circuit is that of the
CI run of commit fdc7459, on the extracted core. The other rows come from
earlier runs on the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDA
     - Temperature
     - VDDL
     - Passives
   * - ss_hv_cold
     - ss
     - 3.6 V
     - -40 C
     - 1.32 V
     - wcs
   * - ff_lv_hot
     - ff
     - 3.0 V
     - 125 C
     - 1.08 V
     - bcs
   * - ss_lv_hot
     - ss
     - 3.0 V
     - 125 C
     - 1.08 V
     - wcs
   * - ss_bcs
     - ss
     - 3.0 V
     - -40 C
     - 1.08 V
     - bcs
   * - ff_wcs
     - ff
     - 3.6 V
     - 125 C
     - 1.32 V
     - wcs

The results follow, in the order of the table above.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_hv_cold
     - ff_lv_hot
     - ss_lv_hot
     - ss_bcs
     - ff_wcs
     - Limit
   * - ota_loop, least phase margin
     - 65.6 deg
     - 63.1 deg
     - 66.6 deg
     - 61.0 deg
     - 67.1 deg
     - 55 deg
   * - bias_startup
     - 8.57 us
     - 7.50 us
     - 7.53 us
     - 8.31 us
     - 8.07 us
     - 20 us
   * - steps, fine step less 585.9 uV
     - +0.37%
     - +0.36%
     - +0.41%
     - +0.16%
     - +0.54%
     - 2%
   * - steps, coarse error
     - -0.051 LSB
     - -0.244 LSB
     - -0.142 LSB
     - -0.139 LSB
     - -0.072 LSB
     - 1 LSB
   * - steps, worst SUM at turn-off
     - -0.067 mV
     - -0.522 mV
     - -0.304 mV
     - -0.331 mV
     - -0.031 mV
     - 1 mV
   * - steps, coarse ph2
     - 310 ns
     - 193 ns
     - 286 ns
     - 230 ns
     - 291 ns
     - 500 ns
   * - steps, least gap
     - 24.0 ns
     - 8.6 ns
     - 17.5 ns
     - 14.7 ns
     - 15.9 ns
     - 5 ns
   * - steps, top-plate switch ahead of the bottom-plate switch
     - 26.7 ns
     - 9.2 ns
     - 19.8 ns
     - 16.1 ns
     - 15.9 ns
     - 5 ns
   * - droop, hold at 0.3 V over 600 us
     - 0.001 LSB
     - 2.03 LSB
     - 0.81 LSB
     - 0.001 LSB
     - 2.96 LSB
     - 4 LSB at fast_hot
   * - ls_delay, rise / fall
     - 1.04 / 0.59 ns
     - 1.46 / 0.70 ns
     - 1.94 / 1.02 ns
     - 1.40 / 0.82 ns
     - 1.16 / 0.56 ns
     -

Every ota_loop and steps case passed. Against the runs before C_int of
units and the OTA's larger devices, the least phase margin fell by 10 to 12
deg (73.1 deg at ss_bcs before), and SUM at turn-off went from -0.167 to
-0.522 mV at ff_lv_hot. The droop, bias_startup and ls_delay rows come from
the earlier runs on the schematic and were not rerun. In those runs two
cases needed mending. At ff_lv_hot the gaps were 5.9 ns with the 10 ns non-overlap
delays, 0.9 ns above the limit, so the delays became 15 ns. At ss_bcs the
first steps run stopped with a time step too small before the breakpoints
were placed, and finished with them. A separate bench of the phase gaps,
timed at logic thresholds, showed a control latch of tresa_phase changing
state early at ff_wcs at reltol 1e-4 (not at 1e-5, nor with trap or a 2 ns
largest step), which put a gap at -11 ns. That bench is removed. The gaps are
now timed by conduction in steps, whose tight-reltol rerun would show such a
flip as a difference, and row switch_gap holds them at every corner.

6. Planted faults
=================

Each fault is a patch that signoff applies to a copy. The first three are
``[[fault]]`` entries, and their results come from the faults checks of the
CI run of commit 0a1ee96. In the CI runs of commits 4eda723 and a8d60e2
the hold and gear faults gave 35.5 LSB and 6 failures again, and the layout
fault failed LVS again.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row or check
     - Result
   * - hold PMOS typed 8 um wide (``tests/faults/hold_pmos_typed_wide.patch``)
     - hold_droop_low
     - 35.5 LSB at fast_hot against 3.62 LSB clean, caught
   * - gear rule typed ">" for ">=" (``tests/faults/gear_rule_strict.patch``)
     - seq_bench_failures
     - 6 failures against 0 clean, caught
   * - fine unit's straps left off (``tests/faults/fine_straps_left_off.patch``)
     - lvs of tresa_core
     - F_TOP, F_BOT and two more nets unmatched, caught
   * - R_h typed ten times short (``tests/faults/hold_resistor_unit_slip.patch``,
       ``make fault-fastpass``)
     - fast_pass_error_tt
     - not caught by its row, a listed miss. ``make fault-fastpass`` at
       commit a8d60e2: the patched copy's fast pass at tt finished with a
       worst error of 0.627 LSB against 0.479 LSB clean, and SUM fell to
       -0.348 V against 0.061 V clean, past row sum_above_ground. The
       bench then stopped with an error, because the model's hold deck
       found the patched hold 55 mV from RAMP 10 ns after its step, and
       the time constant fit needs at least 75 mV there. So every row of
       the bench gave no value, which signoff counts as a failure, but no
       row was missed on its figure
   * - Miller capacitor typed 2 um wide (``tests/faults/miller_cap_typed_short.patch``)
     - ota_phase_margin
     - not caught: 88 to 105 deg against 76 to 82 deg clean. A listed miss,
       not a [[fault]] (failure log, section 18)

The planted fault of the model, C_int drawn with one of its two plates
(``tests/faults/cint_one_plate.patch``), fails model_inl in the faults
checks of the CI runs of commits 4eda723 and a8d60e2 with 2041 to 2134 LSB
at every corner, against at most 0.36 LSB clean.

7. Not run
==========

The following was not run in this record: a ramp at reltol 1e-5 (the steps
deck reruns itself at reltol 1e-5 in every run instead).
