# clsense

clsense is a library of clocked sense-amplifier cells for IHP SG13G2 that drop into sg13g2_stdcell rows. Each logic cell is one column of the logic-cell-embedded dual-rail PLA, sized for sg13_lv devices at 1.2 V and at a reduced near-threshold supply. The cells are drawn for least area.

The library so far holds the row frame read from the kit, the layout flow, the dual-rail literal drivers, the sense-enable timer cl_satim_1 and the first logic cell cl_sa_or2_1, which keep Metal2 free for the router, with their Liberty files at the three 1.2 V corners and the two corners of the reduced supply, and a small routed block that uses them. The threshold study sets the provisional reduced supply, and the satim legs study measures the timer's delay against its number of dummy legs. `signoff run` simulates the sense bench (benches/sense.sp), the offset bench (benches/offset.py) and the column bench (benches/column.py), and plants the faults of tests/faults/. The datasheet is doc/cells.rst, the studies are doc/studies/vth.rst and doc/studies/satim.rst, and the design review is doc/design_review.rst.

## Requirements

The flow runs on a machine with the IHP SG13G2 PDK in `$PDK_ROOT`, Magic, KLayout with its Python module in `$PYTHON_EXE`, ngspice, Netgen and OpenROAD. Sign-off needs the `signoff` command, which judges the library and builds nothing. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending with its reason.

## Commands

| command | what it does |
|---|---|
| `make` | installs the Python packages of requirements.txt and builds the whole library into build/: devices, layout, LEF, extraction, Liberty, the Verilog models, the threshold and satim studies and the rowtest block |
| `make test` | builds, runs the unit tests and the pin-access check, then `signoff run signoff/clsense.toml`, whose last line is the verdict |
| `make lef` | copies the rebuilt LEF over the committed one after a deliberate layout change |
| `make lib` | copies the rebuilt Liberty files over the committed ones after a deliberate change of a cell or of the characteriser |
| `make vth` | runs the threshold study and copies its results over studies/vth/result.toml and studies/vth/thresholds.rst |
| `make satim` | runs the satim legs study and copies its results over studies/satim/result.toml and studies/satim/legs.rst, and leaves its plot in build/satim/legs.svg |
| `make verilog` | writes the specify blocks of the committed Verilog models from the committed typical Liberty |
| `make pin_access` | rewrites blocks/pin_access/report.txt, the router's access points of every pin at each site offset in R0 and MX rows and beside kit cells, from the committed LEF |
| `make tech/row.json` | reads the row frame from sg13g2_stdcell again |

CI runs `.ci/run`, which installs, builds and runs `make test` with an empty HOME, prints signoff/pending and the time of each step, and fails unless the verdict is PASS or OPEN.

## How a cell is made

The schematic, cells/NAME/NAME.spice, is written directly and is the one source of device sizes. `python -m clsense.devices` has Magic draw each distinct device with the kit's generators. `python -m clsense.layout` places the devices in an NMOS and a PMOS strip after the cell's plan (cells/NAME/plan.py), draws the contacts, poly, Metal1 and the row frame from tech/row.json, checks the poly spacing of every net as it draws, and writes build/gds/NAME.gds. cl_satim_1's plan counts the dummy legs in the schematic and sets the cell's width from them, so `python -m clsense.satim variants` draws the satim study's variants with it from their own schematics. `python -m clsense.lef` writes the LEF abstract from that layout. GDS files are never committed. `signoff extract` writes the netlist of each layout to build/extracted/, and `python -m clsense.characterise` simulates those netlists with ngspice at every corner of the configuration and writes build/lib/clsense_CORNER.lib. It takes the output functions and the load grid of each cell from cells/NAME/timing.toml and the input slew index of each corner from cells/timing.toml, and it prints the number of transients and the time that they took. After a change of the characteriser, `python -m clsense.compare lib/clsense_CORNER.lib build/lib/clsense_CORNER.lib` prints the largest difference of each kind of figure and fails if any delay or slew moved by more than 0.5 % or 0.5 ps, or any energy, capacitance or leakage by more than 1 %. `python -m clsense.verilog` writes the specify block of each Verilog model from the typical Liberty.

## Repository

| folder | contents |
|---|---|
| clsense/ | the Python package (kit reader, device flow, layout generator, LEF writer, characteriser, Liberty reader and comparison, specify writer, threshold and satim studies) |
| cells/NAME/ | schematic, placement plan, timing view and Verilog model of each cell, and in cells/timing.toml the slew index of each corner |
| tech/ | the row frame read from the kit |
| studies/ | the settings of the threshold and satim studies and their generated results |
| blocks/ | OpenROAD runs on the row cells: the pin-access check and the rowtest block |
| benches/ | the sense, offset and column benches that `signoff run` simulates, and the sense bench's hand calculation (`python -m benches.sense_hand`) |
| lef/ | committed LEF abstracts, compared with the rebuilt ones |
| lib/ | committed Liberty files, one for each corner, compared with the rebuilt ones |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | unit tests, with inputs we write in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet and design review |
