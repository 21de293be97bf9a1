# hopcoil

hopcoil sizes on-chip square spirals and LC tanks on SKY130. It evaluates the lumped physical model of a spiral (Greenhouse inductance, skin-effect series resistance, oxide and substrate branches) and picks the geometry with the best Q at a target inductance, by the genetic algorithm of its reference paper or by a brute-force grid. It then sizes the tank and devices of a 2.4 GHz NMOS cross-coupled VCO from that spiral and from ngspice characterisation of the kit's devices at every corner. Every schematic and layout is generated from the size file it writes, so a new sizing run rebuilds the whole cell. The VCO's top cell `hopcoil_vco` places its blocks between the two spirals, and its benches run on the extraction of that layout. A band-select FSM in Verilog calibrates the band code, and the `cal` bench runs it against the transistor VCO through ngspice's `d_cosim`.

## Set-up

You need a Debian machine with these tools on `PATH`, at the versions with which hopcoil was last run:

| Tool | Version |
|---|---|
| tclsh with tcllib | 8.6.16, tcllib 2.0 |
| GNU Make | 4.4.1 |
| Magic | 8.3.629 |
| xschem | 3.4.7 |
| ngspice, with its `vlnggen` script | 45 |
| Verilator and g++ | 5.046, 12.4.0 |
| Icarus Verilog (`iverilog`, `vvp`) | 13.0 |
| Netgen | 1.5.321 |
| KLayout, and `python3` with its `klayout` module | 0.30.8, Python 3.11.7 |
| OpenVAF (`openvaf`) | OpenVAF-reloaded, whose `--version` prints no number |
| gnuplot | 6.0 patchlevel 2 (`.ci/run` installs the Debian package `gnuplot-nox` where it is missing) |
| `signoff` | 1.6c |

The sky130A kit must lie in `$PDK_ROOT/sky130A`. Set the two variables before you build:

```
export PDK_ROOT=/opt/pdk PDK=sky130A
```

Every command of hopcoil and the Makefile read the kit from `PDK`, and `-kit` on the command line takes precedence. A kit that is missing, or that hopcoil has no reader for, stops the command before any work with a message that names it.

The `signoff` command is installed with the machine (`/usr/local/bin/signoff`), not with hopcoil. It reads the project's configuration in `signoff/hopcoil.toml` and compares the project's copy of the specification with the locked one in `../shared/lock`, so the clone must sit next to that folder. `.ci/run` installs the Debian packages that the flow needs (`tcl`, `tcllib`, `make`, `patch`, `g++`, and `gnuplot-nox` where `gnuplot` is missing) with `apt-get` where they are missing, and KLayout's Python module with `pip`, then runs `make`, `make test` and the whole sign-off. It needs nothing from your home folder.

In the CI run of 2026-12-26 on commit 9804ba3, on 8 cores, `make` took 262 s, `make test` took 550 s and `signoff run signoff/hopcoil.toml` took 1006 s, 1820 s in all. A 300-sample `cal` run shared the cores during its first twelve minutes, so `make` and `make test` ran slower than on a quiet machine (204 s and 377 s in the CI run on commit a79b3e0, before the views and the FSM repairs). `make test` ends with the line `N passed, N failed`, and it is green when no test failed. Cases that fail today are listed with their reasons in `tests/misses`, and they are printed but do not fail the run.

The sign-off ends with `SIGNOFF OPEN` today, with exit status 0. That verdict means that every check that failed is on the list in `signoff/pending`, so the block is not signed off. Only a last line of `SIGNOFF PASS` is signed off. The report is `build/signoff/hopcoil/report.json`, the figures of every bench at every corner are in `build/signoff/hopcoil/spec/values.csv`, and each tool's script, command line and log lie under `build/signoff/hopcoil/`.

### Your own spiral

`make` sizes the VCO's spiral into `build/sizes.tcl`, and every netlist and layout of the VCO is built from that file. To size a spiral of your own, give it a size file of its own with `-out`, so that the VCO's is left as it was:

```
bin/hopcoil spiral -inductance 3e-9 -max-side 150 -freq 5e9 -out my_spiral.tcl
bin/hopcoil model -sizes my_spiral.tcl
bin/hopcoil netlist -sizes my_spiral.tcl -out my_spiral.spice
```

`model` and `netlist` take the frequency of the size file unless you give `-freq`. `spiral` refuses a design frequency at which the best spiral has no positive Q or lies above its own self-resonance. To rebuild the VCO around another spiral instead, give the Makefile's variables, for example `make INDUCTANCE=6e-9 MAX_SIDE=200`. A change of `FREQ`, `INDUCTANCE`, `MAX_SIDE` or `PDK` rebuilds the size file and everything made from it.

Every size file ends with the line `# end of sizes`, and a file without it is refused as cut short. Each command checks its options and its output path before it starts, and `hopcoil COMMAND -help` lists its options with their defaults.

## Quick start

```
make          # size the default 7 nH spiral and the VCO's tank, netlist and draw them into build/
make test     # run every test; the last line is "N passed, N failed"
make paper    # write the paper's 8 nH study to build/paper.txt
make picture  # draw doc/hopcoil_vco.png from the built top cell
make crossings  # run the shortest benches at the crossings of the corner ranges into build/crossings/table.txt
make va-tables  # run the tune bench at every corner on the extraction and write the Verilog-A model's tables
make lef      # copy the LEF built from the top cell to views/hopcoil_vco.lef
make datasheet  # write doc/datasheet.rst and its plots from the last sign-off run (RUN=folder for another)
make cal-mc SAMPLES=300  # run the cal bench over mismatch samples at tt and 2.40 GHz on the extraction, outside CI
```

`make` writes `build/sizes.tcl`, the xschem netlists `build/spice/hopcoil_spiral.spice` and `build/spice/hopcoil_vco.spice`, the layouts `build/gds/hopcoil_spiral.gds`, `build/gds/hopcoil_vco.gds` and one `build/gds/hopcoil_vco_BLOCK.gds` for each block of the VCO (pair, tail, varactor, bank, fixcap, clamp, bias, buffer), the FSM's Verilator model `build/cosim/band_select.so`, the Verilog-A model `views/hopcoil_vco.va` compiled by OpenVAF into `build/veriloga/hopcoil_vco.osdi`, and the LEF of the top cell `build/lef/hopcoil_vco.lef`, which signoff holds equal to the committed `views/hopcoil_vco.lef`. Each layout is written to a temporary name and renamed only when it holds its cell. The block's datasheet is `doc/datasheet.rst`, and its views (xschem symbol, LEF and Verilog-A model) lie in `views/`. The user guide in `doc/user_guide.rst` explains the model, the choice of the default spiral and the figures of the last runs.

## Commands

| Command | Purpose |
|---|---|
| `bin/hopcoil spiral -inductance L -max-side S` | Size a spiral by the genetic optimiser (or `-method grid`) and write `build/sizes.tcl` |
| `bin/hopcoil tank` | Size the VCO's tank and devices from the spiral in the size file, print the predicted rows at every corner and write the `vco` block |
| `bin/hopcoil paper` | Run the reference paper's 8 nH study with both searches and print it beside the paper's Table 1 |
| `bin/hopcoil model` | Print the model of the spiral in the size file at one corner |
| `bin/hopcoil netlist` | Write that model as a SPICE subcircuit |
| `bin/hopcoil stack` | Print the kit values the model reads |
| `bin/hopcoil check-layout` | Rebuild the spiral, or both spirals of `hopcoil_vco`, from the GDS and compare them with the size file, their gap and mirror image, and check for closed loops and the keep-out around the spirals |
| `bin/hopcoil cosim-flags` | Print the Verilator parameters of the FSM from `rtl/band_select.tcl` |

The package loads with `package require hopcoil` in tclsh and in Magic once the repository root is on `auto_path`.

## Tools

hopcoil needs `tclsh` 8.6 with tcllib, Magic, xschem, ngspice with its `vlnggen` script, Verilator and g++, Icarus Verilog (`iverilog` and `vvp`), OpenVAF, gnuplot, Netgen, KLayout and `python3` with its `klayout` module, the sky130A kit under `$PDK_ROOT`, and the `signoff` command. `signoff run signoff/hopcoil.toml` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. Items that are not met yet are listed in `signoff/pending`. `.ci/run` builds everything, runs `make test` and the whole sign-off, writes the datasheet from that run into `build/datasheet/`, and prints that list.
