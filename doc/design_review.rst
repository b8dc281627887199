Design review
=============

The architecture's design review found twelve ways in which the plan could
fail (R1 to R12), a second review of the plan added four cases (S1 to S4),
a review of the sizing path added five more (T1 to T5), a review of the
shorter benches, the mirror's finger widths and the RF pair's units added
nine (U1 to U9), a review of the benches against their rows added four
(B1 to B4), and a trial of the sizes path as a new user would make it
added seven (V1 to V7). These tables
keep each of them with the fix that the project made and the test or run
that covers it. Where the covering part is not built yet, the row names the
part and its row in ``signoff/pending``. Each figure names the run that
made it.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - A supply-fed resistor and diode ladder lets the quad's V_CE follow
       supply and resistor corner, up to 1.30 V at fast_cold and down to
       0.2 V at slow_hot.
     - high
     - The first cut biases both bases from a replica of the load, a chain
       of load-resistor units fed by a mirrored share of the 100 uA
       reference, so the bias tracks I x R_L. The compression bench takes
       the highest V_CE of every npn13G2 with the LO alone and at every
       level of the sweep, and the first cut holds it under 1.2 V at every
       corner without change, at 1.110 V at most (slow_cold, quad, -8 dBm,
       timed run of commit ``d1e27e6`` in the CI budget).
     - The hbt_vce row at the seven corners in every ``signoff run``. The
       theory test of predicted against simulated V_CE comes with the
       design by theory (``gonmix:sizing:theory``).
   * - R2
     - The quoted first cut had 112.6 ohm RF terminations and a
       degeneration under the kit's 0.5 um minimum length, which the PCell
       silently redrew.
     - high
     - Terminations are rppd 4 um x 0.5 um (49.9 ohm). The drawable rule
       ``lib/gonmix/drawable.tcl`` holds every rppd at 0.5 um or more in w
       and l, and the sizes reader refuses anything smaller before a view
       is written. ``layout/devices.py`` stops on any PCell message, on a
       parameter that the PCell does not know or keeps otherwise, and on a
       drawn sg13_hv_nmos whose gate length or finger width differs from
       the one asked for, because the kit's PCell snaps both without a
       message.
     - ``tests/sizes.test`` (0.49 um must fail) and ``tests/drawable.test``
       (each edge of each range, and the rule against the kit's PCell
       limits). ``tests/layout.test`` runs ``layout/devices.py`` on patched
       copies of the rule that let a bad size through:
       ``layout-devices-pcell-message`` (rppd l 0.49 um),
       ``layout-devices-unknown-key``, ``layout-devices-gate-snapped`` and
       ``layout-devices-finger-snapped``. The process file records the
       kit's drawable ranges from its PCell technology file, and
       ``characterise-drawable-inside-kit`` in
       ``tests/characterise.test`` holds the drawable rule inside them.
   * - R3
     - Search, datasheet, twelve compression steps, Monte Carlo and both
       layout variants in CI came to 65 minutes on 2 cores.
     - high
     - CI runs only the benches that signoff judges. The search, datasheet,
       variants and crossings will run outside CI.
     - ``doc/ci_budget.rst``, timed on 2 cores, renewed by each issue that
       adds runs.
   * - R4
     - With fixed bias the lowest gain was at fast_hot, which the search's
       screening corners left out.
     - high
     - With the tracking bias the first cut's lowest schematic gain is
       11.33 dB at slow_hot, and fast_hot gives 11.58 dB (``signoff sim
       signoff/mixer.toml conv idle --schematic --samples 0`` on commit
       ``b8b2f27``, in the mixer_core page, section Figures at each
       corner). On the extracted core the trade is now measured at every
       corner: gain 11.30 dB and P1dB -8.09 dBm at slow_hot, 11.40 dB and
       -8.91 dBm at fast_hot, 13.11 dB and -11.18 dBm at fast_cold, with
       P1dB referred to the source EMF (timed run of commit ``d1e27e6`` in
       the CI budget). The screening corners
       tt, fast_hot, fast_cold and slow_hot with 0.3 dB of margin belong to
       the search.
     - The conversion_gain and input_p1db rows at seven corners in every
       ``signoff run``.
       The search test comes with the design by simulation
       (``gonmix:sizing:search``).
   * - R5
     - An IF comb that stopped at 3 GHz found no 3 dB point at the fast
       corners, the post script failed, and the current and leakage taken
       from the same run were lost.
     - high
     - The comb reaches LO + 8 GHz. Each figure is computed on its own,
       current and leakage come from their own bench (idle), and with no
       3 dB point the top tone is printed as a lower bound with a note.
     - ``tests/dft.test`` (bandwidth beyond the top tone, garbled and
       missing waveforms). The conv and idle benches in every ``signoff
       run``.
   * - R6
     - The area choice used schematic margins, and extraction adds emitter
       wiring in series with the degeneration.
     - medium
     - For the first cut, signoff re-simulates every row on the extracted
       core. With wire resistance extracted as well, the single cuts of the
       first layout put resistance in each emitter and across the tail.
       The layout now joins each RF emitter to its degeneration resistor
       with a metal3 plate, and the two resistors' lower ends with a metal2
       and metal3 plate, with cuts along the whole resistor ends. The gain
       and net resistances before and after are in the mixer_core page,
       section Wire resistance. Sign-off now simulates every row with the
       wire resistance. The finalists' extraction belongs to the search.
     - The pex check and the spec rows in every ``signoff run``, which
       extracts the core with its wire resistance. The finalists' figures come with the design by
       simulation (``gonmix:sizing:search``).
   * - R7
     - The locked ``mixer:*`` row never has to go, so a met row that is
       missed again only ends OPEN.
     - medium
     - ``signoff/pending`` holds one row per failing item from the first
       whole run, and no ``mixer:*`` row is kept. A failing item that has a
       figure gives it in its row. The two rows of the compression bench,
       input_p1db and hbt_vce, were dropped in the landing where both
       first passed at every corner.
     - The whole ``signoff run`` in ``make check`` on every landing.
   * - R8
     - With no passing candidate the search kept nothing.
     - medium
     - Belongs to the search, which keeps the candidate with the best
       worst-case normalised margin.
     - Not built yet (``gonmix:sizing:search``).
   * - R9
     - A DFT over the record from t = 0 read 7.1 uV of start-up spill at
       24 GHz.
     - medium
     - Every bench drops its start-up before the record that
       ``benches/dft.tcl`` sets and keeps, and a test holds each deck's
       tran line to it.
     - ``tests/dft.test``, a record with a start-up step before the window.
   * - R10
     - A supply-fed ladder and a short mirror put the supply current at
       3.85 to 3.97 mA before any spread.
     - medium
     - The bias chains take mirrored shares of the reference (50 uA), and
       the sg13_hv_nmos mirror has L = 1 um. The schematic supply current
       is 3.44 to 3.68 mA over the seven corners (``signoff sim
       signoff/mixer.toml conv idle --schematic --samples 0`` on commit
       ``b8b2f27``).
     - The supply_current row at seven corners. The crossing runs
       (``gonmix:crossings``).
   * - R11
     - A supply current printed with ngspice's sign would be negative
       against a positive max.
     - low
     - ``idd_ma`` is printed positive.
     - ``tests/dft.test`` (sign of idd_ma) and the idle bench.
   * - R12
     - The quad emitter-length fault cannot reach -30 dBm of LO leakage.
     - low
     - No change to the design. The fault is to be built as the brief asks
       and kept as a listed miss if it survives.
     - Not built yet (``gonmix:fault:quad_emitter_length``).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - failing case
     - resolution
     - covered by
   * - S1
     - The crossing runs use only the shortest bench, so a crossing that
       misses gain, P1dB or V_CE is recorded as good.
     - Not built yet. The rule is in the description of the crossings
       row: each crossing runs conv, idle and compression on the extracted
       core and judges every binding row that they print. One crossing run
       on the schematic (the slow_hot conv deck that ``signoff sim`` writes,
       with ``res_bcs`` and 3.3 V) gives 10.96 dB, and the opposite one
       (fast_hot with ``res_wcs`` and 3.3 V) gives 11.96 dB, so the first
       cut holds gain there by about 1 dB. Both are ``bash
       doc/runs/crossings.sh`` on commit ``b8b2f27``, which edits the
       resistor corner and both lines that set vdd in each deck.
     - ``gonmix:crossings``.
   * - S2
     - The search simulates the locked test conditions and not those of the
       user's specification, so a changed load never reaches the decks.
     - Not built yet. The rule is in the description of the search row: the
       search writes its deck parameters and corners from the
       specification, sign-off keeps the locked ones, and a test shows that
       a changed load reaches the deck.
     - ``gonmix:sizing:search``.
   * - S3
     - A specification off the 25 MHz grid leaves the IF tone with a part
       period in the record, which reads -2.3 to +1.8 dB wrong.
     - Handled in part. ``benches/dft.tcl`` refuses a record that holds no
       whole number of periods of a tone that the bench drives or reads,
       before any figure is read, so such a run fails rather than reads
       wrong. The specification reader, which is to derive the record from
       the specification and refuse one that needs more than the longest
       record, is not built yet.
     - ``tests/dft.test`` (``dft-coherent-*`` and ``dft-post-off-grid``).
       ``gonmix:sizing:theory`` for the reader.
   * - S4
     - The cascade budget applies Friis to voltage gains, where it needs
       available power gains.
     - Not built yet. The rule is in the description of the cascade row:
       each figure set carries its port impedances, and voltage gain is
       converted to available power gain before the formulas, with one
       chain of unequal impedances tested against a direct noise
       calculation.
     - ``gonmix:cascade:friis``.

Cases of the review of the sizing path
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - resolution
     - covered by
   * - T1
     - The layout drew some accepted sizes wrongly or not at all. The
       mirror placed two copies of the tail's first part whatever the part
       count, chains of 20, 23, 24 or 27 units were refused, a wide
       degeneration resistor at a small pair shorted e1 to e2, and a
       5.005 um finger passed the sizes reader but not the device script.
     - high
     - Fixed. The drawable rule ``lib/gonmix/drawable.tcl`` gives every
       sizes key its range and grid, and the sizes reader applies it, so
       the 5.005 um finger is refused before either view is written.
       ``layout/devices.py`` reads its rows through the same reader, and
       the build copies the netlist to ``cells/`` only after the layout is
       drawn. The layout script places every part that the device table
       lists, one mirror row per tail part, draws chains of any count in
       rows of odd length, and spaces the pair, loads, terminations and
       chains from their cells' boxes. The shortest check was the present
       sign-off on the range cells drawn by the old script: it could not
       draw three of them (a chain row of even length), and the fourth, every
       key at its least, failed DRC and LVS with rfp shorted to rfn. In scratch copies of the new
       script, a pair kept at the transistor pitch failed LVS with e1
       merged into e2, and every tail row given the first part's cell
       failed LVS on the tail width (340 um against 335 um).
     - Four range cells from ``tests/cases/range_*.tcl`` (every key at its
       least, every key at its greatest, the Nx 1 pair under a 10 um
       degeneration with q1 in one unit against q2 in three, chains of 24
       and 23 units, a tail of 67 fingers in two unequal rows and mirror
       ends wider than the tail, and unequal transistors in both rows with
       q1 in two units against q2 in one, an LO chain of 39 of the tallest
       load units and mirror ends narrower than the tail) are
       built by ``make build`` and listed in
       ``signoff/mixer.toml``, so every ``signoff run`` holds them to DRC
       and LVS. The plan asks for a configuration of their own; a
       configuration must include the locked limits of its own name, and
       only ``mixer.limits.toml`` is locked, so they stand in the core's.
       ``tests/range.test`` holds each case to the ends of the rule, and
       ``tests/sizes.test`` and ``tests/drawable.test`` hold the reader to
       every edge. The search's use of the rule is in the search row
       (``gonmix:sizing:search``).
   * - T2
     - The breakdown guard is a specification key, so ``vce_max 1.5`` would
       be taken and the best-margin fallback could keep a candidate over
       1.2 V.
     - high
     - Not built yet. Neither the specification reader nor the search
       exists (``lib/gonmix`` holds the drawable rule, the sizes reader and
       the netlist writer only). The rule is in the reasons of the theory
       row (the reader refuses ``vce_max`` above 1.2 V) and of the search
       row (a candidate over 1.2 V at any corner is dropped before ranking,
       and with none left nothing is written and the bound is printed).
     - ``gonmix:sizing:theory`` and ``gonmix:sizing:search``.
   * - T3
     - The keep decision ran finalists only at the screening corners, so
       the 40 mismatch samples and slow_cold were never judged before the
       area choice.
     - high
     - Not built yet. The rule is in the reason of the search row:
       screening at tt, slow_hot, fast_cold and slow_cold, and every
       extracted finalist runs all seven corners and the 40 idle samples
       before the area choice.
     - ``gonmix:sizing:search``.
   * - T4
     - An idle record of 5 ns holds whole LO periods only on a 200 MHz
       grid, so an LO of 24.1 GHz would void every idle run.
     - medium
     - Not built yet in the reader. The idle bench now keeps 5 ns, and the
       post script refuses a record that holds no whole number of periods
       of the LO, so an idle run at 24.1 GHz or 24.125 GHz fails rather
       than reads wrong. The same figures read correctly on a 10 ns record.
       The rule for the reader (each bench's record from the
       specification's frequencies, 40 ns for conv, compression and
       two-tone, the shortest record of at least 5 ns of whole LO periods
       for idle, and a test at the LO frequencies of the theory row) is in
       the reason of the theory row.
     - ``tests/dft.test`` (``dft-post-idle-lo-24.1e9``,
       ``dft-post-idle-lo-24.125e9`` and their 10 ns cases).
       ``gonmix:sizing:theory``.
   * - T5
     - Sizing another specification would overwrite the signed-off block.
     - medium
     - Not built yet. The rule is in the reason of the search row: the
       outputs of ``gonmix size SPEC`` go under ``build/designs/NAME/``, and
       ``designs/mixer/`` is written only from a specification whose
       limits equal the locked table, with a test.
     - ``gonmix:sizing:search``.

Cases of the review of the bench and mirror change
--------------------------------------------------

This review took the specification, the plan and a note of the change as
first proposed: shorter bench records with idle at trap and 1 ps after a
5 ns settle, the mirror's finger width per device and the RF pair drawn as
units. It worked each case on decks and calculations of its own, without
the project's code. The approximate core of those decks has ideal loads and
a fixed bias, so its figures show the size and sense of each effect and
are no figures of ``mixer_core``. The later change of idle to gear at
0.5 ps after a 3 ns settle (U4) was not put to the review again.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - resolution
     - covered by
   * - U1
     - A 5 ns idle record holds whole LO periods only for an LO on the
       200 MHz grid, so at 24.1 GHz every idle run would be void. On the
       0.5 ps grid the shortest whole records are 5, 8, 10, 20 and 40 ns
       (8 ns at 24.125 GHz, 40 ns at 24.025 GHz).
     - medium
     - The bench keeps 5 ns, which holds 120 periods of the locked LO of
       24.0 GHz. The post script refuses a record that holds no whole
       number of periods of a tone, so another LO fails the run and is
       never read wrong. The reader, which is to set idle's record from
       the specification (T4), now has 24.025 GHz in its cases as well.
     - ``tests/dft.test`` (``dft-coherent-idle-*``,
       ``dft-post-idle-lo-24.1e9``, ``dft-post-idle-lo-24.125e9`` and
       their 10 ns cases). ``gonmix:sizing:theory``.
   * - U2
     - Trap at 3 ps reads compression optimistic. In the review's core
       the gain error grew from +0.004 dB at -40 dBm to +0.040 dB at
       -9 dBm, P1dB read -10.44 dBm against -10.56 dBm at 0.5 ps with
       gear, and vce_max read 6.6 mV low at -9 dBm. The reference run
       does not hold p1db_dbm or vce_max_v.
     - medium
     - The compression bench runs trap at 1 ps. ``make reference`` on
       commit ``3a1b1de``, at 0.5 ps with gear after 20 ns, holds
       p1db_dbm within 0.05 dB at every corner, at most 0.018 dB off, and
       vce_max_v within 0.002 V at every corner but fast_hot. There the
       bench reads V_CE 3.0 mV under the reference, because its 3 ns
       settle leaves the npn13G2's self-heating unsettled (CI budget,
       section Reference run).
     - ``make reference``, and ``gonmix:miss:reference_vce_hot``.
   * - U3
     - Cubic resampling across a 3 ps step could alias into the IF lines
       or the 24 GHz lines.
     - low
     - None seen. In the review's core conv at 3 ps read the 100 MHz gain
       0.006 dB and the 8 GHz line 0.031 dB off the reference. On
       ``mixer_core`` 3 ps read the gain up to 0.030 dB high, so conv runs
       at 2 ps, and the reference run holds its gain within 0.0099 dB and
       its bandwidth within 0.0055 GHz at every corner.
     - ``make reference`` (CI budget, sections Reference run and Levers).
   * - U4
     - The idd bound of 0.001 mA is finer than the reference's own step
       error. In the review's core idd read 3.51594 mA at 0.5 ps with gear
       and 3.51870 mA at 0.05 ps with trap.
     - low
     - The bound stays as the repair set it. The case came true: with trap
       at 1 ps the reference run of commit ``75b7407`` read idd 1.8 to
       3.6 uA under the reference at the three cold corners, and trap and
       gear settle about 2 uA apart even at 0.25 ps. idle now takes gear at
       the reference's 0.5 ps step after a 3 ns settle, and the reference
       run holds it within 0.3 uA at every corner (CI budget, section
       Levers).
     - ``make reference``.
   * - U5
     - The 5 um bias source carries 0.5086 of the 10 um reference's
       current at 27 C, 0.5180 at -40 C and 0.5005 at 125 C, at equal
       V_GS and V_DS. That is at most 1.8 uA of supply current, but the
       replica chains' current moves 3.6 % over temperature, about 24 mV
       of bias at the cold corners where V_CE is tightest.
     - low
     - The supply current row has 0.3 mA of margin. The V_CE guard is
       judged by hbt_vce at every corner, with 0.12 V of margin at
       slow_cold. The process file characterises the mirror device at
       widths of 1, 2.5, 5 and 10 um and lengths of 1 and 2 um at every
       process and temperature.
     - The hbt_vce row, ``designs/process/sg13g2.process``, which ``make
       process`` regenerates and compares.
   * - U6
     - Four units of Nx = 2 per side could cost f_T, capacitance or gain
       against one Nx = 8.
     - low
     - Accepted. In the review's core f_T fell from 194 to 189 GHz at
       1.7 mA, the collector capacitance rose by 3.5 fF, and the gain fell
       by 0.036 dB. The extracted figures of the core's page include the
       units and their wiring.
     - The spec rows at all seven corners.
   * - U7
     - The kit draws the HBT's mismatch once per instance whatever its Nx,
       so the split earns a lower leakage that silicon, whose mismatch
       scales with emitter area, may not give. Over 120 seeds of a kit
       deck the spread of the pair's current ratio fell by 2.25 times.
     - high
     - Kept, and written down plainly on the core's page. Sign-off judges
       the kit's model, and a pair of units is the common practice for
       matching. We do not know which emitter size the kit's 10 % spread
       was fitted to, so the split's gain in silicon lies anywhere between
       none and the model's. No test in this flow can hold it.
     - The core's page, section Mismatch.
   * - U8
     - The 40-sample statistic is itself a random figure. If the leakage
       is the modulus of a real Gaussian, one sample's dBm figure has a
       spread of 9.6 dB, mean plus three sigma over 40 samples has a
       spread of 4.5 dB from one set of seeds to another, and a design
       needs a median statistic of -38.6 dBm to pass 95 % of seed sets.
     - high
     - The first cut's statistic with one instance per side was luck of
       the draw: the extracted core read it -33.93 dBm on commit
       ``ac63e67`` and -29.78 dBm on commit ``ac1bdb1``, after the mirror
       change had changed the instance list and so every sample's draw.
       With four units per side it reads -42.16 dBm (the core's page,
       section Mismatch), under the -38.6 dBm that a reliable pass needs.
     - ``mixer:spec:lo_leakage_mc``. The core's page, section Mismatch.
   * - U9
     - Some mismatch samples of the review's core found no operating point
       (2 of 80 seeds), and a sample without figures must fail the row.
     - medium
     - Sign-off fails a row when a run gives no figure. All 40 samples of
       the extracted core printed their figures in the run that the
       core's page gives.
     - ``mixer:spec:lo_leakage_mc``.

Cases of the review of the benches against their rows
-----------------------------------------------------

This review read the benches, the post script and the core's figures and
held each figure to what its row states, with schematic runs at tt on
commit ``f2aebe4``. The figures after each fix are those of the timed run
of commit ``d1e27e6`` and the reference run of commit ``3a1b1de`` in the
CI budget, whose benches are the same, on the extracted core, unless the
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - resolution
     - covered by
   * - B1
     - The match bench tied the LO pins to 50 ohm with no swing, so the
       quad sat at its DC bias, where the row is taken with the LO
       running. On the schematic at tt the bench read 17.06 dB against
       16.46 dB with the LO running.
     - medium
     - Fixed. The match bench is a transient with the 0 dBm LO running
       and one RF tone of -40 dBm, and the post script divides the pin
       voltage by the current into the pins at 24.1 GHz over a 10 ns
       record. Trap at 2 ps reads the return loss 0.047 dB under the
       reference at tt, so the bench runs trap at 1 ps. The least return
       loss is 10.76 dB at slow_hot, against 10.90 dB with the LO off in the
       timed run of commit ``5f20d3c``.
     - ``tests/dft.test`` (``dft-phasor-*``, ``dft-return-loss-*``,
       ``dft-post-match-*``, ``dft-match-columns-match-deck``). ``make
       reference`` holds rf_rl_db within 0.05 dB at every corner.
       ``doc/runs/match_methods.sh`` holds the bench at tt against the
       pin voltage over the source EMF in the conv run, and the deck with
       the LO off against the former AC analysis (the core's page,
       section Hand checks).
   * - B2
     - P1dB was read from the gain over the pin voltage, which itself
       compresses by 0.063 dB at -9 dBm, so the figure read about 0.25 dB
       optimistic.
     - medium
     - Fixed. The compression bench writes the source EMF, the post
       script checks each step's EMF against its level within 0.1 % and
       takes P1dB on the transducer gain, the IF power into the load
       resistor over the available RF power. The worst P1dB is
       -11.18 dBm at fast_cold, against -10.92 dBm from the pin in the timed
       run of commit ``5f20d3c``.
     - ``tests/dft.test`` (``dft-compression-pin-compresses``,
       ``dft-source-*``, ``dft-power-gain-*``, ``dft-emf-matches-decks``).
       ``doc/runs/p1db_pin.sh`` holds the bench against the pin-referred
       P1dB plus the measured pin compression, and
       ``doc/runs/p1db_sweep.sh`` against a finer sweep.
   * - B3
     - V_CE was read up to -9 dBm while the sweep and the row go to
       -8 dBm, and the quad's saturation showed in no figure.
     - medium
     - Fixed. V_CE is read over the LO alone and every level. The
       highest is 1.110 V at slow_cold, against 1.079 V up to -9 dBm in the
       timed run of commit ``5f20d3c``.
       The post script also prints the quad's lowest V_CE and highest
       V_BC over the sweep, vce_min_v and vbc_max_v, which no row judges.
       The reference run reads four of the hot corners' V_CE figures 2.2
       to 3.0 mV off the 20 ns reference, past the 2 mV bound, because
       the 3 ns settle leaves the npn13G2's self-heating unsettled. They
       stand as a listed miss.
     - ``tests/dft.test`` (``dft-compression-quad-at-top``,
       ``dft-compression-saturation-*``, ``dft-extreme-*``,
       ``dft-voltage-columns-*``). ``make reference`` and
       ``gonmix:miss:reference_vce_hot``. ``doc/runs/vce_probe.sh``
       holds the highest V_CE against ngspice's own time points.
   * - B4
     - The conversion gain row is a pin-to-pin voltage gain, about
       12.4 dB at tt, while P1dB and IIP3 are in available power, so a
       cascade built on it would land 13 dB off.
     - medium
     - Fixed. conv prints the transducer gain power_gain_db beside the
       voltage gain, judged by no row, for the cascade formulas. It reads
       -1.21 dB at tt, where the hand relation from the voltage gain, the
       input impedance of the match bench and the source and load
       resistances gives -1.20 dB.
     - ``tests/dft.test`` (``dft-power-gain-*``, ``dft-post-conv*``).
       ``make reference`` holds it within 0.03 dB. The cascade's use of it
       comes with ``gonmix:cascade:friis``.

Cases of the trial of the sizes path
------------------------------------

The issue that filed these cases reports a trial on a clean clone of
commit ``f2aebe4`` with an empty HOME, which changed
``designs/mixer/sizes.tcl`` as a new user would and applied 40 mutants of
single tokens, drawn with a fixed seed from the package, the post script,
the reference script and the device script. Each case below has its fix
and the test that covers it, which fails without the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - resolution
     - covered by
   * - V1
     - A legal mirror length such as 1.005 um broke the layout, with 8
       problems in Magic's feedback list. A gate 1.005 um long has its
       centre off the 5 nm grid, and each edge of the poly contact over it
       was rounded on its own, so the contact came out 0.155 um wide, under
       the 0.16 um that Magic needs to place a cut. With that fixed, the
       mirror's reference and RF bias source still stood 5 nm off the
       tail's box where the tail's active was an odd number of grid steps
       wide, under the 0.86 um least space of the thick oxide.
     - high
     - Fixed. The contact is drawn round its centre on the grid, and the
       tail's part is centred on a grid point before its neighbours are
       placed from it. The layouts of the core and of the four earlier
       range cells are unchanged, shape for shape. A fifth range cell,
       ``range_odd``, has every length an odd number of its grid steps and
       a tail whose active is an odd number of 5 nm steps wide.
     - DRC and LVS of ``mixer_range_odd`` in every ``signoff run``.
       ``tests/range.test`` (``range-odd-*``) and ``tests/layout.test``
       (``layout-odd-lengths``). The sample of legal sizes below.
   * - V1a
     - A sample of 40 legal sizes drawn with seed 1 by
       ``doc/runs/sizes_sample.tcl``, each built and run through DRC and
       LVS, found three more that failed LVS with brf shorted to vss. Where
       a short RF replica stands beside a mirror of several rows, the brf
       wire under the chain passed the RF ring's side 0.18 to 0.28 um above
       the ground via of the mirror's top tie strip, and touched its pad.
     - high
     - Fixed. brf takes the path along the top row to the riser unless
       its wire clears that via by the metal space. The layouts of the
       core and of the earlier range cells are unchanged. A range cell,
       ``range_short_chain``, holds sample 6 of that draw, which failed
       LVS before the fix.
     - LVS of ``mixer_range_short_chain`` in every ``signoff run``. The
       sample's result, with the run that made it, is in
       ``doc/runs/sizes_sample.txt``, 40 of 40 passing on commit
       ``0d24c73``. A second draw of 120 with seed 2, in
       ``doc/runs/sizes_sample_seed2.txt``, passed 119. Its one DRC
       failure, on sample 43, is the kit's recommended bound of 4000
       npn13G2 emitters a chip, which signoff counts over the 120 cells
       placed side by side in one layout for the check, 8516 emitters in
       all, where the largest cell holds 149. The sample runs outside
       CI, since a random draw is a score and not a gate.
   * - V2
     - A failed build deleted the last good layout, against the Makefile's
       own comment, and the error named neither the problem nor its place.
     - medium
     - Fixed. ``make view`` writes ``NAME.new.spice`` and
       ``NAME.new.gds`` beside the last views and moves both into place
       once Magic has drawn the layout with no problem. The error lists
       each of Magic's problems with its box in um.
     - ``tests/layout.test`` (``layout-mirror-boxes-overlap``,
       ``layout-build-refused-size``, ``layout-view-usage``).
   * - V3
     - Seven tests held the first cut's values and failed once the sizes
       changed, with q1 and q2 at 3 units and the load at 2.0 um.
     - medium
     - Fixed. The tests that hold a design's values read
       ``tests/cases/sizes_first_cut.tcl``. With those changed sizes in
       ``designs/mixer/sizes.tcl`` and the views built from them, the
       whole suite passed, 802 of 802.
     - ``tests/sizes.test``, ``tests/netlist.test``, ``tests/dft.test``
       and ``tests/layout.test`` on the first cut's own file.
   * - V4
     - The sizes reader took a repeated entry or key and kept the last
       value, and its errors named no line.
     - medium
     - Fixed. Both are refused, and every error that belongs to a line
       names it as ``PATH:LINE``. Where a value was built by commands and
       no line holds it, the error says that no line was found.
     - ``tests/sizes.test`` (``sizes-refuses-repeated_*``,
       ``sizes-refuses-line_*`` and the refusal table).
   * - V5
     - Without ``PDK_ROOT`` the layout tests gave 25 failures that never
       named it, and the device script asked for ``KLAYOUT_PATH``, which
       the README left out.
     - low
     - Fixed. The runner checks the kit once. Without it the tests that
       need it are skipped and one failure names what is missing. The
       device script names the folder that ``KLAYOUT_PATH`` must hold, and
       the README lists it.
     - ``tests/runner.test`` and ``layout-devices-no-klayout-path``.
   * - V6
     - The README gave no quick checks after a change, no run for the
       time of ``make reference``, and left ``make view`` out, which alone
       printed ``mkdir: missing operand``.
     - low
     - Fixed. The README has a table of quick checks with their times,
       names the runs behind its times, and lists every target.
       ``make view`` without its cell prints its usage.
     - ``layout-view-usage``.
   * - V7
     - Four of the 40 mutants left the suite passing: the sizes reader's
       safe interpreter made an ordinary one, the device script's part
       widths kept too few decimals, the reference script's ``decks``
       exited 1, and the drawn-size message lost its "not".
     - medium
     - Fixed by a case for each, each seen to fail with its mutant
       applied to a copy.
     - ``sizes-refuses-exec`` and ``sizes-file-delete``,
       ``layout-devices-parts-round-down``, ``reference-main-decks`` and
       ``layout-devices-read-back``.
