mixer_core
==========

``mixer_core`` is the 24 GHz double-balanced Gilbert cell of the receive
chain, a 3.3 V inductorless downconverter from a 100 ohm differential RF and
LO to a 2 kohm differential IF load. This page gives the first cut, sized by
hand in ``designs/mixer/sizes.tcl``, with its figures at each corner.

Circuit
-------

An npn13G2 pair with resistive degeneration turns the RF voltage into a
differential current, which an npn13G2 quad commutates into rppd loads. Each
side of the pair is four units of Nx = 2 in parallel (see Mismatch below).
An sg13_hv_nmos mirror copies the 100 uA reference into the tail and into
the bias chains. Both bases are biased from replicas of the load, chains of
load-resistor units fed by a mirrored 50 uA, so the bias follows I x R_L
over corners and the quad and pair keep their V_CE.

.. list-table:: Devices of the first cut
   :header-rows: 1

   * - devices
     - kind
     - size
   * - q1, q2 (RF pair)
     - npn13G2
     - 4 units of Nx = 2 in parallel each
   * - q3 to q6 (LO quad)
     - npn13G2
     - Nx = 4
   * - rl1, rl2 (loads)
     - rppd
     - w = 1.0 um, l = 1.5 um
   * - re1, re2 (degeneration)
     - rppd
     - w = 8.0 um, l = 0.5 um
   * - rtp, rtn, rlp, rln (RF and LO terminations)
     - rppd
     - w = 4.0 um, l = 0.5 um
   * - LO and RF bias replicas
     - rppd
     - 22 load units in series each
   * - mref (mirror reference)
     - sg13_hv_nmos
     - L = 1 um, 1 finger of 5 um
   * - mtail (tail)
     - sg13_hv_nmos
     - L = 1 um, 17 fingers of 10 um
   * - mbias (RF bias source)
     - sg13_hv_nmos
     - L = 1 um, 1 finger of 2.5 um

The resistor values below come from one DC run of ``doc/runs/rppd.spice``,
the kit's rppd at tt and 27 C with 1 mV across each resistor (``ngspice -b
rppd.spice`` in a scratch folder, with the kit's ngspice start-up file
copied beside the deck). The hand value is
R_sheet x l / (w + dW) + 2 x R_C / w with the targets of the SG13G2 Process
Specification, section 2.8 Rppd, R_sheet = 260 ohm, dW = 6 nm and
R_C = 35 ohm um, which are also the values that the kit's PCell computes
with.

.. list-table:: Resistor values at tt, 27 C
   :header-rows: 1

   * - resistor
     - ngspice model
     - hand
   * - load, 1.0 um x 1.5 um
     - 455.38 ohm
     - 457.67 ohm
   * - degeneration, 8.0 um x 0.5 um
     - 24.98 ohm
     - 24.99 ohm
   * - termination, 4.0 um x 0.5 um
     - 49.90 ohm
     - 49.95 ohm

The model reads lower than the hand value, by 2.3 ohm (0.5 %) on the narrow
load and by 0.05 ohm or less on the wide resistors. The kit's rppd
subcircuit widens the resistor by 6 nm and its model card adds another
6 nm, so the model counts 12 nm where the specification gives 6 nm. With
12 nm the hand formula gives the model's three values to 0.01 ohm. The kit's
tech file also holds a second set, rppd_rspec = 250 ohm with a 20 nm width
delta, which neither the PCell's resistance calculation nor the model uses
and which would give 437.6 ohm for the load.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - use
   * - vdd, vss
     - 3.3 V supply and ground
   * - rfp, rfn
     - RF input, 100 ohm differential, terminated on chip
   * - lop, lon
     - LO input, 100 ohm differential, terminated on chip
   * - ifp, ifn
     - IF output
   * - ibias
     - 100 uA reference current in, present whenever the supply is up

The block is specified for a supply that rises from 0 V over 100 us or
longer, with at most 20 pF of coupling on each RF and LO pin and the
100 uA reference present from the start and left on while the supply is
up. A faster rise or a larger coupling can drive the quad's V_CE past the
1.2 V of the hbt_vce row once the supply is in range, and a reference
switched off and on by itself does so at every corner but fast_hot. While
the supply is still under 2.97 V on its way up no row binds, and the
quad's V_CE then comes close to the 1.4 V minimum BVCEO at the cold
corners. Power-up and reference below gives the figures.

Layout
------

``layout/devices.py`` draws each distinct device once from the kit's PCells,
and ``layout/mixer_core.tcl`` places and wires them in Magic. The LO quad
sits in the middle in the order q3 q4 q6 q5, so that ifp and ifn see the
same wiring, with the RF pair below it and the loads above. The pair's row
holds q1's four units on the left and q2's on the right, mirrored about the
middle. Each HBT group has a closed ptap ring tied to vss. The LO
termination and its bias chain are on the left, the RF termination and its
chain on the right, and the mirror runs along the bottom in one row for
each part of the tail, here one row of 17 fingers with the reference at its
start and the RF bias source at its end. Devices of unequal finger width in
a row share one gate top. Sign-off gives the core's area as 4442.3 um2
against the 20000 um2 of the core_area row (``mixer_core.area_um2`` from
the timed ``.ci/run`` of commit ``d1e27e6`` that the document titled "CI
budget" gives, as on commit ``75b7407``). It gives no width or height. The area is that of the
bounding box of the GDS over all layers, which ``doc/runs/core_box.py`` in
KLayout reads as 116.32 um x 38.19 um on commit ``75b7407``.

Each side's emitters join on one metal3 plate across its units, which comes
down to its degeneration resistor through a neck as wide as the resistor. A
metal2 and metal3 plate joins the two resistors' lower ends, with cuts along
the whole resistor ends. The tail therefore adds little to the differential
degeneration (see Wire resistance below).

The same scripts take every size that the drawable rule
``lib/gonmix/drawable.tcl`` accepts. Every pitch comes from the cells'
boxes, a wide MOS is split into the fewest rows of at most 50 um, and a
chain of any count is laid in rows of odd length. What holds them to the
rule is four range cells, drawn from ``tests/cases/range_*.tcl`` at the
ends of the rule and checked for DRC and LVS in every sign-off run beside
the core. Sizes between those ends are not all drawn.

The extracted capacitance of each differential net, coupling included, is
matched between its two sides to within 0.3 fF. The table comes from
``signoff extract signoff/mixer.toml`` on commit ``75b7407``, with each
net's capacitors in ``build/extracted/mixer_core.spice`` summed by ``tclsh
doc/runs/net_capacitance.tcl build/extracted/mixer_core.spice ifp ifn lop
lon rfp rfn c1 c2 e1 e2``. A capacitor between two nets counts on both.
Against the same run on commit ``b8b2f27``, whose pair was one transistor a
side, the wiring of the four units adds about 10 fF to each of rfp, rfn, e1
and e2 and 7 fF to c1 and c2.

.. list-table:: Extracted capacitance on each net
   :header-rows: 1

   * - nets
     - first
     - second
   * - ifp, ifn
     - 7.18 fF
     - 7.19 fF
   * - lop, lon
     - 17.51 fF
     - 17.23 fF
   * - rfp, rfn
     - 23.24 fF
     - 23.31 fF
   * - c1, c2
     - 16.06 fF
     - 15.98 fF
   * - e1, e2
     - 20.55 fF
     - 20.58 fF

Figures at each corner
----------------------

The figures of this section are those of the core with a tail of 34
fingers and capacitance only, as sign-off extracted it before it took the
wire resistance. The figures with wire resistance stand beside them in the
section Wire resistance, and those of the present tail of 17 fingers in
the section Tail of 17 fingers.

The figures below come from the timed ``.ci/run`` on a clean clone of
commit ``d1e27e6`` that the document titled "CI budget" gives, which ran
the whole ``signoff run signoff/mixer.toml`` on the extracted core
(capacitance only, the default extraction). Every binding row is met at
every corner, and drc, lvs and pex pass. The verdict was SIGNOFF PASS.
The pending list still holds the parts of the specification that are not
built, which are the project's own rows and which signoff does not judge.
The reference run of the same document holds each figure of
conv, idle, compression, twotone and match to a run at a 0.5 ps step with
gear, at every corner.

gain_db is the voltage gain from the RF pins to the IF pins, which the
conversion gain row judges. power_gain_db is the transducer gain, the IF
power into the 2 kohm load resistor over the RF power available from the
100 ohm source, which no row judges. The cascade formulas will take it,
since the 100 ohm source and the 2 kohm load put the two 13 to 14 dB
apart.

.. list-table:: Extracted core, first cut
   :header-rows: 1

   * - corner
     - gain_db
     - power_gain_db
     - if_bw_ghz
     - idd_ma
     - lo_leak_dbm
   * - tt
     - 12.38
     - -1.21
     - 2.69
     - 3.586
     - -87.6
   * - tt_cold
     - 13.06
     - -0.42
     - 2.71
     - 3.586
     - -88.5
   * - tt_hot
     - 11.41
     - -2.31
     - 2.65
     - 3.585
     - -86.9
   * - slow_cold
     - 13.05
     - -0.29
     - 2.50
     - 3.482
     - -85.9
   * - slow_hot
     - 11.30
     - -2.28
     - 2.46
     - 3.446
     - -85.5
   * - fast_cold
     - 13.11
     - -0.53
     - 2.96
     - 3.675
     - -89.4
   * - fast_hot
     - 11.40
     - -2.52
     - 2.89
     - 3.667
     - -88.8
   * - limit
     - at least 10
     -
     - at least 1
     - at most 4
     - at most -30

Over 40 mismatch samples at tt, the LO leakage is -42.16 dBm as mean plus
three sigma, against at most -30 dBm (see Mismatch below). Gain is the
tight row, with 1.30 dB of margin at slow_hot.

The compression bench runs the LO alone and then one 40 ns record at each
of the RF levels -40, -12, -11, -10, -9 and -8 dBm, each in dBm available
from the source. Each record holds the source EMF beside the IF, and the
post script refers the IF to it, so P1dB is the available power at which
the transducer gain has fallen by 1 dB from that at -40 dBm, interpolated
between the two levels that straddle it. The pin voltage itself
compresses, by 0.037 dB at -9 dBm at tt, which a gain taken from the pins
would leave out. The highest V_CE is taken over every npn13G2, with the
LO alone and at every level of the sweep, and the lowest V_CE and the
highest V_BC over the quad, whose collectors are the IF outputs. Each
voltage is read between the device's nets of the cell over each record,
so the 3 ns settle before it is left out.

.. list-table:: Extracted core, compression
   :header-rows: 1

   * - corner
     - p1db_dbm
     - vce_max_v
     - vce_min_v
     - vbc_max_v
   * - tt
     - -9.61
     - 1.005
     - 0.072
     - 0.730
   * - tt_cold
     - -10.55
     - 1.065
     - 0.067
     - 0.790
   * - tt_hot
     - -8.53
     - 0.921
     - 0.080
     - 0.635
   * - slow_cold
     - -10.13
     - 1.110
     - 0.095
     - 0.774
   * - slow_hot
     - -8.09
     - 1.060
     - 0.205
     - 0.527
   * - fast_cold
     - -11.18
     - 1.038
     - 0.063
     - 0.783
   * - fast_hot
     - -8.91
     - 0.844
     - 0.030
     - 0.670
   * - limit
     - at least -12
     - at most 1.2
     -
     -

Both binding rows of the compression bench hold at every corner. P1dB has
0.82 dB of margin at fast_cold, and the highest V_CE, 1.110 V in the quad
at slow_cold, has 0.09 V of margin. At every corner the highest V_CE is
that of a quad device at -8 dBm, the top of the sweep. The first cut
needed no change of bias or sizes.

The quad saturates under drive. At -8 dBm its lowest V_CE lies between
0.03 V at fast_hot and 0.21 V at slow_hot, and its highest V_BC between
0.53 V at slow_hot and 0.79 V at tt_cold. No row judges these, but the
search will need them to see how far a candidate saturates.

The two-tone bench drives tones at 24.100 and 24.125 GHz at -30 and
-25 dBm each, and settles for 20 ns before its record, since the IM3
lines follow the npn13G2's self-heating (CI budget, section Levers). Its
IIP3 is P_in + (P_fund - P_IM3) / 2 at -30 dBm on the worse of the two
sides, and im3_slope is the rise of that side's IM3 line over the rise of
its fundamental between the two levels, 3 in the cubic region. The match
bench runs the 0 dBm LO and one RF tone of -40 dBm, and divides the pin
voltage by the current into the pins at 24.1 GHz over a 10 ns record
after a 3 ns settle. With the LO off the quad sits at its DC bias and the
return loss reads 0.29 dB higher at tt (see Hand checks).

.. list-table:: Extracted core, two-tone and match
   :header-rows: 1

   * - corner
     - iip3_dbm
     - im3_slope
     - rf_rl_db
   * - tt
     - -0.79
     - 2.96
     - 11.36
   * - tt_cold
     - -1.99
     - 2.97
     - 11.51
   * - tt_hot
     - 0.82
     - 3.08
     - 11.17
   * - slow_cold
     - -1.80
     - 3.04
     - 10.97
   * - slow_hot
     - 0.95
     - 3.03
     - 10.76
   * - fast_cold
     - -4.36
     - 2.84
     - 12.11
   * - fast_hot
     - 0.03
     - 3.03
     - 11.61
   * - limit
     - at least 0 (stretch)
     -
     - at least 10 (stretch)

Gain and P1dB trade as the architecture's section First cut says. The
gain corner is slow_hot (11.30 dB) with fast_hot next (11.40 dB), where
P1dB is -8.09 and -8.91 dBm. The P1dB corner is fast_cold (-11.18 dBm),
where the gain is 13.11 dB. The sum of gain in dB and P1dB in dBm lies
between 1.9 at fast_cold and 3.2 at slow_hot.

The stretch row iip3 is missed at four corners, by up to 4.4 dB at
fast_cold, and is listed as a miss in the pending list. IIP3 lies only
6.8 to 9.3 dB above P1dB, where a purely cubic nonlinearity would put it
9.6 dB above, and at fast_cold the IM3 slope of 2.84 shows higher orders
already at -30 dBm. The return loss is met at every corner, with 0.76 dB
of margin at slow_hot.

Against the first cut of commit ``ac63e67``, with one transistor a side of
the pair, a tail of 68 fingers of 5 um and the 50 ns benches, the gain at
slow_hot is 0.01 dB lower, the bandwidth at slow_hot 0.03 GHz lower, the
supply current at fast_cold 0.008 mA lower and the leakage at slow_hot
2.2 dB higher. Both the benches and the circuit changed between the two,
so these differences are no figure of either change alone.

The schematic figures below come from ``signoff sim signoff/mixer.toml conv
idle --schematic --samples 0`` on a clean clone of commit ``242c732``, whose
sizes, netlist and benches are those of ``092e3aa``. ``--samples 0`` leaves
out the mismatch row. Both sides of the schematic are equal, so its LO
leakage is the numerical floor of the simulation and no figure of the
circuit.

.. list-table:: Schematic, first cut
   :header-rows: 1

   * - corner
     - gain_db
     - if_bw_ghz
     - idd_ma
     - lo_leak_dbm
   * - tt
     - 12.41
     - 2.91
     - 3.585
     - -193.0
   * - tt_cold
     - 13.09
     - 2.92
     - 3.585
     - -190.1
   * - tt_hot
     - 11.46
     - 2.86
     - 3.585
     - -196.4
   * - slow_cold
     - 12.91
     - 2.69
     - 3.483
     - -183.9
   * - slow_hot
     - 11.30
     - 2.64
     - 3.446
     - -200.6
   * - fast_cold
     - 13.31
     - 3.18
     - 3.674
     - -194.0
   * - fast_hot
     - 11.53
     - 3.11
     - 3.667
     - -197.2

Against the extracted core above, the extraction costs 0.01 to 0.05 dB of
gain at the three tt corners and at slow_hot, and 0.14 to 0.20 dB at the
fast corners. At slow_cold the extracted core reads 0.14 dB above the
schematic. The IF bandwidth falls by 0.18 to 0.22 GHz, from 2.91 to
2.69 GHz at tt, and the supply current agrees to within 0.0014 mA.

Hand checks
-----------

Gain, IF bandwidth and supply current are each held once against a hand
calculation at tt. The LO leakage has no hand check. The DFT that computes
it is held against a sine of known amplitude in the DFT tests.

.. list-table::
   :header-rows: 1

   * - figure
     - hand calculation
     - hand
     - extracted
   * - gain_db
     - (2/pi) x R_side / (R_E + r_e + r_E,model), with R_side = 455 ohm
       parallel 1 kohm = 313 ohm, R_E = 25 ohm, r_e = V_T / 1.7 mA =
       15.2 ohm, r_E,model = 3.6 ohm (four units of 14.3 ohm in
       parallel)
     - 13.2 dB
     - 12.38 dB
   * - if_bw_ghz
     - 1 / (2 pi R_side C), with C = 150 fF of load, 13 fF of collector
       junctions of two Nx = 4 quad devices at their bias, and 7 fF of
       extracted wiring
     - 2.98 GHz
     - 2.69 GHz
   * - idd_ma
     - tail 3.4 mA, bias chains 0.05 mA, reference 0.1 mA
     - 3.55 mA
     - 3.586 mA
   * - lo_leak_dbm
     - none
     -
     - -87.6 dBm

The gain reads 0.8 dB under the small-signal estimate, which leaves out the
quad's finite switching time at 0 dBm of LO.

The transducer gain is held against the voltage gain by hand. With Z_in
the differential input impedance that the match bench reads at tt,
2 x (47.53 ohm in parallel with 75.83 fF), and Z_s the 100 ohm source in
series with the bench's two 10 pF coupling capacitors, the pin voltage is
|Z_in / (Z_in + Z_s)| = 0.4685 of the source EMF, -6.59 dB. The available
power E^2 / (8 x 50 ohm) against the load's |V|^2 / (2 x 2000 ohm) adds
10 log10(400 / 2000) = -6.99 dB. From the voltage gain of 12.38 dB that
gives -1.20 dB, against -1.21 dB from the bench. A transducer gain with
the factor 8 taken as 4 would read 3 dB lower.

The figures of the compression, two-tone and match benches are each held
once against a second simulation or a hand calculation, in the table
below. The bench's figures are those of the tables above. The second
runs of P1dB, V_CE and the return loss are ``doc/runs/p1db_sweep.sh
-10.5 -8.75``, ``doc/runs/p1db_pin.sh`` at tt and at fast_cold,
``doc/runs/vce_probe.sh
slow_cold -8 xq5`` and ``doc/runs/match_methods.sh``, each with
``SOURCE=build/reference/fast`` after ``make reference JOBS=6`` on a clean
clone of commit ``3a1b1de``, whose fast run is the bench as it stands.
The IIP3 rows are ``doc/runs/iip3_levels.sh 5`` on the run folder of the
timed run of commit ``5f20d3c``, whose two-tone bench and circuit are
those of today.

.. list-table:: Compression, two-tone and match, second figures at one point
   :header-rows: 1

   * - figure
     - second figure
     - second
     - bench
   * - p1db_dbm at tt
     - single-tone sweep of 0.25 dB steps from -10.5 to -8.75 dBm, with
       the same -40 dBm reference
     - -9.588 dBm
     - -9.610 dBm
   * - p1db_dbm at tt
     - the P1dB referred to the pins, -9.451 dBm, less the pin's
       compression there, 0.0345 dB, over the slope of the pin-referred
       compression, 0.2103 dB per dB
     - -9.614 dBm
     - -9.610 dBm
   * - p1db_dbm at fast_cold
     - as the row above, -10.917 dBm less 0.0532 dB over 0.2253 dB per dB
     - -11.153 dBm
     - -11.176 dBm
   * - vce_max_v at slow_cold
     - xq5's v(ifn) - v(c2) at -8 dBm over ngspice's own 40001 time
       points, peak at 41.649 ns
     - 1.1096 V
     - 1.1097 V
   * - iip3_dbm at tt
     - the bench at -35 and -30 dBm, IIP3 from the first level
     - -0.748 dBm
     - -0.792 dBm
   * - iip3_dbm at tt
     - by hand from the bench's lines at -30 dBm on the lower side,
       -30 + (-25.202 + 83.619) / 2
     - -0.792 dBm
     - -0.792 dBm
   * - rf_rl_db at tt
     - the conv run, LO running, input impedance from the pin voltage
       against the source EMF at 24.1 GHz
     - 11.307 dB
     - 11.356 dB
   * - rf_rl_db at tt, LO off
     - the match deck with no LO swing, against the AC analysis of the
       former match bench, ``doc/runs/match_ac.spice``
     - 11.657 dB
     - 11.642 dB
   * - rf_rl_db at tt
     - by hand, 50 ohm in parallel with the simulated 75.83 fF on each
       side, against 100 ohm differential, Gamma = (1 - y) / (1 + y) with
       y = 1 + j 0.574
     - 11.18 dB
     - 11.36 dB

The finer sweep reads P1dB 0.022 dB above the bench. The pin-referred
estimate comes within 0.004 dB at tt and 0.023 dB at fast_cold, where the
bench's P1dB lies between -12 and -11 dBm and the slope is taken between
-11 and -10 dBm. The raw peak of V_CE sits 0.1 mV under the bench, whose
figure comes from the waveform resampled to third order. At the lower
pair of levels the IIP3 reads 0.044 dB higher, and its IM3 slope is 3.03.
On the upper side, and at -25 dBm, the hand relation gives -0.76 to
-0.63 dBm, so the lower side at the lower level is the worst.

The conv run reads the return loss 0.049 dB under the match bench. conv
runs trap at 2 ps, and the match deck at 2 ps reads 0.047 dB under its
own 1 ps figure (CI budget, section Levers), so the two methods agree
once the step is the same. With the LO off the match deck comes within
0.015 dB of the AC analysis. The return loss by hand is 0.17 dB under the
bench, because the bench's input resistance of 47.53 ohm a side holds the
base's conductance beside the 49.9 ohm termination. With 47.53 ohm the
hand figure equals the bench's, and a capacitance twice as large would
read 6.22 dB.

Mismatch
--------

The LO leakage under mismatch comes almost wholly from the RF pair. An
imbalance of the pair's DC currents is commutated to the LO frequency at the
IF. The kit draws the npn13G2's mismatch as a 10 % spread of emitter area
once per instance, whatever its Nx, so the pair is drawn as units in
parallel, four of Nx = 2 a side, and the kit averages their spreads. In
silicon, mismatch scales with the total emitter area, which the split
leaves as it was. We do not know which emitter size the kit's 10 % was
fitted to, so what the split gains in silicon lies anywhere between nothing
and what the model credits. The design review (case U7) keeps this as a
known weakness.

.. list-table:: LO leakage statistic over the 40 samples at tt, schematic
   :header-rows: 1

   * - pair, each side
     - mean plus three sigma
   * - one transistor of Nx = 8
     - -30.25 dBm
   * - two units of Nx = 4
     - -33.19 dBm
   * - four units of Nx = 2 (the core)
     - -41.90 dBm
   * - eight units of Nx = 1
     - -44.50 dBm

The table is ``bash doc/runs/pair_units.sh`` on commit ``092e3aa``, which
writes the four schematics from the sizes and runs ``signoff sim
doc/runs/pair_units.toml idle -D units=UNITS --schematic --corner tt
--samples 40`` for each. On the extracted core the statistic is -42.16 dBm
(the timed run of the document titled "CI budget"). With one transistor a
side the extracted core read -29.78 dBm after the mirror change (``signoff
run signoff/mixer.toml`` on commit ``ac1bdb1``, whose idle bench ran trap
at 1 ps), where the run of commit ``ac63e67`` before it had read
-33.93 dBm. The mirror change altered no device of the pair, but it changed
the instance list and so every sample's draw.

The statistic is itself a random figure. If the leakage is the modulus of a
Gaussian, mean plus three sigma of 40 dBm figures has a spread of 2.3 dB
(complex Gaussian) to 4.5 dB (real Gaussian) from one set of seeds to
another, and a design needs a median statistic of -34.3 dBm to -38.6 dBm
to pass 95 % of seed sets (design review, case U8). The first cut with one
transistor a side was no such design.

The group study below is older. We ran twelve mismatch samples of the
schematic idle bench at tt, with the seeds 1 to 12 that ``signoff sim``
draws first, in four configurations. Each has mismatch on in one group of
devices and off in all others through the kit's per-instance switch
``mm_ok=0``. The sg13_hv_nmos mirror has its mismatch off in all four. The
runs are ``bash doc/runs/mismatch.sh`` on a clone of commit ``b8b2f27``,
whose pair was one transistor a side, which writes the four schematics and
runs ``signoff sim doc/runs/mismatch.toml idle -D group=GROUP --schematic
--corner tt --samples 12`` for each.

.. list-table:: LO leakage over twelve samples
   :header-rows: 1

   * - mismatch on in
     - worst
     - power mean
   * - all six HBTs
     - -46.5 dBm
     - -52.2 dBm
   * - RF pair only
     - -46.4 dBm
     - -52.2 dBm
   * - LO quad only
     - -60.2 dBm
     - -67.2 dBm
   * - rppd resistors only
     - -65.8 dBm
     - -73.4 dBm

The power mean averages the twelve samples in milliwatts. The kit's mismatch
model of rppd draws its sheet resistance, width and length around one sigma
from nominal, not around nominal, and keeps that one sigma with
``mm_ok=0``. The offset is the same for every resistor of a size, so it adds
no imbalance.

Wire resistance
---------------

Sign-off extracts the core with its wire resistance, ``parasitics = "rc"``
in ``signoff/mixer.toml``, and runs every bench on that netlist. The range
cells keep the default extraction, capacitance only, since no bench
simulates them.

The extraction leaves the rppd body pins on vss wiring 120 to 1600 ohm from
the net's root. With those paths in the matrix, KLU at ngspice's default
relative pivot threshold of 1e-3 picks pivots that solve the core a few
millivolts wrongly, Newton fails within its steps, and the step falls to
about 0.1 ps. This is why no transient of the RC netlist ended before. The
sign-off options therefore set ``pivrel=1e-2``. In the first 0.5 ns of the
conv deck at slow_hot the core then takes 260 accepted steps, as it does
at ``pivrel=1``, where the default threshold reaches 1000 steps at
0.10 ns. ``tests/rc.test`` holds both counts (``rc-steps-signoff`` and
``rc-steps-default``), one run to 0.5 ns and the other stopped at 1000
steps. With the tail of 17 fingers the default threshold also takes 260
steps to 0.5 ns, so ``rc-steps-default`` fails and stands as the listed
miss ``gonmix:miss:rc-steps-default``. The sign-off keeps ``pivrel=1e-2``.

A threshold of 1 is no choice. The whole sign-off run with capacitance
only and ``pivrel=1``, on a clone of commit ``a58e63a`` with that option
added, gave no value for 25 of the 40 idle mismatch samples, whose
operating point failed on a singular matrix. Its figures at the seven
corners moved by 1e-4 or less from the timed run of commit ``0d24c73``,
except IIP3 by up to 0.008 dB. At ``1e-2`` and ``1e-3`` the first failing
sample, tt_sample_1, finds its operating point and at ``0.1`` and ``0.5``
it does not (``ngspice -b`` on that run's deck with the option line
changed).

At ``pivrel=1e-2`` the capacitance-only figures do not move. The whole
sign-off run with capacitance only, on a clone of commit ``536ad0a`` with
``parasitics = "rc"`` removed, printed every figure of every corner and
the leakage statistic of the 40 samples equal, to all their digits, to the
timed run of commit ``0d24c73``, which ran at the default threshold.

The table gives each figure with capacitance only, from the timed
``.ci/run`` of commit ``0d24c73``, beside the signed-off figure with wire
resistance, from the timed ``.ci/run`` of commit ``536ad0a``. The CI budget
gives both runs.

Each cell gives the figure with capacitance only, then the one with wire
resistance. The leakage statistic of the 40 samples at tt reads -42.16 dBm
and -42.62 dBm. The wire resistance takes 0.28 to 0.41 dB off the gain and
0.03 to 0.06 GHz off the bandwidth, and raises P1dB by 0.09 to 0.46 dB,
since the wiring adds to the degeneration. Every binding row stays met.
The whole run with wire resistance at ``pivrel=1``, on a clone of commit
``a58e63a`` with both changes of sign-off, read every figure within
0.007 dB or its equal of these.

.. list-table:: Extracted core, capacitance only and with wire resistance
   :header-rows: 1

   * - corner
     - gain_db
     - p1db_dbm
     - if_bw_ghz
     - idd_ma
     - lo_leak_dbm
     - vce_max_v
     - iip3_dbm
     - rf_rl_db
   * - tt
     - 12.38, 12.03
     - -9.61, -9.24
     - 2.694, 2.650
     - 3.586, 3.573
     - -87.6, -87.5
     - 1.005, 0.991
     - -0.79, -0.39
     - 11.36, 11.75
   * - tt_cold
     - 13.06, 12.68
     - -10.55, -10.13
     - 2.706, 2.664
     - 3.586, 3.573
     - -88.5, -88.2
     - 1.065, 1.051
     - -1.99, -1.52
     - 11.51, 11.90
   * - tt_hot
     - 11.41, 11.12
     - -8.53, -8.34
     - 2.651, 2.603
     - 3.585, 3.574
     - -86.9, -86.8
     - 0.921, 0.908
     - 0.82, 1.15
     - 11.17, 11.58
   * - slow_cold
     - 13.05, 12.70
     - -10.13, -9.76
     - 2.495, 2.462
     - 3.482, 3.469
     - -85.9, -85.6
     - 1.110, 1.095
     - -1.80, -1.49
     - 10.97, 11.29
   * - slow_hot
     - 11.30, 11.02
     - -8.09, -8.00
     - 2.460, 2.421
     - 3.446, 3.431
     - -85.5, -85.4
     - 1.060, 1.048
     - 0.95, 1.35
     - 10.76, 11.09
   * - fast_cold
     - 13.11, 12.70
     - -11.18, -10.72
     - 2.960, 2.909
     - 3.675, 3.661
     - -89.4, -88.8
     - 1.038, 1.024
     - -4.36, -3.76
     - 12.11, 12.59
   * - fast_hot
     - 11.40, 11.08
     - -8.91, -8.75
     - 2.894, 2.834
     - 3.667, 3.656
     - -88.8, -88.8
     - 0.844, 0.830
     - 0.03, 0.42
     - 11.61, 12.13

Wire resistance was first run outside sign-off, with a copy of the core's
cell and benches that set ``parasitics = "rc"``, as ``signoff sim`` of
conv at slow_hot. The first layout, before the emitter and tail plates, is
that of commit ``cb8e1d5``, the parent of the commit that brought in the
plates. It read 8.59 dB there, and 11.08 dB on commit ``b8b2f27``, with
the plates and one transistor a side, against 11.31 dB with capacitance
only. The single
cuts of that layout put the resistance of the table below into each emitter
wire and across the tail between the two degeneration resistors, where it
adds straight to the differential degeneration.

The net resistances come from ``tclsh doc/runs/wire_resistance.tcl`` on the
netlist that ``signoff extract`` wrote with wire resistance at each
commit. It solves the net's wire resistors for the resistance between two
of its nodes. The root node of a net is where the extraction puts the
npn13G2 pins and the port. The emitter plate across four units adds
0.33 ohm to each emitter and the longer tail plate 0.09 ohm.

.. list-table:: Wire resistance of the signal nets
   :header-rows: 1

   * - net
     - measured between
     - first layout, cb8e1d5
     - plates, b8b2f27
     - units, 75b7407
   * - e1, e2
     - root and the degeneration resistor
     - 9.49, 9.49 ohm
     - 2.55, 2.55 ohm
     - 2.88, 2.88 ohm
   * - tail
     - the two degeneration resistors
     - 28.88 ohm
     - 1.87 ohm
     - 1.96 ohm
   * - rfp, rfn
     - root and the termination
     - 10.82, 10.56 ohm
     - 2.65, 2.47 ohm
     - 2.65, 2.47 ohm
   * - ifp, ifn
     - root and the load
     - 23.53, 23.44 ohm
     - 14.20, 14.17 ohm
     - 14.20, 14.17 ohm

This extraction puts every npn13G2 pin on its net's root node, so base and
collector wiring has no resistance in it. The c1 and c2 nets get none at
all.

Tail of 17 fingers
------------------

With wire resistance, the timed CI run of the 34-finger tail took 13
minutes more than the 45 that we budget (the document titled "CI budget",
section Wire resistance). The extraction carries the tail as one
sg13_hv_nmos instance a finger, and the kit's model covers fingers of at
most 10 um, so the tail now has 17 fingers of 10 um. The reference device
and the RF bias source take half their width, 5 um and 2.5 um, which
keeps the mirror's width ratios. Sign-off gives the core's area as
4442.3 um2 as before, and drc and lvs pass.

The figures below are the signed-off figures of the timed ``.ci/run`` of
commit ``b6f45c4``, beside those of the 34-finger tail from the timed
``.ci/run`` of commit ``3015768``. Both extract the core with wire
resistance and both ended with SIGNOFF PASS. Each cell gives the
34-finger figure, then the 17-finger one.

.. list-table:: Extracted core with wire resistance, 34 and 17 tail fingers
   :header-rows: 1

   * - corner
     - gain_db
     - p1db_dbm
     - if_bw_ghz
     - idd_ma
     - vce_max_v
     - iip3_dbm
     - rf_rl_db
   * - tt
     - 12.03, 11.85
     - -9.24, -9.68
     - 2.650, 2.654
     - 3.573, 3.504
     - 0.991, 1.003
     - -0.39, -1.07
     - 11.75, 11.76
   * - tt_cold
     - 12.68, 12.46
     - -10.13, -10.76
     - 2.664, 2.667
     - 3.573, 3.444
     - 1.051, 1.082
     - -1.52, -2.39
     - 11.90, 11.90
   * - tt_hot
     - 11.12, 11.00
     - -8.34, -8.55
     - 2.603, 2.606
     - 3.574, 3.551
     - 0.908, 0.907
     - 1.15, 0.78
     - 11.58, 11.59
   * - slow_cold
     - 12.70, 12.54
     - -9.76, -10.29
     - 2.462, 2.461
     - 3.469, 3.355
     - 1.095, 1.132
     - -1.49, -1.76
     - 11.29, 11.29
   * - slow_hot
     - 11.02, 10.91
     - -8.00, -8.08
     - 2.421, 2.420
     - 3.431, 3.366
     - 1.048, 1.052
     - 1.35, 1.10
     - 11.09, 11.09
   * - fast_cold
     - 12.70, 12.47
     - -10.72, -11.44
     - 2.909, 2.911
     - 3.661, 3.512
     - 1.024, 1.051
     - -3.76, -4.62
     - 12.59, 12.60
   * - fast_hot
     - 11.08, 10.92
     - -8.75, -9.00
     - 2.834, 2.840
     - 3.656, 3.623
     - 0.830, 0.828
     - 0.42, -0.37
     - 12.13, 12.14

Every binding row stays met at every corner. The leakage statistic of the
40 samples at tt reads -40.85 dBm against -42.62 dBm, and the highest LO
leakage of the corners -85.33 dBm at slow_hot. The margins shrink. P1dB at
fast_cold keeps 0.56 dB of the 1.28 dB it had, and the highest V_CE,
1.132 V at slow_cold, keeps 0.068 V of the 0.105 V. The IIP3 stretch row is
now met at 2 of the 7 corners, against 3.

Two causes are at work. Each finger now carries 197.0 uA at tt where it
carried 100.6 uA, so the whole tail carries 2.1 % less current, and the
gain falls by 0.11 to 0.23 dB. The process file gives the narrower
reference a lower threshold, 0.71229 V at 5 um against 0.72023 V at 10 um
(tt, 27 C, L = 1 um), which moves the tail's current the same way. The
tail also runs at a higher overdrive, which leaves it less room to stay
saturated, and P1dB, which the pair's headroom sets, falls most at the
cold corners.

.. list-table:: One tail finger at its operating point, idle deck, LO at rest
   :header-rows: 1

   * - fingers
     - corner
     - I_D
     - V_GS - V_th
     - V_DS
     - V_Dsat
   * - 34
     - tt
     - 100.6 uA
     - 0.442 V
     - 1.225 V
     - 0.341 V
   * - 34
     - slow_hot
     - 96.5 uA
     - 0.524 V
     - 0.654 V
     - 0.407 V
   * - 17
     - tt
     - 197.0 uA
     - 0.610 V
     - 1.219 V
     - 0.446 V
   * - 17
     - slow_hot
     - 189.1 uA
     - 0.744 V
     - 0.668 V
     - 0.540 V

At slow_hot the tail stays 0.13 V inside saturation, against 0.25 V with 34
fingers. A tail of 12 fingers, tried the same way, kept 0.05 V and only
0.23 dB of P1dB at fast_cold, and saved no more time, so we did not take
it. A reference of slightly less width would give back the tail's 2.1 %
of current. We have not tried it, and the search of a later issue will
size it.

Power-up and reference
----------------------

Every bench of the sign-off starts from the operating point at full
supply. The power-up study ``doc/runs/power_up.spice`` instead starts the
extracted core from 0 V, with no signal on the RF and LO pins, each held to
ground by 50 ohm through its coupling capacitor, the 2 kohm and 150 fF IF
load, and the 100 uA reference drawn from vdd with a compliance of 0.3 V
so that it follows the supply. Its post script ``doc/runs/power_up.tcl``
reads the highest V_CE of any npn13G2 once vdd has reached 2.97 V and the
highest before, at ngspice's own time points. In the reference case
the supply is steady and the reference is switched off for 10 ns and back
on, with 0.2 ns edges.

The table comes from ``signoff sim doc/runs/power_up.toml power_up
--samples 0 --at vdd=2.97,3.63`` on commit ``ab4acda``, 14 runs at the
seven corners and both supply ends. Each cell gives the highest figure of
the 14 runs, which is always slow_cold at 3.63 V, except the one marked,
and how many of the 14 runs exceed 1.2 V.

.. list-table:: Highest V_CE of any npn13G2, 14 runs
   :header-rows: 1

   * - case
     - rise
     - coupling a pin
     - once in range
     - while rising
   * - specified
     - 100 us
     - 20 pF
     - 0.791 V, none over 1.2 V
     - 1.383 V, 8 over 1.2 V
   * - slow rise
     - 1 ms
     - 20 pF
     - 0.763 V, none over 1.2 V
     - 1.358 V, 8 over 1.2 V
   * - fast rise
     - 100 ns
     - 1 pF
     - 2.383 V, 14 over 1.2 V
     - 2.146 V, 14 over 1.2 V
   * - large coupling
     - 100 us
     - 1 nF
     - 2.366 V, 14 over 1.2 V
     - 2.092 V at fast_cold, 14 over 1.2 V
   * - reference switched
     - steady
     - 20 pF
     - 1.461 V, 12 over 1.2 V
     -

Under the specified conditions the quad stays at 0.79 V or less once the
supply is in range, 0.41 V under the hbt_vce row. While the supply rises
the quad's bases hang from vdd through the 10 kohm LO replica chain and the
pair's bases through 20 kohm, while the IF outputs follow vdd through the
loads at once. Until the pair conducts, the quad stands at the chain's drop
plus a V_BE, 1.383 V at slow_cold, 0.017 V under the minimum BVCEO. At
fast_hot the same figure is 1.02 V. Any capacitance at the RF and LO pins
must be charged through the chains, which holds the bases back further,
in proportion to the coupling times the supply's slew. Switching the
reference moves the chain's drop of 0.5 V against a tail current that
follows with its own delay. Of the 14 runs of the reference case only the
two at fast_hot stay under 1.2 V, at 1.099 V and 1.108 V.

A DC sweep of the supply in the same deck gives 1.355 V below 2.97 V and
0.760 V above at slow_cold, against 1.358 V and 0.763 V from the 1 ms rise,
so the slowest rise reads the circuit's static figure. The schematic gives
1.353 V in the DC sweep at slow_cold and 2.97 V (``--schematic --corner
slow_cold`` of the same command), so the figure while rising is the
circuit's and not the layout's.
