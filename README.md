# gonmix

gonmix is a Tcl tool that turns a mixer specification into the smallest
inductorless Gilbert cell on IHP SG13G2 that meets it, and proves the result
in ngspice, DRC, LVS and extraction. The first block is `mixer_core`, a 24 GHz
double-balanced downconverter on a 3.3 V supply. Its specification is
`signoff/mixer.limits.toml`, and the open items are listed in
`signoff/pending`.

The first cut is sized by hand in `designs/mixer/sizes.tcl`. The sizing engine
starts with `bin/gonmix characterise`, which fills the process file
`designs/process/sg13g2.process` from short ngspice runs of the kit's devices
(see the document titled "Process file"). Theory and search come with later
issues.

## Set-up

gonmix needs tclsh 8.6 with tcllib, ngspice 45, KLayout with the kit's PCells,
Magic, netgen and the IHP SG13G2 kit under `$PDK_ROOT`. It also needs the
machine's sign-off command `signoff`, which judges DRC, LVS, extraction and
every row of the specification on the extracted netlist. Only a last line of
`SIGNOFF PASS` from `signoff run signoff/mixer.toml` is signed off. `SIGNOFF
OPEN` means that everything that failed is listed in `signoff/pending`. The
rows of that list whose key starts with `gonmix:` are the project's own.
They name the parts of the specification that are not built yet and the
misses of our own cases, which signoff does not judge, so signoff can pass
while they stand. No release is cut while the list holds a row.

## Commands

| command | what it does | time on 2 cores |
|---|---|---|
| `make design` | builds the views from the sizes: the netlist `cells/mixer_core.spice` and the layout `build/layout/mixer_core.gds`, and the range cells of the drawable rule under `build/mixer_range_*/` (`make build` is the same) | 11 s |
| `make process` | `bin/gonmix characterise -j 2` into `build/process/`, then a diff against the committed process file | 6 s |
| `make test` | the Tcl unit tests, `tclsh tests/all.tcl`, whose last line is `N passed, N failed` | 85 s |
| `make signoff` | `signoff run signoff/mixer.toml` on the views as built | 43 min |
| `make check` | exactly what CI runs: the build, `make process`, the unit tests, the whole `signoff run signoff/mixer.toml`, then `signoff/pending` | 45 min |
| `make reference` | outside CI: conv, idle, compression, twotone and match at every corner, and conv and idle at two mismatch samples, as they stand and at the reference's step, method and record, each figure beside the other within its bound (see the CI budget) | 51 min with `JOBS=6` on 6 cores |
| `make view SIZES=FILE CELL=NAME FOLDER=FOLDER` | one cell's netlist and layout from a sizes file, in `FOLDER/NAME.spice` and `FOLDER/NAME.gds`, as `make design` draws the core and each range cell | 3 s |
| `make clean` | removes `build/` | |

CI runs `.ci/run`, which installs what is missing, runs with an empty HOME and
calls `make check`. The times of `make check` and `make signoff` come from
the timed `.ci/run` of commit `57bf157`, with no other run beside it, those of the build and the tests from the timed `.ci/run` of commit
`d1e27e6`, and the time of `make reference` from `make reference JOBS=6` on
commit `3a1b1de`, all in the document titled "CI budget". The time of `make
process` is that of one run on two cores of the tree that added it.

A build writes both views of a cell beside the last ones, as `NAME.new.spice`
and `NAME.new.gds`, and moves them into place only once Magic has drawn the
layout with no problem in its feedback list. A size that either step refuses
leaves the last views, and the committed netlist in `cells/`, as they were.
Magic's problems are printed with their place in um.

## Quick checks after a change

After a change of sizes or layout, these take seconds where the whole
sign-off takes more than half an hour. The times are those of one run of
each on two cores, on the tree that added this table, with six cells.

| command | what it checks | time |
|---|---|---|
| `make design` | the views of the core and the range cells build | 11 s |
| `signoff run signoff/mixer.toml --only drc,lvs` | DRC and LVS of every cell | 13 s |
| `signoff sim signoff/mixer.toml conv --schematic --corner slow_hot` | the conversion gain and IF bandwidth at the gain's worst corner, on the schematic | 11 s |

## Environment

The Makefile sets what the tools need, so that `make` alone works.

| variable | value | used by |
|---|---|---|
| `PDK_ROOT` | `/opt/pdk` unless set | KLayout, Magic, the tests |
| `PDK` | `ihp-sg13g2` | ngspice's kit set-up |
| `PYTHON_EXE` | `/opt/eda/bin/python3` unless set | the kit's KLayout scripts |
| `TCLLIBPATH` | the tree's `lib/` | any tclsh that loads the `gonmix` package |
| `KLAYOUT_PATH` | `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout` | the device script |

The tests, the netlist writer and the device script find `lib/` from their
own path, so they also run outside make once `PDK_ROOT` is set. The device
script also needs `KLAYOUT_PATH`, which the Makefile sets to
`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`, since KLayout loads the kit's
PCells from there when it starts. Without the kit, the tests that need it
are skipped and the runner counts one failure that names what is missing.

```
export PDK_ROOT=/opt/pdk
tclsh tests/all.tcl                      # every test file
tclsh tests/all.tcl -file sizes.test     # one file
tclsh lib/gonmix/netlist.tcl designs/mixer/sizes.tcl /tmp/mixer_core.spice
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/devices.py \
    -rd sizes=designs/mixer/sizes.tcl -rd output=/tmp/devices.gds
```

## Layout of the tree

| folder | holds |
|---|---|
| `designs/mixer/` | the sizes of the core |
| `designs/process/` | the process file that `bin/gonmix characterise` writes |
| `bin/` | the `gonmix` command |
| `characterise/` | the ngspice decks of `gonmix characterise` |
| `lib/gonmix/` | the Tcl package, one file a step: the drawable rule, the sizes reader, the netlist writer, the characterisation |
| `cells/` | the netlist written from the sizes |
| `layout/` | the device script (KLayout) and the core's layout script (Magic) |
| `benches/` | the ngspice benches, their post script, and the deck writer, comparison and configuration of the reference run |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the Tcl unit tests, with our inputs in `tests/cases/`, among them the sizes files of the range cells, and rows of the kit's process specification in `tests/fixtures/` |
| `doc/` | the design review, the CI budget, the core's figures and the process file's page, with the configurations and scripts of the runs behind them in `doc/runs/` |
