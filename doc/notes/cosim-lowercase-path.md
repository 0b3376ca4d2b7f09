# Logic image not found from a clone path with capitals

In a clean clone under a `mktemp -d` folder (`/tmp/tmp.59Rnx7kxlc`) the model's unit tests failed: every model run
stopped with no state file, and the ngspice log said `/tmp/tmp.59rnx7kxlc/sear/build/model/sear_cosim.vvp: Unable
to open input file`. ngspice lowercases the netlist, the quoted `sim_args` of `d_cosim` included, so an absolute
path with capitals names no file. Earlier clones sat in lowercase folders and never showed it.

Each model and transistor run folder now holds a symbolic link `sear_cosim.vvp` to the built image, and the decks
name that link (`::model::link_logic`).
