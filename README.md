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
        |                       +--(-)         |         |      8 x (latch, tresa_ls, tresa_hold)
        |            VREF ---------(+) tresa_ota +------ RAMP --R_h--TG--> VOUT0 ... VOUT7
        +------------------------------------------------+
              ^ ph1 ph1e ph2 (per gear)     ^ reset         ^ channel gates
        tresa_drive: tresa_phase, tresa_ls, tresa_edge  <--- tresa_seq (SystemVerilog)
              ^ CLK 1 MHz                       ^ RST_N MODE EN[7:0] CODE0..CODE7[11:0]
        tresa_bias (constant gm, start-up) ---> OTA bias
```


## 1. Results

TRESA is at its first cut: every block is on transistors of the kit and the
whole circuit has run on the schematic at the typical corner. The table gives
each row of the specification with the best figure so far, the run that made
it, its corner and its source. Every figure comes from the schematic (kit
transistors with estimated wire loads), because no layout is drawn and no
model exists yet. The status column is that of `signoff run
signoff/tresa.toml` on this commit.

| Row | Limit | Best figure | Run | Corner | Status |
|---|---|---|---|---|---|
| fast_pass_error_tt | 3 LSB | 0.26 LSB | fastpass, an earlier finished run with KLU (run record, section 3) | tt | pending: the CI run stops with a time step too small at VREF |
| fast_pass_error | 3 LSB | 0.66 LSB at fast_hot, 0.26 LSB at tt | fastpass in the CI run (fast_hot), earlier run (tt) | fast_hot, tt | pending: the tt and slow_cold runs stop at VREF |
| fast_pass_cycles | 120 cycles | 111.5 cycles | fastpass in the CI run | fast_hot | pending, as above |
| power | 600 uW | 166 uW | fastpass, earlier run | tt | pending, as above |
| ota_phase_margin | 55 deg | 74.9 deg | ota_loop | all three | met |
| bias_startup | 20 us | 8.3 us | bias_startup | all three | met |
| fine_dnl | 0.5 LSB | 0.0004 LSB | ramp | fast_hot | pending: the ramp runs at tt and slow_cold stop at VREF |
| coarse_step | 1 LSB | -1.48 LSB (tt), -2.33 LSB (fast_hot) | 10-period ramp (tt), ramp (fast_hot) | tt, fast_hot | pending: missed, cause not found |
| hold_droop_low, hold_droop_high | 4 LSB | 3.62 and 0.48 LSB | droop | fast_hot | met |
| model_match, model_inl | 1 and 4 LSB | none | model not built yet | | pending |
| noise_stretch (stretch) | 150 uV | 107 uV, an estimate | noise | tt | met |
| seq_* | | none | sequencer bench and flow not built yet | | pending |

The mismatch rows (fine_dnl_mismatch, coarse_step_mismatch) stand with their
corner rows. The project's own row gate_open_before_reset (the last gate opens
at least 100 ns before the reset that follows) gave 1001 ns at fast_hot and
is pending with the other whole-circuit rows. The sequencer's own Icarus test passes: the specification's
fast pass takes 112 periods, the worst set of eight codes 585 and a precise
pass to 4095 takes 4120.

## 2. Pins

The IP has the pins below. The hold outputs are the hold capacitors
themselves, so a load on VOUT0 to VOUT7 must be a gate or another
high-impedance input.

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
with its reset, the longest fast pass of eight codes takes 585 and a precise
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
| `make` | Netlists the xschem cells, compiles the sequencer for ngspice's d_cosim, and runs the specification's fast pass on transistors at the typical corner, printing the five held levels (about 45 minutes). The whole-circuit run now stops with a time step too small at VREF (run record, section 3) |
| `make test` | Runs the unit tests of the post scripts, the Icarus test of the sequencer, and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs the Debian packages that the build calls, checks that the
tools are there, runs `make test` and prints its own wall time. Two longer
runs are make targets whose results are kept in the run record:
`make fastpass-high` (the fast pass from holds at 2.7 V) and
`make fault-fastpass` (the planted circuit fault on a copy, which must make
fast_pass_error_tt fail).

## 5. Sign-off

The project needs the sign-off command `signoff`, which is installed on this
machine. It runs the benches at the corners of `signoff/tresa.limits.toml`
and holds each figure to the specification. Only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, with its reason. The list also names
every part that is not built yet: the real-number model, the sequencer's own
bench, reset test and flow, the drawn core, and the planted faults.

## 6. Files

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells in xschem, netlisted into `build/spice/`, and the switch set in hand-written SPICE |
| `netlist/` | Hand-written array, core, drivers and demultiplexer, and the top level written by `scripts/make_top.py` |
| `layout/` | The Magic Tcl script that draws tresa_core |
| `rtl/` | The sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks, one for each bench of `signoff/tresa.toml`, and the shared breakpoint source of the long decks |
| `scripts/` | Post scripts of the fastpass, ramp and steps benches, the finger merge of the extracted core, the layout helpers and the top-level generator |
| `tests/` | Unit tests, test inputs in `tests/cases/`, the sequencer's Icarus test, planted faults |
| `doc/` | Design review, run record, failure log and the picture of the drawn core |
