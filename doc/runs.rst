=================
TRESA run record
=================

1. Source of the figures
========================

Every figure below comes from the schematic, that is the kit's transistors
and devices with estimated wire loads. No layout is drawn and no model exists
yet. Each figure names the command that made it and its corner.

2. Block benches at typical
===========================

These runs used ``signoff sim signoff/tresa.toml BENCH --corner tt`` on the
cells as committed. The table gives what each bench printed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - ota_loop
     - phase margin, six configurations
     - 75.8 to 82.3 deg
   * - ota_loop
     - loop crossing
     - 5.5 to 7.0 MHz
   * - ota_loop
     - DC loop gain at RAMP = 0.3 / 0.5 / 1.5 / 2.5 / 2.7 V
     - 76.3 / 80.3 / 83.9 / 84.1 / 83.6 dB
   * - bias_startup
     - start-up from a 10 us supply ramp
     - 8.12 us
   * - bias_startup
     - bias current
     - 2.03 uA
   * - noise
     - output noise after 4095 fine steps (estimate)
     - 107 uV rms
   * - droop
     - hold at 0.3 V, 600 us / 4.1 ms
     - 0.013 / 0.090 LSB
   * - droop
     - hold at 2.7 V, 600 us / 4.1 ms
     - 0.000 / -0.002 LSB
   * - droop
     - pedestal at 0.3 / 1.5 / 2.7 V
     - -1.29 / -0.59 / +0.18 LSB
   * - phase_gaps
     - ph1 to ph2 gap, on the switch gates
     - 10.4 to 10.6 ns
   * - phase_gaps
     - ph2 to ph1 gap, on the switch gates
     - 8.1 to 10.6 ns
   * - phase_gaps
     - ph1e ahead of ph1
     - 10.2 ns
   * - ls_delay
     - level shifter rise / fall delay into 150 fF
     - 1.10 / 0.60 ns

The noise figure is an estimate. ngspice has no periodic noise analysis and
its devices are silent in transient, so the bench adds the sampled kT/C of
Cu over 4095 steps (72.5 uV), the OTA's noise on SUM from ``.noise`` scaled
by the square root of 4095 over 512 (182.8 uV on SUM) and the hold's own
kT/C (75.3 uV).

At fast_hot the hold droops by 3.62 LSB (hold at 0.3 V) and 0.48 LSB (hold at
2.7 V) over 600 us, and by 24.6 and 3.27 LSB over 4.1 ms, from
``signoff sim signoff/tresa.toml droop --corner fast_hot``. The 4.1 ms figure
is the droop between refreshes in precise mode, which no row limits.

3. Whole circuit
================

One run of the fastpass bench finished at tt, from holds at 0 V. It used the
KLU solver and trtol 7, the select latches still sat in tresa_phase, and
RST_N was released after 12 us instead of 3 us. The table gives what it
printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - held levels of codes 0, 644, 1930, 3213, 4002
     - 0.29973, 0.68194, 1.44503, 2.20626, 2.67462 V
   * - line's own LSB
     - 593.4 uV
   * - errors of codes 644, 1930, 3213
     - +0.070, -0.031, -0.259 LSB
   * - worst_err_lsb
     - 0.26 LSB
   * - cycles
     - 111.5
   * - power_uw
     - 166 uW
   * - sum_min_v, sum_max_v
     - 0.078 V, 0.328 V
   * - lv_max_v (highest top plate seen by the lv switches)
     - 0.52 V

That run's SUM window ended with the last gate, before the reset that
follows code 4002, so its sum_max_v does not include that reset. The bench
now measures to the end of the run. The run took 2278 s of CPU for 127 us,
about 18 s a clock period against a budget of 4 s.

On this commit, ``signoff run signoff/tresa.toml`` finished the fastpass run
at fast_hot: held levels 0.30108, 0.67792, 1.43238, 2.18509 and 2.64846 V,
errors of -0.15, -0.41 and -0.66 LSB (worst 0.66 LSB) from a line with an
LSB of 586.8 uV, 111.5 cycles, 272 uW, the last gate open 1001 ns before the
next reset, SUM between 0.067 and 1.715 V (the top during the reset after
code 4002) and at most 0.50 V on the top plates that the lv switches see.
That run took 2206 s of CPU, about 19 s a clock period, and the ramp run at
fast_hot took 1793 s, about 11 s a clock period. The whole CI took 2209 s.

Every other whole-circuit run stopped with a time step too small, mostly at
VREF: with KLU at slow_cold and fast_hot, and with the default solver at tt
(after 20 us), at slow_cold (after 29 us), from holds at 2.7 V (after 21 us,
``make fastpass-high``) and in the planted-fault copy (after 11 us,
``make fault-fastpass``). So neither recorded run has a result: the fast pass
from holds at 2.7 V and the planted fault are not shown yet.

4. Integrator steps
===================

Runs of 10 periods (two reset, four fine steps, one reset, five coarse
steps) gave the step sizes below, at tt, with the demultiplexer's open holds
on RAMP and the real bias and phase generator.

.. list-table::
   :header-rows: 1

   * - Run
     - Fine step
     - Coarse step less 64 fine
   * - present cells, KLU
     - 607.25 uV
     - -1.48 LSB
   * - F_P2H loaded with 90 fF (attempt 2)
     - 619.1 uV
     - -2.68 LSB
   * - VREF decoupling 5.4 pF (attempt 3)
     - 607.26 uV
     - -1.51 LSB
   * - VREF decoupling 13.5 pF, default solver
     - 607.33 uV
     - -1.52 LSB

A ramp of 10 periods with the default solver at tt gave seven fine steps
between 607.24 and 607.34 uV after the first step following reset, which
carries the reset switch's charge. With trtol 20 the same steps moved by
less than 0.2 uV. These runs took about 12.6 s of CPU per clock period.

Of the full ramp runs (161 periods) in ``signoff run signoff/tresa.toml``
on this commit, only fast_hot finished. The others stop with a time step too
small at VREF (tt after 20 us, slow_cold after 25 us, most mismatch samples
within 20 us). At fast_hot the fine steps were 608.8, 608.7 and 608.5 uV in
the bottom, middle and top windows and the coarse steps 37.54 mV. Its printed
DNL (11.6 LSB) and coarse errors (-13.6 and -25.4 LSB) came from the bench
sampling RAMP before the SUM switches open, which moved switch charge across
every change of gear (failure log, section 15). With the bench mended,
``signoff sim signoff/tresa.toml ramp --corner fast_hot --samples 0`` gave a
worst DNL of 0.0004 LSB (mean fine step 608.64 uV) and coarse errors of
-2.33 LSB at the bottom and -2.31 LSB at the top.

5. Not run
==========

The following were not run. The crossings of the specification's ranges
(slow and cold, fast and hot at low supply, passives against transistors)
outside CI. A rerun of the step benches at ten times tighter reltol. Any
extracted netlist, since tresa_core is not drawn. The model, the
sequencer's bench around it, its reset test and its flow.
