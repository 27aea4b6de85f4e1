=====================
TRESA design review
=====================

1. Scope
========

The plan was reviewed before any circuit was drawn, by reading and hand
calculation only. Each finding below gives the case that failed, its severity,
the fix that the design now carries and the test or run that covers it. A
second reading of the plan added the case reset-overlap. Later changes to the
architecture get the same review.

2. Findings
===========

The table lists every finding by name. "Not built yet" means that the part
which would carry the test does not exist yet, and the finding stands in
``signoff/pending`` with that part.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 28 24

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - hold-kick
     - First pass with holds at 0 V and a channel at code 4002. A low-ohmic
       gate draws about 1.3 mA, RAMP collapses, SUM is pulled below ground
       and C_int loses charge. A hold at 2.7 V joining RAMP at 0.3 V lifts
       SUM instead.
     - serious
     - R_h of about 30 kOhm in each hold, a class-AB OTA output of at least
       120 uA and a two-period dwell with the ramp parked.
     - Rows fast_pass_error_tt and fast_pass_error (holds start at 0 V).
       ``make fastpass-high`` starts from 2.7 V. fastpass prints sum_min_v
       and sum_max_v. The whole-circuit runs do not finish yet (run record,
       section 3).
   * - equal-codes
     - Equal codes closed their gates together, so up to eight holds (40 pF)
       loaded the OTA at unity feedback and the phase margin fell to 15 to
       28 degrees.
     - serious
     - One gate at a time. Equal codes dwell one after another.
     - Icarus test ``tests/seq/tb_tresa_seq.sv`` with eight equal codes
       (one gate at a time, dwells in channel order). ota_loop with one gate
       closed.
   * - sum-overstress
     - After code 4095 the reset switch empties C_int faster than the OTA
       slews, so SUM rides up to about 2 V in every pass while 1.2 V
       switches touch it.
     - serious
     - The SUM switch of each unit is sg13_hv. The non-overlap gaps are
       formed from the level-shifted gate signals, so a slow level shifter
       cannot close a SUM switch while ph1e is on.
     - fastpass prints lv_max_v (highest top-plate level seen by the lv
       switches) and sum_max_v. phase_gaps prints the gaps on the switch
       gates.
   * - gear-glitch
     - A control that changes within the 5 ns gap lets a deselected gear see
       ph1 rise while ph2 is still high, shorting VREF to VSS and SUM to VREF.
     - serious
     - The sequencer steps on the falling clock edge. Its outputs pass
       latches in tresa_phase that are open only while ph1 is high, when
       selected and idle units are in the same state.
     - fastpass and ramp change gear in every run. phase_gaps alternates the
       gears every period.
   * - empty-pass
     - RST_N released with EN = 0. The pass never ended, the count ran past
       4095 and a later EN was never read.
     - serious
     - A pass with no enabled channel ends after its reset. The count only
       moves towards a pending code.
     - Icarus test with EN = 0 followed by a non-zero EN.
   * - reset-overlap
     - The reset that follows the dwell of the highest code and the opening
       of that channel's gate passed their latches on the same edge, so
       level-shifter skew could let RAMP fall while the hold was still
       connected (about 6 LSB a pass). Equal codes had the same overlap
       between two holds.
     - serious
     - One idle period with no gate, step or reset follows every dwell. The
       passes become 112, 585 and 4120 periods, against 120, 600 and 4200.
     - Icarus test: no step, reset or gate in the period after a dwell, and
       the three pass lengths. The project's row gate_open_before_reset
       times it on the switch gates in fastpass.
   * - ci-time
     - About 7,200 transistor periods per CI run at an estimated 7.5 s each
       would take about 110 minutes on 8 cores.
     - serious
     - Rows share benches, ten mismatch samples, faults aimed at short
       benches, and a budget of 4 s of CPU per period.
     - The CPU time per period of one typical fastpass run (18 s) and of
       short ramp runs (12.6 s) is kept in the run record, both well over
       the 4 s budget. ``.ci/run`` prints its wall time.
   * - precise-droop
     - Precise mode refreshes every 4.1 ms, so a hold droops about seven
       times its 600 us figure.
     - minor
     - Leakage target of 3 pA per hold at the fast corner.
     - droop prints low_4ms_lsb and high_4ms_lsb (not limited).
   * - model-step
     - A model built from Cu over C_int misses by tens of LSB at code 4002,
       because offset and switch charge change the step.
     - minor
     - The model takes measured steps, reset level, gain and pedestal from
       block simulations at the same corner.
     - Not built yet (model, row model_match).
   * - hold-bcs
     - At the fast corner the hold is 4.5 pF, so 4 LSB of droop allows
       17.6 pA, not 19.5 pA.
     - minor
     - Budget restated.
     - Rows hold_droop_low and hold_droop_high.
   * - worst-codes
     - The plan's worst set of eight codes was wrong.
     - minor
     - The worst set has seven gaps of 63 and one of 3647 (63, 126, ... 441,
       4088).
     - Icarus test with that set, which prints its pass length (585).
   * - budget-sum
     - The causes of fast-pass error summed to 2.0 LSB against a target of
       1.5 LSB.
     - minor
     - OTA gain of at least 75 dB over 0.5 to 2.5 V, budgets split again.
     - ota_loop prints the DC loop gain at several output levels.
