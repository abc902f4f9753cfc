# rdx12t

Standard cells for IHP SG13G2 on a 12-track (5.04 um) template, with
dual-edge triggered registers, for an 8-bit accumulator macro. The reference
manual is in doc/, starting at doc/index.rst.

## Fresh machine

    make -j$(nproc)         # venv, GDS, LEF, extraction, characterisation, Liberty, Verilog, routed block
    make -j$(nproc) check   # tests, signoff run signoff/rdx12t.toml and signoff/kitref.toml

`make` makes a virtual environment in .venv from requirements.txt and builds
every view into build/: the cells' GDS and LEF, the netlists that `signoff
extract` writes, the ngspice characterisation at both corners, the Liberty and
the Verilog models, and the routed block that OpenROAD places and routes from
the library's views into build/block. The ngspice sessions run one a core
under make -j. `make check` also characterises the kit's sg13g2_dfrbpq_1 with
the register stage and judges that Liberty against the kit's layout. The accumulator macro is not built yet (signoff/pending lists
what remains).

## Tools

The machine must have the IHP SG13G2 kit in $PDK_ROOT (default /opt/pdk),
OpenROAD, KLayout, Magic, Netgen, ngspice with its shared library
(libngspice.so.0, which the register stage loads), Python 3.11 and `signoff`,
the sign-off command. `signoff run signoff/rdx12t.toml` judges the library. Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item is listed in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| rdx12t/ | the Python package: template, cell generators, LEF writer, characteriser, Liberty and Verilog writers |
| cells/ | schematics, one transistor netlist per cell, never derived from the layout |
| platform/rdx12t/ | the library's OpenROAD platform and the Tcl flow of the routed block |
| block/ | the routed block's netlist, its generator, SDC and settings |
| lef/, lib/, verilog/ | committed views, rebuilt and compared in `signoff run` |
| signoff/ | rdx12t.toml, the locked rdx12t.limits.toml, pending |
| study/ | probes of other generator paths and short studies for the plan |
| tests/ | pytest tests; tests/cases for inputs written here, tests/fixtures for files from elsewhere |
| doc/ | the reference manual |

After a change to a generator or the characteriser, `make views` copies the
rebuilt LEF, Liberty, Verilog and platform figures over lef/, lib/, verilog/
and platform/rdx12t/.

| Target | What it does |
|---|---|
| `make block` | the routed block alone, with its figures in build/block/report.json |
| `make kitref` | the kit's sg13g2_dfrbpq_1 through the characteriser's register stage, into build/kitref; `make check` judges it with `signoff run signoff/kitref.toml` |
| `make picture` | doc/images/rdx12t_inv_1.png from the inverter's GDS |
| `make block-picture` | doc/images/rdx12t_block.png from the routed block's GDS |
| `make probe` | the generator-path probes and the row-end DRC run in study/, about 3 minutes on 8 cores |
| `make study` | the characteriser's step study, the comparison with the kit's Liberty and the kit adder, the full adder's fold search, the register transient cost, the register stage's accuracy against a 1 ps step, the kit register's Liberty beside the kit's and the accumulator X-start runs in study/ |
