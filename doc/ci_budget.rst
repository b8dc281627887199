CI budget
=========

CI must end within 60 minutes on a 2-core machine, and we budget 45. We time
``.ci/run`` on a clean clone under ``taskset -c 0,1``, which holds it to two
cores of this machine, with an empty HOME as CI has it.

Timed run
---------

The run below is ``.ci/run`` on a clean clone of commit ``d1e27e6`` under
``taskset -c 0,1``, with no locale set in its environment. No other
timed or reference run shared the machine, but for part of its spec check
between one and four single-threaded ngspice runs of the step study and
the second figures of the core's page ran on cores 2 to 5. The run ended
with SIGNOFF PASS after 2330 s, 38.8 minutes, and make reported no error.
Each stage's time is read from a time stamp on every line of its output.

.. list-table:: Stages
   :header-rows: 1

   * - stage
     - what runs
     - seconds
   * - build
     - netlist writer, device cells in KLayout and layout in Magic, for
       mixer_core and the four range cells
     - 11
   * - tests
     - ``tclsh tests/all.tcl``, 773 cases, of which the layout tests'
       KLayout, Magic and make runs take most
     - 85
   * - signoff
     - ``signoff run signoff/mixer.toml``, the spec check 2234 s, with drc
       (33 s), lvs (8 s) and pex (8 s) of the five cells alongside it
     - 2234
   * - whole run
     -
     - 2330

The spec check's runs took these times on average, with both cores busy,
each from the time stamp of its command file to that of its post
script's output. They add up to 4408 s, which the two cores shared. The
compression bench takes half of the stage.

.. list-table:: Spec check by bench
   :header-rows: 1

   * - bench
     - runs
     - seconds a run
     - seconds in all
   * - conv
     - 7
     - 27
     - 192
   * - compression
     - 7
     - 301
     - 2105
   * - idle
     - 47
     - 13
     - 625
   * - twotone
     - 7
     - 200
     - 1401
   * - match
     - 7
     - 12
     - 84

The timed run of commit ``5f20d3c``, with the match bench an AC analysis,
took 2539 s while ``make reference`` ran on the other six cores, with
4741 s in the spec check's runs. Its compression runs took 336 s each and
its match runs under 1 s.

The timed run before this issue, on commit ``092e3aa`` with no other run
on the machine, took 524 s in all, with a spec check of 434 s. The same
conv and idle runs took 28.7 s and 13.9 s there.

Wire resistance
---------------

Since commit ``536ad0a`` sign-off extracts the core with its wire
resistance and runs KLU at a relative pivot threshold of 1e-2 (the core's
page, section Wire resistance). The timed ``.ci/run`` on a clean clone of
commit ``3015768`` under ``taskset -c 0,1``, with no other sign-off or
reference run on the machine, ended with SIGNOFF PASS after 3471 s, 57.9
minutes, with 823 tests passed and a spec check of 3306 s. For 25 s of it,
characterisation runs of under a second each held cores 6 and 7. That is
13 minutes over the 45 that we budget, and 2.1 minutes under the 60 of CI.
The pending list can't hold this, since its rows come from the locked
list, so it stands here until a lever or a smaller tail brings it back.

.. list-table:: Spec check by bench, with wire resistance
   :header-rows: 1

   * - bench
     - runs
     - seconds a run
     - seconds in all
     - against capacitance only
   * - conv
     - 7
     - 43
     - 306
     - 27 s a run
   * - compression
     - 7
     - 424
     - 2972
     - 301 s a run
   * - idle
     - 47
     - 18
     - 875
     - 13 s a run
   * - twotone
     - 7
     - 279
     - 1959
     - 200 s a run
   * - match
     - 7
     - 16
     - 116
     - 12 s a run

The last column is from the timed run of commit ``d1e27e6`` above. The
runs add up to 6228 s against 4408 s then, 41 % more. Part of that may be
the machine, so we ran the compression bench at tt both ways at one time,
``signoff sim`` with ``--samples 0 -j 1`` on a clone of commit ``3015768``,
one on core 0 and one on core 1, while six other cores ran other work. The
ngspice run took 325 s with capacitance only and 425 s with wire
resistance, 31 % more. The study below, at ``pivrel=1`` and three runs at
once, had put the cost at 2 to 5 %, which these two runs do not bear out.

Runs of the compression bench at tt on the extracted core gave the cost of
the wire resistance and of the tail's finger count. Each is ``signoff sim``
of the bench with ``--samples 0 -j 2`` on two cores of its own, at
``pivrel=1``, three at once while a timed run held two other cores, on a
clone of commit ``a58e63a`` whose drawable rule let the tail's finger
width up to 50 um. The area is the cell's bounding box from ``signoff run
--only drc,lvs``, which passed for each.

.. list-table:: Compression at tt against the tail's fingers
   :header-rows: 1

   * - tail
     - area
     - capacitance only
     - with wire resistance
   * - 34 fingers of 10 um
     - 4442.3 um2
     - 377 s
     - 385 s
   * - 17 fingers of 20 um
     - 5605.5 um2
     -
     - 300 s
   * - 8 fingers of 42.5 um
     - 8222.7 um2
     - 234 s
     - 245 s

In that study the wire resistance added 2 to 5 % to the run, against 31 %
in the paired runs above. Fewer, wider fingers would save up to a third of
it, but the kit's PCell library gives sg13_hv_nmos a greatest width of
10 um (``nmosHV_maxW`` in its technology file), the SG13G2 Process
Specification (section 2.4) gives the HV NMOS's figures for widths of 0.3
to 10 um, and ``drawable-kit-mos`` in ``tests/drawable.test`` holds the
drawable rule's finger widths to it. We therefore did not widen the rule. A
tail of wider fingers would also grow the core, since the mirror's row
sets its height.

Tail of 17 fingers
------------------

Since commit ``b6f45c4`` the tail has 17 fingers of 10 um at the same
current, with the reference and the RF bias source at half their width
(the core's page, section Tail of 17 fingers). Under the same load, one
compression run at tt took 276 s with 17 fingers against 409 s with 34,
each ``signoff sim`` on core 2 while cores 3 to 5 each ran one other
ngspice run. A tail of 12 fingers took 274 s, no less.

The timed ``.ci/run`` on a clean clone of commit ``b6f45c4`` under
``taskset -c 0,1`` ended with SIGNOFF PASS after 2851 s, 47.5 minutes,
with 891 tests passed and one listed miss, and a spec check of 2670 s.
For about 3 minutes of its start, unit tests of the characterisation ran
on cores 6 and 7. That is 10.4 minutes less than with 34 fingers, but
still 2.5 minutes over the 45 that we budget.

.. list-table:: Spec check by bench, 17 tail fingers, with wire resistance
   :header-rows: 1

   * - bench
     - runs
     - seconds a run
     - seconds in all
     - with 34 fingers
   * - conv
     - 7
     - 32
     - 224
     - 43 s a run
   * - compression
     - 7
     - 315
     - 2206
     - 424 s a run
   * - idle
     - 47
     - 16
     - 791
     - 18 s a run
   * - twotone
     - 7
     - 239
     - 1677
     - 279 s a run
   * - match
     - 7
     - 13
     - 92
     - 16 s a run

The runs add up to 4990 s against 6228 s, 20 % less.

The timed ``.ci/run`` on a clean clone of commit ``57bf157``, whose code is
that of ``b6f45c4`` with the characterisation's tests added, ran with
nothing else on the machine. It ended with SIGNOFF PASS after 2684 s,
44.7 minutes, with 916 tests passed and one listed miss, a spec check of
2514 s and figures equal to those of the run of ``b6f45c4`` to every
digit. Its runs took 29 s a run for conv, 14 s for idle, 315 s for
compression, 216 s for twotone and 11 s for match, 4679 s in all. That is
within the 45 minutes that we budget, by 0.3 minutes. The run of
``b6f45c4`` took 167 s more, which we put down to the runs beside it
without having measured their share. The levers of the section
Budget left below, the compression bench's LO-alone transient over a
5 ns record and the two-tone bench's two levels in one transient, would
save about 2 minutes each by the estimate there. Neither is taken yet, and
the noise bench of a later issue will need one of them.

Spec stage
----------

The spec stage runs each bench on the extracted core at every corner, and
idle also at the 40 mismatch samples of the lo_leakage_mc row. The
transient benches resample their raw vectors onto a 0.5 ps grid with
ngspice's ``interpolate()`` at ``polydegree = 3``, and every record holds
whole periods of every tone. The records stand in one table of
``benches/dft.tcl``, which ``tests/dft.test`` holds the decks to.
compression and twotone run one transient for each level of the table,
and compression one more with the LO alone first.

.. list-table:: Benches of the spec stage
   :header-rows: 1

   * - bench
     - settle
     - record
     - maximum step
     - method
     - runs
     - transients a run
   * - conv
     - 3 ns
     - 40 ns
     - 2 ps
     - trap
     - 7
     - 1
   * - idle
     - 3 ns
     - 5 ns
     - 0.5 ps
     - gear
     - 47
     - 1
   * - compression
     - 3 ns
     - 40 ns
     - 1 ps
     - trap
     - 7
     - 7
   * - twotone
     - 20 ns
     - 40 ns
     - 0.5 ps
     - gear
     - 7
     - 2
   * - match
     - 3 ns
     - 10 ns
     - 1 ps
     - trap
     - 7
     - 1

Reference run
-------------

``make reference`` runs outside CI. It runs conv, idle, compression,
twotone and match at every corner and conv and idle also at two mismatch
samples at tt, once as the benches stand and once with the decks that
``benches/reference.tcl`` writes from them: gear, a 0.5 ps maximum step
and a 20 ns settle before a 40 ns record. Then it prints each figure
beside the other and fails when one is missing or beyond its bound. Two
samples are the fewest that ``signoff sim`` runs. compression, twotone and
match are compared at the corners only, since no row of theirs draws
samples.

.. list-table:: Bounds of the reference run
   :header-rows: 1

   * - figure
     - bound
   * - gain_db
     - 0.03 dB
   * - if_bw_ghz
     - 0.03 GHz
   * - power_gain_db
     - 0.03 dB
   * - idd_ma
     - 0.001 mA
   * - lo_leak_dbm
     - 0.2 dB
   * - p1db_dbm
     - 0.05 dB
   * - vce_max_v, vce_min_v, vbc_max_v
     - 0.002 V
   * - iip3_dbm
     - 0.1 dB
   * - rf_rl_db
     - 0.05 dB

The output below is ``make reference JOBS=6`` on a clean clone of commit
``3a1b1de`` under ``taskset -c 2-7``, with no timed run beside it. It took
3032 s, 50.5 minutes. Its benches are those of the timed run above. 83 of
the 87 figures are within their bounds. The four beyond are
compression's voltages at the hot corners: vce_max_v, vce_min_v and
vbc_max_v at fast_hot, 2.3 to 3.0 mV off, and vce_min_v at tt_hot, 2.2 mV
off. The bench's 3 ns settle leaves the npn13G2's self-heating unsettled
at the hot corners, and since V_CE is now read up to -8 dBm, where the
quad dissipates most, the miss that the run of commit ``5f20d3c`` showed
at fast_hot, 2.2 mV, has grown to 3.0 mV. At slow_cold, the hbt_vce row's
worst corner, the bench reads 0.02 mV over its reference, and the row has
0.09 V of margin. The misses stay listed in ``signoff/pending`` as
``gonmix:miss:reference_vce_hot``. A 10 ns compression settle would cost
about 3 minutes of the budget below. The other largest differences are
0.0098 dB of gain at tt_cold, 0.0073 dB of power gain at slow_hot,
0.0054 GHz of bandwidth, 0.0004 mA of supply current at slow_cold,
0.020 dB of leakage at tt_cold, 0.018 dB of P1dB at fast_hot and
0.0008 dB of return loss at slow_cold.

twotone runs gear at 0.5 ps after 20 ns, the reference's record and
method, so the two read the same figures and the reference run finds no
error of twotone's own record. The settle and step studies under Levers
are what hold that record.

::

    bench       place        figure               fast    reference  difference  bound  verdict
    conv        tt           gain_db           12.3759        12.37     +0.0059   0.03  within
    conv        tt           if_bw_ghz         2.69434       2.6994     -0.0051   0.03  within
    conv        tt           power_gain_db     -1.20712     -1.20615     -0.0010   0.03  within
    idle        tt           idd_ma            3.58555      3.58547     +0.0001  0.001  within
    idle        tt           lo_leak_dbm      -87.6281     -87.6274     -0.0007    0.2  within
    compression tt           p1db_dbm         -9.61042     -9.60908     -0.0013   0.05  within
    compression tt           vce_max_v         1.00548      1.00629     -0.0008  0.002  within
    compression tt           vce_min_v       0.0719281    0.0732729     -0.0013  0.002  within
    compression tt           vbc_max_v        0.730024     0.728837     +0.0012  0.002  within
    twotone     tt           iip3_dbm        -0.791713    -0.791713     +0.0000    0.1  within
    match       tt           rf_rl_db          11.3555      11.3553     +0.0002   0.05  within
    conv        tt_cold      gain_db           13.0556      13.0458     +0.0098   0.03  within
    conv        tt_cold      if_bw_ghz         2.70564      2.71098     -0.0053   0.03  within
    conv        tt_cold      power_gain_db    -0.415991    -0.418906     +0.0029   0.03  within
    idle        tt_cold      idd_ma            3.58626      3.58639     -0.0001  0.001  within
    idle        tt_cold      lo_leak_dbm      -88.4807     -88.4604     -0.0203    0.2  within
    compression tt_cold      p1db_dbm         -10.5526     -10.5531     +0.0005   0.05  within
    compression tt_cold      vce_max_v         1.06467      1.06453     +0.0001  0.002  within
    compression tt_cold      vce_min_v       0.0667919    0.0674286     -0.0006  0.002  within
    compression tt_cold      vbc_max_v        0.789913     0.789389     +0.0005  0.002  within
    twotone     tt_cold      iip3_dbm         -1.98932     -1.98932     +0.0000    0.1  within
    match       tt_cold      rf_rl_db          11.5145      11.5142     +0.0003   0.05  within
    conv        tt_hot       gain_db           11.4133      11.4063     +0.0070   0.03  within
    conv        tt_hot       if_bw_ghz         2.65121      2.65584     -0.0046   0.03  within
    conv        tt_hot       power_gain_db      -2.3094     -2.31034     +0.0009   0.03  within
    idle        tt_hot       idd_ma            3.58511      3.58505     +0.0001  0.001  within
    idle        tt_hot       lo_leak_dbm      -86.8594     -86.8478     -0.0116    0.2  within
    compression tt_hot       p1db_dbm         -8.52863     -8.53652     +0.0079   0.05  within
    compression tt_hot       vce_max_v        0.921257     0.922735     -0.0015  0.002  within
    compression tt_hot       vce_min_v       0.0798688    0.0820645     -0.0022  0.002  beyond
    compression tt_hot       vbc_max_v         0.63473     0.632741     +0.0020  0.002  within
    twotone     tt_hot       iip3_dbm         0.818937     0.818937     +0.0000    0.1  within
    match       tt_hot       rf_rl_db          11.1735      11.1732     +0.0003   0.05  within
    conv        slow_cold    gain_db           13.0501      13.0435     +0.0066   0.03  within
    conv        slow_cold    if_bw_ghz         2.49548      2.49988     -0.0044   0.03  within
    conv        slow_cold    power_gain_db     -0.28884    -0.287839     -0.0010   0.03  within
    idle        slow_cold    idd_ma            3.48237      3.48272     -0.0004  0.001  within
    idle        slow_cold    lo_leak_dbm      -85.8748     -85.8734     -0.0014    0.2  within
    compression slow_cold    p1db_dbm         -10.1311      -10.138     +0.0069   0.05  within
    compression slow_cold    vce_max_v          1.1097      1.10968     +0.0000  0.002  within
    compression slow_cold    vce_min_v        0.094675    0.0951945     -0.0005  0.002  within
    compression slow_cold    vbc_max_v         0.77411     0.773698     +0.0004  0.002  within
    twotone     slow_cold    iip3_dbm         -1.79948     -1.79948     +0.0000    0.1  within
    match       slow_cold    rf_rl_db          10.9675      10.9667     +0.0008   0.05  within
    conv        slow_hot     gain_db           11.2985       11.299     -0.0005   0.03  within
    conv        slow_hot     if_bw_ghz         2.46009      2.46369     -0.0036   0.03  within
    conv        slow_hot     power_gain_db     -2.27644     -2.26914     -0.0073   0.03  within
    idle        slow_hot     idd_ma            3.44607      3.44618     -0.0001  0.001  within
    idle        slow_hot     lo_leak_dbm      -85.4921     -85.4858     -0.0063    0.2  within
    compression slow_hot     p1db_dbm         -8.09494     -8.09593     +0.0010   0.05  within
    compression slow_hot     vce_max_v         1.05998      1.05989     +0.0001  0.002  within
    compression slow_hot     vce_min_v         0.20489     0.205758     -0.0009  0.002  within
    compression slow_hot     vbc_max_v        0.526685     0.525908     +0.0008  0.002  within
    twotone     slow_hot     iip3_dbm         0.948356     0.948356     +0.0000    0.1  within
    match       slow_hot     rf_rl_db          10.7555       10.755     +0.0005   0.05  within
    conv        fast_cold    gain_db           13.1081       13.099     +0.0091   0.03  within
    conv        fast_cold    if_bw_ghz         2.95983       2.9652     -0.0054   0.03  within
    conv        fast_cold    power_gain_db    -0.532221    -0.535483     +0.0033   0.03  within
    idle        fast_cold    idd_ma            3.67534      3.67549     -0.0002  0.001  within
    idle        fast_cold    lo_leak_dbm      -89.3857     -89.3959     +0.0102    0.2  within
    compression fast_cold    p1db_dbm         -11.1755     -11.1623     -0.0132   0.05  within
    compression fast_cold    vce_max_v         1.03782      1.03743     +0.0004  0.002  within
    compression fast_cold    vce_min_v       0.0628084     0.063364     -0.0006  0.002  within
    compression fast_cold    vbc_max_v        0.783475     0.783227     +0.0002  0.002  within
    twotone     fast_cold    iip3_dbm         -4.36463     -4.36463     +0.0000    0.1  within
    match       fast_cold    rf_rl_db          12.1072      12.1064     +0.0008   0.05  within
    conv        fast_hot     gain_db           11.3966      11.3902     +0.0064   0.03  within
    conv        fast_hot     if_bw_ghz         2.89379      2.89886     -0.0051   0.03  within
    conv        fast_hot     power_gain_db     -2.51631     -2.51718     +0.0009   0.03  within
    idle        fast_hot     idd_ma            3.66676      3.66669     +0.0001  0.001  within
    idle        fast_hot     lo_leak_dbm       -88.847     -88.8487     +0.0017    0.2  within
    compression fast_hot     p1db_dbm         -8.91476     -8.93232     +0.0176   0.05  within
    compression fast_hot     vce_max_v        0.843518     0.846544     -0.0030  0.002  beyond
    compression fast_hot     vce_min_v       0.0300508    0.0326697     -0.0026  0.002  beyond
    compression fast_hot     vbc_max_v        0.670206     0.667868     +0.0023  0.002  beyond
    twotone     fast_hot     iip3_dbm        0.0342069    0.0342069     +0.0000    0.1  within
    match       fast_hot     rf_rl_db          11.6066      11.6061     +0.0005   0.05  within
    conv        tt_sample_1  gain_db           12.3937      12.3853     +0.0084   0.03  within
    conv        tt_sample_1  if_bw_ghz         2.66716      2.67258     -0.0054   0.03  within
    conv        tt_sample_1  power_gain_db     -1.10517     -1.10685     +0.0017   0.03  within
    idle        tt_sample_1  idd_ma            3.55509      3.55501     +0.0001  0.001  within
    idle        tt_sample_1  lo_leak_dbm        -54.54     -54.5366     -0.0034    0.2  within
    conv        tt_sample_2  gain_db           12.3848      12.3792     +0.0056   0.03  within
    conv        tt_sample_2  if_bw_ghz         2.65371      2.65833     -0.0046   0.03  within
    conv        tt_sample_2  power_gain_db     -1.14437     -1.14337     -0.0010   0.03  within
    idle        tt_sample_2  idd_ma            3.62973      3.62964     +0.0001  0.001  within
    idle        tt_sample_2  lo_leak_dbm      -67.6591     -67.6561     -0.0030    0.2  within
    reference: 4 of 87 figures beyond their bounds

The mismatch statistic of the lo_leakage_mc row is compared as the
statistic of its 40 samples, because a changed instance list changes every
sample's draw. The core's page gives it with the run that made it.

Levers
------

The benches use the KLU solver. On one idle run of the extracted core at tt,
KLU took 80.9 s and ngspice's default sparse solver 117.9 s, with the same
idd_ma (3.58917 mA) and lo_leak_dbm (-90.5092 dBm). That is ``bash
doc/runs/klu.sh`` on a clone of commit ``59fdd40``, whose idle bench ran gear
at a 1 ps maximum step over 50 ns, after its whole sign-off run, each
solver pinned to a core of its own while a timed run held two others.

The maximum steps and methods of conv and idle come from the runs below.
Each is ``bash doc/runs/steps.sh`` on ``make reference JOBS=4`` on a clean
clone of commit ``242c732``, whose reference settled for 10 ns. The script
runs one of its fast runs again with another tran line and method, one
core a run while five others ran the same way. The reference column is
that reference run's figure at the same place.

.. list-table:: conv at tt and at the first mismatch sample
   :header-rows: 1

   * - place
     - method and maximum step
     - gain_db
     - if_bw_ghz
     - seconds
   * - tt
     - trap, 3 ps
     - 12.3962
     - 2.68552
     - 16.5
   * - tt
     - trap, 2.5 ps
     - 12.3840
     - 2.69070
     - 20.1
   * - tt
     - trap, 2 ps (the bench)
     - 12.3759
     - 2.69434
     - 22.3
   * - tt
     - trap, 1 ps
     - 12.3673
     - 2.69961
     - 34.9
   * - tt
     - gear, 3 ps
     - 12.3934
     - 2.64752
     - 18.0
   * - tt
     - gear, 2 ps
     - 12.3906
     - 2.67512
     - 22.7
   * - tt
     - reference
     - 12.3702
     - 2.69924
     -
   * - tt_sample_1
     - trap, 3 ps
     - 12.4148
     - 2.65842
     - 16.6
   * - tt_sample_1
     - trap, 2.5 ps
     - 12.4025
     - 2.66360
     - 19.3
   * - tt_sample_1
     - trap, 2 ps (the bench)
     - 12.3937
     - 2.66716
     -
   * - tt_sample_1
     - reference
     - 12.3852
     - 2.67269
     -

Trap at 3 ps reads the gain up to 0.030 dB high, at the bound, and 2 ps
keeps it within 0.0099 dB at every corner of the reference run. 1 ps comes
within 0.003 dB at tt, for 1.6 times the run time. The bench's row at
tt_sample_1 is the reference run's fast figure, which the step study did
not run again. Gear at the
same steps reads the bandwidth 0.024 to 0.052 GHz low, so conv takes trap
at 2 ps.

.. list-table:: idle at slow_cold and tt
   :header-rows: 1

   * - place
     - method, maximum step and settle
     - idd_ma
     - lo_leak_dbm
     - seconds
   * - slow_cold
     - trap, 1 ps, 3 ns
     - 3.47906
     - -85.8645
     - 8.9
   * - slow_cold
     - trap, 0.5 ps, 3 ns
     - 3.48392
     - -85.9462
     - 14.8
   * - slow_cold
     - trap, 0.25 ps, 3 ns
     - 3.48474
     - -85.9404
     - 25.6
   * - slow_cold
     - gear, 0.5 ps, 3 ns (the bench)
     - 3.48237
     - -85.8748
     - 14.5
   * - slow_cold
     - gear, 0.5 ps, 10 ns
     - 3.48243
     - -85.8720
     - 28.5
   * - slow_cold
     - gear, 0.25 ps, 3 ns
     - 3.48283
     - -85.9320
     - 26.9
   * - slow_cold
     - reference
     - 3.48264
     - -85.8699
     -
   * - tt
     - trap, 2 ps, 3 ns
     - 3.58553
     - -87.2509
     - 4.8
   * - tt
     - trap, 1 ps, 3 ns
     - 3.58542
     - -87.6227
     - 9.0
   * - tt
     - reference
     - 3.58547
     - -87.6278
     -

At tt trap at 2 ps reads the leakage 0.38 dB high, past its bound, and
1 ps holds both figures. The reference run of commit ``75b7407``, whose
idle ran trap at 1 ps after a 5 ns settle, read the supply current 1.8 to
3.6 uA under the reference at the three cold corners and held every other
figure. At finer steps trap and gear settle on currents about 2 uA apart,
and none of the trap steps that we ran holds the 1 uA bound against the
reference's gear. A 10 ns settle changes the current by 0.06 uA, so the
settle is not the cause. idle therefore takes gear at the reference's
0.5 ps step, with the 3 ns settle that the architecture (section Benches
and measurements) gives as enough for the bias and the IF common mode.

The tail mirror is now 34 fingers of 10 um in place of 68 of 5 um, and the
RF pair four units a side in place of one transistor. We did not time the
mirror change apart from the bench change.

The compression bench runs trap at 1 ps, the largest step that design
review case U2 allows. At tt a run of its deck at 0.5 ps with gear after a
10 ns settle read P1dB -9.45096 dBm and V_CE 0.977098 V, where the bench
reads -9.45051 dBm and 0.977007 V. That run was ``signoff sim`` of the
deck with its tran and option lines changed, on the tree of commit
``0d99f4c``, with the post script's ``reference`` record of that commit.

The match bench reads the phase of the input current against the pin
voltage, which the step moves. The table below is ``bash doc/runs/steps.sh
match tt NAME 'tran 0.5p 13n 3n STEP' METHOD`` after ``make reference
JOBS=6`` on a clean clone of commit ``3a1b1de``, four runs at once on
cores 2 to 7 while the timed run held cores 0 and 1. The reference column
is that reference run's figure at tt.

.. list-table:: match at tt, step and method
   :header-rows: 1

   * - method and maximum step
     - rf_rl_db
     - cin_side_ff
     - seconds
   * - trap, 2 ps
     - 11.3085
     - 76.30
     - 6.4
   * - trap, 1 ps (the bench)
     - 11.3555
     - 75.83
     - 11.2
   * - trap, 0.5 ps
     - 11.3669
     - 75.72
     - 20.3
   * - gear, 0.5 ps
     - 11.3556
     - 75.83
     - 20.4
   * - reference
     - 11.3553
     -
     -

Trap at 2 ps reads the return loss 0.047 dB under the reference, through
0.5 fF of input capacitance, and 1 ps comes within 0.0002 dB, so match
takes trap at 1 ps. Trap at 0.5 ps reads 0.011 dB above the reference,
still well within the bound.

The two-tone bench reads IM3 lines some 58 dB under the fundamentals, and
those are more sensitive to the step and to the settle than the gain. The
runs below are ``signoff sim`` of the two-tone deck with ``--samples 0``,
each with its tran and option lines changed, on the circuit and post
script of commit ``0d99f4c``. The first table was run before that commit
moved the bench from trap at 1 ps to gear at 0.5 ps. The runs shared the
machine with others, so their times are left out. The first table is at
tt.

.. list-table:: twotone at tt, step and method
   :header-rows: 1

   * - method, maximum step and settle
     - iip3_dbm
     - im3_slope
   * - trap, 2 ps, 3 ns
     - -0.5415
     - 3.0125
   * - trap, 1 ps, 3 ns
     - -0.9352
     - 2.9174
   * - trap, 1 ps, 10 ns
     - -0.9161
     - 2.9290
   * - trap, 0.5 ps, 3 ns
     - -0.8853
     - 2.9579
   * - gear, 0.5 ps, 3 ns
     - -0.8109
     - 2.9630
   * - gear, 0.5 ps, 10 ns
     - -0.7888
     - 2.9635

Trap reads IIP3 0.15 dB under gear at 1 ps and still 0.10 dB under at
0.5 ps, so twotone takes gear at 0.5 ps, as idle does. With gear at
0.5 ps, ``make reference`` on commit ``0d99f4c`` then read IIP3 0.13 dB
under its 10 ns reference at tt_hot and 0.12 dB under at tt_cold, past the
0.1 dB bound. The cause is the npn13G2's self-heating. The kit's model
gives a quad device of Nx = 4 a thermal resistance of 3.26 kohm and
1.60 pF, a time constant of 5.2 ns, and the LO changes each quad device's
dissipation when it starts. The second table is gear at 0.5 ps at tt_hot
and tt_cold with the settle changed. The 3 ns rows are the timed run of
commit ``97e58ec``, whose two-tone bench is that of ``0d99f4c``, and the
10 ns rows the reference run of commit ``0d99f4c``.

.. list-table:: twotone at tt_hot and tt_cold, settle
   :header-rows: 1

   * - settle
     - iip3_dbm at tt_hot
     - iip3_dbm at tt_cold
   * - 3 ns
     - 0.6461
     - -2.0957
   * - 5 ns
     - 0.7053
     - -2.0077
   * - 6 ns
     - 0.6976
     - -2.0049
   * - 10 ns
     - 0.7745
     - -1.9800
   * - 20 ns
     - 0.8189
     -
   * - 30 ns
     - 0.8250
     -

From 20 to 30 ns of settle IIP3 moves by 0.006 dB, and from 3 to 20 ns by
0.173 dB. twotone therefore settles for 20 ns, four thermal time constants,
and the reference run does too for every bench.

Budget left
-----------

Before the wire resistance, the timed run of commit ``d1e27e6`` took 38.8
minutes of the 45 that we budget, so 6.2 minutes were left. The timed run
of commit ``57bf157`` (section Tail of 17 fingers) leaves 0.3 minutes. The transient match bench added 84 s of runs, about 0.7 minutes
on two cores. The run before, of commit ``5f20d3c``, took 42.3 minutes
while six reference runs shared the machine, so most of the difference
between the two is the load beside them and not the benches. The noise
bench of a later issue needs about 2 minutes for seven runs of one short
transient. The levers below are not taken yet.

.. list-table:: Levers on the spec check
   :header-rows: 1

   * - lever
     - saves, on 2 cores
   * - the compression bench's LO-alone transient over a 5 ns record, as
       idle reads, in place of 40 ns
     - about 2.3 minutes
   * - the two-tone bench's two levels in one transient, with one thermal
       settle and 3 ns after the change of level
     - about 1.7 minutes
   * - the compression levels without -8 dBm, which would leave P1dB as a
       lower bound at slow_hot, tt_hot and fast_hot, and V_CE short of the
       top of the sweep that the hbt_vce row names, so it is no lever now
     - about 2.8 minutes

The noise issue can take the noise bench's 2 minutes from what is left.
The run of commit ``5f20d3c``, with six reference runs beside it, took
3.5 minutes longer than this one, so a timed run under such a load leaves
less.
