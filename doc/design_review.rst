Design review
=============

The architecture's design review found twelve ways in which the plan could
fail (R1 to R12), and a second review of the plan added four cases (S1 to
S4). This table keeps each of them with the fix that the project made and
the test or run that covers it. Where the covering part is not built yet,
the row names the part and its row in ``signoff/pending``.

Schematic figures below come from ``signoff sim signoff/mixer.toml conv
--schematic`` and ``signoff sim signoff/mixer.toml idle --schematic`` on the
first cut (``designs/mixer/sizes.tcl`` as committed with this table).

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
       reference, so the bias tracks I x R_L. The V_CE budget with LO lift
       and IF swing comes with the compression bench.
     - Not built yet. The hbt_vce row comes with the compression bench of
       the next issue (pending row ``mixer:spec:hbt_vce``). The theory test
       of predicted against simulated V_CE comes with the design by theory
       (``gonmix:sizing:theory``).
   * - R2
     - The quoted first cut had 112.6 ohm RF terminations and a
       degeneration under the kit's 0.5 um minimum length, which the PCell
       silently redrew.
     - high
     - Terminations are rppd 4 um x 0.5 um (49.9 ohm), every rppd is at
       least 0.5 um in w and l, the sizes reader refuses anything smaller,
       and ``layout/devices.py`` stops on any PCell message and on a drawn
       parameter that differs from the one asked for.
     - ``tests/netlist.test`` (``sizes_rppd_short``, 0.49 um, must fail;
       ``sizes_at_limits`` must pass). ``tests/layout.test`` runs
       ``layout/devices.py`` on an illegal size, which must fail. The
       process file's drawable ranges come with ``gonmix characterise``
       (``gonmix:process:characterise``).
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
       corner). The screening corners tt, fast_hot, fast_cold and slow_hot
       with 0.3 dB of margin belong to the search.
     - The conversion_gain row at seven corners in every ``signoff run``.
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
       section Wire resistance. The finalists' extraction belongs to the
       search.
     - The pex check and the spec rows in every ``signoff run``. The
       wire-resistance run is ``signoff sim doc/runs/mixer_rc.toml conv
       --corner slow_hot``. The finalists' figures come with the design by
       simulation (``gonmix:sizing:search``).
   * - R7
     - The locked ``mixer:*`` row never has to go, so a met row that is
       missed again only ends OPEN.
     - medium
     - ``signoff/pending`` holds one row per failing item, with its figure,
       from the first whole run. No ``mixer:*`` row is kept.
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
     - Every bench simulates 50 ns and ``benches/dft.tcl`` keeps the last
       40 ns.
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
     - Handled in part. ``benches/dft.tcl`` refuses a frequency that is not
       on a bin of the record, so such a run fails rather than reads wrong.
       The specification reader, which is to derive the record from the
       specification and refuse one that needs more than the longest
       record, is not built yet.
     - ``tests/dft.test`` (a tone off the record's grid must fail).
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
