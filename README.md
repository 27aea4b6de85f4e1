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
        +---------- tresa_core --------------------------+
        |  tresa_array           tresa_cint              |
        |  1 fine + 64 coarse    C_int = 512 Cu, reset   |
        |  units, dummies   SUM +------||------+         |
        |          ---------->--+              |         |      tresa_demux
        |                       +--(-)         |         |      8 x (tresa_ls + tresa_hold)
        |            VREF ---------(+) tresa_ota +------ RAMP --R_h--TG--> VOUT0 ... VOUT7
        +------------------------------------------------+
              ^ ph1 ph1e ph2 (per gear)     ^ reset         ^ channel gates
        tresa_phase (non-overlap, latches, level shifters) <--- tresa_seq (SystemVerilog)
              ^ CLK 1 MHz                       ^ RST_N MODE EN[7:0] CODE0..CODE7[11:0]
        tresa_bias (constant gm, start-up) ---> OTA bias
```

## Results

The results table is filled in from the sign-off run (see section "Sign-off").

## Set-up and use

Two commands do all the set-up and work on a fresh machine of this kind, from
the root of a clone:

| Command | What it does |
|---|---|
| `make` | Netlists the xschem cells, compiles the sequencer for ngspice's d_cosim, and runs the specification's fast pass on transistors at the typical corner, printing the five held levels |
| `make test` | Runs the unit tests of the post scripts, the Icarus test of the sequencer, and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs what the build calls and runs `make test`.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on this
machine. It runs the benches at the corners of `signoff/tresa.limits.toml` and
holds each figure to the specification. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, with its reason.
