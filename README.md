# gonmix

gonmix is a Tcl tool that turns a mixer specification into the smallest
inductorless Gilbert cell on IHP SG13G2 that meets it, and proves the result
in ngspice, DRC, LVS and extraction. The first block is `mixer_core`, a 24 GHz
double-balanced downconverter on a 3.3 V supply. Its specification is
`signoff/mixer.limits.toml`, and the open items are listed in
`signoff/pending`.

The first cut is sized by hand in `designs/mixer/sizes.tcl`. The sizing engine
(`gonmix characterise`, theory and search) comes with later issues.

## Set-up

gonmix needs tclsh 8.6 with tcllib, ngspice 45, KLayout with the kit's PCells,
Magic, netgen and the IHP SG13G2 kit under `$PDK_ROOT`. It also needs the
machine's sign-off command `signoff`, which judges DRC, LVS, extraction and
every row of the specification on the extracted netlist. Only a last line of
`SIGNOFF PASS` from `signoff run signoff/mixer.toml` is signed off. `SIGNOFF
OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands cover the work.

| command | what it does |
|---|---|
| `make design` | builds the design's views from the sizes: the netlist `cells/mixer_core.spice` and the layout `build/layout/mixer_core.gds` |
| `make check` | the tests, exactly what CI runs: build, `tclsh tests/all.tcl`, the whole `signoff run signoff/mixer.toml`, then prints `signoff/pending` |

`make build` rebuilds every netlist and layout from source. CI runs `.ci/run`,
which installs what is missing and calls `make check`.

## Layout of the tree

| folder | holds |
|---|---|
| `designs/mixer/` | the sizes of the core |
| `lib/gonmix/` | the Tcl package, one file a step |
| `cells/` | the netlist written from the sizes |
| `layout/` | the device script (KLayout) and the core's layout script (Magic) |
| `benches/` | the ngspice benches and their post script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the Tcl unit tests, with our inputs in `tests/cases/` |
| `doc/` | the design review, the CI budget and the core's figures |
