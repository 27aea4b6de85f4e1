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
