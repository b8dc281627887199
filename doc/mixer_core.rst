mixer_core
==========

``mixer_core`` is the 24 GHz double-balanced Gilbert cell of the receive
chain, a 3.3 V inductorless downconverter from a 100 ohm differential RF and
LO to a 2 kohm differential IF load. This page gives the first cut, sized by
hand in ``designs/mixer/sizes.tcl``, with its figures at each corner.

Circuit
-------

An npn13G2 pair with resistive degeneration turns the RF voltage into a
differential current, which an npn13G2 quad commutates into rppd loads. An
sg13_hv_nmos mirror copies the 100 uA reference into the tail and into the
bias chains. Both bases are biased from replicas of the load, chains of
load-resistor units fed by a mirrored 50 uA, so the bias follows I x R_L
over corners and the quad and pair keep their V_CE.

.. list-table:: Devices of the first cut
   :header-rows: 1

   * - devices
     - kind
     - size
   * - q1, q2 (RF pair)
     - npn13G2
     - Nx = 8
   * - q3 to q6 (LO quad)
     - npn13G2
     - Nx = 4
   * - rl1, rl2 (loads)
     - rppd
     - 1.0 um x 1.5 um, 455 ohm
   * - re1, re2 (degeneration)
     - rppd
     - 8.0 um x 0.5 um, about 25 ohm
   * - rtp, rtn, rlp, rln (RF and LO terminations)
     - rppd
     - 4.0 um x 0.5 um, 49.9 ohm
   * - LO and RF bias replicas
     - rppd
     - 22 load units in series each
   * - mref, mtail, mbias (mirror)
     - sg13_hv_nmos
     - L = 1 um, fingers of 5 um, 2 : 68 : 1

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
     - 100 uA reference current in

Layout
------

``layout/devices.py`` draws each distinct device once from the kit's PCells,
and ``layout/mixer_core.tcl`` places and wires them in Magic. The LO quad
sits in the middle in the order q3 q4 q6 q5, so that ifp and ifn see the
same wiring, with the RF pair below it and the loads above. Each HBT group
has a closed ptap ring tied to vss. The LO termination and its bias chain
are on the left, the RF termination and its chain on the right, and the
mirror runs in two rows along the bottom, the tail drawn as two parts of 34
fingers. The core is 93.45 um x 40.36 um, 3774 um2 against the 20000 um2 of
the core_area row.

Each RF emitter reaches its degeneration resistor over a metal3 plate as
wide as the resistor, and a metal2 and metal3 plate joins the two resistors'
lower ends, with cuts along the whole resistor ends. The tail therefore adds
little to the differential degeneration (see Wire resistance below).

The extracted capacitance of each differential net, coupling included, is
matched between its two sides to within 0.4 fF.

.. list-table:: Extracted capacitance on each net
   :header-rows: 1

   * - nets
     - first
     - second
   * - ifp, ifn
     - 7.19 fF
     - 7.20 fF
   * - lop, lon
     - 15.34 fF
     - 15.09 fF
   * - rfp, rfn
     - 13.69 fF
     - 13.33 fF
   * - c1, c2
     - 9.40 fF
     - 9.31 fF
   * - e1, e2
     - 10.29 fF
     - 10.30 fF

Figures at each corner
----------------------

The figures below come from ``.ci/run`` on a clean clone of commit
``7710adb`` under ``taskset -c 0,1``, which ran the whole ``signoff run
signoff/mixer.toml`` on the extracted core (capacitance only, the default
extraction). The verdict was SIGNOFF OPEN, with drc, lvs and pex passing and
only the two rows of the compression bench open.

.. list-table:: Extracted core, first cut
   :header-rows: 1

   * - corner
     - gain_db
     - if_bw_ghz
     - idd_ma
     - lo_leak_dbm
   * - tt
     - 12.41
     - 2.73
     - 3.589
     - -90.5
   * - tt_cold
     - 13.08
     - 2.74
     - 3.592
     - -91.7
   * - tt_hot
     - 11.46
     - 2.69
     - 3.586
     - -89.2
   * - slow_cold
     - 13.00
     - 2.53
     - 3.484
     - -88.7
   * - slow_hot
     - 11.31
     - 2.49
     - 3.443
     - -87.7
   * - fast_cold
     - 13.23
     - 2.99
     - 3.683
     - -92.6
   * - fast_hot
     - 11.50
     - 2.92
     - 3.670
     - -91.3
   * - limit
     - at least 10
     - at least 1
     - at most 4
     - at most -30

Over 40 mismatch samples at tt, the LO leakage is -33.93 dBm as mean plus
three sigma, against at most -30 dBm. Gain is the tight row, with 1.31 dB of
margin at slow_hot. The schematic gives 11.33 dB there and 12.45 dB at tt
(``signoff sim signoff/mixer.toml conv --schematic``), so the extraction
costs 0.02 to 0.04 dB of gain, and the IF bandwidth falls from 2.92 to
2.73 GHz at tt. Input P1dB and the HBT V_CE come with the compression bench
of the next issue.

Hand checks
-----------

Each kind of figure is held once against a hand calculation at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - hand calculation
     - hand
     - extracted
   * - gain_db
     - (2/pi) x R_side / (R_E + r_e + r_E,model), with R_side = 455 ohm
       parallel 1 kohm = 313 ohm, R_E = 25 ohm, r_e = V_T / 1.7 mA =
       15.2 ohm, r_E,model = 3.6 ohm
     - 13.2 dB
     - 12.41 dB
   * - if_bw_ghz
     - 1 / (2 pi R_side C), with C = 150 fF of load, 13 fF of collector
       junctions of two Nx = 4 quad devices at their bias, and 7 fF of
       extracted wiring
     - 2.98 GHz
     - 2.73 GHz
   * - idd_ma
     - tail 3.4 mA, bias chains 0.05 mA, reference 0.1 mA
     - 3.55 mA
     - 3.589 mA
   * - lo_leak_dbm
     - none by hand; the DFT itself is held against a sine of known
       amplitude in ``tests/dft.test``
     -
     - -90.5 dBm

The gain reads 0.8 dB under the small-signal estimate, which leaves out the
quad's finite switching time at 0 dBm of LO.

Mismatch
--------

The LO leakage under mismatch comes almost wholly from the RF pair. An
imbalance of the pair's DC currents is commutated to the LO frequency at the
IF. We ran twelve mismatch samples of the schematic idle bench at tt (the
first twelve seeds of ``signoff sim``), once with only the HBT mismatch on,
then with it off in the quad and then off in the pair (``mm_ok=0``).

.. list-table:: LO leakage over twelve samples, power mean
   :header-rows: 1

   * - mismatch in
     - worst
     - power mean
   * - HBTs only
     - -46.4 dBm
     - -52.1 dBm
   * - RF pair only
     - -46.4 dBm
     - -52.2 dBm
   * - LO quad only
     - -60.3 dBm
     - -67.3 dBm
   * - resistors only
     - -65.8 dBm
     - -73.4 dBm

The kit draws the HBT mismatch as a 10 % spread of emitter area per
instance, whatever its Nx. Splitting each pair transistor into common-centroid
units in parallel would average it, as a larger emitter does in silicon, and
is the first step if the leakage margin is needed.

Wire resistance
---------------

Sign-off extracts capacitance only. We also extract the core with wire
resistance (``parasitics = "rc"`` in a copy of ``signoff/mixer.toml``) and
run the conv bench at slow_hot with ``signoff sim``. The first layout read
8.59 dB there. Magic counts about 9 ohm for each via cut, and single cuts
had put 9.5 ohm in each emitter wire and 28.9 ohm across the tail between
the two degeneration resistors, which adds straight to the differential
degeneration. With the plates and full rows of cuts of the present layout
the same run reads 11.08 dB, against 11.31 dB with capacitance alone.

.. list-table:: Wire resistance of the signal nets
   :header-rows: 1

   * - net
     - first layout
     - present layout
   * - e1, e2
     - 9.49 ohm
     - 2.55 ohm
   * - tail, between the degeneration resistors
     - 28.9 ohm
     - 1.87 ohm
   * - rfp, rfn, to the termination
     - 10.8 ohm
     - 2.6 ohm
   * - ifp, ifn, to the load
     - 23.5 ohm
     - 14.2 ohm

This extraction puts every npn13G2 pin on its net's root node, so base and
collector wiring has no resistance in it. The c1 and c2 nets get none at
all. Only slow_hot, the corner of least gain, was run with wire resistance.
