# Clearswing

Clearswing is a multi-level differential current-mode logic (MDCML) cell library for IHP SG13G2. Every gate steers one tail current through a tree of npn13G2 differential pairs into a pair of rppd loads, after the scheme of the paper "Bipolar VLSI, an application for a high performance microcontroller". The cells are drawn with gdstk on one row template, from device bodies exported from the kit's SG13_dev PCells and a rule table read from the kit's own rule files.

## Getting started

On a fresh machine with the kit under `$PDK_ROOT`, two commands build and sign off the library.

```
make        # devices, layouts, LEF abstracts and Verilog models in build/
make test   # the unit tests, then signoff run signoff/clearswing.toml
```

`make` creates a virtual environment in `.venv` and installs the package with gdstk, numpy and pytest into it.

## Tools

| tool | used for |
|---|---|
| `signoff` | the sign-off of every cell: DRC, LVS, extraction, abstracts, logic and the specification |
| KLayout 0.30 | exporting the device bodies from the kit's PCells |
| Magic, Netgen, ngspice 45 | run by `signoff` for extraction, LVS and simulation |
| Python 3.11 | the generators and tests |

`signoff` is a tool the project needs and does not ship. Its last line is the verdict. Only a last line of SIGNOFF PASS means the library is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

## Make targets

| target | what it does |
|---|---|
| `devices` | sizes the rppd bodies on the kit's ngspice model, then exports npn13G2, rppd and ptap1 bodies with `klayout -zz` into build/devices |
| `gds` | draws each cell into build/gds |
| `lef` | writes each abstract from its layout into build/lef |
| `verilog` | writes each logic model into build/verilog |
| `extract` | writes the extracted netlists into build/extracted with `signoff extract` |
| `signoff` | runs the whole sign-off |
| `test` | runs the tests and the whole sign-off |

The LEF and Verilog views under `lef/` and `verilog/` are generated and committed. Copy them from build/ after a change, and the sign-off's rebuilt check compares them with fresh ones on every run.

## Layout of the repository

| folder | contents |
|---|---|
| clearswing | rule table, row template, drawing primitives, cell generators, abstract and model writers |
| cells | the hand-written CDL schematic of every cell |
| scripts | the KLayout device export |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review, stage times and cell notes |
| study | benches of studies that are not part of the sign-off |
| tests | unit tests, with our own inputs in tests/cases |
