# Fujis

Fujis sizes two-stage SKY130 op-amps with indirect feedback compensation, after "Indirect Feedback Compensation of CMOS Op-Amps" (Saxena and Baker), and proves each answer on a real block that is drawn, extracted and signed off. Its first block, `opamp_ifc`, is the amplifier that forces equal voltages on the PTAT core of an on-die temperature monitor. The sizer, the verification against ngspice and the kit's gm/ID tables and Pelgrom coefficients come from the `fujis` Tcl package in `tcl/`. The same sizer sizes `ptat_core`, the weak-inversion PTAT core that the amplifier drives, which is judged on its schematic until its layout is drawn. A rival design, `opamp_miller`, is sized to the same specification with Miller compensation and judged on its schematic.

## Set-up

You need the machine's EDA tools on `PATH` and the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`).

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and every specification row |
| ngspice 45 | benches and tests |
| Magic 8.3 | the layout generator of each block, `designs/NAME/layout.tcl` |
| Netgen, KLayout | called by `signoff` for LVS and DRC |
| tclsh 8.6 with tcltest 2.5 | the `fujis` package, the netlist writer, the reference-loop bench and the tests |
| GNU make | the two set-up commands |
| xschem 3.4 | netlisting the schematic and testbenches that `fujis::emit` writes |
| Python 3 with `venv` | CACE 2.13.0, installed by `.ci/run` into `build/venv` from the Python package index |
| OpenVAF | compiling the Verilog-A model |
| `$PYTHON_EXE` with the `klayout` module | the layout picture of the datasheet |

Two commands cover the project.

| Command | What it does |
|---|---|
| `make` | the main job: checks each netlist against its `sizing.tcl`, draws each layout into `build/gds` and `build/lef`, runs `signoff run` on every configuration in `signoff/`, then runs the command that wrote each committed sizing and checks that `fujis::size` still writes the same file. The committed `opamp_ifc` and `opamp_miller` sizings were written before the sizer's bounds, first cut and search were rewritten, and three values of the `opamp_ifc` sizing were then set by hand, so that last step fails for them until they are sized again (row `tests:make-size` of `signoff/pending`) |
| `make check` | the layout check, the tables, the mismatch step, every `signoff run`, `make verify`, `make cace` and the tests in `tests/`, failing when any of them fails |

`.ci/run` installs what it uses and runs `make check`, then prints `signoff/pending`. Every built file goes under `build/`.

Once `make tables` has built the tables, you can look up a device from the repository root.

```tcl
$ tclsh
% lappend auto_path tcl
% package require fujis
% fujis::lookup nfet_01v8 -L 1 -gmid 15 -corner tt -vds 0.9
```

## Sign-off

Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items that `signoff/pending` lists, and each row there gives the reason and the figure reached. That list is the one record of what is still unmet, and no release is cut while it holds a row. The limits themselves are locked in `signoff/opamp_ifc.limits.toml` and `signoff/ptat_core.limits.toml` and never change. `signoff/opamp_ifc.toml` adds the cell, the benches and the project's own rows. `signoff/ptat_core.toml` judges the core and its amplifier on their schematics, and its binding rows stay open until the core's layout exists.

## Repository

The user guide of the package is `doc/fujis.md`. The `opamp_ifc` user guide in `doc/opamp_ifc.md` gives the sizing, how it was reached and the sign-off figures, the `ptat_core` user guide in `doc/ptat_core.md` gives the core, its sign-off figures and the trim-error study, `doc/compensation.md` compares indirect and Miller compensation, and `doc/opamp_ifc_datasheet.md` is the block's datasheet.

| Path | Contents |
|---|---|
| `layout/` | the layout check in Magic Tcl and the layout picture in KLayout Python |
| `models/` | the Verilog-A model and its parameters at tt |
| `tcl/` | the `fujis` package (ngspice runner, tables, lookups, the mismatch step, the sizer, verification, the CACE run and the datasheet writer, with `make.tcl` for the make targets), the netlist writer `netlist.tcl` and the Magic Tcl layout library `layout.tcl` |
| `designs/NAME/` | one folder per block: `topology.tcl` (the terminals of every device), `sizing.tcl`, the netlist `NAME.spice` written from them, the layout generator `layout.tcl` and the block's `benches/` |
| `signoff/` | configurations, locked limits and the pending list |
| `lef/` | the committed LEF view |
| `doc/` | the user guides of the package, `opamp_ifc` and `ptat_core`, the amplifier's datasheet, the comparison of indirect and Miller compensation, and the design review table |
| `tests/` | tcltest files, run by `tests/all.tcl`, with their inputs in `tests/cases/NAME/` for each block and `tests/cases/fujis/` for the package |
