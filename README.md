# hopcoil

hopcoil sizes on-chip square spirals and LC tanks on SKY130. It evaluates the lumped physical model of a spiral (Greenhouse inductance, skin-effect series resistance, oxide and substrate branches) and picks the geometry with the best Q at a target inductance, by the genetic algorithm of its reference paper or by a brute-force grid. Every schematic and layout is generated from the size file it writes, so a new sizing run rebuilds the whole cell. The sizes are proved on a trimmed 2.4 GHz LC VCO, which later releases add.

## Quick start

```
make        # size the default 4 nH spiral and draw it into build/
make test   # run every test; the last line is "N passed, N failed"
make paper  # write the paper's 8 nH study to build/paper.txt
```

`make` writes `build/sizes.tcl`, the xschem netlist `build/spice/hopcoil_spiral.spice` and the layout `build/gds/hopcoil_spiral.gds`. The user guide in `doc/user_guide.rst` explains the model, the choice of the default spiral and the figures of the last runs.

## Commands

| Command | Purpose |
|---|---|
| `bin/hopcoil spiral -inductance L -max-side S` | Size a spiral by the genetic optimiser (or `-method grid`) and write `build/sizes.tcl` |
| `bin/hopcoil paper` | Run the reference paper's 8 nH study with both searches and print it beside the paper's Table 1 |
| `bin/hopcoil model` | Print the model of the spiral in the size file at one corner |
| `bin/hopcoil netlist` | Write that model as a SPICE subcircuit |
| `bin/hopcoil stack` | Print the kit values the model reads |
| `bin/hopcoil check-layout` | Rebuild the spiral from its GDS and compare it with the size file |

The package loads with `package require hopcoil` in tclsh and in Magic once the repository root is on `auto_path`.

## Tools

hopcoil needs `tclsh` 8.6 with tcllib, Magic, xschem, ngspice, Netgen and KLayout, the sky130A kit under `$PDK_ROOT`, and the `signoff` command. `signoff run signoff/hopcoil.toml` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. Items that are not met yet are listed in `signoff/pending`. `.ci/run` builds everything, runs `make test` and the whole sign-off, and prints that list.
