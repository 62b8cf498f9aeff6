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
                                 Ld (coil, Q 10) ∥ Rq         │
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

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Gain, source EMF to rfout, 2.44 GHz (rf) | 18.70 dB | 18.71 dB | 17.67 dB | 19.20 dB | 18.34 dB | at least 16 dB |
| NF, source referred to 290 K (rf) | 2.53 dB | 2.06 dB | 2.94 dB | 2.07 dB | 2.93 dB | at most 5 dB |
| Worst S11, 2.40 to 2.48 GHz (rf) | -14.0 dB | -16.6 dB | -14.7 dB | -11.6 dB | -11.0 dB | at most -8 dB |
| Supply power (rf) | 6.53 mW | | | | | at most 10 mW at tt |
| M1 current (rf) | 5.18 mA | 4.59 mA | 4.79 mA | 5.54 mA | 5.74 mA | |
| Trimmed code, DC crossing of M1 and MA (rf) | 5 | 1 | 11 | 0 | 6 | |
| Least Rollett K, 0.1 to 20 GHz, every code (stability) | 5.52 | 7.58 | 6.31 | 5.55 | 4.67 | above 1 |
| Greatest abs(det S) (stability) | 0.980 | 0.983 | 0.983 | 0.978 | 0.977 | below 1 |
| Gain after enable and a code step, logic acting (function) | 18.49 dB | 18.43 dB | 17.32 dB | 19.11 dB | 18.18 dB | at least 16 dB |
| vaux settling after enable or the 31 to 0 step (function) | 356 ns | 1182 ns | 509 ns | 273 ns | 253 ns | budget 2 us |
| Least VDS over VDsat, tone on (function) | 165 mV | 78 mV | 67 mV | 148 mV | 91 mV | budget 100 mV |

The function figures use a 2.44 GHz tone of -26 dBm, the peak of the two tones at the upper
level. Under mismatch (8 fixed-seed samples at tt, each trimmed again) the gain runs from 18.44 to
18.97 dB, the supply power from 6.21 to 6.80 mW, and the trimmed code from 3 to 6.

| Two-tone at tt, 2.40 and 2.48 GHz (twotone) | Value |
|---|---|
| Best code, found by search from the trimmed code | 20 |
| IIP3 at the best code, -38 dBm per tone | +2.44 dBm |
| IIP3 with the aux off (code 0), -38 dBm per tone | -4.47 dBm |
| Improvement over the aux off | 6.91 dB (at least 6 dB) |
| IIP3 at the best code, -32 dBm per tone | +3.64 dBm |
| IM3 slope at the best code and with the aux off | 2.60 and 2.94 |

The IM3 slope at the best code lies outside 3 within 0.3. At the cancellation point little of the
third-order term is left, so higher orders show in the slope, and this was not separated further.
The lower of the two IIP3 figures is the one reported. The headroom at ss_cold, ss_hot and ff_hot misses its 100 mV budget, although
every row of the specification is met there. Both stand in `signoff/pending`.

The design choices and every failure met on the way are written up in `doc/notes/`. In short,
the kit's lv NMOS has its g3 zero crossing at gm/ID of 7.8, so M1 runs at gm/ID of 5.3. The mixer's
on switch turned out to be expansive, the same sign as the aux device, so the input Q was raised
to near 3 to let M1 outweigh it, the cascode was widened, and the output tank was loaded to a Q
near 3 so that both IM3 products null at one code. The higher input Q cost about 0.5 dB of noise
figure at tt, mostly in the longer Lg.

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
amplifier at another corner of `signoff/suil.limits.toml`. `make crossings` runs the DAC and
mirror block checks (`benches/blocks/`) at the crossings of the supply, temperature and process
ranges, outside CI.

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

Measured in `signoff run signoff/suil.toml` on 8 cores, schematic netlists. Every ngspice
run uses one thread.

| Testbench | Runs | CPU each | CPU in all |
|---|---|---|---|
| rf (trim sweep, AC, .noise, idle transient) | 13 | 3 to 5 s | 51 s |
| stability (S-parameters at all 32 codes) | 5 | 4 to 11 s | 34 s |
| function (4.34 us transient, whole circuit) | 5 | about 42 s | about 210 s |
| twotone (search and aux-off reference, 14 transients of 45 ns) | 1 | 1306 s | 1306 s |
| planted fault (rf at tt) | 1 | about 5 s | about 5 s |
| pytest | 1 | | about 2 s |

The whole `signoff run` took 9 min 53 s of wall time and 26.5 min of CPU. The twotone testbench
sets the wall time, with up to three transients at once in six rounds. `.ci/run` in a fresh clone
with an empty HOME took 11 min 53 s of wall time and 31.5 min of CPU, and ended in SIGNOFF OPEN.
