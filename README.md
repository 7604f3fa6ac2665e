# Bhilo

Bhilo is a Python library of compact SKY130 layout primitives and an integer-N charge-pump PLL tile built from them. The tile multiplies a 40 MHz reference by N = 16 to 24 from a 1.2 V supply for a microcontroller clock. Its loop-filter capacitor is an array of inversion-mode transistor stripes with a MIM capacitor stacked above, so the tile's area is set by its circuit.

The blocks are drawn in xschem, sized from simulation with ngspice, and laid out by the library: Magic's sky130 device generators draw the transistors, and klayout.db places, wires and rings them, taking every device size from the schematic's netlist.

## Set-up and test

On a machine with the tools below, two commands do all the set-up:

```
make        # virtual environment, schematic netlists, layouts of the blocks, primitives and divider
make test   # unit tests and the bench measurement checks
```

`make` creates its own virtual environment in `.venv` (numpy, scipy, pytest and klayout from PyPI) and writes everything it builds under `build/`.

## Sign-off

The sign-off is the `signoff` command, which judges what `make` built:

```
signoff run signoff/pll.toml
signoff run signoff/primitives.toml
```

The last line of each run decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that fails stands in `signoff/pending` with its reason, and the tile is not released while that list holds a row. `.ci/run` installs the tools that it finds missing, runs `make`, then runs `make test` beside `signoff run signoff/pll.toml` (given twice the machine's cores, because signoff runs planted circuits on half of them), starts `signoff/primitives.toml` on half the cores once the pll run's faults check has begun, and prints the open list. Each configuration runs whole.

## Tools

| Tool | Used for |
|---|---|
| SKY130 PDK (sky130A) in `$PDK_ROOT` | models, device generators, DRC and LVS set-up |
| xschem 3.4 | schematics and symbols |
| ngspice 45 | simulation, with `libs.tech/combined/sky130.lib.spice` |
| Magic 8.3 | device generators, extraction |
| Netgen | LVS |
| KLayout and its Python module | layout drawing, DRC |
| signoff | sign-off of layouts and specification rows |
| Python 3.11, GNU make | library and build |

Every package that the project names is served by PyPI or Debian, so no substitute is used.

## Layout of the repository

| Path | Contents |
|---|---|
| `bhilo/` | the library: netlist reader, Magic Tcl writer, drawing helpers, the block build's phases (footprints, placement, channel routing, artwork, rings, ports), the ring core, current mirror, two-row logic cell and divide-by-2/3 cell generators, the four-cell divider, bench measurements |
| `xschem/` | schematics and symbols |
| `bench/` | ngspice testbenches |
| `signoff/` | sign-off configurations, the locked specification and the open list |
| `tests/` | pytest tests; `cases/` holds inputs that the project writes, `faults/` the deliberate test bugs that signoff plants in a copy |
| `doc/` | the tile design, user guide, block notes, bench costs and the design review table |
| `runs/` | inputs and short reports of sizing and characterisation runs |
