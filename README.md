# SUIL

SUIL is a 2.4 GHz low-noise amplifier IP for the receiver of a wireless microcontroller, in
IHP SG13G2 with sg13_lv MOS at 1.08 to 1.32 V and -40 to 85 C. It is an inductively
degenerated cascode linearised by derivative superposition. The main device M1 runs in strong
inversion, where its g3 is negative. An auxiliary device MA in weak inversion, in parallel at RF,
supplies a positive g3 that cancels it. MA's gate is set by a 5-bit resistor-string DAC, so the
radio can trim the cancellation point after power-up. The input is a 50 ohm port across 2.40 to
2.48 GHz, and the output is ac-coupled through a cap_cmim into a passive mixer.

```
 vdd ────────────────────────────┬───────────────────────────┐
                                 Ld (coil, Q 10)              │
 rfin ─Cin─Lg─┬──── gm ──┐       │                            │
              │          │    d ─┴─ Cout ── rfout ──► mixer   │
             Cex   Rbm   M1 ── x ── M2 (gate vbc, Cbc to vss)  │
              │     │    │                                    │
              │    vbm   │   Cc                               │
              │          │   gm ─┤├─ ga ── MA (drain x, source s)
              s ─────────┴── Ls (coil) ── vss    ga ── Raux ── vaux
 iref (50 uA) ─► suil_mirror ─► vbm, vbc, idac, vbase ─► suil_dac ─► vaux
 en, code[4:0] ─► suil_ctrl ─► sel[4:0], selb[4:0], bias_en, bias_en_b
```

## Results

Every figure below is from the schematic (no block is drawn yet) and names the command that made
it. The rf, stability and function figures come from `signoff run signoff/suil.toml` at each corner.
The two-tone figures come from the twotone testbench at tt in the same run.

RESULTS_TABLE

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending` with
their reasons. That list is printed by every `signoff run`.

## Set-up and use

You need the machine's `signoff` command, which is the project's sign-off. It is installed on the
machine and is not part of this repository. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Installs the Python packages, then runs the amplifier's rf, stability and function testbenches at tt and prints their figures |
| `make test` | Installs the Python packages, runs the pytest tests, then `signoff run` on every configuration in `signoff/` (this is what CI runs) |

`make twotone` runs the two-tone testbench at tt alone. `CORNER=ss_cold make` runs the
amplifier at another corner of `signoff/suil.limits.toml`.

The kit must be under `$PDK_ROOT/ihp-sg13g2`, and ngspice, Python 3 and make must be on the path.
The Python packages are numpy, scipy, scikit-rf, matplotlib and pytest (`requirements.txt`).

## Ports of suil_lna

| Port | Direction | Description |
|---|---|---|
| rfin | input | 50 ohm RF input, DC-blocked by Cin |
| rfout | output | after the cmim Cout, into the mixer |
| iref | input | 50 uA from the bench, into a diode-connected NMOS |
| en | input | enable, active high |
| code0 to code4 | input | aux bias code, code0 is the LSB, 0 turns MA off |
| vdd, vss | supply | 1.08 to 1.32 V |

## Files

| Folder | Contents |
|---|---|
| `circuit/` | One subcircuit a file: suil_rf, suil_mirror, suil_dac, suil_ctrl, suil_coil and the top level suil_lna |
| `benches/` | Testbenches named as the rows of the specification name them, the mixer load, and the block checks in `benches/blocks/` |
| `suil/` | Measurement code: raw-file reader, two-tone reduction, noise figure, Rollett stability, trim |
| `signoff/` | The sign-off configuration, the locked limits copied unchanged, and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The design review table and the design notes, one for each failure met |

## Testbenches and CPU time

CPU_TABLE
