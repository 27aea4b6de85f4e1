# TRESA

TRESA is an eight-channel bias generator hard IP for IHP SG13G2. One
switched-capacitor integrating DAC with a fine gear (1 LSB = 586 uV) and a
coarse gear (64 LSB) ramps from 0.3 V towards 2.7 V, and a demultiplexer
refreshes eight 5 pF holds in turn, each at its own 12-bit code. It runs from
3.0 to 3.6 V analog and 1.08 to 1.32 V logic over -40 to 125 C, with a 1 MHz
clock and a 0.3 V reference.

```
                       VREF 0.3 V
                           |
        +---------- tresa_core (drawn) ------------------+
        |  tresa_array           tresa_cint              |
        |  1 fine + 64 coarse    C_int = 512 Cu, reset   |
        |  units, dummies   SUM +------||------+         |
        |  switch sets ------>--+              |         |      tresa_demux
        |                       +--(-)         |         |      8 x (tresa_gate, tresa_hold)
        |            VREF ---------(+) tresa_ota +------ RAMP --R_h--TG--> VOUT0 ... VOUT7
        +------------------------------------------------+
              ^ ph1 ph1e ph2 (per gear)     ^ reset         ^ channel gates
        tresa_drive: tresa_phase, tresa_ls, tresa_edge  <--- tresa_seq (SystemVerilog)
              ^ CLK 1 MHz                       ^ RST_N MODE EN[7:0] CODE0..CODE7[11:0]
        tresa_bias (constant gm, start-up) ---> OTA bias
```


## 1. Results

Every block is on transistors of the kit, and tresa_core is drawn, passes
DRC and LVS, and is simulated from its extraction wherever a bench holds it.
The table gives each row of the specification with its figure at the worst
corner of the CI run of commit 6172a09 (`.ci/run` on a clean clone, run
record section 4), its margin and its view: extracted means tresa_core from
its layout with the other blocks as schematic. Every long run of that CI
run finished. Every row is met but model_match, which has failed at every
corner since C_int became 512 units (failure log, section 43) and stands
in `signoff/pending`. The datasheet (`doc/datasheet.rst`) gives every
corner.

| Row | Limit | Worst figure | Corner | Margin | View | Status |
|---|---|---|---|---|---|---|
| fast_pass_error_tt | 3 LSB | 0.356 LSB | tt | 2.64 LSB | extracted | met |
| fast_pass_error | 3 LSB | 0.376 LSB | slow_cold | 2.62 LSB | extracted | met |
| fast_pass_cycles | 120 cycles | 112.5 cycles | every corner | 7.5 cycles | extracted | met |
| power | 600 uW | 165.8 uW | tt | 434 uW | extracted | met |
| ota_phase_margin | 55 deg | 63.5 deg | fast_hot | 8.5 deg | extracted | met |
| bias_startup | 20 us | 8.34 us | slow_cold | 11.7 us | schematic | met |
| fine_dnl | 0.5 LSB | 0.020 LSB | slow_cold | 0.48 LSB | extracted | met |
| fine_dnl_mismatch | 0.5 LSB | 0.0018 LSB | tt, 10 samples | 0.50 LSB | extracted | met |
| coarse_step | 1 LSB | -0.120 LSB | fast_hot | 0.88 LSB | extracted | met |
| coarse_step_mismatch | 1 LSB | -0.607 LSB | tt, sample 5 of 10 | 0.39 LSB | extracted | met |
| hold_droop_low | 4 LSB | 3.62 LSB | fast_hot | 0.38 LSB | schematic | met |
| hold_droop_high | 4 LSB | 0.48 LSB | fast_hot | 3.52 LSB | schematic | met |
| model_match | 1 LSB | 2.97 LSB | tt | -1.97 LSB | model against extracted | not met, pending |
| model_inl | 4 LSB | 0.143 LSB | fast_hot | 3.86 LSB | model | met |
| model_inl_stretch (stretch) | 2 LSB | 0.143 LSB | fast_hot | 1.86 LSB | model | met |
| noise_stretch (stretch) | 150 uV | 106 uV, an estimate | tt | 44 uV | extracted | met |
| seq_fast_cycles | 600 cycles | 585 cycles | | 15 cycles | RTL around the model | met |
| seq_precise_cycles | 4200 cycles | 4120 cycles | | 80 cycles | RTL around the model | met |
| seq_bench_failures | 0 | 0 | | | RTL around the model | met |
| seq_reset_unknowns | 0 | 0 | | | RTL | met |
| seq_route_violations | 0 | 0 | | | routed block | met |
| seq_setup_slack | 0 ns | 393.3 ns | slow and fast | 393.3 ns | routed block | met |
| seq_hold_slack | 0 ns | 0.239 ns | slow and fast | 0.239 ns | routed block | met |

The project's own rows follow, from the same run. The steps rows are met in
both gears at every corner. The fine step in the mismatch run is not met
and stands in `signoff/pending`: the OTA's offset moves the step by about
0.55% per mV (failure log, section 42).

| Row | Limit | Worst figure | Corner | View | Status |
|---|---|---|---|---|---|
| fine_step | within 2% | +0.57% | fast_hot | extracted | met |
| fine_step_mismatch | within 2% | +2.41% | tt, sample 5 of 10 | extracted | not met, pending |
| ota_range_margin | at least 50 mV | 268 mV | slow_cold | model of the extracted core | met |
| sum_above_ground | at least -0.1 V | 0.082 V | fast_hot | extracted | met |
| lv_switch_rating | at most 1.32 V | 0.572 V | slow_cold | extracted | met |
| gate_open_before_reset | at least 100 ns | 1000.1 ns | tt | extracted | met |
| sum_settled_at_turn_off | within 1 mV | -0.064 mV | fast_hot | extracted | met |
| vref_settled_at_turn_off | within 1 mV | 0.010 mV | fast_hot | extracted | met |
| switch_gap | at least 5 ns | 8.31 ns | fast_hot | extracted | met |
| ph1e_lead | at least 5 ns | 8.09 ns | fast_hot | extracted | met |
| ph2_budget | at most 500 ns | 308 ns | slow_cold | extracted | met |
| steps_reltol | at most 0.05 LSB | 0.0033 LSB | fast_hot | extracted | met |
| core_coarse_step (tresa_core) | within 1 LSB | -0.120 LSB | fast_hot | extracted | met |
| core_fine_step (tresa_core) | within 2% | +0.52% | fast_hot | extracted | met |
| core_area (tresa_core) | at most 60000 um2 | 56349 um2 | | layout | met |

tresa_core passes DRC and LVS (`signoff run signoff/tresa_core.toml`, SIGNOFF
PASS). The planted circuit fault (the hold PMOS typed ten times wide) fails
hold_droop_low, the planted logic fault (the gear rule typed ">" for ">=")
fails seq_bench_failures, the planted layout fault (the fine unit's
straps left off) fails LVS, and the planted fault of the model (C_int drawn
with half of its rows) fails model_inl.

## 2. Pins

The IP has the pins below. The hold outputs are the hold capacitors
themselves, so a load on VOUT0 to VOUT7 must be a gate or another
high-impedance input. The figures of the project hold for a load of one
sg13_hv NMOS gate (W 1 um, L 1 um) on each VOUT, which the fastpass bench
places on every output. A capacitance C added on a VOUT lengthens the
hold's settling in its two-period dwell in the ratio (5 pF + C) / 5 pF.
The datasheet (section 2) derives from this a largest C of 0.9 pF, and a
larger load must be checked against the dwell.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA, VSS | supply | 3.0 to 3.6 V | Analog supply and ground |
| VDDL | supply | 1.08 to 1.32 V | Logic supply |
| VREF | input | 0.3 V | Charge reference and OTA common mode, from a source of about 1 kOhm |
| CLK | input | VDDL | 1 MHz clock, 50% duty |
| RST_N | input | VDDL | Asynchronous reset, active low |
| MODE | input | VDDL | 0 fast, 1 precise |
| EN0 to EN7 | input | VDDL | Channel enables |
| CODE0_0 to CODE7_11 | input | VDDL | Channel codes, 12 bits each |
| VOUT0 to VOUT7 | output | 0.3 to 2.7 V | Held bias levels |
| DONE | output | VDDL | One period high when a pass ends |

## 3. Operation

Each clock period has a sampling phase (ph1, CLK high) and a transfer phase
(ph2, CLK low). The sequencer steps on the falling edge of CLK and decides,
for the next period, a fine step, a coarse step, a reset, or a dwell on one
channel. Its outputs pass latches that are open only while ph1 and ph1e are
high, in tresa_phase for the gears and the reset and in tresa_demux for the
channel selects. A dwell closes one channel's gate for two periods while the
ramp is parked, and one idle period follows every dwell, so a gate is always
open again before the next step or reset moves RAMP. In fast mode the step
is coarse while the next pending code is at least 64 counts away. The pass
of the specification (codes 0, 644, 1930, 3213 and 4002) takes 112 periods
of the sequencer with its reset (112.5 clock cycles on transistors, from
the first clock edge after RST_N is released), the longest fast pass of eight codes takes 585 and a precise
pass to code 4095 takes 4120.

A step ends as follows. When CLK rises, the selected gear's SUM switches
turn off on a shaped edge (tresa_edge, about 65 ns to cut-off at tt), the
same in both gears, so that SUM and VREF are settled to within a fraction of
a millivolt when the switches stop conducting. The bottom-plate switch opens
only after the SUM-switch gate is sensed low, and ph1 follows 15 ns later.
The turn-on edges stay fast, so ph2 (gap, settling, turn-off edge, gap) is
about 220 ns at tt and 260 ns at slow_cold for a coarse step. Every switch
finger is of least width, because the channel charge that the two gears
share out through SUM and VREF is what sets the coarse step apart from 64
fine ones.

## 4. Set-up and use

Two commands do all the set-up and work on a fresh machine of this kind,
from the root of a clone. The tools (xschem, ngspice with d_cosim, Icarus
Verilog, Magic, KLayout's Python module, signoff) and the IHP SG13G2 kit
under `$PDK_ROOT` are those of the machine.

| Command | What it does |
|---|---|
| `make` | Netlists the cells, draws and extracts tresa_core, compiles the sequencer for ngspice's d_cosim, and runs the fastpass bench at the typical corner: the specification's fast pass on transistors, with the model's block decks and fast pass beside it, printing the five held levels (about 25 minutes) |
| `make test` | Runs the unit tests of the post scripts, the Icarus test of the sequencer, and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs the Debian packages that the build calls and the Python
package matplotlib, which the plot test needs, checks that the tools are
there, runs `make test` and prints its own wall time and the CPU time of
everything it ran. Two longer
runs are make targets whose results are kept in the run record:
`make fastpass-high` (the fast pass from holds at 2.7 V) and
`make fault-fastpass` (R_h typed ten times short, on a copy, which is meant
to make fast_pass_error_tt fail, and is a listed miss: at commit a8d60e2
its worst error was 0.627 LSB, and the bench then gave no value because the
model's hold deck cannot fit the patched hold). The CI run of commit 8f915b8
took 1951 s on 8 cores and 3.24 h of CPU, 2.60 h of it in the 16 long runs
(run record, section 4), within CI's 45 minutes and 4 h. Runs of the same
circuit with the same time points have taken from 3.24 to 4.54 h of CPU
(commit 6172a09, 2675 s), with the machine's speed at the time.

`make schematic-png` prints the schematics of tresa_ota, tresa_hold and
tresa_phase to `doc/sch_tresa_ota.png`, `doc/sch_tresa_hold.png` and
`doc/sch_tresa_phase.png` with xschem under a virtual X server. It needs the
Debian packages xvfb and xauth (`apt-get install -y xvfb xauth`), which CI
does not install, and CI does not make the pictures.

`make datasheet-plots` draws the datasheet's curves into `doc/` from the
folder of one sign-off run (`RUN=build/signoff/tresa` unless given), and
`RUN_LABEL` names that run in the captions. It needs the Python package
matplotlib, which `.ci/run` installs. A plot leaves out a corner whose files
are missing, and the target fails if a plot has no corner at all.

## 5. Sign-off

The project needs the sign-off command `signoff`, which is installed on this
machine. It runs the benches at the corners of `signoff/tresa.limits.toml`
and holds each figure to the specification. Only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, with its reason. Every row, cell and
fault of the specification is built. The list names the specification's
row model_match and the project's row fine_step_mismatch, both unmet, CI's
price, and a row of the project's plan that is not built yet (design review,
section 4). The
drawn core has a configuration of its own, `signoff/tresa_core.toml`, with
DRC, LVS and two rows on the extracted core, the coarse and the fine step.

The fastpass bench is a command bench (`scripts/fastpass_bench.py`). At
each corner it runs the whole circuit once and, beside it, the model's four
block decks one after another, so at most two ngspice runs are alive at
once, and then the model's fast pass. It prints the fast pass figures and
model_match_lsb. The model bench (`scripts/model_bench.py`) runs its own
block decks and the model's 4096-step precise ramp. Neither bench reads
what the other wrote.

## 6. Files

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells in xschem, netlisted into `build/spice/`, and the switch set, the latch and the channel gate driver in hand-written SPICE, with the latch's xschem symbol |
| `netlist/` | Hand-written array, core, drivers and demultiplexer, and the top level written by `scripts/make_top.py` |
| `layout/` | The Magic Tcl script that draws tresa_core |
| `rtl/` | The sequencer and its d_cosim wrapper |
| `model/` | The real-number model, its fast-pass and ramp runs, and its typical parameters written by the model bench |
| `flow/` | The OpenROAD flow's configuration, constraints and scripts for the sequencer |
| `benches/` | ngspice decks, one for each bench of `signoff/tresa.toml` and each block deck of the model, the breakpoint source of the step decks and the step control of the ramp |
| `scripts/` | The fastpass and model command benches, post scripts of the ramp and steps benches, the sequencer's flow run, the finger merge of the extracted core, the layout helpers, the top-level generator and the datasheet plots |
| `tests/` | Unit tests, test inputs in `tests/cases/`, the sequencer's Icarus test, planted faults |
| `doc/` | Datasheet with its curves, design review, run record, failure log, the picture of the drawn core and the pictures of three schematics |
