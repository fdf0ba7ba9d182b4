# coabias

coabias is a Python library of SKY130 layout primitives, and the bias blocks
of a differential cascode PA driver that are drawn from them. The first block
is `classd_bias`, the Class-D gate-bias generator of the common-source
transistors, after section II of "Integrated Bias Circuits of RF CMOS Cascode
Power Amplifier for Linearity Enhancement" (Koo, Na and Hong, IEEE
Transactions on Microwave Theory and Techniques, 2012).

Netlists and testbenches are written from Jinja2 templates and simulated by
ngspice on the kit's models. Layouts are painted by the project's own Python,
which writes Magic Tcl; no kit device generator is called and no kit cell is
copied.

## 1. Commands

Two commands do all set-up on a fresh machine, from a clean clone.

| Command     | What it does                                                              |
|-------------|---------------------------------------------------------------------------|
| `make`      | makes a virtual environment in build/venv, then writes every schematic, bench and layout into build/, the classd_bias schematic and its benches among them |
| `make test` | runs `make`, the unit tests, `signoff run` on every configuration in signoff/, prints the IMD3 sidebands and improve_db of classd_bias at each locked combination, and prints signoff/pending |

`make sizes` runs the sizing generator of classd_bias, which rewrites the
committed file coabias/blocks/classd_bias_sizes.toml and its figure in
doc/figures. Neither `make` nor `make test` rewrites them; a unit test checks
that a fresh run gives the committed sizes.

`make test` fails when a unit test fails that is not listed in tests/misses,
when the structural layout check finds a violation (`make check-layout` runs
it alone), or when a sign-off run ends in SIGNOFF FAIL or SIGNOFF ERROR. CI runs
`.ci/run`, which installs the system packages it needs and calls `make test`.

## 2. Sign-off

`signoff` is the project's sign-off tool. It runs DRC (the kit's KLayout
deck and Magic's full rules), LVS (Magic extraction, netgen), parasitic
extraction and the specification benches over the locked corners. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending with its reason.

The specification limits under signoff/ are copies of the locked files and
are never edited here. signoff/pending is the locked pending list narrowed to
what is still open.

## 3. Tools

The machine must carry the tools below on PATH. Python packages come from
PyPI into build/venv.

| Tool       | Used for                                              |
|------------|-------------------------------------------------------|
| Magic      | painting layouts from Tcl, GDS output, extraction     |
| netgen     | LVS, called by `signoff`                              |
| ngspice    | benches and characterisation                          |
| KLayout    | the kit's DRC deck, and the project's layout checks through the `klayout` Python module |
| signoff    | the project's sign-off tool                           |
| sky130A    | the process kit under $PDK_ROOT                       |

Every Python package that the project imports (Jinja2, NumPy, pytest with
pytest-xdist, which runs the unit tests on two cores, klayout, Matplotlib
for the figures of doc/) is served by the registry, so none is replaced.

## 4. Layout

| Path               | Contents                                                |
|--------------------|---------------------------------------------------------|
| coabias/layout/    | rule table, rectangles, Magic Tcl writer, primitives    |
| coabias/templates/ | Jinja2 templates of schematics and benches              |
| coabias/sim/       | batch ngspice runner, corner headers, and the loop-gain and crossing benches that sign-off runs as commands |
| coabias/post/      | bench post scripts: r_ratio and IMD3 by FFT, edge count, loop gain and phase margin, supply step, the ripple on VDD and its worst phase; extremes and three-sigma spread of VQ |
| coabias/sizing/    | transfer-curve coefficients, eq. (6), device sizing of classd_bias |
| coabias/blocks/    | generated sizes of classd_bias                          |
| coabias/checks/    | structural layout check (guard rings, dummies, deep n-well, LVTN over low-Vt gates); device set and bar multipliers of a block schematic |
| studies/           | study scripts whose results the docs quote, run as `build/venv/bin/python -m studies.NAME` |
| signoff/           | sign-off configurations, locked limits, pending list    |
| tests/             | unit tests; tests/misses lists failing cases kept in    |
| doc/               | datasheets (primitives, classd_bias, sizing) and the design review table |
