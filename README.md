# gatedsampling

gatedsampling is a SKY130 standard-cell library for studying how pulsed, precharged flip-flops capture single-event transients. Its two central cells are the dual-sampling flip-flop gs_dsff_1 and its semidynamic single-sampler peer gs_sdff_1. Both are compared with the kit's sky130_fd_sc_hd__dfxtp_1 after extraction, under injected collected charge and with skewed inverters ahead of them. The supporting cells are drawn in the library's own row template so that they abut and route in a dense block.

This release holds the row template, its first cells, both flip-flops and the SET study that compares them with dfxtp_1.

| cell | function | sites | area (um2) |
|---|---|---|---|
| gs_inv_1 | balanced inverter, Y = !A | 3 | 4.7952 |
| gs_tap | well and substrate ties | 1 | 1.5984 |
| gs_fill_1 | filler | 1 | 1.5984 |
| gs_sdff_1 | semidynamic D flip-flop, rising edge | 32 | 51.1488 |
| gs_dsff_1 | dual-sampling D flip-flop, rising edge, SET-filtering | 54 | 86.3136 |

The template is described in `doc/template.rst`, each cell in `doc/cells/`, the SET study in `doc/study/set.rst`, and the open findings of the design review in `doc/design_review.rst`.

## Tools

You need Magic, netgen, ngspice, KLayout's Python module, Tcl 8.6 and GNU Make, with the sky130A PDK under `$PDK_ROOT`. The project also needs the `signoff` command, which judges what the build produces. Only its last line SIGNOFF PASS means that the library is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Building

```
make
```

builds every cell, then runs the SET benches dsff_set, sdff_set and dfxtp_set at their CI grid under `signoff sim` and writes the SET report `build/doc/study/set.rst` from their error maps. Each cell is drawn by Magic in its own run folder under `build/run/`, and the finished GDS and LEF are written to `build/gds/` and `build/lef/`. `make -j` builds the cells in parallel, and `make cells` builds the cells alone.

```
make -j study
```

runs the full SET study: every struck node of gs_dsff_1, gs_sdff_1 and sky130_fd_sc_hd__dfxtp_1, with the grid and the variables that restrict it described in `doc/study/set.rst`. It takes many core-hours.

```
make test
```

builds the cells, then runs the project's tests beside `signoff run signoff/gatedsampling.toml` over the whole library, so that `make -j test` shares the cores between them. Each phase (cells, tests and signoff) prints its ngspice runs, wall time and CPU time, and the pending list and a summary of the phases come at the end. The command fails when a test or signoff fails. `.ci/run` installs what the build uses and calls this command.

## Layout

| folder | holds |
|---|---|
| `tech/` | template numbers, site LEF, Magic procedures, GDS and LEF finishing steps |
| `cells/CELL/` | `layout.tcl`, the schematic `CELL.spice` and the functional model `CELL.v` |
| `benches/` | ngspice benches and SET bench commands that signoff runs |
| `study/` | SET error-map engine, study jobs, pictures and report |
| `signoff/` | configuration, the specification's limits and the pending list |
| `views/lef/` | committed LEF, compared with the built one on every run |
| `doc/` | user guide, template, design review, cell notes and the SET report |
| `tests/` | tcltest suites, cases and the list of known misses |

Built files (GDS, extracted netlists, waveforms) are never committed.
