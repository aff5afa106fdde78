# lna122

lna122 is a 122 GHz low-noise amplifier, delivered as hard IP on IHP SG13G2, for the receive channel
of an imaging-radar sensor chip. It ports the two-stage single-ended HBT cascode LNA of the published
122 GHz LNA paper (section II, LNA1 with capacitive output coupling) to a 2.5 V supply. Each common
emitter is biased by its own current mirror through a feed line that is AC-shorted at its far end,
so the base sees a high impedance at 122 GHz. A PTAT reference feeds each mirror, and a 3-bit
binary-weighted current DAC on the mirror diodes trims the gain. The code is held by a small serial
register (lna122_trim, rtl/lna122_trim.sv), and a Python model fitted to block simulations of the
drawn core (model/lna122_model.py) predicts gain and noise figure against bias current and
temperature and generates the trim table.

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

The drawn core `lna122_core` holds both stages, both mirrors with their DAC units, R_b, R_g, R_c,
C_cb and C_d. Each RF branch leaves it at its own port on the edge (b, c, e, f, l, and k for the
ground of C_cb and C_d), and the branch's drawn wiring reaches every bench as a series R and L
between that port and the networks, from the wiring model (model/wiring.py). The lines (Q 15 lumped
ladders), the line-end shorts, the DC blocks, the pads and the cascode-base network sit outside it.
The supply decoupling (20 pF of cap_cmim behind 0.5 ohm) sits across vcc on the chip. A line model
(model/lines.py) gives the width, length and loss of each line drawn on TopMetal2 over a Metal1
plane from a finite-difference solve of the kit's cross-section. The whole LNA is not drawn yet, and
`signoff/pending` lists what of it stands built outside the tree.

## 2. Results

The figures below come from `signoff run signoff/lna122.toml` in CI on a fresh clone at commit
caaa134, with the drawn core extracted (capacitance only) in every RF bench, each RF branch's drawn
lead (series R and L from the wiring model) between the core and the networks, and vcc fed through
a 1 nH, 0.2 ohm lead to the chip's 20 pF of supply decoupling. Worst values are taken over the tt,
slow, fast and highgain corners and over -40, 27 and 85 C, at the code that the trim table picks
from one gain measured at 27 C, 2.5 V and code 3.

| figure | limit | worst | where | source |
|---|---|---|---|---|
| S21 at 122 GHz after trim | at least 10 dB | 10.13 dB | slow, 85 C | extracted |
| S21 at 122 GHz after trim, typical corner | at least 10 dB | 12.39 dB | tt, 27 C | extracted |
| noise figure at 122 GHz | at most 10 dB | 9.97 dB | slow, 85 C | extracted |
| S11 over 122 to 123 GHz | at most -8 dB | -10.91 dB | fast, -40 C | extracted |
| stability factor mu, 1 to 300 GHz, every code | above 1 | 1.052 | fast, -40 C, code 1 | extracted |
| power at the typical corner, every code | at most 45 mW | 36.82 mW | code 0 | extracted |
| model gain against the transistors | within 1 dB | 0.24 dB | slow, 85 C | model and extracted |
| gain spread at -40 C after trim | at most 2 dB | 3.88 dB | | extracted |
| gain spread at 85 C after trim | at most 2 dB | 2.92 dB | | extracted |
| voltage gain into the mixer input after trim | none | 12.1 to 19.7 dB | | extracted |
| feed over the base's own impedance, both stages, every code | at least 4 | 4.12 | stage 2, fast, code 7 | extracted |
| trim register: testbench mismatches, unknown outputs after reset | 0, 0 | 0 in 76635 checks, 0 | | RTL in Icarus |
| trim register: flow violations, setup and hold slack at slow and fast, 5 % derate | 0, at least 0 ns | 0, 4.22 ns, 0.19 ns | | routed netlist |

Before trim, S21 at 27 C and code 0 is 14.36, 19.98, 24.60 and 25.66 dB at slow, tt, fast and
highgain (`make window`, extracted with the leads, circuit e220fdf). The view leaves out the
inductance between a lead's pieces, the npn13G2 nets' own wiring resistance and any transition from
a port to a line on another metal; the design note's section 6 gives their size and the resistance
cross-check (`make rc-check`). The gain-spread goals are unmet after six recorded attempts
(doc/attempts), the project's rows on the trim's clamping and on the gain peak and slope stand with
their attempt records, and the noise figure's stretch goal of 8 dB and the S11 stretch goal of -12 dB
are missed at slow, 85 C and fast, -40 C. Every unmet figure is listed in `signoff/pending`, which
CI prints. doc/datasheet.md gives the full results.

## 3. Use

Two commands do all the set-up (a Python venv from `requirements.txt`):

| command | what it does |
|---|---|
| `make sim` | the main job: the LNA at tt, 27 C, 2.5 V and the reset code on the signed-off view (the extracted core with its drawn leads), printing the view, S21, NF, S11, mu and power and writing `doc/lna122_tt.png`; `make sim VIEW=schematic` runs the schematic core instead |
| `make test` | the pytest tests, then `signoff run` on every configuration in `signoff/`, then `signoff/pending` |

Longer sweeps are make targets whose results are written under `build/`, as the table below shows.
The sign-off corners are those of `signoff/lna122.toml` with its locked limits: tt, slow and fast,
and the project's highgain corner (ss MOS with vdig at 1.08 V, HBT bcs, res and cap wcs, 2.625 V,
-40 C), the crossing of most gain. Every target that sweeps corners reads them from there.

| command | what it does |
|---|---|
| `make window` | S21 at 122 GHz against the trim code at 27 C and 2.5 V, at every sign-off corner, each once without mismatch and with ten samples (`CORNERS=highgain SAMPLES=0` narrows it) |
| `make model-fits` | `model/lna122_fits.json`, the model fitted to block simulations at every sign-off corner (a few minutes) |
| `make trim-table` | `model/trim_table.toml`, the one trim table, from the model's fits of every sign-off corner |
| `make model-spread` | S21 and NF against stage current and temperature at each corner, from the model's fits |
| `make ideal-spread` | the gain spread of the spread rows' samples with the table and with an ideal per-die search |
| `make recentre` | the networks' line sizes by a Nelder-Mead search on the extracted core with its leads, each line no shorter than its drawn route in `layout/lna122_routes.toml` (about 40 minutes with `RECENTRE_WORKERS=6`) |
| `make crossings` | the extracted core at codes 0 and 7 where the corners of process, supply and temperature cross |
| `make leads` | the drawn-lead table `layout/lna122_leads.toml` from the layout script, then `cells/lna122_leads.spice`, the series R and L of each drawn branch, from that table and the kit's parasitic technology file |
| `make lvs-netlist` | `cells/lna122_lvs.spice`, the top level as LVS sees the drawn LNA, each line and lead a short, from `cells/lna122.spice` and `cells/lna122_net.spice` |
| `make rc-check` | the core extracted with resistance against the sign-off view (capacitance only) at tt 27 C, fast -40 C and the fourth corner, codes 0, 3 and 7, in `build/rc_check/rc_check.md` |
| `make layout`, `make layout-png` | the drawn core's GDS under build/gds, and its picture in doc/ |
| `make plots` | the datasheet's curves at every sign-off corner (`doc/lna122_s21_nf.png`, `doc/lna122_s21_code.png`) and the table of gain before and after trim |
| `make datasheet` | the datasheet's section of unmet figures, printed from `signoff/pending` |
| `make flow` | the trim register through the stock ORFS flow on ihp-sg13g2, then filled and checked with the platform's KLayout deck, with its results under build/flow |

The project needs ngspice 45 with XSPICE, Icarus Verilog 13 built with its libvvp (ngspice's
d_cosim runs the trim register in it), the IHP SG13G2 kit under `$PDK_ROOT`, Yosys, OpenROAD and its
flow scripts (ORFS) under `$FLOW_HOME`, and the sign-off command `signoff`, which judges every row of
the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

## 4. Documents

- `doc/datasheet.md`: the datasheet, with ports, operating conditions, results, the trim procedure,
  the register and the layout.
- `doc/design-note.md`: every change from the published design, with its reason.
- `doc/design_review.rst`: the review findings, their fixes and the test or run that covers each.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `doc/model-records.md`: the model, its agreement with the transistors, the trim table it
  regenerates and the spread it gives.
- `doc/lna122_core_layout.png`: the drawn core, generated by `make layout-png` from the GDS that
  `make layout` draws with `layout/lna122_core.py`.
