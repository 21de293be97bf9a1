# hopcoil

hopcoil sizes on-chip square spirals and LC tanks on SKY130. It evaluates the lumped physical model of a spiral (Greenhouse inductance, skin-effect series resistance, oxide and substrate branches) and picks the geometry with the best Q at a target inductance, by the genetic algorithm of its reference paper or by a brute-force grid. It then sizes the tank and devices of a 2.4 GHz NMOS cross-coupled VCO from that spiral and from ngspice characterisation of the kit's devices at every corner. Every schematic and layout is generated from the size file it writes, so a new sizing run rebuilds the whole cell. The VCO's top cell `hopcoil_vco` places its blocks between the two spirals, and its benches run on the extraction of that layout. A band-select FSM in Verilog calibrates the band code, and the `cal` bench runs it against the transistor VCO through ngspice's `d_cosim`.

## Quick start

```
make          # size the default 7 nH spiral and the VCO's tank, netlist and draw them into build/
make test     # run every test; the last line is "N passed, N failed"
make paper    # write the paper's 8 nH study to build/paper.txt
make picture  # draw doc/hopcoil_vco.png from the built top cell
make crossings  # run the shortest benches at the crossings of the corner ranges into build/crossings/table.txt
```

`make` writes `build/sizes.tcl`, the xschem netlists `build/spice/hopcoil_spiral.spice` and `build/spice/hopcoil_vco.spice`, the layouts `build/gds/hopcoil_spiral.gds`, `build/gds/hopcoil_vco.gds` and one `build/gds/hopcoil_vco_BLOCK.gds` for each block of the VCO (pair, tail, varactor, bank, fixcap, clamp, bias, buffer), and the FSM's Verilator model `build/cosim/band_select.so`. Each layout is written to a temporary name and renamed only when it holds its cell. The user guide in `doc/user_guide.rst` explains the model, the choice of the default spiral and the figures of the last runs.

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

hopcoil needs `tclsh` 8.6 with tcllib, Magic, xschem, ngspice with its `vlnggen` script, Verilator and g++, Icarus Verilog (`iverilog` and `vvp`), Netgen, KLayout and `python3` with its `klayout` module, the sky130A kit under `$PDK_ROOT`, and the `signoff` command. `signoff run signoff/hopcoil.toml` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. Items that are not met yet are listed in `signoff/pending`. `.ci/run` builds everything, runs `make test` and the whole sign-off, and prints that list.
