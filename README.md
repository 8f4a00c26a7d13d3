# cuasize

`cuasize` sizes `scrfi_rx`, an always-on wake receiver for the SKY130 process, and builds it.
The receiver takes on-off keyed carrier bursts from a face-to-face capacitive coupler (the
self-synchronised single-carrier RF interconnect, SCRFI) and turns them into a 3.3 V logic
signal WAKE: a bias resistor, a complementary peak detector, a comparator against a replica and
an output buffer, all built from the kit's 3.3 V thick-oxide devices.

From the design inputs (`designs/scrfi_rx.toml`) and the specification
(`signoff/scrfi_rx.limits.toml`) the tool writes the sizing, renders the SPICE netlist from
Jinja2 templates and writes the Magic Tcl that draws the layout. The machine's `signoff` command
judges the result. Today the sizing is the hand sizing of the design file; the equation layer
comes next.

## Set-up and use

```
make          # creates .venv, installs cuasize there, builds build/scrfi_rx/ (netlist, layout)
make test     # the project's own tests (pytest)
make signoff  # signoff run signoff/scrfi_rx.toml on what make built
```

`make` needs Python 3.11 or later with `venv`; it installs Jinja2, numpy and pytest from PyPI
into `.venv` once. Single steps: `make size`, `make netlist`, `make layout`; `make clean`
removes `build/`. CI runs `.ci/run`: set-up and build, tests, sign-off, each stage timed.

## Tools this project needs

- ngspice: the operating point in the tests; signoff's simulations.
- Magic: runs the layout Tcl (`magic -dnull -noconsole`) and writes GDS, LEF and the `.mag` cell.
- Netgen and KLayout: used by `signoff` for LVS and layout checks.
- `signoff`: the machine's sign-off command. Its last line decides: only `SIGNOFF PASS` is
  signed off; `SIGNOFF OPEN` means that everything that fails is listed on `signoff/pending`.
- The SKY130 kit `sky130A` in `$PDK_ROOT` (default `/opt/pdk`).

## Data flow

```
designs/scrfi_rx.toml ----------+
signoff/scrfi_rx.limits.toml ---+--> cuasize size --> build/scrfi_rx/sizing.json
                                                         |
              cuasize netlist (cuasize/templates/*.j2) <-+-> cuasize layout (cuasize/layout/)
                        |                                             |
          build/scrfi_rx/scrfi_rx.spice              build/scrfi_rx/layout.tcl --magic--> .mag .gds .lef
                        +----------------------+----------------------+
                                               v
                                signoff run signoff/scrfi_rx.toml
```

The templates and the layout generator read only `sizing.json`. A bad design file stops
`cuasize size` with `cuasize: error:` naming the file and key, exit code 2, and nothing written.

## Repository

```
README.md  Makefile  pyproject.toml  .ci/run
cuasize/             cli, design (inputs, limits), sizing, render, pending (open-list history), layout/
cuasize/templates/   scrfi_rx.spice.j2
designs/             scrfi_rx.toml: design inputs and hand sizing, with reasons
signoff/             scrfi_rx.toml, scrfi_rx.limits.toml (locked copy of the specification), pending
views/               scrfi_rx.lef (generated, committed)
docs/                documents
tests/               test_*.py, cases/ (inputs written for the tests)
build/               everything generated (ignored)
```

`signoff/pending` is the list of what is not met or not built yet. A row removed from it never
comes back; `tests/test_pending.py` checks the file's history (and fails on a shallow clone).

## Status

TBD by the lead
