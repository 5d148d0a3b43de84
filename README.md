# irtile

irtile is a small standard-cell library for the SkyWater SKY130 process (the sky130A kit under `$PDK_ROOT`), drawn in Python with gdstk. Its purpose is an 8-bit ripple-carry adder macro whose slices are the full-bridge full adder of "High Performance Bridge Style Full Adder Structure", built beside a macro of 28-transistor mirror adders, so that the two can be compared after extraction.

## Cells

Every cell sits in one row of 3.33 um on sites of 0.48 um (`irtile_site`) and is tapless. Devices are `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8` with L = 0.15 um.

| cell | function | width in sites | state |
|---|---|---|---|
| inv_2 | Y = !A | 3 | drawn |
| tap | ties the n-well to VPWR and the substrate to VGND | 1 | drawn |
| tie | HI = 1, LO = 0 | 3 | drawn |
| fill_1 | none | 1 | drawn |
| decap_6 | VPWR to VGND capacitance | 6 | drawn |
| fa_fb_1, fa_cfa_1, fa_fb_2, fa_hb_1, buf_4 | adders and buffer | | not drawn yet |

Each cell has a hand-written schematic `cells/NAME.spice`, which states the device sizes once, and a layout generator `irtile/cells/NAME.py`. Cells with logic also have a function model `cells/NAME.v` without delays. The row template is `irtile/template.py` and the design-rule table is `irtile/tech.py`.

## Tools

The project needs Python 3.11 with `venv`, GNU Make, and the machine's tools Magic, Netgen, KLayout and ngspice, and the sign-off command `signoff`. `signoff run signoff/irtile.toml` judges the library; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of open items, which `make` prints.

## Use

| command | does |
|---|---|
| `make` | installs the Python dependencies into `build/venv`, builds every view into `build/`, runs `signoff run` and prints `signoff/pending` |
| `make test` | installs the Python dependencies and runs pytest |
| `make views` | copies the built LEF into `lef/`, where it is committed |

Each stage prints its wall time. `.ci/run` installs what it needs and runs `make test` and then `make`.

## Views

| view | made by | committed |
|---|---|---|
| GDS | `python -m irtile.build`, into `build/gds/` | no |
| LEF and the site LEF | `python -m irtile.build`, into `build/lef/` | `lef/`, by `make views` |
| schematic | written by hand | `cells/NAME.spice` |
| function model | written by hand | `cells/NAME.v` |

The design review and the test or run that covers each of its findings are in `doc/design_review.rst`.
