=====================
TRESA design review
=====================

1. Scope
========

The plan was reviewed before any circuit was drawn, by reading and hand
calculation only. Each finding below gives the case that failed, its severity,
the fix that the design now carries and the test or run that covers it. A
second reading of the plan added the case reset-overlap. The changes made
after the first landing were reviewed the same way, and section 3 gives those
findings.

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
     - Rows fast_pass_error_tt and fast_pass_error (holds start at 0 V),
       and the project's rows sum_above_ground (SUM above -0.1 V) and
       lv_switch_rating on the fast pass at every corner. ``make
       fastpass-high`` starts the holds at 2.7 V, as the VOUT levels it
       prints at the start show (run record, section 4).
   * - equal-codes
     - Equal codes closed their gates together, so up to eight holds (40 pF)
       loaded the OTA at unity feedback and the phase margin fell to 15 to
       28 degrees.
     - serious
     - One gate at a time. Equal codes dwell one after another.
     - Icarus test ``tests/seq/tb_tresa_seq.sv`` with eight equal codes
       (one gate at a time, dwells in channel order), and seq_bench, which
       runs eight equal codes around the model and checks every held
       level. ota_loop with one gate closed.
   * - sum-overstress
     - After code 4095 the reset switch empties C_int faster than the OTA
       slews, so SUM rides up to about 2 V in every pass while 1.2 V
       switches touch it.
     - serious
     - The SUM switch of each unit is sg13_hv. The non-overlap gaps are
       formed from the level-shifted gate signals, so a slow level shifter
       cannot close a SUM switch while ph1e is on.
     - fastpass prints lv_max_v (highest top-plate level seen by the lv
       switches) and sum_max_v. steps times the gaps on the switch
       gates, row switch_gap.
   * - gear-glitch
     - A control that changes within the 5 ns gap lets a deselected gear see
       ph1 rise while ph2 is still high, shorting VREF to VSS and SUM to VREF.
     - serious
     - The sequencer steps on the falling clock edge. Its outputs pass
       latches in tresa_phase that are open only while ph1 is high, when
       selected and idle units are in the same state.
     - fastpass and ramp change gear in every run, and steps once.
   * - empty-pass
     - RST_N released with EN = 0. The pass never ended, the count ran past
       4095 and a later EN was never read.
     - serious
     - A pass with no enabled channel ends after its reset. The count only
       moves towards a pending code.
     - Icarus test with EN = 0 followed by a non-zero EN. seq_bench runs
       the same two passes around the model, and seq_reset checks that no
       output is unknown after reset.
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
     - The run record keeps the CPU and time points per period of every
       long run of CI and the price of CI by bench. ``.ci/run`` prints its
       wall time and the CPU of every process it ran. The budget of 4 s a
       period was not reached (4.6 s for the ramp and 8.1 s for the fast
       pass on average), but CI is within its price (ci-price in section
       4).
   * - precise-droop
     - Precise mode refreshes every 4.1 ms, so a hold droops about seven
       times its 600 us figure.
     - minor
     - Leakage target of 3 pA per hold at the fast corner.
     - droop prints low_4ms_lsb and high_4ms_lsb (not limited), and the
       datasheet states them per corner.
   * - model-step
     - A model built from Cu over C_int misses by tens of LSB at code 4002,
       because offset and switch charge change the step.
     - minor
     - The model takes measured steps, reset level, gain and pedestal from
       block simulations at the same corner.
     - Row model_match: the fastpass bench measures the fine and coarse
       steps, reset level, OTA error and range, hold tau and pedestal at the
       corner beside its whole-circuit run, and compares the model's fast
       pass with the transistors'.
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
     - Icarus test with that set, which prints its pass length (585), and
       seq_bench, whose row seq_fast_cycles takes its longest pass.
   * - budget-sum
     - The causes of fast-pass error summed to 2.0 LSB against a target of
       1.5 LSB.
     - minor
     - OTA gain of at least 75 dB over 0.5 to 2.5 V, budgets split again.
     - ota_loop prints the DC loop gain at several output levels.

3. Findings after the first landing
===================================

The first landing ran the whole circuit, and its runs changed the plan in
five places (shared nodes, wire loads, one switch set per gear, step control
of long decks, faults on short benches). One more reading of those changes
gave the findings below. Figures name their bench and corner, and come from
the schematic unless they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 28 24

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - shared-node
     - SUM and VREF are shared by both gears, so 64 units move them 64 times
       further than one. The coarse step was 2.88 LSB short of 64 fine steps
       (steps, tt), with SUM 130 mV off its level when the coarse SUM
       switches stopped conducting.
     - serious
     - tresa_edge shapes the turn-off of both SUM-switch lines (rhigh into
       a 200 fF MIM, the fine line balanced by a MIM to the coarse line's
       load), the bottom switch opens only after the SUM-switch gate is
       sensed low, and every switch finger is of least width. SUM is within
       0.2 mV and VREF within 2 uV at the turn-off, and the coarse error is
       -0.14 LSB on the schematic and -0.26 LSB on the extracted core (steps,
       tt). Failure log, section 16.
     - Rows sum_settled_at_turn_off, vref_settled_at_turn_off, coarse_step,
       coarse_step_mismatch, and core_coarse_step on the drawn core.
   * - plate-loads
     - The unit plates and the nets of tresa_phase and tresa_ls carried no
       wire load, which moved the coarse step by 1.8 LSB when 2 fF was added.
     - serious
     - tresa_unit carries 2 fF on each plate, tresa_array its trunks and gate
       lines, and tresa_phase, tresa_ls, tresa_edge and tresa_drive every
       net. The drawn core replaces the estimates inside it with its
       extraction (SUM 76 fF, VREF 76 fF, RAMP 124 fF of wiring).
     - steps and ramp on the extracted core; the LVS schematic drops the
       estimates.
   * - ph2-budget
     - A shaped turn-on edge would take microseconds, and a slow turn-off
       adds its length to the phase.
     - serious
     - Only the turn-off is shaped. A 2 um PMOS turns the line on in about
       2 ns. ph2 (gap, settling to 1/8 LSB, turn-off edge, gap) is 221 ns at
       tt and 260 ns at slow_cold for the coarse gear (steps, extracted).
     - Row ph2_budget (at most 500 ns), with each term printed by steps.
   * - gap-by-conduction
     - A gap sensed at a logic threshold can open while a slowly turned-off
       switch still conducts.
     - serious
     - steps times every gap from the instant one switch stops conducting
       to the instant the next starts, at thresholds from replica switch
       devices at the run's corner. The crossing ff, 3.0 V, 125 C, bcs left
       5.9 ns, so the three non-overlap delays of tresa_phase went from 10
       to 15 ns. Gaps are now 15.4 ns at tt and 8.3 ns at fast_hot.
     - Rows switch_gap and ph1e_lead (at least 5 ns), every corner.
   * - breakpoint-window
     - Breakpoints 4 to 32 ns or 64 ns after each clock edge do not reach
       the shaped edge, which ends 230 ns after the rising edge at
       slow_cold, and the steps deck stopped there (failure log, section 17).
     - serious
     - The steps deck keeps the shared breakpoint source
       (benches/breakpoints.spice), every 2 ns for 320 ns after each rising
       edge and 64 ns after each falling one. The long decks hold the step
       small only where a slow edge enters a gate, whatever the corner: the
       ramp by step governors over the windows where the phase generator
       moves and a finer one while D1_B crosses its inverter's threshold
       (failure log, section 35), the fast pass by probes that turn each
       slow edge into breakpoints only while it is near its gate's
       threshold (failure log, section 37). Every long run of CI finishes
       (run record, section 4).
     - Each long run of CI, recorded in the run record as finished or not.
   * - rh-spread
     - rhigh spreads too far for R_h across corners.
     - minor
     - R_h is rppd. The model takes the hold's settling time constant and
       pedestal from a block run of tresa_hold at each corner.
     - Hold rows and model_match.
   * - ci-price
     - CI was priced with guessed CPU per period, and an extracted core can
       cost more.
     - minor
     - Magic gives the coarse switch set as 64 one-finger devices, which
       doubled the CPU of the extracted steps deck, so the benches simulate
       equal parallel devices merged with a multiplier (0.0005 LSB of
       difference on the steps deck). The extracted ramp at slow_cold costs
       9.0 s a period with eight runs sharing the machine. The long runs of
       CI take 8.5 h of CPU, and CI took 5372 s on 8 cores, set by the model
       bench's fast passes that start after the ramps (run record,
       section 4).
     - Run record; .ci/run prints its wall time. Section 4 gives the price
       of CI now.
   * - model-fault-cost
     - The model bench holds a transistor fast pass, so a fault on a model
       row reruns it at every corner.
     - minor
     - Aim the model fault at model_inl.
     - The model bench no longer holds a fast pass (one-run in section 4),
       so its fault, C_int drawn with one of its two plates, reruns about
       2 minutes of CPU a corner. It fails model_inl at every corner
       (failure log, section 36).
   * - method-sensitivity
     - Trap and gear gave coarse errors 0.055 LSB apart on one deck.
     - minor
     - steps reruns itself at reltol 1e-5 in every run. On the extracted
       core at tt, gear and trap agree within 0.0003 LSB on the coarse error
       and 0.02 uV on the fine step.
     - Row steps_reltol (at most 0.05 LSB), every corner.

4. Findings after the second landing
====================================

The second landing built the whole specification but the planted fault of
the model. Its runs changed the plan in six places (C_int of units, one
whole-circuit run per corner, CI's price, the model's output range, hold
leakage and power), and one more reading of those changes gave the
findings below. "Not built yet" marks a finding whose part is not designed
yet, and its row stands in ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 28 24

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - lock-figure
     - With the model match printed by the fastpass bench, a row that
       still read model.match_lsb would find no figure and fail.
     - serious
     - The specification's row model_match reads fastpass.model_match_lsb.
       The fastpass bench is a command bench that runs the whole circuit
       once per corner with the model's block decks beside it.
     - signoff's lock check and row model_match in CI (run record,
       section 4).
   * - step-row
     - With C_int of units the ratio is exact, but switch charge and
       offset still leave +0.7% (tt) to +1.4% (fast_hot) on the fine step,
       and the OTA's offset moves it by 0.33% per mV, so a 1% row fails.
     - serious
     - A fine-step row at 2%, and switch charge and offset cut towards
       0.5%.
     - Row fine_step, met at every corner in the CI run of commit 6172a09
       on the extracted core: +0.38% at tt, +0.22% at slow_cold and +0.57%
       at fast_hot (steps bench), and at the five crossings (+0.16 to
       +0.54%, run record, section 5). C_int is 512 units, and a shaped
       turn-off of the top-plate switches took 0.77% (tt) to 1.45%
       (fast_hot) of switch charge off the step (failure log, sections 40
       and 41). Row fine_step_mismatch is not met: the OTA's offset, cut
       from 4.0 to 2.2 mV sigma, still moves the step by 0.55% per mV, and
       three of the ten samples lie outside 2% (failure log, section 42,
       and ``signoff/pending``).
   * - ci-price
     - 13 ramps of about 100 real periods and 3 fast passes at 8.3 and
       17.0 s a period would take 4.7 h of CPU before any short bench.
     - serious
     - The ramp reaches its middle and top windows from presets of C_int
       (109 periods for 161), and both long decks place small steps only
       where a slow edge meets a gate (failure log, sections 34, 35 and
       37). The model bench no longer runs the fast pass. The drive and the
       demultiplexer use an own static latch of eight devices, a level
       shifter with one output and one gate driver cell a channel (failure
       log, section 39), which took the ramp deck from 288 to 238 PSP
       devices and the fast pass from 618 to 426. Against the CI run of
       commit 9fb2eff the CPU per period came down from 8.6 to 4.6 s on
       average over the thirteen ramps and from 17.3 to 8.1 s over the
       three fast passes.
     - Run record, section 4: CPU and time points per period of every long
       run of the CI run of commit a8d60e2, and CI's price by bench. That
       CI run took 1964 s on 8 cores and 3.27 h of CPU, of which 2.61 h in
       the 16 long runs, and every long run finished. The CI run of commit
       7bf5216 gave the same figures in 2226 s and 3.81 h of CPU.
       With C_int of units, the CI run of commit 6172a09 took 2675 s and
       4.54 h, over both limits, and the CI run of commit 8f915b8 took
       1951 s and 3.24 h with the same time points.
   * - precise-droop
     - 4 LSB over the 4.1 ms between precise refreshes on 4.5 pF is 2.6 pA
       against 15.8 pA today, and a narrower PMOS alone cannot settle.
     - serious
     - A hold whose open gate puts no PMOS drain junction or gate-to-drain
       stress on VOUT, shown first on a short hold deck, then a row.
       hold_droop_low and hold_droop_high keep half of their limit as
       margin.
     - Not built yet. The datasheet states the precise-mode droop (24.6 LSB
       at fast_hot, droop bench).
   * - core-area
     - 512 units at the input array's pitch with a dummy ring grow the
       core's box to about 66,700 um2, past its 60,000 um2 row.
     - minor
     - The OTA and the decoupling move beside or under the arrays, and
       C_int may take a tighter pitch with the same unit and straps.
     - core_area: 56349 um2 with C_int of 512 units at the input array's
       pitch over the input array, and the OTA and decoupling east of the
       input array below C_int (``signoff run signoff/tresa_core.toml``,
       SIGNOFF PASS, in the CI run of commit 6172a09).
   * - range-margin
     - An OTA that just reaches 2.7 V at VDDA 3.0 V clips the model's last
       codes once the step is 1% high.
     - minor
     - The model bench's OTA deck measures the output range, where the
       loop's incremental DC gain falls below 40 dB, and the model clips
       RAMP there. A project row on 50 mV of margin above code 4095 comes
       with C_int of units.
     - Row ota_range_margin, met at every corner in the CI run of commit
       6172a09: the least margin is 268 mV at slow_cold (model bench on
       the extracted core). The datasheet gives the level of code 4095 at
       each corner.
   * - pm-view
     - ota_loop judges phase margin on a schematic copy of tresa_core,
       which does not see the extracted plates and trunks on SUM and RAMP.
     - minor
     - ota_loop simulates the extracted core, with the loop broken at a
       port of the drawn cell.
     - ota_phase_margin on the extracted core: ota_loop instantiates
       tresa_core, with the loop broken between its ports OTA_OUT and RAMP,
       and holds no copy of it. The least margin is 63.5 deg at fast_hot
       in the CI run of commit 6172a09, and 61.0 deg at the crossing
       ss_bcs (run record, section 5).
   * - preset-level
     - A preset by voltage puts a window where the bench says, not where
       the circuit's codes land (code 4000 lies 56 LSB above its nominal
       level at fast_hot).
     - minor
     - Each preset repeats the same run's measured coarse step 29 times,
       a period without gear and a real coarse step follow it, and the
       preset current is an exact zero with no conductance in every other
       period. ramp_post fails a run whose preset misses its level by more
       than 1 LSB.
     - ramp at every corner and sample. Beside the full 161-period ramp at
       tt (run record, section 4).
   * - vout-load
     - Capacitance on a VOUT slows the hold's settling in its dwell, and
       no document gave the load.
     - minor
     - Pins sections name the bench's load and a largest added 0.9 pF.
     - No bench. Derived from the hold deck's time constant.
