# lna122 model records

## 1. The model

`model/lna122_model.py` describes the LNA at 122 GHz as a cascade of noisy scikit-rf two-ports:
the input network, stage 1, the inter-stage network, stage 2 and the output network. Each stage
is a node-admittance model of its two npn13G2, the common emitter under the common base, which
carry the same current and share one set of small-signal parameters. The drawn core's extracted
wiring capacitances on the stage's nets (b, c, e, x, the CB base and C_cb's plate) are placed
between the model's nodes as Magic extracted them, and every other net counts as AC ground.

The stage's parameters are fitted per corner to a block simulation of the extracted core
(`benches/model_blocks.py`). Both stages are fed by their own mirrors at code 0 with 0.225, 0.75
and 2 mA of reference, about 0.9, 3 and 8 mA of stage current, at -40, 27 and 85 C. Each stage
is a three-port (b, c, e) there, swept from 42 to 222 GHz. At each temperature gm, Cpi, Cmu, rb
and an excess delay are fitted at each current, and R_c, the outer Cmu, C_cs and the Early
voltage once over all three. Each entry of Y is weighed by its own rms. The laws below carry the
fits to any current, and a parabola through the three temperatures carries them to any
temperature.

| quantity | law |
|---|---|
| transconductance | 1/gm = n VT/Ic + re + rk Ic |
| input capacitance | Cpi = (tauF + tauK Ic) gm + Cje |
| Cmu, rb, excess delay, beta | parabola in ln Ic through the three fits |
| R_c, outer Cmu, C_cs, VA (ro = VA/Ic) | one value at each temperature |
| noise | 2qIc, 2qIb (beta from the block bench's DC), 4kT/rb, 4kT/R_c, and the base network's and the emitter line's thermal noise |

The passive parts enter as follows. The Q 15 line ladders are built from the equations of
`cells/lna122_tline.spice` (16 pi sections, R = w0 L/15). The kit's MIMs, R_c and the
cascode-base network (R_g, C_cb, R_d and C_d) are simulated at the corner as two-ports, one deck
each, at the three temperatures. The pads are the 20 fF of the network cell. Passive noise is
2kT (Z + Z^H) in chain form at the run's temperature. The stage currents at a code come from the
operating point of the whole LNA with the extracted core, the fixture's PTAT references and an
ammeter in each collector.

The fitted laws of stage 1 at 27 C are listed below (`make model-fits`, revision 7e2fe09). Stage
2's agree with them to 0.1 %.

| corner | n | re (ohm) | tauF (ps) | Cje (fF) | Cmu at 3 mA (fF) | rb at 3 mA (ohm) | VA (V) |
|---|---|---|---|---|---|---|---|
| slow | 1.041 | 11.5 | 0.137 | 13.3 | 2.16 | 32.2 | 36 |
| tt | 1.040 | 9.7 | 0.148 | 11.4 | 1.99 | 27.7 | 45 |
| fast | 1.038 | 7.8 | 0.151 | 9.6 | 1.83 | 23.2 | 61 |

The fits reproduce the block bench's three-ports to 0.45 to 0.64 % rms over the sweep.

## 2. Model against the transistors

The model bench (`benches/model.py`) runs the trim bench's deck: one S21 at 27 C, 2.5 V and code 3,
the committed table's code, then S21 and NF at the row's temperature and supply. It fits the
corner, takes the stage currents at that code from the operating point, and prints
gain_error_db = |model S21 - transistor S21|. The figures below come from
`signoff sim signoff/lna122.toml model --corner CORNER -j 1` at commit 2573e93, extracted core,
at each corner's own supply.

| corner | temp (C) | code | stage 1 (mA) | stage 2 (mA) | model S21 (dB) | transistor S21 (dB) | gain_error_db | model NF (dB) | transistor NF (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 4 | 3.20 | 1.45 | 16.741 | 16.724 | 0.018 | 5.64 | 5.41 |
| tt | 27 | 4 | 4.05 | 1.86 | 14.931 | 14.939 | 0.008 | 7.04 | 6.72 |
| tt | 85 | 4 | 4.76 | 2.21 | 13.055 | 13.100 | 0.045 | 8.30 | 7.92 |
| slow | -40 | 1 | 4.22 | 3.41 | 16.300 | 16.324 | 0.024 | 6.90 | 6.49 |
| slow | 27 | 1 | 5.30 | 4.31 | 13.474 | 13.573 | 0.099 | 8.63 | 8.11 |
| slow | 85 | 1 | 6.16 | 5.05 | 10.765 | 10.928 | 0.163 | 10.25 | 9.65 |
| fast | -40 | 7 | 2.43 | 0.88 | 14.910 | 14.905 | 0.005 | 4.79 | 4.66 |
| fast | 27 | 7 | 3.08 | 1.13 | 13.910 | 13.906 | 0.004 | 5.99 | 5.80 |
| fast | 85 | 7 | 3.63 | 1.35 | 12.834 | 12.840 | 0.005 | 7.04 | 6.81 |

The worst gain error is 0.16 dB at slow, 85 C, against the row's limit of 1 dB. The model's NF
reads 0.1 to 0.6 dB above the transistors'. NF is recorded here and is judged by no row.

One run of the model bench takes about 19 s of CPU (18.6 s user, 0.6 s sys, tt at 27 C through
the bench's own environment): the stage block bench, ten passive decks, the operating point, the
transistors' trim run and the fit. A corner's three temperatures take about a minute, because
every run fits its corner again.

## 3. Trim table from the model

`make trim-table` now takes each corner's window (S21 at every code at 27, -40 and 85 C, 2.5 V)
from the model's fits of all three corners in `model/lna122_fits.json`, and applies the table's
rule unchanged. The model carries no mismatch, so G_t keeps the 0.543 dB margin below the slow
die's code-0 gain that the window sweeps' samples gave. The regenerated table is compared with
the committed one below (fits of revision 7e2fe09, `tests/test_model.py`).

| threshold | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| committed (dB) | 11.042 | 12.191 | 13.531 | 14.990 | 16.548 | 18.267 | 20.109 |
| from the model (dB) | 11.043 | 12.174 | 13.468 | 14.891 | 16.423 | 18.128 | 19.960 |
| difference (dB) | +0.001 | -0.017 | -0.063 | -0.099 | -0.125 | -0.139 | -0.149 |

G_t is 14.159 dB against the committed 14.243 dB. The largest difference is 0.13 of the smallest
step (1.149 dB), so the committed table was kept. The test fails if a threshold leaves the span
between its committed neighbours.

The model puts the slow die's gain at the reset code at 11.039 dB, 0.003 dB under the first
threshold, where the transistors give 11.047 dB. The model's own pick for that die is therefore
code 0 and the tester's code 1.

## 4. Spread against bias current and temperature

`make model-spread` evaluates the committed fits at 2.5 V and writes the full tables and a plot
to `build/model_spread` (fits of revision 7e2fe09). The spread of S21 over slow, tt and fast before
trim is listed below for codes 0 and 7.

| temp (C) | code | least S21 (dB) | most S21 (dB) | spread (dB) | worst NF (dB) |
|---|---|---|---|---|---|
| -40 | 0 | 17.70 | 26.74 | 9.04 | 6.94 |
| -40 | 7 | 7.65 | 14.87 | 7.22 | 7.48 |
| 27 | 0 | 14.70 | 25.17 | 10.47 | 8.70 |
| 27 | 7 | 5.49 | 13.87 | 8.37 | 9.28 |
| 85 | 0 | 11.88 | 23.46 | 11.57 | 10.33 |
| 85 | 7 | 3.38 | 12.78 | 9.40 | 10.93 |

Each corner's nominal die after the committed table's pick, made from the model's own gain at
the reset code, is listed below.

| corner | code | S21 at -40 C (dB) | S21 at 27 C (dB) | S21 at 85 C (dB) |
|---|---|---|---|---|
| slow | 0 | 17.70 | 14.70 | 11.88 |
| tt | 4 | 16.74 | 14.93 | 13.06 |
| fast | 7 | 14.87 | 13.87 | 12.78 |

These three dies spread by 2.83 dB at -40 C, 1.06 dB at 27 C and 1.17 dB at 85 C. Mismatch and
supply are not in the model, and the spread rows, which hold them, give more (`signoff/pending`).
With stage 1 at its code-0 current, S21 at 27 C rises by 10.5 dB (slow), 11.6 dB (tt) and
13.5 dB (fast) over stage 2's fitted currents (about 0.8 to 8 mA), while the NF moves by at most
0.6 dB.

## 5. Findings

Each finding below was met while the model was built. The first three come from development runs
whose scripts are not kept.

| finding | cause | what was done |
|---|---|---|
| A deck of all ten passive two-ports (20 ports) never finished. | ngspice's sp analysis took 0.3 s with six ports and 5.6 s with eight, and did not finish in 40 s with ten. | Each passive block has its own two-port deck. |
| Stage fits without the extracted wiring capacitances left the LNA's S21 up to 1.5 dB low at 122 GHz, with 1 to 6 % rms left in Y. | The 1 to 4 fF on x, the CB base and C_cb's plate shape Re Y22, to which the resonant load line is most sensitive. | The capacitances are read from the extracted netlist and placed between the model's nodes. |
| Emitter degeneration by TL_E added as Z_e on a two-port overstated S21 by 1.6 dB. | The CB base network returns its current to ground, not through the emitter. | The block bench has a port on each emitter, and the model closes e through the line inside the nodal stage. |
| The model's NF reads 0.1 to 0.6 dB above the transistors'. | Not traced. The fitted gm holds re, and the model gives re no noise of its own. | Recorded, not gated. |
