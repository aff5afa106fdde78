# lna122

lna122 is a 122 GHz low-noise amplifier, delivered as hard IP on IHP SG13G2, for the receive channel
of an imaging-radar sensor chip. It ports the two-stage single-ended HBT cascode LNA of the published
122 GHz LNA paper (section II, LNA1 with capacitive output coupling) to a 2.5 V supply. Each common
emitter is biased by its own current mirror through a feed line that is AC-shorted at its far end,
so the base sees a high impedance at 122 GHz. A PTAT reference feeds each mirror, and a 3-bit
binary-weighted current DAC on the mirror diodes trims the gain.

## 1. Block diagram

```
                 vcc                                        vcc
                  R_c1 ─ C_l1                                R_c2 ─ C_l2
                   TL_L1                                      TL_L2
                     │                                          │
rfin ─ pad ─ TL_IN ─ C_in ─┬─ b1 ─[Q1 CE]─[Q2 CB]─ c2 ─ C_is ─ TL_IS ─┬─ b3 ─[Q3 CE]─[Q4 CB]─ c4 ─ C_out ─ TL_OUT ─ pad ─ rfout
                           │       │ e1    │ R_g, C_cb                 │       │ e3    │ R_g, C_cb
                         TL_F1   TL_E1   vcas1                       TL_F3   TL_E3   vcas2
                           │                                           │
                          f1 ─ C_f1                                   f3 ─ C_f3
                          R_b1                                        R_b3
                           │                                           │
          iptat1 ─► mirror diode Q5 + DAC units ◄─ trim2..0   iptat2 ─► mirror diode Q6 + DAC units ◄─ trim2..0
```

The drawn core `lna122_core` holds both stages, both mirrors with their DAC units, R_b, R_g, R_c and
C_cb. The lines (Q 15 lumped ladders), the line-end shorts, the DC blocks, the pads and the
cascode-base network sit outside it.

## 2. Results

The figures below come from `signoff run signoff/lna122.toml` on 2026-12-22, with the core simulated
from its schematic (it is not drawn yet). Worst values are taken over the tt, slow and fast corners
and over -40, 27 and 85 C, at the code that the trim search picks at 27 C.

| figure | limit | worst | where | source |
|---|---|---|---|---|
| S21 at 122 GHz after trim | at least 10 dB | 10.4 dB | slow, 85 C | schematic |
| S21 at 122 GHz, typical corner | at least 10 dB | 18.5 dB | tt, 27 C | schematic |
| noise figure at 122 GHz | at most 10 dB | 8.9 dB | slow, 85 C | schematic |
| S11 over 122 to 123 GHz | at most -8 dB | -9.1 dB | fast, -40 C | schematic |
| stability factor mu, 1 to 300 GHz, every code | above 1 | 1.037 | fast, -40 C | schematic |
| power at the typical corner, every code | at most 45 mW | 40.4 mW | code 0 | schematic |
| gain spread at -40 C after trim | at most 2 dB | 10.5 dB | | schematic |
| gain spread at 85 C after trim | at most 2 dB | 11.5 dB | | schematic |
| voltage gain into the mixer input | none | 9.5 to 26.4 dB | | schematic |
| model gain against the transistors | within 1 dB | not built | | |

The gain-spread rows are unmet: the eight codes move S21 by 1.3 dB, while the HBT corner alone moves it
by about 10 dB. Every unmet figure and unbuilt part is listed in `signoff/pending`, which CI prints.

## 3. Use

Two commands do all the set-up (a Python venv from `requirements.txt`):

| command | what it does |
|---|---|
| `make sim` | the main job: the LNA at tt, 27 C, 2.5 V and the reset code, printing S21, NF, S11, mu and power and writing `doc/lna122_tt.png` |
| `make test` | the pytest tests, then `signoff run` on every configuration in `signoff/`, then `signoff/pending` |

Longer sweeps are make targets whose results are written under `build/`, as the table below shows.

| command | what it does |
|---|---|
| `make window` | S21 at 122 GHz against the trim code at 27 C and 2.5 V, at slow, tt and fast, each once without mismatch and with ten samples |
| `make trim-table` | `model/trim_table.toml`, the one trim table, from the window sweeps of all three corners |
| `make ideal-spread` | the gain spread of the spread rows' samples with the table and with an ideal per-die search |

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command
`signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## 4. Documents

- `doc/design-note.md`: every change from the published design, with its reason.
- `doc/design_review.rst`: the review findings, their fixes and the test or run that covers each.
- `doc/failures.md`: design failures met so far, with cause and fix.
