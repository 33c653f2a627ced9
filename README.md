# Dicla

Dicla is a four-rail mixed-swing standard-cell library for SKY130, built on the QuadRail (3,2) counter of the series-regulated MAC paper. The logic stage of each cell runs between the outer rails Vd1 (1.8 V) and Vs1 (0 V), and its output buffer runs between the inner rails Vd2 and Vs2, so the nets between cells swing only from Vs2 to Vd2. The buffer PMOS sits in an n-well of its own, tied to Vd2. Every cell sits on the qr16 template (16 tracks of 0.34 um, a 0.46 um site), carries all four rails and both n-well bands, and so abuts any other cell.

Dicla is also the Rust kit that builds the library. It compiles each cell from a stick source into GDS and LEF with its own grid maze router, and checks what the PDK's DRC and LVS cannot see: that a four-rail cell keeps the template's rails, straps and well edges, that its pins sit on tracks and can be reached by a router, and that every well is tapped and tied to the net the template names. The cells are signed off by the machine's `signoff` command, configured in `signoff/dicla.toml`.

## Commands

| command | what it does |
|---|---|
| `make library` | builds the kit (`cargo build --release`), builds every cell that has a stick source into `build/gds/` and `build/lef/`, and writes the site LEF `build/lef/qr16.lef` |
| `make test` | runs the kit's tests (`cargo test --release`), then `make library`, then `signoff run signoff/dicla.toml`, and prints `signoff/pending` |

The committed LEF in `lef/` is generated: after a change to a template or a stick source, `make views` copies `build/lef/` over it, and the change is committed with the source. signoff's rebuilt check fails while the two differ.

Each stage prints its wall time. `JOBS` sets the cargo jobs and test threads (2 by default). CI runs `.ci/run`, which checks for the tools below, installs the ones that Debian serves, and runs `make test` within 60 minutes.

## Tools

| tool | used for |
|---|---|
| Rust (cargo) | the kit, on gds21 and lef21 3.0.0-pre.2 |
| sky130A under `$PDK_ROOT` | device models, rules and the sky130_fd_sc_hd cells |
| ngspice 45 | benches and characterisation |
| Magic, Netgen, KLayout | extraction, LVS and DRC, run by `signoff` |
| OpenROAD | the routed block, and reading our LEF back in tests |
| `signoff` | sign-off of the library |

Magic, OpenROAD and `signoff` are not Debian packages and must be on the machine. Where ngspice, Netgen or KLayout is missing, `.ci/run` installs Debian's package, which can be older than the machine's own build (Debian 13 serves ngspice 44.2 and netgen-lvs 1.5.133).

The library is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which is not a sign-off.

## LEF writing

lef21 3.0.0-pre.2 writes `MACRO name ;` and `SITE name ;` with a semicolon after the name, and OpenROAD's `read_lef` refuses both. We therefore write LEF with a small writer of our own and read every LEF, ours included, with lef21. A test in `crates/dicla-geom/tests/lef.rs` writes a LEF, reads it back with lef21 and has OpenROAD read it.

## Repository

| path | holds |
|---|---|
| `Cargo.toml`, `crates/` | the kit |
| `templates/` | the qr16 template and the sky130_fd_sc_hd template |
| `cells/NAME/` | schematic (`NAME.spice`), stick source (`NAME.stick`) and Verilog model (`NAME.v`) of each cell |
| `lef/`, `lib/`, `verilog/` | committed generated views |
| `benches/` | SPICE benches for the inner rails, levels, energy and taps |
| `block/` | the routed 4x4 compressor-tree block |
| `signoff/` | `dicla.toml` and `pending` |
| `doc/` | template, inner rails, stick format, energy study, design review and datasheets |
| `tests/cases/`, `tests/fixtures/`, `tests/faults/` | inputs we write, files taken from elsewhere, and fault patches |
| `scripts/` | the stage timer used by the Makefile and CI |
| `Makefile`, `.ci/run` | the two commands and CI |
