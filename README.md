# frond-keeper

frond-keeper generates wide fan-in domino OR cells and dynamic read-multiplexer cells for
SKY130. Three OR cells and the eight-word mux dmux8_1 are built so far. Each cell is to
carry every view that a digital flow needs, and the Views section below says which exist
so far. The cells are double height and sit in the rows of sky130_fd_sc_hd. Each cell is
described once as a sized circuit, and both its schematic and its layout are generated
from that description.

## Building and checking

On a fresh machine two commands build and check the library.

    make library
    make check

`make library` installs the package into a virtual environment under build/venv and
builds the cells that the Makefile lists, with their layout, schematic, LEF, reports,
extracted netlists and Verilog models. `make check` installs the test
requirements, runs pytest and `make library`, runs the sign-off and prints
signoff/pending. The reference manual describes each target and the CI stages under
Build.

The project needs Python 3.11 or later, the SKY130 kit under `$PDK_ROOT`, and ngspice,
Magic, Netgen and KLayout on PATH. The benches drive ngspice through its shared library,
libngspice, which the dynamic loader must find. The tests simulate the Verilog models
with Icarus Verilog (`iverilog` and `vvp`) and read them with Yosys, and read the Liberty
files with OpenSTA (`sta`), so those must be on PATH too. `make block` routes the
read-port slice with OpenROAD-flow-scripts, whose flow folder `$FLOW_HOME` must name, and
with `openroad` on PATH. The project also needs the command `signoff` on PATH, which is the sign-off
for DRC, LVS, LEF, Liberty, arcs and the specification table. A run is signed off only
when the last line that `signoff run signoff/frond_keeper.toml` prints is SIGNOFF PASS.
Its DRC does not report nsd.5a or psd.5a, so `make library` and `make block` check those
two rules with `frond-keeper implants`.

## Views

The build writes every view under build/views and never over a committed file. The
committed copies are what the sign-off judges and what users take.

| folder | committed views |
| --- | --- |
| cells/ | CDL schematic and Verilog model of each cell |
| lef/ | LEF of each cell and of the site |
| reports/ | contact redundancy and fallback reports of each cell |
| lib/ | Liberty of the cells at tt_025C_1v80 and ss_100C_1v60, each with a minimum-delay file for hold |

Every cell in the Liberty files is marked `dont_use`, so synthesis maps no logic onto a
precharged cell, and a design instantiates the cells by name. The Verilog models carry
path delays from the tt_025C_1v80 tables.

GDS files and extracted netlists are not committed and stay in build/gds and
build/extracted. After a change that moves a view, `make views` copies the fresh build
from build/views over the committed copies. The sign-off compares each committed copy
with its fresh build.

## Using the cells in OpenROAD-flow-scripts

The cells stand on a double-height site of their own, and a design gives them to
OpenROAD-flow-scripts (platform sky130hd) with five lines of its config.mk, where
`FROND_KEEPER` names this folder. The site LEF must come first.

```make
export ADDITIONAL_LEFS = $(FROND_KEEPER)/lef/frond_keeper_site.lef $(wildcard $(FROND_KEEPER)/lef/frond_keeper__*.lef)
export ADDITIONAL_GDS = $(wildcard $(FROND_KEEPER)/build/gds/frond_keeper__*.gds)
export ADDITIONAL_LIBS = $(FROND_KEEPER)/lib/frond_keeper__tt_025C_1v80.lib
export PRE_PDN_TCL = $(FROND_KEEPER)/flow/pre_pdn.tcl
export POST_PDN_TCL = $(FROND_KEEPER)/flow/post_pdn.tcl
```

The GDS files are not committed, so `make library` must have built them. The two hooks
take the rows of the double-height site out before pdngen and put them back after it.
Without them pdngen lays VPWR on the cells' outer VGND rails, and LVS finds VPWR shorted
to VGND. The cells' CLK to Z arcs are edge arcs, so clock tree synthesis keeps the domino
CLK pins in the register clock tree. For hold, OpenSTA reads the minimum-delay file
beside the main one with `read_liberty -min`. block/config.mk routes the library's own
read-port slice in this way with `make block` (doc: Read-port block).

## Open items

signoff/pending lists every figure, cell and check that is not met yet, each with its
reason. `make check` prints it at the end of every run.
