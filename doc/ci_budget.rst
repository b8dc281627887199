CI budget
=========

CI must end within 60 minutes on a 2-core machine. We time ``.ci/run`` on a
clean clone under ``taskset -c 0,1``, which holds it to two cores of this
machine, with an empty HOME as CI has it.

Timed run
---------

The run below is ``.ci/run`` on a clean clone of commit ``7710adb``. It ended
with exit status 0 and SIGNOFF OPEN after 1939 s, 32.3 minutes.

.. list-table:: Stages
   :header-rows: 1

   * - stage
     - what runs
     - seconds
   * - build
     - netlist writer, device cells in KLayout, layout in Magic
     - 4
   * - tests
     - ``tclsh tests/all.tcl``, 102 cases
     - 16
   * - signoff
     - ``signoff run signoff/mixer.toml``, of which the spec check took
       1919 s, with drc (70 s), lvs and pex alongside it
     - 1919
   * - whole run
     -
     - 1939

The spec stage is seven conv runs, seven idle runs and 40 mismatch samples of
the idle bench. Each 50 ns transient of the extracted core took 62 to 72 s
with the two cores both busy. The drc check shared the two cores with the
first transients, so it reads 70 s here against 5 s alone.

Levers
------

The benches use the KLU solver, which cut one idle run at tt from 91 s to
57 s with the same figures. The tail mirror extracts as 68
single-finger devices, each a PSP instance, and a tail of 34 fingers of
10 um ran one idle transient in 72 s against 91 s without KLU. The next
issue adds about eight compression steps at seven corners, a two-tone bench
and a match bench, about 60 more transients, which does not fit in the 28
minutes left at this rate. That issue has to shorten the runs, for example
with a tail of fewer and wider fingers, and renew this table.
