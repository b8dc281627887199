CI budget
=========

CI must end within 60 minutes on a 2-core machine, and we budget 45. We time
``.ci/run`` on a clean clone under ``taskset -c 0,1``, which holds it to two
cores of this machine, with an empty HOME as CI has it.

Timed run
---------

The run below is ``.ci/run`` on a clean clone of commit ``dae838e`` under
``taskset -c 0,1``. It ended with exit status 0 and SIGNOFF OPEN after
2261 s, 37.7 minutes. The machine's other cores were busy with the KLU runs
below and with the separate timing of the build and the tests, so the
figures may read somewhat high.

.. list-table:: Stages
   :header-rows: 1

   * - stage
     - what runs
     - seconds
   * - build
     - netlist writer, device cells in KLayout and layout in Magic, for
       mixer_core and the four range cells
     - 16
   * - tests
     - ``tclsh tests/all.tcl``, 295 cases, of which the layout tests' 14
       KLayout and make runs take most
     - 61
   * - signoff
     - ``signoff run signoff/mixer.toml``, the spec check 2194 s, with drc
       (16 s), lvs (88 s) and pex (88 s) of the five cells alongside it
     - 2184
   * - whole run
     -
     - 2261

The build and the tests were timed apart, with ``make build`` and ``make
test`` under ``taskset -c 4,5`` on a built clone of commit ``59fdd40``,
which has the same code, while the timed run went on. The signoff line is
the whole run less those two.

The spec stage is seven conv runs, seven idle runs and 40 mismatch samples of
the idle bench, 54 transients of 50 ns on the extracted core, about 81 s each
with both cores busy. The range cells add only their DRC, LVS and extraction,
because no bench instantiates them.

Levers
------

The benches use the KLU solver. On one idle run of the extracted core at tt,
KLU took 80.9 s and ngspice's default sparse solver 117.9 s, with the same
idd_ma (3.58917 mA) and lo_leak_dbm (-90.5092 dBm). That is ``bash
doc/runs/klu.sh`` on a clone of commit ``59fdd40`` after its whole sign-off
run, each solver pinned to a core of its own while the timed run held two
others.

The next issue adds about eight compression steps at seven corners, a
two-tone bench and a match bench, about 60 more transients. At 81 s each on
two cores that is about 40 minutes more, which does not fit in the 22
minutes left under 60. The runs must get shorter first, for example with a
short settle before the record, a shorter idle record, trapezoidal
integration where it holds, and a tail of fewer, wider fingers in place of
the 68 single-finger instances.
