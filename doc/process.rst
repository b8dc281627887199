Process file
============

``designs/process/sg13g2.process`` holds the figures of the three devices
that the mixer uses, npn13G2, rppd and sg13_hv_nmos, as the kit's ngspice
models give them. The theory step, which a later issue builds, is to size
from it, so that its predictions come from this kit and not from textbook
constants. ``bin/gonmix characterise``
writes it, and ``make process``, which ``make check`` runs, writes it again
under ``build/process/`` and compares the two to the printed digit.

Runs
----

The command reads the processes of the locked limits' corners, with the
model sections that each names, and runs every deck of ``characterise/``
at each process and at -40, 27 and 125 C, adding any other temperature
that a locked corner takes. That is three processes at three temperatures
and six decks, 54 runs of ngspice on one thread each, in parallel up to
the count given with ``-j``, each in a folder of its own under
``build/characterise/``. The whole set took 6 s on two cores in ``make
process`` on commit ``a420307``. A
run whose log holds an error line stops the command with the deck and
that line, and no file is written.

.. list-table:: Decks
   :header-rows: 1

   * - deck
     - what it runs
     - figures
   * - ``npn_gummel``
     - V_BE from 0.4 to 1.0 V at V_CB = 0, Nx 1, 2, 4 and 8
     - I_S and n from 0.5 to 0.65 V, beta and IC07 at 0.7 V, V_BE at
       100 uA per emitter
   * - ``npn_output``
     - V_CE from 0.5 to 1.5 V at V_BE = 0.7 V
     - the Early voltage from the slope between 0.7 and 1.1 V, at 0.9 V
   * - ``npn_flyback``
     - base current with the collector open
     - r_e from the slope of V_CE between 100 and 200 uA per emitter
   * - ``npn_ac``
     - AC at 1 and 40 GHz at V_CE = 1.2 V for V_BE from 0.6 to 1.1 V
     - f_T from abs(h21) at 40 GHz, the collector current of its peak,
       C_je and C_jc from y11 and y12 at 1 GHz and V_BE = 0.6 V, r_b from
       the input resistance at 40 GHz at the reference current less r_e
   * - ``rppd``
     - widths of 0.5 to 4 um and lengths of 1 to 8 um at 0.1 V
     - the sheet resistance, the width delta and the head resistance
   * - ``hv_nmos``
     - widths of 1, 2.5, 5 and 10 um at L = 1 and 2 um
     - V_th by the steepest slope at V_DS = 0.1 V, the current factor and
       lambda at 0.3 V of overdrive and V_DS = 1 V

The file also records the drawable range of each device from the kit's
PCell technology file and the conditions of every figure. The npn13G2's
self-heating stays on, as the benches have it. The rppd temperature
coefficients come from the three temperatures at each process.

Figures
-------

The figures at tt and 27 C, from the committed file, which ``bin/gonmix
characterise -j 2`` wrote on commit ``a420307`` and ``make process`` wrote
again unchanged in the timed ``.ci/run`` of commit ``57bf157``.

.. list-table:: npn13G2 at tt and 27 C
   :header-rows: 1

   * - figure
     - Nx = 1
     - Nx = 4
   * - I_S
     - 1.2072e-17 A
     - 4.8256e-17 A
   * - beta at V_BE = 0.7 V
     - 722.08
     - 722.21
   * - V_BE at 100 uA per emitter
     - 0.79023 V
     - 0.7901 V
   * - Early voltage
     - 151.39 V
     - 144.67 V
   * - r_e
     - 25.133 ohm
     - 6.2775 ohm
   * - r_b
     - 42.959 ohm
     - 11.512 ohm
   * - C_je, C_jc
     - 2.6808 fF, 1.7558 fF
     - 10.358 fF, 7.023 fF
   * - f_T peak, at I_C
     - 352.85 GHz at 2.5842 mA
     - 353.34 GHz at 10.796 mA

The rppd sheet resistance is 260 ohm at tt, 286 ohm at ss and 234 ohm at
ff, at 27 C. Its temperature coefficients are 170 ppm/K and 0.4 ppm/K2, and
those of the heads -950 ppm/K. The width delta reads 12 nm, where the
specification gives 6 nm. The sg13_hv_nmos of 10 um by 1 um has V_th
0.72023 V, a current factor of 173.62 uA/V2 and lambda 0.063036 /V at tt and
27 C.

Checks
------

``tests/characterise.test`` holds the committed file to the SG13G2 Process
Specification, whose rows it reads from
``tests/fixtures/sg13g2_process_spec.txt``, to hand calculations and to
second simulations of ``tests/cases/characterise_second.spice``, each at tt
and 27 C.

.. list-table:: Comparisons
   :header-rows: 1

   * - figure
     - against
     - within
   * - rppd of 2 um by 4 um
     - 260 ohm x squares + two heads of 35 ohm um, by hand (553.4 ohm)
     - 2 %
   * - beta, IC07, rppd sheet resistance
     - the specification's least and greatest
     -
   * - rppd temperature coefficients
     - the specification's TC1, TC2 and head TC
     - 10, 25 and 10 %
   * - I_S of Nx = 4
     - four times that of Nx = 1, and the model card's 4.81e-17 x Nx / 4
     - 5 and 2 %
   * - f_T peak of Nx = 4
     - 250 to 400 GHz and the specification's 300 GHz least, and g_m over
       2 pi C_in at 1 GHz near the peak
     - 15 %
   * - V_BE at the reference current
     - n V_T ln(I / I_S) by hand
     - 5 mV
   * - C_je and C_jc
     - the model card's depletion capacitances at the same bias, by hand
     - 5 %
   * - r_e
     - the model card's re
     - 15 %
   * - r_b
     - the input resistance at 60 GHz less r_e
     - 15 %
   * - Early voltage
     - the local slope of a 50 mV sweep at 0.9 V
     - 5 %
   * - V_th
     - the specification's bounds of short and long channel devices
     -
   * - lambda
     - the AC output conductance at 1 kHz
     - 5 %
   * - current factor
     - the drain current at 0.4 V of overdrive
     - 15 %

The slow corner must be slower than the fast one, with a higher rppd sheet
resistance and a lower npn13G2 I_S at every temperature and emitter count.
The command refuses to write a file where either has the wrong sense.

Findings
--------

Under the specification's conditions for the Early voltage, a fixed base
current at V_CE = 0.9 V plus or minus 0.2 V, the model's avalanche current
feeds back through beta and the figure reads about 15 V. At a fixed V_BE of
0.7 V it reads 151 V against the specification's 150 V, so the file takes
it at a fixed V_BE. At 125 C it reads about 20 V at the same V_BE, where
the collector current is 35 times that at 27 C.

With the self-heating on, ngspice's AC output conductance of the npn13G2 at
1 kHz is 2.7 times lower than the slope of its DC curve. With
``selft=0`` the two agree. An AC or noise analysis of the mixer therefore
misses the thermal part of r_o.

The flyback slope falls from 42 to 25 ohm between 20 and 200 uA of base
current, because the two junctions' difference moves with it, so r_e reads
about 12 % under the card's re. r_b reads 43 ohm for Nx = 1, under half of
the card's rbx + rbi of 108 ohm. We have not separated how much of that is
the base charge's modulation of rbi and how much the extrinsic base
capacitances at 40 GHz. Both are figures of their method, and the
conditions in the file name the method.
