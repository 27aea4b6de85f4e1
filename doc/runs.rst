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
     - 0.001 / -0.002 LSB
     - 3.62 / 0.48 LSB
   * - droop
     - hold at 0.3 V / 2.7 V over 4.1 ms (no row)
     - 0.090 / -0.002 LSB
     - 0.006 / -0.003 LSB
     - 24.6 / 3.27 LSB
   * - noise
     - output noise after 4095 fine steps (estimate)
     - 107 uV
     - not printed
     - 119 uV
   * - ls_delay
     - rise / fall delay into 150 fF
     - 1.18 / 0.62 ns
     - 1.40 / 0.82 ns
     - 1.16 / 0.56 ns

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
reruns itself at reltol 1e-5. The figures below come from ``signoff sim
signoff/tresa.toml steps --corner C`` on the extracted core (slow_cold from
the CI run of section 4), and with ``--schematic`` on the schematic.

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
     - 618.1 uV
     - -0.261 LSB
     - -0.20 mV
     - 15.4 ns
     - 221 ns
     - 0.0008 LSB
   * - slow_cold, extracted
     - 610.6 uV
     - -0.096 LSB
     - -0.15 mV
     - 26.6 ns
     - 276 ns
     - 0.0014 LSB
   * - fast_hot, extracted
     - 627.3 uV
     - -0.488 LSB
     - -0.21 mV
     - 8.3 ns
     - 164 ns
     - 0.0028 LSB

VREF moved by at most 2 uV at the turn-off in every run. The extracted core
has a 5% larger fine step than the schematic, from the coupling of each top
plate strap to its bottom plate (about 1.1 fF a unit in the extraction).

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

The ramp and fastpass decks run 161 and 118 clock periods, and the model
bench runs the fastpass deck once more at each corner. Their step control
is gear at reltol 1e-4 with the shared breakpoint source of
``benches/breakpoints.spice`` and a largest step of 2 ns for the ramp and
1.8 ns for the fast pass. The ramp adds a second breakpoint source, a
corner every 0.1 ns over each clock edge and every 0.5 ns from 90 to 150 ns
after each rising edge. Each was chosen by the runs that finish with it
(failure log, sections 19, 20, 21, 30, 31 and 33). The table gives every
long run of one ``.ci/run`` on a clean clone of commit 0a1ee96 (empty HOME,
CI=true, 5372 s of wall time on 8 cores). Every run is on the extracted
core. The time per period is ngspice's transient analysis time over the
simulated periods, with every core busy for most of the run.

.. list-table::
   :header-rows: 1

   * - Run
     - Finished
     - CPU per period
     - VREF range
     - Figures
   * - ramp, tt
     - yes
     - 8.7 s
     - 0.289 to 0.312 V
     - DNL 0.0016 LSB, coarse errors -0.272 and -0.277 LSB
   * - ramp, slow_cold
     - yes
     - 9.0 s
     - 0.289 to 0.310 V
     - DNL 0.021 LSB, coarse errors -0.116 and -0.133 LSB
   * - ramp, fast_hot
     - yes
     - 8.3 s
     - 0.287 to 0.314 V
     - DNL 0.0005 LSB, coarse errors -0.490 and -0.490 LSB
   * - ramp, samples 1 to 10
     - yes
     - 8.3 to 9.1 s
     - 0.289 to 0.313 V
     - DNL at most 0.0019 LSB, coarse errors -0.77, -0.40, -0.61, -0.53,
       -0.67, -0.49, -0.76, -0.64, -0.34 and -0.37 LSB (worst of each pair)
   * - fastpass, tt
     - yes
     - 17.4 s
     - 0.289 to 0.312 V
     - worst error 0.374 LSB, 112.5 cycles, 168 uW, last gate open 1000.6 ns
       before the reset, SUM 0.065 to 1.79 V, lv top plates at most 0.44 V
   * - fastpass, slow_cold
     - yes
     - 17.6 s
     - 0.290 to 0.310 V
     - worst error 0.431 LSB, 112.5 cycles, 109 uW, 1000.6 ns, SUM 0.092 to
       1.63 V, lv top plates at most 0.48 V
   * - fastpass, fast_hot
     - yes
     - 17.0 s
     - 0.287 to 0.314 V
     - worst error 0.171 LSB, 112.5 cycles, 275 uW, 1000.6 ns, SUM 0.052 to
       1.78 V, lv top plates at most 0.43 V
   * - model bench's fast pass, three corners
     - yes
     - 17.1 to 18.2 s
     - as fastpass
     - the same held levels as the fastpass bench, within the same deck

So all 16 long runs of the rows finished, and the model bench's three fast
passes too. The fast pass figures equal those of the CI run of commit
7e11cf2, whose decks were the same, and the ramp's coarse errors moved by
at most 0.01 LSB with its second breakpoint source. The highest SUM of
1.79 V falls in the reset after code 4002, where the hv SUM switches carry
it.

The schedule sets the wall time more than the CPU does. signoff starts the
runs in the order of the rows, eight at a time: the three fast passes, the
short benches, the thirteen ramps, then droop and the model bench, whose
fast passes start about 45 minutes in and end last. The long runs alone
took 8.5 h of transient analysis (5.0 h for the ramps, 3.4 h for the six
fast passes). The CI run of commit 7e11cf2, with the ramp's single
breakpoint source and two of its samples stopped early, took 4897 s.
In this run the model bench ran from 45 to 81 minutes and the faults to
82 minutes, so CI takes about 90 minutes on 8 cores, past the 60 minutes
aimed at. The model bench's three fast passes, which the order of the rows
starts only after the ramps, set that time.

The fast pass from holds at 2.7 V (``make fastpass-high``, tt) finished with
a worst error of 0.37 LSB, 111.5 cycles (before the reset synchroniser),
SUM from 0.065 to 1.79 V and at most 0.44 V on the top plates that the lv
switches see.

5. Crossings
============

Each block's shortest bench ran once at the crossings of the
specification's ranges, outside CI, through a configuration of its own that
adds these corners (``signoff sim`` with ``--corner``), on the schematic.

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
     - 75.7 deg
     - 74.8 deg
     - 76.0 deg
     - 73.1 deg
     - 76.9 deg
     - 55 deg
   * - bias_startup
     - 8.57 us
     - 7.50 us
     - 7.53 us
     - 8.31 us
     - 8.07 us
     - 20 us
   * - steps, coarse error
     - -0.132 LSB
     - -0.197 LSB
     - -0.120 LSB
     - -0.098 LSB
     - -0.206 LSB
     - 1 LSB
   * - steps, worst SUM at turn-off
     - -0.064 mV
     - -0.167 mV
     - -0.145 mV
     - -0.062 mV
     - -0.108 mV
     - 1 mV
   * - steps, coarse ph2
     - 273 ns
     - 171 ns
     - 260 ns
     - 176 ns
     - 267 ns
     - 500 ns
   * - steps, least gap
     - 16.3 ns
     - 8.5 ns
     - 12.1 ns
     - 14.7 ns
     - 9.2 ns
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

Two cases needed mending. At ff_lv_hot the gaps were 5.9 ns with the 10 ns
non-overlap delays, 0.9 ns above the limit, so the delays became 15 ns and
the ff_lv_hot and ss_bcs rows above come from a second run with them (8.5
and 14.7 ns). The other steps columns ran with 10 ns delays. At ss_bcs the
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
CI run of commit 0a1ee96.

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
     - not caught, a listed miss: with the 1.8 ns step the patched copy's
       fast pass at tt finished with a worst error of 0.52 LSB against 0.37
       LSB clean, but SUM fell to -0.32 V against 0.065 V clean, which no
       row bounds (``make fault-fastpass`` after the CI run of commit
       0a1ee96)
   * - Miller capacitor typed 2 um wide (``tests/faults/miller_cap_typed_short.patch``)
     - ota_phase_margin
     - not caught: 88 to 105 deg against 76 to 82 deg clean. A listed miss,
       not a [[fault]] (failure log, section 18)

No fault yet moves a figure of the model past its limit (failure log,
sections 23 and 32).

7. Not run
==========

The following were not run in this record: a ramp at reltol 1e-5 (the steps
deck reruns itself at reltol 1e-5 in every run instead) and the fast pass
from holds at 2.7 V with the 1.8 ns step.
