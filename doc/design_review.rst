lna122 design review
====================

1. Findings
-----------

The plan was reviewed before design work (R1 to R11), again after the first cut had run at every
corner (R12 to R25), and once more from the specification and the plan alone (the three cases of the
second review, which are R15, R16 and R17). The table below gives each finding with its failing case,
its severity, the fix and the test or run that covers it. A finding whose fix is not built yet says
so in the last column and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A trim of switched diode area on one reference needs about 190 emitters in Q1 or 54 mW.
     - high
     - One mirror diode per stage at its CE's density, each on its own PTAT pin. DAC units are diodes
       with an rppd emitter resistor and an lv switch.
     - ``power`` row at every code (CI); ``bias_block`` bench prints stage currents and the mirror
       ratio at each code (run at tt, outside CI).
   * - R2
     - A 0.5 pF MIM is inductive at 122 GHz, so the CB emitter shows a negative resistance.
     - high
     - RF MIMs are cap_rfcmim sized to series-resonate near 122 GHz, with a cap_cmim behind a
       resistor for low frequency and a standing rsil resistor in each CB base.
     - ``re_zcb`` and ``mu`` rows, 1 to 300 GHz, with the rfcmim models; ``feed_ratio`` row.
   * - R3
     - Base current in a 1 kohm R_b cuts I_C1 by 9 to 27 % over the beta corners.
     - medium
     - R_b of about 190 ohm with R_m = 4·R_b in the mirror diode's base link.
     - ``bias_block`` bench (ratio against the bias-path equation; 7.7 % and 8.7 % at tt, code 0).
       Slow and fast not run yet.
   * - R4
     - A quarter-wave feed as one pi section is 3 times low at 122 GHz and has the wrong sign at 300 GHz.
     - high
     - Ladders of 16 pi sections, each at most 15 degrees at 300 GHz.
     - ``tests/test_tline.py`` against the closed-form Q 15 line.
   * - R5
     - The trim picked at the row's own supply trims supply spread out.
     - medium
     - The code is picked at 27 C and 2.5 V in the same ngspice run, then the row's temperature and
       supply are set.
     - ``trim`` and ``mixer`` benches; the spread rows at 2.375 and 2.625 V.
   * - R6
     - With vcas tracking vcc, the CE's VCE reaches 1.57 V at fast, 85 C, 2.625 V.
     - high
     - vcas from two diodes and rppd referenced to gnd.
     - ``vce_max`` (1.43 V worst) and ``vcb_min`` (0.18 V worst) rows at codes 0 and 7, every corner;
       ``make crossings`` (0.07 V at HBT slow with fast passives, 85 C). Planted fault
       ``casbias_feed_from_vcc`` is caught by ``vce_max``.
   * - R7
     - The trim range is smaller than the process spread, and a clamped search says nothing.
     - high
     - The trim bench prints ``clamped``; a project row holds clamped = 0.
     - ``trim_clamped`` row at tt, slow and fast with ten samples, unmet for 6 of 30 samples and
       pending (signoff run at 875e5c0, extracted core).
   * - R8
     - 10 dB per stage is a ceiling, not a plan.
     - medium
     - 8 dB per stage budgeted; 11.5 dB worst corner before trim as the target.
     - ``s21`` row: 10.87 dB at slow, 85 C on the extracted core (signoff run at 875e5c0). No
       one-stage bench was built.
   * - R9
     - S11 reaches -7 dB at the extremes as Q1's input capacitance moves with trim and temperature.
     - medium
     - Narrow trim range on stage 1; emitter return line TL_E1.
     - ``s11`` row: -9.29 dB at fast, -40 C on the extracted core (signoff run at 875e5c0).
   * - R10
     - A failed operating point or measure inside a command bench was invisible.
     - high
     - Every command fails on an ngspice error, a failed or missing measure or a 'Transient op' line.
     - ``tests/test_spicerun.py``.
   * - R11
     - The mixer bench ran at the reset code.
     - low
     - The mixer bench picks the code with the trim bench's function.
     - ``mixer`` bench prints the code it used.
   * - R12
     - The eight codes move S21 by 1.3 dB against 10.4 dB from slow to fast at 27 C.
     - high
     - Both stages follow the code; a window of at least the process spread plus 1 dB.
     - ``make window`` on the extracted core: depth 9.3, 10.2 and 11.4 dB at slow, tt and fast
       against 10.5 dB from slow to fast at code 0; ``trim_clamped`` and the spread goals pending.
   * - R13
     - S21 peaks at 105 to 115 GHz, below the band.
     - high
     - Networks re-centred with lower Q; peak within 118 to 130 GHz.
     - Networks re-sized by ``make recentre``. ``peak_ghz`` and ``slope`` rows, both pending: peaks
       at 116.6 to 129.6 GHz, slope -0.214 dB/GHz at slow, code 0 (signoff run at 875e5c0,
       extracted core).
   * - R14
     - mu has 4 % margin at 1 GHz and 250 to 270 GHz.
     - medium
     - mu at least 1.1 on the schematic as the target.
     - ``mu`` row prints ``mu_min_at_ghz``; 1.040 at fast, -40 C, 1 GHz on the extracted core,
       below the 1.1 target. At 1 GHz mu is about 1/\|S22\|, set by the output's DC block and R_c.
   * - R15
     - Port mu cannot see a loop closed between the stages.
     - high
     - The product of the reflections at the stage junction stays inside the unit circle.
     - ``interstage_loop`` row (loop bench) at every code, temperature and corner: no encirclement,
       largest \|L\| 0.75 at fast, -40 C, 1 GHz (``signoff sim`` of the loop bench at each corner).
   * - R16
     - A trim that uses the die's own corner cannot run in production.
     - high
     - One fixed table of seven thresholds on the one gain measured at 27 C.
     - ``model/trim_table.toml``, applied by the trim and mixer benches at every corner and
       sample; ``tests/test_trim.py`` (both orders, out of span, garbled tables, the Python pick
       against the ngspice lines). ``make trim-table`` generates it from the model's fits of all
       three corners together, and ``tests/test_model.py`` regenerates it from the committed fits
       within 1 mdB.
   * - R17
     - A model row with only a maximum passes a model that reads 4 dB low.
     - medium
     - gain_error_db is the absolute difference.
     - ``model`` row: the model bench prints the absolute difference, at most 0.24 dB (slow, 85 C,
       signoff run at 875e5c0).
       ``tests/test_model.py`` gives a model 4 dB low and one 4 dB high the same 4 dB, over the
       row's 1 dB.
   * - R18
     - The core's schematic has no wire loads and the switches no junction areas.
     - medium
     - A few fF on each RF node until the core is drawn; junction areas on the switches.
     - Wire loads (2 to 4 fF) were in the stage until the core was drawn, and are gone now that
       every RF bench simulates the extracted core. The kit's sg13_lv_nmos computes its junction
       areas when none are given, and the extracted switches carry drawn ones.
   * - R19
     - The power bench starts from the operating point, so start-up is never seen.
     - medium
     - vcc ramps from 0 V and the settled current comes from the transient.
     - ``startup`` row (power bench) at every code at tt: settled stage currents within 0.005 % of
       the operating point (``signoff sim`` of the power bench at tt).
   * - R20
     - Mismatch spreads the trimmed gain at slow, 85 C, 2.375 V from 9.4 to 10.7 dB.
     - high
     - Window margin for mismatch; the dominant mismatch found and enlarged. In the layout each
       mirror diode and its CE share a row between two dummy npn13G2, 1 um apart, so both see an
       npn on either side.
     - ``spread_hot_lo``: 10.73 dB lowest of 60 values (signoff run at 875e5c0, extracted core).
       The dominant mismatch is the kit's 10 % area draw of every npn13G2, which no size averages
       out. The dummies: LVS on ``signoff/lna122_core.toml`` matches with them dropped as shorted
       devices. The kit's draws do not depend on a device's surroundings, so no run shows what the
       dummies buy.
   * - R21
     - Three bits cannot cover an 11.4 dB window in 1 dB steps.
     - medium
     - Depth at least the process spread plus 1 dB, steps as the DAC's law gives them.
     - ``make window`` prints depth and largest step: fast depth 11.37 dB against 13.49 dB needed
       with the samples, largest step 1.71 dB (fast), extracted core, circuit ba38e05. Attempts 3
       and 4 in doc/attempts.
   * - R22
     - Trimming stage 1 deep breaks S11 at fast, -40 C.
     - medium
     - Depth from stage 2 with DAC units larger than its mirror diode.
     - Stage 2's units take most of the depth by area ratio; ``s11`` row at every corner: -9.29 dB
       worst at fast, -40 C, code 7 (signoff run, extracted core).
   * - R23
     - The spread budget does not close with three bits.
     - medium
     - Analysis in the design note, three recorded attempts, goals pending with best figures.
     - Spread goals pending after five attempts (doc/attempts): best 3.60 dB at -40 C and 2.59 dB
       at 85 C, 4.32 and 4.28 dB at 875e5c0 with the mismatch samples re-drawn, extracted core; the
       design note's section 5.3 gives the measured terms.
   * - R24
     - No choice of G_t gives the slow die its gain at 85 C.
     - high
     - A gain row on the RF design: slow, 85 C, 2.375 V, code 0, lowest of ten samples at least 10.5 dB.
     - ``slow_die`` row (gain bench), met: 11.26 dB lowest of ten samples on the extracted core
       (signoff run at 875e5c0), up from 9.07 dB before the networks were re-centred.
   * - R25
     - The clamped flag marks good dies at the ends of the table.
     - low
     - clamped only when the code leaves the gain further from G_t than half a step.
     - ``trim_clamped`` row at tt, slow and fast with ten samples; ``tests/test_trim.py`` holds the
       rule at codes 0, 3 and 7.

2. Trim register
----------------

The register, its testbenches, its flow constraints and the register-DAC bench were reviewed once
they ran, from the specification, the plan and the sources alone. Each finding below was shown with
a failing case in Icarus, OpenSTA or ngspice, and each is fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - A stray sen pulse across one sclk rise, with sdi at 1 for another receiver, moved the code
       from 3 to 7; a frame cut after two bits loaded leftover bits. The testbench's model copied
       the RTL, so it agreed.
     - high
     - A 2-bit count of sclk rises, cleared while sen or rst_n is low, and a valid flag set at the
       third rise. trim loads on the falling edge of sen only when valid, so any frame other than
       exactly three bits leaves it unchanged.
     - ``logic`` bench: a reference model written from the datasheet's description, directed
       stray-pulse case and frames of 1, 2 and 4 bits (the old RTL gives 14823 failures);
       ``logic_failures`` row.
   * - L2
     - The SDC put 10 fF on trim[2:0], where the DAC's switch gates are 0.14 to 0.48 pF, so the
       flow fitted buf_1 cells that broke max capacitance and slew at slow on the real load.
     - medium
     - set_load of 0.60, 0.33 and 0.18 pF (pin capacitance plus 25 %); the flow places buf_8 on
       trim[2] and trim[1]. The register-DAC bench drives the pins with the same cells.
     - ``flow`` bench (no slew, capacitance or fanout violation at slow or fast);
       ``flow_violations`` row.
   * - L3
     - The register-DAC bench shifted only codes 0 and 7, which read the same in either bit
       order, so a reversed register-to-DAC mapping passed.
     - medium
     - Codes 4 and 1 are shifted ahead of 0 and 7, and rows hold the pins read at reset and after
       each frame to the code sent. An input bridge band that counted one edge twice was removed.
     - ``register_dac_pins_*`` rows at every corner; planted fault ``trim_pins_reversed``.
   * - L4
     - A reset inside a frame held only until the frame ended, so frame 000 with a reset after its
       first bit loaded code 4.
     - low
     - rst_n clears the bit count, so an incomplete frame after reset loads nothing.
     - ``logic`` bench: directed reset-inside-a-frame case and a reset released just before sen
       falls.
   * - L5
     - sdo changed 0.29 ns after the rising sclk edge at which the master samples it, so read-back
       needed a master with no hold time.
     - low
     - sdo comes from a flop on the falling edge of sclk, and the SDC holds it to a 5 ns master
       hold.
     - ``flow`` bench (hold slack on sdo 5.27 ns at fast); ``logic`` bench checks read-back bit by
       bit.

3. Model
--------

The model, its bench and the trim procedure it carries were reviewed once they ran, from the
specification, the plan and the sources alone. Each finding below was shown with a failing case, and
each is fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The committed trim table came from the window sweeps, not from the model that make trim-table
       now runs. The model's table moved threshold 5 from 16.548 to 16.423 dB, which moved the tt
       die from code 4 to code 5, and the test allowed a change of one code at any gain.
     - high
     - The model's table, generated from the committed fits of all three corners, is the one table.
     - ``tests/test_model.py`` regenerates it from the committed fits and holds G_t and every
       threshold to 1 mdB; the trim, mixer and spread rows apply it.
   * - M2
     - The model took its stage currents from the transistor LNA's own operating point, so with the
       mirror diode doubled the model row still read 0.002 to 0.028 dB.
     - medium
     - A bias law of each stage against its reference, fitted per corner to a DC block of the
       mirrors at every code and temperature; the bench prints the law's mirror ratios and its
       error against the operating point.
     - ``mirror_ratio1`` and ``mirror_ratio2`` rows (3.6 to 4.6); planted fault
       ``mirror_diode_doubled`` fails ``mirror_ratio1`` at 2.06.
   * - M3
     - Halving the collector shot noise passed every model test, and the fit test made its data
       with the function it checked.
     - medium
     - Closed forms of one bare device: Y11, Y21 and the noise factor from 4kT(rb + re), 2qIb and
       2qIc.
     - ``tests/test_model.py``: each of a halved shot noise, doubled rb or re noise, noise on the
       wrong node and a sign slip in gm fails a test (run once by hand on edited copies).
   * - M4
     - The model's noise figure read 0.1 to 0.6 dB high, and the records gave a cause of the wrong
       sign.
     - low
     - Each device has an internal emitter node with re and its 4kT·re noise, re held at a first
       fit's value.
     - Model bench: NF error -0.37 to +0.13 dB; doc/model-records.md records it.
   * - M5
     - make model-spread's spread after trim hinged on a 3 mdB model error at the first threshold:
       1.17 dB at 85 C at code 0, 2.11 dB at code 1.
     - low
     - A die within the model bench's worst gain error of a threshold is taken at both codes, and
       the worse spread is reported.
     - ``make model-spread``; two synthetic cases in ``tests/test_model_records.py``.
   * - M6
     - With a NaN in the fits, make model-spread exited with one line and left no record.
     - low
     - Both record targets write FAILED and the cause into their record and exit non-zero.
     - ``tests/test_model_records.py`` (NaN, missing fits, a failed corner run, garbled data).

4. Drawn core and its wiring
----------------------------

The first drawn core was read as netlists, layout and benches, and its extracted view was taken
apart (W1 to W8). The revised plan was then read against the design by one more reviewer (W9 to
W12). The table below gives each finding, its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - With resistance extracted, S21 at tt, 27 C falls from 20.44 to 14.36 dB at code 0 and the
       trim depth from 10.1 to 2.3 dB. Single 9 ohm via cuts sit on every path, about 8.8 ohm in
       each emitter stack.
     - high
     - Via arrays on every RF and stage-current path, each level at most about 0.1 ohm. The wiring
       model carries what is left, and one extraction with resistance is compared.
     - ``make rc-check`` at tt 27 C, fast -40 C and highgain -40 C, codes 0, 3 and 7: the RC view
       differs from the sign-off view by at most 0.63 dB in S21, 0.25 dB in S11, 0.12 dB in NF and
       0.003 in mu (design note, section 6.4). Every RF row runs on the view with the drawn leads.
   * - W2
     - The b, f, e and c strips (22 to 38 um of TopMetal2, 12 to 27 pH) are in no bench, and with
       them S21 at tt, code 0 falls from 20.4 to 13.0 dB.
     - high
     - RF ports at the core's edge within 5 um of their devices, no RF wires side by side, every
       remaining lead in the networks from the wiring model.
     - ``tests/test_wiring_gds.py`` holds each branch's strips and cuts in the GDS to the table that
       the networks' leads come from; every RF port lies within 2.4 um of its device, and the leads
       of 0.2 to 0.8 pH are in every RF row (signoff run at 6b36149).
   * - W3
     - C_cb and C_d reach the one gnd pin through 0.6 um Metal4 (27.9 and 69.0 ohm), and 20 pH there
       takes mu at fast, 85 C to -0.86.
     - high
     - C_cb and C_d grounded through their own port (k2, k4) beside the device, with the lead in
       the networks.
     - C_cb's lower plate is the port k2 (k4) on the bottom edge, with its branch at 0.41 ohm and
       1.70 pH in the networks; ``mu`` at every corner and code: 1.042 least (signoff run at
       6b36149).
   * - W4
     - The drawn unit wiring moves stage 2's code-7 ratio from 0.16 to 0.44.
     - medium
     - The code law is held with the unit's whole resistance counted (W12).
     - ``make rc-check``: stage 2's code-7 ratio moves from 0.152 to 0.159 with the drawn DAC wiring
       and stage 1's by 1.8 %; ``register_dac_stage1`` and ``register_dac_stage2`` rows met at every
       corner.
   * - W5
     - The feed row covers stage 1 only, on a stale copy of the networks. Stage 2's feed gives 3.1 at
       fast, code 7.
     - medium
     - The feed bench instantiates the networks' own cells, a row for each stage at every corner and
       code.
     - ``feed_ratio1`` and ``feed_ratio3`` rows at every corner and code from the networks' own cells:
       4.62 and 4.12 least (signoff run at 6b36149), after ``make recentre`` lengthened TL_F3.
   * - W6
     - core_dc.sp and bias_block.sp carry old line and DAC sizes, and the re_zcb probe sits on a copy
       of the CB half with ideal supplies.
     - medium
     - Benches instantiate the cells as they are, and probes sit in the circuit.
     - The benches share one file of sources (benches/lna122_sources.spice) and one laid-out fixture
       held to the top level by a test; core_dc.sp reads the stage currents in the leads, and the
       ``re_zcb`` row probes both CB emitters in the circuit (11.38 ohm least, signoff run at
       6b36149).
   * - W7
     - make sim shows the schematic (13.83 dB at tt, code 3), which nothing signs off (16.40 dB).
     - low
     - make sim runs the signed-off view and names it, and the schematic is kept on request.
     - ``make sim`` gives 14.305 dB at tt, code 3 on the extracted core with its leads, equal to the
       trim bench's 14.30 dB in the signoff run at 6b36149, and names its view; ``make sim
       VIEW=schematic`` runs the schematic.
   * - W8
     - The corner mix ff MOS, HBT bcs, res and cap wcs reads 21.84 dB at the reset code, above the
       fast corner, and is left 1.70 dB above G_t at code 7.
     - medium
     - A fourth corner in the project's configuration (ss MOS with vdig 1.08 V, HBT bcs, res and
       cap wcs, 2.625 V, -40 C), covered by the window and the table.
     - The highgain corner in ``signoff/lna122.toml``: every row without its own corners holds there,
       the window, the model's fits and the table cover it, and its die takes code 7 unclamped
       (signoff run at 6b36149).
   * - W9
     - An emitter landed on the plane loses its designed 2.2 and 3.8 pH, and 1 pH gives mu 0.59.
     - high
     - The emitter return is a designed element at its own port, its drawn lead plus TL_E within
       0.5 pH of the centred value, its resistance under 0.15 ohm or matched in the mirror.
     - Each TL_E was shortened by its 0.53 pH lead (2.2 pH and 2.8 pH with the lead, the second
       re-centred), 0.122 ohm per emitter; ``mu`` at fast and highgain, -40 C, every code: 1.042
       least; ``tests/test_wiring_gds.py`` and the planted fault ``emitter_vias_one_cut``.
   * - W10
     - 3 pH in each C_cb ground gives mu 0.787 at the fourth corner.
     - high
     - The whole C_cb branch adds at most 1 pH over the rfcmim model, or C_cb is re-sized with its
       leads.
     - C_cb re-sized to 8.5 um with its 1.70 pH lead (mu at highgain, -40 C, code 0 went from 0.716
       at 10.25 um to 1.053); ``mu`` at every corner and code.
   * - W11
     - Internal branches had no port for a series element, via stacks had no inductance, and a
       per-wire threshold dropped pieces whose sum fails mu.
     - high
     - Every branch whose inductance matters ends at its own port, via stacks get inductance, and
       the threshold applies to a branch's sum. The RC cross-check runs at three corners.
     - Every branch ends at its own port and the networks carry its summed R and L, via stacks
       included (model/wiring.py, ``tests/test_wiring.py``); ``make rc-check`` at three corners
       compares S11 and mu too.
   * - W12
     - Unit resistors large enough to make the wiring under 2 % cost 1.9 dB of trim depth.
     - medium
     - The code law is held within 10 % of its schematic value at every corner, and a larger
       resistor comes with a larger unit.
     - Unit resistors kept; ``make rc-check`` shows each stage's code-7 ratio within 5 % of the
       sign-off view at tt, fast and highgain.

5. Drawn LNA
------------

The redrawn core was read against the networks it must connect, the kit's cross-section and a supply
lead (X1 to X16). The table below gives the findings of the drawn LNA's part, their fixes and what
covers each so far. A fix that is not in the tree says so and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X3
     - A stage's emitter return and its C_cb ground meet only at an ideal node, 50 um apart.
     - high
     - Each stage's RF grounds meet on one patch of the plane.
     - Not in the tree: the floor-plan core (commit f367907) puts e 30 um south of k
       (``core-floorplan`` in pending).
   * - X4
     - The core's floor plan forces TL_IS to about 85 and TL_L1 to about 40 degrees.
     - high
     - The whole LNA drawn on one RF axis, stage 1's output facing stage 2's input.
     - Not in the tree: one attempt, doc/attempts/drawn-1-floorplan-core.md (slow die 9.85 dB at
       85 C, code 0); ``lna122-drawn`` and ``drawn-lengths-recentre`` in pending.
   * - X6
     - C_cb is drawn with a 3 um feed and simulated with 2 um.
     - medium
     - Every cap_rfcmim drawn at wfeed 2u.
     - Not in the tree: the floor-plan core draws C_cb at 2 um (commit 67a1d17).
   * - X7
     - The stacks from the core's ports to TopMetal2 are in no bench.
     - high
     - Each lead runs to its line's start on TopMetal2, its stack included.
     - Not in the tree: the floor-plan core's leads carry 2.51 pH stacks on b, c, f and l, which cost
       the slow die 0.85 dB (doc/failures.md, note 22).
   * - X10
     - LVS with lines as shorts joins rfin, e1, e3, k2 and k4 to gnd.
     - high
     - The LVS netlist joins each line's nets, and a cut test parts each line's ends.
     - ``cells/lna122_lvs.spice`` from ``make lvs-netlist`` and ``tests/test_lvs_netlist.py``; the
       cut test and its planted fault stand outside the tree (``cut-gds-test`` in pending).
   * - X12
     - The closed-form microstrip puts air above a strip that the kit embeds in oxide.
     - high
     - Z0, eps_eff and loss from a 2-D solve of the kit's cross-section.
     - model/lines.py and ``tests/test_lines.py`` (Hammerstad and Jensen within 0.5 % in Z0 and
       0.3 % in eps_eff, a homogeneous dielectric, a wide plate, broken stacks). A 5.18 um line is
       73.6 ohm and 90 ohm cannot be drawn, so TL_ESD is 88 ohm.
   * - X13
     - A solid Metal1 plane breaks the kit's slit and density rules.
     - medium
     - A slotted plane, the no-fill marker over the lines, density closed at chip level.
     - Not in the tree: the drawn LNA's first cut passes the kit DRC decks on a stand-in core
       (``lna122-drawn`` in pending).
   * - X14
     - The kit's bondpad is six times the networks' pad capacitance.
     - medium
     - RF pads on TopMetal2 alone, their extracted capacitance in the networks.
     - Not built (``pad-capacitance`` in pending).
   * - X16
     - Through 1 nH and 0.2 ohm of supply lead the LNA oscillates near 60 GHz (mu -3.05 at tt).
     - high
     - 20 pF of cap_cmim behind 0.5 ohm across vcc, and every bench feeds vcc through the lead.
     - ``mu`` and ``interstage_loop`` at every corner and code with the lead (signoff run in CI at
       caaa134: mu 1.052 least); doc/failures.md, notes 21 and 23.
