CI budget
=========

CI must end within 60 minutes on a 2-core machine, and we budget 45. We time
``.ci/run`` on a clean clone under ``taskset -c 0,1``, which holds it to two
cores of this machine, with an empty HOME as CI has it.

Timed run
---------

The run below is ``.ci/run`` on a clean clone of commit ``092e3aa`` under
``taskset -c 0,1``, with no other run on the machine and no locale set in
its environment. It ended with exit status 0 and SIGNOFF OPEN after 524 s,
8.7 minutes. Each stage's time is read from a time stamp on every line of
its output.

.. list-table:: Stages
   :header-rows: 1

   * - stage
     - what runs
     - seconds
   * - build
     - netlist writer, device cells in KLayout and layout in Magic, for
       mixer_core and the four range cells
     - 14
   * - tests
     - ``tclsh tests/all.tcl``, 465 cases, of which the layout tests'
       KLayout, Magic and make runs take most
     - 76
   * - signoff
     - ``signoff run signoff/mixer.toml``, the spec check 434 s, with drc
       (15 s), lvs (28 s) and pex (28 s) of the five cells alongside it
     - 434
   * - whole run
     -
     - 524

The spec check took 1919 s on commit ``7710adb`` and 2194 s on commit
``dae838e``, the last two timed runs before the benches were shortened. The
434 s are 23 % of the first and 20 % of the second. Its 54 transients took
28.7 s a conv run and 13.9 s an idle run on average, with both cores busy,
where the 50 ns transients of ``dae838e`` took about 81 s each.

Spec stage
----------

The spec stage runs each bench on the extracted core at every corner, and
idle also at the 40 mismatch samples of the lo_leakage_mc row. Both benches
resample their raw vectors onto a 0.5 ps grid with ngspice's
``interpolate()`` at ``polydegree = 3``, and both records hold whole
periods of every tone. The records stand in one table of
``benches/dft.tcl``, which ``tests/dft.test`` holds the decks to.

.. list-table:: Benches of the spec stage
   :header-rows: 1

   * - bench
     - settle
     - record
     - maximum step
     - method
     - runs
   * - conv
     - 3 ns
     - 40 ns
     - 2 ps
     - trap
     - 7
   * - idle
     - 3 ns
     - 5 ns
     - 0.5 ps
     - gear
     - 47

Reference run
-------------

``make reference`` runs outside CI. It runs conv and idle at every corner
and at two mismatch samples at tt, once as the benches stand and once with
the decks that ``benches/reference.tcl`` writes from them: gear, a 0.5 ps
maximum step and the old 10 ns settle before a 40 ns record. Then it prints
each figure beside the other and fails when one is missing or beyond its
bound. Two samples are the fewest that ``signoff sim`` runs.

.. list-table:: Bounds of the reference run
   :header-rows: 1

   * - figure
     - bound
   * - gain_db
     - 0.03 dB
   * - if_bw_ghz
     - 0.03 GHz
   * - idd_ma
     - 0.001 mA
   * - lo_leak_dbm
     - 0.2 dB

The output below is ``make reference JOBS=4`` on a clean clone of commit
``242c732`` under ``taskset -c 4,5,6,7``, which took 578 s while a timed
``.ci/run`` and a schematic run held the other four cores. The benches of
that commit are those of the timed run above. All 36 figures are within
their bounds. The largest differences are 0.0099 dB of gain at tt_cold,
0.0055 GHz of bandwidth, 0.0003 mA of supply current at slow_cold and
0.0092 dB of leakage at tt_cold.

::

    bench  place        figure               fast    reference  difference  bound  verdict
    conv   tt           gain_db           12.3759      12.3702     +0.0057   0.03  within
    conv   tt           if_bw_ghz         2.69434      2.69924     -0.0049   0.03  within
    idle   tt           idd_ma            3.58555      3.58547     +0.0001  0.001  within
    idle   tt           lo_leak_dbm      -87.6281     -87.6278     -0.0003    0.2  within
    conv   tt_cold      gain_db           13.0556      13.0457     +0.0099   0.03  within
    conv   tt_cold      if_bw_ghz         2.70564      2.71103     -0.0054   0.03  within
    idle   tt_cold      idd_ma            3.58626      3.58638     -0.0001  0.001  within
    idle   tt_cold      lo_leak_dbm      -88.4807     -88.4715     -0.0092    0.2  within
    conv   tt_hot       gain_db           11.4133      11.4063     +0.0070   0.03  within
    conv   tt_hot       if_bw_ghz         2.65121      2.65583     -0.0046   0.03  within
    idle   tt_hot       idd_ma            3.58511      3.58504     +0.0001  0.001  within
    idle   tt_hot       lo_leak_dbm      -86.8594     -86.8519     -0.0075    0.2  within
    conv   slow_cold    gain_db           13.0501      13.0436     +0.0065   0.03  within
    conv   slow_cold    if_bw_ghz         2.49548      2.49986     -0.0044   0.03  within
    idle   slow_cold    idd_ma            3.48237      3.48264     -0.0003  0.001  within
    idle   slow_cold    lo_leak_dbm      -85.8748     -85.8699     -0.0049    0.2  within
    conv   slow_hot     gain_db           11.2985      11.2991     -0.0006   0.03  within
    conv   slow_hot     if_bw_ghz         2.46009      2.46364     -0.0035   0.03  within
    idle   slow_hot     idd_ma            3.44607      3.44613     -0.0001  0.001  within
    idle   slow_hot     lo_leak_dbm      -85.4921     -85.4881     -0.0040    0.2  within
    conv   fast_cold    gain_db           13.1081       13.099     +0.0091   0.03  within
    conv   fast_cold    if_bw_ghz         2.95983      2.96534     -0.0055   0.03  within
    idle   fast_cold    idd_ma            3.67534      3.67549     -0.0002  0.001  within
    idle   fast_cold    lo_leak_dbm      -89.3857      -89.387     +0.0013    0.2  within
    conv   fast_hot     gain_db           11.3966      11.3903     +0.0063   0.03  within
    conv   fast_hot     if_bw_ghz         2.89379      2.89884     -0.0050   0.03  within
    idle   fast_hot     idd_ma            3.66676      3.66669     +0.0001  0.001  within
    idle   fast_hot     lo_leak_dbm       -88.847     -88.8442     -0.0028    0.2  within
    conv   tt_sample_1  gain_db           12.3937      12.3852     +0.0085   0.03  within
    conv   tt_sample_1  if_bw_ghz         2.66716      2.67269     -0.0055   0.03  within
    idle   tt_sample_1  idd_ma            3.55509      3.55501     +0.0001  0.001  within
    idle   tt_sample_1  lo_leak_dbm        -54.54     -54.5367     -0.0033    0.2  within
    conv   tt_sample_2  gain_db           12.3848      12.3793     +0.0055   0.03  within
    conv   tt_sample_2  if_bw_ghz         2.65371      2.65834     -0.0046   0.03  within
    idle   tt_sample_2  idd_ma            3.62973      3.62964     +0.0001  0.001  within
    idle   tt_sample_2  lo_leak_dbm      -67.6591     -67.6568     -0.0023    0.2  within
    reference: all 36 figures within their bounds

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

The maximum steps and methods come from the runs below. Each is ``bash
doc/runs/steps.sh`` on the reference run of commit ``242c732`` above, which
runs one of its fast runs again with another tran line and method, one
core a run while five others ran the same way. The reference column is the
reference run's figure at the same place.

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

Budget left
-----------

The next issue adds the compression, two-tone and match benches, and a
later one the noise bench. The compression bench runs about eight steps at
each of seven corners, each step a 40 ns record after a short settle at a
maximum step of 1 ps or less (design review, case U2). conv at 1 ps took
34.9 s on one core in the step study above, and a run on two busy cores
takes about 1.3 times as long as on one free core, so the 56 steps are
about 21 minutes on two cores. Seven two-tone runs like conv add
about 2 minutes, the match bench is an AC analysis of seconds, and seven
noise runs of one short transient each add about 2 minutes.

.. list-table:: Budget on 2 cores
   :header-rows: 1

   * - part
     - minutes
   * - build and tests, as timed
     - 1.5
   * - signoff, as timed
     - 7.2
   * - compression, 56 steps
     - about 21
   * - two-tone, match and noise
     - about 4
   * - total
     - about 34

That leaves about 11 minutes under the 45 that we budget. The compression
bench is the part to watch.
