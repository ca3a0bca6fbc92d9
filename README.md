# pocsteer

pocsteer is a Python library of layout primitives for current-steering
converters on IHP SG13G2, and the blocks built from them. A primitive is a
generator: given its parameters it writes a GDS layout, an xschem schematic
and symbol, and the SPICE netlist that xschem makes from the schematic.

The library holds its five primitives: the unit current-source array, the
differential switch pair, the cascode mirror, the rppd loads and the guard
ring, with the guard-ring enclosure check. dac5's own cells follow: its bias
(the unit reference, the VCAS loop and the keep-alive sinks) and its retiming
logic (decoder, flip-flops, switch drivers and clock tree), drawn as rows of
kit devices by `pocsteer.cells`, the four segment switch pairs, the output
cascode and the ringed loads. The dac5 block (`pocsteer.blocks`) places them
in its schematic and in its layout, and is signed off on its extracted
netlist. The LDO follows. Open items stand in `signoff/pending`.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first builds dac5 and
its cells and runs their sign-off, the second runs the tests.

    make signoff
    make test

Both install the package with `pip install -e '.[test]'` first. `.ci/run` does
the same on a clean clone, installs the Debian packages it needs, and prints
the pending list and its own run time.

The primitives and the dac5 block can be made one at a time:

    pocsteer prim unitarray --units 31 --pattern centroid --dummies 1 --ring ptap -o build/cs31
    pocsteer prim swpair --w 2u --l 0.13u --fingers 4 -o build/sw1
    pocsteer prim mirror --ratio 32:31 --flavour nmos_hv -o build/cm1
    pocsteer prim loads --value 50 -o build/rl50
    pocsteer prim ring --kind ptap -o build/ring
    pocsteer block dac5 --msb-unary 3 --lsb-binary 3 --ifs 3.2m -o build/dac5

or from Python, with lengths in metres and currents in amperes:

    from pocsteer import blocks, prims
    array = prims.unit_array(31, pattern="centroid", dummies=1)
    array.grouped([8, 8, 8, 4, 2, 1], name="cs31seg").write("build/cs31seg")
    blocks.dac5(array=array).write("build/dac5")

The regrouped array has other drain ports than cs31, so it gets a name of its
own. The block regroups the array it is given into its segments (8, 8, 8, 4, 2
and 1 units) and writes its layout, schematic, symbol and netlist, with the
schematic and symbol of each of its own cells beside them. `pocsteer prim unitarray
--help` and `pocsteer block dac5 --help` list each option with its unit,
default and range. `pocsteer cells -o build/prims` writes every cell that the prims
sign-off reads, and `pocsteer cells --block dac5 -o build/dac5` every cell of
the dac5 sign-off.

Bad input stops a command with exit status 2 and one line that names the
parameter and its allowed range. A command writes through a temporary folder,
so a failed or stopped run leaves no partial views, and other files in the
output folder are kept.

Device cells are cached in the folder that `POCSTEER_DEVICES` names, and
otherwise in `~/.cache/pocsteer/devices` (or under `$XDG_CACHE_HOME`). The
Makefile points it at `build/devices`.

| Target | Work |
|---|---|
| `make prims` | Every cell of the primitives' registry, the default cells and the signed-off variants, in build/prims |
| `make dac5` | The dac5 block, its own cells and its segment switch pairs, in build/dac5 |
| `make enclosure` | The guard-ring enclosure check on every ringed cell of `BLOCK` (default dac5), a block's array read from the block's GDS |
| `make drc`, `make lvs`, `make pex` | One sign-off check of `BLOCK` (default dac5, or prims) |
| `make signoff` | The whole sign-off of `BLOCK` (`make signoff BLOCK=prims` for the primitives) |
| `make signoff CORNER=mos_ss` | Every bench at one corner into build/look, a design look and not a sign-off |
| `make test` | The pytest tests |
| `make bench` | Generation time and peak memory of cs31, sw1 and a 127-unit array |

## Tools

The project needs these tools on the PATH, with the kit in `$PDK_ROOT`:

| Tool | Use |
|---|---|
| `signoff` | The sign-off command. Only a run whose last line is SIGNOFF PASS is signed off |
| Magic | Device cells from the kit's generators, extraction |
| Netgen | LVS |
| KLayout and its Python module | Drawing, DRC with the kit's deck |
| xschem | Schematics, symbols and netlists |
| ngspice | Benches |
| IHP SG13G2 PDK | `$PDK_ROOT/ihp-sg13g2` |

`signoff run signoff/prims.toml` ends with SIGNOFF PASS, and only a run whose
last line is SIGNOFF PASS is signed off. `signoff run signoff/dac5.toml` runs
the kit's DRC deck, LVS and R/C extraction on dac5 and its own cells, signs off
the cells against the rows of the project's own that its configuration holds,
and measures every row of the dac5 block that the static and counter benches
feed on the block's extracted netlist. It ends with SIGNOFF OPEN while rows
that are not met or not built yet stand in the pending list. The rows of the
LDO stay there too until it is built.

## Layout of the repository

| Folder | Contents |
|---|---|
| pocsteer/ | The package: kit, devices, drawing, schematic writer, placement, primitives, dac5's own cells, blocks, measurements, checks, command |
| benches/ | ngspice decks run by the sign-off |
| signoff/ | Sign-off configurations, the locked limits and the pending list. prims_rc.toml, prims_hand.toml and dac5_hand.toml are study configurations, run outside CI |
| tests/ | pytest tests, with cases/ for inputs written here, fixtures/ for files from elsewhere and faults/ for planted-fault patches |
| doc/ | Datasheets and the design review table |
