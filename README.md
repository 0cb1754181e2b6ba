# Clearswing

Clearswing is a multi-level differential current-mode logic (MDCML) cell library for IHP SG13G2. Every gate steers one tail current through a tree of npn13G2 differential pairs into a pair of rppd loads, after the scheme of the paper "Bipolar VLSI, an application for a high performance microcontroller". The cells are drawn with gdstk on one row template, from device bodies exported from the kit's SG13_dev PCells and a rule table read from the kit's own rule files.

## Getting started

On a fresh machine with the kit under `$PDK_ROOT`, two commands build and sign off the library.

```
make        # devices, layouts, LEF abstracts, extraction, characterisation, Liberty and Verilog in build/
make test   # the unit tests, then signoff run signoff/clearswing.toml
```

`make` creates a virtual environment in `.venv` and installs the package with gdstk, numpy and pytest into it.

## Tools

| tool | used for |
|---|---|
| `signoff` | the sign-off of every cell: DRC, LVS, extraction, abstracts, logic and the specification |
| KLayout 0.30 | exporting the device bodies from the kit's PCells |
| ngspice 45 | sizing the resistors and characterising the cells, one thread a run |
| Magic, Netgen | run by `signoff` for extraction and LVS |
| Python 3.11 | the generators and tests |

`signoff` is a tool the project needs and does not ship. Its last line is the verdict. Only a last line of SIGNOFF PASS means the library is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

## Make targets

| target | what it does |
|---|---|
| `devices` | sizes the rppd bodies on the kit's ngspice model, splits the bias cell's rppd from its schematic into the segments that its layout draws, then exports npn13G2, rppd, ptap1 and the bias cell's cmim bodies with `klayout -zz` into build/devices |
| `gds` | draws each cell into build/gds |
| `lef` | writes each abstract from its layout into build/lef |
| `extract` | writes the extracted netlists into build/extracted with `signoff extract` |
| `characterise` | fits a linear model to the output impedance of the extracted csw_bias at each corner, simulates every arc of every cell on its extracted netlist with VBN fed from that model, at both corners into build/characterise, and solves the operating point of csw_bias itself |
| `lib` | writes build/lib/clearswing_typ.lib and clearswing_slow.lib from the characterisation |
| `verilog` | writes each logic model, with specify delays from the typical Liberty, into build/verilog |
| `tunits` | prints the T unit and the swing of each csw_buf option at both corners |
| `windows` | prints the output windows of each csw_ls option, derived from the characterisation at both corners |
| `sharing` | steps 64 of 128 tails on two csw_bias (the extracted one once it is built) on one VBN net, with their references 1% apart and a 10 mV VEE offset, at each corner's own supply and temperature, and fails where a load step fails. It solves operating points only at the conditions that no sharing row of the configuration reads, because `signoff run` judges the others, and fails where one of its own breaks a row's limit |
| `signoff` | runs the whole sign-off |
| `test` | runs the tests and the whole sign-off |

The LEF, Liberty and Verilog views under `lef/`, `lib/` and `verilog/` are generated and committed. Copy them from build/ after a change, and the sign-off's rebuilt check compares them with fresh ones on every run. The characterisation runs its ngspice processes side by side, one a core.

## Layout of the repository

| folder | contents |
|---|---|
| clearswing | rule table, row template, drawing primitives, the wiring router and schematic reader of the bias cell, sizing, the build command, characteriser and linear bias model, T-unit and window reports |
| clearswing/cells | one generator module per cell family and the list of families |
| clearswing/views | the LEF, Liberty and Verilog writers |
| clearswing/benches | the project's own benches: headroom, bias, startup, sharing and the test tails they share, and the ringing deck |
| lef, lib, verilog | the generated views |
| cells | the hand-written CDL schematic of every cell |
| scripts | the KLayout device export |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review, stage times, cell notes, bias cell, headroom, characterisation and T units |
| study | benches of studies that are not part of the sign-off |
| tests | unit tests, with our own inputs in tests/cases and the planted faults of the sign-off in tests/faults |

## Cell families

A family module in clearswing/cells is named after its cell (`csw_buf.py` draws csw_buf_50, csw_buf_100 and csw_buf_200) and provides:

| name | what it is |
|---|---|
| `draw(option, rules, devices)` | the layout of one tail current option on the row template, as a `Canvas` |
| `FUNCTIONS` | each output's function of the inputs, for the Verilog model and the characteriser |
| `WINDOWED` | optional, the outputs whose `levels` windows are derived per option by `make windows` |
| `SETTLE_SCALE` | optional, a factor on the least settling window of the characteriser after an edge of each listed input |
| `ANALOG` | for a family without logic (`BENCHED` in clearswing/cells/__init__.py), the outputs that carry a bias level, which the Verilog model leaves undriven |

A new family touches these files:

- its module in clearswing/cells, and its name in `FAMILIES` in clearswing/cells/__init__.py, which the Makefile, the build and the tests read
- one schematic for each option, cells/FAMILY_OPTION.cdl
- its [[cell]] entries in signoff/clearswing.toml, with the levels of every pin
- the regenerated views in lef/, lib/ and verilog/
